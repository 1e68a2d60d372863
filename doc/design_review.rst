Design review: cases found on the plan after its first review
=============================================================

Two cases were found by reading the plan (``architecture.md``) and the specification, after the
first review (DR-1 to DR-9, in ``docs/review.md``). Both held for the plan as written; each is
mended in the design and has a run in the project's configuration ``signoff/schavo.toml``. Their
status stands in ``docs/review.md`` beside the first review's findings.

R2-1: the CTA's tail must be reset after the top plates move
------------------------------------------------------------

The plan lets the tail park at the pair's cutoff during track, with EN low, and starts the first
evaluation without a new reset. At the falling edge of cycle 3 the bottom plates go from the input
common mode (VCMI) to the DAC's mid-scale, so with VCMI = 0.7 V both top plates fall by about
0.1 V. The pair can only pull the tail up, never down, so the tail stays high, above the new
cutoff; the first kick then spends about 0.1 V restoring cutoff before any charge moves, and the
latch may fire late or not at all: a stale MSB or CMPO. The benches that clock the core without
stopping, or that keep VCMI at 0.6 V, would not show it.

Mend: the tail is reset low in every CLK-high phase, whatever EN is, and released only after the
DAC has settled, by a transistor delay inside the core; EN gates only the kick and the latch. The
converter benches ``conv`` and ``testmode`` run at VCMI 0.5 and 0.7 V as well as 0.6 V.

R2-2: tester mode must return one code with that code's decision
---------------------------------------------------------------

The plan says that DOUT = TCODE in tester mode but not when TCODE is read. A tester that writes the
next code during a conversion would get DOUT of the new code beside the decision taken on the old
one; and if CMPO were stored after the first bit cycle, it would change while DOUT still showed the
previous code.

Mend: the logic captures TCODE (and TEST) once a conversion, at the falling edge of cycle 3, drives
the DAC from the captured code, and updates DOUT (that code) and CMPO together with DONE, holding
both until the next DONE. The ``testmode`` bench writes each conversion's code in the middle of the
previous conversion and checks that DOUT and CMPO still hold their values just before the next DONE;
the logic's own bench (``tests/rtl/tb_sar_ctrl.sv``) changes TCODE after capture.
