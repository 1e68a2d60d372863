"""The model's records: read the runs of a linearity bench that `signoff sim` left in a folder.

    records.py check RUN --bench linearity --max-dnl 0.8
        one run (make model-check): prints its peak DNL; exits 1 above the bound, 2 when unreadable.
    records.py write RUN --bench dnl_record --corner tt --command "make dnl ..." --out doc/records/dnl-tt.md
        every sample's figures as a table, a failed run as a failed row, the run named.
    records.py revision
        the commit now (make dnl takes it before its runs start).
    records.py worst RUN --bench dnl_record --figure dnl_lsb
        the run with the largest value of the figure (make plots draws it).

A run is RUN/spec/BENCH/<corner>[_sample_<seed>]/command.log, which holds the command's
'name = number' lines, or its error.
"""

import argparse
import datetime
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicedeck  # noqa: E402
from adc import RunError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = {
    "dnl_record": [("dnl_lsb", "DNL, transitions", 0.8, "max"), ("inl_lsb", "INL, transitions", 1.0, "max"),
                   ("density_dnl_lsb", "DNL, code density", 0.8, "max"),
                   ("density_inl_lsb", "INL, code density", 1.0, "max"),
                   ("density_min_hits", "fewest hits", None, None), ("noise_uv", "noise uV", None, None)],
    "sndr_record": [("sndr_db", "SNDR dB, 16,384 points", 58.0, "min"), ("noise_uv", "noise uV", None, None)],
    "linearity": [("dnl_lsb", "DNL", 0.8, "max"), ("inl_lsb", "INL", 1.0, "max"), ("sndr_db", "SNDR dB", 58.0, "min")],
}


def runs(folder, bench):
    """{run name: (figures, error text or None)} of every run of the bench in a signoff sim folder."""
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        raise RunError(f"{base} is missing: no run of {bench} here")
    found = {}
    for run in sorted(base.iterdir()):
        log = run / "command.log"
        if not run.is_dir():
            continue
        if not log.is_file():
            found[run.name] = ({}, "no command.log: the command did not run")
            continue
        text = log.read_text(errors="replace")
        errors = [line for line in text.splitlines() if line.startswith("error:")]
        found[run.name] = (spicedeck.figures(text), errors[0] if errors else None)
    if not found:
        raise RunError(f"{base} holds no run")
    return found


def seed_of(name):
    m = re.search(r"_sample_(\d+)$", name)
    return int(m.group(1)) if m else 0


def check(args):
    found = runs(args.run, args.bench)
    if len(found) != 1:
        raise RunError(f"{len(found)} runs of {args.bench} in {args.run}, where the check takes one")
    (name, (figures, error)), = found.items()
    if error or "dnl_lsb" not in figures:
        raise RunError(f"run {name} gave no peak DNL: {error or 'dnl_lsb missing'}")
    dnl = figures["dnl_lsb"]
    verdict = "above" if dnl > args.max_dnl else "within"
    print(f"model-check: peak DNL {dnl:.4f} LSB at {name}, {verdict} the {args.max_dnl} LSB bound")
    return 1 if dnl > args.max_dnl else 0


def worst_run(args):
    """Print the name of the run with the largest value of a figure; a run without it fails."""
    found = runs(args.run, args.bench)
    bad = [name for name, (figures, error) in found.items() if error or args.figure not in figures]
    if bad:
        raise RunError(f"runs without {args.figure}: {', '.join(bad)}")
    print(max(found, key=lambda name: found[name][0][args.figure]))
    return 0


# the first line that signoff writes above a cell's netlist taken from its layout ("* cdac, extracted by
# the project" for the DAC's merged extraction, "* cta_cmp, extracted by Magic" for the core)
_EXTRACTED = re.compile(r"^\*\s*(\S+), extracted by\b", re.M | re.I)
CHARGE_DECK = "cdac_charge.sp"


def dac_view(folder, bench):
    """The DAC's view in the runs' cdac charge decks: 'extracted', 'schematic', 'mixed' or None (unread)."""
    seen = set()
    for run in sorted((Path(folder) / "spec" / bench).glob(f"*/{CHARGE_DECK}")):
        text = run.read_text(errors="replace")
        cells = {name.lower() for name in _EXTRACTED.findall(text)}
        seen.add("extracted" if "cdac" in cells else "schematic")
    if not seen:
        return None
    return seen.pop() if len(seen) == 1 else "mixed"


VIEW_WORDS = {
    "extracted": "the cdac extracted from its layout, build/extracted/cdac_merged.spice",
    "schematic": "the schematic cdac",
    "mixed": "the extracted cdac in some runs and its schematic in others",
    None: f"the cdac's view unread: no {CHARGE_DECK} in the runs",
}


def describe():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


def table(found, bench):
    cols = COLUMNS[bench]
    lines = ["| Run | Seed | " + " | ".join(label for _, label, _, _ in cols) + " | Status |",
             "|---|---|" + "---|" * len(cols) + "---|"]
    worst = {name: None for name, _, bound, _ in cols if bound is not None}
    failed = unmet = 0
    for run, (figures, error) in sorted(found.items(), key=lambda item: seed_of(item[0])):
        cells, status = [], "met"
        if error or any(name not in figures for name, _, _, _ in cols):
            failed += 1
            lines.append(f"| {run} | {seed_of(run)} | " + " | ".join("" for _ in cols)
                         + f" | failed: {error or 'a figure is missing'} |")
            continue
        for name, _, bound, sense in cols:
            value = figures[name]
            cells.append(f"{value:.4g}")
            if bound is None:
                continue
            bad = value > bound if sense == "max" else value < bound
            if bad:
                status = "unmet"
            w = worst[name]
            worst[name] = value if w is None else (max(w, value) if sense == "max" else min(w, value))
        unmet += status == "unmet"
        lines.append(f"| {run} | {seed_of(run)} | " + " | ".join(cells) + f" | {status} |")
    return lines, worst, failed, unmet


def write(args):
    found = runs(args.run, args.bench)
    lines, worst, failed, unmet = table(found, args.bench)
    bounds = {name: (bound, sense) for name, _, bound, sense in COLUMNS[args.bench] if bound is not None}
    summary = ", ".join(f"{name} {'largest' if bounds[name][1] == 'max' else 'least'} {value:.4g} "
                        f"(bound {bounds[name][0]})" for name, value in worst.items() if value is not None)
    today = datetime.date.today().isoformat()
    head = [f"# Record: {args.bench} at {args.corner}",
            "",
            f"GENERATED by scripts/records.py from `{args.command}` (records/records.toml, bench `{args.bench}`),",
            f"run on {today} at {args.revision or describe()}. Figures of the real-number model (model/schavo_model.sv), its bit",
            f"weights from the cdac charge bench ({VIEW_WORDS[dac_view(args.run, args.bench)]}, each seed's capacitor",
            "mismatch) and its decision noise from the noise bench (an estimate from .noise), no offset (it moves",
            "every code alike).",
            "",
            f"{len(found)} runs: {len(found) - failed - unmet} met, {unmet} unmet, {failed} failed. Worst: {summary or 'none'}.",
            ""]
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(head + lines) + "\n")
    print(f"records: {args.out}: {len(found)} runs, {unmet} unmet, {failed} failed; {summary}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="what", required=True)
    one = sub.add_parser("check")
    one.add_argument("run")
    one.add_argument("--bench", default="linearity")
    one.add_argument("--max-dnl", type=float, default=0.8)
    many = sub.add_parser("write")
    many.add_argument("run")
    many.add_argument("--bench", required=True, choices=sorted(COLUMNS))
    many.add_argument("--corner", required=True)
    many.add_argument("--command", required=True)
    many.add_argument("--out", required=True)
    many.add_argument("--revision", help="the commit the runs started from (default: now)")
    sub.add_parser("revision", help="the commit now, for a record begun now")
    worst = sub.add_parser("worst", help="the run with the largest value of a figure")
    worst.add_argument("run")
    worst.add_argument("--bench", required=True)
    worst.add_argument("--figure", required=True)
    args = parser.parse_args(argv)
    if args.what == "revision":
        print(describe())
        return 0
    try:
        if args.what == "worst":
            return worst_run(args)
        return check(args) if args.what == "check" else write(args)
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
