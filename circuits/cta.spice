* Charge-transfer preamplifier (CTA)
.subckt cta INP INN OUTP OUTN CLKC RST KICK TAIL VDD VSS

* INPUT PAIR
* 18 / 4.5: 0.37 mV Vth sigma a device; W/L = 4 keeps the kicked pair near weak inversion
XM1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=18 l=4.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XM2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=18 l=4.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* OUTPUT PRECHARGE
* 1 / 0.15: restores ~150 fF in a few ns, small common-mode injection at release
XMPP OUTP PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN OUTN PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PCHB = not CLKC
XIPN PCHB CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIPP PCHB CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT CAPACITORS
* 10 units (~93 fF) a side: drop 1.04 V at tt with the latch gates and wiring (decision bench, extracted)
XCOP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=10 mult=10
XCON OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=10 mult=10

* TAIL RESET
* 2 / 0.15: a short pulse suffices, and the pair conducts from VDD while it lasts
XMR TAIL RST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* KICK AND TAIL CAPACITORS
* kick 16 units (~150 fF): 0.77 V drop at the slowest crossing; 14 units left 0.66 V at ss cold
XCK TAIL KP sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 mult=16
* tail 55 units (~510 fF): scaled with the kick, so the step below cutoff and the gain stay
XCT TAIL VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=55 mult=55
* kick driver from VDD: the step is exactly VDD
XIKN KP KICK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIKP KP KICK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cta
