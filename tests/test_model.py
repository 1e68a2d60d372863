"""Tests of the model's scripts: scripts/model.py, scripts/spicedeck.py and the model in Icarus."""

import math
import random
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model  # noqa: E402
import spicedeck  # noqa: E402
from adc import LSB, RunError  # noqa: E402



@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is needed to run the model")
    return model.Model(tmp_path_factory.mktemp("model"))


def centre(code):
    return (code - 511.5) * LSB


# ---- the model in Icarus ---------------------------------------------------------------------------

def test_ideal_model_is_the_transfer_function(icarus):
    codes = [0, 1, 3, 170, 511, 512, 853, 1022, 1023]
    assert icarus.convert([centre(c) for c in codes], model.ideal_params()) == codes
    # beyond the range: the end codes
    assert icarus.convert([-1.3, 1.3], model.ideal_params()) == [0, 1023]


def test_a_tie_keeps_the_bit(icarus):
    """At Vind = 0, the threshold of code 512, the transfer's floor gives 512: the tie keeps the bit."""
    assert icarus.convert([0.0], model.ideal_params()) == [512]


def test_model_sign_dr1(icarus):
    """A positive offset (the core's INP - INN at its flip) raises every threshold: the codes fall.
    A swapped sign of the offset or of the difference of the top plates moves them the other way."""
    p = model.ideal_params()
    p["vos_mv"] = 2 * LSB * 1e3
    assert icarus.convert([centre(600), centre(300)], p) == [598, 298]
    p["vos_mv"] = -2 * LSB * 1e3
    assert icarus.convert([centre(600), centre(300)], p) == [602, 302]


def test_top_plate_parasitic_leaves_the_codes(icarus):
    p = model.ideal_params()
    p["cpar_p"] = p["cpar_n"] = 1000.0
    codes = [3, 256, 700, 1020]
    assert icarus.convert([centre(c) for c in codes], p) == codes


def test_swapped_bit_weights_show_as_dnl(icarus):
    """The specification's case: a code table with two bit weights exchanged must show as DNL."""
    p = model.ideal_params()
    for side in ("cp", "cn"):
        p[f"{side}3"], p[f"{side}4"] = p[f"{side}4"], p[f"{side}3"]
    dnl, inl = model.dnl_inl(model.transitions(icarus, p))
    assert model.peak(dnl) > 0.8
    ideal_dnl, ideal_inl = model.dnl_inl(model.transitions(icarus, model.ideal_params()))
    assert model.peak(ideal_dnl) < 0.01 and model.peak(ideal_inl) < 0.01


def test_transitions_are_noise_free_dr5(icarus):
    """DR-5: transitions are found with the noise off, so a noisy model with ideal weights shows none."""
    p = model.ideal_params()
    p["noise_uv"] = 350.0
    dnl, inl = model.dnl_inl(model.transitions(icarus, p))
    assert model.peak(dnl) < 0.01 and model.peak(inl) < 0.01


def test_ideal_quantiser_sndr_through_the_model(icarus):
    codes = icarus.convert(model.sine_inputs(), model.ideal_params())
    assert model.sndr_db(codes) == pytest.approx(61.96, abs=0.1)


def test_noise_lowers_sndr(icarus):
    p = model.ideal_params()
    p["noise_uv"] = 0.5 * LSB * 1e6        # 0.5 LSB rms: 0.289 and 0.5 LSB add to 0.577 LSB, -6 dB
    codes = icarus.convert(model.sine_inputs(), p)
    assert model.sndr_db(codes) == pytest.approx(61.96 - 6.0, abs=0.5)


def test_garbled_parameter_file_fails_the_model(icarus, tmp_path):
    bad = tmp_path / "bad.params"
    bad.write_text("cp0 ten\n")
    with pytest.raises(RunError):
        model.read_params(bad)
    with pytest.raises(RunError):
        model.read_params(tmp_path / "none.params")
    p = model.ideal_params()
    del p["cp9"]
    with pytest.raises(RunError):
        model.write_params(p, tmp_path / "short.params")


# ---- the figures, known answers --------------------------------------------------------------------

def ideal_levels():
    return [None] + [(c - 512) * LSB for c in range(1, 1024)]


def test_dnl_inl_known_answer():
    levels = ideal_levels()
    levels[601] += 0.5 * LSB               # code 600 half an LSB wider, code 601 half narrower
    dnl, inl = model.dnl_inl(levels)
    assert dnl[600] == pytest.approx(0.5, abs=1e-3)
    assert dnl[601] == pytest.approx(-0.5, abs=1e-3)
    assert inl[601] == pytest.approx(0.5, abs=1e-3)
    assert model.peak(dnl) == pytest.approx(0.5, abs=1e-3)


def test_dnl_inl_gain_error_is_not_dnl():
    levels = [None] + [1.01 * (c - 512) * LSB + 3e-3 for c in range(1, 1024)]
    dnl, inl = model.dnl_inl(levels)
    assert model.peak(dnl) < 1e-9 and model.peak(inl) < 1e-9


def test_peak_takes_the_largest_magnitude_in_both_orders():
    assert model.peak([None, 0.3, -0.5]) == 0.5
    assert model.peak([None, -0.5, 0.3]) == 0.5
    with pytest.raises(RunError):
        model.peak([None])


def test_dnl_inl_fails_on_a_missing_level():
    levels = ideal_levels()
    levels[5] = None
    with pytest.raises(RunError):
        model.dnl_inl(levels)
    with pytest.raises(RunError):
        model.dnl_inl(levels[:-1])


def quantise(vind):
    return min(max(512 + math.floor(vind / LSB), 0), 1023)


def test_code_density_of_a_noisy_ideal_quantiser_dr5():
    """DR-5: a code-density ramp of 64 samples a code with 0.15 LSB of decision noise and ideal weights
    gives a peak DNL well under 0.8 LSB (a Python quantiser stands in for the model here)."""
    rng = random.Random(5)
    n = 64 * 1024
    codes = [quantise(-1.2 + 2.4 * (i + 0.5) / n + rng.gauss(0, 0.15 * LSB)) for i in range(n)]
    dnl, inl, fewest = model.density_dnl_inl(codes)
    assert fewest > 40
    assert model.peak(dnl) < 0.4
    assert model.peak(inl) < 0.4


def test_code_density_sees_a_wide_code():
    n = 64 * 1024
    vinds = [-1.2 + 2.4 * (i + 0.5) / n for i in range(n)]
    codes = [quantise(v) for v in vinds]
    codes = [301 if c == 300 and v > (300 - 512 + 0.5) * LSB else c for c, v in zip(codes, vinds)]
    dnl, inl, _ = model.density_dnl_inl(codes)
    assert dnl[300] == pytest.approx(-0.5, abs=0.05)
    assert dnl[301] == pytest.approx(0.5, abs=0.05)


def ideal_sine_codes(amplitude=model.SINE_AMPLITUDE):
    return [quantise(v) for v in model.sine_inputs(amplitude=amplitude)]


def test_sndr_of_an_ideal_quantiser():
    assert model.sndr_db(ideal_sine_codes()) == pytest.approx(61.96, abs=0.1)


def test_sndr_halves_with_the_amplitude():
    full = model.sndr_db(ideal_sine_codes())
    half = model.sndr_db(ideal_sine_codes(model.SINE_AMPLITUDE / 2))
    assert full - half == pytest.approx(6.02, abs=0.3)


def test_sndr_rejects_a_record_that_is_no_sine_record():
    with pytest.raises(RunError):
        model.sndr_db([512] * 4096)
    with pytest.raises(RunError):
        model.sndr_db(ideal_sine_codes()[:4000])
    with pytest.raises(RunError):
        model.sndr_db(ideal_sine_codes(), cycles=3000)


def test_fft_known_answer():
    x = [math.cos(2 * math.pi * 3 * n / 16) for n in range(16)]
    spectrum = model.fft(x)
    assert abs(spectrum[3]) == pytest.approx(8.0)
    assert abs(spectrum[13]) == pytest.approx(8.0)
    assert abs(spectrum[2]) < 1e-9


# ---- the command decks -----------------------------------------------------------------------------

def write(path, text):
    path.write_text(text)
    return path


def test_deck_keeps_the_netlist_core_and_expands_root(tmp_path):
    (tmp_path / "circuits").mkdir()
    write(tmp_path / "circuits" / "core.spice", ".subckt core a b\nR1 a b 1k\n.ends\n")
    write(tmp_path / "circuits" / "top.spice", ".include core.spice\n.subckt top a b\nX1 a b core\n.ends\n")
    body = write(tmp_path / "bench.spice", "* title\n.include $ROOT/circuits/top.spice\nX9 n1 0 top\n.end\n")
    header = write(tmp_path / "header.spice", "* corner tt\n.temp 27\n")
    netlist = write(tmp_path / "cells.spice", "* The cells\n* core, extracted by Magic\n.subckt core a b\nC1 a b 1f\n.ends\n")
    out = tmp_path / "deck.sp"
    spicedeck.write_deck(body, out, header, netlist, root=tmp_path)
    text = out.read_text()
    assert text.startswith("* title")
    assert "C1 a b 1f" in text and "R1 a b 1k" not in text
    assert "$ROOT" not in text
    assert text.index("* corner tt") < text.index(".subckt core") < text.index(".subckt top")


def test_deck_fails_on_a_missing_subcircuit(tmp_path):
    body = write(tmp_path / "bench.spice", "* title\nX1 a b nothere w={max(1, 0.35)}\n.end\n")
    header = write(tmp_path / "header.spice", "* corner\n")
    netlist = write(tmp_path / "cells.spice", ".subckt core a b\n.ends\n")
    with pytest.raises(RunError, match="nothere"):
        spicedeck.write_deck(body, tmp_path / "deck.sp", header, netlist, root=tmp_path)
    with pytest.raises(RunError):
        spicedeck.write_deck(body, tmp_path / "deck.sp", header, tmp_path / "none.spice", root=tmp_path)


def test_which_core_the_netlist_carries(tmp_path):
    extracted = write(tmp_path / "a.spice", "* The cells\n* cta_cmp, extracted by Magic\n.subckt cta_cmp a\n.ends\n")
    schematic = write(tmp_path / "b.spice", "* The cells\n* cta_cmp\n.subckt cta_cmp a\n.ends\n")
    assert spicedeck.netlist_cells(extracted)[2] is True
    assert spicedeck.netlist_cells(schematic)[2] is False


def test_figures_of_a_log():
    found = spicedeck.figures("cp0 = 9.25\nnoise\nvn_in_uv = 1.5e2\n")
    assert found == {"cp0": 9.25, "vn_in_uv": 150.0}


def test_a_corner_figure_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VREF", raising=False)
    with pytest.raises(RunError):
        model.signoff_number("SIGNOFF_VREF", 0.5, 1.8)
    monkeypatch.setenv("SIGNOFF_VREF", "12")
    with pytest.raises(RunError):
        model.signoff_number("SIGNOFF_VREF", 0.5, 1.8)
    monkeypatch.setenv("SIGNOFF_VREF", "1.2")
    assert model.signoff_number("SIGNOFF_VREF", 0.5, 1.8) == 1.2
