"""The datasheet's plots (doc/plots/*.png), each from the runs that `signoff sim` left in a folder.

    plots.py transfer RUN_DIR OUT.png     transfer, DNL and INL from a linearity run's transitions.dat
    plots.py spectrum RUN_DIR OUT.png     the output spectrum from a linearity run's sine.dat
    plots.py offset FOLDER OUT.png        the offset histogram over the seeds of an offset run folder
    plots.py decision FOLDER... OUT.png   decision time against input from decision runs (--at vsmall=...)

Each plot names its source in its title's second line (pass --source to say which run made it).
Needs matplotlib (make plots installs nothing: it uses the interpreter given as PYTHON).
"""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
import spicedeck  # noqa: E402
from adc import LSB, RunError  # noqa: E402


def columns(path, count):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    if not rows or any(len(r) != count for r in rows):
        raise RunError(f"{path} does not hold {count} columns a line")
    return [[float(v) for v in r] for r in rows]


def figure(size=(6.4, 3.6)):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt, plt.figure(figsize=size, dpi=100)


def transfer(run, out, source):
    rows = columns(Path(run) / "transitions.dat", 4)
    codes = [int(r[0]) for r in rows]
    levels = [r[1] for r in rows]
    dnl = [r[2] for r in rows[:-1]]
    inl = [r[3] for r in rows]
    plt, fig = figure((6.4, 5.4))
    ax = fig.add_subplot(3, 1, 1)
    ax.step([v * 1e3 for v in levels], codes, where="post", lw=0.8)
    ax.set_ylabel("code")
    ax.set_xlabel("Vind at the transition (mV)", fontsize=8)
    ax.set_title(f"Transfer, DNL and INL (model)\n{source}", fontsize=9)
    ax = fig.add_subplot(3, 1, 2)
    ax.plot(codes[:-1], dnl, lw=0.6)
    ax.set_ylabel("DNL (LSB)")
    top = max(0.1, 1.3 * max(abs(v) for v in dnl))
    ax.set_ylim(-top, top)
    ax.axhline(0, color="k", lw=0.4)
    ax = fig.add_subplot(3, 1, 3)
    ax.plot(codes, inl, lw=0.6, color="C1")
    ax.set_ylabel("INL (LSB)")
    top = max(0.1, 1.3 * max(abs(v) for v in inl))
    ax.set_ylim(-top, top)
    ax.set_xlabel("code")
    ax.axhline(0, color="k", lw=0.4)
    fig.tight_layout()
    fig.savefig(out)
    return f"peak DNL {max(abs(v) for v in dnl):.3f} LSB, peak INL {max(abs(v) for v in inl):.3f} LSB"


def spectrum(run, out, source):
    rows = columns(Path(run) / "sine.dat", 2)
    codes = [int(r[1]) for r in rows]
    n = len(codes)
    cycles = dict([(model.FFT_POINTS, model.SINE_CYCLES), model.LONG_RECORD]).get(n)
    if cycles is None:
        raise RunError(f"a record of {n} points is neither the bench's nor the long one")
    db = model.spectrum_db(codes)
    sndr = model.sndr_db(codes, cycles)
    plt, fig = figure()
    ax = fig.add_subplot(1, 1, 1)
    ax.plot([k * model.FS / n / 1e3 for k in range(len(db))], db, lw=0.5)
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("dB (signal = 0)")
    ax.set_ylim(-140, 5)
    ax.set_title(f"Output spectrum, {n} points, {cycles} cycles (model): SNDR {sndr:.2f} dB\n{source}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    return f"SNDR {sndr:.2f} dB"


def logs(folder, name):
    found = []
    for log in sorted(Path(folder).rglob("run.log")):
        values = spicedeck.figures(log.read_text(errors="replace"))
        if name in values:
            found.append((log.parent.name, values[name]))
    if not found:
        raise RunError(f"no run under {folder} printed {name}")
    return found


def offset(folder, out, source, corner=None):
    values = [v for name, v in logs(folder, "vos_mv") if corner is None or name.startswith(f"{corner}_sample_")]
    if len(values) < 2:
        raise RunError(f"fewer than two offset samples under {folder}" + (f" at {corner}" if corner else ""))
    n = len(values)
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))
    plt, fig = figure()
    ax = fig.add_subplot(1, 1, 1)
    ax.hist(values, bins=12, edgecolor="k", lw=0.5)
    ax.set_xlabel("offset vos_mv (mV)")
    ax.set_ylabel("seeds")
    ax.set_title(f"Comparator offset, {n} seeds (extracted core): mean {mean:.2f} mV, sigma {sigma:.2f} mV\n{source}",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    return f"{n} seeds, sigma {sigma:.3f} mV"


def decision(folders, out, source):
    plt, fig = figure()
    ax = fig.add_subplot(1, 1, 1)
    said = []
    for folder in folders:
        points = []
        for name, value in logs(folder, "tdec_ns"):
            m = re.fullmatch(r"([a-z]+)_vsmall_([0-9.]+)m", name)
            if m and value >= 156:
                raise RunError(f"{name}: no right decision within the CLK-low phase (the bench printed {value} ns)")
            if m:
                points.append((float(m.group(2)), value, m.group(1)))
        if not points:
            raise RunError(f"no run under {folder} has the plain corner and a vsmall sweep")
        points.sort()
        ax.semilogx([p[0] for p in points], [p[1] for p in points], "o-", ms=3, label=points[0][2])
        said.append(f"{points[0][2]}: {points[0][1]:.1f} ns at {points[0][0]} mV")
    ax.set_xlabel("input (mV), after an opposite 20 mV decision")
    ax.set_ylabel("decision time (ns)")
    ax.axhline(120, color="r", lw=0.5)
    ax.legend(fontsize=8)
    ax.set_title(f"Decision time against input (extracted core)\n{source}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    return "; ".join(said)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("what", choices=["transfer", "spectrum", "offset", "decision"])
    parser.add_argument("inputs", nargs="+")
    parser.add_argument("--source", default="", help="the run that made the data, for the title")
    parser.add_argument("--corner", help="offset: only the samples of this corner")
    args = parser.parse_args(argv)
    *ins, out = args.inputs
    if not ins:
        parser.error("give the run folder(s) and the PNG")
    try:
        if args.what == "decision":
            said = decision(ins, out, args.source)
        elif args.what == "offset":
            said = offset(ins[0], out, args.source, args.corner)
        else:
            said = {"transfer": transfer, "spectrum": spectrum}[args.what](ins[0], out, args.source)
    except (RunError, ImportError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{out}: {said}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
