* cta: fully differential charge-transfer preamplifier (DR-2), the comparator's first stage.
* Ports: INP INN (gates: the floating top plates), OUTP OUTN (OUTP - OUTN follows INP - INN),
*        CLKC (1 = precharge: outputs to VDD), RST (1 = tail reset low; a pulse late in CLKC high),
*        KICK (1 = evaluate: the kick capacitor's far plate steps from VDD to VSS), TAIL (the pair's
*        common source, a port so that the core's benches can probe it), VDD, VSS.
*
* Precharge (CLKC = 1): OUTP/OUTN to VDD through MPP/MPN. The RST pulse drops the tail to VSS, then the
* tail parks itself through the pair at the pair's own cutoff (tail ~ VCM - Vth), charging from the
* outputs' precharge devices: each NMOS waits at Vgs ~ Vth with Vds ~ VDD - VCM + Vth (saturation).
* Evaluation (KICK = 1): the driver steps KP from VDD to VSS; the pair moves the fixed charge
* C_kick * VDD from the output capacitors until the tail is back at cutoff. Output common-mode drop
* ~ C_kick * VDD / (2 C_out): set by a capacitor ratio and VDD, not by Vth, VCM or VCMI. Most of the
* charge moves near cutoff (weak inversion, high gm/I), which sets the gain: ~ drop * <gm/I>.
* No static current: every current here charges or discharges a capacitor.
*
* Devices: w, l in um (the kit's models set .option scale=1u); junctions of one contacted diffusion
* strip 0.29 um long: ad = as = w * 0.29 um^2, pd = ps = 2 * (w + 0.29) um.
* MIM capacitors: 2 x 2 um units (~9.3 fF each), m = mult so a bank's mismatch draw has its own sigma;
* c0 (first pin) is the MIM's top plate.
.subckt cta INP INN OUTP OUTN CLKC RST KICK TAIL VDD VSS

* Input pair: nfet_01v8 w=18 l=4.5 (W*L = 81 um^2: 3.36 mV um / sqrt(81) = 0.37 mV a device, 0.53 mV
* for the pair; at 12 / 3 the pair gave 1.03 of the core's 1.56 mV sigma at ff, doc/offset_split.md).
* W/L = 4 (not 1.4 at w=7 l=5) keeps the kicked pair near weak inversion, where the gain is.
* Separate instances (own mismatch draws), drawn common-centroid.
XM1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=18 l=4.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XM2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=18 l=4.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* Output precharge to VDD while CLKC = 1: small pfets (1 um / 0.15) restore ~150 fF in a few ns and
* inject little charge at release (both alike, so the residue is common mode).
XMPP OUTP PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN OUTN PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PCHB = not CLKC (small: two 1 um gates)
XIPN PCHB CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIPP PCHB CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output capacitors: 10 units (~93 fF) a side, plus the latch's input gates, the drains and the
* wiring: drop ~ C_kick * VDD / (2 C_out), 1.04 V at tt on the extracted core (decision bench, the
* CI run named in the README). MIM: linear, and its 0.47 %/sqrt(area) mismatch gives ~0.05 mV
* input-referred.
XCOP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=10 mult=10
XCON OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=10 mult=10

* Tail reset: nfet 2 um / 0.15 takes the tail (the tail and kick capacitors and the pair's gates)
* towards VSS in the RST pulse; the pulse is short because the pair conducts from VDD while it lasts.
* The reset's end is the row tail_reset_release (decision bench).
XMR TAIL RST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Kick capacitor: 16 units (~150 fF), top plate on the tail; the fixed charge C_kick * VDD. 14 units
* left a drop of 0.66 V at ss, 1.62 V, -40 C, so the latch's PMOS pair started with little overdrive
* and regenerated for 30 to 47 ns; 16 give 0.77 V at the slowest crossing (sf, 1.62 V, -40 C, res
* and cap low; extracted core). More kick costs the pair's Vds at ss, 105 C (doc/failures.md).
XCK TAIL KP sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 mult=16
* Tail capacitor: ~510 fF (55 units) so the kick moves the tail only ~VDD * C_kick / (C_kick + C_tail)
* below cutoff: the charge moves near weak inversion, where gm/I is high (the gain). Scaled with the
* kick (16 / 55 ~ 14 / 48) so the step below cutoff, and with it the gain, stays as it was.
XCT TAIL VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=55 mult=55
* Kick driver: a CMOS inverter from VDD, so the step is exactly VDD (KP = not KICK).
XIKN KP KICK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIKP KP KICK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cta
