"""Figures of the calibrate bench from the trace that its deck writes."""

import os
import sys
from pathlib import Path

import numpy as np

from dapsel import rounds

TRACE = "calibrate.txt"
WINS = tuple(f"v(win{row})" for row in range(rounds.ROWS))
CODES = tuple(f"code{row}" for row in range(rounds.ROWS))
COLUMNS = ("time", "v(vdd)", "v(clk)", "v(cal)", *WINS, *CODES, "rounds_code", "v(all_won)", "v(done)", "v(xfix.xdut.vc)")

# win and cal are read this long before each rising clk edge, and the codes this long after it
BEFORE_EDGE = 50e-9
AFTER_EDGE = 250e-9

# a logic level must lie within this share of vdd from a rail
RAIL_BAND = 0.2
CODE_TOLERANCE = 0.05


def read_trace(path: Path) -> dict[str, np.ndarray]:
    with open(path) as trace:
        names = trace.readline().split()
        missing = [name for name in COLUMNS if name not in names]
        if missing:
            raise ValueError(f"{path}: columns missing: {' '.join(missing)}")

        rows = []
        for number, line in enumerate(trace, start=2):
            fields = line.split()
            if len(fields) != len(names):
                raise ValueError(f"{path} line {number}: {len(fields)} fields, expected {len(names)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path} line {number}: not a number") from None

    data = np.array(rows, dtype=float).reshape(-1, len(names))
    if len(data) < 2:
        raise ValueError(f"{path}: fewer than two time points")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return {name: data[:, names.index(name)] for name in COLUMNS}


def level(value: float, vdd: float, what: str) -> bool:
    if value > (1 - RAIL_BAND) * vdd:
        return True
    if value < RAIL_BAND * vdd:
        return False
    raise ValueError(f"{what} sits between the rails at {value:.3f} V")


def code(value: float, what: str) -> int:
    nearest = round(value)
    if abs(value - nearest) > CODE_TOLERANCE or not 0 <= nearest <= 127:
        raise ValueError(f"{what} reads {value:.3f}, which is no code")
    return int(nearest)


def rising_edges(time: np.ndarray, clk: np.ndarray, vdd: float) -> list[float]:
    middle = vdd / 2
    above = clk > middle
    crossings = np.flatnonzero(~above[:-1] & above[1:])
    edges = []
    for index in crossings:
        share = (middle - clk[index]) / (clk[index + 1] - clk[index])
        edges.append(float(time[index] + share * (time[index + 1] - time[index])))
    return edges


def analyse(trace: dict[str, np.ndarray]) -> dict[str, float]:
    time = trace["time"]
    vdd = float(np.median(trace["v(vdd)"]))
    if vdd <= 0:
        raise ValueError("no supply in the trace")

    def at(name: str, moment: float) -> float:
        return float(np.interp(moment, time, trace[name]))

    # rounds the sequencer sampled
    round_edges = []
    words = []
    for edge in rising_edges(time, trace["v(clk)"], vdd):
        before = edge - BEFORE_EDGE
        if before < time[0] or not level(at("v(cal)", before), vdd, f"cal before the edge at {edge * 1e6:.3f} us"):
            continue
        word = 0
        for row, name in enumerate(WINS):
            if level(at(name, before), vdd, f"win{row} before the edge at {edge * 1e6:.3f} us"):
                word |= 1 << row
        round_edges.append(edge)
        words.append(word)

    # replay against the codes that reached the core
    for count, edge in enumerate(round_edges, start=1):
        after = edge + AFTER_EDGE
        if after > time[-1]:
            break
        seen = tuple(code(at(name, after), f"{name} after round {count}") for name in CODES)
        expected = rounds.search(words[:count]).codes
        if seen != expected:
            raise ValueError(f"codes after round {count} are {seen}, the round rule gives {expected}")

    # state at the end of the run
    end = float(time[-1])
    codes = tuple(code(at(name, end), f"{name} at the end") for name in CODES)
    counted = code(at("rounds_code", end), "rounds at the end")
    all_won = level(at("v(all_won)", end), vdd, "all_won at the end")
    done = level(at("v(done)", end), vdd, "done at the end")

    replay = rounds.search(words)
    recorded = rounds.Search(codes, replay.won, counted, all_won, done)
    if recorded != replay:
        raise ValueError(f"the sequencer ended at {recorded}, the round rule on its win words gives {replay}")

    figures: dict[str, float] = dict(rounds.calibrate_figures(codes, counted, all_won, done))
    figures["vc_mv"] = 1e3 * at("v(xfix.xdut.vc)", round_edges[-1] - BEFORE_EDGE)
    figures["end_us"] = end * 1e6
    return figures


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    figures = analyse(read_trace(Path(folder) / TRACE))
    for name in ("rounds", "code_min", "code_max"):
        print(f"{name} = {figures[name]}")
    print(f"vc_mv = {figures['vc_mv']:.3f}")
    print(f"The run stopped at {figures['end_us']:.2f} us.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
