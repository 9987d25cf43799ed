wake_leaked: column current and clamp level of the first read after a power-down of any length, from two start states

.include $ROOT/cells/column.sp
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/sequencer.inc
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"]

* A second read follows the first as reads follow each other in an array, and gives the clamp
* level that the first read is held to.
.param tr1=0.6u tr2=5.4u

* Two columns share the controls and start from two states; the worse of each figure is judged.
* Column xcol starts from a set state: its held gates on the rails that their power-down switches
* hold them to, and its clamp level, the column, X and FD at VSS.
.ic v(xcol.ibn)=0 v(xcol.vbn)=0 v(xcol.vcn)=0 v(xcol.vg)=0 v(xcol.vb)=0 v(xcol.xbuf.vg)=0
+ v(xcol.vref)=0 v(vcl)=0 v(xcol.xbias.gq)=0 v(xcol.xbias.gl)=0 v(xcol.vbp)={vdd} v(xcol.xpix.fd)=0
+ v(col)=0

* Column xcolp starts from the DC operating point with every control low, the state that a
* power-down of unbounded length leaves, with no node set.
vbenchp vbenchp 0 {vdd}
iref_inp mrefp 0 1u
xmref_inp mrefp mrefp vbenchp vbenchp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref_outp irefp mrefp vbenchp vbenchp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcolp vdda vddpix vddd 0 irefp vtest pdp colp colsp outp vclp en_i sel_i rst_i tx_i selt_i rstt_i shr_i shs_i column
vcolsp colp colsp 0
ccolp colp 0 2p
coutp outp 0 1p
xpdp pdp sh 0 photodiode

vseq_start seq_start_s 0 pwl(0 0
+ {tr1-100n} 0 {tr1-98n} {vddd} {tr1+100n} {vddd} {tr1+102n} 0
+ {tr2-100n} 0 {tr2-98n} {vddd} {tr2+100n} {vddd} {tr2+102n} 0)
vseq_test seq_test_s 0 0
vsh sh_src 0 pwl(0 {vdd}
+ {tr1+0.5u} {vdd} {tr1+0.502u} 0 {tr1+2.6u} 0 {tr1+2.602u} {vdd}
+ {tr2+0.5u} {vdd} {tr2+0.502u} 0 {tr2+2.6u} 0 {tr2+2.602u} {vdd})
ipd pd 0 0
ipdp pdp 0 0
vvtest vtest_src 0 2.4

.control
set wr_singlescale
set wr_vecnames
save vcl vclp en_i shr_i shs_i i(vcols) i(vcolsp)
tran 1n 9.4u
let i_col = i(vcols)
let i_col_op = i(vcolsp)
let vcl_op = v(vclp)
wrdata wake_leaked.txt i_col en_i shr_i shs_i vcl i_col_op vcl_op
.endc
.end
