offset: buffered cds output of the first and the second dark read after a long power-down, one mismatch sample

.include $ROOT/cells/column.sp
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/sequencer.inc
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"]

* The transient starts from the DC operating point with every control low, the state that a
* power-down of unbounded length leaves; the first read wakes from it and the second follows it.
.param tr0=0.6u tr1=5.4u

vseq_start seq_start_s 0 pwl(0 0
+ {tr0-100n} 0 {tr0-98n} {vddd} {tr0+100n} {vddd} {tr0+102n} 0
+ {tr1-100n} 0 {tr1-98n} {vddd} {tr1+100n} {vddd} {tr1+102n} 0)
vseq_test seq_test_s 0 0
vsh sh_src 0 pwl(0 {vdd}
+ {tr0+0.5u} {vdd} {tr0+0.502u} 0 {tr0+2.6u} 0 {tr0+2.602u} {vdd}
+ {tr1+0.5u} {vdd} {tr1+0.502u} 0 {tr1+2.6u} 0 {tr1+2.602u} {vdd})
ipd pd 0 0
vvtest vtest_src 0 2.4

.control
set wr_singlescale
set wr_vecnames
save out valid vcl
tran 1n 9.4u
wrdata offset.txt out valid vcl
.endc
.end
