Design review
=============

The plan was reviewed before any circuit existed (DR-1 to DR-9), read again against the
specification (R2-1, R2-2), and reviewed once more with the landed converter before the drawn core
and the model (RV-1 to RV-7). The drawn core's crossings added CX-1 to CX-6, and the model, the
logic's bench and flow and the datasheet's runs added MD-1 to MD-12. The plan for the drawn DAC,
the drawn macro and its modes was reviewed with the signed-off converter (MR-1 to MR-7), and drawing
the DAC added DA-1 to DA-4. The drawn DAC was reviewed (FR-1 to FR-5), the power-down and low-rate
plan too (PM-1 to PM-5), drawing the macro added MA-1 to MA-8, and the power-down and low-rate modes MO-1 to MO-10. Each finding was shown on a concrete failing case and then mended in the
plan or the design, or listed. None eases a limit.

The table below holds every finding with its severity, its fix and the bench, row of
``signoff/schavo.toml`` or test that covers it. Severity is decided from the failing case:

- high: the converter as planned fails a binding row.
- medium: a row or a budget is at risk at some corner.
- low: a gap in a test or in the tooling.

A figure is from the schematic unless it says "extracted" (the comparator core or the DAC extracted
from its layout). Later findings and planted faults are added as rows at the end. A finding whose
part is not built yet says so and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 36 7 27 24

   * - #
     - Failing case
     - Severity
     - Fix (or the reason for none)
     - Test or run
   * - DR-1
     - Vind = +0.8 V (code 853). At trial 0x200 the top plates give vxp - vxn < 0, so with
       "XP above XN keeps the bit" every bit inverts and the code comes out 170.
     - high
     - A bit is kept when vxp < vxn, so XP drives the core's INN and XN its INP. ``vos_mv`` is
       signed in the input's frame.
     - ``conv`` on the 8 DC inputs, both halves of the range (rows ``code_error_typ``,
       ``code_error``). ``dacw`` prints ``dr1_ratio``, 0.25 only with the right sign (row
       ``dac_sign``). ``tests/test_adc.py`` checks the ideal-code formula's sign both ways. The
       model's sign: ``tests/test_model.py::test_model_sign_dr1`` (an offset of +2 LSB lowers
       the codes by 2, -2 LSB raises them) and ``conv`` (the model against the transistors at
       every corner, row ``model_agreement``; ``agree`` until FR-1).
   * - DR-2
     - A tail reset to VSS moves C_tail (VCM - Vthn), which varies 3 to 6 times over the corners
       and VCMI. At ss the standard PMOS latch never fires. At ff the drains reach the tail and
       the gain at the latch's trip falls to 3 to 5.
     - high
     - The CTA parks its tail through its own pair at cutoff and moves a fixed charge
       (C_kick dV) by a kick capacitor, whatever Vth, VCM and VCMI. The latch's input pair is
       pfet_01v8_lvt.
     - ``decision`` prints ``cm_drop_mv``, ``vds_min_mv`` and ``gain_trip`` beside ``tdec_ns``
       at every corner and at VCMI 0.5, 0.6 and 0.7 V (rows ``cta_gain_at_trip``,
       ``cta_vds_min``, ``decision_time_vcmi``). The crossings are under RV-1; they are built
       (``make crossings``, outside CI).
   * - DR-3
     - With body effect, Vthn + \|Vthp\| of standard devices is 1.8 to 2.1 V. At ss, 1.62 V,
       -40 C neither device of the input TG conducts for inputs near 0.8 to 1.0 V, so codes 170,
       255, 256 and 853 and tester codes 0x155 and 0x2AA would not track. The VREFP switch has
       only 1.2 V of Vsg against a similar threshold.
     - high
     - The input TGs, the top-plate switches and the VREFP switch are low-Vt. The input path
       stays within 500 Ohm at its worst input, body effect included.
     - ``track`` prints ``ron_max_ohm`` (the MSB input path over 0 to 1.2 V) and
       ``track_res_lsb`` (a near-Nyquist full-scale sine through 1 kOhm, after a fitted constant
       delay) at every corner (rows ``input_tg_ron``, ``sampling_error``), and at the crossings
       (``make crossings``, outside CI). Planted fault F-1.
   * - DR-4
     - A +1 mV evaluation after an earlier 1 gives no crossing, and a failed ``meas`` keeps its
       old value, so ``decision`` and ``offset`` could pass on the SR stage's stale decision. A
       run from an operating point starts the SR stage metastable.
     - low
     - Each measured decision follows one of the opposite sign and is timed from the CLK port to
       OUT/OUTB crossing VDD/2. A missing crossing or a wrong +/-20 mV decision prints the whole
       CLK-low phase (156.25 ns) and fails the row. A missing clock or phase crossing voids the
       run. ``offset`` reads each decision the same way.
     - ``decision`` and ``offset`` (rows ``decision_time``, ``offset_sigma``). The planted fault
       ``latch_supply_cut`` cuts the latch's supply and ``decision_time`` reads 156.25 ns
       (faults check). It goes blind once the core is drawn (RV-3).
   * - DR-5
     - Transition levels by bisection on a model with 0.15 LSB of decision noise give a DNL sigma
       of about 0.2 LSB from noise alone. The peak over 1,022 codes reaches 0.7 to 0.8 LSB on some
       of 20 seeds before any capacitor mismatch.
     - medium
     - DNL and INL from a code-density ramp (at least 64 samples a code, noise on) or from
       transition levels with the noise off, the bench saying which. Noise stays on for SNDR.
     - ``linearity`` (rows ``dnl``, ``inl``) takes DNL and INL from noise-free transitions (a
       ramp of LSB/2 steps and seven rounds of bisection) and SNDR with the noise on. Script tests
       in ``tests/test_model.py``: a model drawing 350 uV of noise with ideal weights shows no DNL
       by transitions (``test_transitions_are_noise_free_dr5``); a code-density ramp of 64
       samples a code with 0.15 LSB of noise and ideal weights gives a peak DNL under 0.4 LSB
       (``test_code_density_of_a_noisy_ideal_quantiser_dr5``). ``make dnl CORNER=tt`` records
       both on 20 seeds (``doc/records/dnl-tt.md``): transitions 0.015 to 0.121 LSB, code
       density with the noise on 0.109 to 0.156 LSB.
   * - DR-6
     - 183 offset bisections with a ``reset`` per step, 10 whole-converter transients and 60
       model runs take 40 to 55 min on 8 cores, against CI's 30-minute aim.
     - medium
     - Bisection by ``alter`` inside one ``.control`` loop, with no reset. Budgets a run:
       ``offset`` 15 s, ``decision`` 20 s, whole-converter decks 10 min, ``linearity`` 30 s a
       sample. CI aims at 25 min.
     - The CI log's wall time and each bench's run time, in the README's results. Continued
       under RV-5.
   * - DR-7
     - In co-simulation an SR output caught mid-transition becomes UNKNOWN at a two-threshold
       bridge, then X in the SAR register.
     - medium
     - The bridge from the comparator to the logic has one threshold (in_low = in_high = VDD/2,
       ``circuits/sar_logic_cosim.spice``).
     - ``conv`` and ``testmode`` at ss (rows ``code_error``, ``testmode``), and the logic's reset
       test in Icarus (``logic`` bench, row ``logic_reset``: every output known while RST_N is
       low, before the first CLK edge after its release, and at every half cycle after).
   * - DR-8
     - The kit's MIM gives 2 fF/um^2 on (2 um + dw)^2, so a unit is about 9.3 fF (11.2 fF at cap
       high), not 8 fF, and a side is 9.5 to 11.5 pF.
     - low
     - The numbers are corrected. No circuit change is needed, because the sampling time constant
       at ss (about 18 ns) still settles in the 1.56 us of track.
     - ``dacw`` prints each bit's capacitance, the dummy's and the side's total at every corner,
       and the MSB step's settling (row ``dac_settle``).
   * - DR-9
     - With VCMI 0.5 to 0.7 V the top plates swing VCM +/-0.7 V. The plan's 0.1 V margin to the
       rails left VCM only 0.80 to 0.82 V at 1.62 V.
     - medium
     - The window is restated: for every in-range input, VCMI 0.5 to 0.7 V and every corner, the
       top plates stay within -0.2 V and VDD + 0.2 V, with VCM about VDD/2.
     - ``conv`` prints the top plates' extremes and ``top_window_v`` (rows ``top_plate_window``
       at every corner, ``top_plate_window_vcmi`` at tt). VCMI 0.5 and 0.7 V at ss and ff run
       with the crossings (``make crossings``, outside CI). Overrange inputs are under RV-7:
       ``overrange`` prints the same extremes and margin with inputs at the rails, where the
       window is not held.
   * - R2-1
     - At the end of track the bottom plates move from VCMI to the DAC's mid-scale, so at
       VCMI = 0.7 V both top plates fall by about 0.1 V. The pair can only pull the tail up, so
       the tail stays above the new cutoff and the first kick spends its charge restoring it. The
       latch then fires late or not at all (a stale MSB or CMPO). A bench that clocks the core
       without stopping, or keeps VCMI at 0.6 V, does not show it.
     - high
     - The tail is reset low in every CLK-high phase, whatever EN, and released only after the
       DAC has settled, by a transistor delay inside the core. EN gates only the kick and the
       latch.
     - ``decision`` prints ``trst_ns`` (row ``tail_reset_release``). ``conv`` and ``testmode`` at
       VCMI 0.5 and 0.7 V (rows ``code_error_vcmi``, ``testmode_vcmi``, at tt).
   * - R2-2
     - The plan did not say when TCODE is read. A tester that writes the next code during a
       conversion would get DOUT of the new code beside the decision taken on the old one, and a
       CMPO stored after the first bit cycle would change while DOUT still showed the previous
       code.
     - high
     - The logic captures TCODE and TEST once a conversion, at the falling edge of cycle 3,
       drives the DAC from the captured code, and updates DOUT and CMPO together with DONE,
       holding both until the next DONE.
     - ``testmode`` writes each code mid-way through the previous conversion and checks DOUT and
       CMPO just before the next DONE (row ``testmode``). ``tests/rtl/tb_sar_ctrl.sv`` changes
       TCODE after capture.
   * - RV-1
     - The latch fires on a fixed poly-RC timer that does not track the NMOS transfer.
       ``decision`` at 1 mV gives ``gain_trip`` 9.95 at ff, 1.62 V, 105 C and ``trst_ns`` 64.3 at
       ff, -40 C. At sf, 1.62 V, -40 C with res and cap low, ``trst_ns`` is 61.1 and ``tdec_ns``
       81.4 (47 ns of it regenerating on a small common-mode drop).
     - medium
     - A drop and timers with margin at the slowest crossing: kick and tail capacitors 16 and 55
       units (from 14 and 48), reset delay R1 700 um (from 600), latch-fire delay R2 600 um (from
       510), the latch's input pair at l = 1.5 um (from 2). Three tries, in ``doc/failures.md``. On
       the schematic, at the three corners and nine crossings with VCMI 0.5 to 0.7 V: gain at the
       trip >= 12.2, reset release >= 69.3 ns, decision 45 to 66 ns, regeneration <= 21 ns.
       Extracted, with the latch's input pair at 5 / 0.8 um (CX-1), at the 13 crossings of
       ``doc/crossings.md``: gain >= 11.5, release >= 81 ns, decision <= 78.5 ns, regeneration
       <= 21.7 ns, least Vds 142 mV.
     - Rows ``cta_gain_at_trip_ff_low_supply`` (ff at 1.62 V), ``tail_reset_release_ff_cold`` (ff at
       -40 C), ``decision_time_ss_hot`` (<= 100 ns) and ``cta_vds_min_ss_hot`` (ss at 105 C), and
       ``latch_regeneration`` (``decision.tregen_ns`` <= 30 ns) at every corner; the other crossings
       in ``make crossings`` (``doc/crossings.md``).
   * - RV-2
     - Offset sigma is 1.60 mV of 2 mV at ff over 40 seeds, before extraction, and the estimate
       itself is uncertain by about 11%. The latch's minimum regenerative devices, divided by a
       gain of 11 to 13, weigh about as much as the CTA pair.
     - medium
     - The split, measured by removing one device group's mismatch at a time with the same seeds
       (``scripts/offset_split.py``, ``doc/offset_split.md``): at ff the CTA pair gave 1.03 mV and
       the latch 1.00 mV of 1.56 mV, most of the latch's from its cross-coupled devices. The pair
       went to 18 / 4.5 um and the cross-coupled devices to six times their area: 0.80 / 0.75 /
       0.89 mV at tt / ss / ff on the schematic, first of three tries; extracted, with the
       latch's input pair at 5 / 0.8 um (CX-1): 0.81 / 0.79 / 0.85 mV (CI run in the README).
     - ``offset`` (rows ``offset_sigma``, ``offset_sigma_stretch``) on the extracted core;
       ``tests/test_offset_split.py`` for the split's script.
   * - RV-3
     - ``latch_supply_cut`` patches ``circuits/cta_cmp.spice``. With a layout key every bench
       simulates the netlist extracted from the GDS, which the patch never reaches, so nothing
       goes from pass to fail.
     - low
     - The layout fault is planted on the layout script with ``build = "make layout"``, and
       ``latch_supply_cut`` is removed. Circuit faults stay on blocks that remain schematic
       (F-1 on ``bpdrv``).
     - ``signoff run`` faults checks: ``latch_gate_wrong_output`` caught by ``lvs`` in
       ``signoff/core.toml`` (F-2), ``input_tg_phase_swap`` by ``input_tg_ron`` in
       ``signoff/schavo.toml`` (F-1), both in the CI run named in the README.
   * - RV-4
     - Without ``build`` the fault's copy keeps the old GDS, so neither the row nor LVS sees the
       fault. With it, the decision bench's probes of ``lfire``, ``rst``, the tail and the CTA
       outputs do not resolve, and a run that fails to run is no catch.
     - low
     - ``build = "make layout"``, and the inner probed nets are labelled on metal in the top
       cell.
     - ``signoff run signoff/core.toml`` faults check (F-2 rebuilt by ``make layout``). OP, ON,
       LFIRE, RST and TAIL are labelled on metal in the top cell; the decision bench on the
       extracted core reads every probe at tt, ss and ff.
   * - RV-5
     - CI takes 21 min today (124 to 160 CPU-minutes, ``power`` alone 14.5 min). ``agree`` adds
       three transistor conversions, ``linearity`` 60 model runs with their block simulations,
       faults rerun their rows, and ``core.toml`` runs before the rest: 34 min at best and about
       60 likely.
     - medium
     - ``power`` over one measured conversion. ``linearity`` takes the bit weights from a short
       operating-point or charge run and needs no offset search, because an offset shifts every
       code alike. The model fault is a command fault on one seed. The two configurations share
       the cores.
     - The CI log's wall time and each bench's run time (``scripts/run_times.py``, which reads
       command benches' runs too), in the README's results. Before the model: 26 min 15 s wall,
       about 138 run-minutes. With the model, the logic and the flow (clean clone of 1b51d08):
       27 min 2 s wall, about 196 run-minutes; ``linearity`` 14.5 to 23 s a sample (its weights
       from an AC charge run of ``cdac``, no offset search), ``agree`` 8.4 to 9.0 min, ``flow``
       3.1 min, the model fault 25 s; the longest run ``testmode`` at 9.6 min with all eight
       cores busy. The longest project rows are listed first, since signoff starts runs in the
       order of the rows.
   * - RV-6
     - A command bench gets only the ``SIGNOFF_*`` variables. ``$ROOT`` in
       ``circuits/sar_logic_cosim.spice`` is not expanded there and the Icarus image is not
       linked, and a schematic ``cta_cmp`` included ahead of ``$SIGNOFF_NETLIST`` wins, so
       ``agree`` would compare the model against the schematic core.
     - low
     - The command writes its own deck (``$SIGNOFF_HEADER``, ``$SIGNOFF_NETLIST``, then the
       converter with its paths expanded) and links the Icarus image into its run folder.
     - ``conv`` (``agree`` until FR-1) at each corner (row ``model_agreement``):
       ``scripts/spicedeck.py`` reads the decks' includes in place with ``$ROOT`` expanded and leaves
       out every subcircuit that ``$SIGNOFF_NETLIST`` defines, and ``conv`` prints ``extracted_core`` (1 when the netlist
       carries the core extracted by Magic). Tests: ``tests/test_model.py``
       (``test_deck_keeps_the_netlist_core_and_expands_root``, ``test_which_core_the_netlist_carries``,
       ``test_deck_fails_on_a_missing_subcircuit``).
   * - RV-7
     - An input of +/-1.30 V at ss with VCMI 0.5 V leaves 4 mV of the DR-9 margin, and a
       monitor's input can reach the rails.
     - medium
     - A ``conv``-type run with rail inputs at ss and ff shows that the code is 0 or 1023 and the
       next conversion is right. Where it is not, the converter is mended or the case listed.
     - ``overrange`` (from ``tests/cases/overrange.csv``) at ss and ff with the crossings (rows
       ``overrange`` and ``overrange_rails`` of ``crossings/crossings.toml``): codes 1023, 511, 0,
       1020 at ss and ff, 0 LSB, core extracted (``doc/crossings.md``; CX-6 for the window).
   * - F-1
     - Planted fault ``input_tg_phase_swap`` (guards DR-3). Every bottom-plate driver's input TG
       has its enable phases swapped, so it is off while TRK is high and on during the
       conversion.
     - high
     - None, because it is a deliberate test bug (``tests/faults/input_tg_phase_swap.patch``)
       that signoff applies to a copy.
     - Since the DAC is drawn (MR-1), a command fault: ``track`` at tt on the schematic
       (``signoff sim signoff/schavo.toml track --corner tt --schematic``) must miss
       ``input_tg_ron``: 155.8 kOhm with the patch, 118 Ohm without. Before, the row itself in the
       faults check: 118, 382 and 69 Ohm at tt, ss and ff without the fault, 157, 166 and 143 kOhm
       with it.
   * - F-2
     - Planted fault ``latch_gate_wrong_output`` (guards DR-4 and RV-3 on the drawn core). One of
       the latch's input-pair fingers is drawn with its gate on the CTA output ON instead of OP, so
       both latch inputs hang on ON.
     - high
     - None, because it is a deliberate test bug (``tests/faults/latch_gate_wrong_output.patch``,
       a patch to ``layout/cta_cmp.tcl``) that signoff applies to a copy, rebuilt by
       ``make layout``.
     - ``signoff run signoff/core.toml`` faults check: ``lvs`` fails on it (nets ``op`` and ``on``
       unmatched) and passes without it.
   * - CX-1
     - Extracted core, sf, 1.62 V, -40 C, res and cap low: the latch takes 44.4 ns to regenerate
       (20.5 ns on the schematic) and the decision 91.4 ns. The routing adds ~17 fF to each of the
       latch's inner nodes, and this crossing fires the latch on the least drop (0.73 V).
     - medium
     - The latch's input pair at 5 / 0.8 um (from 5 / 1.5): 21.7 ns and 69 ns. More kick, or a
       later fire, cost the CTA pair's Vds and gain at ss, 105 C (tries in ``doc/failures.md``).
     - ``latch_regeneration`` at every corner of ``signoff/schavo.toml`` and at the 13 crossings
       (``make crossings``, ``doc/crossings.md``).
   * - CX-2
     - Extracted core, ss, 1.62 V, 105 C with VCMI 0.5 V: the CTA pair's least Vds is 81 mV and the
       gain at the trip 8.1. The drop there is the largest (1.17 V), since the slow timer lets the
       transfer finish; the decision still comes in 79 ns.
     - low
     - None yet: a crossing beyond the specification's corners and VCMI beyond the rows'. A larger
       drop for CX-1 would deepen it; a timer that tracks the transfer would mend both.
     - ``signoff sim crossings/crossings.toml decision --corner ss_hot --at vcmi=0.5`` (run by hand,
       extracted layout); listed in ``signoff/pending``.
   * - CX-3
     - Extracted core: the reset timer's slow nodes (D1, N1, Q1) took 12 to 18 fF of channel
       wiring, so at ss, 105 C the tail reset ended 151 ns after CLK rose, 5 ns before the kick,
       and the -1 mV decision did not come.
     - high
     - The slow nodes run on their own short tracks above their devices: the reset ends at
       127.8 ns there (``doc/failures.md``).
     - ``decision_time_ss_hot``, ``cta_vds_min_ss_hot`` and ``tail_reset_release`` on the
       extracted core.
   * - CX-4
     - Extracted core: the latch's inner nodes XP and XN on tracks of unequal length (7.9 and
       9.8 fF) made the -1 mV decision fail at tt, ss and ff.
     - high
     - XP and XN run in the channel as a matched pair (16.6 fF each).
     - ``decision_time`` in ``signoff run signoff/core.toml`` (tt, ss, ff), and ``offset``'s mean.
   * - CX-5
     - ``scripts/conv_post.py`` refused any input more than 0.05 LSB from a code centre, so a
       user's case file with an input at a threshold or beyond the range could not be scored.
     - low
     - Each input is judged against the ideal code of the input actually applied.
     - ``tests/test_adc.py``; ``overrange`` with inputs at the rails.
   * - CX-6
     - An input at the rails (INP at VDD, INN at VSS, or the reverse) takes the input-side top
       plate to -0.30 V at ff and -0.17 V at ss in the first trial, outside DR-9's window of
       -0.2 V .. VDD + 0.2 V, which is set for in-range inputs.
     - low
     - None needed for the codes: 1023 or 0, and the next in-range conversion exact, at ss and ff.
       The window is kept as a row for in-range inputs only.
     - ``overrange`` at ss and ff (``make crossings``, ``doc/crossings.md``).
   * - F-3
     - Planted fault ``cdac_bits_swapped`` (guards the model's parameters). The P side's bits 8
       and 7 get each other's capacitor counts (128 and 256 units), as by an edit of the wrong
       line of ``circuits/cdac.spice``.
     - high
     - None, because it is a deliberate test bug (``tests/faults/cdac_bits_swapped.patch``).
     - A command fault: ``make model-check`` runs the linearity bench once at tt (no mismatch
       draw) and fails above 0.8 LSB of peak DNL. Clean: 0.0000 LSB; with the patch: 64 LSB
       (``model-check: peak DNL 64.0000 LSB at tt, above the 0.8 LSB bound``). Since the DAC is
       drawn (MR-1) the command is ``make model-check SCHEMATIC=1``, the same run on the
       schematic, which is where the patch lands.
   * - F-4
     - Planted fault ``tcode_read_live`` (guards the tester mode's capture). At the end of a
       tester conversion DOUT takes the TCODE pin's value of that moment instead of the one
       captured in cycle 3.
     - high
     - None, because it is a deliberate test bug (``tests/faults/tcode_read_live.patch``).
     - ``logic`` (row ``logic_bench``) in the faults check: 17 failed checks (DOUT on every tester
       case whose TCODE changes after its capture), 0 on the clean logic.
   * - MD-1
     - The model kept a bit only for a strictly positive comparator input, so at exactly
       Vind = 0 (the threshold of code 512) it gave 511 where the transfer's floor gives 512.
     - low
     - A tie keeps the bit (``model/schavo_model.sv``).
     - ``tests/test_model.py::test_a_tie_keeps_the_bit``; the logic bench's inputs stay 0.25 LSB
       from any threshold.
   * - MD-2
     - The logic bench checked CMPO in tester mode only, so a CMPO taken from the second decision
       instead of the first passed (a change tried on a scratch copy of ``rtl/sar_ctrl.sv``).
     - low
     - In normal mode CMPO must equal the MSB's decision, DOUT[9].
     - ``logic`` (row ``logic_bench``): the same change now gives 30 failed checks.
   * - MD-3
     - With the flow's slow corner at 100 C only, the routed logic at ss, -40 C, 1.60 V had a
       removal slack of -0.07 ns on RST_N: at 1.60 V the kit's cells are slower cold than hot.
     - medium
     - The flow repairs and reports at slow, slow_cold and fast (``flow/config.mk``), and its hold
       margin is 0.3 ns.
     - ``flow`` (rows ``flow_violations``, ``flow_setup_slack``, ``flow_hold_slack``), the worst of
       the three corners with the 5% derate.
   * - MD-4
     - The flow's constraints take RST_N's release as synchronous to CLK's rising edge, and the
       kit's Liberty views stop short of the supply range (fast at 1.95 V, not 1.98 V; slow at
       1.60 V, below 1.62 V).
     - low
     - The datasheet's pin table says that the chip releases RST_N through its own synchroniser;
       the views' voltages are stated beside the flow's figures.
     - ``flow``; ``doc/datasheet.md``.
   * - MD-5
     - ngspice 45 refuses .noise under KLU but its control block carries on, so a noise figure
       could come out low with no error.
     - low
     - The noise bench sets ``.option sparse`` and fails any point whose noise did not run; it
       also checks that a ``res_high_po`` gives 4kTR in .noise (ratio 1 at tt, ss and ff).
     - ``noise`` (row ``decision_noise``), at tt, ss and ff.
   * - MD-6
     - Decision noise has no bench of its own: ngspice has no periodic noise analysis, and its
       devices are silent in transient, so the SNDR row would take an unchecked guess.
     - medium
     - An estimate from .noise on the CTA at frozen points of its transfer, integrated over the
       evaluation window with an integrator's bandwidth and referred to the input by the gain at
       the latch's trip. It leans high: the first nanoseconds of the kicked long-channel pair are
       not quasi-static, and the frozen points move about 10% more charge than the transient.
       ``vn_trip_uv``, the trip point alone, is its lower bound. The latch's own noise over the
       CTA's gain is left out.
     - ``noise`` (row ``decision_noise``, at most 350 uV) at tt, ss and ff; the model draws it in
       ``linearity`` (row ``sndr``).
   * - MD-7
     - The kick drives the CTA's outputs above VDD for about 2 ns: 0.19 V at tt and 0.25 V at ff,
       1.98 V (the schematic core too).
     - low
     - None: only the precharge pfets' drain junctions see it, forward-biased by less than their
       turn-on, for 2 ns a cycle.
     - Seen in the noise bench's transients (tt, ff); listed here.
   * - MD-8
     - The comparator core draws 8.4 uA at 200 kS/s against the plan's budget of 6 uA (CTA 3, latch
       and SR 3).
     - low
     - None needed: the whole converter draws 17.9 uA at tt against a target of 25 uA and the
       limit of 50 uA.
     - ``make power-split`` (tt, core extracted, logic as kit gates): the split is in
       ``doc/datasheet.md``; its total agrees with ``power`` (row ``supply_current``) within 0.05%.
   * - MD-9
     - ngspice's ``.probe`` measures a pin current of a top-level instance only and ignores a nested
       one (``xdut.xcmp``) without an error, so the power bench cannot split its current.
     - low
     - ``scripts/power_split.py`` writes the power deck with the macro's body at the top level and
       probes each block's supply pins; the rest (total less the blocks) must stay under 2%.
     - ``make power-split``; ``tests/test_power_split.py``.
   * - MD-10
     - Without mismatch the extracted core has a systematic offset of +0.29, +0.25 and +0.37 mV at
       tt, ss and ff (the offset search of ``agree``), while the 40-seed mean is 0.04 mV at tt.
       An input of 0.3 mV or less is decided wrong one way round at tt.
     - low
     - None needed: it is well inside the offset budget, and it moves every code alike. The model
       takes it in ``agree``.
     - ``conv`` (``agree`` until FR-1) at tt, ss and ff (printed as ``vos_mv``); the
       decision-time sweep starts at 0.5 mV.
   * - MD-11
     - The cdac charge bench carried its first AC analysis's currents from one analysis to the
       next as ngspice variables, which keep six significant digits: every N-side bit weight took
       a common error of about 0.002 fF and the N dummy 0.04 fF (ss, no mismatch: cn0 11.2414 fF
       against cp0 11.2393 fF, where the two sides are drawn alike).
     - low
     - The weights are formed from the analyses' vectors by plot name, at full precision (cn0 =
       cp0 = 11.2393 fF at ss). The sign-off run of 1b51d08 and the records in ``doc/records/``
       predate the fix; on seeds 1 and 2 at
       tt the fix moves the peak INL by +0.003 and +0.001 LSB, the peak DNL by nothing and the
       SNDR by less than 0.01 dB.
     - ``linearity`` at tt (2 seeds) and ss (no mismatch draw), ``agree`` at tt, after the fix.
   * - MD-12
     - Read again at the end: ``linearity`` and ``agree`` took VREF as 1.2 V when
       ``SIGNOFF_VREF`` was missing, and ``agree`` a supply of NaN without ``SIGNOFF_VDD``, so a
       run outside signoff's corner variables would not have stopped at once.
     - low
     - Both figures must be set and lie within a plausible range, or the command fails
       (``model.signoff_number``).
     - ``tests/test_model.py::test_a_corner_figure_must_be_set``; ``linearity`` and ``agree`` at tt
       after the change.
   * - MR-1
     - Drawing the DAC blinds ``cdac_bits_swapped``. The patch edits ``circuits/cdac.spice``, but
       with ``cdac``'s layout key the cdac charge bench simulates the netlist extracted from the
       GDS, and the command fault has no build step, so ``make model-check`` sees the clean array.
     - low
     - The circuit faults stay on the schematics and are caught by runs that simulate the
       schematic on purpose: ``cdac_bits_swapped`` by ``make model-check SCHEMATIC=1`` (F-3) and
       ``input_tg_phase_swap`` by ``track`` at tt with ``--schematic`` (F-1). The bit-count slip
       is planted where it is drawn too (F-5), caught by LVS. A drawn slip cannot reach a row: the
       extraction stops on a layout that does not match its schematic, so the nominal DNL row
       (``dac_dnl_nominal``) judges the wiring, not the slip.
     - ``signoff run`` faults checks of ``signoff/cdac.toml`` (F-5) and ``signoff/schavo.toml``
       (F-1, F-3), in the CI run named in the README.
   * - MR-2
     - Ideal wire-load capacitors in drawn blocks' schematics break LVS. ``cdac.spice`` and
       ``bpdrv.spice`` held estimated wire loads, ``schavo.spice``, ``topsw.spice`` and
       ``vcm.spice`` hold theirs, and neither ``bpdrv.spice`` nor ``topsw.spice`` included
       ``tgate``.
     - medium
     - The drawn blocks' schematics lost their wire loads (their extractions give them):
       ``cdac.spice`` and ``bpdrv.spice`` with the DAC, ``topsw.spice`` and ``vcm.spice`` now
       that both are drawn. The logic nets' estimates of ``schavo.spice`` moved to
       ``circuits/wireloads.spice``, which both logic views place and only the converter's benches
       include; the three others (VCM, the comparator's outputs) were left out, the drawn macro's
       extraction holding the real wires. ``bpdrv.spice`` and ``topsw.spice`` include
       ``tgate.spice``; the macro's LVS schematic (``circuits/schavo_macro.spice``) includes
       ``schavo.spice`` and the routed block's cells.
     - LVS of ``cdac`` (``signoff/cdac.toml``) and of the whole macro (``signoff/macro.toml``).
   * - MR-3
     - At 20 kS/s (CLK 320 kHz) at ff, 1.98 V, 105 C the top plates float 34.4 us instead of
       3.44 us and droop 1 to 2.5 LSB through the top-plate switches' leakage.
     - medium
     - ``topsw`` as two low-Vt nfets (2 x 6 / 0.5 um a side, no XP-XN switch) with a high-Vt pfet
       clamp beside each (MO-8): the droop at ff, 1.62 V, 105 C fell from 11.3 LSB (the three TGs,
       whose low-Vt pfets leaked 1.8 nA/um) to 0.019 LSB; ``sampling_error`` 0.21 LSB at ss and the
       aperture delay 28 ns, as before (``track``).
     - Rows ``droop_low_rate`` (ff, 1.62 V) and ``droop_low_rate_corners`` (bench ``droop``, the
       DAC, ``topsw`` and the core clocked at 320 kHz), ``lowrate_code_error`` (bench ``lowrate``:
       codes 3 and 1020 at 320 kHz, ff, 1.62 V, 105 C: both exact).
   * - MR-4
     - The plan's CI budgets contradict each other: the macro's extracted conversion at three
       corners and two more drawn blocks' checks take CI to about 34 min on 8 cores, and a run is
       allowed 15 min in one place and 10 in another.
     - medium
     - The macro's row (``macro_code_error``) runs at tt in CI, one run a code (a run of both
       codes took over 15 min, MA-5), ss and ff with ``make crossings``; the macro's own
       prerequisites (the flow, its top cell, its merged extraction) are built inside its run, beside
       the other configurations; CI re-budgeted with each new configuration (DA-4, FR-1).
     - The CI log's wall time and each bench's run time, in the README's results; the macro's ss and
       ff runs in ``doc/crossings.md``.
   * - MR-5
     - The macro's LEF leaves metal 5 free over the top plates, so a chip's metal-5 bus across an
       array couples 3 to 6 fF a wire into XP (0.25 to 0.4 LSB each).
     - medium
     - The LEF (Magic's abstract with every drawn layer hidden) blocks li1 to metal 5 over both
       arrays and along XP and XN by obstructions drawn for it (MA-4).
     - Row ``lef_blockage`` in ``signoff/macro.toml``: ``scripts/lef_blockage.py`` takes the
       regions from the layout (the DAC's top plates, the metal along XP and XN) and measures what
       each layer's obstruction leaves open, 0 um^2; ``tests/test_lef_blockage.py`` (half an array
       open on metal 5 gives that half's area).
   * - MR-6
     - At ss, 1.62 V, 105 C the tail reset releases 128.7 ns after CLK rises, so the tail parks for
       27 ns; at VCMI 0.5 V the pair's least Vds is 81 mV and the gain at the trip 8.1 (CX-2). No
       row bounds the release from above.
     - medium
     - Phases that track the transfer, with the release between 65 and 120 ns at every corner and
       crossing. Not built yet.
     - ``signoff/pending`` (MR-6, CX-2).
   * - MR-7
     - Smaller slips in the modes' plan: power-down gated after the clock buffer leaves 0.24 uA
       (over 0.2), the current arithmetic gives 12.5 uA rather than 10, and at 20 kS/s the tail
       creeps up during a 1.56 us CLK-high phase.
     - low
     - CLK gated ahead of the buffer by a kit ``and2b_1`` (``circuits/schavo.spice``). The creep
       was real: with CLK at 320 kHz, 50% duty, the CTA's gain at the trip fell to 7.66 at ff and
       5.32 at ff, 1.62 V (``decision --at tclk=3.125e-6``). Mended by ``clklim``, a high-phase
       limiter behind the gate (X falls at the latest about 0.2 us after A rises: an RC one-shot
       from A's edge, 203 to 313 ns drawn over the corners, passing a 156 ns phase untouched):
       12.1 at ff, 14.2 at ss, 10.4 at ff, 1.62 V; every 3.2 MHz figure of ``decision`` unchanged
       within 0.1%. The 12.5 uA budget belongs to the core's rework (plan 11.5), not built.
     - Rows ``pd_current`` and ``cta_gain_at_trip_lowrate`` (ss, ff) and
       ``cta_gain_at_trip_lowrate_low_supply`` (ff, 1.62 V); the current's part in
       ``signoff/pending`` (MR-6, the core's phases and current).
   * - F-5
     - Planted fault ``cdac_column_wrong_bit`` (guards the drawn DAC, MR-1). In each array the pair
       of columns meant for bit 7 nearest the edges is drawn as bit 8, so bit 8 holds 320 units a
       side and bit 7 64.
     - high
     - None, because it is a deliberate test bug (``tests/faults/cdac_column_wrong_bit.patch``, a
       patch to ``layout/cdac.tcl``) that signoff applies to a copy, rebuilt by ``make layout``.
     - ``signoff run signoff/cdac.toml`` faults check: ``lvs`` fails on it and passes without it.
   * - DA-1
     - One array extracted with straps over its columns and nothing between them: a strap's fringe
       reaches the next column's bottom plate, and the two outer columns (bit 9) have a VSS ring
       column on one side. Bit 9 came 0.63 fF short, an estimated -0.09 LSB at the MSB's
       transition against the wiring's 0.1 LSB budget.
     - medium
     - A metal4 VSS line between every two straps: bits 9 to 6 within 0.0001 fF a unit, about
       -0.03 LSB. The top plate's parasitic rose to 370 fF a side with the drivers (500 allowed).
     - Rows ``dac_dnl_nominal`` and ``dac_inl_nominal`` (the extracted arrays with no mismatch
       draw through the model, 0.1 LSB each) in ``signoff/schavo.toml``: 0.039 and 0.035 LSB at
       tt (``signoff sim signoff/schavo.toml linearity --corner tt --samples 0``); rows
       ``top_plate_parasitic_p``, ``top_plate_parasitic_n`` and ``top_plate_parasitic_match`` in
       ``signoff/cdac.toml``.
   * - DA-2
     - Each driver row is fed from its own side, so its supplies, references and logic inputs are
       pins in two pieces. Without ``joined`` the extraction for simulation kept the N row apart
       from the ports and it floated: ``track`` read 43.6 LSB and the cdac charge bench a negative
       capacitance at tt, with no error from the run.
     - medium
     - Every configuration that lists ``cdac`` declares the same pieces ``joined``, and the macro
       joins them. ``scripts/crossings_table.py`` holds ``joined`` among the keys that must agree
       between the crossings' configuration and the sign-off's.
     - ``tests/test_crossings.py::test_joined_pieces_on_one_side_only_are_out_of_step``; ``track``,
       ``conv`` and ``linearity`` on the extracted DAC.
   * - DA-3
     - The drawn driver's gate nets carry 10 to 20 fF of wiring (MSB: gtp 19.9, gp 17.1, gtn
       13.2, gn 9.5 fF) against the 3 fF that the schematic estimated, on which the
       break-before-make skews were set.
     - medium
     - None needed where the extracted DAC keeps its rows: the skews are simulated from the
       extraction in every bench that holds the DAC.
     - ``top_plate_window`` (the undershoot of DR-9) and ``code_error`` from ``conv``, and
       ``dac_settle`` in both ``signoff/cdac.toml`` and ``signoff/schavo.toml``, at every corner.
   * - DA-4
     - The extracted DAC holds 2,316 MIM units (the 268 edge dummies among them), 504 transistors
       and 1,984 wiring capacitors against 22 capacitor banks and 394 transistors in the schematic:
       a conversion deck takes 1.69 times as long (``conv`` at tt, 8 min 58 s against 5 min 18 s,
       side by side).
     - medium
     - None yet: the whole-converter benches keep every corner and case. On a 5 us slice of
       ``conv`` at tt a 4 ns maximum step saved 12% (with other numerics) and gear integration cost
       45% more; the extraction's wiring capacitors and edge dummies account for about 20%.
       Listed in ``signoff/pending`` (DA-4), for the macro's re-budget (MR-4).
     - The CI log's wall time and each bench's run time (``scripts/run_times.py``): clean-clone CI
       of b3dd92f, 38 min 0 s wall against the 30-minute aim, ``testmode`` 12.1 to 15.6 min a run,
       ``conv`` 11.0 to 12.5, ``agree`` 11.2 to 12.6, about 261 run-minutes (196 before). With
       FR-1's levers, the faults rebuilding their own block and the offset search's eighth step,
       clean-clone CI of 8b08b6f took 26 min 28 s with all four configurations (about 200
       run-minutes; README).
   * - FR-1
     - CI far over its aim (clean-clone CI of dda529f: 42 min 32 s, 291 CPU-minutes, 202 of them
       whole-converter decks), and the cost is the DAC's element count; ``agree`` repeated
       ``conv``'s transistor conversion at every corner.
     - medium
     - One transistor conversion a corner for both rows: ``conv`` is the command bench that converts
       the 8 DC inputs on transistors and then runs the model on them (the lock's
       ``model_agreement`` reads ``conv.code_diff_lsb``; ``agree`` went). The DAC is simulated from
       its merged extraction (PM-4).
     - Rows ``code_error``, ``code_error_typ`` and ``model_agreement`` from one ``conv`` run a
       corner; the CI wall time and each bench's time in the README.
   * - FR-2
     - ``make typ`` on a fresh clone ran ``conv`` at VCMI 0.5, 0.6 and 0.7 V (the VCMI rows' points
       ride along): three whole-converter runs for one conversion of 8 inputs.
     - low
     - ``make typ`` runs the tt point at VCMI 0.6 V (``--at vcmi=0.6``) and says how to run the
       others (``make conv CORNER=tt VCMI=0.5``).
     - ``tests/test_make.py::test_typ_runs_one_point`` (a dry run names one point and builds the
       layouts and the logic first).
   * - FR-3
     - ``dacw`` loads XP and XN with ideal 100 fF capacitors for the core's input, where the core's
       netlist is at hand.
     - low
     - ``dacw`` loads them with ``cta_cmp`` itself, CLK and EN held high (the state while the DAC
       settles): about 135 fF a side from the change in attenuation; ``settle_ns`` 10.65, 14.80
       and 8.06 ns at tt, ss and ff, as before.
     - Rows ``dac_settle`` and ``dac_sign`` (bench ``dacw``).
   * - FR-4
     - The long records (``make dnl``, ``make sndr``) and the datasheet's linearity plots were made
       with the schematic DAC's weights.
     - low
     - Rerun on the extracted, merged DAC at tt, ss and ff (``records/records.toml`` takes the
       ``cdac`` cell; each record names the DAC's view it read): peak DNL 0.125 / 0.113 / 0.137
       LSB, SNDR at least 61.64 / 61.78 / 61.39 dB, 20 of 20 seeds met in each.
     - ``doc/records/`` (the records name their command and commit); ``tests/test_records.py``.
   * - FR-5
     - The layout scripts route by algorithm (``layout/cdac_drv.tcl`` places pins by a constraint
       graph and assigns tracks; ``cta_cmp.tcl`` carries a smaller channel router), so their wiring
       cannot be read from the script.
     - low
     - Nothing new is drawn with them: ``layout/topsw.tcl``, ``vcm.tcl`` and ``schavo.tcl`` draw
       every wire at coordinates the script states (``schavo.tcl`` from the blocks' extents and
       labels). The driver row is not redrawn yet.
     - A reading of the three new scripts.
   * - PM-1
     - After power-down the VCM divider (370 kOhm) recharges its 3.3 pF and both top plates in about
       9 us, so the first 3 (tt) to 6 (ss) conversions miss the top-plate window.
     - medium
     - A wake path in ``vcm`` (two legs of two of the divider's pieces, about 17 kOhm each, switched
       by WAKE for the first four cycles after PD falls; about 0.2 us with both top plates): the
       first conversion after power-down is right at every corner.
     - Rows ``pd_wake``, ``pd_cut_done`` and ``pd_top_window`` (bench ``pd``, one deck a corner,
       which prints VCM at both sampling instants).
   * - PM-2
     - A T-switch with its middle at VCM barely cuts the droop at 20 kS/s (XTP and XTN end on VCM
       already).
     - medium
     - The leaking devices cut: XTD dropped and the pfets with it (MR-3).
     - Rows ``droop_low_rate`` and ``droop_low_rate_corners``.
   * - PM-3
     - The droop and low-rate rows were set at ff, 1.98 V, where the off device sits 0.43 V from
       conduction; at 1.62 V it is 0.16 to 0.25 V.
     - medium
     - Both rows at ff, 1.62 V, 105 C (``at = {vdd = 1.62}``; ff is at 105 C).
     - Rows ``droop_low_rate`` and ``lowrate_code_error``.
   * - PM-4
     - A merged DAC netlist written with ``M=`` alone gives each bit one draw of a unit's relative
       size (bit 9's weight sigma 22 times too large), and Magic does not merge the MIM.
     - high
     - ``scripts/pex_merge.py`` (built by make from Magic's flat extraction) writes a bit's units as
       one instance with m = mult = the count, and MOS fingers at their own width with m = mult
       (summed widths drew 9 to 42% more current, the models being binned in w); couplings under
       0.1 fF left out (21.9 fF of 4,020). signoff takes it through ``extracted``, which must match
       the schematic.
     - ``tests/test_pex_merge.py``. Once, outside CI, at tt on both netlists (runs in
       ``build/merge/``, not committed): ``dacw``'s bits 0.073% lower merged (within 0.002% with
       every coupling kept); nominal peak DNL 0.039 on both and INL 0.035 / 0.035 LSB; bit 9's
       weight sigma over 20 seeds 0.0095 / 0.0093% (P / N) merged against 0.0120 / 0.0075% flat;
       ``conv`` at VCMI 0.6 V the same 8 codes, 526 s against 798 s.
   * - PM-5
     - CI does not get back under 30 minutes once the macro and the modes are counted.
     - medium
     - Budget every row first: power-down's entry, current and wake are one deck a corner, the
       low-rate conversion one run at its worst corner, the droop bench short (about 2 min a run).
     - The CI wall time with all four configurations, in the README.
   * - MA-1
     - The drawn macro's top-plate switches first sat in the gap between the driver rows up to
       y = -3.7 um, where the left array's bit lines come down to their tracks: LVS found VDD on
       bit 9's bottom plate.
     - high
     - topsw's top at y = -7.0 um, its supply feeds below the bit lines' tracks.
     - LVS of the macro (``signoff/macro.toml``).
   * - MA-2
     - The routed block's pins were drawn on the pin purpose only, so 25 of its 39 labels lay off
       made metal and LVS left ports open; six cells of the flow's own library differ from the
       kit's (Magic: licon.8a).
     - high
     - ``flow/pin_metal.tcl`` draws each pin in metal; the six cells are not used
       (``flow/config.mk``).
     - DRC and LVS of the macro; the flow's rows (``flow_violations``, slacks).
   * - MA-3
     - XP and XN must cross the channel that carries the DAC code, TRK, TOP, EN, CLK and the
       comparator's outputs to both driver rows and the core.
     - medium
     - They cross it on metal5 over a metal4 VSS plate, so no channel track runs beside them, and
       run on with VSS shields either side down to the core's input tracks; XP lands on INN and XN
       on INP straight below the arrays (DR-1), XP carried on to INP's level so that both are of one
       length.
     - The extracted macro's conversions (``macro_code_error``).
   * - MA-4
     - Magic's abstract blocks only the area of the layers the cell draws, and the kit's technology
       locks the obstruction layers: the first LEF left metal 5 open over the arrays (MR-5).
     - medium
     - The obstruction layers are unlocked and drawn in a cell of their own after the GDS is written.
     - Row ``lef_blockage`` (MR-5).
   * - MA-5
     - The extracted macro's conversion of codes 3 and 1020 in one run took over 15 min on one
       thread (its logic is about 2,700 transistors; 75% of the run is device evaluation).
     - low
     - One conversion a run, the code a point of the row (``at = {code = [3, 1020]}``).
     - The macro's run times in the README.
   * - MA-6
     - The logic loaded the first trial at the falling edge that drops TRK. In the routed block DP9
       reached the right-hand driver row about 1 ns after TRK (co-simulation changes both at once), so
       every N-side bottom plate headed for VREFP for that ns: at ss, code 1020, XN reached 1.881 V,
       0.26 V past the DR-9 window, on the extracted macro; at tt the macro converted code 3's centre
       as 2 and 1020's as 1019 (the LSB's residue of -1.03 mV decided the wrong way).
     - high
     - The first trial, TEST and TCODE are taken at the falling edge of cycle 2, a cycle before TRK
       falls, while the drivers hold the bottom plates on the input (``rtl/sar_ctrl.sv``); the
       datasheet's schedule says so.
     - Row ``macro_top_window`` (and ``macro_code_error``) of ``signoff/macro.toml`` at tt, ss and ff
       with the crossings: after the fix, at tt, codes 3 and 1020 exact and the window's margin 0.50 V
       (``signoff sim signoff/macro.toml macro_conv --corner tt``, extracted macro); the logic's benches (``tests/rtl/``), whose references load the first
       trial at cycle 2.
   * - F-6
     - Planted fault ``lef_met5_open`` (guards MR-5): the abstract's list of blocked layers without
       metal 5, so the LEF leaves metal 5 open over both arrays and along XP and XN.
     - high
     - None, because it is a deliberate test bug (``tests/faults/lef_met5_open.patch``, a patch to
       ``layout/schavo.tcl``) that signoff applies to a copy, rebuilt by ``make layout``. By hand on
       the built blocks: 9,581 um^2 left open on metal 5, nothing on the other layers.
     - ``signoff run signoff/macro.toml`` faults check: row ``lef_blockage`` fails on it.
   * - MA-7
     - TOP leaves ``topsw`` down the centre gap on metal 2, 2.6 um left of XP's metal 4 over 14.5 um,
       to the channel: a switching net beside one top plate only, against the plan's floorplan rule.
       TOP moves at the sampling instant, when XP has just floated.
     - low
     - None: the coupling is about 0.03 fF (metal 2 two layers under and 2.6 um beside), 5 uV on
       10.4 pF for TOP's 1.8 V step, and the step at TOP's fall into XTP and XTN's own gates is the
       switches' injection, common to both plates. Listed for the next opening of the macro's script,
       where TOP can go down under the VSS shield beside VCM.
     - A reading of ``layout/schavo.tcl`` (an estimate, not a run).
   * - MA-8
     - The extracted macro at ff (1.98 V, 105 C, its logic the routed block's transistors) miscounted:
       TOP fell at 1,095 ns, a cycle early, and stayed low 8 cycles instead of 11; code 3's run ended
       with no DONE, code 1020's converted as 273. At ss both codes were exact, at tt both exact in
       CI.
     - high
     - A fault of the simulation, not of the design. Probes of the counter's flops (``build/``, the
       run's deck with the counter's nets brought out) showed ``cnt[0]`` falling at the edge and
       taking its own next value again 0.5 ns later, a race through the flop that the flow's hold
       slack (0.30 ns at its fast corner) rules out; the same deck counted right at reltol 1e-4, and
       at 1e-3 with Gear's integration (7.7 min for 1.3 us, against 6.9 min trapezoidal), and the
       kit flop alone in a toggle loop did not race at ff. So the decks that simulate the logic as
       transistors (``macro_conv``, ``power``, ``pd``) run with Gear (``scripts/benchgen.py``).
       After it the extracted macro (with power-down, the new ``topsw`` and ``vcm`` and ``clklim``)
       converts both codes exactly at ff, its top-plate margin 0.60 V.
     - Row ``macro_code_error`` at tt in CI (41c331d); at ss and ff on the same design, outside CI
       (``signoff sim signoff/macro.toml macro_conv --corner ss`` and ``ff``, extracted macro): both
       codes exact, the top plates' margin 0.20 V (ss) and 0.60 V (ff); the crossings' table is to be
       rerun (``signoff/pending``, crossings-rerun).
   * - MO-1
     - WAKE must come from a flop set by PD and cleared by RST_N, but yosys-slang refuses a flop with
       two asynchronous controls.
     - low
     - Two flops with one asynchronous control each and a ``nor2b``: the first takes PD's rising
       edge, so a RST_N released while PD is already high leaves WAKE low through that power-down.
       The datasheet asks the chip to release RST_N before it first raises PD.
     - ``tests/rtl/tb_sar_ctrl.sv`` and ``tb_schavo.sv`` (resets with PD at 0 and 1, RST_N pulsed
       during power-down and during WAKE); the datasheet's pin table.
   * - MO-2
     - PD rising within about 100 ps before a rising edge of CLK leaves a runt pulse on the gated
       clock, which could update DOUT with no DONE.
     - low
     - A timing rule in the datasheet's pin table (PD not within 1 ns before a rising edge); a
       latch-based gate would cost current in power-down while CLK runs at the pin.
     - The datasheet's pin table (a reading of the gate, not a run).
   * - MO-3
     - The flow timed TOP, EN, TRK and the rising half of DP to 161 ns instead of 5 ns: the rising
       edge's ``set_output_delay -min 0`` had no ``-add_delay`` and replaced the falling edge's
       maximum.
     - medium
     - ``-add_delay`` on it (``flow/constraint.sdc``); those outputs meet 4.5 ns with about 2 ns
       to spare.
     - Bench ``flow`` (rows ``flow_setup_slack``, ``flow_hold_slack``).
   * - MO-4
     - The power-down bench first read the reference pin's current from the 100 nF's voltage, as
       the power bench does: at nanoamperes that is solver noise (-27 nA at tt).
     - medium
     - An ammeter in series with the reference pin (``benches/pd.spice``, generated).
     - Row ``pd_current``.
   * - MO-5
     - The wake path first left VCM 20 mV low at tt and 50 mV low at ff at the first sampling
       instant, and its off pfet (16 um) held VCM 49 mV above VDD/2 at ff in normal conversion.
     - medium
     - The upper leg switched by two pfets in series (a tenth of the leakage), the lower leg's
       nfet at 1 um so that both legs read alike: within 4 mV at tt, ss and ff (a bench of the block
       alone); the ``pd`` bench prints VCM at both sampling instants.
     - Rows ``pd_wake`` and ``pd_top_window``; ``vcm_wake_err_mv`` in the ``pd`` bench's log.
   * - MO-6
     - With CLK parked high the CTA's tail creeps (0.17 V in 34 us), so a droop bench with a parked
       core reads 1.3 LSB whatever the switches.
     - low
     - The droop bench clocks the core at 320 kHz and compares the plates at the same phase 11
       cycles apart; in the macro the limiter (MR-7) keeps the tail's park short at any rate.
     - Rows ``droop_low_rate`` and ``droop_low_rate_corners``.
   * - MO-7
     - Without the XP-XN switch and the pfets, the top plates' differential charge settles through
       two nfets in series near threshold at ss, cold: 4.5 / 0.5 um gave ``sampling_error`` 0.47
       LSB.
     - medium
     - Two fingers of 6 / 0.5 um a side: 0.21 LSB at ss, 28 ns aperture delay.
     - Rows ``sampling_error`` and ``input_tg_ron`` (bench ``track``).
   * - MO-8
     - With the nfets alone as top-plate switches (MR-3), a plate kicked above VDD as track starts
       (the DAC's code returns to 0 about a nanosecond before TRK takes the bottom plates back to the
       input: +1.1 V on a plate) is pulled down only by an nfet 0.8 V over VCM on its gate: the whole
       converter at ss left the DR-9 window, ``top_window_v`` -0.11 V at VCMI 0.6 V and -0.21 V at
       0.5 V (XN at 2.03 V).
     - high
     - A high-Vt pfet on TOPB beside each nfet (2 x 8 / 0.15 um), which conducts only with the plate
       far above VCM and leaks over a hundred times less than the low-Vt pfet: +0.16 V at ss, +0.11
       V at VCMI 0.5 V; droop at ff, 1.62 V 0.019 LSB. The kick itself comes from DP clearing on
       the same edge as TRK rises; clearing DP half a cycle later would remove it at its source
       (listed, not built).
     - Rows ``top_plate_window``, ``top_plate_window_vcmi`` and ``pd_top_window``; the droop rows.
   * - MO-9
     - The power-down bench with the synthesised gates (one clock net, no hold buffers) miscounted
       at ff after the wake: the first conversion's TOP rose five cycles early and no DONE came
       (clean-clone CI of d5fe6f2).
     - medium
     - The bench simulates the routed block (``build/flow/sar_logic_lvs.spice``, its clock tree and
       hold buffers), as the macro is built: code 1020 exact at ff (a run outside CI, 14 min), so
       ``make signoff`` runs the flow before the configurations.
     - Rows ``pd_wake``, ``pd_cut_done`` and ``pd_top_window`` at ff.
   * - MO-10
     - Power-up with PD low: first conversions 3 LSB off (VCM starts low); datasheet named no
       sequence, and its current omits the routed logic.
     - high
     - Datasheet: one PD pulse after power-up; current's logic view stated.
     - Runs outside CI (tt, ss).
