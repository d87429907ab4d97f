* ----------------------------------------------------------------------------
* sopla_coil.spice  Lumped coil with Q 10 series loss
* ----------------------------------------------------------------------------
* The loss resistor is fixed at its 4 GHz value and makes thermal noise.
* tol scales the inductance for the passive extremes (0.9 or 1.1).

.subckt sopla_coil a b l=1n q=10 f0=4e9 tol=1
L1 a m {l*tol}
R1 m b {2*3.14159265*f0*l*tol/q}
.ends sopla_coil
