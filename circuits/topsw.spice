* Top-plate switches of the DAC
.subckt topsw XP XN VCM TOP VDD VSS
* TOPB: minimum inverter in two mirrored halves (w 0.5 / 1 each), well under 1 ns into the clamp gates
XMIN TOPB TOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIP TOPB TOP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SWITCHES
* lvt nfets, each plate to VCM: at VCM the lvt pfet conducts ~25 times less than the nfet at
* ss, 1.62 V, -40 C, yet leaks ~1.8 nA/um 0.16 V from conduction at ff, 105 C (11 LSB of droop in the
* 34 us afloat at 20 kS/s); the nfet 0.16 V from conduction leaks less than its junction
* no XP-XN switch: both plates are held at VCM, and it was a third leaking path on each plate
* 2 fingers of 6 / 0.5: ~1.2 kOhm at ss, 1.62 V, -40 C, the aperture of the former three TGs
* (track: 28 ns, 0.21 LSB residual; 4.5 / 0.5 without the XP-XN switch left 52 ns, 0.47 LSB)
XTP XP TOP VCM VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 m=2 mult=2 ad=0.87 as=1.74 pd=6.29 ps=12.58
XTN XN TOP VCM VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 m=2 mult=2 ad=0.87 as=1.74 pd=6.29 ps=12.58

* CLAMPS
* hvt pfets on TOPB beside the nfets, for the plate kicked above VDD as track starts (DP to 0 reaches
* the drivers before TRK: +1.1 V on a plate in ~1 ns, while the nfet, 0.8 V over VCM on its gate,
* sinks only ~50 uA at ss, -40 C); they conduct only with the plate far above VCM (|Vt| ~1 V cold)
* 2 x 8 / 0.15: ~90 uA/um at 1.8 V, ~1.5 mA a side; the plate peaks at 1.71 V at ss, VCMI 0.5
* (2 x 4 left 1.82 V, at the DR-9 bound; the nfets alone 2.03 V)
* hvt: off 0.16 V under VDD at ff, 105 C, ~2 pA/um, over 100 times less than the lvt pfet
XCP XP TOPB VCM VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCN XN TOPB VCM VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends topsw
