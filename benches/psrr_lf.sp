psrr_lf: dark reads of columns with 10 mV at 10 kHz on VDDA, VDDD or VDDPIX, against a clean column

.include $ROOT/cells/column.sp
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/lane.inc
.include $ROOT/benches/sequencer.inc
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"]

* Every ripple starts at t = 0 from a zero crossing, so the operating point is the clean one.
* The first read only brings the columns from it.  The three measured reads are a third of the
* ripple's period apart, and the columns power down between them.
.param ripple=10m
.param tr0=0.6u tr1=5.0u tr2=38.4u tr3=71.8u

vseq_start seq_start_s 0 pwl(0 0
+ {tr0-100n} 0 {tr0-98n} {vddd} {tr0+100n} {vddd} {tr0+102n} 0
+ {tr1-100n} 0 {tr1-98n} {vddd} {tr1+100n} {vddd} {tr1+102n} 0
+ {tr2-100n} 0 {tr2-98n} {vddd} {tr2+100n} {vddd} {tr2+102n} 0
+ {tr3-100n} 0 {tr3-98n} {vddd} {tr3+100n} {vddd} {tr3+102n} 0)
vseq_test seq_test_s 0 0

* shared bench levels
vbench vbench 0 {vdd}
vsh sh_src 0 pwl(0 {vdd}
+ {tr0+0.5u} {vdd} {tr0+0.502u} 0 {tr0+2.6u} 0 {tr0+2.602u} {vdd}
+ {tr1+0.5u} {vdd} {tr1+0.502u} 0 {tr1+2.6u} 0 {tr1+2.602u} {vdd}
+ {tr2+0.5u} {vdd} {tr2+0.502u} 0 {tr2+2.6u} 0 {tr2+2.602u} {vdd}
+ {tr3+0.5u} {vdd} {tr3+0.502u} 0 {tr3+2.6u} 0 {tr3+2.602u} {vdd})
rsh sh_src sh 1k
vvtest vtest_src 0 2.4
rvtest vtest_src vtest 1k

* supplies
vdda_ref vdda_ref 0 {vdd}
vddd_ref vddd_ref 0 {vddd}
vdda_a10k vdda_a10k 0 sin({vdd} {ripple} 10k)
vddd_d10k vddd_d10k 0 sin({vddd} {ripple} 10k)
vddpix_p10k vddpix_p10k 0 sin({vdd} {ripple} 10k)

* lanes
xref vdda_ref vdda_ref vddd_ref out_ref vtest sh en_i sel_i rst_i tx_i selt_i rstt_i shr_i shs_i vbench lane
xa10k vdda_a10k vdda_ref vddd_ref out_a10k vtest sh en_i sel_i rst_i tx_i selt_i rstt_i shr_i shs_i vbench lane
xd10k vdda_ref vdda_ref vddd_d10k out_d10k vtest sh en_i sel_i rst_i tx_i selt_i rstt_i shr_i shs_i vbench lane
xp10k vdda_ref vddpix_p10k vddd_ref out_p10k vtest sh en_i sel_i rst_i tx_i selt_i rstt_i shr_i shs_i vbench lane

.control
set wr_singlescale
set wr_vecnames
save valid shr_i out_ref out_a10k out_d10k out_p10k
tran 10n 75.8u
wrdata psrr_lf.txt valid shr_i out_ref out_a10k out_d10k out_p10k
.endc
.end
