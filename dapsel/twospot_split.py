"""Least split of a two-spot pair after trim, on the netlists of one trim run."""

import argparse
import sys
from pathlib import Path

from dapsel.ngspice import SimulationError
from dapsel.trim import ROWS, SPLIT_RESOLUTION, Bench, least_winning_lead, two_spot_inputs

BRACKET = (-6e-3, 10e-3)


def least_split(wins_at, bright, dim):
    """Least split (bright above dim, V) at which the bright row wins, or None outside the bracket."""
    return least_winning_lead(lambda split: wins_at(two_spot_inputs(bright, dim, split), bright),
                              *BRACKET, resolution=SPLIT_RESOLUTION)


def parse_codes(text):
    codes = [int(code) for code in text.split(",")]
    if len(codes) != ROWS or not all(0 <= code < 32 for code in codes):
        raise ValueError(f"need {ROWS} codes from 0 to 31, got {text}")
    return codes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of one trim run (header.spice, cells.spice)")
    parser.add_argument("codes", type=parse_codes, help="the run's trim codes, row 0 first")
    parser.add_argument("pairs", nargs="+", help="bright:dim row pairs")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", type=Path, default=Path("build/twospot_split"))
    arguments = parser.parse_args(argv)

    pairs = []
    for text in arguments.pairs:
        bright, dim = (int(row) for row in text.split(":"))
        two_spot_inputs(bright, dim, 0.0)
        pairs.append((bright, dim))
    for name in ("header.spice", "cells.spice"):
        if not (arguments.run / name).is_file():
            print(f"{arguments.run / name} is missing", flush=True)
            return 2

    arguments.out.mkdir(parents=True, exist_ok=True)
    root = Path(__file__).resolve().parents[1]
    bench = Bench(arguments.out, arguments.run / "header.spice", [arguments.run / "cells.spice"], root,
                  arguments.vdd, name="twospot_split")
    try:
        def wins_at(inputs, bright):
            return bench.judge(*bench.frame(inputs, arguments.codes), bright).correct

        for bright, dim in pairs:
            split = least_split(wins_at, bright, dim)
            shown = "none" if split is None else f"{split * 1e3:.2f} mV"
            print(f"row {bright} above row {dim}: least split {shown}", flush=True)
    except (SimulationError, ValueError) as error:
        print(f"simulation failed: {error}", flush=True)
        return 1
    finally:
        print(f"frames = {bench.frames}", flush=True)
        bench.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
