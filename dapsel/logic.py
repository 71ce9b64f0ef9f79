"""Icarus runs of the sequencer: the self-checking bench around the model, and the reset test."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from dapsel import rounds as round_rule

ROOT = Path(__file__).resolve().parents[1]
SEQUENCER = ROOT / "rtl" / "dapsel_sequencer.sv"
MODEL = ROOT / "rtl" / "dapsel_model.sv"
MODEL_PARAMETERS = ROOT / "tests" / "cases" / "seqbench_model.txt"

# Both benches end by frame count in well under a second, so this only catches a hung simulator.
TIMEOUT_S = 300

FIGURE = re.compile(r"(\w+) = (\S*)")


@dataclass(frozen=True)
class Bench:
    source: Path
    figure: str
    uses_model: bool


BENCHES = {
    "seqbench": Bench(ROOT / "benches" / "seqbench.sv", "failures", True),
    "reset": Bench(ROOT / "benches" / "reset.sv", "unknown_outputs", False),
}


def read_figure(text: str, name: str) -> int:
    """The one count printed as 'name = N' in a simulator's output."""
    values = []
    for line in text.splitlines():
        match = FIGURE.fullmatch(line.strip())
        if match and match.group(1) == name:
            values.append(match.group(2))
    if len(values) != 1:
        raise ValueError(f"{name} printed {len(values)} times, not once")
    if not re.fullmatch(r"\d+", values[0]):
        raise ValueError(f"{name} is {values[0]!r}, not a count")
    return int(values[0])


def messages(text: str) -> list[str]:
    """What the bench printed besides figures and the simulator's own lines."""
    return [line for line in text.splitlines() if line.strip() and not FIGURE.fullmatch(line.strip())
            and "$finish called" not in line]


CASE_END = re.compile(r"(\w[\w ]*): done ([01]), all_won ([01]), rounds (\d+), codes ((?:\d+ ){7}\d+)")


def capped_figure_failures(lines: list[str]) -> list[str]:
    """The calibrate figure rule on the capped case's end state: a search stopped by the cap
    with a row that never won must give the calibrate bench's rounds figure of 65."""
    ends = [CASE_END.fullmatch(line.strip()) for line in lines if line.startswith("capped:")]
    if len(ends) != 1 or ends[0] is None:
        raise ValueError(f"the capped case printed {len(ends)} readable end lines, not one")
    end = ends[0]
    codes = [int(code) for code in end.group(5).split()]
    try:
        figures = round_rule.calibrate_figures(codes, int(end.group(4)), end.group(3) == "1", end.group(2) == "1")
    except ValueError as error:
        return [f"FAIL capped: the calibrate figure rule refuses the end state: {error}"]
    if figures["rounds"] != round_rule.ROUNDS_CAPPED:
        return [f"FAIL capped: the calibrate figure is {figures['rounds']} rounds, not {round_rule.ROUNDS_CAPPED}"]
    return []


def simulate(name: str, work: Path, sequencer: Path = SEQUENCER,
             model_parameters: Path = MODEL_PARAMETERS) -> tuple[int, list[str]]:
    bench = BENCHES[name]
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{name}.vvp"
    image.unlink(missing_ok=True)

    sources = [bench.source, *([MODEL] if bench.uses_model else []), sequencer]
    for source in sources:
        if not source.is_file():
            raise FileNotFoundError(f"{source} is missing")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                              cwd=work, capture_output=True, text=True, timeout=TIMEOUT_S)
    if compiled.returncode != 0 or not image.is_file():
        raise RuntimeError(f"iverilog failed: {compiled.stderr.strip()}")

    command = ["vvp", "-n", str(image)]
    if bench.uses_model:
        if not model_parameters.is_file():
            raise FileNotFoundError(f"{model_parameters} is missing")
        command.append(f"+model={model_parameters}")
    run = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=TIMEOUT_S)
    (work / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"vvp exited with {run.returncode}: {(run.stdout + run.stderr).strip()[-400:]}")

    value, lines = read_figure(run.stdout, bench.figure), messages(run.stdout)
    if name == "seqbench":
        extra = capped_figure_failures(lines)
        value, lines = value + len(extra), lines + extra
    return value, lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--work", type=Path, help="folder for the build and log (default $SIGNOFF_DIR)")
    parser.add_argument("--rtl", type=Path, default=SEQUENCER, help="sequencer source")
    parser.add_argument("--model", type=Path, default=MODEL_PARAMETERS, help="model parameter file")
    arguments = parser.parse_args(argv)

    work = arguments.work or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if work is None:
        print("give --work or set SIGNOFF_DIR", file=sys.stderr)
        return 1

    try:
        value, lines = simulate(arguments.bench, work.resolve(), arguments.rtl.resolve(), arguments.model.resolve())
    except (OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    print(f"{BENCHES[arguments.bench].figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
