"""Tests of scripts/datasheet_table.py."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_table as dt  # noqa: E402


def values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def all_rows(extra=()):
    lines = [f"{row},tt,1.0,u,schematic" for _, row, _ in dt.PARAMS]
    return lines + list(extra)


def test_min_typ_max_over_corners_in_either_order(tmp_path):
    base = [ln for ln in all_rows() if not ln.startswith("decision_time,")] + ["decision_time,tt,64.0,ns,s"]
    for order in (["decision_time,ss,73.0,ns,s", "decision_time,ff,56.0,ns,s"],
                  ["decision_time,ff,56.0,ns,s", "decision_time,ss,73.0,ns,s"]):
        rows = dt.read_values(values(tmp_path, base + order))
        line = [ln for ln in dt.table(rows, "run").splitlines() if "`decision_time`" in ln][0]
        assert line.split("|")[2:5] == [" 56.0 ", " 64.0 ", " 73.0 "]


def test_typ_of_samples_is_their_mean_at_tt(tmp_path):
    lines = [ln for ln in all_rows() if not ln.startswith("dnl,")]
    lines += ["dnl,tt sample 1,0.02,LSB,s", "dnl,tt sample 2,0.04,LSB,s", "dnl,ss sample 1,0.5,LSB,s"]
    text = dt.table(dt.read_values(values(tmp_path, lines)), "run")
    line = [ln for ln in text.splitlines() if "`dnl`" in ln][0]
    assert line.split("|")[2:5] == [" 0.02 ", " 0.03 ", " 0.5 "]


def test_missing_row_or_garbled_value_fails(tmp_path):
    lines = [ln for ln in all_rows() if not ln.startswith("sndr,")]
    with pytest.raises(dt.TableError):
        dt.table(dt.read_values(values(tmp_path, lines)), "run")
    with pytest.raises(dt.TableError):
        dt.read_values(values(tmp_path, ["dnl,tt,abc,LSB,s"]))
    with pytest.raises(dt.TableError):
        dt.read_values(tmp_path / "none.csv")


def test_into_replaces_only_between_the_markers(tmp_path):
    doc = tmp_path / "ds.md"
    doc.write_text(f"# head\n{dt.BEGIN}\nOLDTEXT\n{dt.END}\ntail\n")
    assert dt.main([str(values(tmp_path, all_rows())), "--run", "r1", "--into", str(doc)]) == 0
    text = doc.read_text()
    assert text.startswith("# head\n") and text.endswith(f"{dt.END}\ntail\n") and "OLDTEXT" not in text
    assert "Run: r1." in text
    doc.write_text("# no markers\n")
    assert dt.main([str(values(tmp_path, all_rows())), "--run", "r1", "--into", str(doc)]) == 1


def test_typ_of_a_row_with_only_common_mode_points_is_the_nominal_one(tmp_path):
    lines = [ln for ln in all_rows() if not ln.startswith("cta_gain_at_trip,")]
    lines += ["cta_gain_at_trip,tt vcmi=0.5,14.0,V/V,s", "cta_gain_at_trip,tt vcmi=0.6,15.0,V/V,s",
              "cta_gain_at_trip,ss vcmi=0.7,16.0,V/V,s"]
    line = [ln for ln in dt.table(dt.read_values(values(tmp_path, lines)), "run").splitlines()
            if "`cta_gain_at_trip`" in ln][0]
    assert line.split("|")[2:5] == [" 14.0 ", " 15.0 ", " 16.0 "]


def test_typ_of_a_row_run_at_code_points_is_the_larger_in_either_order(tmp_path):
    base = [ln for ln in all_rows() if not ln.startswith("droop_low_rate_corners,")]
    for order in (["droop_low_rate_corners,tt code=3,0.0067,LSB,s", "droop_low_rate_corners,tt code=1020,0.0056,LSB,s"],
                  ["droop_low_rate_corners,tt code=1020,0.0056,LSB,s", "droop_low_rate_corners,tt code=3,0.0067,LSB,s"]):
        lines = base + order + ["droop_low_rate_corners,ss code=3,0.0062,LSB,s",
                                "droop_low_rate_corners,ff code=1020,0.0191,LSB,s"]
        line = [ln for ln in dt.table(dt.read_values(values(tmp_path, lines)), "run").splitlines()
                if "`droop_low_rate_corners`" in ln][0]
        assert line.split("|")[2:5] == [" 0.0056 ", " 0.0067 ", " 0.0191 "]
