startup: column current and dark OUT of the first read after the supplies ramp, VDDA first in one column and VDDD first in another

.include $ROOT/cells/column.sp
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/sequencer.inc
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"]

* Two columns share the sequencer, as an array's columns do, so that both supply
* orders run in one record; d_cosim can't restart for a second transient.
* Every node starts at 0 V, so latches and held gates start unbiased.
.param tr1=3.6u tr2=8.4u

* column a: vdda ramps first
vdda_a vdda_a 0 pwl(0 0 0.2u 0 1.2u {vdd})
vddd_a vddd_a 0 pwl(0 0 1.5u 0 2.5u {vddd})
vbench_a vbench_a 0 pwl(0 0 0.2u 0 1.2u {vdd})

* column d: vddd ramps first
vdda_d vdda_d 0 pwl(0 0 1.5u 0 2.5u {vdd})
vddd_d vddd_d 0 pwl(0 0 0.2u 0 1.2u {vddd})
vbench_d vbench_d 0 pwl(0 0 1.5u 0 2.5u {vdd})

* references: 1 ua mirrored by a kit pmos pair from each column's bench supply
iref_a mref_a 0 1u
xmref_ain mref_a mref_a vbench_a vbench_a sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref_aout iref_a mref_a vbench_a vbench_a sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
iref_d mref_d 0 1u
xmref_din mref_d mref_d vbench_d vbench_d sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref_dout iref_d mref_d vbench_d vbench_d sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* columns with their loads and dark photodiodes; each pixel supply ramps with its vdda
xcola vdda_a vdda_a vddd_a 0 iref_a vtest pd_a col_a cols_a out_a vcl_a en_i sel_i rst_i tx_i selt_i rstt_i shr_i shs_i column
vcols_a col_a cols_a 0
ccol_a col_a 0 2p
cout_a out_a 0 1p
xpd_a pd_a sh 0 photodiode
xcold vdda_d vdda_d vddd_d 0 iref_d vtest pd_d col_d cols_d out_d vcl_d en_i sel_i rst_i tx_i selt_i rstt_i shr_i shs_i column
vcols_d col_d cols_d 0
ccol_d col_d 0 2p
cout_d out_d 0 1p
xpd_d pd_d sh 0 photodiode

* shutter, test level and starts
vsh sh_src 0 pwl(0 0 2.5u 0 2.502u {vdd})
rsh sh_src sh 1k
vvtest vtest_src 0 2.4
rvtest vtest_src vtest 1k
vseq_start seq_start_s 0 pwl(0 0
+ {tr1-100n} 0 {tr1-98n} {vddd} {tr1+100n} {vddd} {tr1+102n} 0
+ {tr2-100n} 0 {tr2-98n} {vddd} {tr2+100n} {vddd} {tr2+102n} 0)
vseq_test seq_test_s 0 0

.control
set wr_singlescale
set wr_vecnames
save shs_i valid out_a out_d i(vcols_a) i(vcols_d)
tran 2n 12.4u uic
let i_col = i(vcols_a)
let out = v(out_a)
wrdata startup_a_first.txt i_col shs_i valid out
let i_col = i(vcols_d)
let out = v(out_d)
wrdata startup_d_first.txt i_col shs_i valid out
.endc
.end
