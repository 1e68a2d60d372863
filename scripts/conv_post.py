"""Figures of the whole-converter decks, read from the data that the deck wrote.

    python3 scripts/conv_post.py conv       # code_err_lsb and each code, against tests/cases/dc_inputs.csv
    python3 scripts/conv_post.py overrange  # the same against tests/cases/overrange.csv, and rail_err_lsb
    python3 scripts/conv_post.py testmode   # wrong_decisions, against tests/cases/testmode_cases.csv
    python3 scripts/conv_post.py macro_conv # the drawn macro's one conversion of code SIGNOFF_CODE, against tests/cases/macro_inputs.csv
    python3 scripts/conv_post.py lowrate    # code_err_lsb and each code at 20 kS/s, against tests/cases/lowrate_inputs.csv
    python3 scripts/conv_post.py pd         # the conversion after power-down, against tests/cases/pd_inputs.csv; cut_dones

Each conversion is scored against the ideal code of the differential input that the run applied at its
sampling instant (clamped to 0..1023, so a rail input expects 0 or 1023); the case file's own code
column is checked against the input that the case asks for.

Run by signoff after each run of the deck (the bench's `post`), with SIGNOFF_DIR (the run's folder,
where the deck wrote BENCH.dat) and SIGNOFF_VDD set. Or by hand: --data FILE --vdd V.
Anything that can't be read, or a run that did not convert every case, exits non-zero.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import adc  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NAMES = ["done", "top", "cmpo", "vinp", "vinn"] + [f"dout{k}" for k in range(adc.BITS)]


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise adc.RunError(f"{what} {text!r} is not a number") from None
    return value


def scored(found, codes, asked):
    adc.check_case_codes(codes, asked)
    errors = adc.code_errors(found, codes, asked=asked)
    lines = [f"code{n} = {one['code']}" for n, one in enumerate(found, start=1)]
    lines += [f"err{n} = {error}" for n, error in enumerate(errors, start=1)]
    lines.append(f"code_err_lsb = {adc.worst_abs(errors)}")
    return lines, errors


def conv(found, cases_path, vdd):
    rows = adc.read_cases(cases_path, ["code", "vind_v"])
    codes = [int(number(row["code"], "code")) for row in rows]
    asked = [number(row["vind_v"], "input") for row in rows]
    return scored(found, codes, asked)[0]


def overrange(found, cases_path, vdd):
    rows = adc.read_cases(cases_path, ["code", "inp", "inn"])
    codes = [int(number(row["code"], "code")) for row in rows]
    asked = [adc.side_vind(row["inp"], row["inn"], vdd) for row in rows]
    lines, errors = scored(found, codes, asked)
    rails = [error for error, vind in zip(errors, asked) if abs(vind) >= adc.FULL_SCALE / 2]
    lines.append(f"rail_err_lsb = {adc.worst_abs(rails)}")
    return lines


def macro_conv(found, cases_path, vdd):
    """One conversion of the centre of code SIGNOFF_CODE (the row's point), which the case file must list."""
    text = os.environ.get("SIGNOFF_CODE", "")
    try:
        code = int(float(text))
    except ValueError:
        raise adc.RunError(f"SIGNOFF_CODE is {text!r}: the macro's row sets the code to convert") from None
    rows = adc.read_cases(cases_path, ["code", "vind_v"])
    listed = {int(number(row["code"], "code")): number(row["vind_v"], "input") for row in rows}
    if code not in listed:
        raise adc.RunError(f"code {code} is not a case of {cases_path}")
    return scored(found, [code], [listed[code]])[0]


def pd(found, cases_path, vdd, pd_fall):
    """The power-down deck: a conversion cut by PD gives no DONE (cut_dones counts those before PD
    fell), and the one conversion sampled after PD fell is scored against the case file's one case."""
    rows = adc.read_cases(cases_path, ["code", "vind_v"])
    if len(rows) != 1:
        raise adc.RunError(f"{cases_path} must list exactly one case, the input of the power-down deck")
    cut = [one for one in found if one["done"] < pd_fall]
    after = [one for one in found if one["sampled"] > pd_fall]
    if len(cut) + len(after) != len(found):
        raise adc.RunError("a DONE after PD fell belongs to a conversion sampled before it")
    lines, _ = scored(after, [int(number(rows[0]["code"], "code"))], [number(rows[0]["vind_v"], "input")])
    return [f"cut_dones = {len(cut)}"] + lines


def testmode(found, cases_path, vdd):
    rows = adc.read_cases(cases_path, ["code", "offset_lsb"])
    cases = [(int(row["code"], 0), float(row["offset_lsb"])) for row in rows]
    wrong = adc.decision_errors(found, cases)
    lines = [f"cmpo{n} = {one['cmpo']}" for n, one in enumerate(found, start=1)]
    lines += [f"dout{n} = {one['code']}" for n, one in enumerate(found, start=1)]
    lines.append(f"wrong_decisions = {len(wrong)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=["conv", "overrange", "testmode", "macro_conv", "pd", "lowrate"])
    parser.add_argument("--data", help="the deck's wrdata file (default: $SIGNOFF_DIR/BENCH.dat)")
    parser.add_argument("--vdd", type=float, help="the supply (default: $SIGNOFF_VDD)")
    parser.add_argument("--cases", help="the case file (default: tests/cases/dc_inputs.csv, overrange.csv or testmode_cases.csv)")
    args = parser.parse_args(argv)
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        data = args.data or (folder and str(Path(folder) / f"{args.bench}.dat"))
        if not data:
            raise adc.RunError("no data file: give --data or run under signoff (SIGNOFF_DIR)")
        vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not 1.0 < vdd < 2.5:
            raise adc.RunError(f"supply {vdd} V is not a supply of this macro: give --vdd or SIGNOFF_VDD")
        default = {"conv": "dc_inputs.csv", "overrange": "overrange.csv", "testmode": "testmode_cases.csv",
                   "macro_conv": "macro_inputs.csv", "pd": "pd_inputs.csv", "lowrate": "lowrate_inputs.csv"}[args.bench]
        cases = args.cases or str(ROOT / "tests" / "cases" / default)
        names = NAMES + (["pd"] if args.bench == "pd" else [])
        times, values = adc.read_wrdata(data, names)
        found = adc.conversions(times, values, vdd)
        if args.bench == "pd":
            falls = adc.crossings(times, values["pd"], vdd / 2, rising=False)
            if len(falls) != 1:
                raise adc.RunError(f"PD falls {len(falls)} times in the run where the deck lowers it once")
            lines = pd(found, cases, vdd, falls[0])
        else:
            lines = {"conv": conv, "lowrate": conv, "overrange": overrange, "testmode": testmode,
                     "macro_conv": macro_conv}[args.bench](found, cases, vdd)
    except adc.RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
