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
| `cdac` | `circuits/cdac.spice` | both binary arrays of `cap_mim_m3_1` units (bit k one instance, m = mult = 2^k) with their drivers and dummies |
| `topsw` | `circuits/topsw.spice` | top plates to VCM and to each other while TOP |
| `vcm` | `circuits/vcm.spice` | `res_high_po` divider to VDD/2 with a MOS decoupling capacitor |
| `cta` | `circuits/cta.spice` | the charge-transfer preamplifier |
| `latch` | `circuits/latch.spice` | PMOS-input StrongARM latch |
| `cta_cmp` | `circuits/cta_cmp.spice` | the core: CTA, latch, clock phases, SR stage |
| `schavo` | `circuits/schavo.spice` | the macro: all of the above, the clock buffer and the SAR logic |
| `sar_ctrl` | `rtl/sar_ctrl.sv` | the SAR logic (normal and tester modes); `rtl/sar_cosim.sv` wraps it for ngspice's d_cosim |

The comparator core `cta_cmp` is drawn (`layout/cta_cmp.tcl`, Magic, the kit's device generators and
standard cells, routed by the script): the CTA pair (upper left, five MIM banks below it: tail,
the two mirrored output banks, tail, kick) and the latch's PMOS pair are common-centroid with dummies,
the two timer resistors lower right. Layout of `build/layout/cta_cmp.gds`, 189.7 x 45.6 um,
rendered by `make layout-png` (`scripts/layout_png.py`):

![cta_cmp layout](doc/cta_cmp_layout.png)

## Results

All figures below are from the schematic (every analog block as hand-written transistors with
estimated wire loads; no block is drawn yet, so none is extracted, and the model is not built yet).
Run: `signoff run signoff/schavo.toml` as CI runs it (`.ci/run` on a clean clone, 2026-12-23, fixed
seeds), verdict SIGNOFF OPEN: every row that failed is one whose bench is not built yet (`signoff/pending`);
corners tt (1.8 V, 27 C), ss (1.62 V, -40 C, res and cap high), ff (1.98 V, 105 C, res and cap low).

| Row | Limit | tt | ss | ff | Netlist | Status |
|---|---|---|---|---|---|---|
| `offset_sigma`: offset sigma, 40 seeds | <= 2 mV (extracted) | 1.26 mV | 1.10 mV | 1.60 mV | schematic | met on the schematic; the extracted core is pending |
| `offset_sigma_stretch` | <= 1 mV | 1.26 mV | 1.10 mV | 1.60 mV | schematic | stretch, not met (gates nothing) |
| `decision_time`: 1 mV input | <= 120 ns (extracted) | 48.4 ns | 56.9 ns | 42.4 ns | schematic | met on the schematic; the extracted core is pending |
| `code_error_typ`: 8 DC inputs | <= 1.5 LSB | 0 LSB | | | transistors, logic co-simulated | met |
| `code_error`: 8 DC inputs | <= 3 LSB | 0 LSB | 0 LSB | 0 LSB | transistors, logic co-simulated | met |
| `testmode`: wrong decisions at +/-2 LSB | 0 | 0 | 0 | 0 | transistors, logic co-simulated | met |
| `supply_current` at 200 kS/s | <= 50 uA | 15.8 uA (3.9 uA of it reference charge; by hand, one conversion, RV-1 comparator) | | | transistors, logic as kit gates | met |
| `dnl`, `inl`, `sndr`, `model_agreement` | | | | | model | pending: the model is not built yet |
| `logic_bench`, `logic_reset`, `flow_*` | | | | | | pending: the logic's command benches are not built yet |

The project's own rows (design review and budgets), same run:

| Row | Bound | tt | ss | ff |
|---|---|---|---|---|
| `cta_gain_at_trip` (DR-2), VCMI 0.5 / 0.6 / 0.7 V | >= 10 | 12.68 / 12.65 / 12.61 | 13.57 / 13.53 / 13.46 | 11.38 / 11.35 / 11.32 |
| `cta_vds_min` (DR-2), VCMI 0.5 / 0.6 / 0.7 V | >= 100 mV | 544 / 624 / 704 mV | 534 / 615 / 697 mV | 590 / 670 / 750 mV |
| `decision_time_vcmi`, VCMI 0.5 / 0.7 V | <= 120 ns | 48.4 / 48.4 ns | 56.8 / 57.1 ns | 42.4 / 42.4 ns |
| `tail_reset_release` (R2-1) | >= 65 ns | 79.4 ns | 84.9 ns | 72.0 ns |
| `code_error_vcmi` (R2-1), VCMI 0.5 / 0.7 V | <= 1.5 LSB | 0 / 0 LSB | 0 / 0 LSB (by hand) | 0 / 0 LSB (by hand) |
| `testmode_vcmi` (R2-1), VCMI 0.5 / 0.7 V | 0 | 0 / 0 | not run | not run |
| `top_plate_window` (DR-9): margin inside -0.2 V .. VDD + 0.2 V | >= 0 V | 0.32 V | 0.11 V | 0.49 V |
| `top_plate_window_vcmi` (DR-9), VCMI 0.5 / 0.7 V | >= 0 V | 0.26 / 0.39 V | 0.04 / 0.18 V (by hand) | 0.42 / 0.48 V (by hand) |
| `input_tg_ron` (DR-3) | <= 500 Ohm | 118 Ohm | 382 Ohm | 69 Ohm |
| `sampling_error` (DR-3), after a fitted delay of 14.5 / 26.1 / 11.1 ns | <= 0.5 LSB | 0.04 LSB | 0.19 LSB | 0.02 LSB |
| `dac_sign` (DR-1) | 0.24 .. 0.26 | 0.250 | 0.250 | 0.250 |
| `dac_settle` (DR-8 bench): MSB step to 1/4 LSB | <= 60 ns | 9.5 ns | 13.3 ns | 6.9 ns |

Also printed: a DAC side's capacitance (`dacw.ctot_pf`) 9.47 / 11.52 / 7.70 pF at tt / ss / ff (unit
9.25 / 11.25 / 7.51 fF; MSB 4,733 / 5,759 / 3,849 fF); the comparator core's own supply current
(`decision.idd_core_ua`, clocked at 3.2 MHz) 6.9 / 5.4 / 9.6 uA; the offset mean over 40 seeds -0.14 /
-0.13 / -0.13 mV; the decision's memory band (`offset.hyst_mv`) within -0.16 .. +0.08 mV, the
numerical band of gear at reltol 1e-4 (see `benches/offset.spice`).

"By hand" marks runs outside CI: `signoff sim signoff/schavo.toml conv --corner ss` and `--corner ff`
on the same netlists as the CI run (the `--corner` flag runs the VCMI rows there too): `conv` at ss and
ff with VCMI 0.5 and 0.7 V converts all 8 inputs exactly (0 LSB); the least top-plate margin, 0.04 V,
is at ss with VCMI 0.5 V (the upper side: 1.78 V against VDD + 0.2 V = 1.82 V). `testmode` at ss and ff
with VCMI 0.5 and 0.7 V was not run.

`supply_current` is from the one-conversion `power` deck, run by hand on the schematic with the RV-1
comparator (`signoff sim signoff/schavo.toml power --corner tt -j 1`, 2026-12-23): 15.77 uA for code
170, the deck's input (3.87 uA of it reference charge). Before the RV-1 timers the same deck gave
15.40 uA at code 170 and 14.74 uA at code 512, whose mean, 15.07 uA, stood within 1% of the
two-conversion deck's 15.2 uA over the same codes (the CI run above). The deck starts from the
operating point in the logic's reset state and averages over CLK rising edges 1 to 17, one whole
conversion, DONE included.

Run times (DR-6), as CI ran them (the run above), 8 jobs at once on 8 cores (the co-simulated decks
each also keep an Icarus thread busy): `decision` 9 to 13 s a run, `offset` 21 to 35 s a sample (120
samples), `track` 20 to 25 s, `dacw` 17 to 18 s, `conv` 5.8 to 6.6 min, `testmode` 7.0 to 7.5 min,
`power` 14.5 min (the longest single run, on the two-conversion deck); the whole of CI (`.ci/run`,
wall): 21 min 0 s. The plan budgets 10 min for a whole-converter deck and 25 min for CI. The
two-conversion `power` deck was over its budget (its 244 synthesised gates at transistor level beside
the converter). The one-conversion deck takes 6.7 CPU min (user plus system time of the run above
under `time`; 7.2 min wall on a loaded machine), within the budget; the two-conversion deck's
14.5 min is the CI run's figure above, quoted, not rerun.

## Overrange and the crossings

`overrange` (generated from `tests/cases/overrange.csv`) converts INP at VDD with INN at VSS, an input
near mid-scale (code 511), INN at VDD with INP at VSS, then an input near full scale (code 1020), the
sources at the rails behind their 1 kOhm. It runs with the crossings, outside CI. Schematic, the
comparator with the RV-1 timers, run by `make crossings RUNS="decision-ff_lowv overrange-ff overrange-ss"
JOBS=2` (2026-12-23; each run is `signoff sim crossings/crossings.toml overrange --corner ss` or `ff`):

| Corner | Codes | `code_err_lsb` | Top plates, lowest / highest | Lowest with in-range inputs only |
|---|---|---|---|---|
| ss (1.62 V, -40 C) | 1023, 511, 0, 1020 | 0 | -0.17 / 1.64 V | 0.11 V |
| ff (1.98 V, 105 C) | 1023, 511, 0, 1020 | 0 | -0.31 / 1.68 V | 0.24 V |

Every code is right, and the conversion after each overload is unharmed. With a rail input the
first trial takes the input-side top plate to about VCM + (0.6 V - VDD) Ct/(Ct + Cp), below
-0.2 V at ff: the DR-9 window, which is set for in-range inputs, does not hold for inputs at the
rails (`top_window_v` -0.11 V at ff, 0.03 V at ss).

`make crossings` runs each block's shortest bench once at the crossings of
`crossings/crossings.toml` (its own corners and the project's bounds, no locked file), one
`signoff sim` a bench and corner into `build/crossings/`, `JOBS` at a time (default 6), and writes
`doc/crossings.md` with `scripts/crossings_table.py`. `decision`, `offset` (10 seeds), `track` and
`dacw` run at 13 crossings; `conv` and `testmode` at ss and ff with VCMI 0.5 and 0.7 V, and
`overrange` at ss and ff. `BENCHES=`, `CROSSINGS=` or `RUNS=` (BENCH-CORNER) restrict the runs, and
the table then marks itself partial and names the runs that did not run. `crossings/crossings.toml`
must name the same cells, schematics and layouts as `signoff/schavo.toml` (else nothing runs), and a
layout that its cells name is built first. The whole table waits for the drawn core.

## Set-up

The project needs the sign-off tool `signoff` (on PATH), ngspice 45 with d_cosim, Icarus Verilog,
Yosys with read_slang, Python 3, the layout tools Magic, Netgen and KLayout (with its Python module
`klayout`, which the interpreter `$PYTHON_EXE` provides) and the sky130A kit under `$PDK_ROOT`. Then:

    make typ     # the main job: the 8 DC inputs converted at tt, every analog block as transistors, the logic co-simulated
    make test    # builds the logic, runs the project's tests and `signoff run` on each configuration, prints signoff/pending

Only a last line `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that all that
failed stands in `signoff/pending`, which lists every row not met yet and every part of the
specification not built yet.

Other commands of the specification:

    make conv CORNER=ss VDD=1.62 TEMP=-40    # the 8 DC inputs at one corner
    make mc BLOCK=cta_cmp SEEDS=40           # comparator offset over mismatch seeds, at tt
    make testmode CODE=0x200 VIN=+2LSB       # one forced-code decision (after one of the other sign)
    make crossings JOBS=6                    # each block's shortest bench at the crossings (doc/crossings.md)

    make layout                              # the comparator core's GDS, build/layout/cta_cmp.gds (Magic)
    make pex                                 # its extraction and the decision bench on the extracted core, tt
    make layout-png                          # doc/cta_cmp_layout.png from the built GDS (KLayout's Python module)

`make model`, `make dnl`, `make sndr` and `make flow` are not built yet: they say so and exit
non-zero. CI is `.ci/run`, which installs what it uses and runs `make test`.

## Layout of the repository

- `circuits/`: one block a file, hand-written SPICE; `circuits/sar_logic_cosim.spice` is the logic's
  co-simulation view.
- `rtl/`, `synth/`: the SAR logic; `synth/sar_ctrl.ys` and `synth/gates2spice.py` make the
  transistor-level view of the synthesised gates for the `power` bench (`build/synth/sar_logic.spice`,
  built by `make logic`, not committed).
- `benches/`: plain ngspice decks; `conv`, `testmode`, `overrange` and `power` are generated by
  `scripts/benchgen.py` from `tests/cases/` and say so.
- `layout/`: the Magic script that draws the comparator core (`cta_cmp`) from the kit's device
  generators; `make layout` writes its GDS under `build/`.
- `crossings/crossings.toml`: the crossings' configuration (outside CI), with the same cells, schematics
  and layouts as `signoff/schavo.toml` (a test holds the two in step).
- `scripts/`: the project's measurement code (code extraction from a run, the ideal-code formula);
  `tests/`: its tests, the Makefile's argument checks and the logic's self-checking bench;
  `tests/faults/`: the planted faults, each a patch that `signoff run` applies to a copy.
- `signoff/`: `schavo.limits.toml` and `core.limits.toml` (the specification's locked limits, copied
  unchanged), `schavo.toml` (the converter's configuration: every bench simulates the extracted core),
  `core.toml` (the drawn core alone: DRC, LVS, extraction, the decision bench), `pending`.
- `doc/offset_split.md`: the comparator's offset split by device group (`scripts/offset_split.py`)
  and how the core was sized from it.
- `doc/design_review.rst`: the review table, with every finding of the design reviews and every
  planted fault, its severity, its fix and the test or run that covers it.
- `doc/failures.md`: the design failures met, each with its cause and fix.
- `doc/crossings.md`: the runs at the specification's crossings, a table generated by `make crossings`
  (`scripts/crossings_table.py`); it is committed from the whole run, on the drawn core.
