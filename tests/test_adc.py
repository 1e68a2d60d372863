"""Tests of the project's own measurement code: the transfer function, the reading of a conversion
run (scripts/adc.py, scripts/conv_post.py) and the stimuli of the generated decks (scripts/benchgen.py).
Every waveform here is written by the test itself, with a known answer."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import adc  # noqa: E402
import benchgen  # noqa: E402
import conv_post  # noqa: E402

LSB = 2.4 / 1024
VDD = 1.8


# --- transfer function -------------------------------------------------------------------------

def test_lsb_is_the_specifications():
    assert adc.LSB == pytest.approx(2.34375e-3, rel=1e-12)


@pytest.mark.parametrize("vind, code", [
    (0.0, 512), (-1e-6, 511), (LSB, 513), (LSB - 1e-6, 512), (-LSB, 511),
    (0.8003906250, 853), (-0.8003906250, 170), (-1.1917968750, 3), (1.1917968750, 1020),
    (-1.2, 0), (-5.0, 0), (1.2 - 1e-6, 1023), (5.0, 1023),
])
def test_ideal_code_known_answers(vind, code):
    # Off by one (floor against round) or a swapped sign (853 against 170) both show here.
    assert adc.ideal_code(vind) == code


def test_threshold_and_centre():
    assert adc.threshold(512) == 0.0
    assert adc.threshold(513) == pytest.approx(LSB)
    assert adc.threshold(0x003) == pytest.approx(-509 * LSB)
    assert adc.code_centre(853) == pytest.approx(0.8003906250)
    for code in (3, 170, 512, 853, 1020):
        assert adc.ideal_code(adc.code_centre(code)) == code
        assert adc.ideal_code(adc.threshold(code) + 1e-7) == code
        assert adc.ideal_code(adc.threshold(code) - 1e-7) == code - 1


@pytest.mark.parametrize("bad", [-1, 1024, 5000])
def test_threshold_refuses_codes_out_of_range(bad):
    with pytest.raises(adc.RunError):
        adc.threshold(bad)


def test_ideal_code_refuses_nan():
    with pytest.raises(adc.RunError):
        adc.ideal_code(float("nan"))


def test_worst_abs_both_orders_and_signs():
    assert adc.worst_abs([1, -3]) == 3
    assert adc.worst_abs([-3, 1]) == 3
    assert adc.worst_abs([3, -1]) == 3
    assert adc.worst_abs([-1, 3]) == 3
    with pytest.raises(adc.RunError):
        adc.worst_abs([])


def test_dc_cases_are_code_centres():
    rows = adc.read_cases(ROOT / "tests/cases/dc_inputs.csv", ["code", "vind_v"])
    assert [int(row["code"]) for row in rows] == [3, 170, 255, 256, 511, 512, 853, 1020]
    for row in rows:
        assert float(row["vind_v"]) == pytest.approx(adc.code_centre(int(row["code"])), abs=1e-9)


# --- reading a run -----------------------------------------------------------------------------

def waveform(conversions, vdd=VDD, step=5e-9, late_change=None, sides=None):
    """A wrdata text with one DONE pulse a conversion. Each conversion is (code, cmpo, vind): TOP falls
    at 1 us into the conversion (the input is there from its start), DONE pulses at 4.5 us for 0.3 us
    and DOUT/CMPO change 1 ns after DONE rises. late_change = (index, code) moves that conversion's
    DOUT to another code 2 us after its DONE (a pair that does not hold). sides: one (vinp, vinn) a
    conversion, or None for 0.6 V +/- vind / 2."""
    names = conv_post.NAMES
    rows = []
    span = 5e-6
    total = span * len(conversions) + 1e-6
    t = 0.0
    while t <= total + 1e-15:
        n = min(int(t / span), len(conversions) - 1)
        local = t - n * span
        done = vdd if 4.5e-6 <= local < 4.8e-6 else 0.0
        top = 0.0 if 1e-6 <= local < 4.5e-6 else vdd
        # the output registers: the value of the last conversion whose DONE has risen
        shown = n if local >= 4.501e-6 else n - 1
        code, cmpo = (conversions[shown][0], conversions[shown][1]) if shown >= 0 else (0, 0)
        if late_change and shown == late_change[0] and t >= shown * span + 4.5e-6 + 2e-6:
            code = late_change[1]
        vind = conversions[n][2]
        vinp, vinn = sides[n] if sides and sides[n] else (0.6 + vind / 2, 0.6 - vind / 2)
        row = {"done": done, "top": top, "cmpo": vdd * cmpo, "vinp": vinp, "vinn": vinn}
        row.update({f"dout{k}": vdd * ((code >> k) & 1) for k in range(10)})
        rows.append(f"{t:.9e} " + " ".join(f"{row[name]:.9e}" for name in names))
        t += step
    return " time " + " ".join(names) + "\n" + "\n".join(rows) + "\n"


def read(text, tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(text)
    times, data = adc.read_wrdata(path, conv_post.NAMES)
    return adc.conversions(times, data, VDD)


def test_conversions_read_codes_and_inputs(tmp_path):
    found = read(waveform([(853, 1, adc.code_centre(853)), (170, 0, adc.code_centre(170))]), tmp_path)
    assert [one["code"] for one in found] == [853, 170]
    assert [one["cmpo"] for one in found] == [1, 0]
    assert found[0]["vind"] == pytest.approx(adc.code_centre(853), abs=1e-9)
    assert found[1]["vind"] == pytest.approx(adc.code_centre(170), abs=1e-9)
    assert all(one["held"] for one in found)


def test_code_errors_sign_and_size(tmp_path):
    found = read(waveform([(854, 1, adc.code_centre(853)), (168, 0, adc.code_centre(170))]), tmp_path)
    assert adc.code_errors(found, [853, 170]) == [1, -2]
    assert adc.worst_abs(adc.code_errors(found, [853, 170])) == 2


def test_code_errors_refuse_a_run_with_other_inputs(tmp_path):
    found = read(waveform([(853, 1, adc.code_centre(853) + 0.2 * LSB)]), tmp_path)
    with pytest.raises(adc.RunError):
        adc.code_errors(found, [853])
    with pytest.raises(adc.RunError):
        adc.code_errors(found, [853, 170])


def test_a_code_that_does_not_hold_counts(tmp_path):
    found = read(waveform([(853, 1, adc.code_centre(853)), (170, 0, adc.code_centre(170))],
                          late_change=(0, 857)), tmp_path)
    assert not found[0]["held"] and found[1]["held"]
    assert adc.code_errors(found, [853, 170]) == [4, 0]


def test_decision_errors_find_wrong_decisions_and_false_pairs(tmp_path):
    above = adc.threshold(0x200) + 2 * LSB
    below = adc.threshold(0x155) - 2 * LSB
    right = read(waveform([(0x200, 1, above), (0x155, 0, below)]), tmp_path)
    assert adc.decision_errors(right, [(0x200, 2), (0x155, -2)]) == []
    swapped = read(waveform([(0x200, 0, above), (0x155, 0, below)]), tmp_path)
    assert adc.decision_errors(swapped, [(0x200, 2), (0x155, -2)]) == [1]
    other_code = read(waveform([(0x200, 1, above), (0x300, 0, below)]), tmp_path)
    assert adc.decision_errors(other_code, [(0x200, 2), (0x155, -2)]) == [2]
    moved = read(waveform([(0x200, 1, above), (0x155, 0, below)], late_change=(0, 0x201)), tmp_path)
    assert adc.decision_errors(moved, [(0x200, 2), (0x155, -2)]) == [1]
    with pytest.raises(adc.RunError):
        adc.decision_errors(right, [(0x200, -2), (0x155, -2)])


def test_a_bit_between_levels_fails(tmp_path):
    text = waveform([(853, 1, adc.code_centre(853))])
    lines = text.splitlines()
    header = lines[0].split()
    column = header.index("dout0")
    garbled = [lines[0]]
    for line in lines[1:]:
        words = line.split()
        words[column] = "0.9"
        garbled.append(" ".join(words))
    with pytest.raises(adc.RunError):
        read("\n".join(garbled) + "\n", tmp_path)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(adc.RunError):
        adc.read_wrdata(tmp_path / "none.dat", conv_post.NAMES)
    good = waveform([(853, 1, adc.code_centre(853))])
    with pytest.raises(adc.RunError):
        read(good.replace("dout3", "dout33", 1), tmp_path)
    lines = good.splitlines()
    lines[40] = lines[40].replace(lines[40].split()[2], "abc", 1)
    with pytest.raises(adc.RunError):
        read("\n".join(lines) + "\n", tmp_path)
    lines = good.splitlines()
    lines[41] = " ".join(lines[41].split()[:-1])
    with pytest.raises(adc.RunError):
        read("\n".join(lines) + "\n", tmp_path)
    with pytest.raises(adc.RunError):
        read(good.splitlines()[0] + "\n", tmp_path)


def test_no_done_is_no_conversion(tmp_path):
    text = waveform([(853, 1, adc.code_centre(853))])
    lines = text.splitlines()
    column = lines[0].split().index("done")
    flat = [lines[0]] + [" ".join(w if i != column else "0" for i, w in enumerate(line.split())) for line in lines[1:]]
    found = read("\n".join(flat) + "\n", tmp_path)
    assert found == []
    with pytest.raises(adc.RunError):
        adc.code_errors(found, [853])


def test_conv_post_end_to_end(tmp_path, capsys):
    rows = adc.read_cases(ROOT / "tests/cases/dc_inputs.csv", ["code", "vind_v"])
    codes = [int(row["code"]) for row in rows]
    made = [c + (2 if c == 256 else 0) - (1 if c == 853 else 0) for c in codes]
    data = tmp_path / "conv.dat"
    data.write_text(waveform([(m, 0, adc.code_centre(c)) for m, c in zip(made, codes)]))
    assert conv_post.main(["conv", "--data", str(data), "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert "code_err_lsb = 2" in out and "err4 = 2" in out and "err7 = -1" in out
    assert conv_post.main(["conv", "--data", str(tmp_path / "none.dat"), "--vdd", "1.8"]) == 1
    assert conv_post.main(["conv", "--data", str(data)]) == 1  # no supply given
    data.write_text(waveform([(c, 0, adc.code_centre(c)) for c in codes[:7]]))
    assert conv_post.main(["conv", "--data", str(data), "--vdd", "1.8"]) == 1  # a conversion short


# --- the generated decks' stimuli ---------------------------------------------------------------

def test_schedule_times():
    assert benchgen.rising_edge(1) == pytest.approx(156.25e-9)
    assert benchgen.done_time(1) == pytest.approx(156.25e-9 + 15 * 312.5e-9)
    assert benchgen.done_time(2) - benchgen.done_time(1) == pytest.approx(5e-6)


@pytest.mark.parametrize("text, value", [("+2LSB", 2.0), ("-2", -2.0), ("-1.5lsb", -1.5), ("3", 3.0)])
def test_parse_vin(text, value):
    assert benchgen.parse_vin(text) == value


@pytest.mark.parametrize("text", ["", "abc", "2mV", "+0LSB", "1e9", "100LSB"])
def test_parse_vin_refuses(text):
    with pytest.raises(adc.RunError):
        benchgen.parse_vin(text)


@pytest.mark.parametrize("text, code", [("0x200", 512), ("0x3FF", 1023), ("0", 0), ("853", 853)])
def test_parse_code(text, code):
    assert benchgen.parse_code(text) == code


@pytest.mark.parametrize("text", ["0x400", "-1", "zz", "1024"])
def test_parse_code_refuses(text):
    with pytest.raises(adc.RunError):
        benchgen.parse_code(text)


def test_steps_hold_each_value_until_the_next_start():
    points = benchgen.steps([1.0, 2.0, 3.0], [0.0, 1e-6, 2e-6])
    assert points == [(0.0, 1.0), (1e-6, 1.0), (1e-6 + 1e-9, 2.0), (2e-6, 2.0), (2e-6 + 1e-9, 3.0)]


def test_committed_decks_are_as_generated():
    assert benchgen.main(["--check"]) == 0


# --- scoring against the input that the run applied ------------------------------------------------

def test_sides_known_answers():
    assert adc.side_vind("VDD", "VSS", 1.62) == pytest.approx(1.62)
    assert adc.side_vind("VSS", "VDD", 1.98) == pytest.approx(-1.98)
    assert adc.side_vind("VCMI+0.3", "VCMI-0.3", 1.8) == pytest.approx(0.6)
    assert adc.side_vind("vcmi-0.0005859375", "VCMI+0.0005859375", 1.8) == pytest.approx(adc.code_centre(511))


@pytest.mark.parametrize("inp, inn", [("VDD", "VCMI-0.3"), ("VDDX", "VSS"), ("VCMI*0.3", "VCMI-0.3"), ("", "VSS"), ("0.6", "VSS")])
def test_sides_refuse_garbled_or_mixed(inp, inn):
    with pytest.raises(adc.RunError):
        adc.side_vind(inp, inn, 1.8)


def test_a_threshold_near_input_is_scored(tmp_path):
    near = adc.threshold(600) + 0.02 * LSB
    below = adc.threshold(600) - 0.02 * LSB
    found = read(waveform([(600, 1, near), (599, 0, near), (599, 0, below), (601, 0, below)]), tmp_path)
    assert adc.code_errors(found, [600, 600, 599, 599], asked=[near, near, below, below]) == [0, -1, 0, 2]


def test_overrange_inputs_expect_the_end_codes(tmp_path):
    rails = [(VDD, 0.0), (0.0, VDD), (VDD, 0.0), (0.0, VDD)]
    found = read(waveform([(1023, 1, VDD), (0, 0, -VDD), (1020, 1, VDD), (2, 0, -VDD)], sides=rails), tmp_path)
    assert [one["vind"] for one in found] == pytest.approx([VDD, -VDD, VDD, -VDD], abs=1e-9)
    assert adc.code_errors(found, [1023, 0, 1023, 0], asked=[VDD, -VDD, VDD, -VDD]) == [0, 0, -3, 2]


def test_a_swapped_sign_fails(tmp_path):
    # a run that applied the opposite input is refused
    found = read(waveform([(853, 1, -adc.code_centre(853))]), tmp_path)
    with pytest.raises(adc.RunError):
        adc.code_errors(found, [853], asked=[adc.code_centre(853)])
    rails = read(waveform([(0, 0, -VDD)], sides=[(0.0, VDD)]), tmp_path)
    with pytest.raises(adc.RunError):
        adc.code_errors(rails, [1023], asked=[VDD])
    # a converter whose sign is swapped scores its whole distance
    found = read(waveform([(170, 1, adc.code_centre(853)), (0, 1, VDD)], sides=[None, (VDD, 0.0)]), tmp_path)
    assert adc.code_errors(found, [853, 1023], asked=[adc.code_centre(853), VDD]) == [-683, -1023]


def test_a_garbled_or_missing_input_fails(tmp_path):
    good = waveform([(1023, 1, VDD)], sides=[(VDD, 0.0)])
    with pytest.raises(adc.RunError):
        read(good.replace("vinn", "vin_n", 1), tmp_path)
    lines = good.splitlines()
    column = lines[0].split().index("vinp")
    words = lines[30].split()
    words[column] = "nan"
    lines[30] = " ".join(words)
    with pytest.raises(adc.RunError):
        read("\n".join(lines) + "\n", tmp_path)
    found = read(good, tmp_path)
    with pytest.raises(adc.RunError):
        adc.code_errors(found, [1023], asked=[float("nan")])
    with pytest.raises(adc.RunError):
        adc.code_errors(found, [1023], asked=[])


def test_case_codes_checked_against_their_inputs():
    adc.check_case_codes([1023, 0, 600], [1.62, -1.98, adc.threshold(600) + 1e-6])
    with pytest.raises(adc.RunError):
        adc.check_case_codes([1022], [1.62])
    with pytest.raises(adc.RunError):
        adc.check_case_codes([600], [adc.threshold(600) - 1e-6])


def test_committed_overrange_cases():
    cases = benchgen.overrange_cases()
    assert [code for code, _, _ in cases] == [1023, 511, 0, 1020]
    for vdd in (1.62, 1.8, 1.98):
        asked = [adc.side_vind(inp, inn, vdd) for _, inp, inn in cases]
        adc.check_case_codes([code for code, _, _ in cases], asked)
        assert asked[0] == pytest.approx(vdd) and asked[2] == pytest.approx(-vdd)


def test_conv_post_overrange_end_to_end(tmp_path, capsys):
    cases = benchgen.overrange_cases()
    sides, conversions = [], []
    for code, inp, inn in cases:
        vind = adc.side_vind(inp, inn, VDD)
        sides.append((VDD, 0.0) if vind >= VDD else (0.0, VDD) if vind <= -VDD else None)
        conversions.append((code, 0, vind))
    data = tmp_path / "overrange.dat"
    data.write_text(waveform(conversions, sides=sides))
    assert conv_post.main(["overrange", "--data", str(data), "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert "code_err_lsb = 0" in out and "rail_err_lsb = 0" in out and "code1 = 1023" in out and "code3 = 0" in out
    conversions[2] = (3, 0, conversions[2][2])
    conversions[3] = (1019, 0, conversions[3][2])
    data.write_text(waveform(conversions, sides=sides))
    assert conv_post.main(["overrange", "--data", str(data), "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert "err3 = 3" in out and "err4 = -1" in out and "rail_err_lsb = 3" in out and "code_err_lsb = 3" in out
    # the run's supply differs from the one given: the rail inputs are not the cases'
    assert conv_post.main(["overrange", "--data", str(data), "--vdd", "1.62"]) == 1
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("code,inp,inn\n1023,VDD,VSS\n511,VCMI-0.0005859375,VCMI+0.0005859375\n0,VSS,VDD\n1020,VCMI+0.5958984375,VCMX\n")
    assert conv_post.main(["overrange", "--data", str(data), "--vdd", "1.8", "--cases", str(garbled)]) == 1
    wrong_code = tmp_path / "wrong.csv"
    wrong_code.write_text("code,inp,inn\n1022,VDD,VSS\n511,VCMI-0.0005859375,VCMI+0.0005859375\n0,VSS,VDD\n1020,VCMI+0.5958984375,VCMI-0.5958984375\n")
    assert conv_post.main(["overrange", "--data", str(data), "--vdd", "1.8", "--cases", str(wrong_code)]) == 1


def test_overrange_deck_drives_the_sides():
    pwl_p, pwl_n = benchgen.sides_pwl([("VDD", "VSS"), ("VCMI+0.1", "VCMI-0.1"), ("VSS", "VDD")])
    assert pwl_p.startswith("PWL(0.000n {vdd} ") and pwl_n.startswith("PWL(0.000n 0 ")
    assert "{vcmi+0.1000000000}" in pwl_p and "{vcmi-0.1000000000}" in pwl_n
    assert pwl_p.rstrip(")").endswith(" 0") and pwl_n.rstrip(")").endswith("{vdd}")
    text = benchgen.overrange_deck()
    assert "VINP inp_s 0 PWL(0.000n {vdd}" in text and "VINN inn_s 0 PWL(0.000n 0" in text
    assert "VDP " not in text and "wrdata overrange.dat" in text


def test_power_deck_measures_one_conversion():
    text = benchgen.power_deck()
    start, end = benchgen.rising_edge(1), benchgen.rising_edge(17)
    assert end - start == pytest.approx(5e-6)
    assert f"from={start * 1e6:.4f}u to={end * 1e6:.4f}u" in text
    assert "rise=1" in text and "idd_ua" in text and "iref_ua" in text


# --- the power-down and 20 kS/s decks -------------------------------------------------------------

def pd_waveform(codes, cut_done=False, pd_spans=((2e-6, 5.2e-6),)):
    """Two conversions of code 1020's centre: the first cut by PD (its DONE removed unless cut_done),
    the second sampled after PD fell, reading codes[1]; a column pd high over pd_spans."""
    vind = adc.code_centre(1020)
    lines = waveform([(codes[0], 1, vind), (codes[1], 1, vind)]).splitlines()
    head = lines[0] + " pd"
    names = conv_post.NAMES
    rows = []
    for line in lines[1:]:
        values = line.split()
        t = float(values[0])
        if t < 5e-6 and not cut_done:
            values[1 + names.index("done")] = f"{0.0:.9e}"
        pd = VDD if any(a <= t < b for a, b in pd_spans) else 0.0
        rows.append(" ".join(values + [f"{pd:.9e}"]))
    return head + "\n" + "\n".join(rows) + "\n"


def test_pd_post_scores_the_conversion_after_the_wake(tmp_path, capsys):
    data = tmp_path / "pd.dat"
    data.write_text(pd_waveform([1020, 1021]))
    assert conv_post.main(["pd", "--data", str(data), "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert "cut_dones = 0" in out and "code1 = 1021" in out and "code_err_lsb = 1" in out
    data.write_text(pd_waveform([1020, 1018]))
    assert conv_post.main(["pd", "--data", str(data), "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert "err1 = -2" in out and "code_err_lsb = 2" in out


def test_pd_post_counts_a_done_of_the_cut_conversion(tmp_path, capsys):
    data = tmp_path / "pd.dat"
    data.write_text(pd_waveform([1020, 1020], cut_done=True, pd_spans=((4.9e-6, 5.2e-6),)))
    assert conv_post.main(["pd", "--data", str(data), "--vdd", "1.8"]) == 0
    assert "cut_dones = 1" in capsys.readouterr().out


def test_pd_post_refuses_a_run_it_cannot_read(tmp_path):
    data = tmp_path / "pd.dat"
    data.write_text(pd_waveform([1020, 1020], pd_spans=((2e-6, 3e-6), (3.5e-6, 5.2e-6))))
    assert conv_post.main(["pd", "--data", str(data), "--vdd", "1.8"]) == 1  # PD falls twice
    data.write_text(pd_waveform([1020, 1020], pd_spans=()))
    assert conv_post.main(["pd", "--data", str(data), "--vdd", "1.8"]) == 1  # PD never falls
    data.write_text(waveform([(1020, 1, adc.code_centre(1020))]))
    assert conv_post.main(["pd", "--data", str(data), "--vdd", "1.8"]) == 1  # no pd column
    data.write_text(pd_waveform([1020, 1020], pd_spans=((2e-6, 7e-6),)))
    assert conv_post.main(["pd", "--data", str(data), "--vdd", "1.8"]) == 1  # sampled before PD fell


def test_lowrate_post_scores_both_codes(tmp_path, capsys):
    rows = adc.read_cases(ROOT / "tests/cases/lowrate_inputs.csv", ["code", "vind_v", "vcmi_v"])
    assert [int(row["code"]) for row in rows] == [3, 1020]
    data = tmp_path / "lowrate.dat"
    data.write_text(waveform([(4, 0, adc.code_centre(3)), (1017, 1, adc.code_centre(1020))]))
    assert conv_post.main(["lowrate", "--data", str(data), "--vdd", "1.62"]) == 0
    out = capsys.readouterr().out
    assert "err1 = 1" in out and "err2 = -3" in out and "code_err_lsb = 3" in out
    data.write_text(waveform([(3, 0, adc.code_centre(3))]))
    assert conv_post.main(["lowrate", "--data", str(data), "--vdd", "1.62"]) == 1  # a conversion short
