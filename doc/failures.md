# Design failures

One note for each design failure met while building Schavo: the symptom, its cause, the fix, and the
run that showed it (a `signoff sim` bench at a corner, on the schematic unless it says otherwise).

## Comparator core (`circuits/cta.spice`, `latch.spice`, `cta_cmp.spice`)

- **No tail reset.** Symptom: the +20 mV decision came out 0 (`decision`, tt). Cause: the long-channel
  threshold inverter's slow edge swallowed the reset pulse, so the tail never went low and parked
  above cutoff. Fix: two kit inverters sharpen the edge before the pulse gate.
- **Model check at ss.** Symptom: a hand run of the ss deck stopped on a parameter check of the kit's
  `dlygate4sd3_1` (its hvt pfet at -40 C). Cause: the delay cell's device, outside the range that
  its model card checks. Fix: the delays are the core's own slow inverter and MOS capacitor, so the
  core does not depend on that check being off.
- **Wrong decision at ss.** Symptom: the -20 mV decision came out 1 (`decision`, ss). Cause: the same
  missing reset pulse at ss; the tail parked high and the drop at the latch was only ~0.16 V. Fix: as
  above.
- **Gain too low.** Symptom: `gain_trip` 6.5 at tt (`decision`, tt). Cause: the kicked pair (W/L 1.4,
  no tail capacitor) went into strong inversion. Fix: pair w = 12, l = 3 um, a 32-unit tail capacitor,
  a 14-unit kick capacitor: 10.6 at tt, 9.6 at ff.
- **Gain below 10 at ff.** Symptom: `gain_trip` 9.6, then 10.5 at ff (`decision`, ff). Cause: the latch
  fired before the transfer near cutoff had finished. Fix: the latch-fire RC from 300 to 510 um of
  resistor and the tail capacitor from 32 to 48 units: 11.35 at ff, with ss `tdec_ns` 56.9.
- **A false memory band in the offset search.** Symptom: in 10 of 12 samples the reads after +20 mV
  and after -20 mV disagreed over 0.3 to 1.25 mV (`offset`, tt, 12 samples). Cause: trapezoidal
  integration at reltol 1e-4 makes a decision within ~0.3 mV of the flip point follow the time-step
  history, which differs with the previous decision; shown by the same trial flipping with the step
  size while the CTA's output difference at the latch's firing kept its sign. Fix: `.option
  method=gear` in both comparator benches, and the offset search reads both sides (two interleaved
  bisections, `hyst_mv` printed).
- **A real memory of ~5 uV.** Symptom: -5.4 uV of band towards the opposite of the last decision
  (`offset`, tt, trapezoidal at reltol 1e-5). Cause: the NAND SR stage loaded its driving inverter
  according to the held state, and that inverter switches during regeneration. Fix: two inverters on
  each latch output, then a NOR holding pair: 0.06 uV.

- **The planted latch-supply fault not counted as caught.** Symptom: `signoff run`'s faults check
  reported that no item of `decision_time` went from pass to fail: with the latch's supply cut the
  deck quit with exit code 1 and no figure, which is an error, not a failed row (CI on a clean clone).
  Cause: the bench treated a comparator that does not decide like a broken bench. Fix: a wrong
  +/-20 mV decision or a missing OUT/OUTB crossing now prints `tdec_ns` as the whole CLK-low phase,
  156.25 ns, which misses the 120 ns limit; only a missing clock or phase crossing voids the run. With
  the fault, `decision_time` reads 156.25 ns at tt; without it, 48.4 ns as before.

- **Timers that did not track the transfer (RV-1).** Symptom: at crossings outside the corners,
  `gain_trip` 9.95 (ff, 1.62 V, 105 C, res and cap low), `trst_ns` 64.3 (ff, 1.98 V, -40 C) and 61.1
  with `tdec_ns` 81.4, 47 ns of it the latch regenerating (sf, 1.62 V, -40 C, low) (`decision`,
  schematic, 1 mV, VCMI 0.6 V). Cause: the latch fires on a poly-RC timer. Where the timer is fast
  and the NMOS slow, it fires on a small common-mode drop, so the latch's PMOS pair starts with little
  overdrive; where the supply is low, the transfer near cutoff is cut short. Fix, in three tries at the
  same crossings: (1) kick 17, tail 58 units, R1 680 um, R2 600 um: gain >= 12.1, reset release
  >= 67.7 ns, but the CTA pair's least Vds fell to 111 mV at ff, 1.98 V, 105 C, res and cap high, VCMI
  0.5 V; (2) kick 16, tail 55 units, R1 700 um, R2 600 um: every crossing met (gain >= 11.6, release
  >= 69.3 ns, decision <= 66 ns, least Vds 167 mV), though the latch still took 24 ns to regenerate
  at sf, 1.62 V, -40 C; (3) with the latch sized for offset (below) and its input pair at l = 1.5 um
  instead of 2, the latch regenerates within 21 ns there: decision 45 to 66 ns, gain >= 12.2, release
  >= 69.3 ns, least Vds 155 mV at the three corners and nine crossings, VCMI 0.5, 0.6 and 0.7 V. Kept as rows at the corners that `at` reaches
  (`cta_gain_at_trip_ff_low_supply`, `tail_reset_release_ff_cold`, `decision_time_ss_hot`,
  `cta_vds_min_ss_hot`, `latch_regeneration`); the rest in `make crossings`.
- **Offset sigma 1.6 mV at ff, near the 2 mV limit (RV-2).** Symptom: `offset_sigma` 1.60 mV at ff
  (40 seeds), against a 1 mV stretch row. Cause, measured by `scripts/offset_split.py`
  (doc/offset_split.md): the CTA pair (12 / 3 um) and the latch's minimum cross-coupled devices gave
  about equal shares, ~1 mV each. Fix: the CTA pair to 18 / 4.5 um (1.26 mV), then the latch's
  cross-coupled devices to six times their area: 0.80 / 0.75 / 0.89 mV at tt / ss / ff on the
  schematic, in the first of the three tries allowed.

## Comparator core layout (`layout/cta_cmp.tcl`)

- **A timer resistor missing from the GDS.** Symptom: a `res_high_po` was missing from a GDS that
  Magic wrote after an extraction in the same session, so LVS could not match the timers. Cause: the
  extraction in that session. Fix: the Magic session that draws the core writes the GDS and extracts
  nothing; `signoff` extracts from the GDS.
- **An odd serpentine.** Symptom: LVS split D1 from the 700 um resistor's end, and DRC found a
  local-interconnect island under the minimum area (li.6) at that end (`signoff run
  signoff/core.toml --only drc,lvs`, 35 pieces of 20.01 um). Cause: a snake of an odd number of
  pieces ends at the bottom, while the script contacts both ends at the top. Fix: an even number of
  pieces, 34 of 20.6 um; Magic extracts 700.53 um.
- **A late tail reset on the extracted core.** Symptom: at ss, 1.62 V, 105 C the reset ended 151 ns
  after CLK rose, 5 ns before the kick, and the -1 mV decision after +1 mV never came
  (`signoff sim signoff/schavo.toml decision --corner ss`, extracted layout: `decision_time_ss_hot`
  and `cta_vds_min_ss_hot` not measured); the schematic ends it at 111 ns there. Cause: every net
  ran up to one channel above the tallest device (the CTA pair), so the reset timer's slow nodes
  took wiring that the schematic does not hold: D1 18 fF, the threshold inverter's output N1 12 fF
  (3.4 fF of it to D1, a Miller capacitance across the inverter), the pulse stage's Q1 15 fF. The
  same deck without the wiring on N1 alone ended the reset at 127 ns. A first fix (threshold
  inverters beside their readers, free tracks beside the slow nodes) left the reset at 140 ns and
  `cta_vds_min_ss_hot` at 70 mV (at least 100). Fix: the slow nodes (D1, N1, Q1, D2, N3) wired on
  their own low tracks just above their devices: D1 11.1 fF, N1 3.4 fF, Q1 5.1 fF. With the latch's
  outputs low as well (below) and the latch's cross-coupled devices at 3 / 0.3 and 1.5 / 0.3 um, the
  reset ends at 127.8 ns there, `cta_vds_min_ss_hot` reads 189.2 mV and `decision_time_ss_hot` 79.4 ns.
- **A latch offset from its own wiring.** Symptom: with the latch's inner nodes XP and XN on low
  tracks too (one above the other), the -1 mV decision after +1 mV never came, at tt, ss and ff
  (`signoff run signoff/core.toml`, extracted layout). Cause: the upper net's stubs were longer; XP
  took 7.9 fF and XN 9.8 fF on nodes of ~10 fF of devices, and XP rose first whatever the input.
  Fix: XP and XN back in the channel as a matched pair, where their stubs are long and alike (16.6 fF
  each); only the latch's outputs LP and LN, whose loads are larger, run low (12.5 and 13.6 fF, from
  32 and 34 fF in the channel).
- **The latch-supply fault went blind.** Symptom: `latch_supply_cut` patched
  `circuits/cta_cmp.spice`, and with the core's layout key every bench simulates the netlist
  extracted from the GDS, which the patch never reaches. Fix: the fault removed; the core's layout
  fault is planted on the layout script (`latch_gate_wrong_output`, rebuilt by `make layout`, caught
  by LVS).
- **Slow regeneration on the extracted core (RV-1).** Symptom: on the extracted core, at sf, 1.62 V,
  -40 C, res and cap low, the latch took 44.4 ns to regenerate (`tregen_ns`, 30 ns allowed) and the
  decision 91.4 ns; 20.5 ns and 60 ns on the schematic (`decision` at the crossing `sf_rclo` of
  `crossings/crossings.toml`). Cause: the routing adds ~17 fF to each of the latch's inner nodes and
  ~14 fF to its outputs, and at that crossing the timer fires on the least common-mode drop (0.73 V),
  so the latch's input pair has the least current to charge them. Tries on the extracted core: the
  input pair at l = 1 um: 28.3 ns; at w = 6, l = 1: 29.6 ns; more kick (18 and 60 units): 13.9 ns, but
  at ss, 1.62 V, 105 C the drop grew to 1.27 V and the CTA pair's least Vds fell to 66 mV with a gain
  of 7.5 (rows `cta_vds_min_ss_hot` and `cta_gain_at_trip` lost); a later latch fire, R2 700 um: 38.8 ns,
  and R2 800 um with the input pair at l = 1 um: 21.0 ns, with the decision at ss, 105 C at 90.7 and
  101.4 ns (100 ns allowed). Fix: the input pair at
  w = 5, l = 0.8 um: 21.7 ns, decision 69 ns; at ss, 105 C the least Vds is 142 mV and the gain 11.5.
  Left: at ss, 105 C with VCMI 0.5 V (no row; a crossing beyond the specification's corners) the
  pair's least Vds is 81 mV and the gain at the trip 8.1; the comparator still decides within 79 ns.

## DAC, switches and VCM (`circuits/tgate.spice`, `bpdrv.spice`, `cdac.spice`, `topsw.spice`, `vcm.spice`)

- **Slow ss track run.** Symptom: `track` took 3.3 min at ss, with dynamic gmin stepping failing at
  every point. Cause: the Ron `.dc` sweep re-solved the whole DAC's operating point at -40 C. Fix: Ron
  read from a slow input ramp inside the transient: 68 s.
- **Top-plate leakage at 105 C.** Symptom: `track` at ff gave 28 LSB on one sample. Cause: the open
  top-plate switches (low-Vt, 20/40 um at minimum length) leaked ~0.5 uA with the top plates near the
  rails; during a conversion the plates hold their charge for 3.4 us. Fix: the switches are long
  (L = 0.5 um) and narrow (4/8 um): `track_res_lsb` 0.03 LSB at ff, 0.20 at ss (a first try at 1/2 um
  gave a 74 ns aperture delay and 0.9 LSB at ss).
- **Noisy weights at ss.** Symptom: `dacw` gave c9/c0 = 508.5 at ss. Cause: integrating the held
  source's current picked up solver ripple. Fix: weights from top-plate voltage steps with the plates
  floating, scaled by one held MSB charge: 512.17.
- **Dummy read high.** Symptom: `dacw` read the dummy at 10.65 fF against a 9.24 fF unit (tt). Cause: the
  current integral spanned the TRK edge, which kicks all 22 bottom plates. Fix: the dummy weighed
  against bit 0 by top-plate voltage: 9.22 fF.

- **VREFP overlapped the input switch at track start.** Symptom: 78 fC of overlap charge on the MSB at
  tt (a scratch break-before-make bench of `bpdrv`). Cause: the input TG's pfet gate fell fast through a
  2 um nfet before the NAND pulled the VREFP gate up. Fix: that pull-down is 0.42/0.5 um for every bit:
  23 fC, 1.5 us before sampling, so the sampled charge does not see it.
- **The input switch's nfet came on before VREFP was off.** Symptom: a gap of -0.1 ns at tt, -0.54 ns at
  ss (the same bench). Cause: the gate inverter switched early and fast and the NAND's pull-up had a
  high threshold. Fix: a 0.84/0.5 um pull-up and a low-Vt pull-up in the NAND: +0.05 ns at tt, -0.22 ns
  at ss by the estimate.
- **A track error that followed the solver's step.** Symptom: the leaner driver read 1.97 LSB of
  `track_err_lsb` at tt against 0.40 for the first cut (`track`, tt). Cause: the bench's `tran 10n 11u`
  had no maximum step, so the sampled values followed the step; with a 2 ns maximum both drivers read
  1.95 LSB and 14.5 ns. Fix: the bench runs with a 2 ns maximum step.

- **Top plates beyond the DR-9 window at each bit cycle.** Symptom: `top_window_v` -0.05 V at tt
  (`conv`, tt, first-cut driver): XN reached -0.25 V for ~2 ns at the first bit cycle, and with the
  leaner driver `conv` at ss and ff read -0.05 and -0.13 V (XN -0.33 V at ff). Cause: at a DP edge one
  bit's bottom plate falls and another's rises; the VREFN nfet (full VDD on its gate) pulled its plate
  down about three times as fast as the low-Vt VREFP pfet (1.2 V of drive) pulled the other up, so each
  top plate first took the falling step alone (a scratch bench of two drivers on one top plate: 0.2 V
  of undershoot at every corner). Fix: the VREFN nfet at 0.005 k um (from 0.016 k) and the NOR's
  pull-up at 1.05/0.35 um, so that both switches turn on within 0.21 ns of each other and pull alike:
  25 to 64 mV of undershoot in the same bench.
- **A plate left floating, kicked up.** Symptom: a 225 mV bump above its starting level on the high top
  plate at ss (the same bench). Cause: VREFN turned on 0.76 ns after VREFP, so the MSB plate floated
  while bit 8 moved. Fix: the NOR pull-up above.

- **Low-Vt pfet leakage at the lowest supply.** Symptom: XN drooped 15 mV (11.3 LSB) in the 34 us
  afloat at 20 kS/s (`droop`, ff at 1.62 V, code 1020 at VCMI 0.5 V). Cause: the low-Vt pfet at
  L = 0.5 um leaks about 1.8 nA/um 0.16 V from conduction, and XN had two (XTN's and XTD's). Fix:
  `topsw` as two nfets only, no XP-XN switch: 0.016 LSB.
- **The XP-XN switch dropped with the old nfet size.** Symptom: `sampling_error` 0.47 LSB at ss with
  4.5 / 0.5 um nfets. Cause: the differential charge now settles through two switches in series, and
  the nfet at VCM is near threshold at ss, cold. Fix: two fingers of 6 / 0.5 um a side.
- **A parked core in the droop bench.** Symptom: 1.3 LSB of "droop" whatever the switches. Cause: with
  CLK held high the CTA's tail creeps 0.17 V in 34 us and pulls the upper plate. Fix: the core is
  clocked and the plates compared at the same phase 11 cycles apart.
- **Solver tolerance in the droop bench.** Symptom: 0.08 LSB of drift at reltol 1e-4. Fix: the deck
  runs at 1e-5.
- **The wake left VCM low.** Symptom: VCM at the first sampling instant after power-down 20 mV under
  the divider's value at tt (`pd`, first cut with 8 um pfets and a 3 um nfet). Cause: the upper leg's
  two pfets read about 0.85 kOhm more than the lower leg's nfet. Fix: see the next one.
- **A pfet's leakage lifted VCM.** Symptom: the divider held VCM at 1.039 V at ff, 1.98 V, 105 C, 49 mV
  over VDD/2, once the upper leg's pfet was 16 um (a bench of the block alone). Cause: the off wake
  pfet leaked about 0.15 uA from the divider's top into VCM. Fix: the upper leg switched by two 16 um
  pfets in series and the lower leg's nfet at 1 um: VCM at VDD/2 within 5 mV at ff, and the wake
  within 4 mV of it at tt, ss and ff.
- **The nfets alone broke the top-plate window.** Symptom: `top_window_v` -0.11 V at ss, VCMI 0.6 V
  (XN at 1.93 V) and -0.21 V at VCMI 0.5 V (`conv`, ss). Cause: as track starts DP returns to 0 at
  the drivers before TRK takes them off the references, and the N side's bottom plates swing from
  VREFN to VREFP: XN rises 1.1 V in 1 ns, and the nfet, 0.8 V over VCM on its gate, sinks only
  about 50 uA at ss, -40 C. Fix: a high-Vt pfet clamp on TOPB beside each nfet, 2 x 8 / 0.15 um:
  +0.16 V (2 x 4 um left -0.005 V at VCMI 0.5 V).
- **The clamps' first drawing.** Symptoms: poly.2 between the pfets' gates and the nfets' gate pads;
  LVS found two TOPB nets (the inverter halves not joined); TOP coupled 0.755 fF into XP and 0.607 fF
  into XN, a differential injection at TOP's fall. Fix: the pfet row raised, the halves joined on
  metal2 across the axis, the XP and XN drops moved beside the inverter (0.665 and 0.628 fF).
- **A well tap too far.** Symptom: Magic's LU.3 (p-diffusion over 15 um from an n-tap) at the 16 um
  pfets' feet (`vcm` DRC). Fix: a tap strip down the well's right side.
- **dacw with a clock cycle before the step.** Symptom: `settle_ns` 288 ns at tt with the core on the
  top plates (FR-3, a first cut that gave the core one CLK-low phase). Cause: the tail reset about
  95 ns after CLK rose left the pair's tail recharging through the input device that was on, and its
  gate charge pulled the floating XN 2.6 mV after the MSB edge. Fix: CLK held high from the start,
  the state while the DAC settles after a trial's rising edge (the tail then sits at 1.16 V, the pair
  off).

## DAC layout (`layout/cdac.tcl`, `layout/cdac_drv.tcl`)

- **The outer columns short of a neighbour.** Symptom: in a first extraction of one array (straps
  over the columns, no lines between them), bit 9's top-to-bottom-plate parasitic came to 0.3825 fF a
  unit against 0.3837 for bits 8 to 6, 0.63 fF short over the bit, and the MSB's transition moved
  by an estimated -0.09 LSB of the 0.1 LSB that the wiring may take (`signoff extract` of the array
  alone, the per-bit couplings read from its netlist). Cause: a strap's fringe reaches the next
  column's bottom plate, and the two outer columns, both bit 9, have a ring column on one side, whose
  strap is on VSS. Fix: a metal4 VSS line between every two straps, so that every column sees VSS on
  both sides: bits 9 to 6 within 0.0001 fF a unit, the estimate -0.03 LSB. The top plate's
  parasitic in the array grew from 57 to 339 fF a side (370 fF with the drivers, row
  `top_plate_parasitic_p`, limit 500).
- **A second array that was never placed.** Symptom: the GDS held one array, the N side's (a picture
  of a first build with stand-in driver rows). Cause: Magic does not place a second instance of a cell
  where an identical one already sits, and both arrays were fetched at the origin before the N side
  was flipped and moved. Fix: the N array is fetched away from the first and then moved. The driver
  rows met the same with generated devices, each now made at a position of its own and then moved.
- **Track lines crossing at the channel.** Symptom: DRC found metal1 spacing and width errors where
  four bit lines of a gap dropped onto their tracks (`signoff run` on the array with a test channel).
  Cause: lines 0.28 um apart have no room for a via pad between them. Fix: below the ring the lines
  fan out to 0.66 um, in two levels of jogs that cross nothing.
- **Bottom-plate metal3 too near the channel.** Symptom: KLayout's capm.2b_a (1.2 um between a
  bottom plate's metal3 and other metal3) and Magic's capm.11 at the first track's drops. Cause: the
  channel began 0.6 um below the ring. Fix: 1.2 um. The kit's KLayout deck codes capm.2b, capm.3 and
  capm.11 on metal2, so metal2 is also kept 0.14 um from every capm (the tabs' pads are wide, not
  tall).
- **A driver row left floating in simulation.** Symptom: with the rows' shared pins drawn in two
  pieces but not yet declared `joined` in `signoff/schavo.toml`, `track` at tt read 43.6 LSB of
  `track_res_lsb`, the cdac charge bench a negative cn0, and `conv` stopped (`signoff sim`, tt,
  extracted DAC). Cause: the extraction kept the N row's supplies, references and logic inputs apart
  from the ports, so that row floated. Fix: the pieces are `joined` in every configuration that lists
  `cdac`: 0.048 LSB, cn0 9.7 fF, codes exact.
- **A duplicated subcircuit with `.param` lines.** Symptom: `dacpar` on the schematic stopped with
  "Undefined parameter [w1n]" (`signoff sim signoff/cdac.toml dacpar --schematic`, tt). Cause: the deck's
  own include of `cdac.spice` and signoff's copy of the schematic both define `bpdrv`, and ngspice
  cannot read a second definition whose sizes are `.param` lines inside it. Fix: the sizes are
  parameters of the `.subckt` line, with their reasons beside them.
- **Driver rows (from the notes kept while drawing them).** The channel between the logic rows had
  ordering cycles between pins from above and below that shared a column: a pin that would close a
  cycle is refused while the devices are placed. DRC found metal3 pads under their least area in the
  metal1-to-metal4 stacks (now 0.66 um long), two pins of one net reaching a track from opposite sides
  too close (they now share a column or keep a full pitch) and n-well notches (the row's well now
  reaches lower). The dummy driver's tied DP had no room for its gate pin until the tie went through
  a rail strip of its stack. The N row first came out 120.75 um wide, over the array's 117 um, with
  its three rows advancing slice by slice together; they now advance independently: 114.4 um.

- **The input path's Ron measured on a copy.** Symptom: with the DAC drawn, `track`'s copy of the
  MSB driver (a schematic `bpdrv`) would have judged `input_tg_ron` on a circuit that no longer stands
  in the converter. Cause: the copy was there to keep a slow `.dc` sweep of the whole DAC out of the
  bench (3.3 min at ss, above). Fix: the sweep is back, on the extracted DAC itself, drawing 10 uA
  from the MSB's bottom plate: 402 Ohm at ss, the longest `track` run 60 s (CI of b3dd92f).
- **The model fault not counted as caught.** Symptom: `signoff run signoff/schavo.toml`'s faults check
  reported that `make model-check SCHEMATIC=1` exited with 2 and did not print "above the 0.8 LSB
  bound" (CI on a clean clone of d9a6d37). Cause: the new rows `dac_dnl_nominal` and
  `dac_inl_nominal` use the same nominal linearity run, so with the bits swapped `signoff sim` itself
  exited 1 on their miss, and the target stopped before its own check. Fix: the target goes on to
  `scripts/records.py check`, which reads the run and fails on a run that gave no DNL
  (`tests/test_make.py::test_model_check_fails_when_the_run_is_missing`).
- **A failing configuration's log not printed.** Symptom: in the same CI run the log of
  `signoff/schavo.toml` was missing from CI's output, while those of the two passing configurations
  were there. Cause: make runs its recipes with `-e`, so the subshell that runs a configuration ended
  at the non-zero exit of `signoff run`, before it printed the log. Fix: the exit code is taken with
  `&& rc=0 || rc=$?`.

## SAR logic (`rtl/`, `synth/`, `flow/`, `circuits/sar_logic_cosim.spice`, `tests/rtl/`)

- **False unknown outputs.** Symptom: the logic bench reported unknown outputs after reset. Cause:
  Icarus's `$isunknown` on a concatenation. Fix: the test reads `(^outs) !== 1'bx`.
- **Isolation cells in the netlist.** Symptom: `stat` listed `lpflow_inputiso1p_1`. Cause: abc chose
  low-power isolation cells. Fix: `-dont_use *lpflow* -dont_use *probe*`.
- **The kit's library not found.** Symptom: Yosys stopped at `read_liberty`. Cause: Yosys does not
  expand `$PDK_ROOT` in a script. Fix: a shell line in `synth/sar_ctrl.ys` links the library into
  `build/synth/` and fails when it is missing.

- **A tie decided against the transfer.** Symptom: the logic bench's first conversion, at exactly
  Vind = 0 (the threshold of code 512), came out 511 (`signoff sim signoff/schavo.toml logic`, tt).
  Cause: the model kept a bit only when the comparator's input was strictly positive, where the
  transfer's floor puts the threshold itself in the upper code. Fix: a tie keeps the bit
  (`model/schavo_model.sv`); the bench's inputs stay 0.25 LSB from any threshold, and a script test
  converts Vind = 0.
- **The bench's failure lines without their case.** Symptom: the logic bench's FAIL lines printed an
  empty case name. Cause: Icarus 13 returns an empty string for `?:` with a `$sformatf` operand.
  Fix: an `if` in `tests/rtl/tb_schavo.sv`.
- **One slow corner missed a cold path.** Symptom: with the flow's slow corner at 100 C only, timing of
  the routed logic at ss, -40 C, 1.60 V showed a removal slack of -0.07 ns on RST_N (`make flow`).
  Cause: at 1.60 V the kit's cells are slower cold than hot. Fix: the flow repairs at slow, slow_cold
  and fast (`flow/config.mk`); the flow bench reports the worst of the three.
- **Hold slack thin after routing.** Symptom: 0.09 ns of hold slack left at the fast corner with a
  hold margin of 0.1 ns (`make flow`). Fix: `HOLD_SLACK_MARGIN` 0.3 ns: 0.30 ns after routing.

- **Labels off the pins' metal.** Symptom: LVS of the routed block alone left ports open, and 25 of
  its 39 labels lay off drawn metal (`signoff run` on the block, tt). Cause: the flow's GDS writer
  puts a DEF pin on the pin purpose only (met2.pin, met3.pin), which is not made, and the router's wire
  stops inside the pin. Fix: `flow/pin_metal.tcl` (the flow's pre-final hook) draws each signal pin's
  shape as a special wire of its own net on its own metal.
- **Cells that differ from the kit's.** Symptom: Magic's full rules gave 54 licon.8a errors in the
  routed block, all in clkdlybuf4s15_1 and buf_16. Cause: the flow's own copy of the library differs
  from the kit's in six cells (poly, contacts or implant), and the flow writes its copy into the GDS.
  Fix: those six cells are `DONT_USE_CELLS` in `flow/config.mk`.

- **A flop with two asynchronous controls.** Symptom: yosys-slang refused WAKE's flop, set by PD and
  cleared by RST_N ("multiple asynchronous loads unsupported"). Fix: two flops with one asynchronous
  control each and a `nor2b`; the first takes PD's rising edge, so WAKE follows PD's edges (a RST_N
  released while PD is high leaves WAKE low, a rule in the datasheet).
- **A latch for PD's memory.** Symptom: slang's latch with reset came out as a plain `dlxtp` with
  gate logic on its enable, which races when RST_N is released. Fix: dropped for the PD-clocked flop.
- **Unknown outputs at power-up in the bench.** Symptom: `tb_schavo` found every output unknown with
  PD held at 1 from time 0. Cause: in Icarus the reset `arst_n` never saw a falling edge. Fix: the
  bench drives PD out of its unknown state before the reset (a simulator artefact).
- **The tie cell's spare output.** Symptom: `gates2spice` stopped on the tie cell's unused output.
  Fix: it gets a net of its own.
- **Outputs timed to 161 ns.** Symptom: TOP, EN, TRK and the rising half of DP were given 161 ns
  instead of 5 ns in the flow's timing. Cause: the rising-edge `set_output_delay -min 0` had no
  `-add_delay`, which dropped the falling-edge maximum. Fix: `-add_delay` (`flow/constraint.sdc`);
  the outputs still meet 4.5 ns with about 2 ns to spare.

## Top-plate switches, VCM and the macro (`layout/topsw.tcl`, `vcm.tcl`, `schavo.tcl`, `scripts/pex_merge.py`)

- **The VCM divider's tap corner.** Symptom: three DRC runs in a row failed at the divider's substrate
  taps (li.3, then li.5 and licon.7, then difftap.3). Cause: the right-hand tap ran into the bottom
  strap's tap, and the contact row had too little li and diffusion around its ends. Fix: the side tap
  starts 0.7 um up; li 0.08 um and diffusion 0.125 um beyond the contact row (topsw's taps likewise).
- **Fingers merged as one wide device.** Symptom: three nfet_01v8 fingers of 0.84 / 0.15 um drew 9%
  more current at VGS = 1.8 V and 42% more at 0.6 V as one 2.52 um device, and 2% / 20% less as
  w = 2.52 nf = 3 (ngspice, tt, against the three fingers). Cause: the kit's models are binned in w and
  scale their threshold shift with w. Fix: the merge keeps each finger's w and writes m = mult = the
  count, which gives the fingers' current to the last digit and the mean of their draws.
- **A pin table that Tcl read as a command.** Symptom: the macro's script stopped with `invalid command
  name "0"` while reading the logic block's labels. Cause: a bus label `dout[0]` written bare into a
  Tcl file is a command substitution. Fix: `scripts/gds_pins.py` braces every net name.
- **Lone via pads on the left row's stubs.** Symptom: the first macro's DRC failed met3.6 (least area) at the
  left row's DAC-code stubs. Cause: each channel track ran from the riser to the right row's pins only,
  so the left row's stubs ended on lone via pads. Fix: a track spans its riser and both rows' pins.
- **The clock input shorted to VSS.** Symptom: LVS: "the ports VSS and CLK are shorted". Cause: the
  kit row's VSS via stack stood 0.26 um from the clock input's metal2 line, and their pads touched.
  Fix: the stacks moved to the row's end tap.
- **topsw on the DAC's bit lines.** Symptom: LVS of the macro: VDD held bit 9's bottom plate (P side)
  with its driver's devices. Cause: topsw sat in the gap between the driver rows up to y = -3.7 um,
  where the left array's bit lines come down the gap to their tracks (metal1 from y = -6.2 um up,
  bit 9's metal2 track to x = 109.9 um); topsw's VDD strap and its metal2 feed crossed them. Fix:
  topsw's top at y = -7.0 um, its feeds below the bit lines' tracks.
- **The abstract left metal 5 open over the arrays.** Symptom: the first LEF's metal-5 obstruction
  reached only y = -20.9 um, under the lowest metal 5 that the macro draws, not over the arrays (MR-5).
  Cause: Magic's `-hide` abstract blocks the area of the layers the cell draws, and the obstruction
  layers are locked in the kit's technology, so painting them did nothing. Fix: the obstruction layers
  are unlocked and painted in a cell of their own (in the top cell they would cut the metal under them),
  placed after the GDS is written; `lef_blockage` checks the result.
- **A configuration that named the file it was to make.** Symptom: `signoff extract signoff/macro.toml
  schavo` stopped: "there is no file build/extracted/schavo_merged.spice". Cause: the macro's
  `extracted` key names the merged netlist that the extraction is for. Fix: make extracts through a
  copy of the configuration without that key.
- **The first trial after the drivers left the input.** Symptom: at ss, code 1020, the extracted macro's
  XN reached 1.881 V, 0.26 V past VDD + 0.2 V, 3 ns after TRK fell (`make crossings
  RUNS=macro_conv-ss`; the waveforms of a copy of the run). Cause: the logic loaded the first trial
  (0x200) at the same falling edge as TRK's, and in the routed block DP9 reached the right-hand driver
  row about 1 ns after TRK: for that ns every N-side bottom plate headed for VREFP (the code 0), then
  the MSB's came back. Co-simulation's bridges change both at once, so the converter's benches never
  showed it. At tt the same race cost the macro an LSB (code 3's centre converted as 2, 1020's as
  1019). Fix: the first trial (and TEST and TCODE) are taken at the falling edge of cycle 2, a
  cycle before TRK falls, while the drivers hold the bottom plates on the input (`rtl/sar_ctrl.sv`,
  both logic benches' references); row `macro_top_window` in `signoff/macro.toml`. After it, at tt:
  codes 3 and 1020 exact, the window's margin 0.50 V (`signoff sim signoff/macro.toml macro_conv
  --corner tt`, extracted macro).
- **A planted schematic fault that stopped a build.** Symptom: in the first clean-clone CI of the
  drawn macro, the faults check of `signoff/schavo.toml` failed: `cdac_bits_swapped` "exited with 2"
  instead of printing its DNL. Cause: the DAC's merged netlist depended on `circuits/cdac.spice`, so the
  patched copy re-extracted the drawn DAC against the patched schematic, whose LVS refused it, and
  `make model-check` stopped before its run. Fix: the merged netlists depend on the layout only (signoff
  matches them against the schematic at every run); the next clean-clone CI (8b08b6f) caught all three
  faults.
- **Two conversions over the run budget.** Symptom: the extracted macro's conversion of codes 3 and
  1020 in one run took 16 min (busy machine) and over 15 min on a quiet one, against 10 min a run
  (`signoff sim signoff/macro.toml macro_conv --corner tt`). Cause: its logic is about 2,700
  transistors of the routed block; 75% of a run is ngspice's matrix load (device evaluation), about
  100 s a simulated us; a tolerance change (abstol, vntol, chgtol) was slower and grounding the
  logic's couplings saved nothing. Fix: one conversion a run, the code a point of the row.

- **The extracted macro miscounts at ff (not mended).** Symptom: at ff, 1.98 V, 105 C, TOP fell a
  cycle early (1,095 ns) and stayed low 8 cycles, not 11; code 3 gave no DONE and code 1020 gave 273
  (`make crossings`, runs macro_conv-ff). At ss and tt the same macro converts both codes exactly.
  Cause: not isolated; the core's left-end supply feed was ruled out by a run without it (same
  result). Listed as MA-8 and in `signoff/pending`.

## Clock limiter (`circuits/clklim.spice`, `layout/clklim.tcl`)

- **The gain at 20 kS/s.** Symptom: with CLK at 320 kHz, 50% duty, the CTA's gain at the latch's trip
  was 7.66 at ff and 5.32 at ff, 1.62 V (`decision --at tclk=3.125e-6`; limit 10). Cause: the tail
  parks from its reset's release to CLK's fall, 1.45 us instead of 60 ns, and creeps up. Fix: the
  limiter ends the internal CLK-high phase at most about 0.2 us after it began: 12.1 and 10.4.
- **A charging timer.** Symptom: Tmax ranged 164 to 228 ns over the corners, ff at 1.62 V the
  shortest, with an inverter in the clock's path (a block bench). Fix: the timer's node precharged
  while A is low and discharged through the resistor once A rises, A straight into the output
  gate: the ff corners within 5 ns of each other.
- **Drawn Tmax 5% long.** Symptom: 210 ns at ff drawn against 200 ns in the schematic. Cause: wiring
  capacitance on the timer's node. Fix: the MOS capacitor 4.8 um long, not 5: 203 ns.
- **A rail missing between kit cells.** Symptom: LVS found XDP's source and the row's well floating.
  Cause: the kit cells' rails end at each cell's edge, and the switch column between cells had none.
  Fix: the rail drawn across the gap, the tap cell at the row's end.
- **Spacing at the drawn devices.** Symptom: three DRC rules broken (implants within 0.38 um of the
  kit cells', facing gate pads). Fix: the switch column and the pads moved apart.
- **A serpentine's length.** Symptom: 10 um pieces extracted as 142.9 um, 9.64 um pieces as 137.85 um,
  and LVS refused the length. Cause: the bends add 2.9 um. Fix: 9.8 um pieces (140.09 um).
- **A print step too fine.** Symptom: "timestep too small" at the first 1 ns edge of the block bench
  at a 0.02 ns print step. Fix: 0.05 ns.

## Whole converter (`circuits/schavo.spice`, `benches/conv.spice`, `testmode.spice`, `power.spice`)

- **A 40 us deck over its time.** Symptom: `conv` at tt had not finished after 20 minutes. Cause:
  ~6,700 equations, most of them in the 22 bottom-plate drivers, at reltol 1e-4. Fix: the
  whole-converter decks run at reltol 1e-3 with the KLU solver (their figures resolve whole LSBs).
- **The top-plate window not computed.** Symptom: `conv` printed an error for `top_window_v` (tt).
  Cause: `{vdd}` used inside `.control`, where deck parameters are not expanded. Fix: the supply is
  measured (`meas ... avg v(vdd)`).
- **The first conversion wrong at ff.** Symptom: code 3 read as 5 (8 at VCMI 0.7 V) and XN at -0.22 V,
  only in the first conversion after reset (`conv`, ff, and at VCMI 0.5 and 0.7 V). Cause: ngspice
  takes the operating point with every bridge of the co-simulated logic at 0, before the logic is
  first evaluated, so TOP was 0 there: the top plates floated (0.12 V at 105 C, set by leakage), and
  when TOP closed at 1.5 ns they pulled VCM from 0.99 to 0.25 V; the divider (~375 kOhm against ~22 pF)
  needs ~8 us a time constant, so the first samples were taken with the top plates' common mode far
  below VDD/2. On the chip, RST_N low holds TOP = 1 from power-up. Fix: TRK and TOP cross the bridge
  inverted (`rtl/sar_cosim.sv`, turned back by a kit inverter in `circuits/sar_logic_cosim.spice`), so
  the operating point is the reset state: every code exact at tt, ss and ff and at VCMI 0.5 and 0.7 V.
- **`make testmode` read no data.** Symptom: found by reading the Makefile: the deck wrote `one.dat` and
  the post-script read `testmode.dat`. Cause: the deck's name set the data file's name. Fix: the
  generated deck is `build/make/testmode/testmode.spice`.

- **A counter that raced in the extracted macro at ff.** Symptom: TOP fell two cycles early and the
  conversion was cut (`macro_conv`, ff, MA-8). Cause: at reltol 1e-3 a trapezoidal step over a clock
  edge let `cnt[0]` take its own next value again 0.5 ns after the edge, a fault of the simulation
  (the same deck counted right at 1e-4 and with Gear, and the flow's hold slack is 0.30 ns). Fix:
  the decks with the logic as transistors run with Gear (`scripts/benchgen.py`).
- **Probes that stopped a run.** Symptom: ngspice stopped with "in term: v(xdut.xlog_..._cnt[0])" in
  `wrdata` after a 7 minute run. Cause: the brackets of a bus bit read as an index. Fix: each probed
  net brought out through 1 GOhm to a plain-named node.
- **The power-down current from the reference's capacitor.** Symptom: -0.012 uA at tt (`pd`, first
  cut). Cause: the reference pin's current was read as the power bench reads it, from the 100 nF's
  voltage, which is solver noise at nanoamperes. Fix: an ammeter at the pin: 0.033 uA.
- **A bus's wire estimate on the wrong port.** Symptom: none in a run; the gates view's wire loads
  were placed on ports by position (`port_list[14:27]`), which PD's new port would have shifted by
  one. Fix: the wired ports named (`synth/gates2spice.py`).
- **The synthesised gates raced at ff after the wake.** Symptom: the first conversion after power-down
  gave no DONE at ff, TOP rising five cycles early (clean-clone CI of d5fe6f2, `pd`, ff). Cause: the
  synthesised netlist has one clock net and no hold buffers, unlike the routed block. Fix: the bench
  simulates the routed block's netlist (`build/flow/sar_logic_lvs.spice`): code 1020 exact at ff.
- **A time reversal in the co-simulation at 20 kS/s.** Symptom: "time reversal in Icarus Shim VPI"
  and no value (the same CI run, `lowrate`, ff at 1.62 V). Cause: at a 10 ns print step ngspice
  stepped back past an event the co-simulated logic had already taken, once the clock limiter shaped
  CLK's edges. Fix: a 5 ns step: codes 3 and 1020 exact (3.3 min; 1 ns also right, in 9.3 min).
- **A co-simulated power-down deck.** Symptom: the `pd` deck with the co-simulated logic and a held
  copy of the gates for the logic's leakage ran slower than with the gates themselves (2.3 us in 3.5
  min, `build/`). Fix: the gates, with Gear.
- **Time-outs at ss on a slower host.** Symptom: `conv` at ss passed its 30 minutes and `droop` at ss
  its 5, so `code_error`, `model_agreement`, `top_plate_window` and `droop_low_rate_corners` had no
  value at ss (clean-clone CI of 6702c3f, SIGNOFF FAIL schavo, 40 of 44 spec items; the same benches as
  41c331d's run). Cause: every run took 2 to 3 times as long as in the CI of 41c331d (an `offset` sample
  53.7 to 106.7 s against 23.7 to 46.4 s, `conv` 23 to 30 min against 9.4 to 9.8), while the minutes had
  been set at 2 to 4 times the run times seen then; on this host an ngspice run also takes about twice
  its time alone when eight run at once (`offset` at tt, 40 samples: 31 s alone, 62.5 to 71.7 s at 8 at
  once, 42.7 to 62.3 s at 4). Fix: `patience = 3` in each configuration, which triples every time-out
  and leaves the minutes unchanged, the KLU solver in the droop deck (at ss 407 s against 469 s side by
  side; the figures moved by at most 2.5%, 0.0192 to 0.0196 LSB at ff, 1.62 V), and one droop case a run
  (codes 3 and 1020 as the rows' `at` points, each run about half as long); run afterwards two at a
  time, the three `conv` runs at ss took 19.5 to 20.7 min each with every code exact, and `droop` at ss
  264 s (469 s in a later run beside one other: the host's speed varies by nearly 2 to 1 within an
  hour). In the clean-clone CI of 12619f6 the longest `conv` run took 29.1 min and `pd` 26.1 min, each
  inside its tripled time. The figures outside the CI runs come from runs by hand in a clone of 6702c3f,
  on the extracted core, DAC, topsw, vcm and clklim: the offset sample alone, one offset deck by
  ngspice; at 8 and 4 at once, `signoff sim signoff/schavo.toml offset --corner tt -j 8` (and `-j 4`);
  KLU against the default solver, the droop deck that signoff wrote at ss, run twice side by side by
  ngspice, with and without `klu`; `conv` and `droop` at ss, `signoff sim signoff/schavo.toml conv droop
  --corner ss -j 2`; the 469 s, the same droop deck by ngspice.

## Model and its benches (`model/`, `scripts/model.py`, `benches/cdac_charge.spice`, `benches/noise.spice`)

- **Figures named with quotes.** Symptom: the cdac charge bench printed `cp5""_ff = 295.877`, and
  the command found none of its figures (`signoff sim signoff/schavo.toml linearity`, tt). Cause:
  ngspice's echo keeps the quotes used to end a variable's name. Fix: the figures are `cp5`, `cn5`
  (in fF), with no suffix after the variable.
- **A deck's instances misread.** Symptom: the linearity command stopped with "no subcircuit for
  0.35)}". Cause: the check of called subcircuits took the last word before any `=` on an X line,
  and a parameter expression with a space split into two words. Fix: the subcircuit is the word
  before the first word holding `=` (`scripts/spicedeck.py`).
- **A one-seed check that ran twenty.** Symptom: `make model-check` ran 20 samples and refused to
  judge. Cause: `signoff sim` runs a bench's rows' samples unless told otherwise. Fix:
  `--samples 0`, one run without a mismatch draw.
- **KLU and .noise.** Symptom: with `option klu` ngspice 45 refuses `.noise` and the control block
  carries on, so a low figure could come out. Fix: the noise bench sets `.option sparse` and fails any
  point whose noise did not run.
- **Weights rounded between analyses.** Symptom: with no mismatch draw, the N side's bit 0 weighed
  11.2414 fF against the P side's 11.2393 fF, and the N dummy 11.2 fF (`make model CORNER=ss`).
  Cause: each AC analysis makes a plot of its own, and the first analysis's currents were carried to
  the next ones as ngspice variables, which keep six significant digits. Fix: the weights are formed
  from the analyses' vectors by plot name (`ac1.vxn#branch`), and the bench fails if the analyses'
  plots are not the ones it names.
