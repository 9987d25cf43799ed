pixel_paths: column's response to the pixel's drain, SEL gate and TX gate at the dark level

* The pixel resets softly for the wake and reset phases of a read (1 us) and holds, as in a read.
* The reset pulse starts low, so the operating point of the ac runs has RST off.
* Its floating diffusion is then pinned at that level through 10 Gohm (1e16 ohm in the
* transient), which floats it above about 5 kHz, and each path is driven alone from 10 kHz to
* 1 MHz with the column on its own sink.
vdda vdda 0 {vdd}
vddpix vddpix 0 dc {vdd} ac 0
ven ens 0 {vdd}
ren ens en 1k
venb enbs 0 0
renb enbs enb 1k
vsel sels 0 dc {vdd} ac 0
rsel sels sel 1k
vrst rsts 0 pulse(0 {vdd} 0 2n 2n 1u 10u)
rrst rsts rst 1k
vtx txs 0 dc 0 ac 0
rtx txs tx 1k

vbench vbench 0 {vdd}
iref_in mref 0 1u
xmref_in mref mref vbench vbench sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref_out iref mref vbench vbench sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dark photodiode, below the transfer gate's barrier
vpd pds 0 {vdd-0.6}
rpd pds pd 1meg

.include $ROOT/cells/bias.sp
xpix pd tx rst sel col vddpix 0 pixel
xcore col col vg vg ibn vbp vbn vcn vref vcl s en enb en enb en enb vdda 0 core
xbias iref en enb ibn vbp vbn vcn vb vref vcl vdda 0 bias
xbuf vcl out vb en enb vdda 0 buf
ccol col 0 2p
cout out 0 1p

* holds the dark level for the ac runs
vhold hold 0 {vdd-0.4}
rhold hold xpix.fd 1e16

.control
tran 2n 2u
let fd_dark = v(xpix.fd)[length(v(xpix.fd)) - 1]
let col_dark = v(col)[length(v(col)) - 1]
echo "fd_dark_v = $&fd_dark"
echo "col_dark_v = $&col_dark"
alter vhold dc = $&fd_dark
alter rhold = 1e10
op
let fd_op = v(xpix.fd)
if abs(fd_op - tran1.fd_dark) > 10e-3
  echo "error: the held floating diffusion left the dark level"
  quit 1
end

alter vddpix acmag=1
ac dec 10 1e4 1e6
let drain = mag(v(col))
alter vddpix acmag=0
alter vsel acmag=1
ac dec 10 1e4 1e6
let gate = mag(v(col))
alter vsel acmag=0
alter vtx acmag=1
ac dec 10 1e4 1e6
let transfer = mag(v(col))

let drain_vv = vecmax(ac1.drain)
let sel_vv = vecmax(ac2.gate)
let tx_vv = vecmax(ac3.transfer)
echo "drain_vv = $&drain_vv"
echo "sel_vv = $&sel_vv"
echo "tx_vv = $&tx_vv"
let sel_10k_vv = ac2.gate[0]
let sel_1m_vv = ac2.gate[length(ac2.gate) - 1]
echo "sel_10k_vv = $&sel_10k_vv"
echo "sel_1m_vv = $&sel_1m_vv"
.endc
.end
