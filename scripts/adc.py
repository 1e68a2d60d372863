"""Schavo's transfer function and the reading of a transistor-level conversion run.

The transfer function (architecture, section 1): Vind = V(INP) - V(INN), LSB = 2.4 V / 1024,
code = clamp(512 + floor(Vind / LSB), 0, 1023); the threshold of code C (where the code steps from
C - 1 to C) is (C - 512) LSB.

A run is read from an ngspice `wrdata` file written with `set wr_singlescale` and `set wr_vecnames`:
one header line of names, then one time column and one column a vector.
"""

import csv
import math
import re
from pathlib import Path

BITS = 10
FULL_SCALE = 2.4
LSB = FULL_SCALE / 2**BITS
MID = 2 ** (BITS - 1)
TOP_CODE = 2**BITS - 1


class RunError(Exception):
    """The run cannot be read, or did not do what the bench measures: never a pass."""


def ideal_code(vind):
    """The code that an ideal converter gives for this differential input."""
    if not math.isfinite(vind):
        raise RunError(f"input {vind!r} is not a finite voltage")
    return min(max(MID + math.floor(vind / LSB + 1e-9), 0), TOP_CODE)


def threshold(code):
    """The input at which the code steps from code - 1 to code."""
    if not 0 <= code <= TOP_CODE:
        raise RunError(f"code {code} is outside 0..{TOP_CODE}")
    return (code - MID) * LSB


def code_centre(code):
    return (code - MID + 0.5) * LSB


def worst_abs(values):
    """The largest magnitude, with its sign kept out: the worst code error."""
    if not values:
        raise RunError("no values to take the worst of")
    return max(abs(value) for value in values)


def read_wrdata(path, names):
    """{name: list of floats} and the time list, from a wrdata file that has every name asked for."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing: the deck wrote no data")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise RunError(f"{path} holds too few lines to be a run")
    header = [word.lower() for word in lines[0]]
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise RunError(f"{path} has no column {name} (it has {', '.join(header)})")
        columns[name] = header.index(name.lower())
    if header[0] not in ("time", "v(time)") and "time" not in header[0]:
        raise RunError(f"{path} does not start with a time column (found {header[0]})")
    data = {name: [] for name in names}
    times = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise RunError(f"{path}, line {number}: {len(words)} columns where the header names {len(header)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise RunError(f"{path}, line {number}: a value is not a number") from None
        if not all(map(math.isfinite, row)):
            raise RunError(f"{path}, line {number}: a value is not finite")
        if times and row[0] < times[-1]:
            raise RunError(f"{path}, line {number}: time runs backwards")
        times.append(row[0])
        for name, column in columns.items():
            data[name].append(row[column])
    return times, data


def crossings(times, values, level, rising=True):
    """The times at which the waveform crosses the level in the given sense (linear interpolation)."""
    found = []
    for i in range(1, len(times)):
        a, b = values[i - 1] - level, values[i] - level
        if (a < 0 <= b) if rising else (a >= 0 > b):
            found.append(times[i - 1] + (times[i] - times[i - 1]) * (-a) / (b - a))
    return found


def value_at(times, values, when):
    """The waveform's value at a time inside the run (linear interpolation)."""
    if not times or not times[0] <= when <= times[-1]:
        raise RunError(f"time {when:.4g} s lies outside the run")
    lo, hi = 0, len(times) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if times[mid] <= when:
            lo = mid
        else:
            hi = mid
    span = times[hi] - times[lo]
    share = 0.0 if span == 0 else (when - times[lo]) / span
    return values[lo] + share * (values[hi] - values[lo])


def conversions(times, data, vdd, settle=50e-9, hold_margin=20e-9):
    """One dict a DONE pulse: the code on DOUT9..DOUT0 and CMPO read `settle` after DONE rises, and
    the differential input at the sampling instant (TOP's last falling edge before that DONE)."""
    half = vdd / 2
    done = crossings(times, data["done"], half, rising=True)
    tops = crossings(times, data["top"], half, rising=False)
    found = []
    for edge in done:
        when = edge + settle
        bits = [value_at(times, data[f"dout{k}"], when) for k in range(BITS)]
        if any(abs(bit - half) < 0.25 * vdd for bit in bits):
            raise RunError(f"a DOUT bit is not a clean logic level at {when:.4g} s")
        code = sum(1 << k for k, bit in enumerate(bits) if bit > half)
        before = [t for t in tops if t < edge]
        if not before:
            raise RunError(f"no sampling instant (TOP falling) before the DONE at {edge:.4g} s")
        sampled = before[-1]
        vind = value_at(times, data["vinp"], sampled) - value_at(times, data["vinn"], sampled)
        cmpo = value_at(times, data["cmpo"], when)
        if abs(cmpo - half) < 0.25 * vdd:
            raise RunError(f"CMPO is not a clean logic level at {when:.4g} s")
        found.append({"done": edge, "sampled": sampled, "code": code, "cmpo": int(cmpo > half), "vind": vind})
    # DOUT and CMPO must hold from one DONE to the next: read them again just before the next DONE
    # (or at the end of the run for the last one). A pair that moves in between is a false pair.
    for number, one in enumerate(found):
        late = done[number + 1] - hold_margin if number + 1 < len(done) else times[-1]
        bits = [value_at(times, data[f"dout{k}"], late) for k in range(BITS)]
        one["code_late"] = sum(1 << k for k, bit in enumerate(bits) if bit > half)
        one["cmpo_late"] = int(value_at(times, data["cmpo"], late) > half)
        one["held"] = one["code_late"] == one["code"] and one["cmpo_late"] == one["cmpo"]
    return found


def read_cases(path, columns):
    """Rows of a case file of tests/cases (comment lines start with #), as dicts of the named columns."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    rows = list(csv.DictReader(line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")))
    if not rows:
        raise RunError(f"{path} has no cases")
    for row in rows:
        if any(row.get(column) in (None, "") for column in columns):
            raise RunError(f"{path}: a case lacks one of {', '.join(columns)}")
    return rows


def parse_side(text):
    """One side's source in a case file: VDD, VSS, or VCMI+X / VCMI-X (volts from the common mode).
    Returns ("VDD", 0.0), ("VSS", 0.0) or ("VCMI", X)."""
    word = str(text).strip().upper()
    if word in ("VDD", "VSS"):
        return word, 0.0
    match = re.fullmatch(r"VCMI\s*([+-])\s*(\d+(?:\.\d*)?(?:E[+-]?\d+)?)", word)
    if not match:
        raise RunError(f"input side {text!r} is not VDD, VSS or VCMI+X / VCMI-X")
    value = float(match.group(2))
    return "VCMI", -value if match.group(1) == "-" else value


def side_vind(inp, inn, vdd):
    """The differential input that a case's two sides ask for, at supply vdd."""
    (kind_p, off_p), (kind_n, off_n) = parse_side(inp), parse_side(inn)
    if (kind_p == "VCMI") != (kind_n == "VCMI"):
        raise RunError(f"input sides {inp} and {inn}: one on the common mode and one on a rail, so the input depends on VCMI")
    if not 1.0 < vdd < 2.5:
        raise RunError(f"supply {vdd} V is not a supply of this macro")
    level = {"VDD": vdd, "VSS": 0.0}
    if kind_p == "VCMI":
        return off_p - off_n
    return level[kind_p] - level[kind_n]


def check_case_codes(codes, asked):
    """The case file against itself: each listed code must be the ideal code of the input it asks for."""
    if len(codes) != len(asked):
        raise RunError(f"{len(codes)} codes for {len(asked)} inputs in the cases")
    for number, (code, vind) in enumerate(zip(codes, asked), start=1):
        if ideal_code(vind) != code:
            raise RunError(f"case {number}: code {code} is not the ideal code of {vind:+.6f} V ({ideal_code(vind)})")


def code_errors(found, expected_codes, tolerance_lsb=0.05, asked=None):
    """code - ideal_code(applied input) of each conversion, the applied input read from the run at its
    sampling instant (so an overrange input expects 0 or 1023). Of DOUT read at DONE and read late,
    the larger error counts. The run must have applied the cases' inputs: each applied input lies
    within tolerance_lsb of the case's asked input (default: the centre of the case's code)."""
    if len(found) != len(expected_codes):
        raise RunError(f"{len(found)} conversions in the run where the cases list {len(expected_codes)}")
    if asked is None:
        asked = [code_centre(code) for code in expected_codes]
    if len(asked) != len(expected_codes):
        raise RunError(f"{len(asked)} asked inputs for {len(expected_codes)} cases")
    errors = []
    for number, (one, vind) in enumerate(zip(found, asked), start=1):
        if not math.isfinite(one["vind"]) or not math.isfinite(vind):
            raise RunError(f"conversion {number}: the input is not a finite voltage")
        away = (one["vind"] - vind) / LSB
        if abs(away) > tolerance_lsb:
            raise RunError(f"conversion {number}: the bench applied {one['vind']:+.6f} V where the case asks {vind:+.6f} V ({away:+.3f} LSB)")
        ideal = ideal_code(one["vind"])
        error = one["code"] - ideal
        late = one.get("code_late", one["code"]) - ideal
        errors.append(error if abs(error) >= abs(late) else late)
    return errors


def decision_errors(found, cases):
    """Wrong tester-mode answers: a CMPO that disagrees with the input's side of the forced code's
    threshold, or a DOUT that is not the forced code (a false pair is as wrong as a false decision)."""
    if len(found) != len(cases):
        raise RunError(f"{len(found)} conversions in the run where the cases list {len(cases)}")
    wrong = []
    for number, (one, (code, offset_lsb)) in enumerate(zip(found, cases), start=1):
        applied = one["vind"] - threshold(code)
        if abs(applied / LSB - offset_lsb) > 0.05:
            raise RunError(f"conversion {number}: the bench applied {applied / LSB:+.3f} LSB from code {code:#05x}'s threshold, not {offset_lsb:+g}")
        expected = 1 if applied > 0 else 0
        if one["cmpo"] != expected or one["code"] != code or not one.get("held", True):
            wrong.append(number)
    return wrong
