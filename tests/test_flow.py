"""Violations and slack from the flow's reports."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from dapsel import flow

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"


def case_text(name: str) -> str:
    return (CASES / name).read_text()


def path_blocks(text: str, title: str) -> tuple[str, list[str], str]:
    """The lines of one section split into its paths, for reordering."""
    head, rest = text.split(title + "\n", 1)
    body, tail = re.split(r"(?=\n=+\n)", rest, maxsplit=1)
    blocks = re.split(r"(?=^Startpoint: )", body, flags=re.M)
    return head + title + "\n" + blocks[0], blocks[1:], tail


def swap_paths(text: str, title: str) -> str:
    head, blocks, tail = path_blocks(text, title)
    return head + "".join(reversed(blocks)) + tail


def write_work(folder: Path, finish: str, route: str) -> Path:
    finish_path, route_path = flow.report_paths(folder)
    finish_path.parent.mkdir(parents=True)
    route_path.parent.mkdir(parents=True)
    finish_path.write_text(finish)
    route_path.write_text(route)
    return folder


# known answers

def test_case_timing():
    setup, hold = flow.read_timing(case_text("flow_finish.rpt"))
    assert (setup.corner, setup.startpoint, setup.slack_ns) == ("slow", "win[2]", 12.5)
    assert (hold.corner, hold.startpoint, hold.slack_ns) == ("fast", "start_sampled$_DFF_PN0_", -0.25)


def test_case_route_takes_the_last_counts():
    assert flow.read_route(case_text("flow_route.log")) == (3, 1)


def test_flow_fixture():
    setup, hold = flow.read_timing((FIXTURES / "flow_6_finish.rpt").read_text())
    assert (setup.corner, setup.slack_ns) == ("slow", 97.32)
    assert (hold.corner, hold.slack_ns) == ("fast", 0.15)
    assert flow.read_route((FIXTURES / "flow_5_2_route.log").read_text()) == (0, 0)


@pytest.mark.parametrize("title", ["finish report_checks -path_delay max", "finish report_checks -path_delay min"])
def test_worst_in_either_order(title):
    swapped = swap_paths(case_text("flow_finish.rpt"), title)
    assert swapped != case_text("flow_finish.rpt")
    assert flow.read_timing(swapped) == flow.read_timing(case_text("flow_finish.rpt"))


def test_worst_at_either_corner():
    text = case_text("flow_finish.rpt").replace("Corner: slow", "Corner: other")
    text = text.replace("Corner: fast", "Corner: slow").replace("Corner: other", "Corner: fast")
    setup, hold = flow.read_timing(text)
    assert (setup.corner, setup.slack_ns, hold.corner, hold.slack_ns) == ("fast", 12.5, "slow", -0.25)


def test_main_prints_figures(tmp_path):
    work = write_work(tmp_path / "flow", case_text("flow_finish.rpt"), case_text("flow_route.log"))
    result = subprocess.run([sys.executable, "-m", "dapsel.flow", "--work", str(work), "--reuse"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert figures == {"violations": "4", "drc_violations": "3", "antenna_violations": "1",
                       "setup_slack_ns": "12.50", "hold_slack_ns": "-0.25"}


# missing, stale and garbled reports

def test_missing_report(tmp_path):
    work = write_work(tmp_path / "flow", case_text("flow_finish.rpt"), case_text("flow_route.log"))
    flow.report_paths(work)[1].unlink()
    with pytest.raises(FileNotFoundError):
        flow.read_figures(work, 0)


def test_stale_report_fails(tmp_path):
    work = write_work(tmp_path / "flow", case_text("flow_finish.rpt"), case_text("flow_route.log"))
    finish = flow.report_paths(work)[0]
    os.utime(finish, (flow.newest_source() - 10, flow.newest_source() - 10))
    with pytest.raises(ValueError, match="older"):
        flow.read_figures(work, flow.newest_source())
    result = subprocess.run([sys.executable, "-m", "dapsel.flow", "--work", str(work), "--reuse"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "slack_ns =" not in result.stdout


GARBLED_TIMING = {
    "no_max_section": lambda text: text.replace("finish report_checks -path_delay max\n", "finish report_checks\n"),
    "no_min_section": lambda text: text.replace("finish report_checks -path_delay min\n", "finish something\n"),
    "slack_not_a_number": lambda text: text.replace("12.50   slack (MET)", "12.5x   slack (MET)"),
    "violated_but_positive": lambda text: text.replace("-0.25   slack (VIOLATED)", " 0.25   slack (VIOLATED)"),
    "met_but_negative": lambda text: text.replace("12.50   slack (MET)", "-12.50   slack (MET)"),
    "unknown_corner": lambda text: text.replace("Corner: fast\n\n", "Corner: typical\n\n", 1),
    "no_fast_corner": lambda text: text.replace("Corner: fast", "Corner: slow"),
    "section_twice": lambda text: text + text[text.index("\n=====") :],
    "empty": lambda text: "",
}


@pytest.mark.parametrize("garble", GARBLED_TIMING.values(), ids=GARBLED_TIMING.keys())
def test_garbled_timing_fails(garble):
    text = garble(case_text("flow_finish.rpt"))
    assert text != case_text("flow_finish.rpt")
    with pytest.raises(ValueError):
        flow.read_timing(text)


def test_section_without_paths_fails():
    head, blocks, tail = path_blocks(case_text("flow_finish.rpt"), "finish report_checks -path_delay min")
    with pytest.raises(ValueError, match="no path"):
        flow.read_timing(head + tail)


GARBLED_ROUTE = {
    "no_drc_count": lambda text: text.replace("DRT-0199", "DRT-0000"),
    "no_antenna_count": lambda text: text.replace("ANT-0002", "ANT-0000"),
    "drc_count_garbled": lambda text: text.replace("violations = 3.", "violations = three."),
    "antenna_count_garbled": lambda text: text.replace("Found 1 net", "Found -1 net"),
    "empty": lambda text: "",
}


@pytest.mark.parametrize("garble", GARBLED_ROUTE.values(), ids=GARBLED_ROUTE.keys())
def test_garbled_route_fails(garble):
    text = garble(case_text("flow_route.log"))
    assert text != case_text("flow_route.log")
    with pytest.raises(ValueError):
        flow.read_route(text)


def test_main_without_a_folder():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "dapsel.flow", "--reuse"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
