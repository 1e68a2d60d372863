* bpdrv: bottom-plate driver of one DAC bit (weight k units of C_unit).
*   TRK = 1: BP follows VIN through its tgate (track);
*   TRK = 0: BP to VREFP (pfet_01v8_lvt) when DP = 1, to VREFN (nfet_01v8) when DP = 0.
* 18 MOS: TG 2, reference switches 2, gate logic 14 (two skewed inverters, one NAND2, one NOR3).
*   gtp = NOT TRK, gtn = NOT gtp          the TG's gates (gtp first, gtn one stage later)
*   gp  = NAND(gtp, DP)                   VREFP pfet on (low) when TRK = 0 and DP = 1
*   gn  = NOR(TRK, gtn, DP)               VREFN nfet on (high) when TRK = 0, TG nfet off, DP = 0
* Break-before-make by gate order and skew, not by sensing:
*   - VREFN on waits for gtn low (so for gtp high before it): the TG is off first, by construction;
*     VREFN off at TRK rise comes straight from TRK, before gtp falls through its large load.
*   - VREFP on (gp falling) runs through two series nfets of L = 0.5, several times slower than gtn's
*     fall through one wide nfet, so the TG nfet is off first; at TRK rise gtp falls slowly and a
*     low-Vt pullup turns VREFP off from gtp = VDD - 0.5 V, before the TG pfet conducts (below about
*     0.7 V) and before gtn, from a weak late inverter, turns the TG nfet on.
*   - VREFP / VREFN among themselves: each turns off through a parallel device driven by DP directly,
*     and turns on through a series stack (NAND nfets L = 0.5, NOR pfets L = 0.35), so the one
*     switching off always leads (by 0.07 to 0.4 ns over the corners).
* Matched DP edges (DR-9): at a bit cycle one bit's bottom plate falls while the next one's rises, on
* one top plate. VREFP-on (gp < 0.8 V) and VREFN-on (gn > 0.45 V) are timed alike from their DP edges
* (within 0.21 ns at ss, 0.13 ns at ff), and the VREFN nfet is sized to the VREFP pfet's large-signal
* drive (not to its own Ron), so a falling plate does not run ahead of a rising one: the top plate
* then no longer takes the falling step alone and dips by tens of mV instead of 0.2 V.
*   The turn-on delays (about 1 ns on the MSB) are small against the 60 ns settling budget.
* TRK and DP are full-swing logic levels.
* Sizes scale with the bit's weight k so every bit has the same RC on its own bottom plate: the input
* path then tracks each bottom plate with one time constant, and every bit settles alike.
* Devices: w, l in um (the kit's models scale by 1 um, .option scale=1u); ad = as = w * 0.29 um^2
* (one contacted diffusion strip 0.29 um long), pd = ps = 2 * (w + 0.29) um.
* tgate is a leaf cell of its own (circuits/tgate.spice), loaded beside this file.

* Inverter, sizes wn / wp (also the N side's DP inverter in circuits/cdac.spice).
.subckt bpdrv_inv A Y VDD VSS wn=0.42 wp=0.84
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1
+ ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends bpdrv_inv

* The driver. k = the bit's weight in units (1 .. 512).
* Track TG: wn = 0.0625 k, wp = 0.125 k (MSB 32 / 64 um): Ron <= 400 Ohm over VIN 0..1.3 V at ss,
*   1.62 V, -40 C (worst near 0.85 V, where both low-Vt devices are weakest), against the 500 Ohm of
*   DR-3; a bit's own RC is then about 400 Ohm x 512 x 11.2 fF = 2.3 ns, small beside the source's 1 kOhm.
*   Floor 0.42 um (minimum width) on the small bits, which are then faster.
* VREFP pfet_01v8_lvt (DR-3: Vsg is only VREFP = 1.2 V): w = 0.047 k (MSB 24 um), L = 0.35; about
*   300 Ohm at ss for the MSB, so tau = 1.7 ns on 5.7 pF and 1/4 LSB (7.6 tau) in about 13 ns.
* VREFN nfet_01v8 (Vgs = VDD): w = 0.005 k (MSB 2.6 um), so its bottom plate falls about as fast as
*   the VREFP pfet (Vsg only 1.2 V, body at VDD) raises its own: at 0.016 k (MSB 8 um) the falling MSB
*   plate ran ahead of the rising bit 8 and its top plate undershot by 0.2 V at every corner. The
*   pfet's slower tail still sets the settling time.
.subckt bpdrv BP TRK DP VIN VREFP VREFN VDD VSS k=1
.param wtn = {max(0.42, 0.0625*k)}
.param wtp = {max(0.42, 0.125*k)}
.param wrp = {max(0.42, 0.047*k)}
.param wrn = {max(0.42, 0.005*k)}
* gtp driver: pfet 0.008 k (MSB 4 um) turns the TG pfet (~0.25 pF on the MSB) off in about 0.3 ns;
* nfet 0.42 / 0.5 (all bits) turns it on slowly (about 2 ns on the MSB), so that gp, pulled up by a
* wide pfet from the same gtp, has the VREFP switch off before gtp reaches VIN - |Vtp| (measured:
* with a 2 um nfet the two overlapped by about 90 ps, 78 fC on the MSB). Small on TRK (about 2 fF +
* 0.01 fF k a driver).
.param w1n = 0.42
.param w1p = {max(0.84, 0.008*k)}
* gtn driver: nfet 0.008 k (MSB 4 um) turns the TG nfet (~60 fF on the MSB) off well before gp can
* fall; pfet 0.84 / 0.5 (all bits) turns it on slowly and late (low trip point), after gp is high
* (measured: with a 0.016 k pfet the TG nfet came on 0.1 ns (tt) to 0.5 ns (ss) before VREFP was off).
.param w2n = {max(0.42, 0.008*k)}
.param w2p = 0.84
* gp NAND: parallel pfets 0.016 k (MSB 8 um) pull gp up (VREFP off) in well under 0.2 ns on ~90 fF;
* the one on gtp is low-Vt (L = 0.35), so it conducts from gtp = VDD - 0.5 V, well before the TG's
* pfet (low-Vt too, source at VIN <= VREFP = 1.2 V) from about 0.7 V: VREFP is off first at TRK rise.
* Series nfets 0.004 k at L = 0.5 (MSB 2 um) make the turn-on about 1 ns on the MSB.
.param wpu = {max(0.84, 0.016*k)}
.param wpd = {max(0.42, 0.004*k)}
* gn NOR3: parallel nfets 0.003 k (MSB 1.5 um) pull gn down (VREFN off) in under 0.1 ns on ~10 fF,
* ahead of gp's fall; series pfets 1.05 / 0.35 (all bits) make the turn-on about as slow as gp's fall
* (the NAND's L = 0.5 stack): at 0.84 / 0.5 VREFN came on 0.5 ns after VREFP at ss, so the plate left
* floating was kicked 0.2 V above the rail-side level; shorter or wider and VREFP's turn-off no longer
* leads at ff.
.param wnd = {max(0.42, 0.003*k)}
.param wnu = 1.05

* TG gates: gtp = NOT TRK, gtn = NOT gtp
XI1N gtp TRK VSS VSS sky130_fd_pr__nfet_01v8 w={w1n} l=0.5 nf=1
+ ad={w1n*0.29} as={w1n*0.29} pd={2*(w1n+0.29)} ps={2*(w1n+0.29)}
XI1P gtp TRK VDD VDD sky130_fd_pr__pfet_01v8 w={w1p} l=0.15 nf=1
+ ad={w1p*0.29} as={w1p*0.29} pd={2*(w1p+0.29)} ps={2*(w1p+0.29)}
XI2N gtn gtp VSS VSS sky130_fd_pr__nfet_01v8 w={w2n} l=0.15 nf=1
+ ad={w2n*0.29} as={w2n*0.29} pd={2*(w2n+0.29)} ps={2*(w2n+0.29)}
XI2P gtn gtp VDD VDD sky130_fd_pr__pfet_01v8 w={w2p} l=0.5 nf=1
+ ad={w2p*0.29} as={w2p*0.29} pd={2*(w2p+0.29)} ps={2*(w2p+0.29)}
XTG VIN BP gtn gtp VDD VSS tgate wn={wtn} wp={wtp}

* gp = NAND(gtp, DP): VREFP pfet on (low) while not TRK and DP
XPU1 gp gtp VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wpu} l=0.35 nf=1
+ ad={wpu*0.29} as={wpu*0.29} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XPU2 gp DP VDD VDD sky130_fd_pr__pfet_01v8 w={wpu} l=0.15 nf=1
+ ad={wpu*0.29} as={wpu*0.29} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
XPD1 gp gtp np VSS sky130_fd_pr__nfet_01v8 w={wpd} l=0.5 nf=1
+ ad={wpd*0.29} as={wpd*0.29} pd={2*(wpd+0.29)} ps={2*(wpd+0.29)}
XPD2 np DP VSS VSS sky130_fd_pr__nfet_01v8 w={wpd} l=0.5 nf=1
+ ad={wpd*0.29} as={wpd*0.29} pd={2*(wpd+0.29)} ps={2*(wpd+0.29)}
XMRP BP gp VREFP VDD sky130_fd_pr__pfet_01v8_lvt w={wrp} l=0.35 nf=1
+ ad={wrp*0.29} as={wrp*0.29} pd={2*(wrp+0.29)} ps={2*(wrp+0.29)}

* gn = NOR(TRK, gtn, DP): VREFN nfet on (high) while not TRK, TG nfet off and not DP
XND1 gn TRK VSS VSS sky130_fd_pr__nfet_01v8 w={wnd} l=0.15 nf=1
+ ad={wnd*0.29} as={wnd*0.29} pd={2*(wnd+0.29)} ps={2*(wnd+0.29)}
XND2 gn gtn VSS VSS sky130_fd_pr__nfet_01v8 w={wnd} l=0.15 nf=1
+ ad={wnd*0.29} as={wnd*0.29} pd={2*(wnd+0.29)} ps={2*(wnd+0.29)}
XND3 gn DP VSS VSS sky130_fd_pr__nfet_01v8 w={wnd} l=0.15 nf=1
+ ad={wnd*0.29} as={wnd*0.29} pd={2*(wnd+0.29)} ps={2*(wnd+0.29)}
XNU1 nu1 TRK VDD VDD sky130_fd_pr__pfet_01v8 w={wnu} l=0.35 nf=1
+ ad={wnu*0.29} as={wnu*0.29} pd={2*(wnu+0.29)} ps={2*(wnu+0.29)}
XNU2 nu2 gtn nu1 VDD sky130_fd_pr__pfet_01v8 w={wnu} l=0.35 nf=1
+ ad={wnu*0.29} as={wnu*0.29} pd={2*(wnu+0.29)} ps={2*(wnu+0.29)}
XNU3 gn DP nu2 VDD sky130_fd_pr__pfet_01v8 w={wnu} l=0.35 nf=1
+ ad={wnu*0.29} as={wnu*0.29} pd={2*(wnu+0.29)} ps={2*(wnu+0.29)}
XMRN BP gn VREFN VSS sky130_fd_pr__nfet_01v8 w={wrn} l=0.15 nf=1
+ ad={wrn*0.29} as={wrn*0.29} pd={2*(wrn+0.29)} ps={2*(wrn+0.29)}

* wire loads: the driver's own gate nets (~20 um of met1 each)
CwGP gp VSS 3f
CwGN gn VSS 3f
CwGT gtn VSS 3f
CwGTP gtp VSS 3f
.ends bpdrv
