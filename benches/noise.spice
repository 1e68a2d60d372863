* Schavo noise bench: an ESTIMATE of the comparator's decision noise, rms, differential, referred to
* the core's input (vn_in_uv), from .noise on the CTA frozen at points of its transfer. ngspice has no
* periodic noise analysis and its devices are silent in transient, so the clocked circuit's noise is
* estimated, not simulated.
*
* Where. Two transients of the core at Vind = +1 mV and -1 mV give the evaluation window T (KICK
* rising to LFIRE rising, both at VDD/2, LFIRE being the latch's trip) and the CTA's gain at the trip,
* as the decision bench measures it. The two runs' mean OP, ON, TAIL and top-plate voltages are taken
* at 10 points of the window, spaced as (k + 0.5)^2 because the current peaks just after the kick,
* and at the trip. The core is cta_cmp as signoff supplies it (the extracted cell once it has a
* layout key); its top plates are DAC-sized capacitors, so the kick moves them as in the converter.
*
* Frozen points. A second CTA, the schematic `cta` of circuits/cta.spice (cta is not a library cell),
* is held by noiseless sources at each point's voltages: outputs, tail and gates, kick on, precharge
* and reset off. Its pair then carries the transfer's current at that instant, and .noise gives the
* differential output current noise S(f) into the held outputs (two CCVS of 1 Ohm: v(np,nn) is in A).
* Holding the tail is harmless, since differential noise does not move it.
*
* Integration. The outputs integrate this current on their capacitance C over T, so the differential
* output charge has the variance int_0^T S(t)/2 dt, where S(t)/2 = T * int S_t(f) sinc^2(pi f T) df
* (a window integrator, noise bandwidth 1/(2T), flicker included). Above 2/T the sinc^2 is replaced by
* its mean, 1/(2 (pi f T)^2), because 20 points a decade cannot follow its lobes. Flicker below the
* 1 kHz start adds under 0.2% a decade. C is the pair's current over the outputs' common-mode slew
* at the last point before the trip; at the trip itself the firing latch already pulls on the outputs.
* vn_in = sqrt(var/C^2 + 2kT/C) / gain_trip, where 2kT/C is the outputs' precharge noise, left when
* the precharge pfets open.
*
* Bias of the estimate. The long-channel pair is not quasi-static in the first nanoseconds after the
* kick: the frozen currents move more charge (q_quad_fc) than the transient does (q_tran_fc), so
* vn_in_uv leans high. vn_trip_uv, the noise of the trip point alone over the same window, leans
* low, because the current at the trip is the least of the window. Left out: the latch's own noise
* (divided by the gain), the top plates' sampled kT/C (the DAC's, 0.03 mV) and the noise after the trip.
*
* Poly resistors. None lies in the CTA's signal path: the core's res_high_po timers only set the
* trip instant. A separate res_high_po (0p35, l = 600, as the extracted timer) must give 4kTR in
* .noise (rpoly_noise_ratio within 0.9 to 1.1), or the run fails.
*
* The deck runs as a bench of signoff/schavo.toml, and also after $SIGNOFF_HEADER and
* $SIGNOFF_NETLIST in a command bench with $ROOT replaced: it takes vdd from {vdd}, the temperature
* from the header and the kit's models from signoff, and uses no kit standard cell.
* KLU breaks .noise, so the sparse solver is set here; a point whose noise did not run fails the run.
.option sparse
* gear, as the core's other benches
.option method=gear
.include $ROOT/circuits/cta_cmp.spice

* CORE IN TRANSIENT
VDD vdd 0 {vdd}
VCLK clk_s 0 PULSE(0 {vdd} 5n 1n 1n 155.25n 312.5n)
RCLK clk_s clk 50
* EN rises while CLK is high, as the logic drives it
VEN en_s 0 PWL(0 0 40n 0 41n {vdd})
REN en_s en 50
VCM vcm 0 {vdd/2}
VIND vind 0 1m
EIP inp_s vcm vind 0 0.5
EIN inn_s vcm vind 0 -0.5
* top plates: a DAC side each (1024 units and 0.3 pF of wire), floating through the cycle
* (1 GOhm sets their level: ~10 ms), so the kick's charge moves them as in the converter
RIP inp_s inp 1G
RIN inn_s inn 1G
XCP inp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1024 mult=1024
XCN inn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1024 mult=1024
Cwp inp 0 0.3p
Cwn inn 0 0.3p
XDUT inp inn clk en out outb vdd 0 cta_cmp
* outputs: a logic gate's input and wire
CLA out 0 10f
CLB outb 0 10f

* CTA AT A FROZEN POINT
VBD bd 0 0 ac 1
VBG bg 0 {vdd/2}
EBP bip bg bd 0 0.5
EBN bin bg bd 0 -0.5
VHP bop 0 {vdd}
VHN bon 0 {vdd}
VHT btail 0 0
VBC bclk 0 0
VBR brst 0 0
VBK bkick 0 {vdd}
XB bip bin bop bon bclk brst bkick btail vdd 0 cta
HP np 0 VHP 1
HN nn 0 VHN 1
* the circuit's temperature, for 4kT
BTEMP tdeg 0 V = temper

* POLY RESISTOR CHECK
IRC 0 rc 0 ac 1
XRC rc 0 0 sky130_fd_pr__res_high_po_0p35 l=600

.control
let npt = 10
let tt = 0*vector(npt + 1)
let dt = 0*vector(npt + 1)
let top = 0*vector(npt + 1)
let ton = 0*vector(npt + 1)
let ttl = 0*vector(npt + 1)
let tgt = 0*vector(npt + 1)
let ik = 0*vector(npt + 1)
let wk = 0*vector(npt + 1)
let nk = 0*vector(npt + 1)
let sk = 0*vector(npt + 1)
let tempc = -300
let rs = 0
let rg = 1

* TRANSIENTS AT +1 AND -1 MV
* A 0.5 ns step moves the trip's voltages by under 1 mV from a 0.05 ns one, at a fifth of the time.
save vdd inp inn xdut.kick xdut.lfire xdut.op xdut.on xdut.tail
alter VIND dc = 1m
tran 0.5n 290n
alter VIND dc = -1m
tran 0.5n 290n

* WINDOW, GAIN AND SAMPLE POINTS
setplot tran1
meas tran vsup find v(vdd) at=2n
let vh = vsup/2
let tk = -1
let tf = -1
meas tran tk when v(xdut.kick)=vh rise=1
meas tran tf when v(xdut.lfire)=vh rise=1
let vod = v(xdut.op) - v(xdut.on)
let ocm = (v(xdut.op) + v(xdut.on))/2
let vgc = (v(inp) + v(inn))/2
meas tran od find vod at=tf
meas tran cmt find ocm at=tf
meas tran cmx max ocm from=tk to=tf
setplot tran2
let tk = -1
let tf = -1
meas tran tk when v(xdut.kick)=tran1.vh rise=1
meas tran tf when v(xdut.lfire)=tran1.vh rise=1
let vod = v(xdut.op) - v(xdut.on)
let ocm = (v(xdut.op) + v(xdut.on))/2
let vgc = (v(inp) + v(inn))/2
meas tran od find vod at=tf
meas tran cmt find ocm at=tf
meas tran cmx max ocm from=tk to=tf
setplot const
if tran1.tk < 0 | tran1.tf < tran1.tk | tran2.tk < 0 | tran2.tf < tran2.tk
  echo "FAIL: no kick or no latch trip in a transient"
  quit 1
end
let gain = (tran1.od - tran2.od)/2m
if gain < 1
  echo "FAIL: the CTA's gain at the trip is below 1 ($&gain)"
  quit 1
end
let tkick = (tran1.tk + tran2.tk)/2
let teval = (tran1.tf - tran1.tk + tran2.tf - tran2.tk)/2
let swing = (tran1.cmx + tran2.cmx - tran1.cmt - tran2.cmt)/2
let k = 0
while k le npt
  if k < npt
    let tt[k] = tkick + teval*((k + 0.5)/npt)^2
    let dt[k] = teval*((k + 1)/npt)^2 - teval*(k/npt)^2
  else
    let tt[k] = tkick + teval
  end
  let tx = tt[k]
  setplot tran1
  meas tran a1 find v(xdut.op) at=const.tx
  meas tran a2 find v(xdut.on) at=const.tx
  meas tran a3 find v(xdut.tail) at=const.tx
  meas tran a6 find vgc at=const.tx
  meas tran a4 find ocm at=const.tx-0.5n
  meas tran a5 find ocm at=const.tx+0.5n
  setplot tran2
  meas tran a1 find v(xdut.op) at=const.tx
  meas tran a2 find v(xdut.on) at=const.tx
  meas tran a3 find v(xdut.tail) at=const.tx
  meas tran a6 find vgc at=const.tx
  meas tran a4 find ocm at=const.tx-0.5n
  meas tran a5 find ocm at=const.tx+0.5n
  setplot const
  let top[k] = (tran1.a1 + tran2.a1)/2
  let ton[k] = (tran1.a2 + tran2.a2)/2
  let ttl[k] = (tran1.a3 + tran2.a3)/2
  let tgt[k] = (tran1.a6 + tran2.a6)/2
  if k = npt - 1
    let slew = (tran1.a5 + tran2.a5 - tran1.a4 - tran2.a4)/2/1n
  end
  let k = k + 1
end

* NOISE AT EACH FROZEN POINT
* The transients' save list would leave .noise with no data: clear it first.
delete all
let k = 0
while k le npt
  let x1 = top[k]
  let x2 = ton[k]
  let x3 = ttl[k]
  let x4 = tgt[k]
  alter VBG dc = x4
  alter VHP dc = x1
  alter VHN dc = x2
  alter VHT dc = x3
  op
  let const.ik[k] = -i(vhp) - i(vhn)
  let const.tempc = v(tdeg)
  noise v(np,nn) vbd dec 20 1e3 1e10
  setplot previous
  let x = pi*frequency*const.teval
  let w = (sin(x)/x)^2*(x lt 2*pi) + 0.5/x^2*(x ge 2*pi)
  let wi = integ(onoise_spectrum^2*w)
  let wn = integ(w)
  let const.wk[k] = wi[length(wi) - 1]
  let const.nk[k] = wn[length(wn) - 1]
  * the white level, at 1 MHz
  let const.sk[k] = onoise_spectrum[60]
  setplot const
  let k = k + 1
end

* a noise run that did not run (KLU, a failed operating point) leaves its point at 0
if vecmin(wk) <= 0 | vecmin(nk) <= 0 | vecmin(ik) <= 0
  echo "FAIL: a frozen point has no noise, bandwidth or current"
  quit 1
end

* the weighting's own known answer: its integral is the window's noise bandwidth, 1/(2T)
let nbw = nk[npt]
if abs(2*teval*nbw - 1) > 0.02
  echo "FAIL: the window weighting integrates to $&nbw Hz, not 1/(2T)"
  quit 1
end

* POLY RESISTOR: 4kTR
noise v(rc) irc dec 1 1e3 1e4
setplot previous
let const.rs = onoise_spectrum[0]^2
let const.rg = onoise_spectrum[0]/inoise_spectrum[0]
setplot const
let kt = 1.380649e-23*(tempc + 273.15)
let rpoly_noise_ratio = rs/(4*kt*rg)
let rpoly_kohm = 1e-3*rg

* FIGURES
let c = ik[npt - 1]/(-2*slew)
let qvar = teval*mean(wk*dt)*length(dt)
let vout2 = qvar/c^2
let vtrip2 = teval*teval*wk[npt]/c^2
let vreset2 = 2*kt/c
let vn_in_uv = 1e6*sqrt(vout2 + vreset2)/gain
let vn_in_lsb = vn_in_uv/2343.75
let vn_trip_uv = 1e6*sqrt(vtrip2 + vreset2)/gain
let vn_reset_uv = 1e6*sqrt(vreset2)/gain
let vn_out_uv = 1e6*sqrt(vout2)
let t_eval_ns = 1e9*teval
let nbw_mhz = 1e-6*nbw
let in_trip_pa = 1e12*sk[npt]
let i_trip_ua = 1e6*ik[npt]
let c_out_ff = 1e15*c
let q_quad_fc = 1e15*mean(ik*dt)*length(dt)
let q_tran_fc = 1e15*2*c*swing
* 1 when the trip point's noise is white over the window
let white_ratio = wk[npt]/(sk[npt]^2*nk[npt])
if rpoly_noise_ratio < 0.9 | rpoly_noise_ratio > 1.1
  echo "FAIL: a res_high_po gives $&rpoly_noise_ratio of 4kTR in .noise"
  quit 1
end
echo "vn_in_uv = $&vn_in_uv"
echo "vn_in_lsb = $&vn_in_lsb"
echo "vn_trip_uv = $&vn_trip_uv"
echo "vn_reset_uv = $&vn_reset_uv"
echo "vn_out_uv = $&vn_out_uv"
echo "gain_trip = $&gain"
echo "t_eval_ns = $&t_eval_ns"
echo "nbw_mhz = $&nbw_mhz"
echo "in_trip_pa = $&in_trip_pa"
echo "i_trip_ua = $&i_trip_ua"
echo "c_out_ff = $&c_out_ff"
echo "q_quad_fc = $&q_quad_fc"
echo "q_tran_fc = $&q_tran_fc"
echo "white_ratio = $&white_ratio"
echo "rpoly_kohm = $&rpoly_kohm"
echo "rpoly_noise_ratio = $&rpoly_noise_ratio"
.endc
.end
