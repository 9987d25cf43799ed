* folded pmos-input boost amplifier of the regulated cascode
.subckt boost X VREF VG VBP VBN VCN EN ENB VDDA VSS

* tail
xmta t0 VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtb t0 VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.5 ua, two bias units of vbp
xst  ts ENB t0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, x folds into the output side so that x rising pulls vg down
xma  fa X ts VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb  fb VREF ts VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 0.25 ua each, 0.025 ua/um, gm/id near 20

* current sinks
xna  na VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb  nb VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.8 ua, so the cascodes carry 0.55 ua and the folding poles clear the drawn core's wiring
xsa  fa EN na VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb  fb EN nb VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascodes
xca  VG VCN fa VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb  ld VCN fb VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.25 ua, narrow so that little gate and junction load the folding poles, folding nodes near 0.2 v

* mirror load
xla  VG ld pa VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb  ld ld pb VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* short channel keeps the mirror pole far above the crossover
xpa  pa ENB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb  pb ENB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vg limiter
xcl  X X VG VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a saturating read would rail vg, so a pmos diode holds it about 1.3 v above x, 0.4 v clear of the loop's own range

* start-up kick
xkup kick ENB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkdn kick ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* local inverter, so the en line keeps its own load
xckg VG kick sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
* 25 ff lifts a leaked vg near its operating point faster than the tail can slew it, and with its bottom
* plate held by the inverter it shares the loop compensation with the capacitor in the sink

* rest clamp
xrpa rp EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpb rest kick rp VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrna rest EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnb rest kick VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* high only while en and kick are both low, so the clamp is off before the kick and on after it
xrg  VG rest VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
