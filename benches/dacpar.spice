* Schavo dacpar bench: each top plate's parasitic capacitance on the DAC alone (cdac, no switch, no core)
* Top plates held at VDD/2 by sources, drivers in conversion (TRK low), code 0. A 1 V AC step at 1 kHz on
* a top plate's own source gives its whole capacitance; the step on VREFP, VREFN and the inputs together
* moves every bottom plate and gives the capacitors' sum; the parasitic is the rest.
* Prints, in fF: cpar_p_ff, cpar_n_ff, cbits_p_ff, cbits_n_ff; and cpar_match_pct, their difference
* over their mean.
.include $ROOT/circuits/cdac.spice

VDD vdd 0 {vdd}
VREFP vrefp 0 DC {vref} AC 0
VREFN vrefn 0 DC 0 AC 0
VINP vinp 0 DC 0.6 AC 0
VINN vinn 0 DC 0.6 AC 0
VXP xp 0 DC {vdd/2} AC 0
VXN xn 0 DC {vdd/2} AC 0
VTRK trk 0 0
VDP dp 0 0
XDAC xp xn vinp vinn vrefp vrefn trk dp dp dp dp dp dp dp dp dp dp vdd 0 cdac

.control
save i(vxp) i(vxn)
* ac1: the P top plate's whole capacitance
alter vxp ac = 1
ac lin 1 1k 1k
alter vxp ac = 0
* ac2: the N top plate's
alter vxn ac = 1
ac lin 1 1k 1k
alter vxn ac = 0
* ac3: every bottom plate stepped
alter vrefp ac = 1
alter vrefn ac = 1
alter vinp ac = 1
alter vinn ac = 1
ac lin 1 1k 1k
* the three plots by name: a missing one voids the run
let w = 2 * pi * 1e3 * 1e-15
let ctp = abs(imag(ac1.vxp#branch)) / w
let ctn = abs(imag(ac2.vxn#branch)) / w
let cbp = abs(imag(ac3.vxp#branch)) / w
let cbn = abs(imag(ac3.vxn#branch)) / w
let cpp = ctp - cbp
let cpn = ctn - cbn
let cpm = 200 * abs(cpp - cpn) / (cpp + cpn)
echo "cbits_p_ff = $&cbp"
echo "cbits_n_ff = $&cbn"
echo "cpar_p_ff = $&cpp"
echo "cpar_n_ff = $&cpn"
echo "cpar_match_pct = $&cpm"
.endc
.end
