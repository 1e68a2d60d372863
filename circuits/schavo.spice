* Schavo: 10-bit 200 kS/s fully differential SAR ADC macro
.include cdac.spice
.include topsw.spice
.include vcm.spice
.include clklim.spice
.include cta_cmp.spice

.subckt schavo VDD VSS INP INN VREFP VREFN CLK RST_N PD TEST
+ TCODE9 TCODE8 TCODE7 TCODE6 TCODE5 TCODE4 TCODE3 TCODE2 TCODE1 TCODE0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE CMPO

* CLOCK GATE, LIMITER AND BUFFER
* PD stops the clock ahead of the buffer, so that neither the buffer nor its long net toggles in
* power-down. A plain gate is enough: PD resets the logic while it is high, and the first edge after
* PD falls meets the reset state, where only the count's LSB moves.
XCKG PD CLK VSS VSS VDD VDD CLKG sky130_fd_sc_hd__and2b_1
* the high phase limited to ~0.2 us: at 20 kS/s a 1.56 us CLK-high phase let the CTA's tail creep and
* took its gain at the trip to 7.7 at ff (MR-7); behind the gate, so it draws nothing in power-down
XLIM CLKG CLKL VDD VSS clklim
* clkbuf_4: 1 ns pin edges become ~0.2 ns inside
XCKB CLKL VSS VSS VDD VDD CLKI sky130_fd_sc_hd__clkbuf_4

* DAC, TOP-PLATE SWITCHES AND VCM
XDAC XP XN INP INN VREFP VREFN TRK DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 VDD VSS cdac
XTSW XP XN VCM TOP VDD VSS topsw
XVCM VCM PD WAKE VDD VSS vcm

* COMPARATOR
* XN to INP, XP to INN, so OUT = 1 keeps the bit (DR-1)
XCMP XN XP CLKI EN CMP CMPB VDD VSS cta_cmp
* a buffer on each output, so both sides of the SR stage carry the same load
XBOA CMP VSS VSS VDD VDD CMPL sky130_fd_sc_hd__buf_1
XBOB CMPB VSS VSS VDD VDD CMPBL sky130_fd_sc_hd__buf_1

* SAR LOGIC
* the bench includes its view: co-simulated, or synthesised gates (each with the estimated wire
* loads of circuits/wireloads.spice); the macro's LVS takes the routed block's cells
XLOG CLKI RST_N PD TEST CMPL TCODE9 TCODE8 TCODE7 TCODE6 TCODE5 TCODE4 TCODE3 TCODE2 TCODE1 TCODE0
+ TRK TOP EN WAKE DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE CMPO VDD VSS sar_logic
.ends schavo
