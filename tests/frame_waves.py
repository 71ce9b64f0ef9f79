"""Synthetic frame records with known answers."""

import numpy as np

from dapsel.frames import ROWS

VDD = 1.8
PERIOD = 1e-6


def ramp(time, start, width, low, high):
    return low + (high - low) * np.clip((time - start) / width, 0.0, 1.0)


def frames(winners, decision=(20e-9,), glitch=None, dip=1.2):
    """Frames whose release is at 500 ns and whose winner's win rises `decision` later.

    glitch = (frame, row) gives that loser a 2 ns pulse above vdd/2.
    """
    count = len(winners)
    time = np.linspace(0, (count + 0.05) * PERIOD, 40001 * count)
    clk = np.zeros_like(time)
    for k in range(count + 1):
        clk += ramp(time, k * PERIOD, 1e-9, 0, VDD) - ramp(time, k * PERIOD + 500e-9, 1e-9, 0, VDD)
    preset_b = VDD - clk
    waves = {"clk": clk, "preset_b": preset_b}
    for row in range(ROWS):
        win = np.zeros_like(time)
        out = np.full_like(time, VDD)
        for k, winner in enumerate(winners):
            release = k * PERIOD + 500.5e-9
            if row == winner:
                delay = decision[k % len(decision)]
                win += ramp(time, release + delay - 0.5e-9, 1e-9, 0, VDD)
                win -= ramp(time, (k + 1) * PERIOD + 0.4e-9, 0.4e-9, 0, VDD)
                out -= ramp(time, release, delay, 0, VDD - 0.3) - ramp(time, (k + 1) * PERIOD + 1e-9, 1e-9, 0, VDD - 0.3)
            else:
                out -= ramp(time, release, 5e-9, 0, VDD - dip) - ramp(time, release + 30e-9, 10e-9, 0, VDD - dip)
        if glitch is not None and glitch[1] == row:
            start = glitch[0] * PERIOD + 520e-9
            win += ramp(time, start, 0.5e-9, 0, VDD) - ramp(time, start + 2e-9, 0.5e-9, 0, VDD)
        waves[f"win{row}"] = win
        waves[f"out{row}"] = out
    return time, waves


def short_frame(winner, points=401):
    """A trim-bench frame of 400 ns, released at 200 ns, whose winner's win rises at 250 ns."""
    time = np.linspace(0, 400e-9, points)
    waves = {"preset_b": ramp(time, 200e-9, 1e-9, 0, VDD)}
    for row in range(ROWS):
        if row == winner:
            waves[f"win{row}"] = ramp(time, 250e-9, 1e-9, 0, VDD)
            waves[f"out{row}"] = VDD - ramp(time, 200e-9, 50e-9, 0, VDD - 0.3)
        else:
            waves[f"win{row}"] = np.zeros_like(time)
            waves[f"out{row}"] = VDD - ramp(time, 200e-9, 5e-9, 0, VDD - 1.2) + ramp(time, 230e-9, 10e-9, 0, VDD - 1.2)
    return time, waves
