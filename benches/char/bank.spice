* SOPLA trim bank at codes 0 and 7, over the band
* ----------------------------------------------------------------------------
* bank.spice  Trim bank admittance at node d for the search
* ----------------------------------------------------------------------------
* The corner comes from corner.spice and the bank from cells.spice in the run
* folder, both written by python3 -m sopla.char. The units are alike and in
* parallel, so codes 0 and 7 give each unit's off and on admittance; the
* search takes the MIM out of them to leave the switch side of the plate.

.include corner.spice
.include cells.spice

.param code7 = 0
Vsup   vsup 0  {vdd}
* node d near its DC level, the supply less the load's drop
Vd     d    0  {vdd - 0.15} ac 1
Vt0    t0   0  {code7 * vdd}
Vt1    t1   0  {code7 * vdd}
Vt2    t2   0  {code7 * vdd}
XBANK  d t0 t1 t2 vsup 0 0 sopla_trim

.control
set wr_singlescale
set wr_vecnames
ac lin 18 3.1e9 4.8e9
let y_code0 = -i(vd)
alterparam code7 = 1
reset
ac lin 18 3.1e9 4.8e9
let y_code7 = -i(vd)
let y_code0 = ac1.y_code0
wrdata bank.dat y_code0 y_code7
.endc

.end
