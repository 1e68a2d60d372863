* Schavo droop bench: the top plates afloat 34.4 us at an end-of-range residue, CLK 320 kHz
* The DAC, topsw and the core, VCM ideal. Code 3 at VCMI 0.7 V, then code 1020 at VCMI 0.5 V (each side
* VCMI +/- Vind/2 through 1 kOhm), the DAC held at the first trial (512) from TRK's fall; the plates
* are compared at the same clock phase 11 cycles apart.
* Prints droop_lsb, the worse case's abs change of V(XP) - V(XN), in LSB at the top plates:
* att * 2.4 V / 1024, with att = -vd / Vind at trial 512. Also each case's droop and plate levels.
* The core is clocked: parked with CLK high, its tail creeps ~0.17 V in 34 us and moves the upper
* plate ~3 mV, which the reset at every CLK rise undoes in a conversion.
* reltol 1e-5: at 1e-4 the solver's tolerance alone moved the afloat plates ~0.1 mV (0.08 LSB).
.options reltol=1e-5
.param cm=0.7
.param vid=-1.191796875
.include $ROOT/circuits/cdac.spice
.include $ROOT/circuits/topsw.spice
.include $ROOT/circuits/cta_cmp.spice

VDD vdd 0 {vdd}
* reference: 1.2 V through 5 Ohm, 100 nF at the pin; its return likewise
VREF vref_s 0 {vref}
RREF vref_s vrefp 5
CREF vrefp 0 100n
RREFN vrefn 0 5
CREFN vrefn 0 100n
VCM vcm 0 {vdd/2}

* INPUT
VINP inp_s 0 {cm + vid/2}
VINN inn_s 0 {cm - vid/2}
RINP inp_s inp 1k
RINN inn_s inn 1k

* CONTROL
* CLK rises at 1 us + k * 3.125 us; TOP falls with it, TRK at its fall, EN rises in the next high phase
VCLK clk 0 PULSE(0 {vdd} 1u 1n 1n 1.5615u 3.125u)
VTOP top 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
VTRK trk 0 PWL(0 {vdd} 2.5625u {vdd} 2.5635u 0)
VEN en 0 PWL(0 0 4.5u 0 4.501u {vdd})
VDP9 dp9 0 {vdd}
VDP0 dp0 0 0

* DAC, SWITCHES AND CORE
XDAC xp xn inp inn vrefp vrefn trk dp9 dp0 dp0 dp0 dp0 dp0 dp0 dp0 dp0 dp0 vdd 0 cdac
XTSW xp xn vcm top vdd 0 topsw
* XP to INN, XN to INP, as in the converter
XCMP xn xp clk en out outb vdd 0 cta_cmp
CLA out 0 8f
CLB outb 0 8f

.control
save v(xp) v(xn) v(inp_s) v(inn_s)
let lsb = 2.4 / 1024
* end of the first decision, and 11 cycles later
let t0 = 7.2e-6
let t1 = t0 + 11 * 3.125e-6
let dmax = 0
let k = 1
while k <= 2
  if k = 2
    alterparam cm = 0.5
    alterparam vid = 1.191796875
    reset
  end
  * large steps between the clock's edges
  tran 0.2u 41.6u
  let xp0 = 1e9
  let xn0 = 1e9
  let xp1 = 1e9
  let xn1 = 1e9
  meas tran xp0 find v(xp) at=$&t0
  meas tran xn0 find v(xn) at=$&t0
  meas tran xp1 find v(xp) at=$&t1
  meas tran xn1 find v(xn) at=$&t1
  if abs(xp0) > 1e8 | abs(xn0) > 1e8 | abs(xp1) > 1e8 | abs(xn1) > 1e8
    quit 1
  end
  let vind = v(inp_s)[0] - v(inn_s)[0]
  let att = -(xp0 - xn0) / vind
  let d = abs((xp1 - xn1) - (xp0 - xn0)) / (att * lsb)
  echo "case $&k: att $&att, xp $&xp0 -> $&xp1 V, xn $&xn0 -> $&xn1 V"
  if k = 1
    let droop3_lsb = d
    echo "droop3_lsb = $&droop3_lsb"
    echo "xp3_v = $&xp0"
    echo "xn3_v = $&xn0"
  else
    let droop1020_lsb = d
    echo "droop1020_lsb = $&droop1020_lsb"
    echo "xp1020_v = $&xp0"
    echo "xn1020_v = $&xn0"
  end
  if d > dmax
    let dmax = d
  end
  let k = k + 1
end
let droop_lsb = dmax
echo "droop_lsb = $&droop_lsb"
.endc
.end
