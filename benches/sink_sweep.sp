sink_sweep: column current flatness over a 0.4 to 1.5 v column line

* supplies and controls
vdda vdda 0 {vdd}
vsup sup 0 {vdd}
ven  enx 0 {vdd}
venb enbx 0 0
ren  enx en 1k
renb enbx enb 1k

* bench reference: kit pmos mirror on a supply equal to vdda
iref pd 0 1u
xpd  pd pd sup sup sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo  iref pd sup sup sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* core under test, clamped and sampling as in a read's clamp phase; bias from its schematic
.include $ROOT/cells/bias.sp
xcore col colm vg vg ibn vbp vbn vcn vref vcl s en enb en enb en enb vdda 0 core
xbias iref en enb ibn vbp vbn vcn vb vref vcl vdda 0 bias

* next stage: buffer tail diode
xtb  vb vb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 ad=0.73 as=0.73 pd=5.58 ps=5.58

* column line, driven through 1 kohm, current read by the ammeter vm
vcol src 0 0.8
rcol src col 1k
ccol col 0 2p
vm   col colm 0

.control
* start below the window so that a false first operating point falls outside it
dc vcol 0.3 1.51 0.005
let icol = i(vm)
let vc = v(col)
set wr_singlescale
set wr_vecnames
let i_col = icol
wrdata sink_sweep.txt vc i_col
let n = length(vc)
let lo = 0
let hi = n - 1
let k = 0
while k < n
  if vc[k] < 0.4
    let lo = k + 1
  end
  if vc[k] <= 1.5
    let hi = k
  end
  let k = k + 1
end
if lo >= hi
  echo "error: column sweep did not cover 0.4 to 1.5 v"
  quit 1
end
let iw = icol[lo,hi]
if vecmin(iw) < 2.5u | vecmax(iw) > 10u
  echo "error: column current out of range, false operating point"
  quit 1
end
let imax = vecmax(iw)
let imin = vecmin(iw)
let imean = mean(iw)
let dev = (imax - imin) / imean * 100
let icol_ua = imean * 1e6
let vref_v = v(vref)[lo]
let vcol_lo = vc[lo]
let vcol_hi = vc[hi]
let vg_lo = v(vg)[lo]
let vg_hi = v(vg)[hi]
echo "dev_pct = $&dev"
echo "i_col_ua = $&icol_ua"
echo "vref_v = $&vref_v"
echo "vcol_lo_v = $&vcol_lo"
echo "vcol_hi_v = $&vcol_hi"
echo "vg_lo_v = $&vg_lo"
echo "vg_hi_v = $&vg_hi"
op
print v(vref) v(vg) v(vcl) v(ibn) v(vbp) v(vbn) v(vcn) v(vb) v(iref)
print v(xbias.gl) v(xbias.gq)
print i(vdda) i(vm)
.endc
.end
