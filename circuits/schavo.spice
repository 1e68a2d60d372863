* schavo: the 10-bit, 200 kS/s fully differential SAR ADC macro (top level).
* Blocks: cdac (both arrays with their bottom-plate drivers and input TGs), topsw, vcm, cta_cmp (the
* CTA and StrongARM core), a clock buffer, and the SAR logic `sar_logic`, whose view the bench chooses:
* circuits/sar_logic_cosim.spice (Icarus co-simulation behind single-threshold bridges) or
* build/synth/sar_logic.spice (the synthesised sky130_fd_sc_hd gates at transistor level).
*
* Sign (DR-1): for trial code T, vxp - vxn = ((T - 512) LSB - Vind) Ct/(Ct + Cp). A bit is kept when the
* input is above the trial threshold, i.e. when vxp < vxn, so XN drives the core's INP and XP its INN:
* the core's OUT = 1 means "keep the bit".
.include cdac.spice
.include topsw.spice
.include vcm.spice
.include cta_cmp.spice

.subckt schavo VDD VSS INP INN VREFP VREFN CLK RST_N TEST
+ TCODE9 TCODE8 TCODE7 TCODE6 TCODE5 TCODE4 TCODE3 TCODE2 TCODE1 TCODE0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE CMPO

* Clock buffer: one kit clkbuf_4 drives the core's phase gates and the logic's clock tree input
* (about 60 fF with the wire): its 1 ns edges at the pin become ~0.2 ns inside.
XCKB CLK VSS VSS VDD VDD CLKI sky130_fd_sc_hd__clkbuf_4
* wire load: ~150 um of met1/met2 from the pin to the core and the logic, ~0.15 fF/um
CwCLKI CLKI VSS 25f

* The DAC: both arrays, their drivers and the input TGs.
XDAC XP XN INP INN VREFP VREFN TRK DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 VDD VSS cdac

* Top plates to VCM and to each other while TOP; VCM from its divider.
XTSW XP XN VCM TOP VDD VSS topsw
XVCM VCM VDD VSS vcm
* wire load: VCM route from the divider to the top-plate switches, ~100 um
CwVCM VCM VSS 15f

* The comparator core: XN to INP, XP to INN (DR-1).
XCMP XN XP CLKI EN CMP CMPB VDD VSS cta_cmp
* The core's outputs each see one kit buffer input, so both sides of the SR stage carry the same
* load whichever view of the logic follows; CMPL goes to the logic.
XBOA CMP VSS VSS VDD VDD CMPL sky130_fd_sc_hd__buf_1
XBOB CMPB VSS VSS VDD VDD CMPBL sky130_fd_sc_hd__buf_1
* wire load: ~50 um from the core to the buffers
CwCMP CMP VSS 8f
CwCMPB CMPB VSS 8f

* The SAR logic (view chosen by the bench).
XLOG CLKI RST_N TEST CMPL TCODE9 TCODE8 TCODE7 TCODE6 TCODE5 TCODE4 TCODE3 TCODE2 TCODE1 TCODE0
+ TRK TOP EN DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE CMPO VDD VSS sar_logic
* wire loads: the logic's outputs run ~200 um to the DAC drivers and the switches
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
