# Schavo

Schavo is a 10-bit, 200 kS/s fully differential SAR ADC hard macro on SKY130 (sky130A, 1.8 V devices
only), for the diagnostics monitor of an optical-transceiver chip: laser bias, photodiode current and
die temperature. Its comparator is a charge-transfer preamplifier (CTA), whose precharge parks its
NMOS pair in saturation at the pair's own cutoff and whose evaluation moves a fixed charge by a
capacitive kick, ahead of a StrongARM latch with a low-Vt PMOS input pair. Its main figure is an
untrimmed comparator offset sigma of 2 mV or less.

Input +/-1.2 V differential (1 LSB = 2.34 mV), common mode 0.6 +/- 0.1 V, each side through 1 kOhm;
reference 1.2 V; clock 3.2 MHz, 16 cycles a conversion; supply 1.62 to 1.98 V; -40 to 105 C.
Offset-binary code: code = clamp(512 + floor(Vind / LSB), 0, 1023). A tester mode (TEST = 1) forces
the DAC to TCODE and returns the raw decision on CMPO.

Two modes serve a monitor that converts in bursts and samples its slow channel slowly:
- Power-down (PD = 1): the clock stops at the pin, the logic holds its track state with DONE low and
  DOUT held, the VCM divider opens and parks the top plates at VSS, and the macro draws tens of
  nanoamperes at tt. When PD falls a wake path recharges VCM in four cycles, and the first conversion
  is right at every corner. PD is pulsed once after power-up for the same reason.
- Any rate from 200 kS/s down to 20 kS/s (CLK 3.2 MHz to 320 kHz): a limiter keeps the internal
  clock's high phase at most about 0.2 us, and the top-plate switches are nfets alone, so the plates
  hold their charge through the 34.4 us of a 20 kS/s conversion at ff, 105 C.

## Block diagram

```
 INP -1k- TG[9:0]--+           CLK --> gate (PD) --> clklim --> clkbuf --+--> SAR logic (rtl/sar_ctrl.sv)
          (track)  |  P array: 512..1 Cu   RST_N, PD, TEST, TCODE ---------->|   DOUT, DONE, CMPO
  VREFP/N -bpdrv[9:0]-||-+- XP ---+                                        |   TRK, TOP, EN, WAKE, DP[9:0]
                         |        |   +-----+   +---------+   +----+
                   topsw-+- VCM   +-->| CTA |-->| StrongARM|->| SR |--> CMP (1: keep the bit)
                         |        |   +-----+   +---------+   +----+
  VREFP/N -bpdrv[9:0]-||-+- XN ---+    cta_cmp: XN -> INP, XP -> INN (DR-1)
 INN -1k- TG[9:0]--+  N array: 512..1 Cu     clock phases from CLK and EN by transistor gates and
                                             res_high_po RC delays inside the core
```

| Block | File | What |
|---|---|---|
| `tgate` | `circuits/tgate.spice` | low-Vt CMOS transmission gate |
| `bpdrv` | `circuits/bpdrv.spice` | one bit's bottom-plate driver: input TG, VREFP (low-Vt pfet) and VREFN switches, break-before-make |
| `cdac` | `circuits/cdac.spice` | both binary arrays of `cap_mim_m3_1` units (bit k one instance, m = mult = 2^k) with their drivers and dummies; drawn by `layout/cdac.tcl` and `layout/cdac_drv.tcl` |
| `topsw` | `circuits/topsw.spice` | top plates to VCM while TOP, low-leakage switches; drawn by `layout/topsw.tcl` |
| `vcm` | `circuits/vcm.spice` | `res_high_po` divider to VDD/2 with a MOS decoupling capacitor, opened by PD, and the wake path switched by WAKE; drawn by `layout/vcm.tcl` |
| `clklim` | `circuits/clklim.spice` | the internal clock's high phase limited to about 0.2 us (an RC one-shot and kit gates); drawn by `layout/clklim.tcl` |
| `cta` | `circuits/cta.spice` | the charge-transfer preamplifier |
| `latch` | `circuits/latch.spice` | PMOS-input StrongARM latch |
| `cta_cmp` | `circuits/cta_cmp.spice` | the core: CTA, latch, clock phases, SR stage |
| `schavo` | `circuits/schavo.spice` | the macro: all of the above, the clock gate and buffer and the SAR logic; drawn by `layout/schavo.tcl`, with its LEF; `circuits/schavo_macro.spice` is its LVS schematic (the logic as the routed block's cells) |
| `sar_ctrl` | `rtl/sar_ctrl.sv` | the SAR logic (normal and tester modes, power-down and WAKE); `rtl/sar_cosim.sv` wraps it for ngspice's d_cosim |
| model | `model/schavo_model.sv` | the real-number model: charge on the top plates, a comparator with offset and seeded noise, and `rtl/sar_ctrl.sv` itself; `model/model_run.sv` converts a list of inputs |

The deliverables an integrator takes are the macro's GDS and its LEF abstract, built by `make layout`
(`build/layout/schavo.gds`, `build/layout/schavo.lef`; built, never committed). The whole macro is
drawn: one top cell, 284.5 x 271.5 um (77,250 um^2, `schavo.area_um2` in `signoff/macro.toml`,
against the plan's 0.08 mm^2), rendered by `make layout-png`:

![schavo layout](doc/schavo_layout.png)

The DAC's two arrays fill the top, mirrored, their driver rows under them. XP and XN come down the
centre line between the rows, either side of a VSS shield, over `topsw` (which sits in the gap between
the rows, reached by via3), cross the channel below on metal 5 over a metal-4 VSS plate, and run on
with VSS shields into the comparator core, XP onto its INN track and XN onto its INP track straight
below the arrays (DR-1), both of one length. The channel under the DAC carries the DAC code and TRK to
both driver rows, TOP and VCM to `topsw`, EN, CLK and the decision to and from the core, and INN, VREFP
and VREFN to the right-hand row. The core sits under the channel with its inputs on the centre line,
`vcm` beside it, a riser of metal-4 lines between them down to a lane over the SAR logic's routed block
(the stock OpenROAD flow, 184 x 49 um) at the bottom edge; the clock gate, the clock buffer and the
two decision buffers are kit cells in a row at its left, and the clock limiter sits right of it, reached
along the lane. INP, INN, VREFP and VREFN enter on the left edge, the
digital pins on the bottom edge, and VDD (metal 4) and VSS (metal 5) are straps by the right edge, the
macro's full height. Each block is placed by its own extent and wired to its own labels
(`scripts/gds_pins.py` reads them from its GDS), so a redrawn block rebuilds the macro with `make
layout`. The LEF blocks li1 and metal 1 to 5 over the whole macro, metal 5 over the arrays and along XP
and XN included (MR-5, row `lef_blockage`). The datasheet has the pin table from the LEF.

The datasheet (`doc/datasheet.md`) gives the pins, the conversion timing, the key parameters over the
corners with the run behind each, the decision noise, the supply current split, the reference's
needs, the plots and the theory of operation.

The comparator core `cta_cmp` is drawn (`layout/cta_cmp.tcl`, Magic, the kit's device generators and
standard cells, routed by the script): the CTA pair (upper left, five MIM banks below it: tail,
the two mirrored output banks, tail, kick) and the latch's PMOS pair are common-centroid with dummies,
the two timer resistors lower right. Layout of `build/layout/cta_cmp.gds`, 189.7 x 45.6 um,
rendered by `make layout-png` (`scripts/layout_png.py`):

![cta_cmp layout](doc/cta_cmp_layout.png)

The DAC `cdac` is drawn too (`layout/cdac.tcl` for the arrays and their wiring, `layout/cdac_drv.tcl`
for the two rows of bottom-plate drivers, both from the kit's generators and painted shapes). Each
side is 32 columns of 32 units of 2 x 2 um inside a ring of edge dummies on VSS, the N array the
mirror image of the P array about the centre line. Bits 9 to 6 own whole columns in pairs about the
centre, interleaved; bits 5 to 0 and the dummy share the two centre columns, the second the first
turned end over end, so that every bit's centroid is the array's centre. A column's runs share a
metal3 bottom plate, the top plates are metal4 straps over the columns with a VSS line between every
two, and the bit lines run down the gaps on metal1 under metal2 shields to one track a bit above the
drivers. XP and XN leave the arrays' top on metal4 and run down the centre line either side of a VSS
shield. Each driver row is fed from its own side: its supply, reference and logic pins are pieces
that the macro joins (`joined` in the configurations). Layout of `build/layout/cdac.gds`, 238.9 x
134.9 um (0.032 mm^2), rendered by `make layout-png`:

![cdac layout](doc/cdac_layout.png)

## Results

Run: `.ci/run` on a clean clone of commit 12619f6 (2026-12-25, fixed seeds, an empty HOME), which runs
`signoff run` on `signoff/core.toml`, `signoff/cdac.toml`, `signoff/macro.toml` and
`signoff/schavo.toml` side by side, after the logic's flow. Verdicts: **`SIGNOFF PASS core`**, **`SIGNOFF PASS cdac`**,
**`SIGNOFF PASS macro`** (DRC, LVS of the whole macro, extraction, the LEF, its spec items, its LEF fault) and
**`SIGNOFF PASS schavo`** (44 of 44 spec items); 293 project tests passed.
CI took **89 min 2 s** wall (5,342 s) on 8 cores, far over its 30-minute aim (`ci-time` in
`signoff/pending`), on a host that runs every bench 2 to 3 times as long as the run of 41c331d did
(38 min 36 s); every figure but the droop rows' equals that run's.

In `signoff/schavo.toml` every bench that holds a drawn block simulates it from its layout: the core,
`topsw` and `vcm` as Magic extracted them, the DAC from its merged extraction (`scripts/pex_merge.py`,
PM-4); `conv` and `linearity` run the real-number model with parameters from block benches through the
sign-off's netlists, and `conv` converts the 8 DC inputs on transistors and then runs the model on them
(one transistor conversion a corner for `code_error` and `model_agreement`, FR-1). signoff's table calls
a deck's netlist "schematic" whenever any block of it is (the kit cells, the logic's views), so its
rows say "on the schematic"; each run's `cells.spice` names the cells extracted, and `conv` prints
`extracted_core = 1`. In `signoff/macro.toml` the whole macro is extracted, its logic as the routed
block's transistors. Corners tt (1.8 V, 27 C), ss (1.62 V, -40 C, res and cap high), ff (1.98 V, 105 C,
res and cap low); values are the least and greatest over the corners, samples and `at` points of each
row, as signoff's tables give them. The datasheet's key-parameter table is generated from this run.

The converter (`signoff/schavo.toml`, the specification's rows first, then the project's own):

| Row | Limit | Least .. greatest | Worst at | Status |
|---|---|---|---|---|
| Untrimmed offset sigma of CTA plus latch, 40 mismatch seeds | at most 2 mV | 0.72546 .. 0.80576 mV | ff, sigma of 40 samples | met on the schematic |
| Untrimmed offset sigma of CTA plus latch, stretch | at most 1 mV | 0.72546 .. 0.80576 mV | ff, sigma of 40 samples | met on the schematic (stretch) |
| Decision time of CTA plus latch for a 1 mV input | at most 120 ns | 55.998 .. 73.015 ns | ss | met on the schematic |
| Largest code error on the 8 DC inputs, typical corner | at most 1.5 LSB | 0 LSB | tt | met on the schematic |
| Largest code error on the 8 DC inputs, every corner | at most 3 LSB | 0 LSB | tt | met on the schematic |
| Wrong tester-mode decisions at 2 LSB either side of forced codes' thresholds | at most 0 decisions | 0 decisions | tt | met on the schematic |
| Supply current at 200 kS/s, reference charge and logic included | at most 50 uA | 19.213 uA | tt | met on the schematic; SAR logic as synthesised kit cells before placement and routing. The routed block that the macro ships (its clock tree, buffers and wiring) draws more and is not in this figure. |
| SNDR, near-Nyquist full-scale sine, each of 20 seeds (model) | at least 58 dB | 61.382 .. 61.866 dB | ff sample 2 | met on the schematic |
| SNDR, near-Nyquist full-scale sine, stretch (model) | at least 60 dB | 61.382 .. 61.866 dB | ff sample 2 | met on the schematic (stretch) |
| Largest model-to-transistor code difference on the 8 DC inputs | at most 1 LSB | 0 LSB | tt | met on the schematic |
| Failed checks of the self-checking SAR logic bench around the model | at most 0 checks | 0 checks | tt | met |
| Outputs unknown after reset, Icarus | at most 0 outputs | 0 outputs | tt | met |
| Routing and DRC violations after the stock OpenROAD flow | at most 0 violations | 0 violations | tt | met |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 ns | 0.4191 ns | tt | met |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 ns | 0.302 ns | tt | met |
| Largest code error on the 8 DC inputs, input common mode 0.5 and 0.7 V | at most 1.5 LSB | 0 LSB | tt vcmi=0.5 | met on the schematic |
| Wrong tester-mode decisions, input common mode 0.5 and 0.7 V | at most 0 decisions | 0 decisions | tt vcmi=0.5 | met on the schematic |
| CTA differential gain at the latch's trip (DR-2 budget) | at least 10 V/V | 12.985 .. 16.114 V/V | ff vcmi=0.7 | met on the schematic |
| Least Vds of the CTA's NMOS pair during the transfer (DR-2 budget: saturation kept) | at least 100 mV | 325.82 .. 575.27 mV | ss vcmi=0.5 | met on the schematic |
| Decision time for 1 mV with the input common mode at its extremes | at most 120 ns | 55.997 .. 73.151 ns | ss vcmi=0.7 | met on the schematic |
| CLK rising edge to the end of the CTA tail reset (after the DAC's 60 ns settling budget) | at least 65 ns | 92.652 .. 112.39 ns | ff | met on the schematic |
| CTA gain at the latch's trip, fast and hot at 1.62 V (RV-1) | at least 10 V/V | 11.557 V/V | ff vdd=1.62 | met on the schematic |
| CLK rising edge to the end of the CTA tail reset, fast and cold (RV-1) | at least 65 ns | 83.287 ns | ff temp=-40 | met on the schematic |
| Decision time for 1 mV, slow at 105 C, under 100 ns at every crossing (RV-1) | at most 100 ns | 78.539 ns | ss temp=105 | met on the schematic |
| Least Vds of the CTA's NMOS pair, slow at 105 C (RV-1) | at least 100 mV | 142.82 mV | ss temp=105 | met on the schematic |
| LFIRE to OUT or OUTB at VDD/2 for a 1 mV input (RV-1) | at most 30 ns | 2.5302 .. 6.6444 ns | ss | met on the schematic |
| Margin of the top plates inside -0.2 V .. VDD + 0.2 V over every conversion (DR-9) | at least 0 V | 0.1587 .. 0.5292 V | ss | met on the schematic |
| Margin of the top plates inside -0.2 V .. VDD + 0.2 V, input common mode 0.5 and 0.7 V (DR-9) | at least 0 V | 0.2847 .. 0.3995 V | tt vcmi=0.5 | met on the schematic |
| Supply current in power-down, VDD and VREFP together, CLK running at the pin | at most 0.2 uA | 0.053788 uA | tt | met on the schematic |
| Code error of the first conversion after PD falls (code 1020) | at most 1.5 LSB | 0 LSB | tt | met on the schematic |
| DONE pulses of a conversion cut by PD | at most 0 pulses | 0 pulses | tt | met on the schematic |
| Margin of the top plates inside -0.2 V .. VDD + 0.2 V from the wake to the end of the first conversion (DR-9) | at least 0 V | 0.21998 .. 0.27038 V | ss | met on the schematic |
| Top plates' differential droop over 34.4 us afloat (20 kS/s) at an end-of-range residue, fast and hot at 1.62 V | at most 0.25 LSB | 0.0078643 .. 0.019617 LSB | ff code=3 vdd=1.62 | met |
| Top plates' differential droop over 34.4 us afloat (20 kS/s) at an end-of-range residue, each corner at its own supply | at most 0.25 LSB | 0.0051185 .. 0.0067368 LSB | tt code=3 | met |
| Largest code error of codes 3 (VCMI 0.7 V) and 1020 (VCMI 0.5 V) at 20 kS/s, fast at 105 C and 1.62 V | at most 1.5 LSB | 0 LSB | ff vdd=1.62 | met on the schematic |
| CTA gain at the latch's trip with CLK at 320 kHz, 50% duty (a 1.56 us CLK-high phase, MR-7) | at least 10 V/V | 12.141 .. 14.191 V/V | ff tclk=3.125e-06 | met on the schematic |
| CTA gain at the latch's trip with CLK at 320 kHz, fast and hot at 1.62 V (MR-7) | at least 10 V/V | 10.405 V/V | ff tclk=3.125e-06 vdd=1.62 | met on the schematic |
| Input TG path on-resistance at its worst input, body effect included (DR-3) | at most 500 Ohm | 66.78 .. 402.05 Ohm | ss | met |
| Sampled value against the source, near-Nyquist full-scale sine, after a fitted constant delay | at most 0.5 LSB | 0.019403 .. 0.20797 LSB | ss | met |
| Top-plate step ratio that is 0.25 only with the sign of DR-1 | at least 0.24, at most 0.26 | 0.25006 .. 0.25009 | ff | met |
| MSB step to 1/4 LSB at the comparator's input, with the bench's reference (budget 60 ns) | at most 60 ns | 8.055 .. 14.797 ns | ss | met |
| Input-referred decision noise, rms, differential: an estimate from .noise on the CTA at frozen points of its transfer | at most 350 uV | 128.96 .. 235.83 uV | ff | met |

The drawn macro (`signoff/macro.toml`), the core alone (`signoff/core.toml`) and the DAC alone
(`signoff/cdac.toml`):

| Row | Limit | Least .. greatest | Worst at | Status |
|---|---|---|---|---|
| Code error of the extracted macro, its logic as transistors, at the centres of codes 3 and 1020 after a short reset | at most 1.5 LSB | 0 LSB | tt code=3 | met |
| Margin of the extracted macro's top plates inside -0.2 V .. VDD + 0.2 V, codes 3 and 1020 (DR-9) | at least 0 V | 0.50097 .. 0.51293 V | tt code=1020 | met |
| The macro's area, the plan's budget of 0.08 mm^2 | at most 80000 um^2 | 77250 um^2 | the bounding box of schavo | met |
| Area over both DAC arrays and along XP and XN that the LEF leaves open on li1 to met5 (MR-5) | at most 0 um^2 | 0 um^2 | tt | met |

| Row | Limit | Least .. greatest | Worst at | Status |
|---|---|---|---|---|
| Decision time of the extracted comparator core for a 1 mV input | at most 120 ns | 56.005 .. 73.026 ns | ss | met |

| Row | Limit | Least .. greatest | Worst at | Status |
|---|---|---|---|---|
| MSB step to 1/4 LSB at the comparator's input, extracted arrays, with the bench's reference | at most 60 ns | 8.035 .. 14.861 ns | ss | met |
| P top plate's parasitic capacitance, the arrays' wiring and drivers | at most 500 fF | 370.55 .. 370.94 fF | ff | met |
| N top plate's parasitic capacitance, the arrays' wiring and drivers | at most 500 fF | 370.45 .. 370.46 fF | tt | met |
| Difference of the two top plates' parasitics over their mean | at most 1 % | 0.024168 .. 0.13236 % | ff | met |
| Both arrays with their drivers | at most 40000 um^2 | 32256 um^2 | the bounding box of cdac | met |

The macro's area, 77,250 um^2 (284.5 x 271.5 um), is `schavo.area_um2`. The comparator's offset
sigma reads 0.73 .. 0.81 mV in this run against 0.62 .. 0.67 mV before: `topsw` changed (its devices
are simulated from its layout in the offset bench), so each seed draws a different set of device
mismatches (forty samples estimate a sigma within about 11%). The flow's Liberty views are at 1.60 V
(slow, below the 1.62 V minimum) and 1.95 V (fast, below the 1.98 V maximum).

Planted faults, each passing on the clean design and caught on a copy: `input_tg_phase_swap` (a
patch to `circuits/bpdrv.spice`) by `track` at tt on the schematic; `cdac_bits_swapped` (two bits'
capacitor counts exchanged in `circuits/cdac.spice`) by `make model-check SCHEMATIC=1`;
`tcode_read_live` (a patch to `rtl/sar_ctrl.sv`) by `logic_bench`; `latch_gate_wrong_output` (a patch
to `layout/cta_cmp.tcl`, rebuilt by make) by LVS in `signoff/core.toml`; `cdac_column_wrong_bit` (a
column pair of bit 7 drawn as bit 8 in `layout/cdac.tcl`) by LVS in `signoff/cdac.toml`; and
`lef_met5_open` (the abstract's blockage list without metal 5, `layout/schavo.tcl`) by `lef_blockage`
in `signoff/macro.toml`. The two circuit faults are caught on the schematic because every other bench
simulates the drawn DAC from its layout, which a patch to its schematic does not reach (MR-1).

The model's longer records in `doc/records/` (`make dnl`, `make sndr`) were rerun on the extracted,
merged DAC at tt, ss and ff (FR-4): every seed met, peak DNL 0.137 LSB and SNDR 61.39 dB at worst.
The supply current split between the blocks (`make power-split`) is in the datasheet.

Run times (DR-6, RV-5, DA-4, MR-4), from the same run, printed by `scripts/run_times.py` after the
sign-off: wall seconds of each run on one thread (a co-simulated deck also keeps an Icarus thread busy;
a command bench's run counts its own simulations and model runs); `signoff/schavo.toml` on 8 cores
beside the other three on one each (11 runs at once on 8 cores, so each run is slower than alone). In
a configuration on one core signoff writes each deck while the run before it is still going, and the
script counts from the deck's writing, so there a run's figure can include the run before it
(`run-times` in `signoff/pending`): by the logs' times the macro's two conversions took 22.8 min
(code 1020) and 19.8 min (code 3), and the DAC's `dacw` runs 191, 165 and 143 s.

| Configuration | Bench | Runs | Shortest | Longest | Sum |
|---|---|---|---|---|---|
| core | `decision` | 3 | 76.1 s | 2.2 min | 5.5 min |
| cdac | `dacw` | 3 | 3.2 min | 5.9 min | 14.2 min |
| cdac | `dacpar` | 3 | 3.3 s | 2.4 min | 2.7 min |
| macro | `macro_conv` (one extracted-macro conversion a run) | 2 | 22.8 min | 42.6 min | 65.5 min |
| macro | `lefcheck` | 1 | 1.2 s | 1.2 s | 1.2 s |
| schavo | `testmode` | 5 | 27.8 min | 32.8 min | 154.3 min |
| schavo | `offset` | 120 samples | 49.7 s | 102.9 s | 139.2 min |
| schavo | `conv` (transistors, then the model) | 5 | 24.9 min | 29.1 min | 137.2 min |
| schavo | `pd` (power-down, the routed logic) | 3 | 24.2 min | 26.1 min | 75.3 min |
| schavo | `linearity` (model) | 63 samples | 25.5 s | 44.7 s | 34.1 min |
| schavo | `droop` (one code a run) | 8 | 2.1 min | 2.9 min | 20.0 min |
| schavo | `power` | 1 | 15.1 min | 15.1 min | 15.1 min |
| schavo | `decision` (with the 320 kHz points) | 18 | 30.8 s | 44.0 s | 10.3 min |
| schavo | `lowrate` (20 kS/s) | 1 | 8.8 min | 8.8 min | 8.8 min |
| schavo | `flow` (stock OpenROAD flow, one thread) | 1 | 5.7 min | 5.7 min | 5.7 min |
| schavo | `dacw` | 3 | 79.4 s | 84.9 s | 4.1 min |
| schavo | `track` | 3 | 63.9 s | 84.1 s | 3.6 min |
| schavo | `noise` | 3 | 3.6 s | 4.7 s | 12.2 s |
| schavo | `logic` | 1 | 0.3 s | 0.3 s | 0.3 s |

About 696 run-minutes of benches, against about 289 for the same benches in the clean-clone CI of
41c331d (38 min 36 s wall; 316 and 35 min 54 s for d5fe6f2, about 200 and 26 min 28 s before the
modes, 8b08b6f). The configurations ended after 206 s (core), 640 s (cdac), 2,802 s (macro) and
4,763 s (schavo), after the flow alone (`make signoff` runs it first, since the `pd` bench simulates
the routed logic). On this host an ngspice run takes about twice its time alone when eight run at
once (`offset` at tt, 40 samples: 31 s alone, 62.5 to 71.7 s at 8 at once, 42.7 to 62.3 s at 4), and
its speed varied by nearly 2 to 1 within an hour (runs by hand on the extracted blocks, named in
`doc/failures.md`). CI is far over its 30-minute aim
(`ci-time` in `signoff/pending`), and the macro's conversions over the plan's 10 min a run (MR-4).

Each configuration sets `patience = 3`, which triples every time-out of signoff's, the benches'
`minutes` included (the minutes themselves are unchanged); a run that passes its tripled time still
fails. In the clean-clone CI of 6702c3f, with the same benches, `conv` at ss passed its 30 minutes
and `droop` at ss its 5; in this run the longest `conv` took 29.1 min and `pd` 26.1 min of their 30.
The droop deck now takes the KLU solver (at ss 407 s against 469 s side by side; the figures moved by
at most 2.5%, 0.0192 to 0.0196 LSB at ff, 1.62 V) and holds one case a run, codes 3 and 1020 being
the droop rows' `at` points, so that a run is about half as long.

## Overrange and the crossings

`overrange` (generated from `tests/cases/overrange.csv`) converts INP at VDD with INN at VSS, an input
near mid-scale (code 511), INN at VDD with INP at VSS, then an input near full scale (code 1020), the
sources at the rails behind their 1 kOhm. It runs with the crossings, outside CI (`make crossings`,
`doc/crossings.md`, core and DAC extracted):

| Corner | Codes | `code_err_lsb` | Top plates, lowest / highest | `top_window_v`, rail inputs included |
|---|---|---|---|---|
| ss (1.62 V, -40 C) | 1023, 511, 0, 1020 | 0 | -0.16 / 1.65 V | 0.04 V |
| ff (1.98 V, 105 C) | 1023, 511, 0, 1020 | 0 | -0.29 / 1.70 V | -0.09 V |

Every code is right, and the conversion after each overload is unharmed. With a rail input the
first trial takes the input-side top plate to about VCM + (0.6 V - VDD) Ct/(Ct + Cp), below
-0.2 V at ff: the DR-9 window, which is set for in-range inputs, does not hold for inputs at the
rails (review finding CX-6).

`make crossings` runs each block's shortest bench once at the crossings of
`crossings/crossings.toml` (its own corners and the project's bounds, no locked file), one
`signoff sim` a bench and corner into `build/crossings/`, `JOBS` at a time (default 6), and writes
`doc/crossings.md` with `scripts/crossings_table.py`. `decision`, `offset` (10 seeds), `track` and
`dacw` run at 13 crossings; `conv` and `testmode` at ss and ff with VCMI 0.5 and 0.7 V, and
`overrange` at ss and ff. `BENCHES=`, `CROSSINGS=` or `RUNS=` (BENCH-CORNER) restrict the runs, and
the table then marks itself partial and names the runs that did not run. `crossings/crossings.toml`
must name the same cells, schematics and layouts as `signoff/schavo.toml` (else nothing runs), and a
layout that its cells name is built first. The committed table is the whole run on the drawn blocks (`make crossings JOBS=7` on the tree of commit 1de9b43, 2026-12-24, 60 of 60 runs, 32 min wall), now with the drawn macro's row at ss and ff. Every row of the crossings' own configuration is met. The macro's row is met at ss (codes 3 and 1020 exact) and fails at ff: the extracted macro's logic miscounts there (TOP falls a cycle early and stays low 8 cycles; code 3 gives no DONE, code 1020 gives 273), listed as MA-8 in `signoff/pending`, not mended.

## Set-up

The project needs the sign-off tool `signoff` (on PATH), ngspice 45 with d_cosim, Icarus Verilog,
Yosys with read_slang, Python 3, the layout tools Magic, Netgen and KLayout (with its Python module
`klayout`, which the interpreter `$PYTHON_EXE` provides), OpenROAD with the stock OpenROAD flow under
`$FLOW_HOME` (platform sky130hd) and the sky130A kit under `$PDK_ROOT`; `make plots` also needs
matplotlib. Then:

    make typ     # the main job: the 8 DC inputs converted at tt and VCMI 0.6 V on transistors, the logic co-simulated, and the model on them
    make test    # builds the logic, runs the project's tests and `signoff run` on each configuration, prints signoff/pending

Only a last line `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that all that
failed stands in `signoff/pending`, which lists every row not met yet and every part of the
specification not built yet.

Other commands of the specification:

    make conv CORNER=ss VDD=1.62 TEMP=-40    # the 8 DC inputs at one corner (VCMI=0.5 or 0.7 for the common-mode points)
    make mc BLOCK=cta_cmp SEEDS=40           # comparator offset over mismatch seeds, at tt
    make testmode CODE=0x200 VIN=+2LSB       # one forced-code decision (after one of the other sign)
    make crossings JOBS=6                    # each block's shortest bench at the crossings (doc/crossings.md)

    make layout                              # the drawn blocks' GDS (cta_cmp, cdac, topsw, vcm) and the macro's, build/layout/schavo.gds and schavo.lef
    make pex                                 # their extraction; decision on the core, dacw on the DAC and the macro's conversions, tt
    make layout-png                          # doc/cta_cmp_layout.png, cdac_layout.png and schavo_layout.png from the built GDS
    make lef-pins                            # the datasheet's pin table from the macro's LEF

The model, the logic and the datasheet:

    make model CORNER=tt                     # the linearity bench once (no mismatch draw): the model's parameters, its codes of the 8 DC inputs, DNL, INL, SNDR
    make dnl CORNER=tt REC_SEEDS=20 JOBS=3   # longer records: DNL/INL by transitions and by code density over 20 seeds (doc/records/dnl-tt.md)
    make sndr CORNER=tt REC_SEEDS=20 JOBS=3  # a 16,384-point sine over 20 seeds (doc/records/sndr-tt.md)
    make model-check                         # one model run at tt; exits 1 when the peak DNL passes 0.8 LSB
    make rtltest                             # the logic alone (tests/rtl/tb_sar_ctrl.sv) and around the model (tests/rtl/tb_schavo.sv)
    make flow                                # the SAR logic through the stock OpenROAD flow (build/flow/), its violations and slacks
    make power-split                         # the supply current at tt split between the blocks
    make plots PYTHON=...                    # the datasheet's plots (doc/plots/) from named runs; needs matplotlib

CI is `.ci/run`, which installs what it uses and runs `make test`.

## Layout of the repository

- `circuits/`: one block a file, hand-written SPICE; `circuits/sar_logic_cosim.spice` is the logic's
  co-simulation view; `circuits/wireloads.spice` the estimated wires between the converter's blocks,
  which only the converter's benches take (through both logic views); `circuits/schavo_macro.spice`
  the macro's LVS schematic (`schavo.spice` with the routed logic's cells).
- `rtl/`, `synth/`: the SAR logic; `synth/sar_ctrl.ys` and `synth/gates2spice.py` make the
  transistor-level view of the synthesised gates for the `power` bench (`build/synth/sar_logic.spice`,
  built by `make logic`, not committed); `synth/final2spice.py` the routed block's netlist of kit cells
  for the macro's LVS (`build/flow/sar_logic_lvs.spice`, built by make from the flow's final Verilog).
- `benches/`: plain ngspice decks; `conv`, `testmode`, `overrange`, `power`, `pd` (power-down),
  `lowrate` (20 kS/s) and `macro_conv` are generated by `scripts/benchgen.py` from `tests/cases/` and
  the schedule and say so; `droop` holds the top plates afloat for a 20 kS/s conversion.
- `layout/`: the Magic scripts that draw the comparator core (`cta_cmp.tcl`), the DAC (`cdac.tcl`,
  with its driver rows from `cdac_drv.tcl`), the top-plate switches (`topsw.tcl`), the VCM divider
  (`vcm.tcl`) and the clock limiter (`clklim.tcl`) from the kit's device generators, and the macro (`schavo.tcl`, from the blocks' GDS and
  label tables, `scripts/gds_pins.py`); `make layout` writes their GDS and the macro's LEF under
  `build/layout/`. `scripts/pex_merge.py` merges the DAC's and the macro's flat extractions for
  simulation (m = mult); `scripts/lef_blockage.py` measures what the LEF leaves open over the arrays
  and along XP and XN; `scripts/lef_pins.py` writes the datasheet's pin table.
- `model/`: the real-number model and its runner; `scripts/model.py` runs it in Icarus and computes
  DNL, INL and SNDR; `scripts/linearity.py` and `scripts/conv.py` are the command benches
  `linearity` and `conv` (the transistor conversion and the model on the same inputs), which simulate their blocks (`benches/cdac_charge.spice`,
  `benches/noise.spice`, `benches/offset.spice`, `benches/conv.spice`) through the sign-off's header
  and netlist (`scripts/spicedeck.py`); `records/records.toml` holds the longer records' benches.
- `flow/`: the SAR logic's stock OpenROAD flow (`flow/run_flow.sh`, its `config.mk` and SDC, the pin
  sides `io.tcl`, the pins drawn in metal `pin_metal.tcl`); `scripts/flow_figures.py` reads its
  reports; `scripts/logic_bench.sh` runs the logic bench.
- `crossings/crossings.toml`: the crossings' configuration (outside CI), with the same cells, schematics
  and layouts as `signoff/schavo.toml` (a test holds the two in step); `make crossings` also runs the
  macro's row of `signoff/macro.toml` at ss and ff.
- `scripts/`: the project's measurement code (code extraction from a run, the ideal-code formula);
  `tests/`: its tests, the Makefile's argument checks and the logic's self-checking bench;
  `tests/faults/`: the planted faults, each a patch that `signoff run` applies to a copy.
- `signoff/`: `schavo.limits.toml`, `core.limits.toml`, `cdac.limits.toml` and `macro.limits.toml`
  (the specification's locked limits, copied unchanged), `schavo.toml` (the converter's
  configuration: every bench simulates the drawn blocks from their layouts, the DAC from its merged
  extraction), `macro.toml` (the drawn macro: DRC, LVS whole, extraction, the LEF and its blockage,
  the extracted macro's conversions at tt, its planted LEF fault), `core.toml` (the drawn core alone: DRC, LVS, extraction, the decision bench), `cdac.toml` (the
  drawn DAC alone: DRC, LVS, extraction, its settling, parasitic and area rows, its layout fault),
  `pending`.
- `doc/offset_split.md`: the comparator's offset split by device group (`scripts/offset_split.py`)
  and how the core was sized from it.
- `doc/design_review.rst`: the review table, with every finding of the design reviews and every
  planted fault, its severity, its fix and the test or run that covers it.
- `doc/failures.md`: the design failures met, each with its cause and fix.
- `doc/datasheet.md` and `doc/plots/`: the datasheet, its key-parameter table generated by
  `scripts/datasheet_table.py` from the sign-off run's values and its plots by `scripts/plots.py`.
- `doc/records/`: the model's longer records (`make dnl`, `make sndr`), generated by
  `scripts/records.py`, each naming its command and commit.
- `doc/crossings.md`: the runs at the specification's crossings, a table generated by `make crossings`
  (`scripts/crossings_table.py`); it is committed from the whole run, on the drawn core.
