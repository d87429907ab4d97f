* ----------------------------------------------------------------------------
* fixture.spice  Bench side: pads, bond wire, output coupling, logic pins
* ----------------------------------------------------------------------------
* The 50 ohm ports themselves are sources of each deck (portnum for .sp).

* RF pad, 100 fF
.subckt fx_pad n ref
Cpad n ref 100f
.ends fx_pad

* supply bond, 1 nH and 0.1 ohm
.subckt fx_bond ext chip
Lb ext m 1n
Rb m chip 0.1
.ends fx_bond

* ground return of several bonds in parallel, 0.5 nH and 0.1 ohm
* With on=0 it is a short, for the benches that judge the chip alone.
.subckt fx_return chip ext on=1
Lr chip m {0.5n*on + 1e-15}
Rr m ext {0.1*on + 1e-6}
.ends fx_return

* output AC coupling to the 50 ohm load port
.subckt fx_couple chip ext
Cblk chip ext 100p
.ends fx_couple

* logic pin, 50 ohm source resistance
.subckt fx_logic src pin
Rs src pin 50
.ends fx_logic
