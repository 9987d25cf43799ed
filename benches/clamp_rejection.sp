clamp_rejection: vdda to the clamp level, ac on the bias with its clamp load

* VDDA carries the ripple, and so do EN, SHR and SHS, whose shifters drive them high from VDDA.
* The reference's bench supply and the column line stay clean.
vdda vdda 0 {vdd} ac 1
vctl ctl 0 {vdd} ac 1
ren ctl en 1k
rshr ctl shr 1k
rshs ctl shs 1k
vctlb ctlb 0 0
renb ctlb enb 1k
rshrb ctlb shrb 1k
rshsb ctlb shsb 1k

* reference as in the fixture
vbench vbench 0 {vdd}
iref_in mref 0 1u
xmref_in mref mref vbench vbench sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref_out iref_src mref vbench vbench sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
viref iref_src iref 0

* column line at a mid level through the pixel follower's output resistance, so that the clamp
* sees c1 to a quiet column
vcol col_src 0 1.5
rcol col_src col 10k
ccol col 0 2p

* bias, core with the clamp closed and s joined, buffer as the load of s and vb
xbias iref en enb ibn vbp vbn vcn vb vref vcl vdda 0 bias
xcore col col vg vg ibn vbp vbn vcn vref vcl s shr shrb shs shsb en enb vdda 0 core
xbuf s out vb en enb vdda 0 buf
cout out 0 1p

* wire estimate of the column's bias lines
cw_ibn ibn 0 5f
cw_vb vb 0 5f
cw_vref vref 0 5f
cw_s s 0 5f

.control
save vcl
op
let vcl_v = v(vcl)
echo "vcl_v = $&vcl_v"

* from the lowest point, which stands for DC, to 1 MHz
ac dec 10 10 1e6
let vv = mag(v(vcl))
let vv_lf = vv[0]
let worst_vv = vecmax(vv)
let vv_10k = -1e31
let vv_100k = -1e31
let vv_1m = -1e31
meas ac vv_10k find vv at=1e4
meas ac vv_100k find vv at=1e5
meas ac vv_1m find vv at=1e6
if vv_10k < -1e30 or vv_100k < -1e30 or vv_1m < -1e30
  echo "clamp_rejection error: a frequency point was not measured"
  quit 1
end
echo "worst_vv = $&worst_vv"
echo "vv_lf = $&vv_lf"
echo "vv_10k = $&vv_10k"
echo "vv_100k = $&vv_100k"
echo "vv_1m = $&vv_1m"
.endc
.end
