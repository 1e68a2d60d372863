"""scripts/lef_blockage.py: the area of the DAC arrays and of XP and XN that a macro's LEF leaves open to
a chip's routing, a layer at a time (MR-5). A tiny macro of known areas: a `cdac` subcell with a 10 x 10 um
top plate and its XP and XN labels, the top cell's metal4 along them, and metal the check must leave out.
A LEF that blocks it all gives 0; one whose met5 misses half the array gives that half's 50 um^2; one
with no met5 OBS gives all 120 um^2 on met5; a missing, garbled or truncated LEF, one of another macro
or one with no OBS stops with an error, as does a netlist without the macro's subcircuit; one with it
counts the LEF's pins that are none of its ports. The script runs under KLayout's Python
(tests/test_layout_png.py finds it); where there is none these tests fail."""

import subprocess
from pathlib import Path

import pytest

from test_layout_png import KPY

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "lef_blockage.py"

# In the top cell's um: cdac at (10, 20), its top plate 10..20 x 20..30 (100 um^2), XP and XN labels at
# x 14 and 16, so the corridor's span is x 12..18. The top cell's metal4: a line 14.5..15.5 x 0..15 (15)
# and a bar 10..20 x 2..3 cut to 12..18 (6, 1 of it shared): 20 um^2. Left out: the top cell's metal1 in
# the span, metal4 outside it, and a subcell's metal4 in it. Required: 120 um^2.
MAKE_GDS = """
import sys, klayout.db as db
ly = db.Layout(); ly.dbu = 0.001
um = lambda *v: [round(x * 1000) for x in v]
top = ly.create_cell("mac")
dac = ly.create_cell("cdac")
dac.shapes(ly.layer(89, 44)).insert(db.Box(*um(0, 0, 10, 10)))                # top plate
dac.shapes(ly.layer(70, 20)).insert(db.Box(*um(0, 0, 10, 10)))                # its bottom plate
dac.shapes(ly.layer(71, 5)).insert(db.Text("XP", db.Trans(db.Vector(*um(4, -5)))))
dac.shapes(ly.layer(71, 5)).insert(db.Text("XN", db.Trans(db.Vector(*um(6, -5)))))
top.insert(db.CellInstArray(dac.cell_index(), db.Trans(db.Vector(*um(10, 20)))))
m4 = top.shapes(ly.layer(71, 20))
m4.insert(db.Box(*um(14.5, 0, 15.5, 15)))
m4.insert(db.Box(*um(10, 2, 20, 3)))
m4.insert(db.Box(*um(25, 0, 26, 15)))                                          # outside the span
top.shapes(ly.layer(68, 20)).insert(db.Box(*um(13, 5, 17, 6)))                 # metal1: not counted
other = ly.create_cell("other")
other.shapes(ly.layer(71, 20)).insert(db.Box(*um(0, 0, 2, 2)))
top.insert(db.CellInstArray(other.cell_index(), db.Trans(db.Vector(*um(13, 8)))))   # in the span
top.insert(db.CellInstArray(other.cell_index(), db.Trans(db.Vector(*um(30, 0)))))
ly.write(sys.argv[1])
"""

LAYERS = ("li1", "met1", "met2", "met3", "met4", "met5")
FULL = "RECT 10.000 0.000 32.000 30.000 ;"


def lef(obs, macro="mac"):
    """A LEF of the macro, its geometry in the GDS frame, ORIGIN the cell's lower left negated (Magic's)."""
    body = "".join(f"      LAYER {layer} ;\n        {rects}\n" for layer, rects in obs.items())
    return f"""VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO {macro}
  CLASS BLOCK ;
  FOREIGN {macro} ;
  ORIGIN -10.000 0.000 ;
  SIZE 22.000 BY 30.000 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met5 ;
        RECT 30.000 0.000 32.000 30.000 ;
    END
  END VSS
  OBS
{body}  END
END {macro}
END LIBRARY
"""


def run(tmp_path, text, extra=()):
    gds = tmp_path / "mac.gds"
    subprocess.run([KPY, "-c", MAKE_GDS, str(gds)], check=True, timeout=60)
    path = tmp_path / "mac.lef"
    if text is not None:
        path.write_text(text)
    result = subprocess.run([KPY, str(SCRIPT), str(gds), str(path), *extra], capture_output=True, text=True,
                            timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


def test_full_blockage_gives_zero(tmp_path):
    result, figures = run(tmp_path, lef({layer: FULL for layer in LAYERS}))
    assert result.returncode == 0, result.stderr
    assert figures["required_arrays_um2"] == pytest.approx(100, abs=1e-6)
    assert figures["required_corridor_um2"] == pytest.approx(20, abs=1e-6)
    assert figures["required_um2"] == pytest.approx(120, abs=1e-6)
    for layer in LAYERS:
        assert figures[f"unblocked_{layer}_um2"] == 0
    assert figures["unblocked_um2"] == 0
    assert "note" not in result.stderr


def test_met5_over_half_the_array_leaves_the_other_half(tmp_path):
    obs = {layer: FULL for layer in LAYERS}
    obs["met5"] = "RECT 10.000 25.000 32.000 30.000 ;\n        RECT 10.000 0.000 32.000 16.000 ;"
    result, figures = run(tmp_path, lef(obs))
    assert result.returncode == 0, result.stderr
    assert figures["unblocked_met5_um2"] == pytest.approx(50, abs=1e-6)
    assert figures["unblocked_um2"] == pytest.approx(50, abs=1e-6)
    assert "# met5 open" in result.stdout and "(10.000, 20.000) .. (20.000, 25.000)" in result.stdout


def test_corridor_counts_the_top_cells_metal_along_xp_and_xn(tmp_path):
    obs = {layer: FULL for layer in LAYERS}
    obs["met1"] = "RECT 10.000 20.000 20.000 30.000 ;"                    # the array only
    result, figures = run(tmp_path, lef(obs))
    assert result.returncode == 0, result.stderr
    assert figures["unblocked_met1_um2"] == pytest.approx(20, abs=1e-6)
    assert figures["unblocked_um2"] == pytest.approx(20, abs=1e-6)


def test_no_met5_obs_leaves_everything_open_on_met5(tmp_path):
    obs = {layer: FULL for layer in LAYERS if layer != "met5"}
    result, figures = run(tmp_path, lef(obs))
    assert result.returncode == 0, result.stderr
    assert figures["unblocked_met5_um2"] == pytest.approx(120, abs=1e-6)
    assert figures["unblocked_met4_um2"] == 0
    assert figures["unblocked_um2"] == pytest.approx(120, abs=1e-6)


def test_origin_does_not_move_the_geometry(tmp_path):
    # ORIGIN -10 0: OBS over x 10..20 in the GDS frame covers it all; the same moved by ORIGIN (x 0..10,
    # the placed frame) covers none of it
    result, figures = run(tmp_path, lef({layer: "RECT 10.000 0.000 20.000 30.000 ;" for layer in LAYERS}))
    assert result.returncode == 0, result.stderr
    assert figures["unblocked_um2"] == 0
    result, figures = run(tmp_path, lef({layer: "RECT 0.000 0.000 10.000 30.000 ;" for layer in LAYERS}))
    assert result.returncode == 0, result.stderr
    assert figures["unblocked_um2"] == pytest.approx(6 * 120, abs=1e-6)


@pytest.mark.parametrize("case", ["missing", "garbled", "truncated", "other_macro", "no_obs", "bad_rect"])
def test_unreadable_lef_fails(tmp_path, case):
    full = lef({layer: FULL for layer in LAYERS})
    text = {
        "missing": None,
        "garbled": "this is not a LEF at all\n",
        "truncated": full[:len(full) // 2],
        "other_macro": lef({layer: FULL for layer in LAYERS}, macro="other"),
        "no_obs": full.replace(full[full.index("  OBS"):full.index("END mac")], ""),
        "bad_rect": full.replace("RECT 10.000 0.000 32.000 30.000 ;", "RECT 10.000 0.000 32.000 ;", 1),
    }[case]
    result, figures = run(tmp_path, text)
    assert result.returncode != 0
    assert "cannot check" in result.stderr
    if case == "other_macro":
        assert "no MACRO mac" in result.stderr
    assert "unblocked_um2" not in figures


def test_netlist_must_hold_the_macro(tmp_path):
    full = lef({layer: FULL for layer in LAYERS})
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt mac vdd\n+ vss\nR1 vdd vss 1k\n.ends\n")
    result, figures = run(tmp_path, full, ["--netlist", str(netlist)])
    assert result.returncode == 0, result.stderr
    assert figures["pins_not_ports"] == 0 and figures["unblocked_um2"] == 0
    netlist.write_text("* cells\n.subckt mac vdd x\n.ends\n")
    result, figures = run(tmp_path, full, ["--netlist", str(netlist)])
    assert figures["pins_not_ports"] == 1 and "VSS" in result.stdout
    netlist.write_text("* cells\n.subckt other vdd vss\n.ends\n")
    result, figures = run(tmp_path, full, ["--netlist", str(netlist)])
    assert result.returncode != 0 and "no subcircuit mac" in result.stderr
