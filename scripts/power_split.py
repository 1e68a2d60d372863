"""Splits the converter's supply current at 200 kS/s between its blocks (make power-split).

    python3 scripts/power_split.py deck --out DECK      # the power bench, flattened one level, with probes
    python3 scripts/power_split.py read RUN_FOLDER      # the split from the run's log (one run.log in it)

ngspice's `.probe i(INSTANCE,PIN)` measures the current into a pin of a top-level instance only (one
inside a subcircuit, such as xdut.xcmp, is ignored without a word). So the deck is the power bench
(scripts/benchgen.py, power_deck()) with its `schavo` instance replaced by the body of the `schavo`
subcircuit: the port nets become the bench's nets (VSS its ground), each internal net takes the
instance's name as a prefix (CLKI becomes xdut_clki), and the blocks keep their instance names
(XCMP, XDAC, ...). Every pin of a block on the macro's VDD (a kit cell's VPWR and VPB) and the DAC's
VREFP pin get a probe; ngspice names the probe's vector i(INSTANCE:PORT) after the port of the
block's own definition. The mean of each over the power bench's window (CLK rising edges 1 to 17,
one whole conversion) is that block's share; current into the pin, i.e. drawn from the supply, is
positive. The deck prints the bench's idd_ua and iref_ua, i_<block>_ua for each block, and i_rest_ua,
the total less the blocks: every instance on VDD is in a block, so it must be near 0, and the
reading fails when it is not (more than 2% of the total).
"""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))

CELL = "schavo"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# The blocks of the split: (name, what it is, instances of the top, the macro's port whose pins are
# measured). Every instance with a pin on VDD or VREFP must be in one of them.
BLOCKS = [
    ("cmp", "comparator core (CTA and StrongARM latch)", ["XCMP"], "VDD"),
    ("dac", "DAC: bottom-plate drivers and switches", ["XDAC"], "VDD"),
    ("ref", "reference charge (VREFP pin)", ["XDAC"], "VREFP"),
    ("logic", "SAR logic, clock buffer and output buffers", ["XLOG", "XCKB", "XBOA", "XBOB"], "VDD"),
    ("vcm", "VCM divider", ["XVCM"], "VDD"),
    ("tsw", "top-plate switches", ["XTSW"], "VDD"),
]
# The logic's parts, printed beside it (not added again to the sum).
PARTS = [
    ("logic_sar", "SAR logic (kit cells)", ["XLOG"], "VDD"),
    ("logic_clkbuf", "clock buffer", ["XCKB"], "VDD"),
    ("logic_outbuf", "comparator output buffers", ["XBOA", "XBOB"], "VDD"),
]
REST_LIMIT = 0.02  # of the total: the probes must account for it


class SplitError(Exception):
    """A deck that can't be flattened or a run that can't be read: never a figure."""


def logical_lines(text):
    """The lines with continuations (+) joined; comment lines kept as they are."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out and not out[-1].lstrip().startswith("*"):
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subcircuits(text):
    """{name in lower case: (ports, body lines)} of each .subckt in the text."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt":
            if current is not None:
                raise SplitError(f"a .subckt inside {current[0]}: nested definitions are not read")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = (words[1], ports, [])
        elif first == ".ends":
            if current is None:
                raise SplitError("an .ends with no .subckt")
            found[current[0].lower()] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise SplitError(f"the .subckt {current[0]} has no .ends")
    return found


def included_files(deck_text, root=ROOT):
    """The files that the deck includes, each followed by what it includes in turn."""
    files, todo = [], []
    for line in deck_text.splitlines():
        match = re.match(r"(?i)\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if match:
            todo.append((match[1].replace("$ROOT", str(root)), Path.cwd()))
    while todo:
        name, base = todo.pop(0)
        path = Path(name) if Path(name).is_absolute() else base / name
        if not path.is_file():
            raise SplitError(f"the included file {name} does not exist (make logic builds build/synth)")
        if path in files:
            continue
        files.append(path)
        for line in path.read_text().splitlines():
            match = re.match(r"(?i)\s*\.include\s+['\"]?([^'\"\s]+)", line)
            if match:
                todo.append((match[1].replace("$ROOT", str(root)), path.parent))
    return files


def library(deck_text, root=ROOT):
    """The subcircuits the deck can instantiate: its included files' and the kit's standard cells'."""
    found = {}
    for path in included_files(deck_text, root):
        found.update(subcircuits(path.read_text()))
    kit = Path(os.environ.get("PDK_ROOT", "")) / KIT_CELLS
    if "PDK_ROOT" in os.environ and kit.is_file():
        for name, ports in re.findall(r"(?im)^\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)$", kit.read_text()):
            found.setdefault(name.lower(), (ports.split(), []))
    return found


def element_nodes(words):
    """How many of an element line's words after its name are nodes."""
    kind = words[0][0].lower()
    if kind == "x":
        plain = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
        return len(plain) - 1
    counts = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "m": 4, "q": 3, "e": 4, "g": 4, "f": 2, "h": 2}
    if kind not in counts:
        raise SplitError(f"the element {words[0]} is of a kind that is not flattened")
    return counts[kind]


def wrapped(words, width=100):
    """An element line, continued with + past the width."""
    lines, line = [], words[0]
    for word in words[1:]:
        if len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+ " + word
        else:
            line += " " + word
    return "\n".join(lines + [line])


def top_names(lines):
    """The element names at the deck's top level (outside .subckt and .control)."""
    names, depth, control = set(), 0, False
    for line in lines:
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".control":
            control = True
        elif first == ".endc":
            control = False
        elif first == ".subckt":
            depth += 1
        elif first == ".ends":
            depth -= 1
        elif words and not control and depth == 0 and first[0] not in "*.+":
            names.add(first)
    return names


def flatten(deck_text, cells, cell=CELL):
    """The deck with its one instance of cell replaced by the cell's body at the top level.

    Returns (deck text, {instance name in lower case: (its subcircuit, its nodes in the deck)})."""
    if cell.lower() not in cells:
        raise SplitError(f"no definition of the subcircuit {cell}")
    ports, body = cells[cell.lower()]
    lines = logical_lines(deck_text)
    uses = [k for k, line in enumerate(lines)
            if line[:1].lower() == "x" and line.split()[-1].lower() == cell.lower()]
    if len(uses) != 1:
        raise SplitError(f"the deck has {len(uses)} instances of {cell}, not one")
    where = uses[0]
    words = lines[where].split()
    name, nodes = words[0], words[1:-1]
    if len(nodes) != len(ports):
        raise SplitError(f"{name} has {len(nodes)} nodes and {cell} {len(ports)} ports")
    prefix = name.lower()
    outside = {port.lower(): node for port, node in zip(ports, nodes)}

    def net(node):
        if node == "0" or node.lower() == "gnd":
            return "0"
        return outside.get(node.lower(), f"{prefix}_{node.lower()}")

    taken = top_names(lines[:where] + lines[where + 1:])
    instances, out = {}, [f"* {name}: the body of {cell} at the top level (scripts/power_split.py); its internal "
                          f"nets are {prefix}_<net>."]
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        if words[0].startswith("."):
            raise SplitError(f"{cell} holds '{words[0]}', which is not flattened")
        if words[0].lower() in taken:
            raise SplitError(f"the element {words[0]} of {cell} has the name of an element of the deck")
        taken.add(words[0].lower())
        count = element_nodes(words)
        mapped = [net(node) for node in words[1:1 + count]]
        if words[0][0].lower() == "x":
            instances[words[0].lower()] = (words[1 + count], mapped)
        out.append(wrapped([words[0], *mapped, *words[1 + count:]]))

    def inner(match):
        rest = match[1]
        return net(rest) if "." not in rest else rest

    text = "\n".join(lines[:where] + out + lines[where + 1:])
    text = re.sub(rf"(?i)(?<![\w.]){re.escape(prefix)}\.([\w.\[\]]+)", inner, text)
    return text + "\n", instances


def probes(instances, cells, groups, supplies):
    """{group name: [(instance, pin number, port name)]}: each instance's pins on the group's supply net.

    supplies maps the macro's port (VDD, VREFP) to its net in the deck."""
    out = {}
    for group, _, names, port in groups:
        pins = []
        for name in names:
            if name.lower() not in instances:
                raise SplitError(f"the block {group} names {name}, which is not an instance of {CELL}")
            model, nodes = instances[name.lower()]
            if model.lower() not in cells:
                raise SplitError(f"no definition of {model} (the instance {name}): its ports are not known")
            ports = cells[model.lower()][0]
            hit = [(name, k + 1, ports[k]) for k, node in enumerate(nodes) if node.lower() == supplies[port]]
            if not hit:
                raise SplitError(f"{name} has no pin on {port}")
            pins += hit
        out[group] = pins
    return out


def window(deck_text):
    """The from= and to= of the power bench's supply measure."""
    match = re.search(r"(?im)^meas\s+tran\s+idd_avg\s+avg\s+i\(VDD\)\s+from=(\S+)\s+to=(\S+)", deck_text)
    if not match:
        raise SplitError("the deck has no 'meas tran idd_avg avg i(VDD) from=.. to=..': not the power bench")
    return match[1], match[2]


def split_deck(deck_text, cells, groups=BLOCKS, parts=PARTS):
    """The power deck flattened, with a probe on each block's supply pins and the split printed."""
    text, instances = flatten(deck_text, cells)
    xdut = [line for line in logical_lines(deck_text) if line[:1].lower() == "x" and line.split()[-1].lower() == CELL]
    nodes = xdut[0].split()[1:-1]
    ports = [port.upper() for port in cells[CELL][0]]
    supplies = {port: nodes[ports.index(port)].lower() for port in ("VDD", "VREFP")}
    on_supply = {name for name, (_, pins) in instances.items() if {supplies["VDD"], supplies["VREFP"]} & {pin.lower() for pin in pins}}
    covered = {name.lower() for _, _, names, _ in groups for name in names}
    if missing := sorted(on_supply - covered):
        raise SplitError(f"instances on VDD or VREFP in no block: {', '.join(missing)}")
    pins = probes(instances, cells, groups + parts, supplies)
    start, stop = window(deck_text)
    probe_line = ".probe " + " ".join(dict.fromkeys(f"i({name},{number})" for group in pins.values() for name, number, _ in group))
    control = ["* The split (scripts/power_split.py): the mean current into each block's supply pins over the",
               "* same window; the rest is the total less the blocks, and must be near 0."]
    for group, group_pins in pins.items():
        terms = []
        for name, _, port in group_pins:
            measure = f"p_{name}_{port}".lower()
            line = f"meas tran {measure} avg i({name}:{port}) from={start} to={stop}".lower()
            if line not in control:
                control.append(line)
            terms.append(measure)
        control.append(f"let i_{group}_ua = ({' + '.join(terms)}) * 1e6")
    control.append("let i_rest_ua = idd_ua - (" + " + ".join(f"i_{group}_ua" for group, *_ in groups) + ")")
    control += [f'echo "i_{group}_ua = $&i_{group}_ua"' for group in [*pins, "rest"]]
    lines = text.splitlines()
    at_control = next((k for k, line in enumerate(lines) if line.strip().lower() == ".control"), None)
    at_endc = next((k for k, line in enumerate(lines) if line.strip().lower() == ".endc"), None)
    if at_control is None or at_endc is None:
        raise SplitError("the deck has no .control section")
    head = ["* Probes on the blocks' supply pins (top-level instances: ngspice probes no nested one).", probe_line]
    lines = lines[:at_control] + head + lines[at_control:at_endc] + control + lines[at_endc:]
    return "\n".join(lines) + "\n"


def read_split(text, groups=BLOCKS):
    """{figure: value} of the run's log: idd_ua, iref_ua, i_<block>_ua and i_rest_ua, each once."""
    names = ["idd_ua", "iref_ua", *(f"i_{group}_ua" for group, *_ in groups), "i_rest_ua"]
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise SplitError(f"the run printed {name} {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise SplitError(f"{name} = {found[0]} is not a number") from None
    if values["idd_ua"] <= 0:
        raise SplitError(f"idd_ua = {values['idd_ua']:g}: no supply current")
    return values


def extra_parts(text, parts=PARTS):
    """The logic's parts, where the run printed them."""
    out = {}
    for group, *_ in parts:
        found = re.findall(rf"(?m)^i_{group}_ua\s*=\s*(\S+)\s*$", text)
        if len(found) == 1:
            out[f"i_{group}_ua"] = float(found[0])
    return out


def table(values, parts=None, groups=BLOCKS):
    """The split as text lines; fails when the blocks leave more than REST_LIMIT of the total."""
    total = values["idd_ua"]
    lines = [f"{'block':<46} {'uA':>8} {'share':>7}"]
    for group, what, _, _ in groups:
        value = values[f"i_{group}_ua"]
        lines.append(f"{what:<46} {value:8.3f} {100 * value / total:6.1f}%")
        if group == "logic":
            for part, part_what, _, _ in PARTS:
                if parts and f"i_{part}_ua" in parts:
                    lines.append(f"  {part_what:<44} {parts[f'i_{part}_ua']:8.3f}")
    rest = values["i_rest_ua"]
    lines.append(f"{'rest (total less the blocks)':<46} {rest:8.3f} {100 * rest / total:6.1f}%")
    lines.append(f"{'total (idd_ua, VDD and reference)':<46} {total:8.3f}")
    lines.append(f"the bench's reference charge iref_ua {values['iref_ua']:.3f} uA; at the DAC's VREFP pin "
                 f"{values['i_ref_ua']:.3f} uA")
    if abs(rest) > REST_LIMIT * total:
        raise SplitError(f"the blocks leave {rest:.3f} uA of {total:.3f} uA: more than {100 * REST_LIMIT:g}%, "
                         "so a supply pin is not probed")
    lines.append(f"the rest is within {100 * REST_LIMIT:g}% of the total: the probes account for the supply current")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="what", required=True)
    deck_cmd = sub.add_parser("deck", help="write the flattened power deck")
    deck_cmd.add_argument("--out", required=True)
    read_cmd = sub.add_parser("read", help="print the split from a run folder or log")
    read_cmd.add_argument("run")
    args = parser.parse_args(argv)
    try:
        if args.what == "deck":
            import benchgen
            text = benchgen.power_deck()
            out = Path(args.out)
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(split_deck(text, library(text)))
            return 0
        run = Path(args.run)
        logs = sorted(run.rglob("run.log")) if run.is_dir() else [run]
        if len(logs) != 1 or not logs[0].is_file():
            raise SplitError(f"{run}: {len(logs)} run logs, not one")
        text = logs[0].read_text(errors="replace")
        values = read_split(text)
        print(f"== the supply current split ({logs[0]})")
        print("\n".join(table(values, extra_parts(text))))
    except SplitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
