* Top-plate common mode: res_high_po divider to VDD/2, opened in power-down, with a wake path
.subckt vcm VCM PD WAKE VDD VSS

* POWER-DOWN SWITCH
* opens the divider and the wake path's upper leg at once; 16 / 0.15 um: the wake's ~55 uA drops
* ~10 mV on it
XMPD vt PD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* DIVIDER
* two equal strings of 0.35 x 185 um segments: ~0.7 MOhm a half, ~1.3 uA at 1.8 V
* res_high_po, not res_xhigh_po, for its temperature coefficient
* in power-down the lower string parks VCM, and with it both top plates, at VSS
XRU1 vt ru1 VSS sky130_fd_pr__res_high_po w=0.35 l=185
XRU2 ru1 ru2 VSS sky130_fd_pr__res_high_po w=0.35 l=185
XRU3 ru2 ru3 VSS sky130_fd_pr__res_high_po w=0.35 l=185
XRU4 ru3 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=185
XRD1 VCM rd1 VSS sky130_fd_pr__res_high_po w=0.35 l=185
XRD2 rd1 rd2 VSS sky130_fd_pr__res_high_po w=0.35 l=185
XRD3 rd2 rd3 VSS sky130_fd_pr__res_high_po w=0.35 l=185
XRD4 rd3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=185

* WAKE PATH
* WAKE is high in power-down and for four clock cycles after PD falls. Each leg is two of the
* divider's 37 um pieces in parallel (~17 kOhm), so VCM with both top plates (~24 pF) settles
* with ~0.2 us against the divider's ~9 us, and the legs' ratio is the divider's. In power-down
* the lower leg parks VCM within a microsecond while the upper is open through XMPD.
XWI WAKEB WAKE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWIP WAKEB WAKE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* the upper leg's switch as two pfets in series: one 16 um pfet off leaked ~0.15 uA into VCM at ff,
* 105 C and held it 49 mV above VDD/2; the stack leaks a tenth of that
XWP wm WAKEB vt VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XWP2 wu WAKEB wm VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRWU1 wu VCM VSS sky130_fd_pr__res_high_po w=0.35 l=37
XRWU2 wu VCM VSS sky130_fd_pr__res_high_po w=0.35 l=37
XRWD1 VCM wd VSS sky130_fd_pr__res_high_po w=0.35 l=37
XRWD2 VCM wd VSS sky130_fd_pr__res_high_po w=0.35 l=37
* 1 / 0.15 um, so that the lower leg reads as much as the upper one: the wake leaves VCM within 4 mV
* of the divider's value at tt, ss and ff (a bench of the block alone)
XWN wd WAKE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DECOUPLING
* four 10 x 10 um nfet gates, ~3.3 pF in inversion
XMC1 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC2 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC3 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC4 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends vcm
