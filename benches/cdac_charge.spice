* Schavo cdac charge bench: each bit's capacitance a side, the dummies, and the top plates' parasitic,
* for the model (model/schavo_model.sv). Run by the linearity and agree command benches
* (scripts/model.py), which put $SIGNOFF_HEADER and $SIGNOFF_NETLIST ahead of it: the sample's
* capacitor mismatch is the header's.
* The top plates are held at VDD/2 by sources; a reference carries a 1 V small-signal step (AC, 1 kHz,
* where every driver's on-resistance is far below the capacitors' reactance), and the charge it moves
* into a top plate, Im(I) / (2 pi f), is the capacitance between that plate and the bottom plates on
* that reference. Trial codes: 0, then bit k alone (P side: bit k joins VREFP; N side: its bit k
* leaves VREFP), then all ones with the step on VREFN (the P dummy alone). Last, the step on the top
* plate's own source gives the plate's whole capacitance: the parasitic is the rest (cdac's wiring,
* topsw, and the core's input gates in precharge).
* Prints, in fF: cp0 .. cp9, cn0 .. cn9, cp_dummy, cn_dummy, cpar_p, cpar_n; and vcm_v.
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
XVCM vcm vdd 0 vcm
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
* each analysis makes a plot of its own: results are kept in variables (set), not vectors
save i(vxp) i(vxn) v(vcm) v(vdd)
op
let t = v(vdd)
set vv = "$&t"
let t = v(vcm)
echo "vcm_v = $&t"
* code 0, step on VREFP: the P side has nothing on VREFP; the N side has every bit and its dummy
alter vrefp ac = 1
ac lin 1 1k 1k
let t = abs(imag(i(vxp))) / (2 * pi * 1e3)
set ip0 = "$&t"
let t = abs(imag(i(vxn))) / (2 * pi * 1e3)
set in0 = "$&t"
set cnsum = 0
foreach k 0 1 2 3 4 5 6 7 8 9
  alter vdp$k dc = $vv
  ac lin 1 1k 1k
  let a = (abs(imag(i(vxp))) / (2 * pi * 1e3) - $ip0) * 1e15
  let b = ($in0 - abs(imag(i(vxn))) / (2 * pi * 1e3)) * 1e15
  echo "cp$k = $&a"
  echo "cn$k = $&b"
  let t = $cnsum + b
  set cnsum = "$&t"
  alter vdp$k dc = 0
end
let t = $in0 * 1e15 - $cnsum
set cndummy = "$&t"
echo "cn_dummy = $cndummy"
* all ones, step on VREFN: the P dummy alone on VREFN
foreach k 0 1 2 3 4 5 6 7 8 9
  alter vdp$k dc = $vv
end
alter vrefp ac = 0
alter vrefn ac = 1
ac lin 1 1k 1k
let t = abs(imag(i(vxp))) / (2 * pi * 1e3) * 1e15
set cpdummy = "$&t"
echo "cp_dummy = $cpdummy"
* the P side's bits are all on VREFP now: its whole array less the dummy, stepped on VREFP
alter vrefn ac = 0
alter vrefp ac = 1
ac lin 1 1k 1k
let t = abs(imag(i(vxp))) / (2 * pi * 1e3) * 1e15
set cpbits = "$&t"
alter vrefp ac = 0
* each top plate's whole capacitance, its own source stepped
alter vxp ac = 1
ac lin 1 1k 1k
let t = abs(imag(i(vxp))) / (2 * pi * 1e3) * 1e15 - $cpbits - $cpdummy
echo "cpar_p = $&t"
alter vxp ac = 0
alter vxn ac = 1
ac lin 1 1k 1k
let t = abs(imag(i(vxn))) / (2 * pi * 1e3) * 1e15 - $in0 * 1e15
echo "cpar_n = $&t"
.endc
.end
