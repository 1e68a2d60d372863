"""The conv command bench's own steps (scripts/conv.py): the input common mode of a run and the deck's
one vcmi line. The transistor conversion and the model are exercised by signoff's runs."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import conv  # noqa: E402
from adc import RunError  # noqa: E402


def test_the_row_point_sets_the_deck_common_mode_once():
    deck = "* conv\n.param vdd=1.8\n.param vcmi=0.5\n.param vcmi=0.6\nVCMI cmi 0 {vcmi}\n"
    out = conv.set_vcmi(deck, 0.7)
    assert out.count(".param vcmi=") == 1
    assert out.splitlines()[:2] == ["* conv", ".param vcmi=0.7"]
    assert "VCMI cmi 0 {vcmi}" in out and ".param vdd=1.8" in out


def test_a_deck_without_its_vcmi_line_fails():
    with pytest.raises(RunError):
        conv.set_vcmi("* conv\nVCMI cmi 0 0.6\n", 0.6)


def test_common_mode_from_the_row_or_nominal(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VCMI", raising=False)
    assert conv.corner_vcmi() == 0.6
    monkeypatch.setenv("SIGNOFF_VCMI", "0.5")
    assert conv.corner_vcmi() == 0.5
    monkeypatch.setenv("SIGNOFF_VCMI", "7")
    with pytest.raises(RunError):
        conv.corner_vcmi()
    monkeypatch.setenv("SIGNOFF_VCMI", "half")
    with pytest.raises(RunError):
        conv.corner_vcmi()


def test_the_committed_deck_has_its_vcmi_line():
    text = (conv.ROOT / "benches" / "conv.spice").read_text()
    assert conv.set_vcmi(text, 0.55).count(".param vcmi=0.55") == 1
