* ----------------------------------------------------------------------------
* sopla_wires.spice  Estimated wire loads for the network search
* ----------------------------------------------------------------------------
* Estimates for metal 3 to 5 runs of the planned floorplan at about 0.1 fF/um.
* Only the search reads them. The simulated top has the extracted core, whose
* own wiring takes their place.

.subckt sopla_wires tn g s d rfout vdd vss
* RF nets
Ctn    tn    vss  15f
Cg     g     vss  10f
Cs     s     vss  10f
Cd     d     vss  25f
Crf    rfout vss  15f
.ends sopla_wires
