"""Parameters of dapsel_model from the trim bench's figures, and the model's own trim run in Icarus."""

import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
ROWS = 8
MID_CODE = 16
ROUNDS_CAPPED = 65
TRIM_VCM = ("1.00", "1.29")
NOISE_SIGMAS = 3

# The decide bench's lower hold figure, at ff, -40 C, 1.98 V on the extracted
# array (make crossings, corner-crossing record). The model's win falls this
# long after preset_b.
HOLD_NS = 0.62

SOURCES = ("benches/model_trim.sv", "rtl/dapsel_model.sv", "rtl/dapsel_sequencer.sv")
PARAMETER_FILE = "model.txt"
BENCH_TIMEOUT_S = 600

NAMES = ([f"offset_row{row}_mv" for row in range(ROWS)] + [f"step_row{row}_mv" for row in range(ROWS)]
         + ["fall_ns", "tau_ns", "swing_mv", "gain", "noise_mv", "hold_ns"])


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class RegenerationFrame:
    """The trim bench's regeneration frame: row 0's input lead over seven equal inputs, and its times."""
    lead_mv: float
    fall_ns: float
    tau_ns: float
    decision_ns: float
    swing_mv: float


@dataclass(frozen=True)
class Parameters:
    offset_mv: tuple
    step_mv: tuple
    fall_ns: float
    tau_ns: float
    swing_mv: float
    gain: float
    noise_mv: float
    hold_ns: float = HOLD_NS

    def values(self):
        return dict(zip(NAMES, [*self.offset_mv, *self.step_mv, self.fall_ns, self.tau_ns, self.swing_mv,
                                self.gain, self.noise_mv, self.hold_ns]))

    def write(self, path):
        Path(path).write_text("".join(f"{name} {value:.9g}\n" for name, value in self.values().items()))


def finite(values, name, count=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or (count is not None and array.size != count):
        raise ValueError(f"{name} has {array.size} values, not {count}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} is not finite")
    return array


# Extraction

def row_offsets(leads_mv):
    """Zero-mean row offsets (positive helps the row) from the untrimmed least winning leads.

    With h the rows' handicaps, the bench measures L_i = h_i - min over j != i
    of h_j. The favourite f is the row with the lowest lead, every other row
    is measured against it, and f itself against the runner-up. The ordering
    is fixed from the leads and the handicaps are the least-squares solution.
    """
    leads = finite(leads_mv, "untrimmed leads", ROWS)
    favourite = int(np.argmin(leads))
    others = [row for row in range(ROWS) if row != favourite]
    runner_up = others[int(np.argmin(leads[others]))]

    equations = np.zeros((ROWS + 1, ROWS))
    targets = np.zeros(ROWS + 1)
    for row in range(ROWS):
        equations[row, row] = 1
        equations[row, runner_up if row == favourite else favourite] -= 1
        targets[row] = leads[row]
    equations[ROWS] = 1
    handicap = np.linalg.lstsq(equations, targets, rcond=None)[0]
    return tuple(float(-value) for value in handicap)


def model_lead(offset_mv, row, input_lead_mv):
    """Row's lead in the model when its input is input_lead_mv over seven equal inputs, trims at 16."""
    others = [value for other, value in enumerate(offset_mv) if other != row]
    return input_lead_mv + offset_mv[row] - max(others)


def decision_ns(parameters, lead_mv):
    """The model's decision time, which never falls below the fall time."""
    lead = max(lead_mv, parameters.noise_mv)
    return max(parameters.fall_ns,
               parameters.fall_ns + parameters.tau_ns * math.log(parameters.swing_mv / (parameters.gain * lead)))


def parameters(untrimmed_mv, lsb_mv, frame, noise_mv):
    """Model parameters of one corner and sample.

    Every row takes row 0's step. The gain is set so that the model's decision
    time at the regeneration frame's own lead equals the frame's.
    """
    offsets = row_offsets(untrimmed_mv)
    numbers = finite([lsb_mv, frame.lead_mv, frame.fall_ns, frame.tau_ns, frame.decision_ns, frame.swing_mv,
                      noise_mv], "regeneration figures")
    if lsb_mv <= 0:
        raise ValueError(f"trim step {lsb_mv} mV is not positive")
    if min(numbers[2:]) <= 0 or frame.decision_ns <= frame.fall_ns:
        raise ValueError("regeneration frame has a time, swing or noise that is not positive, "
                         "or decides before its fall ends")
    lead = max(model_lead(offsets, 0, frame.lead_mv), noise_mv)
    gain = frame.swing_mv / (lead * math.exp((frame.decision_ns - frame.fall_ns) / frame.tau_ns))
    return Parameters(offsets, (lsb_mv,) * ROWS, frame.fall_ns, frame.tau_ns, frame.swing_mv, gain, noise_mv)


def read_parameters(path):
    """A parameter file as the model reads it, with every name exactly once."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 or fields[0] not in NAMES:
            raise ValueError(f"{path}:{number}: unreadable line {line!r}")
        if fields[0] in values:
            raise ValueError(f"{path}:{number}: {fields[0]} given twice")
        values[fields[0]] = float(fields[1])
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return Parameters(
        tuple(values[f"offset_row{row}_mv"] for row in range(ROWS)),
        tuple(values[f"step_row{row}_mv"] for row in range(ROWS)),
        *(values[name] for name in NAMES[2 * ROWS:]))


# Model bench

@dataclass(frozen=True)
class ModelTrim:
    rounds: int
    codes: tuple
    leads_mv: dict

    def worst_lead_mv(self):
        """Worst lead after trim over both levels, or None when a row has none."""
        values = [lead for level in TRIM_VCM for lead in self.leads_mv[level]]
        return None if any(lead is None for lead in values) else max(values)


ROUNDS_LINE = re.compile(r"model_rounds (\d+)$")
CODE_LINE = re.compile(r"model_code ([0-7]) (\d+)$")
LEAD_LINE = re.compile(r"model_lead (\d\.\d\d) ([0-7]) (-?\d+\.\d+|none)$")
FINISH_LINE = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)$")


def parse_bench(text):
    """The model bench's output, which must be complete and hold nothing else."""
    rounds = None
    codes = {}
    leads = {level: {} for level in TRIM_VCM}
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH_LINE.match(line):
            continue
        if ended:
            raise ModelError(f"model bench printed {line!r} after its end")
        if line == "model_end":
            ended = True
        elif match := ROUNDS_LINE.match(line):
            rounds = int(match[1])
        elif match := CODE_LINE.match(line):
            codes[int(match[1])] = int(match[2])
        elif (match := LEAD_LINE.match(line)) and match[1] in leads:
            leads[match[1]][int(match[2])] = None if match[3] == "none" else float(match[3])
        else:
            raise ModelError(f"model bench printed an unreadable line {line!r}")
    if not ended:
        raise ModelError("model bench stopped before its end")
    if rounds is None or not 1 <= rounds <= ROUNDS_CAPPED:
        raise ModelError(f"model bench gave rounds {rounds}")
    if sorted(codes) != list(range(ROWS)) or any(not 0 <= code < 32 for code in codes.values()):
        raise ModelError(f"model bench gave codes {codes}")
    for level, found in leads.items():
        if sorted(found) != list(range(ROWS)):
            raise ModelError(f"model bench gave leads at {level} V for rows {sorted(found)}")
    return ModelTrim(rounds, tuple(codes[row] for row in range(ROWS)),
                     {level: [leads[level][row] for row in range(ROWS)] for level in TRIM_VCM})


def compile_bench(folder, sources=None, root=ROOT, output="model_trim.vvp"):
    """Compiles a model bench in folder and gives the path of its image."""
    sources = SOURCES if sources is None else sources
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("iverilog or vvp is not on the path")
    image = Path(folder).resolve() / output
    image.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *[str(root / source) for source in sources]],
                          cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or not image.is_file():
        raise ModelError(f"iverilog failed: {(done.stdout + done.stderr).strip()[-2000:]}")
    return image


def run_image(folder, image, arguments):
    """Runs a compiled bench and gives its output, which a non-zero exit or a fatal error voids."""
    try:
        done = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=folder, capture_output=True, text=True,
                              timeout=BENCH_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ModelError(f"vvp did not end within {BENCH_TIMEOUT_S} s") from None
    text = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"^(FATAL|ERROR|VVP ERROR)", text, re.MULTILINE):
        raise ModelError(f"vvp failed with exit {done.returncode}: {text.strip()[-2000:]}")
    return text


def run_trim(folder, parameter_path):
    """The model's calibration and leads after trim, with the parameters in parameter_path."""
    image = compile_bench(folder)
    return parse_bench(run_image(folder, image, [f"+model={Path(parameter_path).resolve()}"]))


def detectability(trimmed, noise_mv):
    worst = trimmed.worst_lead_mv()
    return None if worst is None else worst + NOISE_SIGMAS * noise_mv
