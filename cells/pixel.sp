* 4t pixel with native follower
.subckt pixel PD TX RST SEL COL VDDPIX VSS

* transfer and soft reset
* minimum size to keep fd small
xtx  fd   TX  PD  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size, resets fd to the transfer gate's barrier so no charge flows back when tx opens
xrst VDDPIX RST fd  VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* follower and select
* narrow and at the longest native bin, vgs 0.6 v at 5 ua keeps the select in triode
xsf  VDDPIX fd  src VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
* native at its shortest bin, deep in triode at the dark level, so its gate moves the column
* 0.006 v/v or less (pixel_paths, every corner); the 5 v device took 0.08 v/v at ff_hot, and
* width beyond this adds gate coupling at 1 mhz; l=1 fails the model's parameter check at ff
xsel src  SEL COL VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58

* floating diffusion capacitance
* Holds fd against the follower's gate bootstrap while the column charges during wake. With the
* gate alone on fd the soft reset let fd rise above vdda and the select device set the column.
xcfd fd VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
* wire estimate
cw_fd fd VSS 0.5f
.ends
