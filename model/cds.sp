model cds: clamp-and-sample stage and buffer with a column driven from a source

* Reads of 4 us with the read path's timing, the column stepping down from its dark level
* between 2.05 and 2.35 us by a larger step each read.  The sink and its biases are present
* because the bias block makes the clamp level and the buffer's bias.  The model bench writes
* the controls into cds_controls.inc.

vdda vdda 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
venb enbs 0 0
renb enbs enb 1k

vbench vbench 0 {vdd}
iref_in mref 0 1u
xmref_in mref mref vbench vbench sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref_out iref mref vbench vbench sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.include cds_controls.inc
rshr shrs shr 1k
rshrb shrbs shrb 1k
rshs shss shs 1k
rshsb shsbs shsb 1k
rcol col_src col 1k

xcore col col vg vg ibn vbp vbn vcn vref vcl s shr shrb shs shsb en enb vdda 0 core
xbias iref en enb ibn vbp vbn vcn vb vref vcl vdda 0 bias
xbuf s out vb en enb vdda 0 buf
ccol col 0 2p
cout out 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out col vcl
tran 2n 56u
wrdata cds.txt out col vcl
.endc
.end
