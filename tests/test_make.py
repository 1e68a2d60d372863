"""The Makefile's argument checks: a bad argument stops with a clear message, before anything is
written (each case runs make in a copy of the Makefile and the scripts, so the tree is untouched)."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

CASES = [
    (["conv", "CORNER=nokit"], "CORNER=nokit is not a corner"),
    (["conv", "CORNER=ss", "VDD=2.5"], "VDD=2.5 is not a supply"),
    (["conv", "CORNER=ss", "VDD=abc"], "VDD=abc is not a supply"),
    (["conv", "CORNER=ff", "TEMP=150"], "TEMP=150 is not a temperature"),
    (["conv", "CORNER=tt", "VCMI=0.9"], "VCMI=0.9 is not an input common mode"),
    (["mc", "BLOCK=cdac"], "BLOCK=cdac has no mismatch bench"),
    (["mc", "SEEDS=many"], "SEEDS=many is not a count"),
    (["testmode", "CODE=0x400", "VIN=+2LSB"], "outside 0..0x3FF"),
    (["testmode", "CODE=0x200", "VIN=two"], "is not an offset in LSB"),
    (["testmode", "CODE=0x200"], "give CODE="),
    (["crossings", "JOBS=x"], "JOBS=x is not a count of runs"),
    (["crossings", "RUNS=decision-tt"], "not a planned run: decision-tt"),
    (["crossings", "BENCHES=power"], "not a planned bench: power"),
    (["crossings", "CROSSINGS=tt"], "not a planned corner: tt"),
    (["model", "CORNER=nokit"], "CORNER=nokit is not a corner"),
    (["dnl", "REC_SEEDS=many"], "REC_SEEDS=many is not a count"),
    (["sndr", "CORNER=nokit"], "CORNER=nokit is not a corner"),
]


@pytest.fixture()
def tree(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    shutil.copytree(ROOT / "scripts", tmp_path / "scripts")
    shutil.copytree(ROOT / "crossings", tmp_path / "crossings")
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    return tmp_path


@pytest.mark.parametrize("args,message", CASES)
def test_bad_argument_stops_and_writes_nothing(tree, args, message):
    before = sorted(p.relative_to(tree) for p in tree.rglob("*") if "__pycache__" not in p.parts)
    # SIGNOFF and the tools must never be reached: point them at a command that fails loudly.
    result = subprocess.run(["make", "-s", *args, "SIGNOFF=false", "PYTHON=python3"], cwd=tree,
                            capture_output=True, text=True, timeout=60)
    after = sorted(p.relative_to(tree) for p in tree.rglob("*") if "__pycache__" not in p.parts)
    assert result.returncode != 0
    assert message in result.stderr
    assert after == before


def make(tree, *args):
    return subprocess.run(["make", "-s", *args, "SIGNOFF=false", "PYTHON=python3"], cwd=tree,
                          capture_output=True, text=True, timeout=60)


CORE_KEY = 'layout = "build/layout/cta_cmp.gds"'


def set_core_layout(tree, configs, layout):
    """Point the core's layout key of each configuration at LAYOUT, or drop the key (None)."""
    for config in configs:
        path = tree / config
        text = path.read_text()
        assert CORE_KEY in text
        if layout is None:
            text = text.replace('[[cell]]\nname = "cta_cmp"\n' + CORE_KEY + "\n", "")
        else:
            text = text.replace(CORE_KEY, f'layout = "{layout}"')
        path.write_text(text)


def test_crossings_out_of_step_with_the_signoff_stop_before_any_run(tree):
    set_core_layout(tree, ["crossings/crossings.toml"], None)
    result = make(tree, "crossings", "RUNS=decision-ss_hot", "COSIM=")
    assert result.returncode != 0
    assert "out of step" in result.stderr and "layout" in result.stderr
    assert not (tree / "build").exists()


def test_crossings_build_the_drawn_layouts_first(tree):
    # The Makefile's own rules draw the blocks (the core, the DAC, topsw, vcm); a Magic that fails stops
    # the crossings before any run.
    shutil.copytree(ROOT / "layout", tree / "layout")
    result = make(tree, "crossings", "RUNS=decision-ss_hot", "COSIM=", "MAGIC=false")
    assert result.returncode != 0
    assert "Magic could not draw" in result.stderr
    assert not (tree / "build" / "crossings").exists()


def test_crossings_with_a_layout_and_no_rule_to_build_it_stop(tree):
    set_core_layout(tree, ["signoff/schavo.toml", "crossings/crossings.toml"], "build/other/cta_cmp.gds")
    # the other drawn blocks stand built, so that the core's layout is the one that stops the run
    (tree / "build" / "layout").mkdir(parents=True)
    for cell in ("cdac", "topsw", "vcm", "clklim"):
        (tree / "build" / "layout" / f"{cell}.gds").write_text("stand-in")
    result = make(tree, "crossings", "RUNS=decision-ss_hot", "COSIM=")
    assert result.returncode != 0
    assert "build/other/cta_cmp.gds" in result.stderr
    assert not (tree / "build" / "crossings").exists()


# --- the drawn blocks: a Magic that fails leaves no layout, and no picture is made from none ----------
@pytest.fixture()
def layout_tree(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    shutil.copytree(ROOT / "scripts", tmp_path / "scripts")
    return tmp_path


@pytest.mark.parametrize("target", ["layout", "layout-png"])
def test_failing_magic_leaves_no_gds_and_no_png(layout_tree, target):
    # -k: make goes on to the second block after the first fails
    result = subprocess.run(["make", "-s", "-k", target, "MAGIC=false", "SIGNOFF=false"], cwd=layout_tree,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    for cell in ("cta_cmp", "cdac"):
        assert f"Magic could not draw {cell}" in result.stderr
        assert not (layout_tree / f"build/layout/{cell}.gds").exists()
        assert not (layout_tree / f"doc/{cell}_layout.png").exists()


def test_model_check_fails_when_the_run_is_missing(tree):
    # a run that missed a row still goes to the check, so a run that never ran must fail there
    shutil.copytree(ROOT / "layout", tree / "layout")
    shutil.copytree(ROOT / "circuits", tree / "circuits")
    (tree / "build" / "layout").mkdir(parents=True)
    for cell in ("cta_cmp", "cdac", "topsw", "vcm", "clklim"):
        (tree / "build" / "layout" / f"{cell}.gds").write_text("stand-in")
    (tree / "build" / "extracted").mkdir(parents=True)
    (tree / "build" / "extracted" / "cdac_merged.spice").write_text("stand-in")
    result = make(tree, "model-check")
    assert result.returncode != 0
    assert "no run of linearity" in result.stderr


def test_typ_runs_one_point(tree):
    # FR-2: the main job converts at tt and VCMI 0.6 V only, not the VCMI rows' points as well; a dry run
    # in a fresh tree also names the layouts and the logic that it simulates
    for folder in ("rtl", "layout", "circuits"):
        shutil.copytree(ROOT / folder, tree / folder)
    result = subprocess.run(["make", "-n", "typ", "SIGNOFF=signoff", "PYTHON=python3"], cwd=tree,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0
    runs = [line for line in result.stdout.splitlines() if line.startswith("signoff sim")]
    assert len(runs) == 1
    assert "conv --corner tt" in runs[0] and runs[0].count("--at") == 1 and "--at vcmi=0.6" in runs[0]
    assert "../../layout/cta_cmp.tcl" in result.stdout and "../../layout/cdac.tcl" in result.stdout
    assert "iverilog" in result.stdout
