* vcm: the top plates' common mode, about VDD/2, from a passive divider (no start-up, no loop).
* Two equal res_high_po strings (the poly resistor with a sane temperature coefficient; never
* res_xhigh_po): 8 segments of w = 0.35 um (the minimum), l = 185 um each, about 0.7 MOhm a half, so the
* divider draws about 1.3 uA at 1.8 V (<= 2 uA at 1.98 V and low resistance, the budget's 2 uA).
* Equal halves of equal segments: the ratio holds VDD/2 at every corner and temperature.
* Decoupling: four nfet_01v8 gates of 10 x 10 um (about 0.8 pF each, 3.3 pF in all) on VCM, in
* inversion at VCM ~ 0.9 V. Alone with the ~0.35 MOhm source that is a 1.2 us time constant; while TOP
* holds both top plates (~19 pF) on VCM it is ~8 us. In steady conversion the top plates return to VCM's
* charge every track phase, so VCM moves little; after a large common-mode upset (the plates starting
* far from VCM) it takes several conversions to recover, which is why the co-simulated logic's
* operating point is the reset state, TOP = 1 (rtl/sar_cosim.sv).
.subckt vcm VCM VDD VSS
XRU1 VDD ru1 VSS sky130_fd_pr__res_high_po w=0.35 l=185
XRU2 ru1 ru2 VSS sky130_fd_pr__res_high_po w=0.35 l=185
XRU3 ru2 ru3 VSS sky130_fd_pr__res_high_po w=0.35 l=185
XRU4 ru3 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=185
XRD1 VCM rd1 VSS sky130_fd_pr__res_high_po w=0.35 l=185
XRD2 rd1 rd2 VSS sky130_fd_pr__res_high_po w=0.35 l=185
XRD3 rd2 rd3 VSS sky130_fd_pr__res_high_po w=0.35 l=185
XRD4 rd3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=185
XMC1 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC2 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC3 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC4 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* wire loads: the two resistor strings' internal routing (~300 um of met1 a half)
CwRU ru2 VSS 20f
CwRD rd2 VSS 20f
.ends vcm
