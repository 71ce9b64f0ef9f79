"""Stock OpenROAD flow on the sequencer, and its violations and slack from the flow's own reports."""

import argparse
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN_SCRIPT = ROOT / "flow" / "run.sh"
SOURCES = (ROOT / "rtl" / "dapsel_sequencer.sv", *(ROOT / "flow" / name for name in ("config.mk", "constraint.sdc", "derate.tcl")),
           RUN_SCRIPT)
CORNERS = ("slow", "fast")
DESIGN_PATH = Path("sky130hd") / "dapsel_sequencer" / "base"

# The flow takes about two minutes on two threads, so this only catches a hung tool.
TIMEOUT_S = 3600

SECTION_RULE = re.compile(r"^=+$")
CORNER_LINE = re.compile(r"^Corner: (\S+)$")
SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)$")
STARTPOINT_LINE = re.compile(r"^Startpoint: (\S+)")
DRC_LINE = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$")
ANTENNA_LINE = re.compile(r"^\[INFO ANT-0002\] Found (\S+) net violations\.$")
NUMBER = re.compile(r"-?\d+(\.\d+)?")
COUNT = re.compile(r"\d+")


@dataclass(frozen=True)
class TimingPath:
    corner: str
    startpoint: str
    slack_ns: float


@dataclass(frozen=True)
class Figures:
    drc_violations: int
    antenna_violations: int
    setup: TimingPath
    hold: TimingPath

    @property
    def violations(self) -> int:
        return self.drc_violations + self.antenna_violations


def report_paths(work: Path) -> tuple[Path, Path]:
    return (work / "reports" / DESIGN_PATH / "6_finish.rpt", work / "logs" / DESIGN_PATH / "5_2_route.log")


def sections(text: str) -> dict[str, list[str]]:
    """The finish report's sections by title: a rule of '=' signs, the title, then a dashed rule."""
    lines = text.splitlines()
    found: dict[str, list[str]] = {}
    starts = [index for index, line in enumerate(lines) if SECTION_RULE.match(line)]
    for number, start in enumerate(starts):
        if start + 1 >= len(lines):
            continue
        end = starts[number + 1] if number + 1 < len(starts) else len(lines)
        title = lines[start + 1].strip()
        if title in found:
            raise ValueError(f"section '{title}' appears twice")
        found[title] = lines[start + 2 : end]
    return found


def worst_path(lines: list[str], what: str) -> TimingPath:
    """The lowest slack among the paths of one report_checks section, over both corners."""
    paths = []
    corner = startpoint = None
    for line in lines:
        if match := STARTPOINT_LINE.match(line):
            startpoint, corner = match.group(1), None
        elif match := CORNER_LINE.match(line.strip()):
            corner = match.group(1)
        elif "slack (" in line:
            match = SLACK_LINE.match(line)
            if not match or not NUMBER.fullmatch(match.group(1)):
                raise ValueError(f"{what}: unreadable slack line: {line.strip()}")
            if corner not in CORNERS or startpoint is None:
                raise ValueError(f"{what}: a path without its start point or a known corner")
            slack = float(match.group(1))
            if (slack < 0) != (match.group(2) == "VIOLATED"):
                raise ValueError(f"{what}: slack {slack} is marked {match.group(2)}")
            paths.append(TimingPath(corner, startpoint, slack))
            corner = startpoint = None
    if not paths:
        raise ValueError(f"{what}: no path")
    return min(paths, key=lambda path: path.slack_ns)


def read_timing(text: str) -> tuple[TimingPath, TimingPath]:
    for corner in CORNERS:
        if not re.search(rf"^Corner: {corner}$", text, re.M):
            raise ValueError(f"the finish report has no {corner} corner")
    found = sections(text)
    titles = {"setup": "finish report_checks -path_delay max", "hold": "finish report_checks -path_delay min"}
    for title in titles.values():
        if title not in found:
            raise ValueError(f"the finish report has no section '{title}'")
    return (worst_path(found[titles["setup"]], "setup"), worst_path(found[titles["hold"]], "hold"))


def last_count(text: str, pattern: re.Pattern, what: str) -> int:
    values = [match.group(1) for line in text.splitlines() if (match := pattern.match(line.strip()))]
    if not values:
        raise ValueError(f"the route log has no {what} count")
    if not COUNT.fullmatch(values[-1]):
        raise ValueError(f"the {what} count is {values[-1]!r}")
    return int(values[-1])


def read_route(text: str) -> tuple[int, int]:
    """Routing DRC after the detailed router's last iteration, and antenna nets after the last repair."""
    return last_count(text, DRC_LINE, "routing DRC"), last_count(text, ANTENNA_LINE, "antenna")


def read_figures(work: Path, not_before: float) -> Figures:
    finish, route = report_paths(work)
    for report in (finish, route):
        if not report.is_file():
            raise FileNotFoundError(f"{report} is missing")
        if report.stat().st_mtime < not_before:
            raise ValueError(f"{report} is older than this run or its sources")
    drc, antenna = read_route(route.read_text())
    setup, hold = read_timing(finish.read_text())
    return Figures(drc, antenna, setup, hold)


def newest_source() -> float:
    return max(source.stat().st_mtime for source in SOURCES)


def run_flow(work: Path) -> float:
    started = time.time()
    environment = {**os.environ, "FLOW_WORK": str(work), "NUM_CORES": os.environ.get("NUM_CORES", "2")}
    result = subprocess.run(["bash", str(RUN_SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=TIMEOUT_S)
    if result.returncode != 0:
        raise RuntimeError(f"the flow failed: {result.stderr.strip()[-2000:]}")
    return started


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="flow folder (default $SIGNOFF_DIR/flow)")
    parser.add_argument("--reuse", action="store_true",
                        help="read the reports already in --work when they are newer than every source")
    arguments = parser.parse_args(argv)

    work = arguments.work
    if work is None and os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    if work is None:
        print("give --work or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    work = work.resolve()

    try:
        not_before = newest_source() if arguments.reuse else run_flow(work)
        figures = read_figures(work, not_before)
    except (OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, path in (("setup", figures.setup), ("hold", figures.hold)):
        print(f"Worst {name} path from {path.startpoint} at the {path.corner} corner.")
    print(f"violations = {figures.violations}")
    print(f"drc_violations = {figures.drc_violations}")
    print(f"antenna_violations = {figures.antenna_violations}")
    print(f"setup_slack_ns = {figures.setup.slack_ns:.2f}")
    print(f"hold_slack_ns = {figures.hold.slack_ns:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
