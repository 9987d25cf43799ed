* one column of a record that several columns share, each on its own supplies
* The reference comes from a clean bench supply, since the reference of a real array is not on
* VDDA, and every lane reads the same dark pixel and test level.
.subckt lane VDDA VDDPIX VDDD OUT VTEST SH EN_I SEL_I RST_I TX_I SELT_I RSTT_I SHR_I SHS_I VBENCH
iref_in mref 0 1u
xmref_in mref mref VBENCH VBENCH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref_out iref mref VBENCH VBENCH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcol VDDA VDDPIX VDDD 0 iref VTEST pd col col OUT vcl EN_I SEL_I RST_I TX_I SELT_I RSTT_I SHR_I SHS_I column
ccol col 0 2p
cout OUT 0 1p
xpd pd SH 0 photodiode
.ends
