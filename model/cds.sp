model cds: clamp-and-sample stage and buffer with a column driven from a source

* Two reads of 4 us with the read path's timing: the column stays at 1.8 V in the
* first and steps down 0.5 V between 2.05 and 2.35 us in the second.  The sink and
* its biases are present because the bias block makes the clamp level and the
* buffer's bias.

vdda vdda 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
venb enbs 0 0
renb enbs enb 1k

vbench vbench 0 {vdd}
iref_in mref 0 1u
xmref_in mref mref vbench vbench sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref_out iref mref vbench vbench sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

vshr shrs 0 pwl(0 0 0.2u 0 0.202u {vdd} 1.8u {vdd} 1.802u 0 4.2u 0 4.202u {vdd} 5.8u {vdd} 5.802u 0)
vshrb shrbs 0 pwl(0 {vdd} 0.2u {vdd} 0.202u 0 1.8u 0 1.802u {vdd} 4.2u {vdd} 4.202u 0 5.8u 0 5.802u {vdd})
vshs shss 0 pwl(0 0 0.2u 0 0.202u {vdd} 3.4u {vdd} 3.402u 0 4.2u 0 4.202u {vdd} 7.4u {vdd} 7.402u 0)
vshsb shsbs 0 pwl(0 {vdd} 0.2u {vdd} 0.202u 0 3.4u 0 3.402u {vdd} 4.2u {vdd} 4.202u 0 7.4u 0 7.402u {vdd})
vcol col_src 0 pwl(0 1.8 6.05u 1.8 6.35u 1.3)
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
tran 2n 8u
wrdata cds.txt out col vcl
.endc
.end
