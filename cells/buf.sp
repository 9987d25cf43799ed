* five-transistor ota as unity-gain follower
.subckt buf S OUT VB EN ENB VDDA VSS

* tail bias, diode joined through en so vg holds in power-down
* 2 um fingers at 0.125 ua/um, gm/id 15
xdio  VB  vg  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4  l=4 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* leakage only, long l
xdsw  VB  EN  vg  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* nine fingers against two, 2.25 ua
xtail cs  vg  ts  VSS sky130_fd_pr__nfet_g5v0d10v5 w=18 l=4 nf=9 ad=5.22 as=5.22 pd=36.58 ps=36.58
* cuts the tail, 1 mv at 2.25 ua
xtsw  ts  EN  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4  l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, out fed back to the inverting side
* 1.1 ua each, 128 um2 for 1.03 mv of pair offset (pelgrom), doubled for margin on the offset row
xinp  d1  S   cs  VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xinn  OUT OUT cs  VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* mirror load
* w/l of 2 lowers its source-gate voltage, so the input follows up to 2.78 v at vdda 3.0 v
* (buf_range, 0.14 v above w=4); l of 8 keeps the offset sigma at 1.6 mv, as before
xldd  d1  d1  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xldo  OUT d1  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* start-up kick
xkup kick ENB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkdn kick ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* local inverter, so the en line keeps its own load
xckv kick vg sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
* 51 ff carries vg and vb together, since the diode switch joins them before the kick

* rest clamp
xrpa rp EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpb rest kick rp VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrna rest EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnb rest kick VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrv  vg rest VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* high only while en and kick are both low, so the clamp is off before the kick and on after it

.ends
