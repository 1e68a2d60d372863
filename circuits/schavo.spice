* Schavo: 10-bit 200 kS/s fully differential SAR ADC macro
.include cdac.spice
.include topsw.spice
.include vcm.spice
.include cta_cmp.spice

.subckt schavo VDD VSS INP INN VREFP VREFN CLK RST_N TEST
+ TCODE9 TCODE8 TCODE7 TCODE6 TCODE5 TCODE4 TCODE3 TCODE2 TCODE1 TCODE0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE CMPO

* CLOCK BUFFER
* clkbuf_4: 1 ns pin edges become ~0.2 ns inside
XCKB CLK VSS VSS VDD VDD CLKI sky130_fd_sc_hd__clkbuf_4

* DAC, TOP-PLATE SWITCHES AND VCM
XDAC XP XN INP INN VREFP VREFN TRK DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 VDD VSS cdac
XTSW XP XN VCM TOP VDD VSS topsw
XVCM VCM VDD VSS vcm

* COMPARATOR
* XN to INP, XP to INN, so OUT = 1 keeps the bit (DR-1)
XCMP XN XP CLKI EN CMP CMPB VDD VSS cta_cmp
* a buffer on each output, so both sides of the SR stage carry the same load
XBOA CMP VSS VSS VDD VDD CMPL sky130_fd_sc_hd__buf_1
XBOB CMPB VSS VSS VDD VDD CMPBL sky130_fd_sc_hd__buf_1

* SAR LOGIC
* the bench includes its view: co-simulated, or synthesised gates (each with the estimated wire
* loads of circuits/wireloads.spice); the macro's LVS takes the routed block's cells
XLOG CLKI RST_N TEST CMPL TCODE9 TCODE8 TCODE7 TCODE6 TCODE5 TCODE4 TCODE3 TCODE2 TCODE1 TCODE0
+ TRK TOP EN DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE CMPO VDD VSS sar_logic
.ends schavo
