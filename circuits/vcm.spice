* Top-plate common mode: res_high_po divider to VDD/2
.subckt vcm VCM VDD VSS
* two equal strings of 0.35 x 185 um segments: ~0.7 MOhm a half, ~1.3 uA at 1.8 V
* res_high_po, not res_xhigh_po, for its temperature coefficient
XRU1 VDD ru1 VSS sky130_fd_pr__res_high_po w=0.35 l=185
XRU2 ru1 ru2 VSS sky130_fd_pr__res_high_po w=0.35 l=185
XRU3 ru2 ru3 VSS sky130_fd_pr__res_high_po w=0.35 l=185
XRU4 ru3 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=185
XRD1 VCM rd1 VSS sky130_fd_pr__res_high_po w=0.35 l=185
XRD2 rd1 rd2 VSS sky130_fd_pr__res_high_po w=0.35 l=185
XRD3 rd2 rd3 VSS sky130_fd_pr__res_high_po w=0.35 l=185
XRD4 rd3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=185

* decoupling: four 10 x 10 um nfet gates, ~3.3 pF in inversion
XMC1 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC2 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC3 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC4 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends vcm
