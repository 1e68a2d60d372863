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
* wire load: ~150 um from the pin to the core and the logic
CwCLKI CLKI VSS 25f

* DAC, TOP-PLATE SWITCHES AND VCM
XDAC XP XN INP INN VREFP VREFN TRK DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 VDD VSS cdac
XTSW XP XN VCM TOP VDD VSS topsw
XVCM VCM VDD VSS vcm
* wire load: VCM route, ~100 um
CwVCM VCM VSS 15f

* COMPARATOR
* XN to INP, XP to INN, so OUT = 1 keeps the bit (DR-1)
XCMP XN XP CLKI EN CMP CMPB VDD VSS cta_cmp
* a buffer on each output, so both sides of the SR stage carry the same load
XBOA CMP VSS VSS VDD VDD CMPL sky130_fd_sc_hd__buf_1
XBOB CMPB VSS VSS VDD VDD CMPBL sky130_fd_sc_hd__buf_1
* wire loads: ~50 um to the buffers
CwCMP CMP VSS 8f
CwCMPB CMPB VSS 8f

* SAR LOGIC
* the bench includes its view: co-simulated, or synthesised gates
XLOG CLKI RST_N TEST CMPL TCODE9 TCODE8 TCODE7 TCODE6 TCODE5 TCODE4 TCODE3 TCODE2 TCODE1 TCODE0
+ TRK TOP EN DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE CMPO VDD VSS sar_logic
* wire loads: ~200 um to the DAC drivers and the switches
CwTRK TRK VSS 30f
CwTOP TOP VSS 30f
CwEN EN VSS 20f
CwDP9 DP9 VSS 30f
CwDP8 DP8 VSS 30f
CwDP7 DP7 VSS 30f
CwDP6 DP6 VSS 30f
CwDP5 DP5 VSS 30f
CwDP4 DP4 VSS 30f
CwDP3 DP3 VSS 30f
CwDP2 DP2 VSS 30f
CwDP1 DP1 VSS 30f
CwDP0 DP0 VSS 30f
.ends schavo
