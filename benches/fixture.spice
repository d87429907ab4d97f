* ----------------------------------------------------------------------------
* fixture.spice  Bench side: package bonds, pads, output coupling, logic pins
* ----------------------------------------------------------------------------
* The 50 ohm ports themselves are sources of each deck (portnum for .sp).
* Node 0 is the board's ground. Every supply and ground pin reaches it, or
* the board's supply, through its bond.

* RF pad, 100 fF to the pin's own ground
.subckt fx_pad n ref
Cpad n ref 100f
.ends fx_pad

* bond wire: 1 nH and 0.1 ohm for one bond, 0.5 nH for two in parallel
.subckt fx_bond ext chip l=1n r=0.1
Lb ext m {l}
Rb m chip {r}
.ends fx_bond

* package: the bonds of every supply and ground pin
* lgnd sets the bonds of the stage's, the load's and the buffer's grounds (the k row
* takes the datasheet's double bonds, the ground-return row and the sweeps
* larger ones); tbi moves the input ground's bond for the passive extremes.
.subckt fx_package board vdda vssa vddb vssb vssi vssl lgnd=0.5n tbi=1
XVDA  board vdda fx_bond l=1n
XVDB  board vddb fx_bond l=0.5n
XVSA  vssa  0    fx_bond l={lgnd}
XVSB  vssb  0    fx_bond l={lgnd}
XVSL  vssl  0    fx_bond l={lgnd}
XVSI  vssi  0    fx_bond l={0.5n*tbi}
.ends fx_package

* output AC coupling to the 50 ohm load port
.subckt fx_couple chip ext
Cblk chip ext 100p
.ends fx_couple

* logic pin, 50 ohm source resistance
.subckt fx_logic src pin
Rs src pin 50
.ends fx_logic

* the datasheet's largest bond inductance of a ground pin, two bonds: on the
* resistance extraction K at ff_cold is 1.50 with every ground bond at 0.65
* nH and 0.84 at 0.75 nH, and S11 with the extremes misses already at 0.5 nH
* (SOPLA Bond Sweeps, SOPLA Design Failures, section 37)
.param ground_bond_max = 0.5n
