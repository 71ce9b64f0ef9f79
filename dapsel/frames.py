"""Frame judgement for the frame benches and the trim bench.

A frame is correct when the expected row's win is high at the sampling edge
and no other win crosses vdd/2 anywhere in the frame. Every worst figure is
taken over every frame's own measure, so a frame whose measure is missing
voids that figure instead of dropping out of it. The twospot bench writes a
second record, with its inputs and a spare slicer on a ramp, from which the
losing bright row's trough is held against the slicer threshold. The lead
bench writes the spare slicer alone, and its threshold is held inside the
window between the winner's resting out and the losers' lowest out.
"""

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

from dapsel.waves import RecordError, crossings, read_wrdata, value_at

ROWS = 8
RECORD_NAMES = (["clk", "preset_b"] + [f"win{i}" for i in range(ROWS)]
                + [f"out{i}" for i in range(ROWS)])
TROUGH_RECORD = "twospot.txt"
THRESHOLD_NAMES = ["threshold_in", "threshold_win"]
TROUGH_NAMES = [f"src{i}" for i in range(ROWS)] + THRESHOLD_NAMES
WINDOW_RECORD = "threshold.txt"

# V_M must clear the winner's resting out and the losers' lowest out by these
WINDOW_ABOVE_WINNER = 0.15
WINDOW_BELOW_LOSERS = 0.1


@dataclass
class Frame:
    expected: int
    correct: bool
    decision_s: float | None
    lowest_loser_v: float | None
    winner_low_v: float | None
    hold_s: float | None
    why: str = ""
    release_s: float | None = None
    sample_s: float | None = None


def check_waves(time, waves, names):
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise RecordError("frame time is garbled")
    for name in names:
        if name not in waves:
            raise RecordError(f"frame has no {name}")
        values = np.asarray(waves[name])
        if values.shape != time.shape:
            raise RecordError(f"{name} has {values.size} points, time has {time.size}")
        if not np.all(np.isfinite(values)):
            raise RecordError(f"{name} is not finite")


def judge_frame(time, waves, vdd, start, end, expected, sample=None):
    """Judges one frame from start to end.

    The sampling moment is the clk edge at the frame's end, or `sample` for
    benches whose frame ends before the next edge.
    """
    time = np.asarray(time, dtype=float)
    names = ["preset_b"] + [f"win{row}" for row in range(ROWS)] + [f"out{row}" for row in range(ROWS)]
    check_waves(time, waves, names + (["clk"] if sample is None else []))
    if not 0 <= expected < ROWS:
        raise RecordError(f"no row {expected}")
    half = vdd / 2
    period = end - start

    # release and sampling edge
    releases = crossings(time, waves["preset_b"], half, +1)
    releases = releases[(releases > start) & (releases < end)]
    if releases.size == 0:
        return Frame(expected, False, None, None, None, None, "preset never released")
    release = releases[0]
    if sample is None:
        edges = crossings(time, waves["clk"], half, +1)
        edges = edges[(edges > end - period / 4) & (edges < end + period / 4)]
        if edges.size == 0:
            return Frame(expected, False, None, None, None, None, "no sampling edge")
        sample = edges[0]
    elif not release < sample <= time[-1]:
        raise RecordError(f"sampling moment {sample:g} s is not between release and the record's end")

    # losers
    why = []
    for row in range(ROWS):
        if row == expected:
            continue
        win = waves[f"win{row}"]
        rises = crossings(time, win, half, +1)
        if np.any((rises > start) & (rises < sample)) or value_at(time, win, release) > half:
            why.append(f"win{row} crossed")
    losers = [row for row in range(ROWS) if row != expected]
    inside = (time >= release) & (time <= sample)
    lowest_loser = float(min(waves[f"out{row}"][inside].min() for row in losers))

    # winner
    win = waves[f"win{expected}"]
    rises = crossings(time, win, half, +1)
    rises = rises[(rises > release) & (rises < sample)]
    ends_high = value_at(time, win, sample) > half
    if not ends_high:
        why.append(f"win{expected} low at the sampling edge")
    decision = float(rises[-1] - release) if rises.size and ends_high else None
    winner_low = value_at(time, waves[f"out{expected}"], sample) if ends_high else None
    falls = crossings(time, win, half, -1)
    falls = falls[(falls > sample) & (falls < sample + period / 2)]
    hold = float(falls[0] - sample) if falls.size and ends_high else None

    return Frame(expected, not why, decision, lowest_loser, winner_low, hold, ", ".join(why), release, sample)


def judge(time, waves, vdd, period, expected):
    frames = []
    for k, row in enumerate(expected):
        frames.append(judge_frame(time, waves, vdd, k * period, (k + 1) * period, row))
    return frames


def worst(values, pick):
    """The worst of every frame's measure, or None when any is missing."""
    if not values or any(value is None for value in values):
        return None
    return pick(values)


def figures(frames):
    result = {"correct_fraction": sum(f.correct for f in frames) / len(frames)}
    decision = worst([f.decision_s for f in frames], max)
    result["decision_ns"] = None if decision is None else decision * 1e9
    result["lowest_loser_v"] = worst([f.lowest_loser_v for f in frames], min)
    result["winner_low_v"] = worst([f.winner_low_v for f in frames], max)
    hold = worst([f.hold_s for f in frames], min)
    result["hold_ns"] = None if hold is None else hold * 1e9
    return result


# Two-spot trough against the slicer threshold

def slicer_threshold(time, ramp, win):
    """The ramp's value where the slicer's output meets it, or None unless they meet exactly once."""
    time, ramp, win = (np.asarray(values, dtype=float) for values in (time, ramp, win))
    check_waves(time, {"ramp": ramp, "win": win}, ["ramp", "win"])
    if np.any(np.diff(ramp) < 0):
        raise RecordError("the threshold ramp falls")
    gap = win - ramp
    falls = crossings(time, gap, 0.0, -1)
    if falls.size != 1 or crossings(time, gap, 0.0, +1).size:
        return None
    return value_at(time, ramp, falls[0])


def losing_bright_row(inputs, expected):
    """The loser with the highest input, or None when two losers share it."""
    losers = sorted((value, row) for row, value in enumerate(inputs) if row != expected)
    if len(losers) < 2 or losers[-1][0] == losers[-2][0]:
        return None
    return losers[-1][1]


def bright_trough(frame, time, waves, input_time, inputs):
    """Lowest out of the losing bright row from release to the sampling moment, or None."""
    if frame.release_s is None or frame.sample_s is None:
        return None
    levels = [value_at(input_time, inputs[f"src{row}"], frame.release_s) for row in range(ROWS)]
    row = losing_bright_row(levels, frame.expected)
    if row is None:
        return None
    inside = (time >= frame.release_s) & (time <= frame.sample_s)
    return float(waves[f"out{row}"][inside].min())


def trough_figures(frames, time, waves, input_time, inputs):
    check_waves(np.asarray(input_time, dtype=float), inputs, TROUGH_NAMES)
    trough = worst([bright_trough(f, time, waves, input_time, inputs) for f in frames], min)
    threshold = slicer_threshold(input_time, inputs["threshold_in"], inputs["threshold_win"])
    margin = None if trough is None or threshold is None else trough - threshold
    return {"bright_trough_v": trough, "vm_v": threshold, "trough_margin_v": margin}


def window_figures(summary, input_time, inputs):
    """The slicer threshold against the window that the frames leave it."""
    check_waves(np.asarray(input_time, dtype=float), inputs, THRESHOLD_NAMES)
    threshold = slicer_threshold(input_time, inputs["threshold_in"], inputs["threshold_win"])
    winner_low, lowest_loser = summary["winner_low_v"], summary["lowest_loser_v"]
    low = None if winner_low is None else winner_low + WINDOW_ABOVE_WINNER
    high = None if lowest_loser is None else lowest_loser - WINDOW_BELOW_LOSERS
    margin = None
    if threshold is not None and low is not None and high is not None:
        margin = min(threshold - low, high - threshold)
    return {"vm_v": threshold, "window_low_v": low, "window_high_v": high, "window_margin_v": margin}


def expected_rows(text, count):
    if text == "rotate":
        return [k % ROWS for k in range(count)]
    rows = [int(item) for item in text.split(",")]
    if len(rows) != count or any(not 0 <= row < ROWS for row in rows):
        raise RecordError(f"expected rows '{text}' do not fit {count} frames")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--frames", type=int, required=True)
    parser.add_argument("--period", type=float, default=1e-6)
    parser.add_argument("--expect", default="rotate")
    parser.add_argument("--record", default="frames.txt")
    parser.add_argument("--window", action="store_true",
                        help=f"hold the spare slicer of {WINDOW_RECORD} inside the window")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, waves = read_wrdata(os.path.join(folder, args.record), RECORD_NAMES)
    if time[-1] < args.frames * args.period:
        raise RecordError(f"record ends at {time[-1]:g} s, before frame {args.frames}")
    frames = judge(time, waves, vdd, args.period, expected_rows(args.expect, args.frames))
    summary = figures(frames)

    # Only the twospot deck writes the second record, so the other frame
    # benches print exactly the figures they always did.
    trough_path = os.path.join(folder, TROUGH_RECORD)
    if os.path.exists(trough_path):
        input_time, inputs = read_wrdata(trough_path, TROUGH_NAMES)
        summary.update(trough_figures(frames, time, waves, input_time, inputs))
    if args.window:
        input_time, inputs = read_wrdata(os.path.join(folder, WINDOW_RECORD), THRESHOLD_NAMES)
        summary.update(window_figures(summary, input_time, inputs))

    for k, frame in enumerate(frames):
        state = "ok" if frame.correct else "WRONG " + frame.why
        decision = "none" if frame.decision_s is None else f"{frame.decision_s * 1e9:.2f} ns"
        print(f"frame {k} row {frame.expected}: {state}, decision {decision}")
    for name, value in summary.items():
        if value is None:
            print(f"{name} void: a measure is missing")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
