"""Average supply power over whole frames, with the bench's reference current."""

import argparse
import os
import sys

import numpy as np

from dapsel.waves import RecordError, read_wrdata


def average_power(time, vdd, supply_current, reference_current, start, stop):
    """Mean of vdd * (I_vdd + I_ref) over [start, stop], in watts.

    ngspice gives a voltage source's branch current flowing into its positive
    node, so the current the circuit draws from vdd is the negative of it.
    The reference current is delivered at the iref pin, and is counted as if
    it came from vdd.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise RecordError(f"window {start:g} to {stop:g} s is outside the record")
    grid = np.linspace(start, stop, 20001)
    supply = np.interp(grid, time, vdd)
    drawn = -np.interp(grid, time, supply_current) + np.interp(grid, time, reference_current)
    return float(np.trapezoid(supply * drawn, grid) / (stop - start))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--frames", type=int, required=True)
    parser.add_argument("--skip", type=int, default=1, help="frames left out at the start")
    parser.add_argument("--period", type=float, default=1e-6)
    parser.add_argument("--record", default="power.txt")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    time, waves = read_wrdata(os.path.join(folder, args.record), ["vdd", "i_vdd", "i_ref"])
    start = args.skip * args.period
    stop = start + args.frames * args.period
    power = average_power(time, waves["vdd"], waves["i_vdd"], waves["i_ref"], start, stop)
    print(f"total_mw = {power * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
