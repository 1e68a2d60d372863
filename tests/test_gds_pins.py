"""scripts/gds_pins.py: a block's labels and extent for the macro's script. A known layout gives its
labels where they are (a net in two pieces twice, a bus name braced for Tcl); a label on no metal, a
missing GDS or one with two top cells stops with an error. The script runs under KLayout's Python
(tests/test_layout_png.py finds it); where there is none these tests fail."""

import subprocess
from pathlib import Path

import pytest

from test_layout_png import KPY

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "gds_pins.py"

MAKE_GDS = """
import sys, klayout.db as db
ly = db.Layout(); ly.dbu = 0.001
top = ly.create_cell("BLK")
top.shapes(ly.layer(68, 20)).insert(db.Box(-2000, -1000, 10000, 5000))   # metal1
top.shapes(ly.layer(71, 5)).insert(db.Text("XP", db.Trans(db.Vector(1500, 2500))))       # metal4 label
top.shapes(ly.layer(69, 16)).insert(db.Text("dp[3]", db.Trans(db.Vector(4000, 4750))))   # metal2 pin
top.shapes(ly.layer(68, 5)).insert(db.Text("VSS", db.Trans(db.Vector(0, 0))))
top.shapes(ly.layer(68, 5)).insert(db.Text("VSS", db.Trans(db.Vector(9000, 0))))
if sys.argv[2] == "poly":
    top.shapes(ly.layer(66, 5)).insert(db.Text("G", db.Trans(db.Vector(0, 0))))
if sys.argv[2] == "two":
    ly.create_cell("OTHER").shapes(ly.layer(68, 20)).insert(db.Box(0, 0, 1000, 1000))
ly.write(sys.argv[1])
"""


def run(tmp_path, kind="one"):
    gds = tmp_path / "blk.gds"
    subprocess.run([KPY, "-c", MAKE_GDS, str(gds), kind], check=True)
    out = tmp_path / "blk.pins.tcl"
    result = subprocess.run([KPY, str(SCRIPT), str(gds), str(out)], capture_output=True, text=True)
    return result, out


def test_labels_and_extent_of_a_known_block(tmp_path):
    result, out = run(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    assert "dict set pins BLK bbox {-2.000 -1.000 10.000 5.000}" in lines
    assert "dict set pins BLK {XP} {{metal4 1.500 2.500}}" in lines
    assert "dict set pins BLK {dp[3]} {{metal2 4.000 4.750}}" in lines
    assert "dict set pins BLK {VSS} {{metal1 0.000 0.000} {metal1 9.000 0.000}}" in lines


@pytest.mark.parametrize("kind,message", [("poly", "on no metal"), ("two", "2 top cells")])
def test_a_block_it_cannot_read_stops(tmp_path, kind, message):
    result, out = run(tmp_path, kind)
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()


def test_a_missing_gds_stops(tmp_path):
    result = subprocess.run([KPY, str(SCRIPT), str(tmp_path / "none.gds"), str(tmp_path / "x.tcl")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "missing" in result.stderr
