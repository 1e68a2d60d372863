#!/usr/bin/env python3
"""Turn the OpenROAD flow's final Verilog of sar_ctrl (6_final.v) into the SPICE netlist for LVS.

usage: python3 synth/final2spice.py build/flow/results/sky130hd/sar_ctrl/base/6_final.v OUT.spice

Writes two subcircuits:

  sar_ctrl   the routed block as the kit's sky130_fd_sc_hd cells, named like the top cell of the flow's
             GDS, its ports named like that GDS's pin labels (clk, tcode[9], ..., VDD, VSS), in the
             order of the macro's call (circuits/schavo.spice, XLOG);
  sar_logic  a wrapper with the ports of the co-simulation view (circuits/sar_logic_cosim.spice) in the
             same order, holding one sar_ctrl, so that the macro's schematic calls this view unchanged.

Each instance becomes `X<name> <nets in the kit cell's SPICE pin order> sky130_fd_sc_hd__<cell>`. A
supply pin that the netlist leaves out (the flow writes none) goes to the block's VDD (VPWR, VPB) or
VSS (VGND, VNB). A cell whose kit subcircuit holds no device (tap and fill cells) adds nothing to LVS
and is left out, counted in the header; every other cell (logic, tie, antenna diode, decap) is
written. Tried on the routed block: LVS matches with the 117 taps and 735 fills written or left out
alike (the layout is flattened, and they hold only wells, taps and rails); with decaps placed as fill
(a trial run), 6_final.v holds them and LVS needs them (left out, the layout has five MOS pairs more).
The flow's 6_final.v leaves out only cells with no signal pin that OpenROAD counts as physical-only
(write_verilog -remove_cells [find_physical_only_masters]): on sky130hd its taps and fills.

Anything the script cannot read stops it with a message and exit status 1: an unknown statement or
cell, a bus used whole, an undeclared net, a port that the macro does not expect, two ports joined.
An open pin (written empty or left out) gets a net of its own, listed in the header and on stderr.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gates2spice import KIT_SPICE, wrap  # noqa: E402  (the same kit library and line wrapping)

TOP = "sar_ctrl"        # the flow's DESIGN_NAME: the module and the GDS's top cell
WRAPPER = "sar_logic"   # the name the macro's schematic calls
POWER, GROUND = "VDD", "VSS"   # the flow's supply nets, labelled so in its GDS
SUPPLY_PINS = {"VPWR": POWER, "VPB": POWER, "VGND": GROUND, "VNB": GROUND}
CONSTANT = {"1'b0": GROUND, "1'b1": POWER}


def bus(stem, rtl, width=10):
    """(wrapper port, flow port) for each bit of a bus, MSB first."""
    return [(f"{stem}{i}", f"{rtl}[{i}]") for i in reversed(range(width))]


# The macro's call (XLOG in circuits/schavo.spice: CLKI RST_N PD TEST CMPL TCODE9..0 TRK TOP EN WAKE
# DP9..0 DOUT9..0 DONE CMPO VDD VSS) by position; the wrapper's names are the co-simulation view's.
PORTS = ([("CLK", "clk"), ("RST_N", "rst_n"), ("PD", "pd"), ("TEST", "test"), ("CMP", "cmp")]
         + bus("TCODE", "tcode")
         + [("TRK", "trk"), ("TOP", "top"), ("EN", "en"), ("WAKE", "wake")] + bus("DP", "dp")
         + bus("DOUT", "dout") + [("DONE", "done"), ("CMPO", "cmpo"), ("VDD", POWER), ("VSS", GROUND)])


class ReadError(Exception):
    pass


def fail(msg):
    sys.exit(f"final2spice: {msg}")


# --- the kit's cells ---------------------------------------------------------------------------

def kit_cells(path):
    """{cell: (pins in order, number of devices)} of every subcircuit in the kit's SPICE library.

    Continuation lines are joined first: four cells of the library (sdfbbn_1, sdfbbn_2, sdfbbp_1,
    lpflow_isobufsrckapwr_16) carry their last pins on a '+' line."""
    cells, cur = {}, None
    with open(path) as f:
        lines = []
        for raw in f:
            raw = raw.rstrip("\n")
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            cur = words[1]
            cells[cur] = (words[2:], 0)
        elif key == ".ends":
            cur = None
        elif cur is not None and not key.startswith("."):
            pins, n = cells[cur]
            cells[cur] = (pins, n + 1)
    return cells


# --- the Verilog netlist -----------------------------------------------------------------------

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<const>\d*'[bB][01xXzZ])
  | (?P<number>\d+)
  | (?P<ident>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{},;.:=])
""", re.VERBOSE | re.DOTALL)


def tokens(text):
    """(kind, text, line) of every token; an unknown character is an error."""
    out, pos, line = [], 0, 1
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m:
            raise ReadError(f"line {line}: cannot read {text[pos:pos + 20].splitlines()[0]!r}")
        kind = m.lastgroup
        if kind == "escaped":
            out.append(("ident", m.group()[1:], line))
        elif kind not in ("space", "comment"):
            out.append((kind, m.group(), line))
        line += m.group().count("\n")
        pos = m.end()
    return out


class Module:
    def __init__(self, name):
        self.name = name
        self.port_order = []     # as the module header lists them
        self.direction = {}      # port -> input/output/inout
        self.width = {}          # declared name -> None (scalar) or (msb, lsb)
        self.assigns = []        # (lhs net, rhs net or constant), each a (name, index) or a str
        self.instances = []      # (cell, instance name, {pin: net or None}, line)


def statements(toks):
    """Split the tokens at ';' (module headers and instances end there too) and at endmodule."""
    cur = []
    for tok in toks:
        if tok[0] == "ident" and tok[1] == "endmodule" and not cur:
            yield [tok]
        elif tok[1] == ";" and tok[0] == "punct":
            if not cur:
                raise ReadError(f"line {tok[2]}: empty statement")
            yield cur
            cur = []
        else:
            cur.append(tok)
    if cur:
        raise ReadError(f"line {cur[0][2]}: statement not closed by ';'")


def read_verilog(path):
    """The one module of a flat gate-level netlist in OpenROAD's write_verilog form."""
    with open(path) as f:
        toks = tokens(f.read())
    modules, mod = [], None
    for st in statements(toks):
        line = st[0][2]
        word = st[0][1] if st[0][0] == "ident" else None

        def expect(i, text):
            if i >= len(st) or st[i][1] != text:
                got = st[i][1] if i < len(st) else "the end of the statement"
                raise ReadError(f"line {st[min(i, len(st) - 1)][2]}: expected '{text}', got '{got}'")

        if word == "module":
            if mod is not None:
                raise ReadError(f"line {line}: module inside module {mod.name}")
            if len(st) < 2 or st[1][0] != "ident":
                raise ReadError(f"line {line}: module without a name")
            mod = Module(st[1][1])
            if len(st) > 2:
                expect(2, "(")
                expect(len(st) - 1, ")")
                names = st[3:-1]
                for i, tok in enumerate(names):
                    if i % 2 == 0 and tok[0] == "ident":
                        mod.port_order.append(tok[1])
                    elif i % 2 == 1 and tok[1] == ",":
                        pass
                    else:
                        raise ReadError(f"line {tok[2]}: cannot read the port list at '{tok[1]}'")
            continue
        if mod is None:
            raise ReadError(f"line {line}: '{st[0][1]}' outside a module")
        if word == "endmodule":
            modules.append(mod)
            mod = None
        elif word in ("input", "output", "inout", "wire"):
            i, rng = 1, None
            if len(st) > 1 and st[1][1] == "[":
                if len(st) < 6 or st[2][0] != "number" or st[3][1] != ":" or st[4][0] != "number" \
                        or st[5][1] != "]":
                    raise ReadError(f"line {line}: cannot read the range of a {word}")
                rng = (int(st[2][1]), int(st[4][1]))
                i = 6
            names = st[i:]
            if not names:
                raise ReadError(f"line {line}: {word} without a name")
            for k, tok in enumerate(names):
                if k % 2 == 1:
                    if tok[1] != ",":
                        raise ReadError(f"line {tok[2]}: cannot read the {word} list at '{tok[1]}'")
                    continue
                if tok[0] != "ident":
                    raise ReadError(f"line {tok[2]}: cannot read the {word} list at '{tok[1]}'")
                name = tok[1]
                if word != "wire":
                    if name in mod.direction:
                        raise ReadError(f"line {tok[2]}: port {name} declared twice")
                    mod.direction[name] = word
                if name in mod.width and mod.width[name] != rng:
                    raise ReadError(f"line {tok[2]}: {name} declared with two widths")
                mod.width[name] = rng
        elif word == "assign":
            eq = [k for k, t in enumerate(st) if t[1] == "="]
            if len(eq) != 1:
                raise ReadError(f"line {line}: cannot read the assign")
            lhs, rhs = net_ref(st[1:eq[0]], line), net_ref(st[eq[0] + 1:], line)
            if lhs is None or rhs is None or isinstance(lhs, str):
                raise ReadError(f"line {line}: cannot read the assign")
            mod.assigns.append((lhs, rhs, line))
        elif word is not None and len(st) >= 4 and st[1][0] == "ident" and st[2][1] == "(":
            expect(len(st) - 1, ")")
            conns, body, k = {}, st[3:-1], 0
            while k < len(body):
                # .PIN ( expr ) [,]
                if body[k][1] != "." or k + 2 >= len(body) or body[k + 1][0] != "ident" \
                        or body[k + 2][1] != "(":
                    raise ReadError(f"line {body[k][2]}: cannot read the connections of {st[1][1]} "
                                    f"at '{body[k][1]}' (only .PIN(net) is read)")
                pin = body[k + 1][1]
                end = k + 3
                while end < len(body) and body[end][1] != ")":
                    end += 1
                if end == len(body):
                    raise ReadError(f"line {body[k][2]}: pin {pin} of {st[1][1]} not closed")
                if pin in conns:
                    raise ReadError(f"line {body[k][2]}: pin {pin} of {st[1][1]} connected twice")
                conns[pin] = net_ref(body[k + 3:end], body[k][2])
                k = end + 1
                if k < len(body):
                    if body[k][1] != ",":
                        raise ReadError(f"line {body[k][2]}: expected ',' after pin {pin}")
                    k += 1
            mod.instances.append((word, st[1][1], conns, line))
        else:
            raise ReadError(f"line {line}: cannot read the statement starting '{st[0][1]}'")
    if mod is not None:
        raise ReadError(f"module {mod.name} not closed by endmodule")
    if not modules:
        raise ReadError("no module in the file")
    if len(modules) > 1:
        raise ReadError("more than one module: only a flat netlist is read "
                        f"({', '.join(m.name for m in modules)})")
    return modules[0]


def net_ref(toks, line):
    """None (no connection), a constant "1'b0"/"1'b1", or (name, index or None)."""
    if not toks:
        return None
    if len(toks) == 1 and toks[0][0] == "const":
        value = toks[0][1].lower()
        bit = value[-1]
        if bit not in "01":
            raise ReadError(f"line {line}: the constant {toks[0][1]} is neither 0 nor 1")
        return "1'b" + bit
    if toks[0][0] != "ident":
        raise ReadError(f"line {line}: cannot read the net '{' '.join(t[1] for t in toks)}'")
    if len(toks) == 1:
        return (toks[0][1], None)
    if len(toks) == 4 and toks[1][1] == "[" and toks[2][0] == "number" and toks[3][1] == "]":
        return (toks[0][1], int(toks[2][1]))
    raise ReadError(f"line {line}: cannot read the net '{' '.join(t[1] for t in toks)}' "
                    "(a part-select or concatenation)")


# --- nets --------------------------------------------------------------------------------------

SPICE_BAD = re.compile(r"[^A-Za-z0-9_\[\]]")


def bits_of(mod, name):
    rng = mod.width[name]
    if rng is None:
        return [(name, None)]
    msb, lsb = rng
    step = -1 if msb >= lsb else 1
    return [(name, i) for i in range(msb, lsb + step, step)]


def check_ref(mod, ref, line):
    """A declared scalar, or a declared bus's bit within range."""
    name, index = ref
    if name not in mod.width:
        raise ReadError(f"line {line}: net {name} is not declared")
    rng = mod.width[name]
    if rng is None and index is not None:
        raise ReadError(f"line {line}: {name} is not a bus, but {name}[{index}] is used")
    if rng is not None:
        if index is None:
            raise ReadError(f"line {line}: the bus {name} is used whole on a one-bit pin")
        if not min(rng) <= index <= max(rng):
            raise ReadError(f"line {line}: {name}[{index}] is outside [{rng[0]}:{rng[1]}]")
    return ref


def spice_name(ref):
    name, index = ref
    text = name if index is None else f"{name}[{index}]"
    return SPICE_BAD.sub("_", text)


def convert(mod, cells):
    """The SPICE lines of sar_ctrl and the counts for the header."""
    if mod.name != TOP:
        raise ReadError(f"the module is {mod.name}, not {TOP}")
    # ports: the macro's set, no more and no less
    flow_ports = {}
    for name in mod.port_order:
        if name not in mod.direction:
            raise ReadError(f"port {name} is in the module's header but has no direction")
    for name in mod.direction:
        if name not in mod.port_order:
            raise ReadError(f"{name} has a direction but is not in the module's header")
        for ref in bits_of(mod, name):
            flow_ports[spice_name(ref)] = ref
    wanted = [p for _, p in PORTS if p not in (POWER, GROUND)]
    missing = [p for p in wanted if p not in flow_ports]
    extra = [p for p in flow_ports if p not in wanted and p not in (POWER, GROUND)]
    if missing or extra:
        raise ReadError(f"the module's ports differ from the macro's: missing {missing}, "
                        f"unexpected {extra}")

    # assign joins nets: each net's representative, a port where one is joined
    parent = {}

    def find(key):
        while parent.get(key, key) != key:
            key = parent[key]
        return key

    ports = set(flow_ports.values())
    for lhs, rhs, line in mod.assigns:
        a = find(check_ref(mod, lhs, line))
        b = CONSTANT[rhs] if isinstance(rhs, str) else find(check_ref(mod, rhs, line))
        if a == b:
            continue
        a_port = a in ports or a in (POWER, GROUND)
        b_port = b in ports or b in (POWER, GROUND)
        if a_port and b_port:
            raise ReadError(f"line {line}: assign joins {spice_name(a) if isinstance(a, tuple) else a}"
                            f" and {spice_name(b) if isinstance(b, tuple) else b}, two ports or a "
                            "port and a supply: one SPICE net cannot carry two port names")
        if a_port:
            parent[b] = a
        else:
            parent[a] = b

    names = {}  # SPICE name -> net key, to catch two nets that would print alike

    def net(ref, line):
        if isinstance(ref, str):
            return CONSTANT[ref]
        key = find(check_ref(mod, ref, line))
        if isinstance(key, str):
            return key
        text = spice_name(key)
        if text in (POWER, GROUND) and key not in ((POWER, None), (GROUND, None)):
            raise ReadError(f"line {line}: net {text} would be taken for a supply")
        if names.setdefault(text, key) != key:
            raise ReadError(f"line {line}: nets {names[text]} and {key} both become {text}")
        return text

    lines, inst_names, left_out, counts, unconnected = [], set(), {}, {}, []
    for cell, inst, conns, line in mod.instances:
        if cell not in cells:
            raise ReadError(f"line {line}: cell {cell} of {inst} is not in the kit's SPICE library")
        order, devices = cells[cell]
        unknown = [p for p in conns if p not in order]
        if unknown:
            raise ReadError(f"line {line}: {inst} ({cell}) has no pin {', '.join(unknown)}")
        if devices == 0:
            left_out[cell] = left_out.get(cell, 0) + 1
            continue
        pins = []
        for pin in order:
            ref = conns.get(pin)
            if ref is not None:
                pins.append(net(ref, line))
            elif pin in SUPPLY_PINS:
                pins.append(SUPPLY_PINS[pin])
            else:
                # an open pin (written empty or left out): a net of its own, as in the layout
                text = SPICE_BAD.sub("_", f"nc_{inst}_{pin}")
                if text in names:
                    raise ReadError(f"line {line}: the open pin's net {text} is a net of the netlist")
                names[text] = text
                pins.append(text)
                unconnected.append(f"{inst}.{pin}")
        xname = "X" + SPICE_BAD.sub("_", inst).replace("[", "_").replace("]", "_")
        if xname in inst_names:
            raise ReadError(f"line {line}: two instances become {xname}")
        inst_names.add(xname)
        short = cell.replace("sky130_fd_sc_hd__", "")
        counts[short] = counts.get(short, 0) + 1
        lines.append(wrap(f"{xname} " + " ".join(pins) + " " + cell))
    if not lines:
        raise ReadError("no cell with devices in the netlist")
    return lines, counts, left_out, unconnected


def comment(text):
    """A long comment as '* ' lines."""
    return "\n".join("* " + line[2:].lstrip() if line.startswith("+ ") else "* " + line
                     for line in wrap(text, 98).split("\n"))


def write(path, src, lines, counts, left_out, unconnected):
    out = [f"* {TOP}: the SAR logic's routed block (stock OpenROAD flow, sky130hd) for LVS, and",
           f"* {WRAPPER}, the view that the macro's schematic calls.",
           comment(f"GENERATED by synth/final2spice.py from {src}; do not edit by hand."),
           comment(f"{len(lines)} cells with devices: "
                   + ", ".join(f"{n} {c}" for c, n in sorted(counts.items())) + ".")]
    if left_out:
        out.append(comment("Left out, no device in the kit's subcircuit: "
                           + ", ".join(f"{n} {c.replace('sky130_fd_sc_hd__', '')}"
                                       for c, n in sorted(left_out.items())) + "."))
    if unconnected:
        out.append(comment("Open pins, each a net of its own: " + ", ".join(unconnected) + "."))
    out += ["", "* ports as the GDS's pin labels, in the order of the macro's call (XLOG)",
            wrap(f".subckt {TOP} " + " ".join(p for _, p in PORTS))]
    out += lines
    out += [f".ends {TOP}", "",
            "* the co-simulation view's ports (circuits/sar_logic_cosim.spice), same order",
            wrap(f".subckt {WRAPPER} " + " ".join(w for w, _ in PORTS)),
            wrap(f"X{TOP} " + " ".join(w for w, _ in PORTS) + f" {TOP}"),
            f".ends {WRAPPER}"]
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(out) + "\n")
    os.replace(tmp, path)


def main(argv):
    if len(argv) != 3:
        fail("usage: final2spice.py 6_final.v OUT.spice")
    src, dst = argv[1], argv[2]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not os.path.isfile(os.path.join(pdk, KIT_SPICE)):
        fail("PDK_ROOT does not hold " + KIT_SPICE)
    if not os.path.isfile(src):
        fail(f"there is no file {src}")
    cells = kit_cells(os.path.join(pdk, KIT_SPICE))
    try:
        mod = read_verilog(src)
        lines, counts, left_out, unconnected = convert(mod, cells)
    except ReadError as e:
        fail(f"{src}: {e}")
    write(dst, src, lines, counts, left_out, unconnected)
    if unconnected:
        print(f"final2spice: note: {len(unconnected)} open pins, each a net of its own: "
              + ", ".join(unconnected), file=sys.stderr)
    print(f"final2spice: {dst}: {len(lines)} cells, {sum(left_out.values())} without devices left out")


if __name__ == "__main__":
    main(sys.argv)
