"""Tests of scripts/records.py: the model's records and the circuit fault's check."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import records  # noqa: E402


def run_folder(tmp_path, bench, logs):
    for name, text in logs.items():
        folder = tmp_path / "spec" / bench / name
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "command.log").write_text(text)
    return tmp_path


def test_check_passes_within_and_fails_above_the_bound(tmp_path, capsys):
    good = run_folder(tmp_path / "a", "linearity", {"tt": "dnl_lsb = 0.0342\ninl_lsb = 0.03\n"})
    assert records.main(["check", str(good)]) == 0
    bad = run_folder(tmp_path / "b", "linearity", {"tt": "dnl_lsb = 1.0000\n"})
    assert records.main(["check", str(bad)]) == 1
    assert "peak DNL 1.0000" in capsys.readouterr().out


def test_check_fails_on_a_missing_or_garbled_run(tmp_path):
    assert records.main(["check", str(tmp_path / "none")]) == 2
    garbled = run_folder(tmp_path / "g", "linearity", {"tt": "dnl_lsb = \nerror: ngspice exited 1\n"})
    assert records.main(["check", str(garbled)]) == 2
    nolog = run_folder(tmp_path / "n", "linearity", {"tt": None})
    assert records.main(["check", str(nolog)]) == 2
    two = run_folder(tmp_path / "t", "linearity", {"tt_sample_1": "dnl_lsb = 0.1\n", "tt_sample_2": "dnl_lsb = 0.1\n"})
    assert records.main(["check", str(two)]) == 2


def test_write_lists_failed_and_unmet_runs_and_the_worst(tmp_path):
    logs = {
        "tt_sample_1": "sndr_db = 60.5\nnoise_uv = 120\n",
        "tt_sample_2": "sndr_db = 57.5\nnoise_uv = 120\n",
        "tt_sample_10": "error: ngspice on noise.sp exited 1\n",
    }
    folder = run_folder(tmp_path, "sndr_record", logs)
    out = tmp_path / "rec.md"
    assert records.main(["write", str(folder), "--bench", "sndr_record", "--corner", "tt",
                         "--command", "make sndr", "--out", str(out)]) == 0
    text = out.read_text()
    assert "3 runs: 1 met, 1 unmet, 1 failed" in text
    assert "least 57.5" in text
    rows = [line for line in text.splitlines() if line.startswith("| tt_sample")]
    assert [row.split("|")[2].strip() for row in rows] == ["1", "2", "10"]
    assert "failed: error: ngspice on noise.sp exited 1" in rows[2]


def test_worst_is_taken_in_both_orders(tmp_path):
    for order in ([0.3, 0.7], [0.7, 0.3]):
        logs = {f"tt_sample_{n}": f"dnl_lsb = {d}\ninl_lsb = 0.2\ndensity_dnl_lsb = 0.1\ndensity_inl_lsb = 0.1\n"
                f"density_min_hits = 50\nnoise_uv = 100\n" for n, d in enumerate(order, 1)}
        folder = run_folder(tmp_path / str(order[0]), "dnl_record", logs)
        _, worst, failed, unmet = records.table(records.runs(folder, "dnl_record"), "dnl_record")
        assert worst["dnl_lsb"] == 0.7 and failed == 0 and unmet == 0


def test_worst_run_in_both_orders_and_a_run_without_the_figure_fails(tmp_path, capsys):
    for n, order in enumerate(([0.1, 0.3], [0.3, 0.1])):
        logs = {f"tt_sample_{k}": f"dnl_lsb = {d}\n" for k, d in enumerate(order, 1)}
        folder = run_folder(tmp_path / str(n), "dnl_record", logs)
        assert records.main(["worst", str(folder), "--bench", "dnl_record", "--figure", "dnl_lsb"]) == 0
        assert capsys.readouterr().out.strip() == f"tt_sample_{order.index(0.3) + 1}"
    folder = run_folder(tmp_path / "bad", "dnl_record", {"tt_sample_1": "dnl_lsb = 0.1\n", "tt_sample_2": "error: x\n"})
    assert records.main(["worst", str(folder), "--bench", "dnl_record", "--figure", "dnl_lsb"]) == 2


def test_the_record_names_the_dac_view_of_its_runs(tmp_path):
    logs = {"tt_sample_1": "sndr_db = 60.5\nnoise_uv = 120\n", "tt_sample_2": "sndr_db = 60.6\nnoise_uv = 120\n"}
    decks = {"extracted": "* cta_cmp, extracted by Magic\n* cdac, extracted by the project\n.subckt cdac XP XN\n",
             "schematic": "* cta_cmp, extracted by Magic\n* ---- cdac.spice\n.subckt cdac XP XN\n"}
    for view, deck in decks.items():
        folder = run_folder(tmp_path / view, "sndr_record", logs)
        for name in logs:
            (folder / "spec" / "sndr_record" / name / records.CHARGE_DECK).write_text(deck)
        assert records.dac_view(folder, "sndr_record") == view
        out = tmp_path / f"{view}.md"
        assert records.main(["write", str(folder), "--bench", "sndr_record", "--corner", "tt",
                             "--command", "make sndr", "--out", str(out)]) == 0
        assert records.VIEW_WORDS[view] in " ".join(out.read_text().split())
    (folder / "spec" / "sndr_record" / "tt_sample_2" / records.CHARGE_DECK).write_text(decks["extracted"])
    assert records.dac_view(folder, "sndr_record") == "mixed"
    assert records.dac_view(run_folder(tmp_path / "none", "sndr_record", logs), "sndr_record") is None
