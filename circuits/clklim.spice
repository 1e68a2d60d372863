* CLK high-phase limiter: X follows A, but falls at the latest Tmax after A rises
.subckt clklim A X VDD VSS

* TIMER
* D is precharged to VDD while A is low and falls through XR once A rises; Tmax = RC ln(VDD / Vth),
* as drawn 243 ns at tt, 203 ns at ff, 313 ns at ss (190 ns at least, for a 156 ns CLK-high phase)
* precharge: D is back at VDD well inside a 155 ns low phase
XDP D A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* res_xhigh_po: 7x the resistance of res_high_po a micron, so 1 MOhm fits beside the devices and
* the ramp costs ~0.7 uA at 3.2 MHz
XR D RA VSS sky130_fd_pr__res_xhigh_po w=0.35 l=140
XDN RA A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* nfet capacitor: inverted over the whole ramp (D stays above Vtn); 4.8 um (not 5) takes back the
* 5% that the drawn wiring adds to Tmax
XC VSS D VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4.8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* THRESHOLD
* long channel: a threshold near 0.4 VDD, close to VDD / e where Tmax moves least with it, and a
* small crossing current while D sits near it
XTN T D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTP T D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* edge restore: Q high until D crosses the threshold
XQ T VSS VSS VDD VDD Q sky130_fd_sc_hd__inv_1

* OUTPUT
* X = A and Q: two kit gates from A, the same path for both edges
XNA A Q VSS VSS VDD VDD Y sky130_fd_sc_hd__nand2_1
XX Y VSS VSS VDD VDD X sky130_fd_sc_hd__inv_1
.ends clklim
