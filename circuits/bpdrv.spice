* Bottom-plate driver of one DAC bit
.include tgate.spice

* INVERTER (also the N side's DP inverter)
.subckt bpdrv_inv A Y VDD VSS wn=0.42 wp=0.84
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1
+ ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends bpdrv_inv

* DRIVER
* k = bit weight in units; sizes scale with k, so every bottom plate has the same RC
.subckt bpdrv BP TRK DP VIN VREFP VREFN VDD VSS k=1
* sizes as parameters of the subcircuit: a .param inside one breaks ngspice when it is defined twice
* track TG 0.0625 k / 0.125 k: Ron <= 400 Ohm at ss, 1.62 V, -40 C (worst near VIN 0.85 V)
+ wtn={max(0.42, 0.0625*k)}
+ wtp={max(0.42, 0.125*k)}
* VREFP lvt pfet 0.047 k, L = 0.35: ~300 Ohm on the MSB at ss, 1/4 LSB in ~13 ns
+ wrp={max(0.42, 0.047*k)}
* VREFN nfet 0.005 k, matched to the pfet's drive
* (at 0.016 k the falling MSB plate ran ahead and the top plate undershot 0.2 V)
+ wrn={max(0.42, 0.005*k)}
* gtp driver: pfet 0.008 k turns the TG pfet off in ~0.3 ns
* nfet 0.42 / 0.5 turns it on in ~2 ns, after VREFP is off (a 2 um nfet overlapped by ~90 ps)
+ w1n=0.42
+ w1p={max(0.84, 0.008*k)}
* gtn driver: nfet 0.008 k turns the TG nfet off before gp can fall
* pfet 0.84 / 0.5 turns it on late, after gp is high (0.016 k came on up to 0.5 ns early)
+ w2n={max(0.42, 0.008*k)}
+ w2p=0.84
* gp NAND: pull-up 0.016 k turns VREFP off in < 0.2 ns
* series nfets 0.004 k at L = 0.5: VREFP on in ~1 ns on the MSB
+ wpu={max(0.84, 0.016*k)}
+ wpd={max(0.42, 0.004*k)}
* gn NOR3: pull-down 0.003 k turns VREFN off in < 0.1 ns, ahead of gp's fall
* series pfets 1.05 / 0.35 match gp's turn-on (0.84 / 0.5 came on 0.5 ns late at ss)
+ wnd={max(0.42, 0.003*k)}
+ wnu=1.05

* TG GATES: gtp = not TRK, gtn = not gtp
XI1N gtp TRK VSS VSS sky130_fd_pr__nfet_01v8 w={w1n} l=0.5 nf=1
+ ad={w1n*0.29} as={w1n*0.29} pd={2*(w1n+0.29)} ps={2*(w1n+0.29)}
XI1P gtp TRK VDD VDD sky130_fd_pr__pfet_01v8 w={w1p} l=0.15 nf=1
+ ad={w1p*0.29} as={w1p*0.29} pd={2*(w1p+0.29)} ps={2*(w1p+0.29)}
XI2N gtn gtp VSS VSS sky130_fd_pr__nfet_01v8 w={w2n} l=0.15 nf=1
+ ad={w2n*0.29} as={w2n*0.29} pd={2*(w2n+0.29)} ps={2*(w2n+0.29)}
XI2P gtn gtp VDD VDD sky130_fd_pr__pfet_01v8 w={w2p} l=0.5 nf=1
+ ad={w2p*0.29} as={w2p*0.29} pd={2*(w2p+0.29)} ps={2*(w2p+0.29)}
XTG VIN BP gtn gtp VDD VSS tgate wn={wtn} wp={wtp}

* VREFP SWITCH: gp = NAND(gtp, DP)
* gtp pull-up is lvt: VREFP off from gtp = VDD - 0.5 V, before the TG pfet conducts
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

* VREFN SWITCH: gn = NOR(TRK, gtn, DP)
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
.ends bpdrv
