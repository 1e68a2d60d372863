"""scripts/layout_png.py: a known layout gives a picture of its proportions; a missing, garbled or
two-topped GDS stops with an error and writes no picture. The script runs under $PYTHON_EXE, else the
first python3 on PATH that has KLayout's module; where there is none these tests fail."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def klayout_python():
    """$PYTHON_EXE, else the first python3 on PATH that imports KLayout (a test venv may not)."""
    candidates = [os.environ.get("PYTHON_EXE", "")]
    for folder in os.environ.get("PATH", "").split(os.pathsep):
        candidates.append(str(Path(folder) / "python3"))
    for exe in candidates:
        if exe and shutil.which(exe) and subprocess.run([exe, "-c", "import klayout.lay"],
                                                        capture_output=True).returncode == 0:
            return exe
    raise RuntimeError("no Python with KLayout's module: set PYTHON_EXE")


KPY = klayout_python()

MAKE_GDS = """
import sys, klayout.db as db
ly = db.Layout(); ly.dbu = 0.001
top = ly.create_cell("TOP")
top.shapes(ly.layer(68, 20)).insert(db.Box(0, 0, 10000, 5000))   # metal1, 10 x 5 um
if sys.argv[2] == "two":
    ly.create_cell("OTHER").shapes(ly.layer(68, 20)).insert(db.Box(0, 0, 1000, 1000))
ly.write(sys.argv[1])
"""


def make_gds(path, kind="one"):
    subprocess.run([KPY, "-c", MAKE_GDS, str(path), kind], check=True, timeout=60)


def render(gds, png):
    return subprocess.run([KPY, str(ROOT / "scripts/layout_png.py"), str(gds), str(png), "--width", "400"],
                          capture_output=True, text=True, timeout=120)


def png_size(png):
    data = Path(png).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")


def test_known_box_gives_its_proportions(tmp_path):
    make_gds(tmp_path / "box.gds")
    result = render(tmp_path / "box.gds", tmp_path / "box.png")
    assert result.returncode == 0, result.stderr
    assert "10.0 x 5.0 um" in result.stdout
    width, height = png_size(tmp_path / "box.png")
    assert width == 400
    assert height == pytest.approx(200, abs=6)


@pytest.mark.parametrize("case,message", [("missing", "no layout"), ("garbled", ""),
                                          ("two", "2 top cells")])
def test_bad_layout_stops_and_writes_no_png(tmp_path, case, message):
    gds = tmp_path / "bad.gds"
    if case == "garbled":
        gds.write_bytes(b"this is not a GDS stream\n" * 20)
    elif case == "two":
        make_gds(gds, "two")
    result = render(gds, tmp_path / "bad.png")
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "bad.png").exists()
