* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vddpix vddpix 0 {vdd}

* reference: 1 ua mirrored by a kit pmos pair from a bench supply equal to vdda
vbench vbench 0 {vdd}
iref_in mref 0 1u
xmref_in mref mref vbench vbench sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref_out iref_src mref vbench vbench sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
viref iref_src iref 0

* test pixel level through the tester's source impedance
rvtest vtest_src vtest 1k

* column with its loads; the sink's end of the column line joins it through the ammeter vcols
xcol vdda vddpix vddd 0 iref vtest pd col cols out vcl en_i sel_i rst_i tx_i selt_i rstt_i shr_i shs_i column
vcols col cols 0
ccol col 0 2p
cout out 0 1p
rsh sh_src sh 1k
xpd pd sh 0 photodiode

* signal charge of a bright read, set at tt for a 0.7 V column step on the extracted core and kept at
* every corner
.param q_bright=4.12f
