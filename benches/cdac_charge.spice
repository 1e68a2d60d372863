* Schavo cdac charge bench: each bit's capacitance a side, the dummies and the top-plate parasitic
* Top plates held at VDD/2; a 1 V AC step at 1 kHz on a reference moves the charge Im(I) / (2 pi f)
* into each top plate. Trial codes: 0, each bit alone, all ones with the step on VREFN; last, the
* step on a top plate's own source gives its whole capacitance, the parasitic being the rest.
* Prints, in fF: cp0 .. cp9, cn0 .. cn9, cp_dummy, cn_dummy, cpar_p, cpar_n; and vcm_v.
* Run by scripts/model.py after $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the sample's mismatch).
.include $ROOT/circuits/cdac.spice
.include $ROOT/circuits/topsw.spice
.include $ROOT/circuits/vcm.spice
.include $ROOT/circuits/cta_cmp.spice

VDD vdd 0 {vdd}
VREFP vrefp 0 DC {vref} AC 0
VREFN vrefn 0 DC 0 AC 0
VINP vinp 0 0.6
VINN vinn 0 0.6
VXP xp 0 DC {vdd/2} AC 0
VXN xn 0 DC {vdd/2} AC 0
VTRK trk 0 0
VTOP top 0 0
XTSW xp xn vcm top vdd 0 topsw
XVCM vcm 0 0 vdd 0 vcm
* the core in precharge (CLK high, EN low), as during a bit cycle's DAC settling
VCLK clk 0 {vdd}
VEN en 0 0
XCORE xn xp clk en out outb vdd 0 cta_cmp
VDP9 dp9 0 0
VDP8 dp8 0 0
VDP7 dp7 0 0
VDP6 dp6 0 0
VDP5 dp5 0 0
VDP4 dp4 0 0
VDP3 dp3 0 0
VDP2 dp2 0 0
VDP1 dp1 0 0
VDP0 dp0 0 0
XDAC xp xn vinp vinn vrefp vrefn trk dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 vdd 0 cdac

.control
* each analysis makes a plot of its own (op1, then ac1 .. ac15 in order): the figures are formed from
* the plots' vectors by name, at full precision
save i(vxp) i(vxn) v(vcm) v(vdd)
op
let t = v(vdd)
set vv = "$&t"
let t = v(vcm)
echo "vcm_v = $&t"
* ac1: code 0, step on VREFP: the P side has nothing on VREFP; the N side has every bit and its dummy
alter vrefp ac = 1
ac lin 1 1k 1k
if $curplot ne ac1
  echo "FAIL: the first AC analysis is $curplot, not ac1"
  quit 1
end
* ac2 .. ac11: bit k alone (P side: bit k joins VREFP; N side: bit k leaves it)
foreach k 0 1 2 3 4 5 6 7 8 9
  alter vdp$k dc = $vv
  ac lin 1 1k 1k
  let a = (abs(imag(vxp#branch)) - abs(imag(ac1.vxp#branch))) / (2 * pi * 1e3 * 1e-15)
  let b = (abs(imag(ac1.vxn#branch)) - abs(imag(vxn#branch))) / (2 * pi * 1e3 * 1e-15)
  echo "cp$k = $&a"
  echo "cn$k = $&b"
  alter vdp$k dc = 0
end
if $curplot ne ac11
  echo "FAIL: the last bit's AC analysis is $curplot, not ac11"
  quit 1
end
* the N dummy: code 0's N side less its ten bits, sum(in_k) - 9 in_0 with in_k of ac(k + 2)
let t = (abs(imag(ac2.vxn#branch)) + abs(imag(ac3.vxn#branch)) + abs(imag(ac4.vxn#branch))
+ + abs(imag(ac5.vxn#branch)) + abs(imag(ac6.vxn#branch)) + abs(imag(ac7.vxn#branch))
+ + abs(imag(ac8.vxn#branch)) + abs(imag(ac9.vxn#branch)) + abs(imag(ac10.vxn#branch))
+ + abs(imag(ac11.vxn#branch)) - 9 * abs(imag(ac1.vxn#branch))) / (2 * pi * 1e3 * 1e-15)
echo "cn_dummy = $&t"
* ac12: all ones, step on VREFN: the P dummy alone on VREFN
foreach k 0 1 2 3 4 5 6 7 8 9
  alter vdp$k dc = $vv
end
alter vrefp ac = 0
alter vrefn ac = 1
ac lin 1 1k 1k
let t = abs(imag(vxp#branch)) / (2 * pi * 1e3 * 1e-15)
echo "cp_dummy = $&t"
* ac13: all ones, step on VREFP: the P side's ten bits
alter vrefn ac = 0
alter vrefp ac = 1
ac lin 1 1k 1k
alter vrefp ac = 0
* ac14, ac15: each top plate's whole capacitance, its own source stepped; the parasitic is the rest
alter vxp ac = 1
ac lin 1 1k 1k
let t = (abs(imag(vxp#branch)) - abs(imag(ac13.vxp#branch)) - abs(imag(ac12.vxp#branch))) / (2 * pi * 1e3 * 1e-15)
echo "cpar_p = $&t"
alter vxp ac = 0
alter vxn ac = 1
ac lin 1 1k 1k
if $curplot ne ac15
  echo "FAIL: the last AC analysis is $curplot, not ac15"
  quit 1
end
let t = (abs(imag(vxn#branch)) - abs(imag(ac1.vxn#branch))) / (2 * pi * 1e3 * 1e-15)
echo "cpar_n = $&t"
.endc
.end
