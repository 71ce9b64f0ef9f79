"""The four parts of one frame's decision, read from a frame record.

common fall: release to the winner's out reaching v*, the lowest loser out
split: from there until the winner is 0.35 V below every loser
slew: from there to the winner's out at the slicer threshold V_M
slicer: from there to the winner's win at vdd/2
"""

import argparse
import os
import sys

import numpy as np

from dapsel.frames import RECORD_NAMES, ROWS, check_waves
from dapsel.waves import RecordError, crossings, read_wrdata

SPLIT_END_V = 0.35
PARTS = ("fall_ns", "split_ns", "slew_ns", "slicer_ns")


def first_after(times, start, what):
    later = times[times > start]
    if later.size == 0:
        raise RecordError(f"no {what} after {start:g} s")
    return float(later[0])


def decision_parts(time, waves, vdd, vm, frame, winner, period=1e-6):
    """The four parts in ns of the frame that `winner` should win."""
    time = np.asarray(time, dtype=float)
    check_waves(time, waves, RECORD_NAMES)
    if not 0 <= winner < ROWS:
        raise RecordError(f"no row {winner}")
    start, end = frame * period, (frame + 1) * period
    release = first_after(crossings(time, waves["preset_b"], vdd / 2, +1), start, "release")
    if release >= end:
        raise RecordError(f"frame {frame} has no release")

    losers = [row for row in range(ROWS) if row != winner]
    inside = (time >= release) & (time <= end)
    lowest_losers = np.min([waves[f"out{row}"] for row in losers], axis=0)
    v_star = float(lowest_losers[inside].min())
    out = waves[f"out{winner}"]
    at_v_star = first_after(crossings(time, out, v_star, -1), release, "fall to v*")
    split = first_after(crossings(time, lowest_losers - out, SPLIT_END_V, +1), release, "split")
    at_vm = first_after(crossings(time, out, vm, -1), release, "fall to V_M")
    decided = first_after(crossings(time, waves[f"win{winner}"], vdd / 2, +1), release, "win")
    events = [release, at_v_star, split, at_vm, decided]
    if any(later < earlier for earlier, later in zip(events, events[1:])) or decided > end:
        raise RecordError("the frame's events are out of order, so its parts cannot be read "
                          f"(v* {v_star:.3f} V, V_M {vm:.3f} V)")
    parts = dict(zip(PARTS, (1e9 * (later - earlier) for earlier, later in zip(events, events[1:]))))
    parts["v_star_v"] = v_star
    parts["decision_ns"] = 1e9 * (decided - release)
    return parts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="run folder holding frames.txt")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--vm", type=float, required=True, help="slicer threshold V_M of the corner")
    parser.add_argument("--frame", type=int, default=0)
    parser.add_argument("--winner", type=int, default=0)
    args = parser.parse_args(argv)
    time, waves = read_wrdata(os.path.join(args.folder, "frames.txt"), RECORD_NAMES)
    for name, value in decision_parts(time, waves, args.vdd, args.vm, args.frame, args.winner).items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
