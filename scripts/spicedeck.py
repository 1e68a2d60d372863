"""The decks of a command bench: $SIGNOFF_HEADER, then $SIGNOFF_NETLIST, then the project's deck.

A command bench gets only the SIGNOFF_* variables: signoff neither expands $ROOT in the project's
files nor drops their copies of the cells that it netlists. So the project's deck is written out
whole here: every .include of a project file is read in place with $ROOT expanded, and a
subcircuit that the netlist already defines is left out, so that the netlist's view (the extracted
core) is the one simulated. Every subcircuit that the deck calls must then be defined, or the deck
is not written.
"""

import os
import re
import subprocess
from pathlib import Path

from adc import RunError

ROOT = Path(__file__).resolve().parent.parent

_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
_ENDS = re.compile(r"^\s*\.ends\b", re.I)
_INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.I)
_CALL = re.compile(r"^\s*x\S*\s", re.I)


def subckt_names(text):
    return {m.group(1).lower() for m in map(_SUBCKT.match, text.splitlines()) if m}


def netlist_cells(path):
    """The subcircuits that $SIGNOFF_NETLIST defines, and whether its core is the extracted one."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"the netlist {path} is missing")
    text = path.read_text()
    names = subckt_names(text)
    if not names:
        raise RunError(f"the netlist {path} defines no subcircuit")
    extracted = bool(re.search(r"^\*\s*cta_cmp, extracted\b", text, re.M | re.I))
    return text, names, extracted


def inline(path, root=ROOT, skip=(), seen=None):
    """The text of a project deck with its includes read in place and $ROOT expanded; subcircuits
    named in skip are left out. Returns (text, names of the subcircuits left out)."""
    path = Path(str(path).replace("$ROOT", str(root)))
    if not path.is_file():
        raise RunError(f"{path} is missing")
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return "", set()
    seen.add(path.resolve())
    out, dropped, skipping = [], set(), False
    for line in path.read_text().splitlines():
        line = line.replace("$ROOT", str(root))
        if skipping:
            skipping = not _ENDS.match(line)
            continue
        m = _SUBCKT.match(line)
        if m and m.group(1).lower() in skip:
            dropped.add(m.group(1).lower())
            skipping = True
            continue
        m = _INCLUDE.match(line)
        if m:
            target = Path(m.group(1).strip("\"'"))
            if not target.is_absolute():
                target = path.parent / target
            text, more = inline(target, root, skip, seen)
            out.append(f"* ---- {target.name}")
            out.append(text)
            dropped |= more
            continue
        out.append(line)
    return "\n".join(out), dropped


def called(text):
    """Names of the subcircuits that a deck's X lines call (the last word before any parameter)."""
    names, lines = set(), []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        if _CALL.match(line):
            words = line.split()
            cut = next((i for i, w in enumerate(words) if "=" in w), len(words))
            names.add(words[cut - 1].lower())
    return names


def kit_devices(header_text):
    """Devices that the kit's model files define as subcircuits (sky130_fd_pr__...)."""
    return {"sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2"} | {
        name for name in re.findall(r"sky130_fd_pr__\w+", header_text.lower())}


def write_deck(body_path, out_path, header=None, netlist=None, prefix="", root=ROOT):
    """Write header, netlist and the project's deck to out_path; return whether the core is extracted."""
    header = Path(header or os.environ.get("SIGNOFF_HEADER", ""))
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST", "")
    if not header.is_file():
        raise RunError("no header: run under signoff (SIGNOFF_HEADER) or give one")
    head = header.read_text()
    cells_text, cells, extracted = netlist_cells(netlist)
    body, _ = inline(body_path, root, skip=cells)
    title = body.splitlines()[0] if body else ""
    deck = "\n".join([title, head, cells_text, prefix, "\n".join(body.splitlines()[1:])])
    defined = subckt_names(deck)
    missing = {n for n in called(deck) - defined if not n.startswith("sky130_fd_pr__")}
    if missing:
        raise RunError(f"{body_path}: no subcircuit for {', '.join(sorted(missing))} "
                       "(list them in the bench's cell)")
    Path(out_path).write_text(deck + "\n")
    return extracted


def figures(text):
    """{name: value} of the 'name = number' lines that a deck printed."""
    found = {}
    for m in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        try:
            found[m.group(1)] = float(m.group(2))
        except ValueError as error:
            raise RunError(f"'{m.group(0).strip()}' is not a number") from error
    return found


def run(deck_path, log_path, names, timeout=600):
    """Run ngspice on a deck (one thread, batch) and return the named figures; a failed run raises."""
    deck_path, log_path = Path(deck_path), Path(log_path)
    with open(log_path, "w") as log:
        try:
            rc = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                stdout=log, stderr=subprocess.STDOUT, timeout=timeout).returncode
        except subprocess.TimeoutExpired as error:
            raise RunError(f"ngspice on {deck_path.name} ran past {timeout} s") from error
    text = log_path.read_text(errors="replace")
    if rc != 0:
        raise RunError(f"ngspice on {deck_path.name} exited {rc} (see {log_path})")
    found = figures(text)
    missing = [n for n in names if n not in found]
    if missing:
        raise RunError(f"{deck_path.name} printed no {', '.join(missing)} (see {log_path})")
    return found
