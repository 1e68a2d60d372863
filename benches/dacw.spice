* Schavo dacw bench: each DAC bit's capacitance a side, and the settling after the MSB's edge
* The top plates carry the comparator core (cta_cmp) in its precharge state.
* Part 1 (0 to 1.6 us, ideal reference): the held MSB's charge sets the scale, then bits 9..0 step
* up 100 ns apart on floating top plates, each weighed by the P top plate's step over its bottom
* plate's step; the dummy is weighed against bit 0.
* Prints c9_ff .. c0_ff, cdummy_ff, ctot_pf and c9_over_c0.
* Part 2 (1.6 to 4.5 us, the bench's reference): Vind = +0.2 V sampled, trial 512, then 256 at 3.9 us.
* Prints settle_ns, DP9's edge until the top plates stay within 1/4 LSB (input-referred), and
* dr1_ratio = vd(512) / vd(256), 0.25 in the DR-1 frame.
.include $ROOT/circuits/cdac.spice
.include $ROOT/circuits/cta_cmp.spice

VDD vdd 0 {vdd}
VREF vref_s 0 {vref}
RREF vref_s vrefp 5
CREF vrefp 0 100n
RREFN vrefn 0 5
CREFN vrefn 0 100n
* bench switches (ideal, bench only): closed while their control is high
.model swb sw vt=0.5 vh=0.1 ron=1m roff=1e12
VPH1 ph1 0 PWL(0 1 1.6u 1 1.601u 0)
VHLD hld 0 PWL(0 1 0.35u 1 0.351u 0 1.6u 0 1.601u 1 3.2u 1 3.201u 0)
SREF vref_s vrefp ph1 0 swb
SREFN vrefn 0 ph1 0 swb

* input: part 1 holds VINP at 0 V, then at VREFP from 1.36 us; part 2 takes 0.7 / 0.5 V from 1.6 us.
BINP inp_s 0 V = time < 1.6u ? v(vrefp) * min(max((time - 1.36u) / 20n, 0), 1) : 0.7
VINN inn_s 0 0.5
RINP inp_s inp 1k
RINN inn_s inn 1k

* top plates: held (P at 0.3 V, N at 1.5 V in part 1; both at 0.9 V in part 2) except 0.35 .. 1.6 us
* (the weighing) and after 3.2 us (part 2's sampling instant); topsw open,
* VCM from its divider
BXP vxb 0 V = time < 1.58u ? 0.3 : 0.9
BXN vxn 0 V = time < 1.58u ? 1.5 : 0.9
* ammeter of the P hold
VXP vxp vxb 0
SXP vxp xp hld 0 swb
SXN vxn xn hld 0 swb
VTOP top 0 0
XTSW xp xn vcm top vdd 0 topsw
* VCM converting: PD and WAKE low
XVCM vcm 0 0 vdd 0 vcm
* the comparator core on the top plates, XN to its first input as in the macro, so that its own input
* capacitance loads them. CLK and EN held high, as while the DAC settles after each trial's rising
* edge: outputs precharged, and the pair's floating tail above the gates' cutoff (in use CLK's rise
* kicks it there, and its reset comes ~95 ns later; here it sits at its DC point, ~1.16 V at tt)
VCKC clkc 0 {vdd}
VENC enc 0 {vdd}
XCMP xn xp clkc enc cmp cmpb vdd 0 cta_cmp

* control (full swing, 1 ns edges). Part 1: TRK falls at 100 ns; DP9 rises at 200 ns (held) and falls
* at 300 ns; DP9..DP0 rise at 400, 500 .. 1300 ns (floating); DP0 falls at 1350 ns; TRK rises at 1400 ns.
* Part 2: DP8..DP1 fall at 1.7 us (TRK high: no effect); TRK falls at 3.356 us (trial 512); DP9 falls
* and DP8 rises at 3.9 us (trial 256).
VTRK trk 0 PWL(0 {vdd} 100n {vdd} 101n 0 1400n 0 1401n {vdd} 3.356u {vdd} 3.357u 0)
VDP9 dp9 0 PWL(0 0 200n 0 201n {vdd} 300n {vdd} 301n 0 400n 0 401n {vdd} 3.9u {vdd} 3.901u 0)
VDP8 dp8 0 PWL(0 0 500n 0 501n {vdd} 1.7u {vdd} 1.701u 0 3.9u 0 3.901u {vdd})
VDP7 dp7 0 PWL(0 0 600n 0 601n {vdd} 1.7u {vdd} 1.701u 0)
VDP6 dp6 0 PWL(0 0 700n 0 701n {vdd} 1.7u {vdd} 1.701u 0)
VDP5 dp5 0 PWL(0 0 800n 0 801n {vdd} 1.7u {vdd} 1.701u 0)
VDP4 dp4 0 PWL(0 0 900n 0 901n {vdd} 1.7u {vdd} 1.701u 0)
VDP3 dp3 0 PWL(0 0 1000n 0 1001n {vdd} 1.7u {vdd} 1.701u 0)
VDP2 dp2 0 PWL(0 0 1100n 0 1101n {vdd} 1.7u {vdd} 1.701u 0)
VDP1 dp1 0 PWL(0 0 1200n 0 1201n {vdd} 1.7u {vdd} 1.701u 0)
VDP0 dp0 0 PWL(0 0 1300n 0 1301n {vdd} 1350n {vdd} 1351n 0)

XDAC xp xn inp inn vrefp vrefn trk dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 vdd 0 cdac

.control
save vxp#branch v(xp) v(xn) v(xdac.bpp9) v(xdac.bpp8) v(xdac.bpp7) v(xdac.bpp6) v(xdac.bpp5)
+ v(xdac.bpp4) v(xdac.bpp3) v(xdac.bpp2) v(xdac.bpp1) v(xdac.bpp0) v(xdac.bppd)
tran 1n 4.5u
let lsb = 2.4 / 1024
* part 1: VXP's branch current flows from the P top plate into the hold source (+ to -)
* the held MSB: charge into the P top plate over its step
let h0 = 1e9
let h1 = 1e9
let dqh = 1e9
meas tran h0 find v(xdac.bpp9) at=195n
meas tran h1 find v(xdac.bpp9) at=290n
meas tran dqh integ vxp#branch from=195n to=290n
if abs(h0) + abs(h1) + abs(dqh) > 1e8
  quit 1
end
let c9h = dqh / (h1 - h0)
* floating: each bit's top-plate step over its bottom plate's step, relative to the MSB's
let rb = vector(11)
let k = 0
while k < 10
  let t0 = (1300 - k * 100 - 5) * 1e-9
  let t1 = t0 + 45e-9
  let va = 1e9
  let vb = 1e9
  let xa = 1e9
  let xb = 1e9
  meas tran va find v(xdac.bpp$&k) at=$&t0
  meas tran vb find v(xdac.bpp$&k) at=$&t1
  meas tran xa find v(xp) at=$&t0
  meas tran xb find v(xp) at=$&t1
  if abs(va) + abs(vb) + abs(xa) + abs(xb) > 1e8
    quit 1
  end
  let rb[k] = (xb - xa) / (vb - va)
  let k = k + 1
end
* the dummy against bit 0: dx0 = C0 dV0a / Cs, dxt = (C0 dV0b + Cd dVd) / Cs
let xa = 1e9
let xb = 1e9
let xc = 1e9
let ba = 1e9
let bb = 1e9
let bc = 1e9
let da = 1e9
let dc = 1e9
meas tran xa find v(xp) at=1.345u
meas tran xb find v(xp) at=1.39u
meas tran xc find v(xp) at=1.58u
meas tran ba find v(xdac.bpp0) at=1.345u
meas tran bb find v(xdac.bpp0) at=1.39u
meas tran bc find v(xdac.bpp0) at=1.58u
meas tran da find v(xdac.bppd) at=1.39u
meas tran dc find v(xdac.bppd) at=1.58u
if abs(xa) + abs(xb) + abs(xc) + abs(ba) + abs(bb) + abs(bc) + abs(da) + abs(dc) > 1e8
  quit 1
end
let rb[10] = rb[0] * ((xc - xb) * (bb - ba) / (xb - xa) - (bc - bb)) / (dc - da)
let cb = rb * (c9h / rb[9]) * 1e15
let c9_ff = cb[9]
let c8_ff = cb[8]
let c7_ff = cb[7]
let c6_ff = cb[6]
let c5_ff = cb[5]
let c4_ff = cb[4]
let c3_ff = cb[3]
let c2_ff = cb[2]
let c1_ff = cb[1]
let c0_ff = cb[0]
let cdummy_ff = cb[10]
let ctot_pf = mean(cb) * 11 * 1e-3
let c9_over_c0 = c9_ff / c0_ff
echo "c9_ff = $&c9_ff"
echo "c8_ff = $&c8_ff"
echo "c7_ff = $&c7_ff"
echo "c6_ff = $&c6_ff"
echo "c5_ff = $&c5_ff"
echo "c4_ff = $&c4_ff"
echo "c3_ff = $&c3_ff"
echo "c2_ff = $&c2_ff"
echo "c1_ff = $&c1_ff"
echo "c0_ff = $&c0_ff"
echo "cdummy_ff = $&cdummy_ff"
echo "ctot_pf = $&ctot_pf"
echo "c9_over_c0 = $&c9_over_c0"
* part 2
let vdx = v(xp) - v(xn)
let v512 = 1e9
let v256 = 1e9
meas tran v512 find vdx at=3.88u
meas tran v256 find vdx at=4.5u
if abs(v512) > 1e8
  quit 1
end
if abs(v256) > 1e8
  quit 1
end
let dr1_ratio = v512 / v256
* input-referred 1/4 LSB, scaled by the attenuation: 256 LSB of trial step moved vd by (v256 - v512)
let att = (v512 - v256) / (256 * lsb)
let thr = 0.25 * lsb * att
let verr = abs(vdx - v256)
let tlast = 1e9
meas tran tlast when verr=$&thr cross=LAST from=3.9u to=4.5u
if abs(tlast) > 1e8
  quit 1
end
let settle_ns = (tlast - 3.9005e-6) * 1e9
echo "settle_ns = $&settle_ns"
echo "dr1_ratio = $&dr1_ratio"
echo "dacw_att = $&att"
.endc
.end
