import math
import re
from pathlib import Path

import numpy as np
import pytest

from dapsel import trim
from dapsel.waves import RecordError
from tests.frame_waves import VDD, ramp

ROOT = Path(__file__).resolve().parents[1]


# Clock with a chip frame ahead

def pulse_at(values, time):
    """ngspice PULSE(v1 v2 td tr tf pw per) at one moment."""
    high, low, delay, rise, fall, width, period = values
    phase = (time - delay) % period if time >= delay else -1.0
    if phase < 0:
        return high
    if phase < rise:
        return high + (low - high) * phase / rise
    if phase < rise + width:
        return low
    if phase < rise + width + fall:
        return low + (high - low) * (phase - rise - width) / fall
    return high


@pytest.mark.parametrize("time_ns, high", [
    (0, True), (499, True), (502, False), (999, False), (1002, True), (1199, True), (1202, False), (1300, False),
])
def test_chip_frame_then_bench_frame(time_ns, high):
    level = pulse_at(trim.clock_pulse(VDD, True), time_ns * 1e-9)
    assert level == (VDD if high else 0)


def test_plain_clock_is_the_deck_clock(tmp_path):
    deck = tmp_path / "trim.sp"
    trim.write_deck(deck, "header.spice", ["cells.spice"], ROOT)
    line = next(line for line in deck.read_text().splitlines() if line.startswith("Vclk "))
    fields = re.search(r"PULSE\((.*)\)", line).group(1).split()
    written = [VDD if field == "{vdd}" else float(field.replace("n", "e-9")) for field in fields]

    values = trim.clock_pulse(VDD, False)
    assert values == pytest.approx(written, rel=1e-12)
    assert pulse_at(values, 19e-9) == VDD
    assert pulse_at(values, 22e-9) == 0
    assert pulse_at(values, trim.frame_ns(False) * 1e-9) == 0


def test_record_lengths():
    assert trim.frame_ns(False) == 120
    assert trim.frame_ns(True) == 1300
    assert trim.frame_ns(False, trim.LATE_DECISION_NS) == 220
    assert trim.frame_ns(True, trim.LATE_DECISION_NS) == 1400


# Judgement of the second frame

def two_frames(first, second, first_decision=30e-9, second_decision=50e-9, glitch=None, stop=1300e-9):
    """A chip frame released at 500.5 ns, then a bench frame released at 1200.5 ns.

    Each winner's win rises its decision after release and falls 50 ns into
    the next preset. glitch = (row, time) gives that row's win a 2 ns pulse.
    """
    time = np.linspace(0, stop, int(round(stop / 0.25e-9)) + 1)
    preset_b = ramp(time, 500e-9, 1e-9, 0, VDD) - ramp(time, 1000e-9, 1e-9, 0, VDD) + ramp(time, 1200e-9, 1e-9, 0, VDD)
    waves = {"preset_b": preset_b}
    for row in range(trim.ROWS):
        win = np.zeros_like(time)
        out = np.full_like(time, VDD)
        for winner, release, decision, preset in ((first, 500e-9, first_decision, 1000e-9),
                                                  (second, 1200e-9, second_decision, None)):
            if row == winner:
                win += ramp(time, release + decision, 1e-9, 0, VDD)
                out -= ramp(time, release, decision, 0, VDD - 0.3)
                if preset is not None:
                    win -= ramp(time, preset + 50e-9, 1e-9, 0, VDD)
                    out += ramp(time, preset, 1e-9, 0, VDD - 0.3)
            else:
                out -= ramp(time, release, 5e-9, 0, VDD - 1.2) - ramp(time, release + 30e-9, 10e-9, 0, VDD - 1.2)
        if glitch is not None and glitch[0] == row:
            win += ramp(time, glitch[1], 0.5e-9, 0, VDD) - ramp(time, glitch[1] + 2e-9, 0.5e-9, 0, VDD)
        waves[f"win{row}"] = win
        waves[f"out{row}"] = out
    return time, waves


def test_second_frame_known_answer():
    frame = trim.judge_after_lead_in(*two_frames(3, 0), VDD, 0)
    assert frame.correct
    assert frame.release_s == pytest.approx(1200.5e-9, abs=0.01e-9)
    assert frame.decision_s == pytest.approx(50e-9, abs=0.05e-9)
    assert frame.sample_s == pytest.approx(1300e-9)


def test_second_frame_with_the_late_window():
    frame = trim.judge_after_lead_in(*two_frames(3, 0, second_decision=150e-9, stop=1400e-9), VDD, 0)
    assert frame.correct
    assert frame.decision_s == pytest.approx(150e-9, abs=0.05e-9)
    assert frame.sample_s == pytest.approx(1400e-9)


def test_only_the_second_frame_counts():
    time, waves = two_frames(3, 0)
    assert not trim.judge_after_lead_in(time, waves, VDD, 3).correct

    # a loser glitch in the chip frame does not count, one in the bench frame does
    assert trim.judge_after_lead_in(*two_frames(3, 0, glitch=(5, 700e-9)), VDD, 0).correct
    frame = trim.judge_after_lead_in(*two_frames(3, 0, glitch=(5, 1250e-9)), VDD, 0)
    assert not frame.correct
    assert "win5" in frame.why


def test_record_without_a_chip_frame_fails():
    time, waves = two_frames(3, 0)
    waves["preset_b"] = ramp(time, 1200e-9, 1e-9, 0, VDD)
    with pytest.raises(ValueError):
        trim.judge_after_lead_in(time, waves, VDD, 0)


def test_short_missing_and_garbled_records_fail():
    with pytest.raises(ValueError):
        trim.judge_after_lead_in(*two_frames(3, 0, stop=1000e-9), VDD, 0)
    with pytest.raises(ValueError):
        trim.judge_after_lead_in(*two_frames(3, 0, stop=1350e-9), VDD, 0)

    time, waves = two_frames(3, 0)
    del waves["out4"]
    with pytest.raises(RecordError):
        trim.judge_after_lead_in(time, waves, VDD, 0)

    time, waves = two_frames(3, 0)
    waves["win2"][5000] = np.nan
    with pytest.raises(RecordError):
        trim.judge_after_lead_in(time, waves, VDD, 0)

    time, waves = two_frames(3, 0)
    del waves["preset_b"]
    with pytest.raises(ValueError):
        trim.judge_after_lead_in(time, waves, VDD, 0)


# The figure

class SearchBench:
    """Row 0 wins once its lead reaches a threshold, which a chip frame ahead may move."""

    def __init__(self, plain, preceded):
        self.thresholds = {False: plain, True: preceded}
        self.searches = []
        self.frames = 0

    def lead_search(self, row, vcm, codes, low, high, lead_in=False, widenings=trim.WIDENINGS):
        self.searches.append((row, vcm, codes, low, high, lead_in))
        threshold = self.thresholds[lead_in]
        if threshold is None:
            return None

        def wins_at(lead):
            self.frames += 1
            return lead >= threshold

        return trim.least_winning_lead(wins_at, low, high, widenings=widenings)


def measure(bench, capsys):
    plain = bench.lead_search(0, trim.VCAL, [trim.MID_CODE] * trim.ROWS, *trim.UNTRIMMED_BRACKET)
    bench.searches.clear()
    bench.frames = 0
    trim.measure_start(bench, trim.Report(), plain)
    return capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("plain, preceded, printed", [
    (1.213e-3, 1.362e-3, "0.150"),
    (1.362e-3, 1.213e-3, "-0.150"),
    (-0.48e-3, -0.48e-3, "0.000"),
])
def test_start_lead_error_known_answer(capsys, plain, preceded, printed):
    bench = SearchBench(plain, preceded)
    assert measure(bench, capsys) == [f"start_lead_error_mv = {printed}"]
    (row, vcm, codes, low, high, lead_in), = bench.searches
    assert (row, vcm, codes, lead_in) == (0, trim.VCAL, [trim.MID_CODE] * trim.ROWS, True)

    # the bracket is centred on the lead from the operating point, on its grid
    found = trim.least_winning_lead(lambda lead: lead >= plain, *trim.UNTRIMMED_BRACKET)
    assert (low, high) == pytest.approx((found - 0.2e-3, found + 0.2e-3), abs=1e-12)


@pytest.mark.parametrize("shift, printed", [(0.1e-3, "0.100"), (-0.08e-3, "-0.100"), (0.0, "0.000")])
def test_start_lead_near_costs_three_frames(capsys, shift, printed):
    bench = SearchBench(1.213e-3, 1.213e-3 + shift)
    assert measure(bench, capsys) == [f"start_lead_error_mv = {printed}"]
    assert bench.frames == 3


@pytest.mark.parametrize("shift, printed", [(4.1e-3, "4.100"), (-4.1e-3, "-4.100")])
def test_start_lead_far_off_widens_to_it(capsys, shift, printed):
    bench = SearchBench(1.213e-3, 1.213e-3 + shift)
    assert measure(bench, capsys) == [f"start_lead_error_mv = {printed}"]
    assert bench.frames > 3


def test_start_lead_out_of_reach_leaves_the_figure_out(capsys):
    lines = measure(SearchBench(1.213e-3, 40e-3), capsys)
    assert len(lines) == 1 and lines[0].startswith("start_lead_error_mv not printed")


def test_no_lead_leaves_the_figure_out(capsys):
    lines = measure(SearchBench(1.2e-3, None), capsys)
    assert len(lines) == 1 and lines[0].startswith("start_lead_error_mv not printed")

    bench = SearchBench(None, 1.2e-3)
    lines = measure(bench, capsys)
    assert len(lines) == 1 and lines[0].startswith("start_lead_error_mv not printed")
    assert bench.searches == []


def test_start_lead_error_rejects_garbled_leads():
    assert trim.start_lead_error(1.25e-3, 1.40e-3) == pytest.approx(0.15e-3)
    assert trim.start_lead_error(None, 1.40e-3) is None
    with pytest.raises(ValueError):
        trim.start_lead_error(math.nan, 1.40e-3)
    with pytest.raises(ValueError):
        trim.start_lead_error(1.25e-3, math.inf)
