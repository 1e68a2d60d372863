* SAR logic, co-simulated in Icarus Verilog through d_cosim
.subckt sar_logic CLK RST_N PD TEST CMP TCODE9 TCODE8 TCODE7 TCODE6 TCODE5 TCODE4 TCODE3 TCODE2
+ TCODE1 TCODE0 TRK TOP EN WAKE DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DOUT9 DOUT8 DOUT7 DOUT6
+ DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE CMPO VDD VSS

* INPUT LOADS
* the synthesised gates' Liberty pin capacitances, summed
* CLK: 53 flop clock pins x 1.79 fF
CinCLK CLK VSS 95f
* RST_N: the reset pins of DOUT, CMPO and the PD flop, and the gate of the other flops' reset
CinRST_N RST_N VSS 45f
* PD: that gate, an inverter and the PD flop's clock pin
CinPD PD VSS 7f
* TEST, CMP: 12 and 11 gate inputs
CinTEST TEST VSS 30f
CinCMP CMP VSS 24f
* TCODE: one capture mux and one gate input each
CinTCODE9 TCODE9 VSS 4f
CinTCODE8 TCODE8 VSS 4f
CinTCODE7 TCODE7 VSS 4f
CinTCODE6 TCODE6 VSS 4f
CinTCODE5 TCODE5 VSS 4f
CinTCODE4 TCODE4 VSS 4f
CinTCODE3 TCODE3 VSS 4f
CinTCODE2 TCODE2 VSS 4f
CinTCODE1 TCODE1 VSS 4f
CinTCODE0 TCODE0 VSS 4f

* WIRE LOADS
* the estimated wires between the converter's blocks (circuits/wireloads.spice, which the bench includes)
XWL CLK TRK TOP EN DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 WAKE VSS schavo_wires

* INPUT BRIDGES
* one threshold at VDD/2: a CMP caught mid-transition enters as 0 or 1, never X (DR-7)
* vector order is port order, MSB first (the Icarus shim is big-endian)
AIN [CLK RST_N PD TEST CMP TCODE9 TCODE8 TCODE7 TCODE6 TCODE5 TCODE4 TCODE3 TCODE2 TCODE1 TCODE0]
+ [d_clk d_rst_n d_pd d_test d_cmp d_tcode9 d_tcode8 d_tcode7 d_tcode6 d_tcode5 d_tcode4 d_tcode3
+ d_tcode2 d_tcode1 d_tcode0] sar_logic_in
.model sar_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* LOGIC
* delay 1 ns: a kit flop's clock-to-Q; $ROOT is set by signoff; keep the model on one line
ALOG [d_clk d_rst_n d_pd d_test d_cmp d_tcode9 d_tcode8 d_tcode7 d_tcode6 d_tcode5 d_tcode4 d_tcode3
+ d_tcode2 d_tcode1 d_tcode0] [d_trk_n d_top_n d_en d_wake d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3
+ d_dp2 d_dp1 d_dp0 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ d_done d_cmpo] sar_logic_vlog
.model sar_logic_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sar_cosim.vvp"] delay=1n queue_size=256

* OUTPUT BRIDGES
* 1 ns ramps; an unknown shows as VDD/2
AOUT [d_trk_n d_top_n d_en d_wake d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_done d_cmpo]
+ [trk_nb top_nb en_b wake_b dp9_b dp8_b dp7_b dp6_b dp5_b dp4_b dp3_b dp2_b dp1_b dp0_b dout9_b
+ dout8_b dout7_b dout6_b dout5_b dout4_b dout3_b dout2_b dout1_b dout0_b done_b cmpo_b]
+ sar_logic_out
.model sar_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1p t_rise=1n t_fall=1n

* OUTPUT BUFFERS
* the synthesised view has the same ports and buffers, so the top takes either view
* buf_2 for the DAC and switch controls, buf_1 for WAKE (two small switch gates) and the pins
* TRK and TOP arrive inverted, so the operating point is the reset state; inv_2 restores them
XOBTRK trk_nb VSS VSS VDD VDD TRK sky130_fd_sc_hd__inv_2
XOBTOP top_nb VSS VSS VDD VDD TOP sky130_fd_sc_hd__inv_2
XOBEN en_b VSS VSS VDD VDD EN sky130_fd_sc_hd__buf_2
XOBWAKE wake_b VSS VSS VDD VDD WAKE sky130_fd_sc_hd__buf_1
XOBDP9 dp9_b VSS VSS VDD VDD DP9 sky130_fd_sc_hd__buf_2
XOBDP8 dp8_b VSS VSS VDD VDD DP8 sky130_fd_sc_hd__buf_2
XOBDP7 dp7_b VSS VSS VDD VDD DP7 sky130_fd_sc_hd__buf_2
XOBDP6 dp6_b VSS VSS VDD VDD DP6 sky130_fd_sc_hd__buf_2
XOBDP5 dp5_b VSS VSS VDD VDD DP5 sky130_fd_sc_hd__buf_2
XOBDP4 dp4_b VSS VSS VDD VDD DP4 sky130_fd_sc_hd__buf_2
XOBDP3 dp3_b VSS VSS VDD VDD DP3 sky130_fd_sc_hd__buf_2
XOBDP2 dp2_b VSS VSS VDD VDD DP2 sky130_fd_sc_hd__buf_2
XOBDP1 dp1_b VSS VSS VDD VDD DP1 sky130_fd_sc_hd__buf_2
XOBDP0 dp0_b VSS VSS VDD VDD DP0 sky130_fd_sc_hd__buf_2
XOBDOUT9 dout9_b VSS VSS VDD VDD DOUT9 sky130_fd_sc_hd__buf_1
XOBDOUT8 dout8_b VSS VSS VDD VDD DOUT8 sky130_fd_sc_hd__buf_1
XOBDOUT7 dout7_b VSS VSS VDD VDD DOUT7 sky130_fd_sc_hd__buf_1
XOBDOUT6 dout6_b VSS VSS VDD VDD DOUT6 sky130_fd_sc_hd__buf_1
XOBDOUT5 dout5_b VSS VSS VDD VDD DOUT5 sky130_fd_sc_hd__buf_1
XOBDOUT4 dout4_b VSS VSS VDD VDD DOUT4 sky130_fd_sc_hd__buf_1
XOBDOUT3 dout3_b VSS VSS VDD VDD DOUT3 sky130_fd_sc_hd__buf_1
XOBDOUT2 dout2_b VSS VSS VDD VDD DOUT2 sky130_fd_sc_hd__buf_1
XOBDOUT1 dout1_b VSS VSS VDD VDD DOUT1 sky130_fd_sc_hd__buf_1
XOBDOUT0 dout0_b VSS VSS VDD VDD DOUT0 sky130_fd_sc_hd__buf_1
XOBDONE done_b VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_1
XOBCMPO cmpo_b VSS VSS VDD VDD CMPO sky130_fd_sc_hd__buf_1
.ends sar_logic
