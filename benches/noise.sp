noise: read noise at OUT, .noise of the read path plus sampled kT/C

* An estimate, since ngspice has no periodic noise analysis. Three .noise runs hold the switches
* of one phase each. The column's spectrum at S, between clamp release and sample release, is
* weighted by the double sampling 4 sin^2(pi f dt) with dt = 1.6 us. VCL's noise at A while
* clamped and the buffer's noise at OUT after the sample are integrated over the whole band.
* The clamp and sample kT/C come from the capacitances that AC probes read back at A and S.
* Shares from one device (the reference, M0) reach VCL and the column both and are added in
* power as if they were apart. The default sparse solver is kept because KLU breaks .noise.

* supplies
vdda vdda 0 {vdd}
vddpix vddpix 0 {vdd}

* reference as in the fixture: 1 ua mirrored by a kit pmos pair from a bench supply
vbench vbench 0 {vdd}
iref_in mref 0 1u
xmref_in mref mref vbench vbench sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref_out iref mref vbench vbench sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* controls at their read levels; bench resistors are noiseless here and below, so that every
* figure holds the column's own devices
ven ens 0 {vdd}
ren ens en 1k noisy=0
venb enbs 0 0
renb enbs enb 1k noisy=0
vsel sels 0 {vdd}
rsel sels sel 1k noisy=0
vrst rsts 0 pwl(0 0 2n {vdd} 1.002u {vdd} 1.004u 0)
rrst rsts rst 1k noisy=0
vtx txs 0 0
rtx txs tx 1k noisy=0
vshr shrs 0 0
rshr shrs shr 1k noisy=0
vshrb shrbs 0 {vdd}
rshrb shrbs shrb 1k noisy=0
vshs shss 0 {vdd}
rshs shss shs 1k noisy=0
vshsb shsbs 0 0
rshsb shsbs shsb 1k noisy=0
vselt selt 0 0
vrstt rstt 0 0
vrsttb rsttb 0 {vdd}
vtest vtest 0 1.5

* read path
xpix pd tx rst sel col vddpix 0 pixel
xtpix vtest rstt rsttb selt col vddpix vdda 0 tpixel
xsink col x vg ibn en enb 0 sink_path
xboost x vref vg vbp vbn vcn en enb vdda 0 boost_path
xcds col vcl s shr shrb shs shsb vdda 0 cds
xbias iref en enb ibn vbp vbn vcn vb vref vcl vdda 0 bias_path
xbuf s out vb en enb vdda 0 buf_path
ccol col 0 2p
cout out 0 1p

* a dark photodiode behind the transfer gate
vpd pds 0 {vdd-0.6}
rpd pds pd 1meg noisy=0

* Floating nodes get a bench path for the operating point only. FD floats through the reset
* and then holds its dark level through 1 Tohm (a 40 Hz corner on a few fF), and A and S hold
* through 1 Gohm from VCL (80 Hz on 2 pF), where the double sampling leaves 1e-6 of the power.
vfd fdx 0 {vdd-0.4}
rfd fdx xpix.fd 1e16 noisy=0
ra vcl xcds.a 1e9 noisy=0
rs vcl s 1e9 noisy=0

* probes: charge into FD for its capacitance and the gains, into A and S for the kT/C
ifd 0 xpix.fd dc 0 ac 1
ia 0 xcds.a dc 0 ac 0
is 0 s dc 0 ac 0

* quiets the column for the clamp level's run, so that only VCL reaches A through the clamp
cquiet col 0 0

* on-resistance of each replaced switch: a copy at its gate drive and source level, vds = 0
erep_s0 rep_s0 0 xsink.d0 0 1
xrep_s0 rep_s0 en rep_s0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
erep_s1 rep_s1 0 xsink.d1 0 1
xrep_s1 rep_s1 en rep_s1 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
erep_sa rep_sa 0 xboost.na 0 1
xrep_sa rep_sa en rep_sa 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
erep_sb rep_sb 0 xboost.nb 0 1
xrep_sb rep_sb en rep_sb 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
erep_si rep_si 0 ibn 0 1
xrep_si rep_si en rep_si 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
erep_snn rep_snn 0 xbias.nn 0 1
xrep_snn rep_snn en rep_snn 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
erep_snc rep_snc 0 xbias.nc 0 1
xrep_snc rep_snc en rep_snc 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
erep_snr rep_snr 0 xbias.nq 0 1
xrep_snr rep_snr en rep_snr 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
erep_snf rep_snf 0 xbias.nf 0 1
xrep_snf rep_snf en rep_snf 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_w4 0 en 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* temperature for kT
btemp tk 0 v=temper+273.15
rtemp tk 0 1meg noisy=0

* The sink, boost, bias and buffer cells each hold a fully-on nfet_g5v0d10v5 switch whose kit
* noise is negative, so their paths are written here at the cells' sizes. Each such switch is a
* resistor that the control section sets to the switch's on-resistance. Rest and kick logic sits
* at its read levels: rest clamp gates on vss, kick lines on the rail that holds them.

.subckt sink_path COL X VG IBN EN ENB VSS
xm0a d00 IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm0b d00 IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm0c d0 IBN d00 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm0d d0 IBN d00 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* xs0, the diode switch (w=1 l=0.5)
rs0 IBN d0 3k
xm1a d1 IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm1b d1 IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm1c d1 IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm1d d1 IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm1e d1 IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* xs1, the branch switch (w=10 l=0.5)
rs1 X d1 300
xrx X ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2 COL VG X VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcg VG VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends

.subckt boost_path X VREF VG VBP VBN VCN EN ENB VDDA VSS
xmta t0 VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtb t0 VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xst ts ENB t0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma fa X ts VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb fb VREF ts VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xna na VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb nb VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* xsa and xsb, the folding branch switches (w=1 l=0.5)
rsa fa na 3k
rsb fb nb 3k
xca VG VCN fa VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb ld VCN fb VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xla VG ld pa VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb ld ld pb VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa pa ENB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb pb ENB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcl X X VG VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckg VG VDDA sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xrg VG VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt buf_path S OUT VB EN ENB VDDA VSS
xdio VB vg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xdsw VB EN vg VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtail cs vg ts VSS sky130_fd_pr__nfet_g5v0d10v5 w=18 l=4 nf=9 ad=5.22 as=5.22 pd=36.58 ps=36.58
* xtsw, the tail switch (w=4 l=0.5)
rtsw ts VSS 500
xinp d1 S cs VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xinn OUT OUT cs VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xldd d1 d1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xldo OUT d1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xckv VDDA vg sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xrv vg VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt bias_path IREF EN ENB IBN VBP VBN VCN VB VREF VCL VDDA VSS
xpu IREF EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* xsi, the reference switch (w=1 l=0.5)
rsi IREF IBN 3k
xnpa np0 IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnpb np1 IBN np0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnpc np2 IBN np1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnpd np IBN np2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsnp VBP EN np VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspp dp ENB VBP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpa dp0 VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb dp0 VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc dp VBP dp0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd dp VBP dp0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpna dn VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpnb dn VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspn VBN ENB dn VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* xsnn, the vbn diode switch (w=1 l=0.5)
rsnn VBN nn 3k
xmn nn VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 ad=0.72 as=0.72 pd=5.58 ps=5.58
xpba db VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbb db VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb VB ENB db VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpca dc0 VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcb dc VBP dc0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspc VCN ENB dc VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* xsnc, the vcn diode switch (w=1 l=0.5)
rsnc VCN nc 3k
xmc nc VCN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 ad=0.14 as=0.14 pd=1.58 ps=1.58
xpra dq0 VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprb dq VBP dq0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspr gq ENB dq VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* xsnr, the replica switch (w=1 l=0.5)
rsnr gq nq 3k
xmqa nq gq nq0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=2 ad=0.36 as=0.36 pd=3.08 ps=3.08
xmqb nq0 gq VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=2 ad=0.36 as=0.36 pd=3.08 ps=3.08
xsf df gq VREF VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xssf df ENB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* xsnf, the follower bias switch (w=1 l=0.5)
rsnf VREF nf 3k
xnfa nf VBN nf0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=2 ad=0.36 as=0.36 pd=3.08 ps=3.08
xnfb nf0 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=2 ad=0.36 as=0.36 pd=3.08 ps=3.08
xuma VDDA VDDA m VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.575 ad=5.80 as=5.80 pd=40.58 ps=40.58
xumb VDDA VDDA m VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.575 ad=5.80 as=5.80 pd=40.58 ps=40.58
xumc VDDA VDDA m VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.575 ad=5.80 as=5.80 pd=40.58 ps=40.58
xumd VDDA VDDA m VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.575 ad=5.80 as=5.80 pd=40.58 ps=40.58
xume VDDA VDDA m VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.575 ad=5.80 as=5.80 pd=40.58 ps=40.58
xdma gd gl m VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.80 as=5.80 pd=40.58 ps=40.58
xdmb gd gl m VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.80 as=5.80 pd=40.58 ps=40.58
xsg  gd EN gl VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnl gl EN l0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xla l0 IBN l1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlb l1 IBN l2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlc l2 IBN l3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xld l3 IBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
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
xda dd gl VCL VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.80 as=5.80 pd=40.58 ps=40.58
xdb dd gl VCL VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.80 as=5.80 pd=40.58 ps=40.58
xdc dd gl VCL VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.80 as=5.80 pd=40.58 ps=40.58
xdd dd gl VCL VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.80 as=5.80 pd=40.58 ps=40.58
* xsd, the pull-down switch (w=4 l=0.5)
rsd dd VSS 800
xcki VSS IBN sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35
xckp VDDA VBP sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xckn VSS VBN sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xckc VSS VCN sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xckq VSS gq sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xckr VDDA VREF sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
xrbi IBN VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrbn VBN VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrbc VCN VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrbb VB ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrbq gq VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrbr VREF VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrbp VBP EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwn VBN VSS 5f
cwp VBP VSS 5f
cwc VCN VSS 3f
cwl VCL VSS 5f
.ends

.control
set sqrnoise
set tdouble = 1.6e-6

* fully-on switches that read positive kit noise and stay transistors, and the buffer's devices
set kept = ( xbias.xsnp.msky130_fd_pr__nfet_g5v0d10v5 xbias.xsg.msky130_fd_pr__nfet_g5v0d10v5 xbias.xsnl.msky130_fd_pr__nfet_g5v0d10v5 xbuf.xdsw.msky130_fd_pr__nfet_g5v0d10v5 xcds.xshsn.msky130_fd_pr__nfet_g5v0d10v5 xcds.xshrn.msky130_fd_pr__nfet_g5v0d10v5 )
set buffer = ( xbuf.xdio.msky130_fd_pr__nfet_g5v0d10v5 xbuf.xdsw.msky130_fd_pr__nfet_g5v0d10v5 xbuf.xtail.msky130_fd_pr__nfet_g5v0d10v5 xbuf.xinp.msky130_fd_pr__nfet_g5v0d10v5 xbuf.xinn.msky130_fd_pr__nfet_g5v0d10v5 xbuf.xldd.msky130_fd_pr__pfet_g5v0d10v5 xbuf.xldo.msky130_fd_pr__pfet_g5v0d10v5 xbuf.xrv.msky130_fd_pr__nfet_g5v0d10v5 )

* dark level: fd resets softly for 1 us from below and lets go, as in the wake and reset phases
tran 2n 1.8u
meas tran fd_dark find v(xpix.fd) at=1.8u
set fd_dark = "$&fd_dark"
alter vfd dc = $fd_dark
alter rfd = 1e12
op
alter vfd dc = 2*$fd_dark - v(xpix.fd)

* switch on-resistances from their copies
op
alter @r.xsink.rs0[resistance] = 1/@m.xrep_s0.msky130_fd_pr__nfet_g5v0d10v5[gds]
alter @r.xsink.rs1[resistance] = 1/@m.xrep_s1.msky130_fd_pr__nfet_g5v0d10v5[gds]
alter @r.xboost.rsa[resistance] = 1/@m.xrep_sa.msky130_fd_pr__nfet_g5v0d10v5[gds]
alter @r.xboost.rsb[resistance] = 1/@m.xrep_sb.msky130_fd_pr__nfet_g5v0d10v5[gds]
alter @r.xbias.rsi[resistance] = 1/@m.xrep_si.msky130_fd_pr__nfet_g5v0d10v5[gds]
alter @r.xbias.rsnn[resistance] = 1/@m.xrep_snn.msky130_fd_pr__nfet_g5v0d10v5[gds]
alter @r.xbias.rsnc[resistance] = 1/@m.xrep_snc.msky130_fd_pr__nfet_g5v0d10v5[gds]
alter @r.xbias.rsnr[resistance] = 1/@m.xrep_snr.msky130_fd_pr__nfet_g5v0d10v5[gds]
alter @r.xbias.rsnf[resistance] = 1/@m.xrep_snf.msky130_fd_pr__nfet_g5v0d10v5[gds]
alter @r.xbias.rsd[resistance] = 1/@m.xrep_w4.msky130_fd_pr__nfet_g5v0d10v5[gds]
alter @r.xbuf.rtsw[resistance] = 1/@m.xrep_w4.msky130_fd_pr__nfet_g5v0d10v5[gds]
op
echo "switches (ohm): s0 $&@r.xsink.rs0[resistance] s1 $&@r.xsink.rs1[resistance] sa $&@r.xboost.rsa[resistance] sb $&@r.xboost.rsb[resistance] si $&@r.xbias.rsi[resistance] snn $&@r.xbias.rsnn[resistance] snc $&@r.xbias.rsnc[resistance] snr $&@r.xbias.rsnr[resistance] snf $&@r.xbias.rsnf[resistance] sd $&@r.xbias.rsd[resistance] tsw $&@r.xbuf.rtsw[resistance]"
set kelvin = "$&v(tk)"
set supply = "$&v(vdda)"
echo "levels (V): fd $&v(xpix.fd) col $&v(col) vcl $&v(vcl) s $&v(s) out $&v(out)"

* gains and the floating diffusion's capacitance, from a charge into fd at 100 khz
ac lin 1 100k 100k
let c_fd = 1/(2*pi*100k*mag(v(xpix.fd)))
let gain_sf = mag(v(col)/v(xpix.fd))
let gain_cds = mag(v(s)/v(col))
let gain_buf = mag(v(out)/v(s))
set c_fd = "$&c_fd"
set gain_sf = "$&gain_sf"
set gain_cds = "$&gain_cds"
set gain_buf = "$&gain_buf"

* capacitance at a and s, which the clamp's release leaves joined, with the column quieted
alter ifd acmag = 0
alter ia acmag = 1
alter cquiet = 1
ac lin 1 100k 100k
let c_clamp = 1/(2*pi*100k*mag(v(xcds.a)))
set c_clamp = "$&c_clamp"
alter ia acmag = 0
alter cquiet = 0

* column between clamp release and sample release, weighted by the double sampling averaged
* over each frequency bin
alter ifd acmag = 1
noise v(s) ifd dec 40 1 1g 1
setplot previous
let df = frequency*ln(10)/40
let bin = pi*df*$tdouble
let weight = 2 - 2*cos(2*pi*frequency*$tdouble)*sin(bin)/bin
let points = length(frequency)
foreach dev $kept
  if mean("onoise.m.$dev") < 0
    echo "noise error: $dev, a fully-on switch that is kept, reads negative noise"
    quit 1
  end
end
let whole = mean(onoise_spectrum*weight*df)*points
let follower = mean(("onoise.m.xpix.xsf.msky130_fd_pr__nfet_03v3_nvt" + "onoise.m.xpix.xsel.msky130_fd_pr__nfet_05v0_nvt")*weight*df)*points
let sample = mean(("onoise.m.xcds.xshsn.msky130_fd_pr__nfet_g5v0d10v5" + "onoise.m.xcds.xshsp.msky130_fd_pr__pfet_g5v0d10v5")*weight*df)*points
let buffer = mean("onoise_r.xbuf.rtsw"*weight*df)*points
foreach dev $buffer
  let buffer = buffer + mean("onoise.m.$dev"*weight*df)*points
end
let ibn = mean(("onoise_r.xsink.rs0" + "onoise_r.xbias.rsi")*weight*df)*points
foreach dev xmref_in.msky130_fd_pr__pfet_g5v0d10v5 xmref_out.msky130_fd_pr__pfet_g5v0d10v5 xsink.xm0a.msky130_fd_pr__nfet_g5v0d10v5 xsink.xm0b.msky130_fd_pr__nfet_g5v0d10v5 xsink.xm0c.msky130_fd_pr__nfet_g5v0d10v5 xsink.xm0d.msky130_fd_pr__nfet_g5v0d10v5
  let ibn = ibn + mean("onoise.m.$dev"*weight*df)*points
end
let sink = whole - follower - sample - buffer
set col_follower = "$&follower"
set col_sink = "$&sink"
set col_buf = "$&buffer"
set col_ibn = "$&ibn"

* clamp level at a while clamped, with the column quieted
alter vshr dc = $supply
alter vshrb dc = 0
alter cquiet = 1
noise v(xcds.a) ifd dec 40 1 1g 1
setplot previous
let df = frequency*ln(10)/40
let points = length(frequency)
foreach dev $kept
  if mean("onoise.m.$dev") < 0
    echo "noise error: $dev, a fully-on switch that is kept, reads negative noise"
    quit 1
  end
end
let other = mean("onoise_r.xbuf.rtsw"*df)*points
foreach dev xcds.xshrn.msky130_fd_pr__nfet_g5v0d10v5 xcds.xshrp.msky130_fd_pr__pfet_g5v0d10v5 xcds.xshsn.msky130_fd_pr__nfet_g5v0d10v5 xcds.xshsp.msky130_fd_pr__pfet_g5v0d10v5 $buffer
  let other = other + mean("onoise.m.$dev"*df)*points
end
let level = mean(onoise_spectrum*df)*points - other
set vcl_level = "$&level"
alter vshr dc = 0
alter vshrb dc = $supply
alter cquiet = 0

* buffer after the sample, s held on c2
alter vshs dc = 0
alter vshsb dc = $supply
alter ifd acmag = 0
alter is acmag = 1
ac lin 1 100k 100k
let c_sample = 1/(2*pi*100k*mag(v(s)))
set c_sample = "$&c_sample"
alter is acmag = 0
alter ifd acmag = 1
noise v(out) ifd dec 40 1 1g 1
setplot previous
let df = frequency*ln(10)/40
let points = length(frequency)
foreach dev $kept
  if mean("onoise.m.$dev") < 0
    echo "noise error: $dev, a fully-on switch that is kept, reads negative noise"
    quit 1
  end
end
let whole = mean(onoise_spectrum*df)*points
set buf_out = "$&whole"

* shares at out
foreach share $col_follower $col_sink $col_buf $vcl_level $buf_out
  if $share <= 0
    echo "noise error: a share's power is not positive"
    quit 1
  end
end
let boltz = 1.380649e-23
let echarge = 1.602176634e-19
let g = $gain_buf
let follower_uv = sqrt($col_follower)*g*1e6
let sink_uv = sqrt($col_sink)*g*1e6
let buf_uv = sqrt($buf_out + $col_buf*g^2)*1e6
let clamp_uv = sqrt(boltz*$kelvin/$c_clamp)*g*1e6
let sample_uv = sqrt(boltz*$kelvin/$c_sample)*g*1e6
let vcl_uv = sqrt($vcl_level)*g*1e6
let vn_uv = sqrt(follower_uv^2 + sink_uv^2 + buf_uv^2 + clamp_uv^2 + sample_uv^2 + vcl_uv^2)
let ibn_uv = sqrt($col_ibn)*g*1e6
let vn_held_uv = sqrt(vn_uv^2 - ibn_uv^2)
let cg_uv_per_e = echarge/$c_fd*$gain_sf*$gain_cds*g*1e6
let vn_e = vn_uv/cg_uv_per_e
let cfd_ff = $c_fd*1e15
let cclamp_pf = $c_clamp*1e12
let csample_pf = $c_sample*1e12
echo "follower_uv = $&follower_uv"
echo "sink_uv = $&sink_uv"
echo "buf_uv = $&buf_uv"
echo "clamp_uv = $&clamp_uv"
echo "sample_uv = $&sample_uv"
echo "vcl_uv = $&vcl_uv"
echo "vn_uv = $&vn_uv"
echo "ibn_uv = $&ibn_uv"
echo "vn_held_uv = $&vn_held_uv"
echo "cg_uv_per_e = $&cg_uv_per_e"
echo "vn_e = $&vn_e"
echo "cfd_ff = $&cfd_ff"
echo "sf_gain = $gain_sf"
echo "cds_gain = $gain_cds"
echo "buf_gain = $gain_buf"
echo "cclamp_pf = $&cclamp_pf"
echo "csample_pf = $&csample_pf"
.endc
.end
