# ==============================================================================
# test_decimator_bench.py   The Icarus runner of the sinc3 decimator bench
# ==============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TB = "logic/tb_ganvar_sinc3.sv"
FIGURE = re.compile(r"failures = (\d+)")


@pytest.fixture
def project(tmp_path):
    """A copy of the files that the bench reads, to break at will."""
    copy = tmp_path / "project"
    for folder in ("logic", "model"):
        shutil.copytree(ROOT / folder, copy / folder)
    return copy


def run_bench(project, out=None, env=None, timeout=120):
    env = dict(os.environ if env is None else env)
    env.pop("SIGNOFF_DIR", None)
    if out is not None:
        env["SIGNOFF_DIR"] = str(out)
    return subprocess.run(["bash", str(project / "logic/run_bench.sh")], cwd=project,
                          env=env, capture_output=True, text=True, timeout=timeout)


def figure(result):
    assert result.returncode == 0, result.stderr
    match = FIGURE.fullmatch(result.stdout.strip())
    assert match, f"stdout is not one figure line: {result.stdout!r}"
    return int(match.group(1))


def assert_no_figure(result, says):
    assert result.returncode != 0
    assert "failures" not in result.stdout
    assert says in result.stderr


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new))


# ------------------------------------------------------------------------------
# Clean and faulty RTL
# ------------------------------------------------------------------------------

def test_clean_rtl_has_no_failures(project, tmp_path):
    out = tmp_path / "run"
    assert figure(run_bench(project, out)) == 0
    assert {"iverilog.log", "vvp.log", "tb_ganvar_sinc3.vvp"} <= {p.name for p in out.iterdir()}
    assert not (project / "build").exists(), "files were written outside SIGNOFF_DIR"


def test_without_signoff_dir_it_writes_to_build(project):
    assert figure(run_bench(project)) == 0
    assert (project / "build/decimator/vvp.log").is_file()


def test_planted_fault_is_caught(project):
    patch = (ROOT / "tests/faults/sinc3_saturation_wrap.patch").read_text()
    subprocess.run(["patch", "-p1"], input=patch, cwd=project, check=True,
                   capture_output=True, text=True)
    assert figure(run_bench(project, project.parent / "run")) > 0


def test_first_cut_valid_is_caught(project):
    edit(project / "logic/ganvar_sinc3.sv", "localparam int FILL     = 4;", "localparam int FILL     = 3;")
    assert figure(run_bench(project, project.parent / "run")) > 0


# ------------------------------------------------------------------------------
# Runs that must give no figure
# ------------------------------------------------------------------------------

def test_broken_testbench_gives_no_figure(project):
    edit(project / TB, "module tb_ganvar_sinc3;", "module tb_ganvar_sinc3;\n    this is not verilog;")
    assert_no_figure(run_bench(project, project.parent / "run"), "compilation failed")


def test_bench_that_stops_early_gives_no_figure(project):
    edit(project / TB, "        // The bench must have judged what it set out to\n",
         "        $finish;\n")
    assert_no_figure(run_bench(project, project.parent / "run"), "did not reach its end")


def test_watchdog_gives_no_figure(project):
    edit(project / TB, "LAST_PERIOD = 40000;", "LAST_PERIOD = 1000;")
    assert_no_figure(run_bench(project, project.parent / "run"), "vvp exited with status")


def test_two_failure_lines_give_no_figure(project):
    edit(project / TB, '        $display("failures = %0d", failures);\n',
         '        $display("failures = %0d", failures);\n' * 2)
    assert_no_figure(run_bench(project, project.parent / "run"), "not one")


@pytest.mark.parametrize("missing", ["iverilog", "vvp"])
def test_missing_tool_gives_no_figure(project, tmp_path, missing):
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in ("bash", "dirname", "mkdir", "rm", "cat", "timeout", "grep", "head", "tail",
                 "iverilog", "vvp"):
        if tool != missing:
            (tools / tool).symlink_to(shutil.which(tool))
    env = dict(os.environ, PATH=str(tools))
    result = subprocess.run([str(tools / "bash"), str(project / "logic/run_bench.sh")],
                            cwd=project, env=env, capture_output=True, text=True, timeout=60)
    assert_no_figure(result, f"{missing} is not installed")
