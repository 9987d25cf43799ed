* bench photodiode: a small junction that the shutter empties to a level a margin above the
* transfer gate's barrier; the signal current comes from the deck while tx is open

.subckt photodiode PD SH VSS

* junction
* 0.23 ff at 2.6 v, so the node is 0.8 ff with the transfer gate's and the shutter's junctions;
* every femtofarad here keeps charge back and bends the response where pd and fd share
xpd VSS PD sky130_fd_pr__photodiode area=0.01 perim=0.4

* empty level
* A replica of the transfer gate (same device, gate at vdd) at a tenth of the current density that
* empties the junction in one transfer sits a margin above the barrier, and follows it over process,
* temperature and vdd. The buffer keeps the reset charge off the replica, which then settles within
* the unmeasured read even where the operating point fails (ss_cold). With a 10 pF reservoir in its
* place the level stayed up to 0.2 V low after such a failure, below the barrier. The buffer is
* ideal because it belongs to the bench's stand-in for a pinned diode, not to the column.
vtop top VSS {vdd}
* ten times the transfer gate's width at 150 pa sets the margin, 0.14 v at the lowest corner
xrep top top ref VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.2 l=0.5 ad=1.218 as=1.218 pd=8.98 ps=8.98
irep ref VSS 150p
eshd shd VSS ref VSS 1

* shutter
* native and minimum size: fully on at a gate of vdd from either side of the level, so that no read
* leaves its mark on the next, and off with its gate at 0
xsh shd SH PD VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

* Margin of the empty level over the barrier, from a copy of the offset deck with a third read in
* which fd is held at vddpix through the transfer and 1 fC is first put on the junction, so that
* it empties to the barrier; the empty level is pd during the dark read's transfer.
*
*   corner              empty (V)  barrier (V)  margin (V)
*   tt                  2.685      2.505        0.180
*   tt, 30 samples      2.667 to 2.702, 2.488 to 2.548, 0.127 to 0.202 (sigma 0.019)
*   ss_cold             2.258      2.116        0.142
*   ss_hot              2.422      2.268        0.155
*   ff_cold             3.017      2.801        0.216
*   ff_hot              3.155      2.956        0.199
*
* During every one of those dark reads pd only fell (by 1.5 to 29 mV), as electrons crossed into it
* from fd, and never rose, so no dark charge spilled into fd.
