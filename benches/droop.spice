* Schavo droop bench: the top plates afloat 34.4 us at an end-of-range residue, CLK 320 kHz
* The DAC, topsw and the core, VCM ideal. One case a run, chosen by the parameter code, which only
* the rows' `at` points set (a run without it fails): code 3 at VCMI 0.7 V or code 1020 at VCMI 0.5 V
* (each side VCMI +/- Vind/2 through 1 kOhm),
* the DAC held at the first trial (512) from TRK's fall; the plates are compared at the same clock phase
* 11 cycles apart.
* Prints droop_lsb, the abs change of V(XP) - V(XN), in LSB at the top plates: att * 2.4 V / 1024, with
* att = -vd / Vind at trial 512; also the plate levels at the first instant (xp_v, xn_v).
* The core is clocked: parked with CLK high, its tail creeps ~0.17 V in 34 us and moves the upper
* plate ~3 mV, which the reset at every CLK rise undoes in a conversion.
* reltol 1e-5: at 1e-4 the solver's tolerance alone moved the afloat plates ~0.1 mV (0.08 LSB).
* KLU: beside the default solver at ss, 407 s against 469 s; the figures moved by at most 2.5%
* (0.0192 to 0.0196 LSB at ff, 1.62 V).
* One case a run: both cases in one deck took 4.4 to 7.8 min at ss on the CI's host.
.options reltol=1e-5 klu
.param cm={code == 3 ? 0.7 : 0.5}
.param vid={code == 3 ? -1.191796875 : 1.191796875}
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
* the case, read back by the control block (a code that is not a case fails the run)
VCODE code_n 0 {code}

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
save v(xp) v(xn) v(inp_s) v(inn_s) v(code_n)
let lsb = 2.4 / 1024
* end of the first decision, and 11 cycles later
let t0 = 7.2e-6
let t1 = t0 + 11 * 3.125e-6
* large steps between the clock's edges
tran 0.2u 41.6u
let code = v(code_n)[0]
if abs(code - 3) > 0.5 & abs(code - 1020) > 0.5
  echo "FAIL: code $&code is not a case of this bench (3 or 1020)"
  quit 1
end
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
let droop_lsb = abs((xp1 - xn1) - (xp0 - xn0)) / (att * lsb)
echo "code $&code: att $&att, xp $&xp0 -> $&xp1 V, xn $&xn0 -> $&xn1 V"
echo "droop_lsb = $&droop_lsb"
echo "xp_v = $&xp0"
echo "xn_v = $&xn0"
.endc
.end
