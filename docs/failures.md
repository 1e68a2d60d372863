# Design failures

One note for each design failure met while building Schavo: the symptom, its cause, the fix, and the
run that showed it (a `signoff sim` bench at a corner, on the schematic unless it says otherwise).

