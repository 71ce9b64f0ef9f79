"""Thousands of model calibrations a corner, at the offset sigma and trim step that the trim bench measured."""

import argparse
import math
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from dapsel import model

CORNERS = ("tt", "ss_cold", "ff_hot")
SEEDS = {"tt": 11, "ss_cold": 12, "ff_hot": 13}
CALIBRATIONS = 5000
SOURCES = ("benches/model_calibrations.sv", "rtl/dapsel_model.sv", "rtl/dapsel_sequencer.sv")
FOLDER_NAME = re.compile(r"(\w+?)_sample_(\d+)$")
FIGURE_LINE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?\d+)?)$")
WANTED = ("offset_sigma_mv", "lsb_mv", "noise_block_uv")
ROUNDS_LIMIT = 64
ROUNDS_BUDGET = 55
CODE_FLOOR = 3

# A decision inside the frame has no effect on rounds, so the timing
# parameters are placeholders that keep every decision within a few ns.
TIMING = {"fall_ns": 1.0, "tau_ns": 1.0, "swing_mv": 1.0, "gain": 1.0}


@dataclass(frozen=True)
class Sample:
    name: str
    sigma_mv: float
    step_mv: float
    noise_mv: float

    @property
    def ratio(self):
        return self.sigma_mv / self.step_mv


@dataclass(frozen=True)
class Setting:
    label: str
    sigma_mv: float
    step_mv: float

    @property
    def ratio(self):
        return self.sigma_mv / self.step_mv


def read_figures(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        if match := FIGURE_LINE.match(line.strip()):
            figures[match[1]] = float(match[2])
    return figures


def read_samples(folder, corner):
    """Every sample of a corner in a signoff run's trim folder, which must hold each wanted figure."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"{folder} is not a folder of trim runs")
    samples = []
    for run in sorted(folder.iterdir()):
        match = FOLDER_NAME.match(run.name)
        if not match or match[1] != corner:
            continue
        log = run / "command.log"
        if not log.is_file():
            raise ValueError(f"{log} is missing")
        figures = read_figures(log)
        missing = [name for name in WANTED if name not in figures]
        if missing:
            raise ValueError(f"{log} has no {', '.join(missing)}")
        if figures["lsb_mv"] <= 0 or figures["offset_sigma_mv"] < 0 or figures["noise_block_uv"] <= 0:
            raise ValueError(f"{log} has a step, sigma or noise out of range")
        samples.append(Sample(run.name, figures["offset_sigma_mv"], figures["lsb_mv"],
                              figures["noise_block_uv"] / 1e3))
    if not samples:
        raise ValueError(f"{folder} has no trim run at {corner}")
    return samples


def settings(samples):
    """RMS of the samples' sigma with their mean step, and the sample with the largest sigma over step."""
    rms = math.sqrt(sum(sample.sigma_mv**2 for sample in samples) / len(samples))
    step = sum(sample.step_mv for sample in samples) / len(samples)
    worst = max(samples, key=lambda sample: sample.ratio)
    return Setting("rms", rms, step), Setting("worst", worst.sigma_mv, worst.step_mv), worst


@dataclass(frozen=True)
class Result:
    setting: Setting
    rounds: list
    code_min: list

    def above(self, limit):
        return sum(1 for value in self.rounds if value > limit) / len(self.rounds)

    def code_below(self, floor):
        return sum(1 for value in self.code_min if value < floor) / len(self.code_min)

    def histogram(self):
        return sorted(Counter(self.rounds).items())


CALIBRATION_LINE = re.compile(r"calibration (\w+) (\d+) (\d+)$")


def parse_run(text, plan, count):
    """Results of one corner's run, which must hold every calibration of the plan and nothing else."""
    found = {setting.label: ([], []) for setting in plan}
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if not line or model.FINISH_LINE.match(line):
            continue
        if ended:
            raise model.ModelError(f"calibration bench printed {line!r} after its end")
        if line == "calibrations_end":
            ended = True
            continue
        match = CALIBRATION_LINE.match(line)
        if not match or match[1] not in found:
            raise model.ModelError(f"calibration bench printed an unreadable line {line!r}")
        rounds, code_min = int(match[2]), int(match[3])
        if not 1 <= rounds <= model.ROUNDS_CAPPED or not 0 <= code_min <= model.MID_CODE:
            raise model.ModelError(f"calibration bench gave rounds {rounds} and code {code_min}")
        found[match[1]][0].append(rounds)
        found[match[1]][1].append(code_min)
    if not ended:
        raise model.ModelError("calibration bench stopped before its end")
    for label, (rounds, _) in found.items():
        if len(rounds) != count:
            raise model.ModelError(f"calibration bench gave {len(rounds)} calibrations for {label}, not {count}")
    return [Result(setting, *found[setting.label]) for setting in plan]


def run_corner(work, corner, samples, count, root=model.ROOT):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    rms, worst, _ = settings(samples)
    plan = [rms, worst]
    plan_path = work / f"{corner}_plan.txt"
    plan_path.write_text("".join(f"{s.label} {s.sigma_mv:.6f} {s.step_mv:.6f} {count}\n" for s in plan))

    noise = sum(sample.noise_mv for sample in samples) / len(samples)
    parameters = model.Parameters((0.0,) * model.ROWS, (rms.step_mv,) * model.ROWS, noise_mv=noise, **TIMING)
    parameter_path = work / f"{corner}_model.txt"
    parameters.write(parameter_path)

    image = model.compile_bench(work, SOURCES, root, "model_calibrations.vvp")
    text = model.run_image(work, image, [f"+model={parameter_path.resolve()}", f"+plan={plan_path.resolve()}",
                                         f"+seed={SEEDS[corner]}"])
    return parse_run(text, plan, count), noise


def record(results, source, count):
    lines = [
        "# Generated by make calibrations (dapsel/calibrations.py around benches/model_calibrations.sv in Icarus),",
        f"# from the trim bench figures of {source}.",
        f"# Every corner runs {count} calibrations of dapsel_model with the sequencer in the loop at two settings:",
        "# rms takes the RMS of the samples' offset_sigma_mv and their mean lsb_mv, worst takes the sigma and step of",
        "# the sample with the largest sigma over step. Row offsets are drawn normal with that sigma, every row has",
        "# that step, and noise_mv is the mean of the samples' noise_block_uv. Seeds are fixed a corner.",
        "# sample CORNER_sample_N offset_sigma_mv lsb_mv ratio",
        "# noise CORNER noise_mv",
        "# share CORNER SETTING sigma_mv step_mv ratio above_55 above_64 code_below_3, shares as fractions",
        "# hist CORNER ROUNDS COUNT for the rms setting, hist_worst CORNER ROUNDS COUNT for the worst sample's;",
        "# rounds is the round in which the last row first won, 65 when the 64-round cap stopped the search.",
    ]
    for corner, (samples, corner_results, noise) in results.items():
        for sample in samples:
            lines.append(f"sample {sample.name} {sample.sigma_mv:.3f} {sample.step_mv:.3f} {sample.ratio:.2f}")
        lines.append(f"noise {corner} {noise:.4f}")
        for result in corner_results:
            setting = result.setting
            lines.append(f"share {corner} {setting.label} {setting.sigma_mv:.3f} {setting.step_mv:.3f} "
                         f"{setting.ratio:.2f} {result.above(ROUNDS_BUDGET):.4f} {result.above(ROUNDS_LIMIT):.4f} "
                         f"{result.code_below(CODE_FLOOR):.4f}")
    for corner, (_, corner_results, _) in results.items():
        for result in corner_results:
            key = "hist" if result.setting.label == "rms" else "hist_worst"
            for rounds, number in result.histogram():
                lines.append(f"{key} {corner} {rounds} {number}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="trim folder of a signoff run, one CORNER_sample_N folder a run")
    parser.add_argument("--source", required=True, help="the run, as the record names it")
    parser.add_argument("--work", default="build/calibrations")
    parser.add_argument("--count", type=int, default=CALIBRATIONS)
    parser.add_argument("--out", required=True)
    options = parser.parse_args(argv)

    try:
        results = {}
        for corner in CORNERS:
            samples = read_samples(options.folder, corner)
            corner_results, noise = run_corner(options.work, corner, samples, options.count)
            results[corner] = (samples, corner_results, noise)
    except (ValueError, model.ModelError) as error:
        print(f"calibrations failed: {error}", file=sys.stderr)
        return 1
    text = record(results, options.source, options.count)
    Path(options.out).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
