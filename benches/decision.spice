* Schavo decision bench: decision time for a 1 mV input, CTA drop, Vds and gain at the latch's trip
* The core is driven through DAC-sized capacitors, top plates sampled on VCM through topsw.
* Cycles, CLK rising at 10 ns + k * tclk: 0 sample, 1 -20 mV, 2 +1 mV, 3 +20 mV, 4 -1 mV.
* Vind = V(bp) - V(bn); OUT = 1 for Vind > 0.
* tdec_ns is the worse 1 mV decision, CLK falling to OUT or OUTB at VDD/2; a wrong or missing
* decision prints the whole CLK-low phase, and a missing clock crossing voids the run.
* Also prints cm_drop_mv, vds_min_mv, gain_trip, tlatch_ns, tregen_ns, trst_ns and idd_core_ua.
* Gear: trapezoidal steps at reltol 1e-4 leave ~0.3 mV of false memory near zero input.
.option method=gear
.param vcmi=0.6
* small input of cycles 2 and 4 (swept with --at vsmall=...)
.param vsmall=1m
* CLK period: 312.5 ns, or 3.125 us for the 20 kS/s mode (swept with --at tclk=...)
.param tclk=312.5n
.csparam tclk={tclk}
.include $ROOT/circuits/topsw.spice
.include $ROOT/circuits/cta_cmp.spice
.include $ROOT/circuits/clklim.spice

VDD vdd 0 {vdd}
* the core's own supply
VDDC vddc 0 {vdd}
VCLK clk_s 0 PULSE(0 {vdd} 10n 1n 1n {tclk/2-1e-9} {tclk})
RCLK clk_s clk_p 50
* the macro's clock path: the high-phase limiter, then the buffer
XLIM clk_p clk_l vdd 0 clklim
XCKB clk_l 0 0 vdd vdd clki sky130_fd_sc_hd__clkbuf_4
* wire load: the clock net from the buffer to the core (~150 um)
Cwclki clki 0 25f
VEN en_s 0 {vdd}
REN en_s en 50
VTOP top_s 0 PWL(0 {vdd} {tclk+9e-9} {vdd} {tclk+10e-9} 0)
RTOP top_s top 50
VCM vcm 0 {vdd/2}
XTSW tp tn vcm top vdd 0 topsw

* The DAC sides: 1024 units each, top-plate wire 0.3 pF each
XCP tp bp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1024 mult=1024
XCN tn bn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1024 mult=1024
Cwtp tp 0 0.3p
Cwtn tn 0 0.3p

* Bottom plates: common mode {vcmi} while sampling, 0.6 V after; differential pattern per cycle.
VCMB cmb 0 PWL(0 {vcmi} {tclk+15e-9} {vcmi} {tclk+16e-9} 0.6)
VPAT pat 0 PWL(0 0 {tclk+15e-9} 0 {tclk+16e-9} -20m {2*tclk+15e-9} -20m {2*tclk+16e-9} {vsmall}
+ {3*tclk+15e-9} {vsmall} {3*tclk+16e-9} 20m {4*tclk+15e-9} 20m {4*tclk+16e-9} {-vsmall})
BBP bp_s 0 V = v(cmb) + 0.5*v(pat)
BBN bn_s 0 V = v(cmb) - 0.5*v(pat)
* the DAC drivers' output resistance
RBP bp_s bp 100
RBN bn_s bn 100

XDUT tp tn clki en out outb vddc 0 cta_cmp
XBA out 0 0 vdd vdd outl sky130_fd_sc_hd__buf_1
XBB outb 0 0 vdd vdd outbl sky130_fd_sc_hd__buf_1
CLA out 0 8f
CLB outb 0 8f

.control
save vdd clki out outb tp tn xdut.op xdut.on xdut.lfire xdut.tail xdut.rst vddc#branch
* times of the schedule; the print step follows the clock (0.1 ns at 3.2 MHz)
let tprint = tclk * 3.2e-4
let tstop = 5*tclk + 9.5e-9
let tsup = 4.8*tclk
let t_d1 = 2*tclk + 8e-9
let t_d3 = 4*tclk + 8e-9
let t_c2 = 2*tclk + 15e-9
let t_c4 = 4*tclk + 15e-9
let t_k2 = 2*tclk + 5e-9
let t_k3 = 3*tclk + 5e-9
let t_i0 = tclk + 10e-9
let t_i1 = 4*tclk + 10e-9
let t_o2 = 3*tclk + 7.5e-9
let t_o4 = 5*tclk + 7.5e-9
tran $&tprint $&tstop
meas tran vsup avg v(vdd) from=1n to=tsup
let vh = vsup/2
* bad: broken bench, no figure; late: no right decision, tdec_ns = the CLK-low phase (DR-4)
let bad = 0
let late = 0
* the +/-20 mV decisions that precede the measured ones (sentinels that fail)
let d1 = 2*vh
let d3 = -1
meas tran d1 find v(out) at=t_d1
meas tran d3 find v(out) at=t_d3
if d1 > vh
  echo "FAIL: the -20 mV decision (cycle 1) is not 0"
  let late = 1
end
if d3 < vh
  echo "FAIL: the +20 mV decision (cycle 3) is not 1"
  let late = 1
end
* sentinels: a failed meas keeps its old value
let tc2 = -1
let tc4 = -1
let to2 = -1
let to4 = -1
let tf2 = -1
let tf4 = -1
let tr2 = -1
let tr3 = -1
let tk2 = -1
let tk3 = -1
let isup = 1
meas tran tc2 when v(clki)=vh fall=1 td=t_c2
meas tran tc4 when v(clki)=vh fall=1 td=t_c4
meas tran tf2 when v(xdut.lfire)=vh rise=1 td=t_c2
meas tran tf4 when v(xdut.lfire)=vh rise=1 td=t_c4
* CLK rising (cycles 2 and 3) and the end of the tail reset pulse that follows it
meas tran tk2 when v(clki)=vh rise=1 td=t_k2
meas tran tk3 when v(clki)=vh rise=1 td=t_k3
meas tran tr2 when v(xdut.rst)=vh fall=1 td=tk2
meas tran tr3 when v(xdut.rst)=vh fall=1 td=tk3
meas tran isup avg i(vddc) from=t_i0 to=t_i1
if tc2 < 0 | tc4 < 0 | tf2 < 0 | tf4 < 0 | tk2 < 0 | tk3 < 0 | tr2 < 0 | tr3 < 0 | isup > 0
  echo "FAIL: a clock, reset or latch-phase crossing, or the core current, is missing"
  let bad = 1
end
if bad = 1
  quit 1
end
if late = 0
  meas tran to2 when v(out)=vh rise=1 td=tc2
  meas tran to4 when v(outb)=vh rise=1 td=tc4
  if to2 < 0 | to2 > t_o2
    echo "FAIL: OUT does not rise after +1 mV (cycle 2) within the CLK-low phase"
    let late = 1
  end
  if to4 < 0 | to4 > t_o4
    echo "FAIL: OUTB does not rise after -1 mV (cycle 4) within the CLK-low phase"
    let late = 1
  end
end
if late = 1
  echo "FAIL: no right decision within a CLK-low phase; tdec_ns is printed as that phase's length"
  let tdec_ns = 0.5e9*tclk
  echo "tdec_ns = $&tdec_ns"
end
if late = 0
  let tdec_ns = 1e9*max(to2 - tc2, to4 - tc4)
  * CTA outputs at the latch's trip (LFIRE at VDD/2), input at the kick (CLK falling)
  meas tran op2 find v(xdut.op) at=tf2
  meas tran on2 find v(xdut.on) at=tf2
  meas tran op4 find v(xdut.op) at=tf4
  meas tran on4 find v(xdut.on) at=tf4
  meas tran ip2 find v(tp) at=tc2
  meas tran in2 find v(tn) at=tc2
  meas tran ip4 find v(tp) at=tc4
  meas tran in4 find v(tn) at=tc4
  let cm_drop_mv = 1e3*(vsup - max((op2 + on2)/2, (op4 + on4)/2))
  let gain_trip = ((op2 - on2) - (op4 - on4))/((ip2 - in2) - (ip4 - in4))
  * least NMOS Vds during the transfer (kick to the latch's trip), either device, both cycles
  let vdsp = v(xdut.op) - v(xdut.tail)
  let vdsn = v(xdut.on) - v(xdut.tail)
  meas tran va2 min vdsp from=tc2 to=tf2
  meas tran vb2 min vdsn from=tc2 to=tf2
  meas tran va4 min vdsp from=tc4 to=tf4
  meas tran vb4 min vdsn from=tc4 to=tf4
  let vds_min_mv = 1e3*min(min(va2, vb2), min(va4, vb4))
  let tlat_ns = 1e9*max(tf2 - tc2, tf4 - tc4)
  * the latch's own regeneration: LFIRE to OUT / OUTB crossing VDD/2
  let tregen_ns = 1e9*max(to2 - tf2, to4 - tf4)
  let trst_ns = 1e9*min(tr2 - tk2, tr3 - tk3)
  let idd_core_ua = -1e6*isup
  echo "tdec_ns = $&tdec_ns"
  echo "cm_drop_mv = $&cm_drop_mv"
  echo "vds_min_mv = $&vds_min_mv"
  echo "gain_trip = $&gain_trip"
  echo "tlatch_ns = $&tlat_ns"
  echo "tregen_ns = $&tregen_ns"
  echo "trst_ns = $&trst_ns"
  echo "idd_core_ua = $&idd_core_ua"
end
.endc
.end
