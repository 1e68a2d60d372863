"""Tests of synth/final2spice.py on a small netlist in the flow's form (tests/cases/final_small.v)."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "final_small.v"
SCRIPT = ROOT / "synth" / "final2spice.py"
sys.path.insert(0, str(ROOT / "synth"))
import final2spice  # noqa: E402

pytestmark = pytest.mark.skipif(
    not os.path.isfile(os.path.join(os.environ.get("PDK_ROOT", ""), final2spice.KIT_SPICE)),
    reason="needs the kit's SPICE library under PDK_ROOT")


def run(src, tmp_path):
    out = tmp_path / "out.spice"
    proc = subprocess.run([sys.executable, str(SCRIPT), str(src), str(out)],
                          capture_output=True, text=True)
    return proc, out


def subckt(text, name):
    """The lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        if raw.startswith("*") or not raw.strip():
            continue
        if raw.startswith("+") and inside:
            lines[-1] += " " + raw[1:].strip()
            continue
        if raw.startswith(f".subckt {name} "):
            inside = True
        if inside:
            lines.append(raw)
        if raw.startswith(".ends"):
            inside = False
    return lines


# KNOWN ANSWER
def test_known_answer(tmp_path):
    proc, out = run(CASE, tmp_path)
    assert proc.returncode == 0, proc.stderr
    body = subckt(out.read_text(), "sar_ctrl")
    ports = body[0].split()[2:]
    # the macro's call order (circuits/schavo.spice, XLOG), named as the GDS's labels
    assert ports[:6] == ["clk", "rst_n", "pd", "test", "cmp", "tcode[9]"]
    assert ports[15:20] == ["trk", "top", "en", "wake", "dp[9]"]
    assert ports[-4:] == ["done", "cmpo", "VDD", "VSS"]
    assert len(ports) == 43
    instances = [line for line in body if line.startswith("X")]
    # 11 cells in the file: 5 logic cells, a tie, an antenna diode and a decap are written; the tap
    # and the two fills hold no device and are left out
    assert len(instances) == 8
    flop = next(line for line in instances if line.endswith("sky130_fd_sc_hd__dfrtp_1")).split()
    # the kit's order: CLK D RESET_B VGND VNB VPB VPWR Q; escaped names lose their backslash
    assert flop[1:-1] == ["clk", "dp_d[3]", "rst_n", "VSS", "VSS", "VDD", "VDD", "dp_p[3]"]
    by_cell = {line.split()[-1]: line.split() for line in instances}
    assert by_cell["sky130_fd_sc_hd__buf_2"][-2] == "dout[1]"          # assign dout[1] = net5
    assert by_cell["sky130_fd_sc_hd__nand2_1"][2] == "VDD"             # .B(1'b1)
    assert by_cell["sky130_fd_sc_hd__decap_4"][1:-1] == ["VSS", "VSS", "VDD", "VDD"]
    assert by_cell["sky130_fd_sc_hd__diode_2"][1] == "cmp"
    assert "nc_tie0_HI" in by_cell["sky130_fd_sc_hd__conb_1"]            # .HI() open
    assert not any("tapvpwrvgnd" in line or "fill_" in line for line in instances)
    # the wrapper: one sar_ctrl under the co-simulation view's port names
    wrapper = subckt(out.read_text(), "sar_logic")
    assert wrapper[0].split()[2:7] == ["CLK", "RST_N", "PD", "TEST", "CMP"]
    assert wrapper[0].split()[17:21] == ["TRK", "TOP", "EN", "WAKE"]
    assert wrapper[1].split()[-1] == "sar_ctrl" and len(wrapper[1].split()) == 45


# FAILURES: each stops with a message and a non-zero exit, and writes nothing
def test_missing_file(tmp_path):
    proc, out = run(tmp_path / "nothere.v", tmp_path)
    assert proc.returncode != 0
    assert "there is no file" in proc.stderr
    assert not out.exists()


@pytest.mark.parametrize("old,new,says", [
    (" sky130_fd_sc_hd__xor2_1 _200_ (.A(\\dp_p[3] ),",
     " sky130_fd_sc_hd__xor2_1 _200_ (.A(\\dp_p[3] ) .B",
     "expected ','"),                                                   # garbled connection list
    (" wire net5;", " wire net5 net6;", "cannot read the wire list"),   # garbled declaration
    (" assign dout[1] = net5;", " assign dout[1] = net5 + net1;", "cannot read"),
    ("sky130_fd_sc_hd__nand2_1 _201_", "sky130_fd_sc_hd__nand2_9 _201_", "not in the kit"),
    (".B(tcode[3]),", ".B(tcode),", "used whole"),
    (".B(tcode[3]),", ".B(tcode[12]),", "outside"),
    (".B(tcode[3]),", ".B(tcodes),", "not declared"),
    (" assign dout[1] = net5;", " assign dout[1] = cmp;", "two ports"),
    (" input test;", " input test;\n input scan_en;", "not in the module's header"),
])
def test_garbled_line(tmp_path, old, new, says):
    text = CASE.read_text()
    assert old in text
    src = tmp_path / "bad.v"
    src.write_text(text.replace(old, new, 1))
    proc, out = run(src, tmp_path)
    assert proc.returncode != 0
    assert says in proc.stderr and "final2spice:" in proc.stderr
    assert not out.exists()


def test_garbled_line_named(tmp_path):
    lines = CASE.read_text().splitlines()
    lines.insert(30, " this is not verilog ;")
    src = tmp_path / "bad.v"
    src.write_text("\n".join(lines) + "\n")
    proc, _ = run(src, tmp_path)
    assert proc.returncode != 0
    assert "line 31" in proc.stderr


def test_power_pins_written(tmp_path):
    # a netlist with its supply pins (write_verilog -include_pwr_gnd) reads the same
    text = CASE.read_text().replace("    tcode);", "    tcode,\n    VDD,\n    VSS);")
    text = text.replace(" input clk;", " inout VDD;\n inout VSS;\n input clk;")
    text = text.replace(".B(tcode[3]),", ".B(tcode[3]),\n    .VPWR(VDD),\n    .VGND(VSS),")
    src = tmp_path / "pwr.v"
    src.write_text(text)
    proc, out = run(src, tmp_path)
    assert proc.returncode == 0, proc.stderr
    body = subckt(out.read_text(), "sar_ctrl")
    assert body[0].split()[-2:] == ["VDD", "VSS"]
    xor = next(line for line in body if line.endswith("xor2_1")).split()
    assert xor[1:-1] == ["dp_p[3]", "tcode[3]", "VSS", "VSS", "VDD", "VDD", "dp_d[3]"]


def test_kit_pins_on_continuation_lines():
    # four kit cells carry their last pins on a '+' line; the reader keeps them
    cells = final2spice.kit_cells(os.path.join(os.environ["PDK_ROOT"], final2spice.KIT_SPICE))
    assert cells["sky130_fd_sc_hd__sdfbbn_1"][0][-2:] == ["Q", "Q_N"]
    assert cells["sky130_fd_sc_hd__tapvpwrvgnd_1"] == (["VGND", "VPWR"], 0)
    assert cells["sky130_fd_sc_hd__decap_4"][1] == 2
