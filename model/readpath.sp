model readpath: test-path reads of the read path's blocks at eight levels

* A dark read, then eight reads, each of 4 us: sel_t and rst_t from 0, shr to 1.8 us, shs to 3.4 us,
* rst_t falls at 3.6 us and sel_t at 3.8 us, and vtest steps between 2.05 and 2.35 us.
* The blocks stay enabled, so that only the read path is compared.  The model bench
* writes the controls into readpath_controls.inc.

vdda vdda 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
venb enbs 0 0
renb enbs enb 1k

vbench vbench 0 {vdd}
iref_in mref 0 1u
xmref_in mref mref vbench vbench sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref_out iref mref vbench vbench sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.include readpath_controls.inc
rsel sels selt 1k
rrstt rstts rstt 1k
rrsttb rsttbs rsttb 1k
rshr shrs shr 1k
rshrb shrbs shrb 1k
rshs shss shs 1k
rshsb shsbs shsb 1k
rvtest vtest_src vtest 1k

xtp vtest rstt rsttb selt col vdda vdda 0 tpixel
xcore col col vg vg ibn vbp vbn vcn vref vcl s shr shrb shs shsb en enb vdda 0 core
xbias iref en enb ibn vbp vbn vcn vb vref vcl vdda 0 bias
xbuf s out vb en enb vdda 0 buf
ccol col 0 2p
cout out 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out col vcl s
tran 2n 36u
wrdata readpath.txt out col vcl
.endc
.end
