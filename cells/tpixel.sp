* test pixel, floating diffusion driven from vtest
.subckt tpixel VTEST RSTT RSTTB SELT COL VDDPIX VDDA VSS

* test gate, held on through the read
* minimum size, two junctions on fdt as tx and rst give fd
xtn VTEST RSTT  fdt VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size, passes the upper part of the vtest range
xtp VTEST RSTTB fdt VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* follower and select
* copy of the pixel follower
xsf  VDDPIX fdt src VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
* copy of the pixel select
xsel src  SELT COL VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire estimate
cw_fd fdt VSS 0.5f
.ends
