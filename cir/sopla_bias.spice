* ----------------------------------------------------------------------------
* sopla_bias.spice  Beta-multiplier bias with self-disabling start-up
* ----------------------------------------------------------------------------

.subckt sopla_bias vdd vss det_en vb1 vcas vbb idet

* beta multiplier, K = 4
* Long channels keep the square law, so Iref is 1/(2 k' (W/L) Rs^2). MB is
* four copies of MA for the ratio of 4.
XMA   vn  vn  vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1  vp  vn  rs  vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2  vp  vn  rs  vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB3  vp  vn  rs  vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB4  vp  vn  rs  vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Rs: about 3 kohm sets Iref near 45 uA at tt
XRS   rs  vss vss sky130_fd_pr__res_high_po_1p41 l=11
* PA, PB: 32/1 um keeps VSG near 1.2 V, so every mirror leg has headroom
XPA   vn  vp  vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XPB   vp  vp  vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* start-up
* A mirror leg lifts x once the loop carries current, which turns the
* injector off. Only the weak pull-down, 7 uA at tt, stays on after start.
XPSU  x   vp  vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* NPD: 0.42/8 um, weak enough for the mirror leg to win at every corner
XNPD  x   vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* PINJ: small, it only has to lift vn past threshold
XPINJ vn  x   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* M1 gate bias
* 168 uA into a 1/40 replica of M1 gives 5.9 mA in M1, whose drain sits
* lower than the replica's
XP1   vb1 vp  vdd vdd sky130_fd_pr__pfet_01v8 w=122 l=1 ad=35.38 as=35.38 pd=244.58 ps=244.58
XR1   vb1 vb1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode gate
* two stacked 16/0.5 um diodes at 45 uA put vcas near 1.53 V, which leaves
* M1 0.62 V of drain
XP2   vcas vp  vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XC2A  vcas vcas c2  vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XC2B  c2   c2   vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* buffer gate bias
* 173 uA into a 1/30 replica of M3, at M3's length: 4.6 mA in M3 at tt, where
* the buffer's own noise at 4.8 GHz needs its gm
XP3   vbb vp  vdd vdd sky130_fd_pr__pfet_01v8 w=126 l=1 ad=36.54 as=36.54 pd=252.58 ps=252.58
XR3   vbb vbb vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.18 ad=1.392 as=1.392 pd=10.18 ps=10.18

* detector current, about 45 uA, gated by det_en
* SW is wide so that it drops under 50 mV. The inverter is minimum size.
XP4   pd  vp  vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XSW   idet enb pd  vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XIP   enb det_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN   enb det_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends sopla_bias
