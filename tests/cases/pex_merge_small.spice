* cdac_small, extracted by Magic
.subckt cdac_small XP XN DP0 G VDD VSS
X0 XP bpp1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 bpp1 G na VSS sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.1218 ps=1.13 w=0.84 l=0.15
X2 XP bpp1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X3 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X4 XP bpp0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X5 na G bpp1 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.13 as=0.2436 ps=2.26 w=0.84 l=0.15
X6 XP bpp1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X7 bpp1 XP sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X8 XN bpn1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X9 bpp1 G na VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.13 as=0.1218 ps=1.13 w=0.84 l=0.15
X10 XP bpp1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X11 XP bpp1 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X12 bpp1 G na VSS sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.5
X13 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X14 na DP0 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.5 as=0.3 ps=2.5 w=1 l=0.15
X15 bpp1 G na VSS sky130_fd_pr__nfet_01v8_lvt ad=0.2436 pd=2.26 as=0.1218 ps=1.13 w=0.84 l=0.15
X16 XP bpp0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X17 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 XP XN 2.5e-15
Cw1 XP bpp1 5e-17
Cw2 XP VSS 1e-16
Cw3 bpp1 na 9.99e-17
Cw4 XN VSS 1.2345e-15
Cw5 DP0 G 3e-17
.ends cdac_small
