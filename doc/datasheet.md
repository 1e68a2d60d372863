# Schavo datasheet

## Theory of operation

Schavo is a charge-redistribution SAR converter with bottom-plate sampling on two binary capacitor
arrays, one for each input. A conversion takes 16 cycles of the 3.2 MHz clock. Five cycles track the
input, one samples it and loads the first trial code, and ten decide one bit each, MSB first. The
comparator is a charge-transfer preamplifier (CTA) ahead of a PMOS-input StrongARM latch. The CTA
settles its own bias every cycle, so the comparator needs no bias current, no reference and no
start-up. The figures below are either estimates from the device sizes, marked as such, or results
that name the bench or document behind them.

### Sampling and the DAC

While TRK and TOP are high, each bottom plate follows its input through a transmission gate, and the
top plates sit on VCM and on each other through `topsw`. The sampling instant is the opening of the
top-plate switches at the rising edge of cycle 3. The input TGs open half a cycle later, so their
signal-dependent charge injection lands on a node that no longer decides the sampled charge.

Each array holds 1024 units of `cap_mim_m3_1` at 2 x 2 um, the smallest legal MIM (about 9.3 fF
typical and 11.2 fF at cap high, so Ct is 9.5 to 11.5 pF a side, estimates from the kit's model that
`dacw` measures at each corner). Bit k is a single instance with `m = mult = 2^k`, so each bank
takes one mismatch draw with the sigma of its own area. The kit's MIM model carries no plate
parasitic to substrate, so the top- and bottom-plate parasitics are estimated as wire loads in
`circuits/cdac.spice`.

After sampling, bit k of the P side goes to VREFP when DPk is 1 and to VREFN otherwise. The N side
takes NOT DPk through a local inverter. For a trial code T the top plates then sit at

    vxp - vxn = ((T - 512) LSB - Vind) Ct / (Ct + Cp),   LSB = 2.4 V / 1024

which is the sign frame DR-1. A bit is kept when the input is above the trial threshold, that is
when vxp < vxn. XN therefore drives the core's INP and XP its INN, and the core's OUT = 1 means
"keep the bit". One dummy unit a side tracks the input with the rest and then goes to VREFN on the P
side and to VREFP on the N side. The two sides' references then add up to 1024 units, and the
threshold of code C is exactly (C - 512) LSB with no half-LSB shift. The switching is conventional,
and the first trial is 0x200.

### Bottom-plate driver

Every bit has one driver (`bpdrv`) with three switches: the input TG, a VREFP switch and a VREFN
switch. The TG uses low-Vt devices because with standard ones Vthn + |Vthp| exceeds 1.62 V when
cold, which leaves a dead band near mid-rail. The VREFP switch is a low-Vt pfet because its Vsg is
only VREFP = 1.2 V. The VREFN switch is an nfet driven to VDD. All sizes scale with the bit's weight
k, so every bottom plate sees the same RC, and the input path tracks all of them with one time
constant. The track TG stays below 400 Ohm over VIN 0 to 1.3 V at ss, 1.62 V, -40 C, against the 500
Ohm of DR-3, which makes a bit's own RC about 2.3 ns, small beside the 1 kOhm source (schematic
sizing, noted beside the devices in `circuits/bpdrv.spice`; the row `input_tg_ron` judges it).

Break-before-make is made by gate order and skew rather than by sensing. The gate nets are gtp = NOT
TRK, gtn = NOT gtp, gp = NAND(gtp, DP) for the VREFP pfet and gn = NOR(TRK, gtn, DP) for the VREFN
nfet.

- VREFN can only turn on after gtn is low, so the TG's nfet is off first by construction. At TRK's
  rise VREFN turns off directly from TRK, before gtp falls through its large load.
- VREFP turns on through two series nfets at L = 0.5 um, several times slower than gtn's fall, so the
  TG's nfet is off first. At TRK's rise gtp falls slowly, and a low-Vt pull-up turns VREFP off from
  gtp = VDD - 0.5 V, before the TG's pfet conducts (below about 0.7 V) and before the weak, late
  gtn inverter turns the TG's nfet on.
- Between VREFP and VREFN, each switch turns off through a parallel device driven by DP directly and
  turns on through a series stack, so the switch turning off always leads.

At a bit cycle one bit's bottom plate falls while the next one's rises on the same top plate (DR-9).
We time VREFP-on and VREFN-on alike from their DP edges, and size the VREFN nfet to the VREFP pfet's
large-signal drive rather than to its own on-resistance. A falling plate then cannot run ahead of a
rising one, and the top plate dips by tens of mV instead of 0.2 V. The failures that set these sizes
are in `doc/failures.md`.

### Top-plate switches and VCM

`topsw` holds three identical low-Vt TGs, from XP to VCM, from XN to VCM and from XP to XN. VCM sits
near mid-rail, where a standard-Vt TG has its dead band. The switches need little conductance but
very little leakage, because the floating top plates swing up to 0.6 V about VCM for 3.4 us of
conversion and must hold their charge to well under 1/4 LSB (5.7 fC on 9.5 pF). That allows a few nA
at ff, 105 C. Devices of 4 and 8 um at L = 0.5 um give about 3 kOhm at ss, 1.62 V, -40 C (schematic,
noted in `circuits/topsw.spice`). The XP-XN switch then settles the differential top plate with a
time constant of about 15 ns on Ct/2 (estimate). The aperture delay this sets is constant and linear
in the input. The XP and XN paths are mirror images, so the injection when TOP falls is common mode.

VCM comes from a passive divider of two equal `res_high_po` strings, about 0.7 MOhm a half, which
draws about 1.3 uA at 1.8 V (estimates from the sizes, as are the time constants below). Equal
halves of equal segments hold VDD/2 at every corner and temperature. We use `res_high_po` rather
than `res_xhigh_po` for its temperature coefficient. Four 10 x 10 um nfet gates in inversion (about
3.3 pF) decouple the node. With the 0.35 MOhm source that is a 1.2 us time constant, and about 8 us
while TOP holds both top plates on VCM. In steady conversion the top plates return to VCM's charge
every track phase, so VCM moves little. After a large common-mode upset it takes several conversions
to recover, which is why the co-simulated logic's operating point is the reset state with TOP = 1.
The divider has no loop and needs no start-up.

### Charge-transfer preamplifier

The CTA is an NMOS pair whose gates are the floating top plates, whose drains sit on output
capacitors and whose sources share a tail node. A tail capacitor and a kick capacitor hang on the
tail, and a CMOS inverter from VDD drives the kick capacitor's far plate (KP). The gates draw no
charge, so the sampled charge survives all ten comparisons.

During precharge (CLK high) small pfets hold both outputs at VDD. Late in the phase a short RST
pulse pulls the tail to VSS. The tail then charges through the pair from the precharged outputs
until the pair reaches its own cutoff, with the tail at about VCM - Vth. Each NMOS then waits at Vgs
near Vth with Vds near VDD - VCM + Vth, in saturation. Because the pair parks itself, its threshold,
VCM and the input common mode drop out of what follows.

At evaluation KP steps from VDD to VSS. The kick pulls the tail below cutoff by about VDD Ck / (Ck +
Ctail), the pair conducts, and it moves the fixed charge Ck VDD out of the output capacitors until
the tail is back at cutoff. The output common-mode drop is about Ck VDD / (2 Cout), which is set by
a capacitor ratio and VDD, not by Vth, VCM or VCMI. The side whose gate is higher takes more of that
charge. Most of the charge moves near cutoff, in weak inversion where gm/I is highest, so the gain
is roughly the drop times the mean gm/I over the transfer. The tail capacitor keeps the step below
cutoff small, and a W/L of 4 keeps the kicked pair near weak inversion. Every current in the CTA
charges or discharges a capacitor, and none flows at rest.

The sizes follow from these relations.

- Pair 18 / 4.5 um (81 um^2): 0.37 mV Vth sigma a device, 0.53 mV for the pair. At 12 / 3 um the
  pair gave 1.03 mV of the core's 1.56 mV sigma at ff (`doc/offset_split.md`).
- Output capacitors of 10 units a side, with the latch's gates, the drains and the wiring: a drop of
  1.04 V at tt on the extracted core (decision bench, the CI run named in the README).
- Kick capacitor of 16 units: 14 units left a drop of 0.66 V at ss, 1.62 V, -40 C, so the latch's
  pair started with little overdrive. 16 units give 0.77 V at the slowest crossing (sf, 1.62 V,
  -40 C, res and cap low, extracted core), as noted beside the device in `circuits/cta.spice`. More
  kick costs the pair's Vds at ss, 105 C (`doc/failures.md`).
- Tail capacitor of 55 units, scaled with the kick (16 / 55 against 14 / 48), so the step below
  cutoff and the gain stay as they were.
- Tail reset nfet of 2 / 0.15 um with a pulse of a few ns, kept short because the pair conducts from
  VDD while it lasts. Its release is judged by the row `tail_reset_release`.

### Latch and SR stage

The latch is a StrongARM with a PMOS input pair of `pfet_01v8_lvt`, so that the CTA's fixed
common-mode drop turns it on at every corner while the CTA's NMOS stay saturated. The input with the
lower gate, on the CTA side that moved more charge, conducts more and raises its own side, so the
INN-gated device feeds the OUTP side. Reset pulls the outputs and the internal nodes to VSS, so no
current flows between decisions.

The pair is 5 / 0.8 um, which gives 5.5 mV sigma a device and about 0.35 mV after the CTA's gain of
12 or more. The length of 0.8 um is set by current at the least drop. The extracted core regenerates
within 22 ns at sf, 1.62 V, -40 C, res and cap low, against 44 ns at 1.5 um (`doc/crossings.md`,
`doc/failures.md`). The cross-coupled devices are 3 / 0.3 um and 1.5 / 0.3 um. At the minimum sizes
their mismatch was 0.84 mV of the core's 1.26 mV sigma at ff, and six times the area cuts that share
by a factor of about 2.4 (`doc/offset_split.md`).

The latch's outputs rise together to about Vtn before they regenerate, so the first inverters switch
during the regeneration and their loads are part of the latch. A gate of the holding pair loads its
driver differently with the held state, so two inverters on each side put that state two stages away
from the latch. One inverter ahead of a NAND pair left about 5 uV of memory towards the opposite of
the last decision, and two leave none measurable (`doc/failures.md`). A NOR pair holds the decision:
S sets OUT, R clears it, and with both low (latch in reset) it holds. OUT is valid from one decision
to the next.

### Clock phases of the core

`cta_cmp` forms its phases from CLK and EN with transistor gates and two RC delays.

| CLK | EN | What happens |
|---|---|---|
| 1 | x | CTA outputs precharged. About 95 ns after CLK rises, after the DAC has settled, a RST pulse of a few ns (about 9 ns at ss) resets the tail, which then parks through the pair. |
| 0 | 1 | KICK rises and the CTA transfers its charge. About 58 ns later LFIRE fires the latch on the finished transfer, and the SR stage takes the decision. |
| 0 | 0 | Nothing moves and the SR stage holds. |

The 95 ns and 58 ns are 0.69 RC estimates from the sizes below. The decision bench measures the
reset's end (`trst_ns`, row `tail_reset_release`) and the kick-to-fire time (`tlatch_ns`).

KICK is NOT CLK AND EN, with CLK taken through a buffer so that the kick follows the release of the
precharge. EN changes only while CLK is high, so the gates cannot glitch. LFIRE falls as soon as
KICK falls.

Both delays are `res_high_po` RC delays. A pfet charges a MOS capacitor through the resistor, an
nfet empties it at once, and a long-channel inverter reads it near VDD/2. The delay is about 0.69
RC, set by the poly sheet resistance and the gate oxide rather than by the supply. The long channel
limits the inverter's crossing current on the slow ramp to about 2 uA. The capacitors are small
because a delay costs C VDD every cycle. The reset pulse is RST = D1 AND NOT (D1 delayed), with the
delay made by a slow inverter into about 40 fF.

- The reset delay uses 0.35 x 700 um of `res_high_po` (650 kOhm) and a 5 x 5 um pfet gate. At
  600 um the tail was released 61 ns after CLK at sf, 1.62 V, -40 C, short of the 65 ns that
  `tail_reset_release` asks (`decision`, schematic, in `doc/failures.md`).
- The latch delay uses 0.35 x 600 um (560 kOhm) and a 4 x 4 um pfet gate. The CTA keeps transferring
  near cutoff, where its gain grows. At ff, 1.62 V, 105 C, where the RC is shortest and the transfer
  slowest, 510 um fired at a gain of 9.95 (`doc/failures.md`) and 600 um at 11.8 (sizing notes in
  `circuits/cta_cmp.spice`, schematic).

### Clock buffer

One kit `clkbuf_4` takes the CLK pin and drives both the core's phase gates and the logic's clock
input, about 60 fF with the wire. It turns the 1 ns edges at the pin into about 0.2 ns inside
(estimate, `circuits/schavo.spice`), so the core's phases and the logic's flops share one sharp
clock.

### SAR schedule

A 4-bit counter numbers the cycles 0 to 15. TRK and TOP are high in cycles 14, 15, 0, 1 and 2.

| Cycle | Event |
|---|---|
| 14, 15, 0, 1, 2 | Track. Bottom plates on the input, top plates on VCM. |
| 3, rising edge | TOP falls. This is the sampling instant. |
| 3, falling edge | TRK falls and the DAC takes 0x200, or TCODE in tester mode. TEST and TCODE are captured. |
| 4 to 13 | Bit cycles, MSB first, with EN high. CLK high precharges the comparator while the DAC settles, and CLK low decides. |
| 14, rising edge | DOUT and CMPO update, DONE is high for one cycle, and track starts with DP = 0. |

At each rising edge of a bit cycle the bit under trial takes CMP (1 keeps it) and the next bit is
set to 1. In tester mode DP stays at TCODE for all ten cycles, CMPO is the first decision and DOUT
is the captured TCODE. A change of TEST against its captured value at a rising edge of cycles 3 to
13 ends the conversion and returns to cycle 14 with no DONE, keeping DOUT and CMPO. RST_N is
asynchronous and puts the counter at 14 and every output at its track value.

### SAR logic and its two-edge outputs

TRK and DP change on both edges of CLK, since the first trial is loaded at the falling edge of cycle
3. Each of them is the XOR of a rising-edge flop and a falling-edge flop, and each flop stores the
wanted value XOR the other flop. At any edge only one of the two flops can change, so the XOR makes
exactly one clean transition, because a single-input change of an XOR has no hazard. The output then
keeps the timing of a flop. Every other output comes straight from a rising-edge flop.

In co-simulation the comparator enters the logic through a bridge with a single threshold at VDD/2,
so an output caught mid-transition reads as 0 or 1, never as unknown (DR-7). The logic's outputs
leave through 1 ns ramps and kit buffers. TRK and TOP cross the bridge inverted, so that ngspice's
operating point, taken with every bridge at 0, is the reset state instead of floating top plates.
