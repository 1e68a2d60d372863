# The comparator core's offset, split by device group

The specification sets the untrimmed offset sigma of the core at 2 mV (`offset_sigma`) with a 1 mV
stretch row (`offset_sigma_stretch`), 40 mismatch seeds at tt, ss and ff. This note says where the
offset comes from, how that was measured, and how the core was sized from it. Every figure here is
from the schematic (`circuits/cta.spice`, `latch.spice`, `cta_cmp.spice`), the offset bench
(`benches/offset.spice`, 0.04 mV search resolution) and 40 seeds.

## Method

The kit draws each MOS's threshold mismatch with a sigma proportional to 1 / sqrt(l w mult), and
mult changes nothing else in the device. `scripts/offset_split.py` copies the circuits, puts
mult = 1e8 on one group of devices (which removes that group's mismatch and nothing else), and runs
the offset bench on the whole core and on each copy with the same seeds, so that sample k draws the
same mismatch everywhere but in the removed group:

    python3 scripts/offset_split.py --corner ff --samples 40 --groups all,no_pair,no_latch_input,no_latch_cross

It prints the sigma of each run and each group's share: the sigma over the samples of the change in
offset when the group's mismatch is removed. Shares of independent groups add in squares only
approximately: over 40 samples two independent groups still correlate by about +/-0.16.

## The split at ff

| Sizes (CTA pair; latch input pair; latch cross-coupled pfet, nfet) | sigma, mV | CTA pair | latch input pair | latch cross-coupled | everything but the pair and the latch |
|---|---|---|---|---|---|
| 12 / 3; 5 / 2; 1 / 0.15, 0.5 / 0.15 | 1.556 | 1.03 | (whole latch 1.00) | | |
| 18 / 4.5; 5 / 2; 1 / 0.15, 0.5 / 0.15 | 1.262 | 0.662 | 0.205 | 0.839 | 0.099 |

The first row's kick and tail capacitors are 16 and 55 units, as now; its latch share is of every
device in `latch.spice`. The last column is the sigma with the pair's and the whole latch's mismatch
removed: the MIM capacitors, the precharge and reset devices and the bench's own numerical band
(~0.1 mV at ff) together.

So the two halves were about level, as a Pelgrom estimate predicted: the CTA pair's threshold sigma
(3.36 mV um / sqrt(36 um^2) = 0.56 mV a device, 0.8 mV the pair) against the latch's minimum
cross-coupled devices (~15 and ~12 mV of threshold sigma) divided by the CTA's gain of 12 to 15. The
latch's input pair counts little: its ~5 mV is divided by the same gain and its current is a small
part of the decision.

## Sizing

- CTA pair 12 / 3 to 18 / 4.5 um (W/L kept at 4, so the gain stays): its share 1.03 to 0.66 mV.
- Latch cross-coupled pfets 1 / 0.15 to 3 / 0.3 um and nfets 0.5 / 0.15 to 1.5 / 0.3 um, six times the
  area each: their share ~0.84 to ~0.35 mV expected.
- Latch input pair 5 / 2 to 5 / 1.5 um: more current at the least common-mode drop, for the
  regeneration time (RV-1); its share ~0.2 to ~0.24 mV expected.

Result, first try (`signoff sim` of the offset bench, 40 seeds, schematic):

| Corner | tt | ss | ff |
|---|---|---|---|
| sigma, mV | 0.799 | 0.750 | 0.894 |

The extracted core regenerated too slowly at the crossing with the least drop, so the latch's input
pair went on to 5 / 0.8 um (doc/failures.md): its share ~0.2 x sqrt(10 / 4) ~ 0.32 mV expected. The
figures that the specification judges are those of the extracted core (`signoff/schavo.toml`, with
the core's layout key; `signoff sim signoff/schavo.toml offset --corner C --samples 40`, extracted
layout, input pair 5 / 0.8 um):

| Corner | tt | ss | ff |
|---|---|---|---|
| sigma, mV | 0.808 | 0.786 | 0.846 |
| mean, mV | 0.036 | 0.007 | 0.078 |
