* bench photodiode: junction and shutter, the signal current comes from the deck

* reset level, 0.15 V below the transfer gate's barrier at tt
.param vpd_reset={vdd-0.6}

.subckt photodiode PD SH VSS
xpd VSS PD sky130_fd_pr__photodiode area=2 perim=6

* A copy of tx empties the junction before and after each read, as an array's row reset would, so
* that a plain junction behaves like a pinned diode and leaves no lag. Its drain sits at vpd_reset,
* below the transfer gate's barrier, which sets the junction's level wherever the shutter's own
* barrier lies higher. With its drain at vdda the level was the shutter's subthreshold limit, and
* the operating point that ngspice found left it up to 0.3 V low on one netlist.
vshd shd VSS {vpd_reset}
xsh shd SH PD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
