power: mean current into VDDA, VDDPIX, VDDD and IREF over a bright row read that follows another

.include $ROOT/cells/column.sp
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/sequencer.inc
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"]

* The first read brings every held gate from the power-on state to its operating
* point, so the figure is taken over the second.
.param tr1=0.6u tr2=5.4u

vseq_start seq_start_s 0 pwl(0 0
+ {tr1-100n} 0 {tr1-98n} {vddd} {tr1+100n} {vddd} {tr1+102n} 0
+ {tr2-100n} 0 {tr2-98n} {vddd} {tr2+100n} {vddd} {tr2+102n} 0)
vseq_test seq_test_s 0 0
vsh sh_src 0 pwl(0 {vdd}
+ {tr1+0.5u} {vdd} {tr1+0.502u} 0 {tr1+2.6u} 0 {tr1+2.602u} {vdd}
+ {tr2+0.5u} {vdd} {tr2+0.502u} 0 {tr2+2.6u} 0 {tr2+2.602u} {vdd})
ipd pd 0 pwl(0 0
+ {tr1+2.05u} 0 {tr1+2.052u} {q_bright/0.298u} {tr1+2.35u} {q_bright/0.298u} {tr1+2.352u} 0
+ {tr2+2.05u} 0 {tr2+2.052u} {q_bright/0.298u} {tr2+2.35u} {q_bright/0.298u} {tr2+2.352u} 0)
vvtest vtest_src 0 2.4

.control
set wr_singlescale
set wr_vecnames
save i(vdda) i(vddpix) i(vddd) i(viref) en_i valid
tran 1n 9.4u
let i_total = -i(vdda) - i(vddpix) - i(vddd) + i(viref)
wrdata power.txt i_total en_i valid
.endc
.end
