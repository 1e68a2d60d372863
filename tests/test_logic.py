"""scripts/logic_bench.sh: it passes the bench's two figures through, and fails whenever Icarus fails or
a figure is missing, garbled or doubled (stand-ins for iverilog and vvp play each case)."""

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "logic_bench.sh"


def tool(folder, name, body):
    path = folder / name
    path.write_text("#!/bin/bash\n" + body)
    path.chmod(0o755)


def run(tmp_path, vvp_output, vvp_status=0, iverilog_status=0, run_dir=True):
    """Run the script from a scratch root with stand-in tools; vvp prints VVP_OUTPUT and exits with VVP_STATUS."""
    tools = tmp_path / "bin"
    tools.mkdir()
    tool(tools, "iverilog", f'[ "$1" = -g2012 ] && [ "$2" = -o ] || exit 9\n'
                            f'[ {iverilog_status} -eq 0 ] || {{ echo "syntax error" >&2; exit {iverilog_status}; }}\n'
                            'touch "$3"\n')
    (tmp_path / "output.txt").write_text(vvp_output)
    # vvp must run in the run folder, on the image that iverilog wrote there.
    tool(tools, "vvp", f'[ "$1" = -n ] && [ -f "$2" ] && [ "$PWD" = "{tmp_path / "run"}" ] || exit 8\n'
                       f'cat {tmp_path / "output.txt"}\nexit {vvp_status}\n')
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    environment["PATH"] = f"{tools}:{environment['PATH']}"
    if run_dir:
        (tmp_path / "run").mkdir()
        environment["SIGNOFF_DIR"] = str(tmp_path / "run")
    return subprocess.run(["bash", str(SCRIPT)], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_figures_passed_through(tmp_path):
    result = run(tmp_path, "FAIL 10.0 ns, a case: DOUT 3, expected 4\nfailures = 2\nunknown_outputs = 1\n")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "failures = 2" in lines and "unknown_outputs = 1" in lines
    assert (tmp_path / "run" / "tb_schavo.log").read_text().endswith("unknown_outputs = 1\n")


def test_zero_figures_pass(tmp_path):
    result = run(tmp_path, "failures = 0\nunknown_outputs = 0\n")
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("output", [
    "",
    "failures = 0\n",
    "unknown_outputs = 0\n",
    "failures = two\nunknown_outputs = 0\n",
    "failures = 0\nunknown_outputs = 0.5\n",
    "failures = \nunknown_outputs = 0\n",
    "failures = 0\nfailures = 0\nunknown_outputs = 0\n",
])
def test_missing_garbled_or_doubled_figure_fails(tmp_path, output):
    result = run(tmp_path, output)
    assert result.returncode != 0
    assert "error: the bench printed no single line" in result.stderr


def test_vvp_failure_fails(tmp_path):
    result = run(tmp_path, "failures = 0\nunknown_outputs = 0\n", vvp_status=1)
    assert result.returncode != 0
    assert "vvp exited with status 1" in result.stderr


def test_build_failure_fails_before_running(tmp_path):
    result = run(tmp_path, "failures = 0\nunknown_outputs = 0\n", iverilog_status=1)
    assert result.returncode != 0
    assert "failures = 0" not in result.stdout


def test_no_run_folder_fails(tmp_path):
    result = run(tmp_path, "failures = 0\nunknown_outputs = 0\n", run_dir=False)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
