* Schavo track bench: bottom-plate sampling of a near-Nyquist full-scale sine (cdac, topsw, vcm)
* Input 97 kHz, +/-1.2 V differential, through 1 kOhm a side; five samples 2.2 us apart.
* After each sample the DAC holds the code T nearest the input, then T + 16, and the top plates'
* difference at the two codes gives the sampled input in the DR-1 frame.
* Prints track_err_lsb (against the pins), track_src_err_lsb (against the source), track_dly_ns and
* track_res_lsb (common delay fitted, worst residual), and ron_max_ohm, the MSB input path's worst
* on-resistance over VIN 0 to 1.2 V: a DC sweep of the P input in track, 10 uA drawn from the MSB's
* bottom plate inside the DAC.
.include $ROOT/circuits/cdac.spice

VDD vdd 0 {vdd}
* reference: 1.2 V through 5 Ohm, 100 nF at the pin; its return likewise
VREF vref_s 0 {vref}
RREF vref_s vrefp 5
CREF vrefp 0 100n
RREFN vrefn 0 5
CREFN vrefn 0 100n

* input: 0.6 V +/- 0.6 V a side, in antiphase, each through 1 kOhm
VINP inp_s 0 SIN(0.6 0.6 97k)
VINN inn_s 0 SIN(0.6 -0.6 97k)
RINP inp_s inp 1k
RINN inn_s inn 1k

* control, as the SAR logic drives it (full swing, 1 ns edges); period 2.2 us
VTOP top 0 PULSE({vdd} 0 1.56u 1n 1n 0.638u 2.2u)
VTRK trk 0 PULSE({vdd} 0 1.716u 1n 1n 0.482u 2.2u)
VDP9 dp9 0 PWL(0 {vdd} 4.40u {vdd} 4.401u 0 8.80u 0 8.801u {vdd})
VDP8 dp8 0 PWL(0 {vdd} 6.60u {vdd} 6.601u 0)
VDP7 dp7 0 PWL(0 {vdd} 4.40u {vdd} 4.401u 0)
VDP6 dp6 0 PWL(0 0)
VDP5 dp5 0 PWL(0 {vdd} 2.20u {vdd} 2.201u 0 8.51u 0 8.511u {vdd} 8.80u {vdd} 8.801u 0 10.71u 0 10.711u {vdd})
VDP4 dp4 0 PWL(0 0 1.91u 0 1.911u {vdd} 2.20u {vdd} 2.201u 0 4.11u 0 4.111u {vdd} 4.40u {vdd} 4.401u 0 6.31u 0 6.311u {vdd} 8.51u {vdd} 8.511u 0 8.80u 0 8.801u {vdd} 10.71u {vdd} 10.711u 0)
VDP3 dp3 0 PWL(0 0 4.40u 0 4.401u {vdd} 6.60u {vdd} 6.601u 0)
VDP2 dp2 0 PWL(0 0 4.40u 0 4.401u {vdd} 6.60u {vdd} 6.601u 0)
VDP1 dp1 0 PWL(0 0 4.40u 0 4.401u {vdd} 6.60u {vdd} 6.601u 0)
VDP0 dp0 0 PWL(0 {vdd} 8.80u {vdd} 8.801u 0)

XDAC xp xn inp inn vrefp vrefn trk dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 vdd 0 cdac
XTSW xp xn vcm top vdd 0 topsw
XVCM vcm 0 0 vdd 0 vcm
* the comparator core's input gates (CTA pair, estimate)
CCP xp 0 100f
CCN xn 0 100f

* Ron of the MSB's input path: 10 uA out of the MSB's bottom plate, on in the DC sweep only
IRON xdac.bpp9 0 DC 0

.control
save v(xp) v(xn) v(inp) v(inn) v(xdac.bpp9)
* a 2 ns maximum step: the sampled values and the fitted delay must not follow the solver's step
tran 10n 11u 0 2n
let vdx = v(xp) - v(xn)
let vdi = v(inp) - v(inn)
let lsb = 2.4 / 1024
let f0 = 97e3
* the code held at each sample
let tcs = vector(5)
let tcs[0] = 929
let tcs[1] = 897
let tcs[2] = 271
let tcs[3] = 17
let tcs[4] = 528
let n = 0
let emax = 0
let esmax = 0
let sxy = 0
let sxx = 0
let errs = vector(5)
let slps = vector(5)
while n < 5
  let ts = 1.5605e-6 + n * 2.2e-6
  let t1 = ts + 0.34e-6
  let t2 = ts + 0.6e-6
  let vd1 = 1e9
  let vd2 = 1e9
  let vpin = 1e9
  meas tran vd1 find vdx at=$&t1
  meas tran vd2 find vdx at=$&t2
  meas tran vpin find vdi at=$&ts
  if abs(vd1) > 1e8
    quit 1
  end
  if abs(vd2) > 1e8
    quit 1
  end
  if abs(vpin) > 1e8
    quit 1
  end
  let att = (vd2 - vd1) / (16 * lsb)
  let vs = (tcs[n] - 512) * lsb - vd1 / att
  let vsrc = 1.2 * sin(2 * pi * f0 * ts)
  let slope = 1.2 * 2 * pi * f0 * cos(2 * pi * f0 * ts)
  let e = vs - vpin
  let es = vs - vsrc
  let errs[n] = es
  let slps[n] = slope
  let sxy = sxy + es * slope
  let sxx = sxx + slope * slope
  if abs(e) > emax
    let emax = abs(e)
  end
  if abs(es) > esmax
    let esmax = abs(es)
  end
  echo "sample $&n: vsrc $&vsrc vpin $&vpin vs $&vs att $&att"
  let n = n + 1
end
* common delay d (the input path's time constant): es ~ -slope * d
let dly = -sxy / sxx
let res = errs + slps * dly
let rmax = vecmax(abs(res))
let track_err_lsb = emax / lsb
let track_src_err_lsb = esmax / lsb
let track_dly_ns = dly * 1e9
let track_res_lsb = rmax / lsb
echo "track_err_lsb = $&track_err_lsb"
echo "track_src_err_lsb = $&track_src_err_lsb"
echo "track_dly_ns = $&track_dly_ns"
echo "track_res_lsb = $&track_res_lsb"
echo "track_att = $&att"
* Ron: the sources at their values at 0 s hold TOP and TRK high (track); the P input swept 0 .. 1.2 V
alter iron dc = 10u
dc vinp 0 1.2 0.02
let ron = (v(inp) - v(xdac.bpp9)) / 10u
let ron_max_ohm = vecmax(ron)
echo "ron_max_ohm = $&ron_max_ohm"
.endc
.end
