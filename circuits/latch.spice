* latch: PMOS-input StrongARM latch on the CTA's outputs (DR-2).
* Ports: INP INN (the CTA's OUTP, OUTN), OUTP OUTN (both low in reset; OUTP goes high when INP > INN),
*        CLKC (1 = fire, 0 = reset), VDD, VSS.
*
* The input pair is pfet_01v8_lvt so that the CTA's fixed common-mode drop (~0.8 V at 1.8 V, scaling
* with VDD) turns it on at every corner while the CTA's NMOS stay saturated. The input with the
* lower gate (the CTA side that moved more charge) conducts more and raises its own side:
* the INN-gated device feeds the OUTP side. Reset pulls the outputs and the internal nodes to VSS, so
* no current flows between decisions.
*
* Devices: w, l in um (the kit's models set .option scale=1u); junctions of one contacted diffusion
* strip 0.29 um long: ad = as = w * 0.29 um^2, pd = ps = 2 * (w + 0.29) um.
.subckt latch INP INN OUTP OUTN CLKC VDD VSS

* LFB = not CLKC: drives the tail switch (2 um) and four reset gates (0.42 um each)
XILN LFB CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XILP LFB CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Tail switch: on while firing
XMT LT LFB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input pair: pfet_01v8_lvt w=5 l=0.8 (4 um^2): 10.9 mV um / sqrt(4) = 5.5 mV a device, 7.7 mV for
* the pair; over the CTA's gain (>= 12) ~0.35 mV (0.2 mV measured at 5 / 2, doc/offset_split.md).
* l = 0.8: current at the least drop (sf, 1.62 V, -40 C, res and cap low); the extracted core
* regenerates there in 22 ns (44 ns at l = 1.5, doc/failures.md). Their gates load the CTA's outputs.
* Separate instances.
XMIP XP INN LT VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMIN XN INP LT VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Cross-coupled pfets (sources on the input drains) and nfets: the regenerative pair. pfet 3 / 0.3 and
* nfet 1.5 / 0.3 (0.9 and 0.45 um^2): at 1 / 0.15 and 0.5 / 0.15 their mismatch was 0.84 mV of the
* core's 1.26 mV sigma at ff (doc/offset_split.md); six times the area cuts that ~2.4x. The latch
* regenerates within 22 ns at the slowest crossing (extracted core, doc/crossings.md).
XMCPP OUTP OUTN XP VDD sky130_fd_pr__pfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMCPN OUTN OUTP XN VDD sky130_fd_pr__pfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMCNP OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMCNN OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Reset: outputs and input drains to VSS while CLKC = 0 (minimum nfets, mirror images)
XMRP OUTP LFB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRN OUTN LFB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMXP XP LFB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMXN XN LFB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends latch
