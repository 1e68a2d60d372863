* tgate: CMOS transmission gate A <-> B, on while EN = 1 (ENB = 0).
* Low-Vt devices (DR-3): with standard devices Vthn + |Vthp| with body effect exceeds 1.62 V cold and
* leaves a dead band near mid-rail; nfet_01v8_lvt + pfet_01v8_lvt keep one device on at every input.
* Bodies on the rails (VSS / VDD), so Ron includes the body effect.
* Sizes (um) are the instance's: wn and wp, and the length l, which is at least the minimum of both
* devices: 0.15 for nfet_01v8_lvt, 0.35 for pfet_01v8_lvt (the pfet takes max(l, 0.35)). The DAC's
* input TGs use the minimum lengths (speed); the top-plate switches use longer ones (leakage). The kit's models scale by 1 um (.option scale=1u), so w, l are in um and the
* junction terms in um^2 / um: ad = as = w * 0.29 (one contacted diffusion strip 0.29 um long),
* pd = ps = 2 * (w + 0.29).
.subckt tgate A B EN ENB VDD VSS wn=1 wp=2 l=0.15
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l={l} nf=1
+ ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l={max(l, 0.35)} nf=1
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tgate
