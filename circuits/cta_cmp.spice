* cta_cmp: the comparator core (the drawn block): cta + latch + the gates that form their phases
* from CLK and EN, and an SR stage that holds the decision.
* Ports: INP INN (the top plates: XN to INP, XP to INN, DR-1), CLK (the buffered converter clock),
*        EN (1 = decide in this cycle's low phase; changes only while CLK = 1), OUT OUTB (OUT = 1 when
*        V(INP) > V(INN); valid from a decision until the next decision), VDD, VSS.
*
* Phases, every cycle:
*   CLK = 1: CTA outputs precharged to VDD (cta CLKC = CLK). About 80 ns after CLK rises (after the
*            DAC has settled, 60 ns budget; 72 ns at ff), a RST pulse of a few ns (~9 ns at ss) drops
*            the CTA tail to VSS, whatever EN;
*            the tail then parks through the pair for the remaining ~75 ns.
*   CLK = 0 and EN = 1: KICK = 1 (the CTA transfers its charge); about 48 ns later LFIRE = 1 fires the
*            latch on the finished transfer; the SR stage takes the decision.
*   CLK = 0 and EN = 0: nothing moves; the SR stage holds.
* Both delays are res_high_po RC delays (a pfet charges a MOS capacitor through the resistor; an
* nfet empties it at once), read by a long-channel inverter at ~VDD/2: 0.69 RC, set by the poly
* sheet and the gate oxide, not by the supply. The long channel limits the inverter's crossing
* current on the slow ramp to ~2 uA.
*
* Devices: w, l in um (the kit's models set .option scale=1u); junctions of one contacted diffusion
* strip 0.29 um long: ad = as = w * 0.29 um^2, pd = ps = 2 * (w + 0.29) um.
* Kit standard cells (sky130_fd_sc_hd, pins A [B] VGND VNB VPB VPWR Y/X) for the digital helpers.
.include cta.spice
.include latch.spice

.subckt cta_cmp INP INN CLK EN OUT OUTB VDD VSS

* --- the core ------------------------------------------------------------------------------------
XCTA INP INN OP ON CLK RST KICK TAIL VDD VSS cta
XLAT OP ON LP LN LFIRE VDD VSS latch

* --- kick: KICK = not CLK and EN; CLK through a buffer so the kick follows the precharge's release --
XENB EN VSS VSS VDD VDD ENB sky130_fd_sc_hd__inv_1
XCKD CLK VSS VSS VDD VDD CKD sky130_fd_sc_hd__buf_1
XKCK CKD ENB VSS VSS VDD VDD KICK sky130_fd_sc_hd__nor2_1

* --- tail reset: a pulse ~95 ns after CLK rises, every cycle ------------------------------------
XCKB CLK VSS VSS VDD VDD CKB sky130_fd_sc_hd__inv_1
* RC delay 1: 0.69 * 650 kOhm * ~0.21 pF ~ 95 ns. res_high_po 0.35 x 700 um (325 Ohm/sq, 2000 sq):
* 600 um released the tail 61 ns after CLK at sf, 1.62 V, -40 C (>= 65 ns: tail_reset_release);
* the capacitor a pfet gate 5 x 5 um (~8.3 fF/um^2) in inversion for D1 below VDD - |Vtp|, where the
* crossing lies. Small C because the delay costs C * VDD every cycle (~0.4 pC: ~1.2 uA).
XD1P RA1 CKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR1 RA1 D1 VSS sky130_fd_pr__res_high_po w=0.35 l=700
XD1N D1 CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1 VDD D1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* threshold inverter: long channel for a small crossing current
XT1N N1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT1P N1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sharpen: the long-channel inverter's edge is slow; two kit inverters restore it (P1 = D1, N1S = not D1)
XP1 N1 VSS VSS VDD VDD P1 sky130_fd_sc_hd__inv_1
XN1S P1 VSS VSS VDD VDD N1S sky130_fd_sc_hd__inv_1
* pulse: RST = D1 and not (D1 delayed) = nor(N1S, N2). The delay is a slow inverter (nfet 0.42 / 8,
* ~10 uA, into ~40 fF: a few ns) and a kit inverter: the pulse is a few ns wide (~9 ns at ss),
* enough for the reset nfet to empty the tail (~0.75 pF) and short, since the pair conducts from VDD
* while it lasts.
XQ1N Q1 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ1P Q1 P1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ1C VSS Q1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 Q1 VSS VSS VDD VDD N2 sky130_fd_sc_hd__inv_1
XRST N1S N2 VSS VSS VDD VDD RST sky130_fd_sc_hd__nor2_1

* --- latch phase: LFIRE ~58 ns after KICK rises; falls at once when KICK falls --------------------
XEVB KICK VSS VSS VDD VDD EVB sky130_fd_sc_hd__inv_1
* RC delay 2: 0.69 * 560 kOhm * ~0.15 pF ~ 58 ns (res_high_po 0.35 x 600 um, pfet gate 4 x 4 um): the
* CTA keeps transferring near cutoff, where its gain grows; at ff, 1.62 V, 105 C (RC shortest, the
* transfer slowest) 510 um fired at a gain of 9.95 (>= 10), 600 um at 11.8
XD2P RA2 EVB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR2 RA2 D2 VSS sky130_fd_pr__res_high_po w=0.35 l=600
XD2N D2 EVB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2 VDD D2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2N N3 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT2P N3 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLF N3 VSS VSS VDD VDD LFIRE sky130_fd_sc_hd__inv_1

* --- SR stage: two kit inverters on each latch output, then a NOR pair that holds ----------------
* The latch's outputs rise together to ~Vtn before they regenerate, so the first inverters switch
* during the regeneration: their Miller and output loads are part of the latch. A gate of the holding
* pair loads its driver by the held state (series stack on or off, output switching or not); two
* inverters put that state two stages away from the latch (one inverter, ahead of a NAND pair, left
* ~5 uV of memory towards the opposite of the last decision; two leave none measurable).
* S and R are the latch outputs restored (1 = that side won); both 0 while the latch resets.
XSB LP VSS VSS VDD VDD SB sky130_fd_sc_hd__inv_1
XRB LN VSS VSS VDD VDD RB sky130_fd_sc_hd__inv_1
XSS SB VSS VSS VDD VDD S sky130_fd_sc_hd__inv_1
XRR RB VSS VSS VDD VDD R sky130_fd_sc_hd__inv_1
* NOR pair: S = 1 sets OUT = 1, R = 1 clears it; S = R = 0 holds
XSRA R OUTB VSS VSS VDD VDD OUT sky130_fd_sc_hd__nor2_1
XSRB S OUT VSS VSS VDD VDD OUTB sky130_fd_sc_hd__nor2_1

* wire loads: CTA to latch (~20 um a side), the phase nets across the core (~40 um each), the
* delay nodes (~10 um), the inverter pairs (~5 um each), the SR cross-couple (~10 um each)
CwOP OP VSS 3f
CwON ON VSS 3f
CwRST RST VSS 5f
CwKICK KICK VSS 5f
CwLF LFIRE VSS 5f
CwD1 D1 VSS 1f
CwD2 D2 VSS 1f
CwSS S VSS 1f
CwRR R VSS 1f
CwSA OUT VSS 2f
CwSB OUTB VSS 2f
.ends cta_cmp
