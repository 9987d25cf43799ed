offset: buffered cds output of a dark read, one mismatch sample

.include $ROOT/cells/column.sp
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/sequencer.inc
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"]

.param tr1=0.6u

vseq_start seq_start_s 0 pwl(0 0 {tr1-100n} 0 {tr1-98n} {vddd} {tr1+100n} {vddd} {tr1+102n} 0)
vseq_test seq_test_s 0 0
vsh sh_src 0 pwl(0 {vdd} {tr1+0.5u} {vdd} {tr1+0.502u} 0 {tr1+2.6u} 0 {tr1+2.602u} {vdd})
ipd pd 0 0
vvtest vtest_src 0 2.4

.control
set wr_singlescale
set wr_vecnames
save out valid vcl
tran 1n 4.6u
wrdata offset.txt out valid vcl
.endc
.end
