* regulated-cascode column sink
.subckt sink COL X VG IBN EN ENB VSS

* mirror input, diode closed through a switch so ibn holds in power-down
xm0a d00 IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm0b d00 IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm0c d0 IBN d00 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm0d d0 IBN d00 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 1 ua, two by two units, so one unit's density on four times its area halves the mirror's offset
xs0  IBN EN d0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* diode switch, carries 1 ua, its drop only lowers vds of m0

* sink, five units matched to m0
xm1a d1 IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm1b d1 IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm1c d1 IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm1d d1 IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm1e d1 IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 5 x 1 ua, saturated from about 0.12 v, so vref leaves about 50 mv of margin

* branch switch, in the drain so that its drop does not degenerate m1
xs1  X EN d1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ron near 300 ohm at vgs 2.8 v, 1.5 mv at 5 ua
xrx  X ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* rest clamp, holds x at vss while vg falls at entry, which would couple it 0.3 v below

* cascode
xm2  COL VG X VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 0.25 ua/um, weak inversion, saturated from about 0.1 v at 85 c

* loop compensation, bottom plate on vss
xcg  VG VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* 9 ff, with the boost's 25 ff kick capacitor puts the crossover at 1.1 to 1.3 f_col, below the folding and mirror poles

.ends
