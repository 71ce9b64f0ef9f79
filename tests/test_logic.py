"""Icarus runners of the sequencer's bench and reset test."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dapsel import logic

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"


def patched_sequencer(folder: Path, patch: Path) -> Path:
    """A copy of the sequencer with one deliberate test bug applied."""
    (folder / "rtl").mkdir(parents=True)
    shutil.copy(logic.SEQUENCER, folder / "rtl")
    subprocess.run(["patch", "-s", "-p1", "-d", str(folder), "-i", str(patch)], check=True)
    return folder / "rtl" / logic.SEQUENCER.name


def run_main(*arguments: str, env: dict | None = None) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "dapsel.logic", *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figure(stdout: str, name: str) -> int:
    return logic.read_figure(stdout, name)


# figure parser

def test_read_figure():
    assert logic.read_figure("typical: done 1\nfailures = 12\n", "failures") == 12


@pytest.mark.parametrize(
    "text",
    ["", "failures 3\n", "failures = 3\nfailures = 3\n", "failures = 3x\n", "failures = -1\n", "failures = 2.0\n",
     "failures =\n", "unknown_outputs = 0\n"],
    ids=["empty", "no_sign", "twice", "garbled", "negative", "not_a_count", "no_value", "other_name"],
)
def test_read_figure_rejects(text):
    with pytest.raises(ValueError):
        logic.read_figure(text, "failures")


# the calibrate figure rule on the capped case

CAPPED = "capped: done 1, all_won 0, rounds 64, codes 6 7 9 8 9 16 8 9"


def test_capped_case_gives_65():
    assert logic.capped_figure_failures(["typical: done 1, all_won 1, rounds 20, codes 1 2 3 4 5 6 7 8", CAPPED]) == []


@pytest.mark.parametrize(
    "line, reason",
    [("capped: done 1, all_won 1, rounds 64, codes 6 7 9 8 9 16 8 9", "is 64 rounds"),
     ("capped: done 0, all_won 0, rounds 64, codes 6 7 9 8 9 16 8 9", "did not finish"),
     ("capped: done 1, all_won 0, rounds 63, codes 6 7 9 8 9 16 8 9", "after 63 rounds")],
    ids=["all_won_high", "not_done", "short_of_cap"],
)
def test_capped_case_other_figures_fail(line, reason):
    failures = logic.capped_figure_failures([line])
    assert len(failures) == 1 and failures[0].startswith("FAIL capped") and reason in failures[0]


@pytest.mark.parametrize(
    "lines",
    [[], ["capped: done 1, all_won 0, rounds 64, codes 6 7 9"], [CAPPED, CAPPED]],
    ids=["missing", "garbled", "twice"],
)
def test_capped_case_unreadable_fails(lines):
    with pytest.raises(ValueError):
        logic.capped_figure_failures(lines)


# the benches on the design and on copies with a deliberate bug

def test_seqbench_passes_on_the_design(tmp_path):
    failures, lines = logic.simulate("seqbench", tmp_path)
    assert failures == 0, "\n".join(lines)
    summaries = {line.split(":")[0]: line for line in lines}
    assert summaries["equal"].endswith("rounds 8, codes 15 15 15 15 15 15 15 15")
    assert summaries["saturation"].endswith("rounds 64, codes 16 16 0 16 16 16 16 16")
    assert "all_won 0, rounds 64" in summaries["capped"]


def test_seqbench_counts_every_failed_check(tmp_path):
    rtl = patched_sequencer(tmp_path / "copy", FAULTS / "code_wraps_at_zero.patch")
    result = run_main("seqbench", "--work", str(tmp_path / "run"), "--rtl", str(rtl))
    assert result.returncode == 0, result.stderr
    failed = [line for line in result.stdout.splitlines() if line.startswith("FAIL ")]
    assert figure(result.stdout, "failures") == len(failed) > 0
    assert any(line.startswith("FAIL saturation") for line in failed)


def test_reset_passes_on_the_design(tmp_path):
    assert logic.simulate("reset", tmp_path) == (0, [])


@pytest.mark.parametrize(
    "patch, count, first",
    [("reset_rounds_kept.patch", 7, "rounds[6]"), ("reset_codes_synchronous.patch", 40, "trim[39]")],
    ids=["rounds_kept", "codes_synchronous"],
)
def test_reset_counts_unknown_outputs(tmp_path, patch, count, first):
    rtl = patched_sequencer(tmp_path / "copy", CASES / patch)
    unknown, lines = logic.simulate("reset", tmp_path / "run", sequencer=rtl)
    assert unknown == count
    assert len(lines) == count and lines[0] == f"unknown after reset: {first}"


# runs that can't give a figure

def test_missing_sequencer_fails(tmp_path):
    result = run_main("reset", "--work", str(tmp_path), "--rtl", str(tmp_path / "none.sv"))
    assert result.returncode != 0
    assert "unknown_outputs =" not in result.stdout


def test_sequencer_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "dapsel_sequencer.sv"
    broken.write_text(logic.SEQUENCER.read_text().replace("endmodule", ""))
    result = run_main("seqbench", "--work", str(tmp_path / "run"), "--rtl", str(broken))
    assert result.returncode != 0
    assert "failures =" not in result.stdout


@pytest.mark.parametrize("content", [None, "", "offset_row0_mv x\n", "fall_ns 3.8\n"],
                         ids=["missing", "empty", "garbled", "short"])
def test_bad_model_parameters_fail(tmp_path, content):
    parameters = tmp_path / "model.txt"
    if content is not None:
        parameters.write_text(content)
    result = run_main("seqbench", "--work", str(tmp_path / "run"), "--model", str(parameters))
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_no_work_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run_main("reset", env=env)
    assert result.returncode != 0


def test_bench_that_prints_no_figure_fails(tmp_path, monkeypatch):
    silent = tmp_path / "silent.sv"
    silent.write_text("module silent; initial $finish; endmodule\n")
    monkeypatch.setitem(logic.BENCHES, "reset", logic.Bench(silent, "unknown_outputs", False))
    with pytest.raises(ValueError):
        logic.simulate("reset", tmp_path / "run")
