* ----------------------------------------------------------------------------
* sopla_wires.spice  Estimated wire loads of the schematic top
* ----------------------------------------------------------------------------
* Estimates for metal 3 to 5 runs of the planned floorplan at about 0.1 fF/um.
* They are removed from a block once its extracted netlist is used.

.subckt sopla_wires tn g s d rfout vdd vss
* RF nets
Ctn    tn    vss  15f
Cg     g     vss  10f
Cs     s     vss  10f
Cd     d     vss  25f
Crf    rfout vss  15f
.ends sopla_wires
