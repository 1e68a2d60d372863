* Comparator core: CTA, StrongARM latch, clock phases and SR stage
.include cta.spice
.include latch.spice

.subckt cta_cmp INP INN CLK EN OUT OUTB VDD VSS

* CORE
XCTA INP INN OP ON CLK RST KICK TAIL VDD VSS cta
XLAT OP ON LP LN LFIRE VDD VSS latch

* KICK = CLK low and EN
* CLK through a buffer, so the kick follows the precharge release
XENB EN VSS VSS VDD VDD ENB sky130_fd_sc_hd__inv_1
XCKD CLK VSS VSS VDD VDD CKD sky130_fd_sc_hd__buf_1
XKCK CKD ENB VSS VSS VDD VDD KICK sky130_fd_sc_hd__nor2_1

* TAIL RESET PULSE
XCKB CLK VSS VSS VDD VDD CKB sky130_fd_sc_hd__inv_1
* delay 1: 0.69 x 650 kOhm x ~0.21 pF ~ 95 ns after CLK rises
* 0.35 x 700 um (2000 sq); 600 um released the tail 61 ns after CLK at sf, 1.62 V, -40 C
* 5 x 5 um pfet gate: small C, since the delay costs C * VDD every cycle (~1.2 uA)
XD1P RA1 CKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR1 RA1 D1 VSS sky130_fd_pr__res_high_po w=0.35 l=700
XD1N D1 CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1 VDD D1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* threshold inverter, long channel: ~2 uA crossing current on the slow ramp
XT1N N1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT1P N1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* edge restore: P1 = D1, N1S = not D1
XP1 N1 VSS VSS VDD VDD P1 sky130_fd_sc_hd__inv_1
XN1S P1 VSS VSS VDD VDD N1S sky130_fd_sc_hd__inv_1
* pulse width: slow inverter (0.42 / 8 into ~40 fF) and a kit inverter, ~9 ns at ss
XQ1N Q1 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ1P Q1 P1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ1C VSS Q1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 Q1 VSS VSS VDD VDD N2 sky130_fd_sc_hd__inv_1
* RST = D1 and not (D1 delayed)
XRST N1S N2 VSS VSS VDD VDD RST sky130_fd_sc_hd__nor2_1

* LATCH FIRE
* LFIRE rises ~58 ns after KICK, falls with it
XEVB KICK VSS VSS VDD VDD EVB sky130_fd_sc_hd__inv_1
* delay 2: 0.69 x 560 kOhm x ~0.15 pF, 0.35 x 600 um and a 4 x 4 um pfet gate
* 510 um fired at a CTA gain of 9.95 at ff, 1.62 V, 105 C; 600 um at 11.8
XD2P RA2 EVB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR2 RA2 D2 VSS sky130_fd_pr__res_high_po w=0.35 l=600
XD2N D2 EVB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2 VDD D2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2N N3 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT2P N3 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLF N3 VSS VSS VDD VDD LFIRE sky130_fd_sc_hd__inv_1

* SR STAGE
* two inverters a side keep the held state two stages from the latch
* (one inverter ahead of a NAND pair left ~5 uV of memory)
XSB LP VSS VSS VDD VDD SB sky130_fd_sc_hd__inv_1
XRB LN VSS VSS VDD VDD RB sky130_fd_sc_hd__inv_1
XSS SB VSS VSS VDD VDD S sky130_fd_sc_hd__inv_1
XRR RB VSS VSS VDD VDD R sky130_fd_sc_hd__inv_1
* NOR pair: S sets OUT, R clears it, both low holds
XSRA R OUTB VSS VSS VDD VDD OUT sky130_fd_sc_hd__nor2_1
XSRB S OUT VSS VSS VDD VDD OUTB sky130_fd_sc_hd__nor2_1
.ends cta_cmp
