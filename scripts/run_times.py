"""Run times of the benches of one or more `signoff run` folders, a line a bench.

    python3 scripts/run_times.py build/signoff/core build/signoff/schavo

signoff leaves each simulation in SIGNOFF_DIR/spec/BENCH/RUN/ with the deck it wrote first (run.sp)
and ngspice's log, written to the end of the run (run.log). A run's time is the log's last write less
the deck's: wall seconds of one single-threaded ngspice (a co-simulated deck also keeps an Icarus
thread busy), so about its CPU time when the machine has a core for each run. A command bench's
run has no deck: its time is its log's (command.log) last write less that of the command line that
signoff wrote before starting it (command.log.cmd), the command's own simulations and model runs
included, one after another. A run folder without either pair fails: a time that can't be read is
never a zero.
"""

import sys
from pathlib import Path


class RunTimeError(Exception):
    pass


def run_seconds(run):
    deck, log = run / "run.sp", run / "run.log"
    if not deck.exists() and (run / "command.log.cmd").exists():
        deck, log = run / "command.log.cmd", run / "command.log"
    for f in (deck, log):
        if not f.is_file():
            raise RunTimeError(f"{f} is missing")
    seconds = log.stat().st_mtime - deck.stat().st_mtime
    if seconds < 0:
        raise RunTimeError(f"{run}: the log is older than the deck")
    return seconds


def bench_times(folder):
    """{bench: [seconds of each run]} of one signoff run folder."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise RunTimeError(f"{spec} is missing: no simulation ran there")
    times = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        runs = sorted(p for p in bench.iterdir() if p.is_dir())
        if not runs:
            raise RunTimeError(f"{bench} holds no run")
        times[bench.name] = [run_seconds(run) for run in runs]
    if not times:
        raise RunTimeError(f"{spec} holds no bench")
    return times


def table(folder, times):
    lines = [f"{folder}: bench, runs, shortest, longest, sum (wall s of one ngspice or one command each)"]
    for bench, secs in times.items():
        lines.append(f"  {bench:<12} {len(secs):>4} {min(secs):>8.1f} {max(secs):>8.1f} {sum(secs):>9.1f}")
    return "\n".join(lines)


def main(argv):
    if not argv:
        print("usage: run_times.py SIGNOFF_RUN_FOLDER...", file=sys.stderr)
        return 2
    try:
        for folder in argv:
            print(table(folder, bench_times(folder)))
    except RunTimeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
