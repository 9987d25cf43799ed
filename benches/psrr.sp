psrr: dark reads of columns with 10 mV on VDDA, VDDD or VDDPIX at 100 kHz and 1 MHz, against a clean column

.include $ROOT/cells/column.sp
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/lane.inc
.include $ROOT/benches/sequencer.inc
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"]

* Every ripple starts at t = 0 from a zero crossing, so the operating point is the clean one.
* The first read only brings the columns from it.  The four measured reads are 4.2 us apart, so the
* ripple's phase at the clamp moves by 72 degrees at 1 MHz and by 151 degrees at 100 kHz each read.
.param ripple=10m
.param tr0=0.6u tr1=5.0u tr2=9.2u tr3=13.4u tr4=17.6u

vseq_start seq_start_s 0 pwl(0 0
+ {tr0-100n} 0 {tr0-98n} {vddd} {tr0+100n} {vddd} {tr0+102n} 0
+ {tr1-100n} 0 {tr1-98n} {vddd} {tr1+100n} {vddd} {tr1+102n} 0
+ {tr2-100n} 0 {tr2-98n} {vddd} {tr2+100n} {vddd} {tr2+102n} 0
+ {tr3-100n} 0 {tr3-98n} {vddd} {tr3+100n} {vddd} {tr3+102n} 0
+ {tr4-100n} 0 {tr4-98n} {vddd} {tr4+100n} {vddd} {tr4+102n} 0)
vseq_test seq_test_s 0 0

* shared bench levels
vbench vbench 0 {vdd}
vsh sh_src 0 pwl(0 {vdd}
+ {tr0+0.5u} {vdd} {tr0+0.502u} 0 {tr0+2.6u} 0 {tr0+2.602u} {vdd}
+ {tr1+0.5u} {vdd} {tr1+0.502u} 0 {tr1+2.6u} 0 {tr1+2.602u} {vdd}
+ {tr2+0.5u} {vdd} {tr2+0.502u} 0 {tr2+2.6u} 0 {tr2+2.602u} {vdd}
+ {tr3+0.5u} {vdd} {tr3+0.502u} 0 {tr3+2.6u} 0 {tr3+2.602u} {vdd}
+ {tr4+0.5u} {vdd} {tr4+0.502u} 0 {tr4+2.6u} 0 {tr4+2.602u} {vdd})
rsh sh_src sh 1k
vvtest vtest_src 0 2.4
rvtest vtest_src vtest 1k

* supplies
vdda_ref vdda_ref 0 {vdd}
vddd_ref vddd_ref 0 {vddd}
vdda_a1m vdda_a1m 0 sin({vdd} {ripple} 1meg)
vdda_a100k vdda_a100k 0 sin({vdd} {ripple} 100k)
vddd_d1m vddd_d1m 0 sin({vddd} {ripple} 1meg)
vddd_d100k vddd_d100k 0 sin({vddd} {ripple} 100k)
vddpix_p1m vddpix_p1m 0 sin({vdd} {ripple} 1meg)
vddpix_p100k vddpix_p100k 0 sin({vdd} {ripple} 100k)

* lanes
xref vdda_ref vdda_ref vddd_ref out_ref vtest sh en_i sel_i rst_i tx_i selt_i rstt_i shr_i shs_i vbench lane
xa1m vdda_a1m vdda_ref vddd_ref out_a1m vtest sh en_i sel_i rst_i tx_i selt_i rstt_i shr_i shs_i vbench lane
xa100k vdda_a100k vdda_ref vddd_ref out_a100k vtest sh en_i sel_i rst_i tx_i selt_i rstt_i shr_i shs_i vbench lane
xd1m vdda_ref vdda_ref vddd_d1m out_d1m vtest sh en_i sel_i rst_i tx_i selt_i rstt_i shr_i shs_i vbench lane
xd100k vdda_ref vdda_ref vddd_d100k out_d100k vtest sh en_i sel_i rst_i tx_i selt_i rstt_i shr_i shs_i vbench lane
xp1m vdda_ref vddpix_p1m vddd_ref out_p1m vtest sh en_i sel_i rst_i tx_i selt_i rstt_i shr_i shs_i vbench lane
xp100k vdda_ref vddpix_p100k vddd_ref out_p100k vtest sh en_i sel_i rst_i tx_i selt_i rstt_i shr_i shs_i vbench lane

.control
set wr_singlescale
set wr_vecnames
save valid shr_i out_ref out_a1m out_a100k out_d1m out_d100k out_p1m out_p100k
tran 5n 21.6u
wrdata psrr.txt valid shr_i out_ref out_a1m out_a100k out_d1m out_d100k out_p1m out_p100k
.endc
.end
