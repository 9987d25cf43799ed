model dark: the array pixel's soft reset, for the dark level of the model's reads

* The pixel resets for the wake and reset phases of a read (1 us), then holds.  Its follower
* drives the column with the core and its biases, and the buffer loads vb.
vdda vdda 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
venb enbs 0 0
renb enbs enb 1k
vsel sels 0 {vdd}
rsel sels sel 1k
vrst rsts 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rrst rsts rst 1k
vtx txs 0 0
rtx txs tx 1k

vbench vbench 0 {vdd}
iref_in mref 0 1u
xmref_in mref mref vbench vbench sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref_out iref mref vbench vbench sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dark photodiode held below the transfer gate's barrier
vpd pds 0 {vdd-0.6}
rpd pds pd 1meg

xpix pd tx rst sel col vdda 0 pixel
xcore col col vg vg ibn vbp vbn vcn vref vcl s en enb en enb en enb vdda 0 core
xbias iref en enb ibn vbp vbn vcn vb vref vcl vdda 0 bias
xbuf vcl out vb en enb vdda 0 buf
ccol col 0 2p
cout out 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save col xpix.fd
tran 2n 2u
let fd = v(xpix.fd)
wrdata dark.txt fd col
.endc
.end
