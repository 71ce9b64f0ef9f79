"""Tail current and bias around the release of the switched tails."""

import argparse
import os
import sys

import numpy as np

from dapsel.waves import RecordError, crossings, read_wrdata, value_at

ROWS = 8
NAMES = ["preset_b", "vb", "vc", "vbdac", "tail"] + [f"out{row}" for row in range(ROWS)] + ["vt"]

# The tail settles within the decision, so its settled value is taken late
# in the frame, before the sampling edge.
SETTLED_WINDOW = (400e-9, 480e-9)


def release_times(time, preset_b, vdd):
    return crossings(time, preset_b, vdd / 2, +1)


def release_figures(time, waves, vdd, frame=1, after=2e-9):
    """Figures of one release: the tail current `after` it against its settled value."""
    releases = release_times(time, waves["preset_b"], vdd)
    if releases.size <= frame:
        raise RecordError(f"record has {releases.size} releases, frame {frame} asked for")
    release = releases[frame]
    start, stop = release + SETTLED_WINDOW[0], release + SETTLED_WINDOW[1]
    if stop > time[-1]:
        raise RecordError("record ends before the settled window")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise RecordError("too few points in the settled window")
    settled = float(np.mean(waves["tail"][inside]))
    drop = float(np.mean(waves["vc"][inside] - waves["vt"][inside]))
    if settled <= 0:
        raise RecordError(f"settled tail current {settled:g} A is not positive")
    early = value_at(time, waves["tail"], release + after)
    before = value_at(time, waves["vb"], release - 5e-9)
    return {
        "tail_settled_ua": settled * 1e6,
        "tail_error_pct": (early / settled - 1) * 100,
        "vb_kick_mv": (value_at(time, waves["vb"], release + after) - before) * 1e3,
        "vc_after_v": value_at(time, waves["vc"], release + after),
        "switch_drop_mv": drop * 1e3,
    }


def plot(folders, labels, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, len(folders), figsize=(4.2 * len(folders), 7), sharex=True, squeeze=False)
    for column, (folder, label) in enumerate(zip(folders, labels)):
        time, waves = read_wrdata(os.path.join(folder, "release.txt"), NAMES)
        vdd = float(np.max(waves["preset_b"]))
        release = release_times(time, waves["preset_b"], vdd)[1]
        window = (time >= release - 1e-9) & (time <= release + 5e-9)
        t = (time[window] - release) * 1e9
        for row in range(ROWS):
            axes[0][column].plot(t, waves[f"out{row}"][window], linewidth=0.8)
        axes[0][column].set_title(label)
        axes[0][column].set_ylabel("out[7:0] (V)")
        axes[1][column].plot(t, waves["vb"][window] * 1e3, label="vb")
        axes[1][column].set_ylabel("vb (mV)")
        twin = axes[1][column].twinx()
        twin.plot(t, waves["vc"][window], color="tab:orange", label="vc")
        twin.set_ylabel("vc (V)")
        axes[2][column].plot(t, waves["tail"][window] * 1e6)
        axes[2][column].set_ylabel("row 0 tail (uA)")
        axes[2][column].set_xlabel("time after release (ns)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default="release.txt")
    parser.add_argument("--plot", help="write a PNG of the first 5 ns from the run folders given")
    parser.add_argument("--label", action="append", default=[])
    parser.add_argument("folders", nargs="*")
    args = parser.parse_args(argv)

    if args.plot:
        if not args.folders or len(args.label) != len(args.folders):
            parser.error("--plot needs run folders and one --label each")
        plot(args.folders, args.label, args.plot)
        return 0

    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, waves = read_wrdata(os.path.join(folder, args.record), NAMES)
    for name, value in release_figures(time, waves, vdd).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
