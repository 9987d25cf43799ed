pd: power-down current into VDDA, VDDPIX, VDDD and IREF after a row read, reference applied

.include $ROOT/cells/column.sp
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/sequencer.inc
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"]

* a read first, so that every held gate and latch starts power-down from its
* operating state; the figure is the mean over the last 10 us of 30 us
.param tr1=0.6u

vseq_start seq_start_s 0 pwl(0 0 {tr1-100n} 0 {tr1-98n} {vddd} {tr1+100n} {vddd} {tr1+102n} 0)
vseq_test seq_test_s 0 0
vsh sh_src 0 {vdd}
ipd pd 0 0
vvtest vtest_src 0 2.4

.control
set wr_singlescale
set wr_vecnames
save i(vdda) i(vddpix) i(vddd) i(viref) iref
tran 5n 34.6u
let i_total = -i(vdda) - i(vddpix) - i(vddd) + i(viref)
let iref = v(iref)
wrdata pd.txt i_total iref
.endc
.end
