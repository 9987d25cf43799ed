boost_loop: phase margin of the regulated-cascode loop, broken at vg

.param vcol=0.4

* supplies and controls
vdda vdda 0 {vdd}
vsup sup 0 {vdd}
ven  enx 0 {vdd}
venb enbx 0 0
ren  enx en 1k
renb enbx enb 1k
vsel selx 0 {vdd}
rsel selx sel 1k
vset set 0 {vcol}

* bench reference: kit pmos mirror on a supply equal to vdda
iref pd 0 1u
xpd  pd pd sup sup sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo  iref pd sup sup sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* column driven by the test pixel, its level set by vtest in a dc pre-run
vfd  fdx 0 1.5
rfd  fdx fd 1k
xtp  fd sel 0 sel col vdda vdda 0 tpixel
ccol col 0 2p

* core in the settle phase (clamp open, sample closed), loop broken between the boost
* output vga and the cascode gate vg; bias from its schematic
.include $ROOT/cells/bias.sp
xcore col col vg vga ibn vbp vbn vcn vref vcl s 0 vdda sel 0 en enb vdda 0 core
xbias iref en enb ibn vbp vbn vcn vb vref vcl vdda 0 bias
vi   vg vga dc 0 ac 0
ii   0 vga dc 0 ac 0

* next stage: buffer tail diode
xtb  vb vb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 ad=0.73 as=0.73 pd=5.58 ps=5.58

.control
* follower gate for the requested column level
dc vfd 0.3 3.3 0.005
let vfdset = -1e31
meas dc vfdset find v(fdx) when v(col)=v(set)
if vfdset < -1e30
  echo "error: no follower gate puts the column at the requested level"
  quit 1
end
alter vfd dc = vfdset
op
print v(col) v(vref) v(vg) v(fd)

* voltage injection, then current injection
alter vi acmag=1
alter ii acmag=0
ac dec 40 1e3 1e10
let tv = -v(vga)/v(vg)
alter vi acmag=0
alter ii acmag=1
ac dec 40 1e3 1e10
let ti = -(i(vi) + 1)/i(vi)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loopdb = db(loop)
let loopph = cph(loop)*180/pi
let ugf = -1e31
meas ac ugf when loopdb=0 fall=1
if ugf < -1e30
  echo "error: no loop-gain crossover found"
  quit 1
end
let phase = -1e31
meas ac phase find loopph at=ugf
let pm = 180 + phase
let ugf_mhz = ugf/1e6
let dc_db = loopdb[0]
if dc_db < 20
  echo "error: loop not regulating, dc loop gain $&dc_db db"
  quit 1
end
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_dc_db = $&dc_db"
.endc
.end
