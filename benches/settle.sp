settle: column line 1 us after tx falls, for a 0.7 V step at tt

.include $ROOT/cells/column.sp
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/sequencer.inc
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq_settle.vvp"]

* The signal charge of the read bench.  This deck's sequencer build holds the
* settle phase for 30 cycles, so that the final value is taken 5 us after tx falls.
.param tr1=0.6u

vseq_start seq_start_s 0 pwl(0 0 {tr1-100n} 0 {tr1-98n} {vddd} {tr1+100n} {vddd} {tr1+102n} 0)
vseq_test seq_test_s 0 0
vsh sh_src 0 pwl(0 {vdd} {tr1+0.5u} {vdd} {tr1+0.502u} 0 {tr1+2.6u} 0 {tr1+2.602u} {vdd})
ipd pd 0 pwl(0 0 {tr1+2.05u} 0 {tr1+2.052u} {q_bright/0.298u} {tr1+2.35u} {q_bright/0.298u} {tr1+2.352u} 0)
vvtest vtest_src 0 2.4

.control
set wr_singlescale
set wr_vecnames
save col tx_i shs_i
tran 0.5n 9.6u
wrdata settle.txt col tx_i shs_i
.endc
.end
