* Schavo offset bench: signed offset of one mismatch sample of the core, and its memory band
* The core is driven as in benches/decision.spice; Vind = V(bp) - V(bn), OUT = 1 above the flip point.
* Two interleaved bisections by alter in one .control loop, no reset. Each step is one tran of four
* cycles: +20 mV, trial A, -20 mV, trial B, so A flips after a 1 and B after a 0.
* 8 steps over +/-5 mV (0.04 mV): the extracted core's 120 samples of the sign-off lie within
* -1.5 .. +1.7 mV (sigma about 0.8 mV), and a flip point outside the range fails the run (9 steps over
* +/-10 mV took a ninth longer for the same step). Prints vos_mv = (A + B) / 2 and hyst_mv = B - A.
* A wrong sentinel, a missing read or a search ending on its range's edge fails the run.
* Gear: trapezoidal steps at reltol 1e-4 showed a false band of 0.3 to 1.25 mV. Gear still leaves
* up to ~0.12 mV of numerical band at ff, so hyst_mv within that is not memory.
.option method=gear
.param vcmi=0.6
.include $ROOT/circuits/topsw.spice
.include $ROOT/circuits/cta_cmp.spice

VDD vdd 0 {vdd}
VCLK clk_s 0 PULSE(0 {vdd} 10n 1n 1n 155.25n 312.5n)
RCLK clk_s clk_p 50
XCKB clk_p 0 0 vdd vdd clki sky130_fd_sc_hd__clkbuf_4
* wire load: the clock net from the buffer to the core (~150 um)
Cwclki clki 0 25f
VEN en_s 0 {vdd}
REN en_s en 50
VTOP top_s 0 PWL(0 {vdd} 9n {vdd} 10n 0)
RTOP top_s top 50
VCM vcm 0 {vdd/2}
XTSW tp tn vcm top vdd 0 topsw

* The DAC sides: 1024 units each, top-plate wire 0.3 pF each
XCP tp bp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1024 mult=1024
XCN tn bn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1024 mult=1024
Cwtp tp 0 0.3p
Cwtn tn 0 0.3p

* Bottom plates: common mode {vcmi} while sampling, 0.6 V after; differential pattern per cycle.
VCMB cmb 0 PWL(0 {vcmi} 15n {vcmi} 16n 0.6)
VPAT pat 0 PWL(0 0 15n 0 16n 20m 327.5n 20m 328.5n 0 640n 0 641n -20m 952.5n -20m 953.5n 0)
* the two trials (altered by the searches): A in cycle 2 only, B in cycle 4 only
VTA ta 0 0
VTB tb 0 0
VGA ga 0 PWL(0 0 327.5n 0 328.5n 1 640n 1 641n 0)
VGB gb 0 PWL(0 0 952.5n 0 953.5n 1)
BBP bp_s 0 V = v(cmb) + 0.5*(v(pat) + v(ta)*v(ga) + v(tb)*v(gb))
BBN bn_s 0 V = v(cmb) - 0.5*(v(pat) + v(ta)*v(ga) + v(tb)*v(gb))
* the DAC drivers' output resistance
RBP bp_s bp 100
RBN bn_s bn 100

XDUT tp tn clki en out outb vdd 0 cta_cmp
XBA out 0 0 vdd vdd outl sky130_fd_sc_hd__buf_1
XBB outb 0 0 vdd vdd outbl sky130_fd_sc_hd__buf_1
CLA out 0 8f
CLB outb 0 8f


.control
set loa = -5e-3
set hia = 5e-3
set lob = -5e-3
set hib = 5e-3
set bad = 0
set nstep = 0
save vdd out
repeat 8
  if $bad = 0
    let tra = ($loa + $hia)/2
    let trb = ($lob + $hib)/2
    alter vta dc = $&tra
    alter vtb dc = $&trb
    tran 1n 1260n
    let vsup = -1
    meas tran vsup avg v(vdd) from=1n to=1250n
    let vh = vsup/2
    * sentinels: a failed meas keeps its old value
    let d1 = -1
    let d2 = -1
    let d3 = -1
    let d4 = -1
    meas tran d1 find v(out) at=320.5n
    meas tran d2 find v(out) at=633n
    meas tran d3 find v(out) at=945.5n
    meas tran d4 find v(out) at=1258n
    if vsup < 0 | d1 < vh | d3 > vh | d3 < -0.5 | d2 < -0.5 | d4 < -0.5
      echo "FAIL: the +20 mV decision is not 1, the -20 mV decision is not 0, or a read is missing"
      echo "FAIL: at trials A = $&tra, B = $&trb"
      set bad = 1
    else
      if d2 > vh
        set hia = "$&tra"
      else
        set loa = "$&tra"
      end
      if d4 > vh
        set hib = "$&trb"
      else
        set lob = "$&trb"
      end
    end
    let n = $nstep + 1
    set nstep = "$&n"
    destroy all
  end
end
if $bad = 0
  let fa = ($loa + $hia)/2
  let fb = ($lob + $hib)/2
  * a search that stayed on an edge of its range has no flip point inside it
  if abs(fa) > 4.95e-3 | abs(fb) > 4.95e-3
    echo "FAIL: a flip point lies outside +/-5 mV (A = $&fa, B = $&fb)"
    set bad = 1
  end
end
if $bad = 0
  let vos_mv = 1e3*(fa + fb)/2
  let hyst_mv = 1e3*(fb - fa)
  echo "vos_mv = $&vos_mv"
  echo "hyst_mv = $&hyst_mv"
  echo "search_steps = $nstep"
else
  quit 1
end
.endc
.end
