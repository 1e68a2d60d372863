"""How much of the macro's DAC arrays and of XP and XN the macro's LEF leaves open to a chip's routing (MR-5).

    $PYTHON_EXE scripts/lef_blockage.py build/layout/schavo.gds build/layout/schavo.lef [--netlist CELLS.spice]

The regions that must be blocked come from the layout, not from layout/schavo.tcl's obstruction cell:
  arrays    every MIM top-plate shape (capm 89/44), flattened, of each instance of cell `cdac` in the top cell;
  corridor  the metal4 and metal5 shapes (71/20, 72/20) of the top cell itself and of the cdac instance,
            flattened, cut to the x span between the cdac cell's own XP and XN labels widened by 2 um a
            side. The top cell carries XP and XN from the DAC's bottom edge down to the core (with their
            VSS shields and the metal5 crossing); the DAC carries them from the arrays' top down its centre
            line to its bottom edge, a stretch that no top-plate shape covers, so its shapes count too.
            Other subcells (topsw, the core) are left out: their metal in the span is their own wiring.
For li1, met1 .. met5 it prints `unblocked_<layer>_um2 = A`, the area of the regions that the layer's OBS
rectangles do not cover, and `unblocked_um2`, their sum; also the regions' areas and, as information, the
area of PIN shapes inside them (a pin there invites a route onto it). Where a layer is open, a comment line
names its largest open piece in GDS um. With --netlist (signoff's $SIGNOFF_NETLIST, the circuit signed
off) the netlist must hold the subcircuit of the GDS's top cell, and `pins_not_ports` counts the LEF's pins
that are none of its ports (a LEF of another circuit). It exits 0 after printing, and fails (exit 2) only
when it cannot read its inputs: a missing file, a LEF it cannot parse, no MACRO of the GDS's top-cell name,
a macro with no OBS, a GDS with no cdac instance, no top-plate shape or no XP or XN label, or a netlist
without the top cell's subcircuit.

Frames: LEF geometry is in the macro's own frame; ORIGIN only moves the macro when it is placed, and the
GDS cell's origin sits at FOREIGN's point (0 0 when none is given), so GDS = LEF - FOREIGN's point. Magic
writes ORIGIN as minus the cell's lower left, so the macro's box (-ORIGIN, -ORIGIN + SIZE) is the GDS
cell's extent; a note on stderr says so when it is not (a LEF of another layout).
"""

import argparse
import re
import sys
from pathlib import Path

LAYERS = ("li1", "met1", "met2", "met3", "met4", "met5")
CAPM = (89, 44)
CORRIDOR_LAYERS = ((71, 20), (72, 20))
WIDEN_UM = 2.0
GRID = 2000                      # integer units per um: the LEF's finest grid (0.5 nm) and a multiple of 1 nm


class Unreadable(Exception):
    """An input that the check cannot read."""


# --- LEF ---------------------------------------------------------------------------------------------------
def tokens(text):
    """LEF words, ';' on its own, quoted strings whole, '#' comments dropped."""
    found = []
    for line in text.splitlines():
        for match in re.finditer(r'"[^"]*"|;|[^\s;"]+|"', line):
            word = match[0]
            if word.startswith("#"):
                break
            if word == '"':
                raise Unreadable("an unclosed quote")
            found.append(word)
    return found


class Lef:
    """A statement reader over a LEF's words."""

    def __init__(self, text):
        self.words = tokens(text)
        self.at = 0

    def next(self, what="a word"):
        if self.at >= len(self.words):
            raise Unreadable(f"the file ends where {what} should be")
        self.at += 1
        return self.words[self.at - 1]

    def peek(self):
        return self.words[self.at] if self.at < len(self.words) else None

    def statement(self, head):
        """The words of a statement up to its ';' (the ';' taken)."""
        words = []
        while (word := self.next(f"the ';' of {head}")) != ";":
            if word in ("END", "MACRO", "PIN", "OBS", "PORT"):
                raise Unreadable(f"{head} runs into {word} without its ';'")
            words.append(word)
        return words

    def skip_block(self, name):
        """Skip to END NAME (a block the check does not read: LAYER, VIA, SITE, UNITS ...)."""
        while True:
            word = self.next(f"END {name}")
            if word == "END" and self.peek() == name:
                self.next()
                return


def number(word, where):
    try:
        return float(word)
    except ValueError:
        raise Unreadable(f"{where}: '{word}' is not a number") from None


def geometry(lef, end_words, where):
    """LAYER/RECT/POLYGON statements up to a bare END; {layer: [polygons as [(x, y) um]]}."""
    shapes, layer = {}, None
    while True:
        word = lef.next(f"the END of {where}")
        if word == "END":
            if lef.peek() in end_words:
                raise Unreadable(f"{where} has no END of its own")
            return shapes
        words = lef.statement(word)
        if word == "LAYER":
            if not words:
                raise Unreadable(f"{where}: LAYER without a name")
            layer = words[0]
        elif word in ("RECT", "POLYGON"):
            if layer is None:
                raise Unreadable(f"{where}: {word} before any LAYER")
            if words[:1] == ["MASK"]:
                words = words[2:]
            if words[:1] == ["ITERATE"]:
                raise Unreadable(f"{where}: {word} ITERATE is not read")
            values = [number(w, f"{where} {word}") for w in words]
            if word == "RECT":
                if len(values) != 4:
                    raise Unreadable(f"{where}: RECT with {len(values)} numbers")
                x0, y0, x1, y1 = values
                points = [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]
            else:
                if len(values) < 6 or len(values) % 2:
                    raise Unreadable(f"{where}: POLYGON with {len(values)} numbers")
                points = list(zip(values[0::2], values[1::2]))
            shapes.setdefault(layer, []).append(points)
        elif word in ("VIA", "PATH"):
            # left out: an OBS the check does not count can only raise the open area
            print(f"lef_blockage: note: {where}: {word} statements are not counted", file=sys.stderr)
        elif word in ("WIDTH", "SPACING", "DESIGNRULEWIDTH", "EXCEPTPGNET", "CLASS"):
            pass
        else:
            raise Unreadable(f"{where}: unknown statement {word}")


def read_lef(path, name):
    """The MACRO NAME of a LEF: {'obs': {layer: polys}, 'pins': {layer: polys}, 'origin', 'size', 'foreign'}."""
    lef = Lef(Path(path).read_text(errors="replace"))
    macros = {}
    blocks = {"LAYER", "VIA", "SITE", "VIARULE", "NONDEFAULTRULE", "SPACING", "UNITS", "PROPERTYDEFINITIONS",
              "BEGINEXT", "NOISETABLE", "CORRECTIONTABLE", "ARRAY"}
    named = {"LAYER", "VIA", "SITE", "VIARULE", "NONDEFAULTRULE", "ARRAY"}
    while lef.peek() is not None:
        word = lef.next()
        if word == "MACRO":
            macro = lef.next("a MACRO's name")
            macros[macro] = read_macro(lef, macro)
        elif word in blocks:
            lef.skip_block(lef.next(f"the name of a {word}") if word in named else word)
        elif word == "END":
            if lef.next("END's word") != "LIBRARY":
                raise Unreadable("an END outside any block")
            break
        elif re.fullmatch(r"[A-Z_][A-Z0-9_]*", word):
            lef.statement(word)
        else:
            raise Unreadable(f"'{word}' where a statement should start")
    if not macros:
        raise Unreadable("no MACRO in it")
    if lef.peek() is not None:
        raise Unreadable("words after END LIBRARY")
    if name not in macros:
        raise Unreadable(f"no MACRO {name} (it has {', '.join(sorted(macros))})")
    if macros[name]["obs"] is None:
        raise Unreadable(f"MACRO {name} has no OBS")
    return macros[name]


def read_macro(lef, name):
    macro = {"obs": None, "pins": {}, "pin_names": [], "origin": (0.0, 0.0), "size": None,
             "foreign": (0.0, 0.0)}
    while True:
        word = lef.next(f"END {name}")
        if word == "END":
            if lef.next(f"END {name}") != name:
                raise Unreadable(f"MACRO {name} closed by another END")
            return macro
        if word == "PIN":
            pin = lef.next("a PIN's name")
            macro["pin_names"].append(pin)
            while True:
                inner = lef.next(f"END {pin}")
                if inner == "END":
                    if lef.next(f"END {pin}") != pin:
                        raise Unreadable(f"PIN {pin} closed by another END")
                    break
                if inner == "PORT":
                    if lef.peek() == "CLASS":
                        lef.next()
                        lef.statement("CLASS")
                    for layer, polys in geometry(lef, {pin, name}, f"PIN {pin} PORT").items():
                        macro["pins"].setdefault(layer, []).extend(polys)
                else:
                    lef.statement(inner)
        elif word == "OBS":
            macro["obs"] = macro["obs"] or {}
            for layer, polys in geometry(lef, {name}, "OBS").items():
                macro["obs"].setdefault(layer, []).extend(polys)
        elif word == "DENSITY":
            _skip_bare_end(lef, "DENSITY")
        else:
            words = lef.statement(word)
            where = f"MACRO {name} {word}"
            if word in ("ORIGIN", "SIZE"):
                values = [w for w in words if w != "BY"]
                if len(values) != 2:
                    raise Unreadable(f"{where} with {len(values)} values")
                macro[word.lower()] = tuple(number(w, where) for w in values)
            elif word == "FOREIGN":
                rest = words[1:]
                if len(rest) >= 2:
                    macro["foreign"] = (number(rest[0], where), number(rest[1], where))
                if len(rest) == 3 and rest[2] not in ("N", "R0"):
                    raise Unreadable(f"{where}: orientation {rest[2]} is not read")


def _skip_bare_end(lef, what):
    while lef.next(f"the END of {what}") != "END":
        pass


# --- GDS ---------------------------------------------------------------------------------------------------
def required(gds):
    """The top cell's name and the regions to block, {'arrays', 'corridor'}, in GRID units of the GDS frame."""
    import klayout.db as db
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise Unreadable(f"{gds}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unreadable(f"{gds} has {len(tops)} top cells, not one")
    top = tops[0]
    scale = db.ICplxTrans(layout.dbu * GRID)
    if abs(layout.dbu * GRID - round(layout.dbu * GRID)) > 1e-9:
        raise Unreadable(f"{gds}: database unit {layout.dbu} um is off the check's grid")
    instances = [inst for inst in top.each_inst() if inst.cell.name == "cdac"]
    if not instances:
        raise Unreadable(f"{gds}: no instance of cdac in its top cell {top.name}")
    dac = instances[0].cell

    def flat(cell, info, trans):
        index = layout.find_layer(*info)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        return region.transformed(trans)

    arrays, dac_metal, labels = db.Region(), db.Region(), {"XP": [], "XN": []}
    for inst in instances:
        for trans in inst.cell_inst.each_cplx_trans():
            arrays += flat(dac, CAPM, scale * trans)
            for info in CORRIDOR_LAYERS:
                dac_metal += flat(dac, info, scale * trans)
            for index in layout.layer_indexes():
                for shape in dac.shapes(index).each():
                    if shape.is_text() and shape.text_string in labels:
                        point = (scale * trans) * shape.text_trans.disp.to_p()
                        labels[shape.text_string].append(point.x)
    if arrays.is_empty():
        raise Unreadable(f"{gds}: no top-plate shape (capm {CAPM[0]}/{CAPM[1]}) in cdac")
    for net, xs in labels.items():
        if not xs:
            raise Unreadable(f"{gds}: cdac has no {net} label of its own")
    xs = labels["XP"] + labels["XN"]
    widen = round(WIDEN_UM * GRID)
    span = db.Box(min(xs) - widen, -(2 ** 30), max(xs) + widen, 2 ** 30)
    own = db.Region()
    for info in CORRIDOR_LAYERS:
        index = layout.find_layer(*info)
        if index is not None:
            own += db.Region(top.shapes(index)).transformed(scale)
    corridor = ((own + dac_metal) & db.Region(span)).merged()
    box = top.bbox().transformed(scale)
    return top.name, {"arrays": arrays.merged(), "corridor": corridor}, box


# --- THE CHECK ---------------------------------------------------------------------------------------------
def region_of(polys, foreign):
    import klayout.db as db
    region = db.Region()
    fx, fy = foreign
    for points in polys:
        region.insert(db.Polygon([db.Point(round((x - fx) * GRID), round((y - fy) * GRID)) for x, y in points]))
    return region.merged()


def um2(area):
    return area / GRID ** 2


def ports(netlist, name):
    """The ports of .subckt NAME in a SPICE netlist (upper case), continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text(errors="replace"))
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return {word.upper() for word in words[2:] if "=" not in word}
    raise Unreadable(f"{netlist} has no subcircuit {name}")


def check(gds, lef_path, netlist=None):
    for path in (gds, lef_path) + ((netlist,) if netlist else ()):
        if not Path(path).is_file():
            raise Unreadable(f"{path} is missing")
    name, regions, box = required(gds)
    try:
        macro = read_lef(lef_path, name)
    except Unreadable as error:
        raise Unreadable(f"{lef_path}: {error}") from None
    if macro["size"] is not None:
        ox, oy = macro["origin"]
        fx, fy = macro["foreign"]
        lef_box = [(-ox - fx) * GRID, (-oy - fy) * GRID, (-ox - fx + macro["size"][0]) * GRID,
                   (-oy - fy + macro["size"][1]) * GRID]
        off = max(abs(a - b) for a, b in zip(lef_box, (box.left, box.bottom, box.right, box.top))) / GRID
        if off > 0.01:
            print(f"lef_blockage: note: the macro's box is {off:.3f} um off the GDS cell's extent "
                  "(a LEF of another layout?)", file=sys.stderr)
    if netlist:
        missing = sorted(pin for pin in macro["pin_names"] if pin.upper() not in ports(netlist, name))
        print(f"pins_not_ports = {len(missing)}")
        if missing:
            print(f"# LEF pins that are no port of {name}: {' '.join(missing)}")
    need = (regions["arrays"] + regions["corridor"]).merged()
    print(f"required_arrays_um2 = {um2(regions['arrays'].area()):.4f}")
    print(f"required_corridor_um2 = {um2(regions['corridor'].area()):.4f}")
    print(f"required_um2 = {um2(need.area()):.4f}")
    pins = need & region_of([p for polys in macro["pins"].values() for p in polys], macro["foreign"])
    print(f"pins_in_required_um2 = {um2(pins.area()):.4f}")
    total = 0
    for layer in LAYERS:
        open_ = need - region_of(macro["obs"].get(layer, []), macro["foreign"])
        area = open_.area()
        total += area
        print(f"unblocked_{layer}_um2 = {um2(area):.4f}")
        if area:
            piece = max(open_.each_merged(), key=lambda poly: poly.area())
            b = piece.bbox()
            print(f"# {layer} open: {um2(area):.4f} um^2 in {open_.count()} pieces; the largest "
                  f"{um2(piece.area()):.4f} um^2 in ({b.left / GRID:.3f}, {b.bottom / GRID:.3f}) .. "
                  f"({b.right / GRID:.3f}, {b.top / GRID:.3f}) GDS um")
    print(f"unblocked_um2 = {um2(total):.4f}")


def main(argv):
    parser = argparse.ArgumentParser(prog="lef_blockage.py", description="MR-5: the LEF's blockage of the DAC")
    parser.add_argument("gds")
    parser.add_argument("lef")
    parser.add_argument("--netlist", help="the circuit signed off ($SIGNOFF_NETLIST)")
    args = parser.parse_args(argv[1:])
    try:
        check(args.gds, args.lef, args.netlist)
    except (Unreadable, OSError) as error:
        print(f"lef_blockage: cannot check: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
