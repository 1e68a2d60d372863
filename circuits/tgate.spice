* Low-Vt CMOS transmission gate
.subckt tgate A B EN ENB VDD VSS wn=1 wp=2 l=0.15
* lvt pair: standard devices leave a dead band near mid-rail at 1.62 V cold
* bodies on the rails, so Ron includes the body effect
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l={l} nf=1
+ ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* lvt pfet minimum length 0.35
XMP A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l={max(l, 0.35)} nf=1
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tgate
