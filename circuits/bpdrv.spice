* bpdrv: bottom-plate driver of one DAC bit (weight k units of C_unit).
*   TRK = 1: BP follows VIN through its tgate (track);
*   TRK = 0: BP to VREFP (pfet_01v8_lvt) when DP = 1, to VREFN (nfet_01v8) when DP = 0.
* Break-before-make by feedback: each switch is enabled only when the gate nodes of the other two
* show them off (sensed by inverters at about VDD/2), so no input-to-reference or VREFP-to-VREFN path
* closes whatever the loads and the edge order of TRK and DP. TRK and DP are full-swing logic levels.
* Sizes scale with the bit's weight k so every bit has the same RC on its own bottom plate: the input
* path then tracks each bottom plate with one time constant, and every bit settles alike.
* Devices: w, l in um (the kit scales by 1 um); ad = as = w * 0.29 um^2, pd = ps = 2 * (w + 0.29) um.
* tgate is a leaf cell of its own (circuits/tgate.spice), loaded beside this file.

* Small logic gates of the driver (own transistors, standard-Vt, L = 0.15).
* Inverter, sizes wn / wp.
.subckt bpdrv_inv A Y VDD VSS wn=0.42 wp=0.84
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1
+ ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends bpdrv_inv

* NAND3: drives one inverter input only; stack of 1 um nfets keeps it under 0.3 ns.
.subckt bpdrv_nand3 A B C Y VDD VSS
XMN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 n2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends bpdrv_nand3

* NAND4: as NAND3, one more series nfet.
.subckt bpdrv_nand4 A B C D Y VDD VSS
XMN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 n2 C n3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4 n3 D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP4 Y D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends bpdrv_nand4

* The driver. k = the bit's weight in units (1 .. 512).
* Track TG: wn = 0.0625 k, wp = 0.125 k (MSB 32 / 64 um): Ron <= 400 Ohm over VIN 0..1.3 V at ss,
*   1.62 V, -40 C (worst near 0.85 V, where both low-Vt devices are weakest), against the 500 Ohm of
*   DR-3; a bit's own RC is then about 400 Ohm x 512 x 11.2 fF = 2.3 ns, small beside the source's 1 kOhm.
*   Floor 0.42 um (minimum width) on the small bits, which are then faster.
* VREFP pfet_01v8_lvt (DR-3: Vsg is only VREFP = 1.2 V): w = 0.047 k (MSB 24 um), L = 0.35; about
*   300 Ohm at ss for the MSB, so tau = 1.7 ns on 5.7 pF and 1/4 LSB (7.6 tau) in about 13 ns.
* VREFN nfet_01v8 (Vgs = VDD): w = 0.016 k (MSB 8 um), about 250 Ohm at ss.
* Gate drivers: an inverter of about 1/8 of the TG's width, so each gate edge is well under 1 ns.
.subckt bpdrv BP TRK DP VIN VREFP VREFN VDD VSS k=1
.param wtn = {max(0.42, 0.0625*k)}
.param wtp = {max(0.42, 0.125*k)}
.param wrp = {max(0.42, 0.047*k)}
.param wrn = {max(0.42, 0.016*k)}
.param wdn = {max(0.42, 0.008*k)}
.param wdp = {max(0.84, 0.016*k)}

* input buffers: TRK and DP each see one inverter and one NAND input (about 3 fF)
XITRK TRK trkb VDD VSS bpdrv_inv
XIDP DP dpb VDD VSS bpdrv_inv
* sensed switch states: gtnb = 1 when the track TG is off, gnb = 1 when the VREFN nfet is off;
* gp itself is 1 when the VREFP pfet is off.
XSTG gtn gtnb VDD VSS bpdrv_inv
XSN gn gnb VDD VSS bpdrv_inv

* track TG: on when TRK and both reference switches off
XLT TRK gp gnb tb VDD VSS bpdrv_nand3
XDTN tb gtn VDD VSS bpdrv_inv wn={wdn} wp={wdp}
XDTP gtn gtp VDD VSS bpdrv_inv wn={wdn} wp={wdp}
XTG VIN BP gtn gtp VDD VSS tgate wn={wtn} wp={wtp}

* VREFP pfet: on (gp low) when not TRK, DP, TG off and nfet off
XLP trkb DP gtnb gnb pb VDD VSS bpdrv_nand4
XBP pb pon VDD VSS bpdrv_inv
XDP pon gp VDD VSS bpdrv_inv wn={wdn} wp={wdp}
XMRP BP gp VREFP VDD sky130_fd_pr__pfet_01v8_lvt w={wrp} l=0.35 nf=1
+ ad={wrp*0.29} as={wrp*0.29} pd={2*(wrp+0.29)} ps={2*(wrp+0.29)}

* VREFN nfet: on (gn high) when not TRK, not DP, TG off and pfet off (gp high)
XLN trkb dpb gtnb gp nb VDD VSS bpdrv_nand4
XDN nb gn VDD VSS bpdrv_inv wn={wdn} wp={wdp}
XMRN BP gn VREFN VSS sky130_fd_pr__nfet_01v8 w={wrn} l=0.15 nf=1
+ ad={wrn*0.29} as={wrn*0.29} pd={2*(wrn+0.29)} ps={2*(wrn+0.29)}

* wire loads: the driver's own gate nets (~20 um of met1 each)
CwGP gp VSS 3f
CwGN gn VSS 3f
CwGT gtn VSS 3f
.ends bpdrv
