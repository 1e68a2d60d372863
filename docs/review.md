# Review table

Each finding of the plan's design review (DR-1 to DR-9) and of the second reading of the plan
(R2-1, R2-2, in `doc/design_review.rst`), with the test or run in this project that shows it and its
status. Runs are `signoff run signoff/schavo.toml` (CI) unless named otherwise; rows are the project's
own rows of `signoff/schavo.toml` where no locked row applies. Every figure here is from the schematic
(no block is drawn yet); the figures themselves stand in the README's results with their runs.

| # | Finding | Test or run | Status |
|---|---|---|---|
| DR-1 | The decision's sign inverted the converter | `conv` converts the 8 DC inputs, both halves of the range (rows `code_error_typ`, `code_error`); `dacw` prints `dr1_ratio`, 0.25 only with the right sign (row `dac_sign`); `tests/test_adc.py` checks the ideal-code formula's sign both ways. The model's sign test comes with the model. | run in CI; the model's test is pending with the model |
| DR-2 | The CTA's drop could not both turn on the PMOS latch at ss and keep the NMOS saturated with gain at ff | The CTA parks its tail through its own pair and moves a fixed charge by a kick capacitor; the latch pair is pfet_01v8_lvt. `decision` prints `cm_drop_mv`, `vds_min_mv`, `gain_trip` beside `tdec_ns` at tt, ss, ff and at VCMI 0.5, 0.6, 0.7 V (rows `cta_gain_at_trip`, `cta_vds_min`, `decision_time_vcmi`). | run in CI; the crossings are built (`make crossings`) and run in part (`doc/crossings.md`) |
| DR-3 | The input TG had a dead band at ss, 1.62 V, -40 C | Input TGs, top-plate switches and the VREFP switch are low-Vt. `track` prints `ron_max_ohm` (the MSB input path over 0..1.2 V, body effect included) and `track_res_lsb` (a near-Nyquist full-scale sine through 1 kOhm, sampled against the source after a fitted constant delay) at each corner (rows `input_tg_ron`, `sampling_error`). | run in CI; the crossings are built (`make crossings`) and run in part (`doc/crossings.md`) |
| DR-4 | `decision` and `offset` could read an SR stage's stale decision | Every measured decision follows one of the opposite sign; a missing crossing or a wrong +/-20 mV decision prints `tdec_ns` as the whole CLK-low phase (156.25 ns, over the limit), so the row fails; a missing clock or phase crossing voids the run; `offset` fails its run on a wrong +/-20 mV decision or a missing read. The planted fault `latch_supply_cut` (`tests/faults/latch_supply_cut.patch`) cuts the latch's supply: `decision_time` reads 156.25 ns and fails (`signoff run`, faults check). | run in CI |
| DR-5 | DNL on a noisy model would fail on noise alone | `linearity` with a code-density ramp or noise-free transitions, and a script test with ideal weights and noise on. | not built yet (pending with the model) |
| DR-6 | CI would not fit its 30-minute aim | `offset` bisects with `alter` inside one `.control` loop, no reset; each bench's run time and the CI wall time stand in the README's results. | run; see the README for the times |
| DR-7 | An undecided SR output could enter the logic as an unknown | The comparator's bridge in `circuits/sar_logic_cosim.spice` has one threshold (in_low = in_high = VDD/2); `conv` and `testmode` run at ss in CI. The logic's reset test in Icarus comes with the `logic` bench. | run in CI; the reset test is pending with the `logic` bench |
| DR-8 | The MIM unit is about 9.3 fF, not 8 fF | `dacw` prints each bit's capacitance, the dummy's and the total at each corner. | run in CI |
| DR-9 | The top-plate window was too tight, and VCMI widens it | `conv` prints the top plates' extremes and `top_window_v`, the margin inside -0.2 V .. VDD + 0.2 V, at every corner and at VCMI 0.5 and 0.7 V at tt (rows `top_plate_window`, `top_plate_window_vcmi`). `overrange` prints the same with inputs at the rails, where the window is not held (-0.32 V at ff). | run in CI; the crossings are built (`make crossings`) and run in part (`doc/crossings.md`) |
| R2-1 | The CTA's tail was not reset after the top plates move for the first decision | The core resets the tail in every CLK-high phase whatever EN, and releases it after the DAC has settled (`decision` prints `trst_ns`, row `tail_reset_release`); `conv` and `testmode` run at VCMI 0.5 and 0.7 V (rows `code_error_vcmi`, `testmode_vcmi`). | run in CI |
| R2-2 | Tester mode could return one code with another code's decision | The logic captures TCODE and TEST at the falling edge of cycle 3 and updates DOUT and CMPO with DONE; `testmode` writes each code mid-way through the previous conversion and checks DOUT and CMPO just before the next DONE; `tests/rtl/tb_sar_ctrl.sv` changes TCODE after capture. | run in CI |
