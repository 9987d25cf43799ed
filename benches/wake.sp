wake: column current after 100 us of power-down, the pixel left dark by a saturating read

.include $ROOT/cells/column.sp
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/sequencer.inc
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"]

* The first read empties FD to near 0 V, so the measured wake starts from the
* stale diffusion of a long idle, and the held gates drift for 100 us before it.
.param q_saturate=20f
.param tr1=0.6u tr2=104.6u

vseq_start seq_start_s 0 pwl(0 0
+ {tr1-100n} 0 {tr1-98n} {vddd} {tr1+100n} {vddd} {tr1+102n} 0
+ {tr2-100n} 0 {tr2-98n} {vddd} {tr2+100n} {vddd} {tr2+102n} 0)
vseq_test seq_test_s 0 0
vsh sh_src 0 pwl(0 {vdd}
+ {tr1+0.5u} {vdd} {tr1+0.502u} 0 {tr1+2.6u} 0 {tr1+2.602u} {vdd}
+ {tr2+0.5u} {vdd} {tr2+0.502u} 0 {tr2+2.6u} 0 {tr2+2.602u} {vdd})
ipd pd 0 pwl(0 0 {tr1+2.05u} 0 {tr1+2.052u} {q_saturate/0.298u} {tr1+2.35u} {q_saturate/0.298u} {tr1+2.352u} 0)
vvtest vtest_src 0 2.4

.control
set wr_singlescale
set wr_vecnames
save col en_i shr_i shs_i vcl xcol.xpix.fd i(vcols)
tran 2n 108.6u
let i_col = i(vcols)
let fd = v(xcol.xpix.fd)
wrdata wake.txt i_col en_i shr_i shs_i vcl col fd
.endc
.end
