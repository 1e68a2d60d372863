"""The crossings' runs and their table (doc/crossings.md).

    python3 scripts/crossings_table.py --runs [--benches "decision dacw"] [--corners "ss_hot"] [--names "macro_conv-ss"]
    python3 scripts/crossings_table.py --layouts
    python3 scripts/crossings_table.py [--build build/crossings] [--out doc/crossings.md] [--macro-config ""]

The plan is read from crossings/crossings.toml: a bench runs at the union of its rows' corners. Each
run is one `signoff sim` into build/crossings/BENCH-CORNER/, beside which `make crossings` keeps its
console output (sim.log), its exit code (exit) and its CPU seconds (cpu_s). The table takes each
row's values from the run's spec/values.csv and its verdict from the `row NAME, ...` line that
signoff printed; a run that is missing or left no value shows so, and the whole table is then
marked partial, with the runs that did not run named. Exit status 1 when any cell is not met.

The drawn macro's conversion row (macro_code_error of signoff/macro.toml, bench macro_conv, run at tt
in CI) is planned beside them at ss and ff, one run a corner that converts each of the row's codes:
build/crossings/macro_conv-CORNER, from `signoff sim signoff/macro.toml macro_conv --corner CORNER`.
Its cells give each code's value and verdict, and count towards a whole table like every other run.

The crossings simulate the same netlists as the sign-off: crossings/crossings.toml must name the
same cells as signoff/schavo.toml with the same schematic, layout and extraction keys, or nothing
runs. --layouts prints the layouts that its cells name (the files `make crossings` builds first).
"""

import argparse
import csv
import datetime
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
SIGNOFF_CONFIG = "signoff/schavo.toml"
BUILD = "build/crossings"
OUT = "doc/crossings.md"
COMMAND = "make crossings"
# The drawn macro's row, which CI runs at tt only (about 8 minutes a conversion on one thread): its
# configuration, bench and row, and the corners that the crossings run it at (the specification's plan)
MACRO_CONFIG = "signoff/macro.toml"
MACRO_BENCH = "macro_conv"
MACRO_ROW = "macro_code_error"
MACRO_CORNERS = ("ss", "ff")

# Figures printed beside the rows, read from the run logs
ALSO = {"decision": [("cm_drop_mv", "CTA output common-mode drop at the latch's trip", "mV"),
                     ("tdec_ns", "decision time, 1 mV", "ns"),
                     ("trst_ns", "CLK rising to the end of the tail reset", "ns"),
                     ("tlatch_ns", "CLK falling to the latch firing", "ns")],
        "conv": [("top_min_v", "lowest top plate", "V"), ("top_max_v", "highest top plate", "V")],
        "overrange": [("top_min_v", "lowest top plate, rail inputs included", "V"),
                      ("top_max_v", "highest top plate, rail inputs included", "V"),
                      ("top_window_v", "margin inside -0.2 V .. VDD + 0.2 V, rail inputs included", "V")]}

VERDICT = re.compile(r"^row (\S+), (met|missed)\b[^:]*:")
# signoff writes the cells a run simulated into each run folder's cells.spice, a heading a cell; an
# extracted cell's heading says so. (values.csv names a run's netlist "schematic" whenever any block
# of the deck is schematic, so it can't tell an extracted core.)
EXTRACTED = re.compile(r"^\* (\S+), extracted\b", re.MULTILINE)
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class TableError(Exception):
    """The plan or an asked run cannot be read."""


# The keys that decide which netlist a cell is simulated from: they must agree between the two files
# (joined too: an extraction that keeps a port's pieces apart leaves part of the block floating).
NETLIST_KEYS = ("schematic", "layout", "mag_path", "extracted", "parasitics", "netlist", "joined")


def read_toml(path):
    """One TOML file's tables; a missing or garbled file is an error, never an empty table."""
    if not path.is_file():
        raise TableError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def read_config(path):
    """A configuration's tables, its include files' added in (paths relative to the project's root)."""
    path = Path(path)
    data = read_toml(path)
    includes = data.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        added = read_config(ROOT / include)
        for key, value in added.items():
            if isinstance(value, list):
                data[key] = data.get(key, []) + value
            elif isinstance(value, dict):
                data[key] = {**value, **data.get(key, {})}
            else:
                data.setdefault(key, value)
    return data


def cell_keys(data):
    """{cell: {key: value}} for every cell of a configuration, [library] defaults with each [[cell]]'s
    own values over them ("" takes a default away), {cell} filled in, for the NETLIST_KEYS."""
    library = data.get("library", {})
    names = list(library.get("cells", []))
    own = {}
    for entry in data.get("cell", []):
        own[entry["name"]] = entry
        if entry["name"] not in names:
            names.append(entry["name"])
    found = {}
    for name in names:
        keys = {}
        for key in NETLIST_KEYS:
            value = own.get(name, {}).get(key, library.get(key, ""))
            if isinstance(value, str):
                value = value.replace("{cell}", name)
            if value not in ("", None, []):
                keys[key] = value
        found[name] = keys
    return found


def out_of_step(crossings=None, signoff=None):
    """The differences between the cells of the crossings' configuration and the sign-off's, one line
    each (an empty list when they agree)."""
    ours = cell_keys(read_config(crossings or ROOT / CONFIG))
    theirs = cell_keys(read_config(signoff or ROOT / SIGNOFF_CONFIG))
    lines = []
    for name in sorted(set(ours) | set(theirs)):
        if name not in ours:
            lines.append(f"cell {name} is in the sign-off's configuration only")
        elif name not in theirs:
            lines.append(f"cell {name} is in the crossings' configuration only")
        else:
            for key in NETLIST_KEYS:
                if ours[name].get(key) != theirs[name].get(key):
                    lines.append(f"cell {name}: {key} is {ours[name].get(key, 'unset')!r} in the crossings' "
                                 f"configuration, {theirs[name].get(key, 'unset')!r} in the sign-off's")
    return lines


def layouts(config=None):
    """The layout files (GDS or .mag) that the configuration's cells name, in cell order."""
    return [keys["layout"] for keys in cell_keys(read_config(config or ROOT / CONFIG)).values() if "layout" in keys]


def load_plan(config=None):
    """(rows, runs): the [[spec]] rows in file order, and {bench: [corner, ...]} in corner order."""
    path = Path(config or ROOT / CONFIG)
    data = read_toml(path)
    corners = [corner["name"] for corner in data.get("corner", [])]
    rows = data.get("spec", [])
    if not corners or not rows:
        raise TableError(f"{path} has no corners or no rows")
    runs = {}
    for row in rows:
        bench = row["figure"].split(".")[0]
        for corner in row.get("corners", corners):
            if corner not in corners:
                raise TableError(f"row {row['name']}: corner {corner} is not a corner of {path}")
            runs.setdefault(bench, [])
            if corner not in runs[bench]:
                runs[bench].append(corner)
    for bench in runs:
        runs[bench].sort(key=corners.index)
    return rows, runs


def load_macro(config=MACRO_CONFIG):
    """The macro's plan: {"config": its path as given (relative to the project's root), "bench":
    MACRO_BENCH, "row": the [[spec]] row, "corners": MACRO_CORNERS}; a row, bench or corner that the
    configuration lacks is an error."""
    path = ROOT / config
    data = read_config(path)
    row = next((row for row in data.get("spec", []) if row.get("name") == MACRO_ROW), None)
    if row is None:
        raise TableError(f"{path} has no row {MACRO_ROW}")
    if row.get("figure", "").split(".")[0] != MACRO_BENCH:
        raise TableError(f"{path}: row {MACRO_ROW} is not a figure of bench {MACRO_BENCH}")
    if MACRO_BENCH not in [bench.get("name") for bench in data.get("bench", [])]:
        raise TableError(f"{path} has no bench {MACRO_BENCH}")
    known = [corner.get("name") for corner in data.get("corner", [])]
    missing = [corner for corner in MACRO_CORNERS if corner not in known]
    if missing:
        raise TableError(f"{path} has no corner {', '.join(missing)}")
    return {"config": str(config), "bench": MACRO_BENCH, "row": row, "corners": list(MACRO_CORNERS)}


def with_macro(runs, macro):
    """The crossings' runs and the macro's in one plan, {bench: [corner, ...]}; the macro's bench name
    must be none of the crossings' benches, so that a run's folder names one run."""
    if not macro:
        return dict(runs)
    if macro["bench"] in runs:
        raise TableError(f"bench {macro['bench']} is both a crossings bench and the macro's")
    return {**runs, macro["bench"]: list(macro["corners"])}


def run_names(runs, benches=None, corners=None, names=None):
    """BENCH-CORNER for every planned run, or for those asked; an asked run outside the plan is an error."""
    planned = [f"{bench}-{corner}" for bench, list_ in runs.items() for corner in list_]
    if names:
        unknown = [name for name in names if name not in planned]
        if unknown:
            raise TableError(f"not a planned run: {', '.join(unknown)}")
        return [name for name in planned if name in names]
    for asked, known, what in ((benches, runs, "bench"), (corners, {c for l in runs.values() for c in l}, "corner")):
        unknown = [item for item in (asked or []) if item not in known]
        if unknown:
            raise TableError(f"not a planned {what}: {', '.join(unknown)}")
    chosen = [name for name in planned
              if (not benches or name.split("-", 1)[0] in benches)
              and (not corners or name.split("-", 1)[1] in corners)]
    if not chosen:
        raise TableError("no planned run matches")
    return chosen


def read_run(folder):
    """What one run left: values {row: [(where, value, unit, netlist)]}, verdicts {row: met/missed},
    exit code, CPU seconds, and a problem (None when the run left its values)."""
    folder = Path(folder)
    run = {"values": {}, "verdicts": {}, "exit": None, "cpu_s": None, "problem": None, "folder": folder,
           "extracted": set()}
    if not folder.is_dir():
        run["problem"] = "no run"
        return run
    for cells_file in folder.glob("spec/*/*/cells.spice"):
        run["extracted"] |= set(EXTRACTED.findall(cells_file.read_text(errors="replace")))
    for name, kind in (("exit", int), ("cpu_s", float)):
        path = folder / name
        if path.is_file():
            try:
                run[name] = kind(path.read_text().strip())
            except ValueError:
                run["problem"] = f"unreadable {name} file"
    log = folder / "sim.log"
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            match = VERDICT.match(line)
            if match:
                run["verdicts"][match.group(1)] = match.group(2)
    values = folder / "spec" / "values.csv"
    if not values.is_file():
        run["problem"] = run["problem"] or ("run failed" + (f" (exit {run['exit']})" if run["exit"] is not None else ""))
        return run
    run["made"] = datetime.datetime.fromtimestamp(values.stat().st_mtime, datetime.timezone.utc)
    with values.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            run["problem"] = "unreadable values.csv"
            return run
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                run["problem"] = "unreadable values.csv"
                return run
            run["values"].setdefault(line["row"], []).append(
                (line["where"], value, line.get("unit", ""), line.get("netlist", "")))
    return run


def read_also(folder, bench, corner):
    """[{figure: value}, ...] that the bench printed in its logs at this corner, one a parameter point
    (spec/BENCH/CORNER for the plain run, spec/BENCH/CORNER_NAME_VALUE for each point of a row's at)."""
    found = []
    base = Path(folder) / "spec" / bench
    logs = sorted(base.glob(f"{corner}_*/run.log")) if not (base / corner).is_dir() else [base / corner / "run.log"]
    for log in logs:
        printed = {}
        if log.is_file():
            for line in log.read_text(errors="replace").splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    try:
                        printed[match.group(1)] = float(match.group(2))
                    except ValueError:
                        pass
        found.append(printed)
    return found


def number(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def cell(row, run, corner):
    """(text, ok) of one row at one corner."""
    if run["problem"]:
        return f"FAIL: {run['problem']}", False
    found = run["values"].get(row["name"])
    if not found:
        return "FAIL: no value", False
    verdict = run["verdicts"].get(row["name"])
    if len(found) == 1:
        text = number(found[0][1])
    else:
        text = " / ".join(number(value) for _, value, _, _ in found)
    if verdict == "met":
        return text, True
    if verdict == "missed":
        return f"**{text} missed**", False
    return f"{text} (no verdict)", False


def bound(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} .. {high:g}"
    return f">= {low:g}" if low is not None else f"<= {high:g}"


def where_note(row):
    at = row.get("at")
    if not at:
        return ""
    return ", " + "; ".join(f"{name} {' / '.join(str(v) for v in values)}" for name, values in at.items())


def at_point(where, corner, point):
    """Whether a `where` of values.csv ("ss code=3": the corner, then NAME=VALUE a parameter) is this
    corner at this point of a row's at (3 and 3.0 are the same value)."""
    corner_, *words = where.split()
    given = dict(word.split("=", 1) for word in words if "=" in word)

    def same(a, b):
        try:
            return float(a) == float(b)
        except ValueError:
            return a == b
    return (corner_ == corner and given.keys() == {str(name) for name in point}
            and all(same(given[str(name)], str(value)) for name, value in point.items()))


def macro_points(row):
    """Every point of the row's at, in signoff's order ({} alone when it has none)."""
    points = [{}]
    for name, values in (row.get("at") or {}).items():
        points = [{**point, name: value} for point in points for value in (values if isinstance(values, list) else [values])]
    return points


def macro_cell(row, run, corner, point):
    """(text, ok) of the macro's row at one corner and one point: the value and its verdict. signoff's
    verdict is the row's over all the points of the run (met when every value holds); when it missed,
    a point whose value breaks the bound is marked missed, and one within it says so."""
    if run["problem"]:
        return f"FAIL: {run['problem']}", False
    found = [value for where, value, _, _ in run["values"].get(row["name"], []) if at_point(where, corner, point)]
    if len(found) != 1:
        return "FAIL: no value", False
    value = found[0]
    verdict = run["verdicts"].get(row["name"])
    if verdict is None:
        return f"{number(value)} (no verdict)", False
    low, high = row.get("min"), row.get("max")
    holds = (low is None or value >= low) and (high is None or value <= high)
    if verdict == "met":
        return f"{number(value)}, met", True
    if holds:
        return f"{number(value)}, within (the row missed)", False
    return f"**{number(value)}, missed**", False


def table(rows, runs, build, now=None, macro=None):
    """The text of doc/crossings.md, and whether every cell is met. macro (load_macro) adds the drawn
    macro's row at its corners, its runs counted with the others."""
    build = Path(build)
    read = {}
    for bench, corners in with_macro(runs, macro).items():
        for corner in corners:
            read[(bench, corner)] = read_run(build / f"{bench}-{corner}")
    present = [key for key, run in read.items() if not run["problem"]]
    # the heading's netlist is the crossings' own (the macro's section names its own)
    crossing_runs = [run for (bench, _), run in read.items() if bench in runs]
    netlists = {netlist for run in crossing_runs for found in run["values"].values() for *_, netlist in found}
    extracted = sorted({cell for run in crossing_runs for cell in run.get("extracted", ())})
    if not netlists:
        netlist = "none (no run left values)"
    elif netlists == {"schematic"} and extracted:
        with_cells = sum(1 for run in crossing_runs if run.get("extracted"))
        netlist = (f"{', '.join(extracted)} extracted from its layout in the {with_cells} runs that simulate it "
                   "(as each run's cells.spice says), every other block schematic (hand-written transistors)")
    elif netlists == {"schematic"}:
        netlist = "schematic (every block, the comparator core included, as hand-written transistors)"
    else:
        netlist = ", ".join(sorted(netlists))
    stamp = (now or datetime.datetime.now(datetime.timezone.utc)).strftime("%Y-%m-%d %H:%M UTC")
    made = sorted(run["made"] for run in read.values() if run.get("made"))
    span = f"{made[0]:%Y-%m-%d %H:%M} to {made[-1]:%Y-%m-%d %H:%M} UTC" if made else "none"
    partial = len(present) < len(read)
    not_run = {}
    for (bench, corner), run in read.items():
        if run["problem"] == "no run":
            not_run.setdefault(bench, []).append(corner)
    count = sum(len(corners) for corners in not_run.values())
    failed = [f"{bench} at {corner}" for (bench, corner), run in read.items() if run["problem"] not in (None, "no run")]
    lines = [
        f"<!-- GENERATED by scripts/crossings_table.py ({COMMAND}) from {BUILD}/; do not edit by hand. -->",
        "# Crossings",
        "",
        f"Generated by `{COMMAND}` on {stamp}, netlist: {netlist}.",
        (f"Configurations `{CONFIG}` and `{macro['config']}` (its row `{macro['row']['name']}` at "
         f"{', '.join(macro['corners'])})" if macro else f"Configuration `{CONFIG}`")
        + f"; {len(present)} of {len(read)} planned runs left their values (runs ended {span})."
        + (" PARTIAL: this table does not judge the whole configuration." if partial else ""),
        "",
    ]
    if not_run:
        lines += [f"Not run ({count} of {len(read)}; their cells say FAIL: no run): "
                  + "; ".join(f"{bench} at {', '.join(corners)}" for bench, corners in not_run.items()) + ".", ""]
    if failed:
        lines += [f"Run but left no values ({len(failed)}): {', '.join(failed)}.", ""]
    lines += [
        "Each cell is the run's value, in bold when its row missed; FAIL marks a run or value that is missing.",
        "",
    ]
    all_ok = not partial
    groups = {}
    for row in rows:
        bench = row["figure"].split(".")[0]
        key = tuple(runs[bench])
        groups.setdefault(key, []).append(row)
    for corners, group in groups.items():
        lines.append("| Row | Bound | " + " | ".join(corners) + " |")
        lines.append("|---|---|" + "---|" * len(corners))
        for row in group:
            bench = row["figure"].split(".")[0]
            cells = []
            for corner in corners:
                text, ok = cell(row, read[(bench, corner)], corner)
                all_ok &= ok
                cells.append(text)
            unit = f" {row['unit']}" if row.get("unit") else ""
            label = f"`{row['name']}`" + where_note(row)
            lines.append(f"| {label} | {bound(row)}{unit} | " + " | ".join(cells) + " |")
        for bench, figures in ALSO.items():
            if bench not in runs or tuple(runs[bench]) != corners:
                continue
            for figure, about, unit in figures:
                cells = []
                for corner in corners:
                    run = read[(bench, corner)]
                    if run["problem"]:
                        all_ok = False
                        cells.append(f"FAIL: {run['problem']}")
                        continue
                    values = [printed.get(figure) for printed in read_also(run["folder"], bench, corner)]
                    missing = not values or None in values
                    all_ok &= not missing
                    cells.append("FAIL: not printed" if missing else " / ".join(number(value) for value in values))
                lines.append(f"| `{bench}.{figure}` ({about}) | printed, {unit} | " + " | ".join(cells) + " |")
        lines.append("")
    if macro:
        lines += macro_section(macro, read)
        all_ok &= all(ok for ok in macro_oks(macro, read))
    lines += ["CPU time of each run (signoff and its simulators, minutes):", ""]
    lines.append("| Run | CPU min | Exit |")
    lines.append("|---|---|---|")
    for (bench, corner), run in read.items():
        cpu = "-" if run["cpu_s"] is None else f"{run['cpu_s'] / 60:.1f}"
        code = "not run" if run["problem"] == "no run" else "-" if run["exit"] is None else str(run["exit"])
        lines.append(f"| {bench} at {corner} | {cpu} | {code} |")
    return "\n".join(lines) + "\n", all_ok


def macro_oks(macro, read):
    row, bench = macro["row"], macro["bench"]
    return [macro_cell(row, read[(bench, corner)], corner, point)[1]
            for point in macro_points(row) for corner in macro["corners"]]


def macro_section(macro, read):
    """The lines of the macro's section: a line a point of its row, a column a corner."""
    row, bench, corners = macro["row"], macro["bench"], macro["corners"]
    runs = [read[(bench, corner)] for corner in corners]
    netlists = sorted({netlist for run in runs for found in run["values"].values() for *_, netlist in found})
    extracted = sorted({cell for run in runs for cell in run.get("extracted", ())})
    netlist = ", ".join(netlists) or "none (no run left values)"
    if extracted:
        netlist += f" ({', '.join(extracted)} extracted, as each run's cells.spice says)"
    lines = [f"The drawn macro (`{macro['config']}`, bench `{bench}`, one conversion a point), netlist: {netlist}. "
             "Each cell is the value and its verdict; the row's verdict covers every point of its run, "
             "and when it missed, a point that breaks the bound is marked missed.", "",
             "| Row | Bound | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    unit = f" {row['unit']}" if row.get("unit") else ""
    for point in macro_points(row):
        label = f"`{row['name']}`" + "".join(f", {name} {value}" for name, value in point.items())
        cells = [macro_cell(row, read[(bench, corner)], corner, point)[0] for corner in corners]
        lines.append(f"| {label} | {bound(row)}{unit} | " + " | ".join(cells) + " |")
    return lines + [""]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--config", default=str(ROOT / CONFIG))
    parser.add_argument("--build", default=str(ROOT / BUILD))
    parser.add_argument("--out", default=str(ROOT / OUT))
    parser.add_argument("--runs", action="store_true", help="print the planned runs as BENCH-CORNER, write nothing")
    parser.add_argument("--benches", default="", help="with --runs: only these benches")
    parser.add_argument("--corners", default="", help="with --runs: only these corners")
    parser.add_argument("--names", default="", help="with --runs: only these BENCH-CORNER runs")
    parser.add_argument("--layouts", action="store_true", help="print the layouts that the cells name, write nothing")
    parser.add_argument("--signoff-config", default=str(ROOT / SIGNOFF_CONFIG),
                        help="the sign-off's configuration, whose cells the crossings must share")
    parser.add_argument("--macro-config", default=MACRO_CONFIG,
                        help=f"the drawn macro's configuration, whose row {MACRO_ROW} runs at "
                             f"{' and '.join(MACRO_CORNERS)} beside the crossings (\"\" plans none)")
    args = parser.parse_args(argv)
    try:
        differences = out_of_step(args.config, args.signoff_config)
        if differences:
            raise TableError(f"{args.config} is out of step with {args.signoff_config}: " + "; ".join(differences))
        if args.layouts:
            print("\n".join(layouts(args.config)))
            return 0
        rows, runs = load_plan(args.config)
        macro = load_macro(args.macro_config) if args.macro_config else None
        if args.runs:
            chosen = run_names(with_macro(runs, macro), args.benches.split(), args.corners.split(), args.names.split())
            print("\n".join(chosen))
            return 0
        text, ok = table(rows, runs, args.build, macro=macro)
    except (TableError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
