"""A drawn block's netlist for simulation: Magic's flat extraction merged (plan 11.4, PM-4): the DAC (cdac)
and the whole macro (schavo).

    python3 scripts/pex_merge.py --cell cdac build/extracted/cdac.spice build/extracted/cdac_merged.spice

Reads the flat netlist that `signoff extract signoff/cdac.toml cdac` writes and writes one with the
same subcircuit, ports and port order, whose elements are merged where they are in parallel:

- MIM units (`sky130_fd_pr__cap_mim_m3_1`) between the same two nets, in the same order (top plate
  first), with the same w and l become one instance with m = mult = the count, as circuits/cdac.spice
  writes a bit. m alone would make the copies share one mismatch draw of a unit's relative size; the
  kit's model divides its draw by sqrt(wc lc mult), so m = mult gives the bit the sigma of its own
  units' sum. The edge dummies (both plates on VSS) merge the same way.
- MOS fingers of the same model, gate, bulk, length and width, between the same two nets (drain and
  source in either order), become one instance with m = mult = the count, each finger's own w, and
  the junction areas and perimeters averaged over the fingers (each turned to the first finger's
  drain and source), so that m times them is the fingers' sum. Not the widths summed, nor nf: the
  kit's FET models are binned in w and scale their threshold shift with w itself (delvto's 0.035*7/w
  term), so three nfet_01v8 fingers of 0.84 / 0.15 um drew +9% at VGS = 1.8 V and +42% at 0.6 V
  (VDS = 0.1 V) as one 2.52 um device, and -2% / -20% as w = 2.52 nf = 3, but the same current to
  the last digit as w = 0.84 m = 3 mult = 3 (tt, ngspice 45). mult = m keeps the draw too: the kit
  divides the threshold draw by sqrt(l w mult), the sigma of the mean of the fingers' own draws.
  Fingers of another width between the same nets make an instance of their own. LVS (netgen) takes
  w times m against the schematic's width.
- Capacitors under 0.1 fF (by magnitude) are left out, and their sum is printed.
- Every other element and every comment is kept as it is, in its place; a merged instance takes its
  first member's place and name.

A line that is not understood (an element it does not know, a wrong number of nodes, a value that is
no number, an element outside a subcircuit), a missing file or a file with no subcircuit stops it
with exit 1 and a message naming the line, and nothing is written. A MIM or MOS line that already
carries m or mult is not merged (its statistics are its own) and is kept as it is. It prints one line:
elements in and out, by kind, and the capacitance left out.
"""

import argparse
import os
import re
import sys
from pathlib import Path

MIM_MODELS = {"sky130_fd_pr__cap_mim_m3_1"}
MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
JUNCTION = ("ad", "as", "pd", "ps")
MIN_CAP_F = 0.1e-15

# a SPICE number: a decimal with an optional exponent and an optional scale, nothing else
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?$", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
# dot cards kept as they are; .subckt and .ends are read, .end closes the file
KEPT_CARDS = {".param", ".global"}
# elements kept as they are, with their least token count (name, nodes, value or model)
KEPT_ELEMENTS = {"r": 4, "d": 4, "m": 6}


class MergeError(Exception):
    pass


def number(text, where):
    m = NUMBER.match(text)
    if not m:
        raise MergeError(f"{where}: '{text}' is not a number")
    scale = m.group(2).lower() if m.group(2) else None
    return float(m.group(1)) * SCALE[scale]


def fmt(value):
    return f"{value:.9g}"


def cards(lines, path):
    """(line number, text) of each card, continuation lines (+) joined to theirs."""
    out = []
    for n, raw in enumerate(lines, 1):
        text = raw.rstrip("\n").rstrip()
        if text.startswith("+"):
            if not out or out[-1][1].startswith("*") or not out[-1][1].strip():
                raise MergeError(f"{path}:{n}: a continuation line with no card before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + text[1:].strip())
        else:
            out.append((n, text))
    return out


def instance(tokens, where):
    """Nodes, model and parameters {name: text} of an X line; parameter names lower case."""
    split = next((i for i, t in enumerate(tokens) if "=" in t), len(tokens))
    if split < 3:
        raise MergeError(f"{where}: a subcircuit instance needs nodes and a model")
    params = {}
    for t in tokens[split:]:
        name, _, value = t.partition("=")
        if not name or not value or "=" in value:
            raise MergeError(f"{where}: '{t}' is not a parameter")
        if name.lower() in params:
            raise MergeError(f"{where}: parameter {name} given twice")
        params[name.lower()] = value
    return tokens[1:split - 1], tokens[split - 1], params


class Subckt:
    def __init__(self, name, ports, line):
        self.name, self.ports, self.line = name, ports, line
        self.out = []            # output lines; a merged group holds its slot as a list
        self.groups = {}         # merge key -> [slot index, [(tokens, nodes, params), ...]]
        self.count_in = {"mim": 0, "mos": 0, "c": 0, "other": 0}
        self.count_out = {"mim": 0, "mos": 0, "c": 0, "other": 0}
        self.cap_total = 0.0
        self.cap_dropped = 0.0
        self.caps_dropped = 0

    def group(self, kind, key, member):
        if key in self.groups:
            self.groups[key][1].append(member)
        else:
            self.groups[key] = [len(self.out), [member]]
            self.out.append((kind, key))

    def element(self, text, where, min_cap):
        tokens = text.split()
        letter = tokens[0][0].lower()
        if letter == "c":
            if len(tokens) != 4:
                raise MergeError(f"{where}: a capacitor is 'Cname n1 n2 value'")
            value = number(tokens[3], where)
            self.count_in["c"] += 1
            self.cap_total += value
            if abs(value) < min_cap:
                self.caps_dropped += 1
                self.cap_dropped += value
            else:
                self.count_out["c"] += 1
                self.out.append(text)
            return
        if letter == "x":
            nodes, model, params = instance(tokens, where)
            if model in MIM_MODELS:
                self.mim(tokens, nodes, model, params, where)
                return
            if MOS_MODEL.match(model):
                self.mos(tokens, nodes, model, params, where)
                return
            self.count_in["other"] += 1
            self.count_out["other"] += 1
            self.out.append(text)
            return
        if letter in KEPT_ELEMENTS:
            if len(tokens) < KEPT_ELEMENTS[letter]:
                raise MergeError(f"{where}: too few fields for a '{letter.upper()}' element")
            self.count_in["other"] += 1
            self.count_out["other"] += 1
            self.out.append(text)
            return
        raise MergeError(f"{where}: not an element this script knows: '{text}'")

    def mim(self, tokens, nodes, model, params, where):
        if len(nodes) != 2:
            raise MergeError(f"{where}: a MIM has two plates, here {len(nodes)} nodes")
        if "w" not in params or "l" not in params:
            raise MergeError(f"{where}: a MIM without w and l")
        sizes = tuple(sorted((k, number(v, where)) for k, v in params.items()))
        self.count_in["mim"] += 1
        if "m" in params or "mult" in params:
            self.count_out["mim"] += 1
            self.out.append(" ".join(tokens))
            return
        self.group("mim", ("mim", model, tuple(nodes), sizes), (tokens, nodes, params))

    def mos(self, tokens, nodes, model, params, where):
        if len(nodes) != 4:
            raise MergeError(f"{where}: a MOS has four nodes (d g s b), here {len(nodes)}")
        if "w" not in params or "l" not in params:
            raise MergeError(f"{where}: a MOS without w and l")
        values = {k: number(v, where) for k, v in params.items()}
        self.count_in["mos"] += 1
        if "m" in values or "mult" in values:
            self.count_out["mos"] += 1
            self.out.append(" ".join(tokens))
            return
        d, g, s, b = nodes
        sizes = tuple(sorted((k, v) for k, v in values.items() if k not in JUNCTION))
        self.group("mos", ("mos", model, g, b, frozenset((d, s)), sizes), (tokens, nodes, values))

    def merged(self, kind, key):
        members = self.groups[key][1]
        first = members[0][0]
        count = len(members)
        self.count_out[kind] += 1
        if count == 1:
            return " ".join(first)
        nodes, model, params = instance(first, "")
        if kind == "mim":
            sizes = " ".join(f"{k}={v}" for k, v in params.items())
            return f"{first[0]} {' '.join(nodes)} {model} {sizes} m={count} mult={count}"
        d, g, s, b = nodes
        sums = dict.fromkeys(JUNCTION, 0.0)
        for _, (md, _, _, _), values in members:
            turned = md != d   # a finger drawn the other way round: its ad is the group's as
            for k in JUNCTION:
                src = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[k] if turned else k
                sums[k] += values.get(src, 0.0)
        kept = " ".join(f"{k}={v}" for k, v in params.items() if k not in JUNCTION)
        junction = " ".join(f"{k}={fmt(sums[k] / count)}" for k in JUNCTION
                            if any(k in m[2] for m in members))
        return f"{first[0]} {d} {g} {s} {b} {model} {junction} {kept} m={count} mult={count}"

    def lines(self):
        for item in self.out:
            if isinstance(item, tuple):
                yield self.merged(*item)
            else:
                yield item


def merge(text, path="netlist", min_cap=MIN_CAP_F, cell=None):
    """(merged text, [Subckt]) of a flat extracted netlist; MergeError on what it cannot read."""
    out, subckts, current, ended = [], [], None, False
    for n, card in cards(text.splitlines(True), path):
        where = f"{path}:{n}"
        stripped = card.strip()
        if not stripped or stripped.startswith("*"):
            (current.out if current else out).append(card)
            continue
        if ended:
            raise MergeError(f"{where}: a card after .end")
        tokens = stripped.split()
        word = tokens[0].lower()
        if word == ".subckt":
            if current:
                raise MergeError(f"{where}: .subckt inside subcircuit {current.name}")
            if len(tokens) < 2 or "=" in tokens[1]:
                raise MergeError(f"{where}: .subckt without a name")
            current = Subckt(tokens[1], tokens[2:], card)
            continue
        if word == ".ends":
            if not current:
                raise MergeError(f"{where}: .ends outside a subcircuit")
            if len(tokens) > 1 and tokens[1] != current.name:
                raise MergeError(f"{where}: .ends {tokens[1]} closes {current.name}")
            out.append(current.line)
            out.extend(current.lines())
            out.append(card)
            subckts.append(current)
            current = None
            continue
        if word == ".end":
            if current:
                raise MergeError(f"{where}: .end inside subcircuit {current.name}")
            out.append(card)
            ended = True
            continue
        if word in KEPT_CARDS:
            (current.out if current else out).append(card)
            continue
        if word.startswith("."):
            raise MergeError(f"{where}: a card this script does not know: {tokens[0]}")
        if not current:
            raise MergeError(f"{where}: an element outside a subcircuit")
        current.element(stripped, where, min_cap)
    if current:
        raise MergeError(f"{path}: subcircuit {current.name} has no .ends")
    if not subckts:
        raise MergeError(f"{path}: no subcircuit")
    if cell and cell not in [s.name for s in subckts]:
        raise MergeError(f"{path}: no subcircuit {cell} (there are {', '.join(s.name for s in subckts)})")
    return "\n".join(out) + "\n", subckts


def summary(subckts, min_cap=MIN_CAP_F):
    parts = []
    for s in subckts:
        i, o = s.count_in, s.count_out
        parts.append(
            f"{s.name}: {sum(i.values())} elements in, {sum(o.values())} out "
            f"(MIM {i['mim']} -> {o['mim']}, MOS {i['mos']} -> {o['mos']}, C {i['c']} -> {o['c']}, "
            f"other {i['other']} -> {o['other']}); {s.caps_dropped} capacitors under "
            f"{min_cap * 1e15:g} fF left out, {s.cap_dropped * 1e15:.2f} fF of {s.cap_total * 1e15:.2f} fF")
    return "pex_merge: " + "; ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("input", help="the flat extracted netlist (build/extracted/cdac.spice)")
    parser.add_argument("output", help="the merged netlist to write")
    parser.add_argument("--cell", help="the subcircuit that must be there (cdac)")
    parser.add_argument("--min-cap-ff", type=float, default=MIN_CAP_F * 1e15,
                        help="capacitors under this many fF are left out (default 0.1)")
    args = parser.parse_args(argv)
    src, dst = Path(args.input), Path(args.output)
    try:
        if not src.is_file():
            raise MergeError(f"{src}: no such file")
        try:
            text = src.read_text()
        except (OSError, UnicodeDecodeError) as e:
            raise MergeError(f"{src}: cannot be read: {e}")
        min_cap = args.min_cap_ff * 1e-15
        merged, subckts = merge(text, str(src), min_cap, args.cell)
    except MergeError as e:
        print(f"pex_merge: error: {e}", file=sys.stderr)
        return 1
    head = (f"* merged by scripts/pex_merge.py from {src}: MIM units and MOS fingers in parallel as one\n"
            f"* instance each with m = mult = the count, capacitors under {args.min_cap_ff:g} fF left out\n")
    tmp = dst.with_name(dst.name + ".tmp")
    dst.parent.mkdir(parents=True, exist_ok=True)
    tmp.write_text(head + merged)
    os.replace(tmp, dst)
    print(summary(subckts, min_cap))
    return 0


if __name__ == "__main__":
    sys.exit(main())
