* clamp and sample cds
.subckt cds COL VCL S SHR SHRB SHS SHSB VDDA VSS

* coupling and hold capacitors, bottom plates on col and vss
* 1.75 pf, gain 0.82 with c2 and the parasitics
xc1 a COL sky130_fd_pr__cap_mim_m3_1 w=29.3 l=29.3
* 0.33 pf, kt/c 112 uv rms
xc2 S VSS sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7

* clamp switch
* 10 kohm with the pfet alone at vcl 2.3 v and vdda 3.0 v
xshrn VCL SHR  a VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
* equal to the nfet so the edge feedthrough cancels
xshrp VCL SHRB a VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58

* sample switch
* small, c2 sees half its channel charge
xshsn a SHS  S VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78
* equal to the nfet so the edge feedthrough cancels
xshsp a SHSB S VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78

.ends
