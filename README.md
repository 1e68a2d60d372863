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

## Block diagram

```
 INP -1k- TG[9:0]--+                           CLK --> clkbuf --+--> SAR logic (rtl/sar_ctrl.sv)
          (track)  |  P array: 512..1 Cu        RST_N, TEST, TCODE -->|   DOUT, DONE, CMPO
  VREFP/N -bpdrv[9:0]-||-+- XP ---+                                |   TRK, TOP, EN, DP[9:0]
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
| `topsw` | `circuits/topsw.spice` | top plates to VCM and to each other while TOP; drawn by `layout/topsw.tcl` |
| `vcm` | `circuits/vcm.spice` | `res_high_po` divider to VDD/2 with a MOS decoupling capacitor; drawn by `layout/vcm.tcl` |
| `cta` | `circuits/cta.spice` | the charge-transfer preamplifier |
| `latch` | `circuits/latch.spice` | PMOS-input StrongARM latch |
| `cta_cmp` | `circuits/cta_cmp.spice` | the core: CTA, latch, clock phases, SR stage |
| `schavo` | `circuits/schavo.spice` | the macro: all of the above, the clock buffer and the SAR logic; drawn by `layout/schavo.tcl`, with its LEF; `circuits/schavo_macro.spice` is its LVS schematic (the logic as the routed block's cells) |
| `sar_ctrl` | `rtl/sar_ctrl.sv` | the SAR logic (normal and tester modes); `rtl/sar_cosim.sv` wraps it for ngspice's d_cosim |
| model | `model/schavo_model.sv` | the real-number model: charge on the top plates, a comparator with offset and seeded noise, and `rtl/sar_ctrl.sv` itself; `model/model_run.sv` converts a list of inputs |

The deliverables an integrator takes are the macro's GDS and its LEF abstract, built by `make layout`
(`build/layout/schavo.gds`, `build/layout/schavo.lef`; built, never committed). The whole macro is
drawn: one top cell, 284.5 x 268.1 um (76,282 um^2, `schavo.area_um2` in `signoff/macro.toml`,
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
(the stock OpenROAD flow, 184 x 49 um) at the bottom edge; the clock buffer and the two decision
buffers are kit cells in a column at its left. INP, INN, VREFP and VREFN enter on the left edge, the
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

Run: `.ci/run` on a clean clone of commit b3dd92f (2026-12-23, fixed seeds, empty HOME), which runs
`signoff run` on `signoff/core.toml`, `signoff/cdac.toml` and `signoff/schavo.toml` side by side.
The comparator core `cta_cmp` and the DAC `cdac` are extracted from their layouts (`make layout`) in
every bench that simulates them; the other blocks are hand-written transistors (schematic);
`linearity` and `agree` run the real-number model with parameters from block benches through the
sign-off's netlists. signoff's table calls a deck's netlist "schematic" whenever any block of it is,
so its rows say "on the schematic"; each run's `cells.spice` names the cells extracted by Magic, and
`agree` prints `extracted_core = 1`. Verdicts: **`SIGNOFF PASS core`** (DRC, LVS, extraction,
`decision_time`, its layout fault), **`SIGNOFF PASS cdac`** (DRC, LVS, extraction, 5 of 5 rows, its
layout fault) and **`SIGNOFF PASS schavo`** (35 of 35 rows, 3 of 3 faults). Corners tt (1.8 V,
27 C), ss (1.62 V, -40 C, res and cap high), ff (1.98 V, 105 C, res and cap low). The datasheet's
key-parameter table (`doc/datasheet.md`) is generated from this run's values.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| `offset_sigma`: offset sigma, 40 seeds | <= 2 mV | 0.81 mV | 0.79 mV | 0.85 mV | core extracted | met |
| `offset_sigma_stretch` | <= 1 mV | 0.81 mV | 0.79 mV | 0.85 mV | core extracted | stretch, met |
| `decision_time`: 1 mV input | <= 120 ns | 64.1 ns | 73.0 ns | 56.0 ns | core extracted | met |
| `decision_time` in `signoff/core.toml` (the core alone) | <= 120 ns | 64.1 ns | 73.0 ns | 56.0 ns | core extracted | met; DRC 0, LVS match |
| `code_error_typ`: 8 DC inputs | <= 1.5 LSB | 0 LSB | | | transistors (core and DAC extracted), logic co-simulated | met |
| `code_error`: 8 DC inputs | <= 3 LSB | 0 LSB | 0 LSB | 0 LSB | transistors (core and DAC extracted), logic co-simulated | met |
| `testmode`: wrong decisions at +/-2 LSB | 0 | 0 | 0 | 0 | transistors (core and DAC extracted), logic co-simulated | met |
| `supply_current` at 200 kS/s | <= 50 uA | 18.8 uA (4.5 uA of it reference charge) | | | transistors (core and DAC extracted), logic as kit gates | met |
| `dnl`: peak DNL, each of 20 seeds | <= 0.8 LSB | 0.027 .. 0.098 | 0.023 .. 0.090 | 0.031 .. 0.109 | model, weights from the extracted DAC | met |
| `inl`: peak INL, each of 20 seeds | <= 1 LSB | 0.031 .. 0.077 | 0.024 .. 0.073 | 0.034 .. 0.085 | model, weights from the extracted DAC | met |
| `sndr`: 97 kHz full-scale sine, each of 20 seeds | >= 58 dB | 61.62 .. 61.75 | 61.79 .. 61.86 | 61.37 .. 61.50 | model, noise on | met |
| `sndr_stretch` | >= 60 dB | as `sndr` | | | model | stretch, met |
| `model_agreement`: 8 DC inputs | <= 1 LSB | 0 LSB | 0 LSB | 0 LSB | model against transistors | met |
| `logic_bench`: failed checks | 0 | 0 (14,460 checks, 86 conversions) | | | RTL around the model, Icarus | met |
| `logic_reset`: unknown outputs | 0 | 0 | | | RTL, Icarus | met |
| `flow_violations` | 0 | 0 | | | stock OpenROAD flow, sky130hd | met |
| `flow_setup_slack`, 5% derate | >= 0 ns | 1.17 ns (worst of slow, slow_cold, fast) | | | OpenROAD | met |
| `flow_hold_slack`, 5% derate | >= 0 ns | 0.30 ns (worst of slow, slow_cold, fast) | | | OpenROAD | met |

DNL and INL come from noise-free transitions (DR-5) and SNDR from a coherent 4,096-point sine with
the decision noise on; the offset is left out of `linearity` (it moves every code alike) and taken
from the offset search in `agree` (the extracted core's systematic offset, with no mismatch draw:
+0.29, +0.25 and +0.37 mV at tt, ss and ff). The model's bit weights come from the cdac charge bench
on the extracted DAC, where every unit has its own mismatch draw. The flow's Liberty views are at
1.60 V (slow, below the 1.62 V minimum) and 1.95 V (fast, below the 1.98 V maximum).

The drawn DAC alone (`signoff/cdac.toml`, same run, extracted):

| Row | Bound | tt | ss | ff |
|---|---|---|---|---|
| `dac_settle`: MSB step to 1/4 LSB | <= 60 ns | 10.6 ns | 14.9 ns | 8.1 ns |
| `top_plate_parasitic_p` / `_n`: the arrays' wiring and drivers | <= 500 fF | 370.6 / 370.5 fF | 370.6 / 370.5 fF | 370.9 / 370.4 fF |
| `top_plate_parasitic_match` | <= 1% | 0.025% | 0.024% | 0.13% |
| `dac_area`: both arrays with their drivers | <= 40,000 um^2 | 32,256 um^2 (238.9 x 134.9 um) | | |

The project's own rows (design review and budgets) in `signoff/schavo.toml`, same run, core and DAC
extracted:

| Row | Bound | tt | ss | ff |
|---|---|---|---|---|
| `cta_gain_at_trip` (DR-2), VCMI 0.5 / 0.6 / 0.7 V | >= 10 | 14.71 / 14.73 / 14.70 | 16.11 / 16.10 / 15.99 | 13.00 / 13.01 / 12.99 |
| `cta_vds_min` (DR-2), VCMI 0.5 / 0.6 / 0.7 V | >= 100 mV | 347 / 428 / 510 mV | 325 / 409 / 501 mV | 415 / 494 / 574 mV |
| `decision_time_vcmi`, VCMI 0.5 / 0.7 V | <= 120 ns | 64.1 / 64.1 ns | 72.9 / 73.1 ns | 56.0 / 56.0 ns |
| `tail_reset_release` (R2-1) | >= 65 ns | 103.3 ns | 112.4 ns | 92.7 ns |
| `latch_regeneration` (RV-1): LFIRE to OUT or OUTB at VDD/2 | <= 30 ns | 3.7 ns | 6.6 ns | 2.5 ns |
| `cta_gain_at_trip_ff_low_supply` (RV-1), ff at 1.62 V | >= 10 | | | 11.56 |
| `tail_reset_release_ff_cold` (RV-1), ff at -40 C | >= 65 ns | | | 83.3 ns |
| `decision_time_ss_hot` (RV-1), ss at 105 C | <= 100 ns | | 78.5 ns | |
| `cta_vds_min_ss_hot` (RV-1), ss at 105 C | >= 100 mV | | 142 mV | |
| `code_error_vcmi` (R2-1), VCMI 0.5 / 0.7 V | <= 1.5 LSB | 0 / 0 LSB | see the crossings | see the crossings |
| `testmode_vcmi` (R2-1), VCMI 0.5 / 0.7 V | 0 | 0 / 0 | see the crossings | see the crossings |
| `top_plate_window` (DR-9): margin inside -0.2 V .. VDD + 0.2 V | >= 0 V | 0.34 V | 0.18 V | 0.50 V |
| `top_plate_window_vcmi` (DR-9), VCMI 0.5 / 0.7 V | >= 0 V | 0.28 / 0.40 V | see the crossings | see the crossings |
| `input_tg_ron` (DR-3) | <= 500 Ohm | 122 Ohm | 402 Ohm | 67 Ohm |
| `sampling_error` (DR-3) | <= 0.5 LSB | 0.05 LSB | 0.21 LSB | 0.03 LSB |
| `dac_sign` (DR-1) | 0.24 .. 0.26 | 0.250 | 0.250 | 0.250 |
| `dac_settle` (DR-8 bench): MSB step to 1/4 LSB | <= 60 ns | 10.6 ns | 14.9 ns | 8.1 ns |
| `dac_dnl_nominal` (DA-1): the extracted arrays, no mismatch draw | <= 0.1 LSB | 0.039 LSB | 0.035 LSB | 0.051 LSB |
| `dac_inl_nominal` (DA-1): the same | <= 0.1 LSB | 0.035 LSB | 0.032 LSB | 0.047 LSB |
| `decision_noise` (an estimate from .noise on the CTA) | <= 350 uV | 175 uV | 129 uV | 236 uV |

Also printed by the same run: a DAC side's capacitance (`dacw.ctot_pf`) 9.83 / 11.95 / 8.09 pF at
tt / ss / ff (9.47 / 11.52 / 7.70 pF on the schematic before the DAC was drawn: each unit gains about
0.38 fF of top-plate strap over its own bottom plate); the top plate's parasitic as the model takes
it, with the top-plate switches and the core's input (`cpar_p`) 526 / 533 / 531 fF; the core's own
supply current clocked at 3.2 MHz (`decision.idd_core_ua`) 9.6 / 7.7 / 13.0 uA; the CTA output
common-mode drop at the latch's trip 1044 / 1010 / 1027 mV; the offset mean over 40 seeds 0.04 /
0.01 / 0.08 mV; the decision's memory band (`offset.hyst_mv`) within -0.04 .. +0.04 mV, one step
of the search. The offset split by device group is in `doc/offset_split.md`.

Planted faults, each passing on the clean design and caught on a copy: `input_tg_phase_swap` (a
patch to `circuits/bpdrv.spice`) by `track` at tt on the schematic (`input_tg_ron` 155.8 kOhm
against 500); `cdac_bits_swapped` (two bits' capacitor counts exchanged in `circuits/cdac.spice`) by
`make model-check SCHEMATIC=1`, one model run at tt on the schematic (peak DNL 64 LSB against 0.8);
`tcode_read_live` (a patch to `rtl/sar_ctrl.sv`) by `logic_bench`; `latch_gate_wrong_output` (a
patch to `layout/cta_cmp.tcl`, rebuilt by `make layout`) by LVS in `signoff/core.toml`; and
`cdac_column_wrong_bit` (a column pair of bit 7 drawn as bit 8 in `layout/cdac.tcl`) by LVS in
`signoff/cdac.toml`. The two circuit faults are caught on the schematic because every other bench
simulates the drawn DAC from its layout, which a patch to its schematic does not reach (MR-1).

Longer model records outside CI (`make dnl`, `make sndr`, 20 seeds at each of tt, ss and ff, in
`doc/records/`, run before the DAC was drawn, on the schematic DAC's weights): peak DNL 0.129 LSB at
most by transitions and 0.188 LSB by code density with the noise on; SNDR of a 16,384-point sine
61.4 dB at least; every seed met. The supply current split between the blocks (`make power-split`)
is in the datasheet.

Run times (DR-6, RV-5, DA-4), from the same run, printed by `scripts/run_times.py` after the
sign-off: wall seconds of each run on one thread (a co-simulated deck also keeps an Icarus thread
busy; a command bench's run counts its own simulations and model runs), `signoff/core.toml` and
`signoff/cdac.toml` on 1 core each beside `signoff/schavo.toml` on 8:

| Bench | Runs | Shortest | Longest | Sum |
|---|---|---|---|---|
| `decision` (core alone) | 3 | 14.8 s | 29.9 s | 75 s |
| `dacw` (DAC alone) | 3 | 65.9 s | 107.4 s | 270 s |
| `dacpar` (DAC alone) | 3 | 1.6 s | 57.3 s | 64 s |
| `offset` | 120 samples | 23.4 s | 37.5 s | 57.2 min |
| `decision` | 15 | 12.1 s | 21.7 s | 212 s |
| `conv` | 5 | 11.0 min | 12.5 min | 58.5 min |
| `testmode` | 5 | 12.1 min | 15.6 min | 68.4 min |
| `power` (one conversion after a settled start) | 1 | 6.5 min | 6.5 min | 6.5 min |
| `linearity` (model) | 63 samples | 13.6 s | 21.1 s | 16.1 min |
| `agree` (model and a transistor conversion) | 3 | 11.2 min | 12.6 min | 36.3 min |
| `noise` | 3 | 1.9 s | 2.5 s | 7 s |
| `logic` | 1 | 0.2 s | 0.2 s | 0.2 s |
| `flow` (stock OpenROAD flow, one thread) | 1 | 2.7 min | 2.7 min | 2.7 min |
| `track` | 3 | 41.5 s | 60.1 s | 145 s |
| `dacw` | 3 | 37.3 s | 41.0 s | 117 s |

About 261 run-minutes in all. The core's configuration ended in 58 s and the DAC's in 203 s;
`signoff run signoff/schavo.toml` took 2,215 s wall, 2,172 s of it for its rows and 43 s for its
three faults. The whole of CI (`.ci/run`, wall): 38 min 0 s (2,280 s), **over the 30-minute aim**,
and the whole-converter decks take 11 to 15.6 min a run against the plan's 10 minutes (listed in
`signoff/pending` as DA-4). The drawn DAC makes each conversion deck about 1.7 times as long as with
the schematic DAC (8 min 58 s against 5 min 18 s for `conv` at tt, side by side on an otherwise
quiet machine): its 2,316 MIM units (268 of them the edge dummies on VSS), 1,984 wiring capacitors
and 504 transistors against 22 capacitor banks and 394 transistors. Before the DAC was drawn the same
CI took 27 min 2 s (commit 1b51d08).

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
layout that its cells name is built first. The committed table is the whole run on the drawn core
and DAC (`make crossings JOBS=7` on the tree of commit b3dd92f, 2026-12-23, 58 of 58 runs, every row
met; 3.0 CPU hours, 36 min wall); the worst figures: decision 78.5 ns and the CTA pair's least Vds
142 mV at ss, 1.62 V, 105 C; gain at the trip 11.5 at ss, 105 C and ff, 1.62 V; latch regeneration
21.7 ns at sf, 1.62 V, -40 C, res and cap low; the input path's Ron 402 Ohm at ss, 1.62 V, -40 C, res and cap
low; the DAC's settling 23.5 ns at ss, 105 C; the top plates' margin 0.11 V at ss with VCMI 0.5 V. A case beyond the rows, ss at 105 C with VCMI 0.5 V, is listed in `signoff/pending` (CX-2).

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
- `benches/`: plain ngspice decks; `conv`, `testmode`, `overrange`, `power` and `macro_conv` are
  generated by `scripts/benchgen.py` from `tests/cases/` and say so.
- `layout/`: the Magic scripts that draw the comparator core (`cta_cmp.tcl`), the DAC (`cdac.tcl`,
  with its driver rows from `cdac_drv.tcl`), the top-plate switches (`topsw.tcl`) and the VCM divider
  (`vcm.tcl`) from the kit's device generators, and the macro (`schavo.tcl`, from the blocks' GDS and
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
