import io
import math
import re

import numpy as np
import pytest

from dapsel import trim
from tests.frame_waves import VDD, ramp


# Settled latch

def ends(levels):
    return {f"out{row}": np.array([VDD, level]) for row, level in enumerate(levels)}


@pytest.mark.parametrize("winner", [0, 7])
def test_one_low_out_is_settled(winner):
    levels = [1.7] * trim.ROWS
    levels[winner] = 0.9
    assert trim.settled(ends(levels))


@pytest.mark.parametrize("low, second", [(0.9, 1.2), (1.2, 0.9), (1.4, 1.7), (1.5, 1.5)])
def test_a_small_split_is_not_settled(low, second):
    levels = [1.7] * trim.ROWS
    levels[2], levels[5] = low, second
    assert not trim.settled(ends(levels))


def test_two_low_outs_are_not_settled():
    levels = [1.7] * trim.ROWS
    levels[1] = levels[6] = 0.2
    assert not trim.settled(ends(levels))


def test_settle_check_rejects_missing_and_garbled_outs():
    waves = ends([1.7] * 7 + [0.2])
    del waves["out3"]
    with pytest.raises(ValueError):
        trim.settled(waves)

    waves = ends([1.7] * 7 + [0.2])
    waves["out4"] = np.array([VDD, math.nan])
    with pytest.raises(ValueError):
        trim.settled(waves)


# Frames in the session

class FakeSpice:
    """Answers tran with a latch that decides `decision` after release, for the row with the highest input."""

    def __init__(self, decision):
        self.decision = decision
        self.commands = []
        self.levels = {}
        self.vectors = {}

    def command(self, text):
        self.commands.append(text)
        alter = re.fullmatch(r"alter (\w+) dc = (\S+)", text)
        if alter:
            self.levels[alter[1]] = float(alter[2])
        tran = re.fullmatch(r"tran 1n (\S+)n 0 (\S+)n", text)
        if tran:
            self.record(float(tran[1]) * 1e-9)
        return []

    def record(self, stop):
        time = np.linspace(0, stop, int(round(stop / 0.5e-9)) + 1)
        release = trim.PRESET_NS * 1e-9
        inputs = [self.levels.get(f"vsrc{row}", trim.VCAL) for row in range(trim.ROWS)]
        winner = int(np.argmax(inputs))
        decided = release + self.decision
        self.vectors = {"time": time, "preset_b": ramp(time, release, 1e-9, 0, VDD)}
        for row in range(trim.ROWS):
            out = VDD - ramp(time, release, 5e-9, 0, 0.3)
            if row == winner:
                out = out - ramp(time, decided - 10e-9, 10e-9, 0, 1.3)
            self.vectors[f"xdut.out{row}"] = out
            self.vectors[f"win{row}"] = ramp(time, decided, 1e-9, 0, VDD) if row == winner else 0 * time

    def vector(self, name):
        return self.vectors[name]


def bench(decision):
    session = trim.Bench.__new__(trim.Bench)
    session.vdd = VDD
    session.frames = 0
    session.records = {}
    session.lead_in = False
    session.spice = FakeSpice(decision)
    session.log = io.StringIO()
    session.levels = {f"vsrc{row}": trim.VCAL for row in range(trim.ROWS)}
    session.levels["vcal"] = 0.0
    for bit in range(trim.BITS * trim.ROWS):
        session.levels[f"vtrim{bit}"] = 0.0
    return session


def trans(session):
    return [text for text in session.spice.commands if text.startswith("tran")]


def test_a_decided_frame_is_one_short_transient():
    session = bench(30e-9)
    time, waves = session.frame([trim.VCAL + 1e-3] + [trim.VCAL] * 7, [16] * trim.ROWS)
    assert trans(session) == [f"tran 1n {trim.PRESET_NS + trim.DECISION_NS}n 0 2n"]
    assert session.frames == 1
    assert time[-1] == pytest.approx(120e-9)
    assert session.judge(time, waves, 0).correct


def test_a_late_frame_runs_again_with_the_long_window():
    session = bench(150e-9)
    time, waves = session.frame([trim.VCAL] * 3 + [trim.VCAL + 1e-3] + [trim.VCAL] * 4, [16] * trim.ROWS)
    assert trans(session) == ["tran 1n 120n 0 2n", "tran 1n 220n 0 2n"]
    assert session.frames == 2
    assert time[-1] == pytest.approx(220e-9)
    assert session.judge(time, waves, 3).correct
    assert "undecided 100 ns after release" in session.log.getvalue()


def test_the_same_frame_is_simulated_once():
    session = bench(30e-9)
    first = session.frame([trim.VCAL] * trim.ROWS, [16] * trim.ROWS)
    again = session.frame([trim.VCAL] * trim.ROWS, [16] * trim.ROWS)
    assert again is first
    assert session.frames == 1

    # another input, code, calibration state or step is a new frame
    session.frame([trim.VCAL + 0.05e-3] + [trim.VCAL] * 7, [16] * trim.ROWS)
    session.frame([trim.VCAL] * trim.ROWS, [15] + [16] * 7)
    session.frame([trim.VCAL] * trim.ROWS, [16] * trim.ROWS, cal=True)
    session.frame([trim.VCAL] * trim.ROWS, [16] * trim.ROWS, step_ns=trim.TAU_STEP_NS)
    assert session.frames == 5


def test_no_frame_after_the_noise_reset():
    session = bench(30e-9)
    session.frame([trim.VCAL] * trim.ROWS, [16] * trim.ROWS)
    session.levels = None
    with pytest.raises(trim.SimulationError):
        session.frame([trim.VCAL] * trim.ROWS, [16] * trim.ROWS)
