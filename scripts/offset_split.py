"""Splits the comparator core's offset between the CTA's input pair, the latch and the rest.

    python3 scripts/offset_split.py --corner ff --samples 40     # writes build/split/, prints the split

The kit draws each MOS's threshold mismatch as sigma / sqrt(l * w * mult), and mult changes nothing
else, so a copy of the core with mult = 1e8 on a group of devices is the same core with that group's
mismatch removed. The offset bench runs on the whole core and on each such copy with the same seeds,
so sample k sees the same draws everywhere but in the group removed; the difference between the whole
core's offset and a copy's, sample by sample, is that group's share.
"""

import argparse
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NO_MISMATCH = "1e8"

# Device groups: file, instance names (None = every kit device of the file)
GROUPS = {
    "all": {},
    "no_pair": {"cta.spice": ["XM1", "XM2"]},
    "no_latch": {"latch.spice": None},
    "no_latch_input": {"latch.spice": ["XMIP", "XMIN"]},
    "no_latch_cross": {"latch.spice": ["XMCPP", "XMCPN", "XMCNP", "XMCNN"]},
    "no_cta": {"cta.spice": None},
    "no_pair_latch": {"cta.spice": ["XM1", "XM2"], "latch.spice": None},
}


class SplitError(Exception):
    """A run or a file that can't be read: never a figure."""


def remove_mismatch(text, names):
    """The netlist text with mult = 1e8 on the named kit MOS instances (every one if names is None)."""
    out = []
    hit = set()
    for line in text.splitlines():
        words = line.split()
        is_mos = len(words) > 5 and re.match(r"sky130_fd_pr__[np]fet_", words[5] or "")
        if is_mos and (names is None or words[0] in names):
            if " mult=" in line:
                raise SplitError(f"{words[0]} already has a mult")
            line = f"{line} mult={NO_MISMATCH}"
            hit.add(words[0])
        out.append(line)
    if names is not None and hit != set(names):
        raise SplitError(f"instances not found: {sorted(set(names) - hit)}")
    if not hit:
        raise SplitError("no MOS instance found to change")
    return "\n".join(out) + "\n"


def sigma(values):
    if len(values) < 2:
        raise SplitError("a sigma needs two samples or more")
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def shares(whole, without):
    """Sigma of each sample's offset change when the group's mismatch is removed: the group's share."""
    if len(whole) != len(without):
        raise SplitError("the runs have different sample counts")
    return sigma([a - b for a, b in zip(whole, without)])


def read_offsets(run, corner, samples):
    values = []
    for k in range(1, samples + 1):
        log = run / "spec" / "offset" / f"{corner}_sample_{k}" / "run.log"
        if not log.is_file():
            raise SplitError(f"{log} is missing: sample {k} did not run")
        found = re.findall(r"^vos_mv = (\S+)$", log.read_text(), re.MULTILINE)
        if len(found) != 1:
            raise SplitError(f"{log} has {len(found)} vos_mv lines, not one")
        values.append(float(found[0]))
    return values


def config(variant_dir, corner):
    limits = tomllib.loads((ROOT / "signoff" / "schavo.limits.toml").read_text())
    base = tomllib.loads((ROOT / "signoff" / "schavo.toml").read_text())
    chosen = [c for c in limits["corner"] if c["name"] == corner]
    if not chosen:
        raise SplitError(f"corner {corner} is not a corner of signoff/schavo.limits.toml")
    c = chosen[0]
    lines = ['kind = "models"', 'kit = "sky130"', "[models]", 'no_liberty = "the offset split of the core"',
             "[library]", f"cells = {base['library']['cells']!r}".replace("'", '"'),
             f'schematic = "{variant_dir.relative_to(ROOT)}/{{cell}}.spice"',
             "[spice]", f'options = "{base["spice"]["options"]}"', "[[corner]]"]
    for key in ("name", "process", "vdd", "temp", "res", "cap"):
        if key in c:
            value = c[key]
            lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
    lines.append("params = {" + ", ".join(f"{k} = {v}" for k, v in c.get("params", {}).items()) + "}")
    lines += ["[[bench]]", 'name = "offset"', 'deck = "benches/offset.spice"', "minutes = 5",
              "[[spec]]", 'name = "offset_sigma"', 'figure = "offset.vos_mv"', 'statistic = "sigma"',
              "samples = 2", "max = 10", 'unit = "mV"']
    return "\n".join(lines) + "\n"


def run_variant(name, corner, samples, out):
    variant_dir = out / name / "circuits"
    if variant_dir.exists():
        shutil.rmtree(variant_dir)
    shutil.copytree(ROOT / "circuits", variant_dir)
    for file, names in GROUPS[name].items():
        path = variant_dir / file
        path.write_text(remove_mismatch(path.read_text(), names))
    toml = out / name / "split.toml"
    toml.write_text(config(variant_dir, corner))
    run = out / name / "run"
    command = ["signoff", "sim", str(toml.relative_to(ROOT)), "offset", "--corner", corner,
               "--samples", str(samples), "--out", str(run.relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / name / "sim.log").write_text(done.stdout + done.stderr)
    return read_offsets(run, corner, samples)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--out", default="build/split")
    parser.add_argument("--groups", default=",".join(GROUPS), help="which runs, from: " + ", ".join(GROUPS))
    args = parser.parse_args(argv)
    out = (ROOT / args.out).resolve()
    try:
        names = args.groups.split(",")
        unknown = set(names) - set(GROUPS)
        if unknown or "all" not in names:
            raise SplitError(f"groups must include all and be among {', '.join(GROUPS)}: {args.groups}")
        offsets = {name: run_variant(name, args.corner, args.samples, out / args.corner) for name in names}
    except SplitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    whole = offsets["all"]
    print(f"corner {args.corner}, {args.samples} samples, the same seeds in every run")
    print(f"sigma_all_mv = {sigma(whole):.3f}")
    for name in names:
        if name != "all":
            print(f"sigma_{name}_mv = {sigma(offsets[name]):.3f}")
            print(f"share_{name[3:]}_mv = {shares(whole, offsets[name]):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
