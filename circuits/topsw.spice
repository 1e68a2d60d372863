* Top-plate switches of the DAC
.include tgate.spice

.subckt topsw XP XN VCM TOP VDD VSS
* TOPB: minimum inverter, ~1 ns into the three pfet gates
XMIN TOPB TOP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP TOPB TOP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* lvt 4 / 8 um at L = 0.5: ~3 kOhm on at ss, 1.62 V, -40 C, a few nA off at ff, 105 C
* (20 / 40 um at minimum L leaked ~0.5 uA hot; 1 / 2 um left a 74 ns aperture delay)
* XP and XN paths are mirror images, so the injection at TOP's fall is common mode
XTP XP VCM TOP TOPB VDD VSS tgate wn=4 wp=8 l=0.5
XTN XN VCM TOP TOPB VDD VSS tgate wn=4 wp=8 l=0.5
XTD XP XN TOP TOPB VDD VSS tgate wn=4 wp=8 l=0.5

.ends topsw
