testgain: test-path gain against pixel-path gain, at the same fd levels

.include $ROOT/cells/column.sp
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/sequencer.inc
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"]

* The tester samples FD during the pixel read, at the instants where the
* gains are taken, and plays those two levels back on VTEST in the test read,
* stepping during its transfer phase.  d_cosim can't restart for a second
* transient, so both reads share one record.  A first, unmeasured read brings the column from
* its operating point.
.param tr0=0.6u tr1=5.4u tr2=10.2u

vseq_start seq_start_s 0 pwl(0 0
+ {tr0-100n} 0 {tr0-98n} {vddd} {tr0+100n} {vddd} {tr0+102n} 0
+ {tr1-100n} 0 {tr1-98n} {vddd} {tr1+100n} {vddd} {tr1+102n} 0
+ {tr2-100n} 0 {tr2-98n} {vddd} {tr2+100n} {vddd} {tr2+102n} 0)
vseq_test seq_test_s 0 pwl(0 0 {tr2-100n} 0 {tr2-98n} {vddd} {tr2+100n} {vddd} {tr2+102n} 0)
vsh sh_src 0 pwl(0 {vdd}
+ {tr0+0.5u} {vdd} {tr0+0.502u} 0 {tr0+2.6u} 0 {tr0+2.602u} {vdd}
+ {tr1+0.5u} {vdd} {tr1+0.502u} 0 {tr1+2.6u} 0 {tr1+2.602u} {vdd})
ipd pd 0 pwl(0 0 {tr1+2.05u} 0 {tr1+2.052u} {q_bright/0.298u} {tr1+2.35u} {q_bright/0.298u} {tr1+2.352u} 0)

* tester sample-and-hold
efd fd_copy 0 xcol.xpix.fd 0 1
vtake_reset take_reset 0 pwl(0 0 {tr1+1.94u} 0 {tr1+1.941u} 1 {tr1+1.96u} 1 {tr1+1.961u} 0)
vtake_signal take_signal 0 pwl(0 0 {tr1+3.69u} 0 {tr1+3.691u} 1 {tr1+3.71u} 1 {tr1+3.711u} 0)
stake_reset fd_copy held_reset take_reset 0 tester_switch
stake_signal fd_copy held_signal take_signal 0 tester_switch
cheld_reset held_reset 0 10p
cheld_signal held_signal 0 10p
.model tester_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12
vstep step 0 pwl(0 0 {tr2+2.05u} 0 {tr2+2.35u} 1)
bvtest vtest_src 0 v = v(held_reset) + (v(held_signal) - v(held_reset))*v(step)

.control
set wr_singlescale
set wr_vecnames
save out valid shr_i xcol.xpix.fd vtest held_reset held_signal
tran 1n 14.2u
let fd = v(xcol.xpix.fd)
wrdata testgain.txt out fd vtest valid shr_i held_reset held_signal
.endc
.end
