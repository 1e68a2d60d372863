"""Tests of the supply current split (scripts/power_split.py): the flattening of a made-up top, the
probes and measures added to the deck, and the reading of a run's split. Every input is written here,
but for one test that flattens the committed power deck with circuits/schavo.spice."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import benchgen  # noqa: E402
import power_split as split  # noqa: E402

CELLS = """\
.subckt schavo VDD VSS VREFP A Y
* a buffer, a load on an internal net, and a block on the reference
XB1 A N VDD VSS buf
C1 N VSS 1f
XB2 N
+ Y VDD VSS buf
XR N VREFP VSS refblk
.ends schavo
.subckt buf A Y VPWR VGND
R1 A Y 1k
.ends
.subckt refblk IN REF G
R1 REF G 1meg
.ends
"""

DECK = """\
* made-up power deck
VDD vdd 0 1.8
VREF vref 0 1.2
VIN in 0 0
XDUT vdd 0 vref in out schavo
CL out 0 10f
.control
save i(VDD) v(xdut.n) v(xdut.xb1.m)
tran 1n 100n
meas tran idd_avg avg i(VDD) from=10n to=90n
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
"""

GROUPS = [("bufs", "the buffers", ["XB1", "XB2"], "VDD"), ("ref", "the reference", ["XR"], "VREFP")]


def test_ports_map_to_the_deck_and_internal_nets_take_the_instance_prefix():
    text, instances = split.flatten(DECK, split.subcircuits(CELLS))
    lines = text.splitlines()
    assert "XB1 in xdut_n vdd 0 buf" in lines
    assert "C1 xdut_n 0 1f" in lines
    assert "XB2 xdut_n out vdd 0 buf" in lines
    assert "XR xdut_n vref 0 refblk" in lines
    assert not any(line.startswith("XDUT") for line in lines)
    # The body's comment stays; references into the instance follow the flattening.
    assert "* a buffer, a load on an internal net, and a block on the reference" in lines
    assert "save i(VDD) v(xdut_n) v(xb1.m)" in lines
    assert instances["xb2"] == ("buf", ["xdut_n", "out", "vdd", "0"])
    assert instances["xr"] == ("refblk", ["xdut_n", "vref", "0"])


def test_internal_nets_stay_apart_from_the_decks_nets():
    # The deck has a net n of its own: the body's N must not join it.
    deck = DECK.replace("CL out 0 10f", "CL out 0 10f\nRN n 0 1k")
    text, _ = split.flatten(deck, split.subcircuits(CELLS))
    assert "RN n 0 1k" in text
    assert "XB1 in xdut_n vdd 0 buf" in text


def test_a_missing_subcircuit_or_a_wrong_instance_fails():
    cells = split.subcircuits(CELLS)
    with pytest.raises(split.SplitError, match="no definition"):
        split.flatten(DECK, {k: v for k, v in cells.items() if k != "schavo"})
    with pytest.raises(split.SplitError, match="2 instances"):
        split.flatten(DECK.replace("CL out", "XDUT2 vdd 0 vref in out2 schavo\nCL out"), cells)
    with pytest.raises(split.SplitError, match="4 nodes"):
        split.flatten(DECK.replace("XDUT vdd 0 vref in out", "XDUT vdd 0 vref in"), cells)
    with pytest.raises(split.SplitError, match="name of an element"):
        split.flatten(DECK.replace("CL out 0 10f", "C1 out 0 10f"), cells)
    with pytest.raises(split.SplitError, match="no .ends"):
        split.subcircuits(".subckt a X Y\nR1 X Y 1\n")


def test_the_split_deck_probes_each_blocks_supply_pins_over_the_benchs_window():
    cells = split.subcircuits(CELLS)
    text = split.split_deck(DECK, cells, groups=GROUPS, parts=[])
    lines = text.splitlines()
    assert ".probe i(XB1,3) i(XB2,3) i(XR,2)" in lines
    assert lines.index(".probe i(XB1,3) i(XB2,3) i(XR,2)") < lines.index(".control")
    assert "meas tran p_xb1_vpwr avg i(xb1:vpwr) from=10n to=90n" in lines
    assert "meas tran p_xr_ref avg i(xr:ref) from=10n to=90n" in lines
    assert "let i_bufs_ua = (p_xb1_vpwr + p_xb2_vpwr) * 1e6" in lines
    assert "let i_rest_ua = idd_ua - (i_bufs_ua + i_ref_ua)" in lines
    assert lines.index('echo "i_rest_ua = $&i_rest_ua"') < lines.index(".endc")


def test_an_instance_on_the_supply_in_no_block_or_no_window_fails():
    cells = split.subcircuits(CELLS)
    with pytest.raises(split.SplitError, match="in no block: xr"):
        split.split_deck(DECK, cells, groups=GROUPS[:1], parts=[])
    with pytest.raises(split.SplitError, match="not the power bench"):
        split.split_deck(DECK.replace("meas tran idd_avg", "meas tran idd_mean"), cells, groups=GROUPS, parts=[])
    with pytest.raises(split.SplitError, match="XZ, which is not an instance"):
        split.split_deck(DECK, cells, groups=[*GROUPS, ("z", "z", ["XZ"], "VDD")], parts=[])
    del cells["refblk"]
    with pytest.raises(split.SplitError, match="no definition of refblk"):
        split.split_deck(DECK, cells, groups=GROUPS, parts=[])


def test_the_committed_power_deck_flattens_with_every_block():
    cells = split.subcircuits((ROOT / "circuits/schavo.spice").read_text())
    text, instances = split.flatten(benchgen.power_deck(), cells)
    assert {name.lower() for _, _, names, _ in split.BLOCKS for name in names} <= set(instances)
    assert instances["xcmp"] == ("cta_cmp", ["xdut_xn", "xdut_xp", "xdut_clki", "xdut_en", "xdut_cmp", "xdut_cmpb", "vdd", "0"])
    assert "xdut." not in text.lower()


RUN = """\
idd_ua = 17.8789
iref_ua = 3.89342
i_cmp_ua = 8.38517
i_dac_ua = 0.620082
i_ref_ua = 3.89301
i_logic_ua = 3.7479
i_vcm_ua = 1.2183
i_tsw_ua = 0.0140311
i_logic_sar_ua = 2.76126
i_logic_clkbuf_ua = 0.947772
i_logic_outbuf_ua = 0.0388726
i_rest_ua = 0.000417502
"""


def test_the_split_is_read_with_a_known_answer():
    values = split.read_split(RUN)
    assert values["idd_ua"] == pytest.approx(17.8789)
    assert values["i_cmp_ua"] == pytest.approx(8.38517)
    assert values["i_rest_ua"] == pytest.approx(0.000417502)
    parts = split.extra_parts(RUN)
    assert parts["i_logic_clkbuf_ua"] == pytest.approx(0.947772)
    lines = split.table(values, parts)
    assert any(line.startswith("comparator core") and "8.385" in line and "46.9%" in line for line in lines)
    assert any("the probes account for" in line for line in lines)


def test_a_missing_or_garbled_figure_or_a_large_rest_fails():
    with pytest.raises(split.SplitError, match="i_vcm_ua 0 times"):
        split.read_split(RUN.replace("i_vcm_ua = 1.2183\n", ""))
    with pytest.raises(split.SplitError, match="2 times"):
        split.read_split(RUN + "i_cmp_ua = 8\n")
    with pytest.raises(split.SplitError, match="not a number"):
        split.read_split(RUN.replace("i_dac_ua = 0.620082", "i_dac_ua = nan?"))
    with pytest.raises(split.SplitError, match="no supply current"):
        split.read_split(RUN.replace("idd_ua = 17.8789", "idd_ua = 0"))
    with pytest.raises(split.SplitError, match="not probed"):
        split.table(split.read_split(RUN.replace("i_rest_ua = 0.000417502", "i_rest_ua = 1.2183")))


def test_read_fails_on_a_folder_with_no_run_log(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts/power_split.py"), "read", str(tmp_path)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1 and "0 run logs" in result.stderr


def test_oneconfig_writes_a_post_only_when_given_one(tmp_path):
    script = str(ROOT / "scripts/oneconfig.py")
    with_post, without = tmp_path / "a.toml", tmp_path / "b.toml"
    subprocess.run([sys.executable, script, str(with_post), "one", "d.spice", "python3 p.py"], check=True)
    subprocess.run([sys.executable, script, str(without), "one", "d.spice", ""], check=True)
    assert 'post = "python3 p.py"\n' in with_post.read_text()
    assert "post" not in without.read_text().split("[[bench]]")[1]
    assert 'deck = "d.spice"\nminutes = 20\n' in without.read_text()
