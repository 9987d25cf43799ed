wake_leaked: column current and clamp level of the first read after a power-down of any length

.include $ROOT/cells/column.sp
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/sequencer.inc
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"]

* A second read follows the first as reads follow each other in an array, and gives the clamp
* level that the first read is held to.
.param tr1=0.6u tr2=5.4u

* The state that a long power-down leaves: the bias gates on the rails that their
* power-down switches hold, the clamp level, its driver's gate, the column and X
* leaked to VSS, and FD at 0 V.
.ic v(xcol.ibn)=0 v(xcol.vbn)=0 v(xcol.vcn)=0 v(xcol.vg)=0 v(xcol.vb)=0 v(xcol.xbuf.vg)=0
+ v(xcol.vref)=0 v(vcl)=0 v(xcol.xbias.gq)=0 v(xcol.xbias.gl)=0 v(xcol.vbp)={vdd} v(xcol.xpix.fd)=0
+ v(col)=0

vseq_start seq_start_s 0 pwl(0 0
+ {tr1-100n} 0 {tr1-98n} {vddd} {tr1+100n} {vddd} {tr1+102n} 0
+ {tr2-100n} 0 {tr2-98n} {vddd} {tr2+100n} {vddd} {tr2+102n} 0)
vseq_test seq_test_s 0 0
vsh sh_src 0 pwl(0 {vdd}
+ {tr1+0.5u} {vdd} {tr1+0.502u} 0 {tr1+2.6u} 0 {tr1+2.602u} {vdd}
+ {tr2+0.5u} {vdd} {tr2+0.502u} 0 {tr2+2.6u} 0 {tr2+2.602u} {vdd})
ipd pd 0 0
vvtest vtest_src 0 2.4

.control
set wr_singlescale
set wr_vecnames
save col vcl en_i shr_i shs_i i(vcols)
tran 1n 9.4u
let i_col = i(vcols)
wrdata wake_leaked.txt i_col en_i shr_i shs_i col vcl
.endc
.end
