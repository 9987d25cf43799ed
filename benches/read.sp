read: whole column with the sequencer in the loop, dark, bright and dark row reads after one unmeasured read

.include $ROOT/cells/column.sp
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/sequencer.inc
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"]

* the first read only brings the column from its power-on state, as a read in an array follows another
.param tr0=0.6u tr1=5.4u tr2=10.2u tr3=15.0u

* one start per read, mid-cycle, so that wake begins at the next clock edge
vseq_start seq_start_s 0 pwl(0 0
+ {tr0-100n} 0 {tr0-98n} {vddd} {tr0+100n} {vddd} {tr0+102n} 0
+ {tr1-100n} 0 {tr1-98n} {vddd} {tr1+100n} {vddd} {tr1+102n} 0
+ {tr2-100n} 0 {tr2-98n} {vddd} {tr2+100n} {vddd} {tr2+102n} 0
+ {tr3-100n} 0 {tr3-98n} {vddd} {tr3+100n} {vddd} {tr3+102n} 0)
vseq_test seq_test_s 0 0

* shutter open from wake to just after transfer
vsh sh_src 0 pwl(0 {vdd}
+ {tr0+0.5u} {vdd} {tr0+0.502u} 0 {tr0+2.6u} 0 {tr0+2.602u} {vdd}
+ {tr1+0.5u} {vdd} {tr1+0.502u} 0 {tr1+2.6u} 0 {tr1+2.602u} {vdd}
+ {tr2+0.5u} {vdd} {tr2+0.502u} 0 {tr2+2.6u} 0 {tr2+2.602u} {vdd}
+ {tr3+0.5u} {vdd} {tr3+0.502u} 0 {tr3+2.6u} 0 {tr3+2.602u} {vdd})

* photocurrent while tx is open, second read only
ipd pd 0 pwl(0 0 {tr2+2.05u} 0 {tr2+2.052u} {q_bright/0.298u} {tr2+2.35u} {q_bright/0.298u} {tr2+2.352u} 0)

* test pixel parked at a mid level
vvtest vtest_src 0 2.4

.control
set wr_singlescale
set wr_vecnames
save col out valid en_i tx_i shr_i shs_i xcol.xpix.fd xcol.s vcl
tran 1n 19.2u
let fd = v(xcol.xpix.fd)
let s = v(xcol.s)
wrdata read.txt col out valid en_i tx_i shr_i shs_i fd s vcl
.endc
.end
