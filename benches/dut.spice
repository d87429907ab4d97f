* ----------------------------------------------------------------------------
* dut.spice  Levels above the leaf cells, and the bench fixture
* ----------------------------------------------------------------------------
.include ../cir/sopla_values.spice
.include ../cir/sopla_coil.spice
.include ../cir/sopla_core.spice
.include ../cir/sopla_ana.spice
.include fixture.spice
