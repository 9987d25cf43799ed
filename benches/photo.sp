photo: whole column with the sequencer in the loop, reads of 1 to 300% of the bright charge in one record

.include $ROOT/cells/column.sp
.include $ROOT/benches/photodiode.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/sequencer.inc
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"]

* Every charge is read twice and the second read is measured, as under steady light, because the
* soft reset leaves fd where the read before left it. The first two reads are dark, the first of
* them unmeasured. The sweep runs to 300% since OUT still follows at 200% at every corner.
.param period=4.2u tr0=0.6u
.param f1=0.01 f2=0.05 f3=0.1 f4=0.2 f5=0.3 f6=0.4 f7=0.5 f8=0.6 f9=0.7
+ f10=0.8 f11=0.9 f12=1 f13=1.5 f14=2 f15=2.25 f16=2.5 f17=2.75 f18=3
.csparam bright={q_bright}

* one start per read, mid-cycle, so that wake begins at the next clock edge
vseq_start seq_start_s 0 pulse(0 {vddd} {tr0-100n} 2n 2n 198n {period})
vseq_test seq_test_s 0 0

* shutter open from wake to just after transfer
vsh sh_src 0 pulse({vdd} 0 {tr0+0.5u} 2n 2n 2.098u {period})

* photocurrent while tx is open (2.0 to 2.4 us into a read), through the ammeter vpd
.func at(k) {tr0+k*period+2.05u}
.func amp(f) {f*q_bright/300n}
vpd pd pd_src 0
ipd pd_src 0 pwl(0 0
+ {at(2)} 0 {at(2)+2n} {amp(f1)} {at(2)+300n} {amp(f1)} {at(2)+302n} 0
+ {at(3)} 0 {at(3)+2n} {amp(f1)} {at(3)+300n} {amp(f1)} {at(3)+302n} 0
+ {at(4)} 0 {at(4)+2n} {amp(f2)} {at(4)+300n} {amp(f2)} {at(4)+302n} 0
+ {at(5)} 0 {at(5)+2n} {amp(f2)} {at(5)+300n} {amp(f2)} {at(5)+302n} 0
+ {at(6)} 0 {at(6)+2n} {amp(f3)} {at(6)+300n} {amp(f3)} {at(6)+302n} 0
+ {at(7)} 0 {at(7)+2n} {amp(f3)} {at(7)+300n} {amp(f3)} {at(7)+302n} 0
+ {at(8)} 0 {at(8)+2n} {amp(f4)} {at(8)+300n} {amp(f4)} {at(8)+302n} 0
+ {at(9)} 0 {at(9)+2n} {amp(f4)} {at(9)+300n} {amp(f4)} {at(9)+302n} 0
+ {at(10)} 0 {at(10)+2n} {amp(f5)} {at(10)+300n} {amp(f5)} {at(10)+302n} 0
+ {at(11)} 0 {at(11)+2n} {amp(f5)} {at(11)+300n} {amp(f5)} {at(11)+302n} 0
+ {at(12)} 0 {at(12)+2n} {amp(f6)} {at(12)+300n} {amp(f6)} {at(12)+302n} 0
+ {at(13)} 0 {at(13)+2n} {amp(f6)} {at(13)+300n} {amp(f6)} {at(13)+302n} 0
+ {at(14)} 0 {at(14)+2n} {amp(f7)} {at(14)+300n} {amp(f7)} {at(14)+302n} 0
+ {at(15)} 0 {at(15)+2n} {amp(f7)} {at(15)+300n} {amp(f7)} {at(15)+302n} 0
+ {at(16)} 0 {at(16)+2n} {amp(f8)} {at(16)+300n} {amp(f8)} {at(16)+302n} 0
+ {at(17)} 0 {at(17)+2n} {amp(f8)} {at(17)+300n} {amp(f8)} {at(17)+302n} 0
+ {at(18)} 0 {at(18)+2n} {amp(f9)} {at(18)+300n} {amp(f9)} {at(18)+302n} 0
+ {at(19)} 0 {at(19)+2n} {amp(f9)} {at(19)+300n} {amp(f9)} {at(19)+302n} 0
+ {at(20)} 0 {at(20)+2n} {amp(f10)} {at(20)+300n} {amp(f10)} {at(20)+302n} 0
+ {at(21)} 0 {at(21)+2n} {amp(f10)} {at(21)+300n} {amp(f10)} {at(21)+302n} 0
+ {at(22)} 0 {at(22)+2n} {amp(f11)} {at(22)+300n} {amp(f11)} {at(22)+302n} 0
+ {at(23)} 0 {at(23)+2n} {amp(f11)} {at(23)+300n} {amp(f11)} {at(23)+302n} 0
+ {at(24)} 0 {at(24)+2n} {amp(f12)} {at(24)+300n} {amp(f12)} {at(24)+302n} 0
+ {at(25)} 0 {at(25)+2n} {amp(f12)} {at(25)+300n} {amp(f12)} {at(25)+302n} 0
+ {at(26)} 0 {at(26)+2n} {amp(f13)} {at(26)+300n} {amp(f13)} {at(26)+302n} 0
+ {at(27)} 0 {at(27)+2n} {amp(f13)} {at(27)+300n} {amp(f13)} {at(27)+302n} 0
+ {at(28)} 0 {at(28)+2n} {amp(f14)} {at(28)+300n} {amp(f14)} {at(28)+302n} 0
+ {at(29)} 0 {at(29)+2n} {amp(f14)} {at(29)+300n} {amp(f14)} {at(29)+302n} 0
+ {at(30)} 0 {at(30)+2n} {amp(f15)} {at(30)+300n} {amp(f15)} {at(30)+302n} 0
+ {at(31)} 0 {at(31)+2n} {amp(f15)} {at(31)+300n} {amp(f15)} {at(31)+302n} 0
+ {at(32)} 0 {at(32)+2n} {amp(f16)} {at(32)+300n} {amp(f16)} {at(32)+302n} 0
+ {at(33)} 0 {at(33)+2n} {amp(f16)} {at(33)+300n} {amp(f16)} {at(33)+302n} 0
+ {at(34)} 0 {at(34)+2n} {amp(f17)} {at(34)+300n} {amp(f17)} {at(34)+302n} 0
+ {at(35)} 0 {at(35)+2n} {amp(f17)} {at(35)+300n} {amp(f17)} {at(35)+302n} 0
+ {at(36)} 0 {at(36)+2n} {amp(f18)} {at(36)+300n} {amp(f18)} {at(36)+302n} 0
+ {at(37)} 0 {at(37)+2n} {amp(f18)} {at(37)+300n} {amp(f18)} {at(37)+302n} 0)

* test pixel parked at a mid level
vvtest vtest_src 0 2.4

.control
set wr_singlescale
set wr_vecnames
save out valid i(vpd)
tran 1n 160.0u
let i_pd = i(vpd)
let q_bright = bright * unitvec(length(out))
wrdata photo.txt out valid i_pd q_bright
.endc
.end
