model follower: column against test pixel gate, sink and biases as in the column

* supplies, enable and test pixel controls through 1 kohm
vdda vdda 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
venb enbs 0 0
renb enbs enb 1k
vsel sels 0 {vdd}
rsel sels selt 1k
vrsttb rsttbs 0 0
rrsttb rsttbs rsttb 1k

* reference: 1 ua mirrored by a kit pmos pair from a bench supply equal to vdda
vbench vbench 0 {vdd}
iref_in mref 0 1u
xmref_in mref mref vbench vbench sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref_out iref mref vbench vbench sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* test pixel on the column with the core and its biases, the buffer as the vb load
vvtest vtest_src 0 2.4
rvtest vtest_src vtest 1k
xtp vtest selt rsttb selt col vdda vdda 0 tpixel
xcore col col vg vg ibn vbp vbn vcn vref vcl s en enb en enb en enb vdda 0 core
xbias iref en enb ibn vbp vbn vcn vb vref vcl vdda 0 bias
xbuf vcl out vb en enb vdda 0 buf
ccol col 0 2p
cout out 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vvtest 0.5 3.2 0.05
let gate = v(vtest)
let column = v(col)
wrdata follower.txt gate column
.endc
.end
