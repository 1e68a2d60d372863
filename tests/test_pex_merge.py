"""Tests of scripts/pex_merge.py on a small netlist in the format of Magic's flat extraction
(tests/cases/pex_merge_small.spice): its known merge, and the inputs that must stop it."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "pex_merge.py"
CASE = ROOT / "tests" / "cases" / "pex_merge_small.spice"
sys.path.insert(0, str(ROOT / "scripts"))
import pex_merge  # noqa: E402


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def elements(text):
    """{name: (nodes, model or value, {param: text})} of the element lines."""
    out = {}
    for line in text.splitlines():
        t = line.split()
        if not t or t[0][0] not in "XC":
            continue
        if t[0][0] == "C":
            out[t[0]] = (t[1:3], t[3], {})
            continue
        i = next(i for i, x in enumerate(t) if "=" in x)
        out[t[0]] = (t[1:i - 1], t[i - 1], dict(x.split("=") for x in t[i:]))
    return out


@pytest.fixture()
def merged(tmp_path):
    out = tmp_path / "merged.spice"
    r = run("--cell", "cdac_small", CASE, out)
    assert r.returncode == 0, r.stderr
    return out.read_text(), r.stdout


def test_subcircuit_and_ports_kept(merged):
    text, _ = merged
    subckt = [line for line in text.splitlines() if line.startswith(".subckt")]
    assert subckt == [".subckt cdac_small XP XN DP0 G VDD VSS"]
    assert text.rstrip().endswith(".ends cdac_small")


def test_mim_units_merged_with_m_equal_mult(merged):
    e = elements(merged[0])
    # the four 2 x 2 units from XP to bpp1 (X0, X2, X6, X10) are one instance in X0's place
    assert e["X0"][0] == ["XP", "bpp1"]
    assert e["X0"][2] == {"l": "2", "w": "2", "m": "4", "mult": "4"}
    for gone in ("X2", "X6", "X10", "X13", "X16", "X17"):
        assert gone not in e
    assert e["X4"][2]["m"] == e["X4"][2]["mult"] == "2"        # XP to bpp0
    assert e["X3"][0] == ["VSS", "VSS"] and e["X3"][2]["m"] == e["X3"][2]["mult"] == "3"  # edge dummies
    # plates the other way round, another size, another net: each kept as it was
    assert e["X7"][0] == ["bpp1", "XP"] and "m" not in e["X7"][2]
    assert e["X11"][2] == {"l": "3", "w": "3"}
    assert e["X8"][2] == {"l": "2", "w": "2"}
    mims = [v for v in e.values() if v[1] == "sky130_fd_pr__cap_mim_m3_1"]
    units = sum(int(v[2].get("m", 1)) for v in mims)
    assert (len(mims), units) == (6, 12)


def test_mos_fingers_merged_with_areas_summed(merged):
    e = elements(merged[0])
    nodes, model, p = e["X1"]
    assert nodes == ["bpp1", "G", "na", "VSS"] and model == "sky130_fd_pr__nfet_01v8"
    assert p["m"] == p["mult"] == "3" and "X5" not in e and "X9" not in e
    m = int(p["m"])
    assert m * float(p["w"]) == pytest.approx(2.52)              # 3 fingers of 0.84 um
    assert float(p["l"]) == 0.15
    # at bpp1: X1's drain, X5's source (drawn the other way round), X9's drain
    assert m * float(p["ad"]) == pytest.approx(0.2436 + 0.2436 + 0.1218)
    assert m * float(p["pd"]) == pytest.approx(2.26 + 2.26 + 1.13)
    assert m * float(p["as"]) == pytest.approx(3 * 0.1218)
    assert m * float(p["ps"]) == pytest.approx(3 * 1.13)
    # another length, another model, another gate: kept as they were
    for name in ("X12", "X14", "X15"):
        assert "m" not in e[name][2]


def test_small_caps_left_out(merged):
    e = elements(merged[0])
    caps = {k: float(v[1]) for k, v in e.items() if k.startswith("C")}
    assert caps == {"Cw0": 2.5e-15, "Cw2": 1e-16, "Cw4": 1.2345e-15}   # 0.1 fF itself stays


def test_summary_line(merged):
    _, stdout = merged
    assert stdout.count("\n") == 1
    assert "24 elements in, 13 out" in stdout
    assert "MIM 12 -> 6, MOS 6 -> 4, C 6 -> 3, other 0 -> 0" in stdout
    assert "3 capacitors under 0.1 fF left out, 0.18 fF of 4.01 fF" in stdout


def test_merge_of_merged_changes_nothing(merged, tmp_path):
    again = tmp_path / "again.spice"
    first = tmp_path / "first.spice"
    first.write_text(merged[0])
    assert run(first, again).returncode == 0
    assert elements(again.read_text()) == elements(merged[0])


def test_missing_file_fails(tmp_path):
    out = tmp_path / "out.spice"
    r = run(tmp_path / "none.spice", out)
    assert r.returncode == 1 and "no such file" in r.stderr and not out.exists()


@pytest.mark.parametrize("bad, says", [
    ("X5 na G bpp1 VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.13 as=0.24 ps=2.26 w=0.84 l=", "is not a parameter"),
    ("Cw3 bpp1 na 9.99e-1x7", "is not a number"),
    ("Cw3 bpp1 9.99e-17", "a capacitor is"),
    ("X4 XP sky130_fd_pr__cap_mim_m3_1 l=2 w=2", "a MIM has two plates"),
    ("X9 bpp1 G na sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.84 l=0.15", "a MOS has four nodes"),
    ("Q1 a b c npn", "not an element"),
    ("this line is garbled", "not an element"),
    (".include other.spice", "does not know"),
])
def test_garbled_line_fails(tmp_path, bad, says):
    lines = CASE.read_text().splitlines()
    key = bad.split()[0]
    at = next((i for i, line in enumerate(lines) if line.split()[0] == key), len(lines) - 1)
    lines[at:at + (lines[at].split()[0] == key)] = [bad]
    src, out = tmp_path / "bad.spice", tmp_path / "out.spice"
    src.write_text("\n".join(lines) + "\n")
    r = run(src, out)
    assert r.returncode == 1, r.stdout
    assert says in r.stderr and "bad.spice:" in r.stderr and not out.exists()


def test_no_subcircuit_fails(tmp_path):
    src = tmp_path / "flat.spice"
    src.write_text("* nothing\n.end\n")
    r = run(src, tmp_path / "out.spice")
    assert r.returncode == 1 and "no subcircuit" in r.stderr


def test_wrong_cell_fails(tmp_path):
    r = run("--cell", "cdac", CASE, tmp_path / "out.spice")
    assert r.returncode == 1 and "no subcircuit cdac" in r.stderr


def test_element_outside_subcircuit_fails():
    with pytest.raises(pex_merge.MergeError, match="outside a subcircuit"):
        pex_merge.merge("Cw0 a b 1e-15\n.subckt x a b\n.ends\n")


def test_continuation_lines_read():
    text = (".subckt x a b\nX0 a b sky130_fd_pr__cap_mim_m3_1\n+ l=2 w=2\n"
            "X1 a b sky130_fd_pr__cap_mim_m3_1 l=2 w=2\n.ends\n")
    merged, _ = pex_merge.merge(text)
    assert "X0 a b sky130_fd_pr__cap_mim_m3_1 l=2 w=2 m=2 mult=2" in merged
