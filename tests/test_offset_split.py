"""Tests of the offset split (scripts/offset_split.py): the removal of a device group's mismatch from
a netlist, the share of a group, and the reading of the offset runs. Every input is written here."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import offset_split as split  # noqa: E402

NETLIST = """* a two-device test netlist
XA D G S B sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
XB D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1
XC P N sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 mult=4
"""


def test_named_devices_lose_their_mismatch_and_nothing_else():
    out = split.remove_mismatch(NETLIST, ["XB"])
    lines = out.splitlines()
    assert lines[1] == "XA D G S B sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1"
    assert lines[2].endswith(" mult=1e8") and lines[2].startswith("XB D G S B sky130_fd_pr__pfet_01v8_lvt w=2 l=1")
    assert lines[3] == "XC P N sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 mult=4"


def test_every_mos_when_no_names_are_given():
    out = split.remove_mismatch(NETLIST, None)
    assert out.count("mult=1e8") == 2


def test_a_missing_instance_or_a_second_mult_fails():
    with pytest.raises(split.SplitError):
        split.remove_mismatch(NETLIST, ["XA", "XZ"])
    with pytest.raises(split.SplitError):
        split.remove_mismatch(NETLIST.replace("nf=1\nXB", "nf=1 mult=2\nXB"), ["XA"])
    with pytest.raises(split.SplitError):
        split.remove_mismatch("* no devices\n", None)


def test_sigma_and_share_known_answers():
    # sample sigma of 1, 2, 3 is 1; a group whose removal takes +-2 off alternate samples has share 2.31
    assert split.sigma([1.0, 2.0, 3.0]) == pytest.approx(1.0)
    whole = [1.0, -1.0, 3.0, -3.0]
    without = [-1.0, 1.0, 1.0, -1.0]
    assert split.shares(whole, without) == pytest.approx(split.sigma([2.0, -2.0, 2.0, -2.0]))
    assert split.sigma([2.0, -2.0, 2.0, -2.0]) == pytest.approx(2.3094, rel=1e-4)
    # the share is the same in either order (a sign flip of every difference)
    assert split.shares(without, whole) == pytest.approx(split.shares(whole, without))
    # twice the differences, twice the share: a factor of 2 shows
    assert split.shares([2 * v for v in whole], [2 * v for v in without]) == pytest.approx(
        2 * split.shares(whole, without))


def test_sigma_needs_two_samples_and_equal_runs():
    with pytest.raises(split.SplitError):
        split.sigma([1.0])
    with pytest.raises(split.SplitError):
        split.shares([1.0, 2.0], [1.0])


def _run(tmp_path, texts):
    for k, text in enumerate(texts, start=1):
        log = tmp_path / "spec" / "offset" / f"tt_sample_{k}" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(text)
    return tmp_path


def test_offsets_are_read_per_sample(tmp_path):
    run = _run(tmp_path, ["x\nvos_mv = 0.5\n", "vos_mv = -1.25\nend\n"])
    assert split.read_offsets(run, "tt", 2) == [0.5, -1.25]


@pytest.mark.parametrize("texts", [
    ["vos_mv = 0.5\n"],                          # sample 2 missing
    ["vos_mv = 0.5\n", "no figure here\n"],        # no line
    ["vos_mv = 0.5\n", "vos_mv = 1\nvos_mv = 2\n"],  # two lines
    ["vos_mv = 0.5\n", "vos_mv = nan-ish\n"],      # garbled number
])
def test_a_missing_or_garbled_run_fails(tmp_path, texts):
    run = _run(tmp_path, texts)
    with pytest.raises((split.SplitError, ValueError)):
        split.read_offsets(run, "tt", 2)
