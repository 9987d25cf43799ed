buf_range: input range of the output buffer, where OUT follows S within 5 mV

* The buffer's own offset is taken at S = 1.5 V and removed, so the range is where the follower's
* error moves by 5 mV or less from its mid-swing value.
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
venb enbs 0 0
renb enbs enb 1k

* tail bias: 0.5 ua from a kit pmos mirror, as the bias cell sources it
ivb pg 0 0.5u
xmref pg pg vbench vbench sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmout vb pg vbench vbench sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

vs ss 0 1.5
rs ss s 1k
xbuf s out vb en enb vdda 0 buf
cload out 0 1p

.control
* error at mid-swing, then outwards from it in each direction to where it first leaves 5 mV
op
let mid = v(out) - v(s)
dc vs 1.5 0 -0.002
let inside = abs(v(out) - v(s) - op1.mid) le 5e-3
let in_low_v = -1e31
meas dc in_low_v find v(s) when inside=0.5 fall=1
dc vs 1.5 3.6 0.002
let inside = abs(v(out) - v(s) - op1.mid) le 5e-3
let in_high_v = -1e31
meas dc in_high_v find v(s) when inside=0.5 fall=1
if dc1.in_low_v < -1e30 or dc2.in_high_v < -1e30
  echo "error: the follower error never leaves 5 mV of its mid-swing value"
  quit 1
end
let offset_mv = op1.mid*1e3
let low = dc1.in_low_v
let high = dc2.in_high_v
echo "in_low_v = $&low"
echo "in_high_v = $&high"
echo "offset_mv = $&offset_mv"
.endc
.end
