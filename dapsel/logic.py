"""Icarus runs of the sequencer: the self-checking bench around the model, and the reset test."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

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

    return read_figure(run.stdout, bench.figure), messages(run.stdout)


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
