* ----------------------------------------------------------------------------
* sopla_wires.spice  Estimated wire loads of the schematic top
* ----------------------------------------------------------------------------
* Estimates for metal 3 to 5 runs of the planned floorplan at about 0.1 fF/um.
* They are removed from a block once its extracted netlist is used.

.subckt sopla_wires tn g s d rfout vdd gnd
* RF nets
Ctn    tn    gnd  15f
Cg     g     gnd  10f
Cs     s     gnd  10f
Cd     d     gnd  25f
Crf    rfout gnd  15f
.ends sopla_wires
