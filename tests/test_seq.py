# ---------------------------------------------------------------------------
# test_seq.py  tests of the sequencer bench script
# ---------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURES = ("failures", "reset_unknowns", "max_integration_ms", "row_time_us")


def run_bench(root, out, path=None):
    env = dict(os.environ, SIGNOFF_DIR=str(out))
    if path is not None:
        env["PATH"] = path
    return subprocess.run([shutil.which("bash") or "/bin/bash", "rtl/run_bench.sh"], cwd=root, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = ([0-9.]+)", line)
        assert match, f"unparsed line: {line!r}"
        found[match.group(1)] = float(match.group(2))
    return found


def project_copy(tmp_path):
    """rtl/ alone, which is all the script reads"""
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    return tmp_path


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    result = run_bench(ROOT, tmp_path_factory.mktemp("seq"))
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


# figures of the design as written

def test_bench_prints_its_four_figures(bench):
    assert tuple(bench) == FIGURES


def test_bench_finds_no_failures(bench):
    assert bench["failures"] == 0


def test_reset_leaves_no_unknown_output(bench):
    assert bench["reset_unknowns"] == 0


def test_longest_integration_reaches_10_ms(bench):
    assert bench["max_integration_ms"] >= 10


def test_row_time_is_4_us(bench):
    assert bench["row_time_us"] == pytest.approx(4.0, abs=1e-6)


# checks that cannot run

def test_garbled_design_fails(tmp_path):
    root = project_copy(tmp_path)
    design = root / "rtl" / "rotpix_seq.sv"
    text = design.read_text()
    assert "assign run = release_sync[1];" in text
    design.write_text(text.replace("assign run = release_sync[1];", "assign run = release_sync[1]"))
    result = run_bench(root, tmp_path / "out")
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_missing_tool_fails(tmp_path):
    root = project_copy(tmp_path)
    result = run_bench(root, tmp_path / "out", path=str(tmp_path / "empty"))
    assert result.returncode != 0
    assert "not found" in result.stderr


def test_bench_stopped_by_its_clock_limit_fails(tmp_path):
    root = project_copy(tmp_path)
    bench_file = root / "rtl" / "tb" / "seq_tb.sv"
    text = bench_file.read_text()
    limit = re.search(r"CLOCK_LIMIT\s*=\s*[0-9_]+;", text)
    assert limit
    bench_file.write_text(text.replace(limit.group(0), "CLOCK_LIMIT = 1_000;"))
    result = run_bench(root, tmp_path / "out")
    assert result.returncode != 0
    assert "did not finish" in result.stderr
