ctrl_check: serial writes to sopla_ctrl under d_cosim, read through buf_2 cells
* ----------------------------------------------------------------------------
* ctrl_check.sp  Serial writes to the co-simulated register
* ----------------------------------------------------------------------------
* Run from any folder with ROOT set to the project root, after make ctrl:
*   ROOT=$PWD ngspice -b benches/ctrl_check.sp

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ctrl_cosim.spice

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

vvdd  vdd  0  1.8

* ----------------------------------------------------------------------------
* Logic pins, 50 ohm and 100 ps edges
* ----------------------------------------------------------------------------

* sclk runs at 200 MHz with rising edges centred at 2.45 ns + k * 5 ns.
* sdi and sle change on the falling edges. The first word (1101, det_en 1,
* code 5) shifts on edges 5 to 8 and loads on edge 9. The second word
* (0010, det_en 0, code 2) shifts on edges 11 to 14 and loads on edge 15.
vsclk   sclk_src   0  pwl(0 0  2.4n 0  2.5n 1.8  4.9n 1.8  5n 0) r=0
vrst_n  rst_n_src  0  pwl(0 0  8n 0  8.1n 1.8)
vsdi    sdi_src    0  pwl(0 0  24.9n 0  25n 1.8  34.9n 1.8  35n 0  39.9n 0  40n 1.8
+                         44.9n 1.8  45n 0  64.9n 0  65n 1.8  69.9n 1.8  70n 0)
vsle    sle_src    0  pwl(0 0  44.9n 0  45n 1.8  49.9n 1.8  50n 0  74.9n 0  75n 1.8
+                         79.9n 1.8  80n 0)

rsclk   sclk_src   sclk   50
rrst_n  rst_n_src  rst_n  50
rsdi    sdi_src    sdi    50
rsle    sle_src    sle    50

* ----------------------------------------------------------------------------
* Register and output buffers
* ----------------------------------------------------------------------------

xctrl  sclk sdi sle rst_n sdo trim0 trim1 trim2 det_en vdd 0 ctrl_cosim

xbsdo    sdo     0 0 vdd vdd  sdo_buf     sky130_fd_sc_hd__buf_2
xbtrim0  trim0   0 0 vdd vdd  trim0_buf   sky130_fd_sc_hd__buf_2
xbtrim1  trim1   0 0 vdd vdd  trim1_buf   sky130_fd_sc_hd__buf_2
xbtrim2  trim2   0 0 vdd vdd  trim2_buf   sky130_fd_sc_hd__buf_2
xbdet    det_en  0 0 vdd vdd  det_en_buf  sky130_fd_sc_hd__buf_2

* switch gate and wiring estimate
csdo    sdo_buf     0  20f
ctrim0  trim0_buf   0  20f
ctrim1  trim1_buf   0  20f
ctrim2  trim2_buf   0  20f
cdet    det_en_buf  0  20f

* ----------------------------------------------------------------------------
* Run and readout
* ----------------------------------------------------------------------------

.control
set num_threads=1
save sclk sdi sle rst_n sdo_buf trim0_buf trim1_buf trim2_buf det_en_buf
tran 10p 86n

* reads 24 ns (reset), 54 ns (first word) and 84 ns (second word), and sdo
* after the last data edge of each word
meas tran trim0_reset   find v(trim0_buf)    at=24n
meas tran trim1_reset   find v(trim1_buf)    at=24n
meas tran trim2_reset   find v(trim2_buf)    at=24n
meas tran det_en_reset  find v(det_en_buf)   at=24n
meas tran trim0_first   find v(trim0_buf)    at=54n
meas tran trim1_first   find v(trim1_buf)    at=54n
meas tran trim2_first   find v(trim2_buf)    at=54n
meas tran det_en_first  find v(det_en_buf)   at=54n
meas tran sdo_first     find v(sdo_buf)      at=46n
meas tran trim0_second  find v(trim0_buf)    at=84n
meas tran trim1_second  find v(trim1_buf)    at=84n
meas tran trim2_second  find v(trim2_buf)    at=84n
meas tran det_en_second find v(det_en_buf)   at=84n
meas tran sdo_second    find v(sdo_buf)      at=76n

* codes from the buffered levels
let code_reset  = 4 * (trim2_reset gt 0.9) + 2 * (trim1_reset gt 0.9) + (trim0_reset gt 0.9)
let code_first  = 4 * (trim2_first gt 0.9) + 2 * (trim1_first gt 0.9) + (trim0_first gt 0.9)
let code_second = 4 * (trim2_second gt 0.9) + 2 * (trim1_second gt 0.9) + (trim0_second gt 0.9)

* every read must sit within 0.2 V of a rail, so a stuck mid level never decodes
let reads = vector(14)
let reads[0]  = trim0_reset
let reads[1]  = trim1_reset
let reads[2]  = trim2_reset
let reads[3]  = det_en_reset
let reads[4]  = trim0_first
let reads[5]  = trim1_first
let reads[6]  = trim2_first
let reads[7]  = det_en_first
let reads[8]  = sdo_first
let reads[9]  = trim0_second
let reads[10] = trim1_second
let reads[11] = trim2_second
let reads[12] = det_en_second
let reads[13] = sdo_second
let off_rail = length(reads) * mean((reads gt 0.2) and (reads lt 1.6))

let word_ok = (code_reset eq 4) and (det_en_reset lt 0.9)
let word_ok = word_ok and (code_first eq 5) and (det_en_first gt 0.9) and (sdo_first gt 0.9)
let word_ok = word_ok and (code_second eq 2) and (det_en_second lt 0.9) and (sdo_second lt 0.9)
let code_ok = word_ok and (off_rail eq 0)

echo "code_reset = $&code_reset"
echo "code_first = $&code_first"
echo "code_second = $&code_second"
echo "off_rail_reads = $&off_rail"
echo "code_ok = $&code_ok"
rusage trantime
.endc

.end
