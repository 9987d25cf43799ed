* bias mirror with power-down
.subckt bias IREF EN ENB IBN VBP VBN VCN VB VREF VCL VDDA VSS

* reference straight into the sink mirror input, one mirror stage to the column
xpu IREF EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ties iref to vdda in power-down so the bench source runs out of headroom
xsi IREF EN IBN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos bias diode, vbp, taken from ibn
xnpa np0 IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnpb np1 IBN np0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnpc np2 IBN np1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnpd np IBN np2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* four m0 units in series, 0.25 ua at m0's density and 40 um2 for matching
xsnp VBP EN np VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspp dp ENB VBP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switches of 1/0.5, a few mv at 0.5 ua or less, small enough to kick their gates little
xmpa dp0 VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb dp0 VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc dp VBP dp0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd dp VBP dp0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two by two bias units, one unit's 0.25 ua on four times its area

* nmos bias diode, vbn
xpna dn VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpnb dn VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspn VBN ENB dn VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnn VBN EN nn VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switches of 1/0.5, a few mv at 0.5 ua or less, small enough to kick their gates little
xmn nn VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 ad=0.72 as=0.72 pd=5.58 ps=5.58
* 0.5 ua, the size and density of a boost sink

* sourced currents
xpba db VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbb db VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb VB ENB db VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two units, 0.5 ua into the buffer tail diode

* cascode gate
xpca dc0 VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcb dc VBP dc0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two units in series, 0.125 ua
xspc VCN ENB dc VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnc VCN EN nc VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switches of 1/0.5, a few mv at 0.5 ua or less, small enough to kick their gates little
xmc nc VCN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 ad=0.14 as=0.14 pd=1.58 ps=1.58
* 0.125 ua at 0.25 ua/um and l 8, vgs near 1.0 v

* vref: replica of m1 less a weak-inversion follower
xpra dq0 VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprb dq VBP dq0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspr gq ENB dq VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnr gq EN nq VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switches of 1/0.5, a few mv at 0.5 ua or less, small enough to kick their gates little
xmqa nq gq nq0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=2 ad=0.36 as=0.36 pd=3.08 ps=3.08
xmqb nq0 gq VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=2 ad=0.36 as=0.36 pd=3.08 ps=3.08
* 0.125 ua in two quarter units in series, the same i/(w/l) as an m1 unit
xsf  df gq VREF VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* deep weak inversion, vgs below the replica by m1's saturation voltage plus margin
xssf df ENB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnf VREF EN nf VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switches of 1/0.5, a few mv at 0.5 ua or less, small enough to kick their gates little
xnfa nf VBN nf0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=2 ad=0.36 as=0.36 pd=3.08 ps=3.08
xnfb nf0 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=2 ad=0.36 as=0.36 pd=3.08 ps=3.08
* 0.125 ua follower bias

* vcl: class ab follower pair, an nmos gated from vdda sets the level and a pmos sinks
xuma VDDA VDDA m VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.575 ad=5.80 as=5.80 pd=40.58 ps=40.58
xumb VDDA VDDA m VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.575 ad=5.80 as=5.80 pd=40.58 ps=40.58
xumc VDDA VDDA m VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.575 ad=5.80 as=5.80 pd=40.58 ps=40.58
xumd VDDA VDDA m VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.575 ad=5.80 as=5.80 pd=40.58 ps=40.58
xume VDDA VDDA m VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.575 ad=5.80 as=5.80 pd=40.58 ps=40.58
* replica of the pull-up, 0.25 ua, source follower from vdda so vcl moves only ut per e-fold of current
xdma gd gl m VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.80 as=5.80 pd=40.58 ps=40.58
xdmb gd gl m VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.80 as=5.80 pd=40.58 ps=40.58
* replica of the pull-down, weak inversion
xsg  gd EN gl VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnl gl EN l0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switches of 1/0.5, a few mv at 0.5 ua or less, small enough to kick their gates little
xla l0 IBN l1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlb l1 IBN l2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlc l2 IBN l3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xld l3 IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* four m0 units in series, 0.25 ua, one mirror stage from iref
xsu dv ENB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xua dv VDDA VCL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.575 ad=5.80 as=5.80 pd=40.58 ps=40.58
xub dv VDDA VCL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.575 ad=5.80 as=5.80 pd=40.58 ps=40.58
xuc dv VDDA VCL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.575 ad=5.80 as=5.80 pd=40.58 ps=40.58
xud dv VDDA VCL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.575 ad=5.80 as=5.80 pd=40.58 ps=40.58
xue dv VDDA VCL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.575 ad=5.80 as=5.80 pd=40.58 ps=40.58
xuf dv VDDA VCL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.575 ad=5.80 as=5.80 pd=40.58 ps=40.58
xug dv VDDA VCL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.575 ad=5.80 as=5.80 pd=40.58 ps=40.58
xuh dv VDDA VCL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.575 ad=5.80 as=5.80 pd=40.58 ps=40.58
xui dv VDDA VCL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.575 ad=5.80 as=5.80 pd=40.58 ps=40.58
xuj dv VDDA VCL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.575 ad=5.80 as=5.80 pd=40.58 ps=40.58
* pull-up, twice the replica, 0.5 ua quiescent and exponential drive when vcl is pulled down
xda dd gl VCL VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.80 as=5.80 pd=40.58 ps=40.58
xdb dd gl VCL VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.80 as=5.80 pd=40.58 ps=40.58
xdc dd gl VCL VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.80 as=5.80 pd=40.58 ps=40.58
xdd dd gl VCL VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.80 as=5.80 pd=40.58 ps=40.58
* pull-down, twice the replica
xsd dd EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up kick
xkup kick ENB kr VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkdn kick ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 ns edge into the kick capacitors at ss_cold, no static current
xkbup kickb kick VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkbdn kickb kick kn VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* kick reservoirs
* The kick lines drive from reservoirs that charge in power-down and float in a read, so that
* each kicked gate's plate then rests on that gate's own reference (vss for the nmos gates, vdda
* for vbp) and vdda's ripple does not reach the bias currents through the kick capacitors.
xkrs kr EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switches of 1/0.5, recharge 2 pf in nanoseconds of power-down
xkrc kr VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* 2 pf, the kick falls 7 % short of vdda and the capacitors below are sized for that
xkns kn ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xknc kn VDDA sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* 2 pf, the same share for kickb's fall
* falling kick of vbp, taken after the rising one so that the vbp clamp is off first
* each capacitor carries its gate from the rail it is clamped to in power-down to its operating point
* when en rises, and back when en falls, so every wake starts from the same charge
xcki kick IBN sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35
* 112 ff, ibn lands at its operating point at ss_cold and above it elsewhere, where m0 pulls it back fast
xckp kickb VBP sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* 150 ff, vbp lands at or below its operating point, where the pmos diode pulls it back fast
xckn kick VBN sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
* 12 ff
xckc kick VCN sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
* 5 ff
xckq kick gq sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
* 9 ff
xckr kickb VREF sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
* 3 ff against the boost tail, which rises at wake and would lift vref through the pair's gate

* rest clamps
* rest is high only while both en and kick are low, so each clamp lets go before its kick at wake
* and takes hold after it at entry, and a gate is never pushed past its rail
xrpa rp EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpb rest kick rp VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrna rest EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnb rest kick VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbi IBN rest VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrbn VBN rest VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrbc VCN rest VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrbb VB ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrbq gq rest VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrbr VREF rest VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrbl gl rest VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum area, so the channel charge each one leaves on its gate is a small part of the kick
* gl has no kick: its clamp holds it below its operating point, from where the replica's pmos diode
* charges it quickly at wake, while a gl left to float leaks up towards gd, near vdda, and only the
* replica's 0.25 ua sink brings it down
* vb has no kick of its own, so its clamp takes enb and holds it while the diode switch opens at entry
xrbp VBP EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* weak, since it takes hold before kickb rises at entry

* wire estimate
cwn VBN VSS 5f
cwp VBP VSS 5f
cwc VCN VSS 3f
cwl VCL VSS 5f
.ends
