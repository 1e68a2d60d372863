* PMOS-input StrongARM latch
.subckt latch INP INN OUTP OUTN CLKC VDD VSS

* LFB = not CLKC: tail switch and four reset gates
XILN LFB CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XILP LFB CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAIL SWITCH
XMT LT LFB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR
* lvt 5 / 0.8: 5.5 mV sigma a device, ~0.35 mV over the CTA gain
* l = 0.8 for current at the least drop: 22 ns regeneration at the slowest crossing (44 ns at 1.5)
XMIP XP INN LT VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMIN XN INP LT VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* CROSS-COUPLED PAIRS
* 3 / 0.3 and 1.5 / 0.3: six times the first cut's area, their offset share cut ~2.4x
XMCPP OUTP OUTN XP VDD sky130_fd_pr__pfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMCPN OUTN OUTP XN VDD sky130_fd_pr__pfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMCNP OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMCNN OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* RESET
* outputs and input drains to VSS, no current between decisions
XMRP OUTP LFB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRN OUTN LFB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMXP XP LFB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMXN XN LFB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends latch
