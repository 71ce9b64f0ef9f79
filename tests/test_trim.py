import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from dapsel import trim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.8


# Bisection

def threshold(value):
    calls = []

    def wins_at(lead):
        calls.append(lead)
        return lead >= value

    return wins_at, calls


@pytest.mark.parametrize("value", [1.234e-3, -2.113e-3, 0.02e-3])
def test_bisection_finds_threshold_within_resolution(value):
    wins_at, calls = threshold(value)
    found = trim.least_winning_lead(wins_at, -3.2e-3, 3.2e-3)
    assert value <= found <= value + trim.RESOLUTION
    assert len(calls) == 7


def test_bisection_widens_past_the_bracket():
    wins_at, calls = threshold(7.31e-3)
    found = trim.least_winning_lead(wins_at, -3.2e-3, 3.2e-3)
    assert 7.31e-3 <= found <= 7.31e-3 + trim.RESOLUTION

    wins_at, calls = threshold(-9.02e-3)
    found = trim.least_winning_lead(wins_at, -3.2e-3, 3.2e-3)
    assert -9.02e-3 <= found <= -9.02e-3 + trim.RESOLUTION


def test_bisection_gives_none_when_row_never_wins_or_always_wins():
    assert trim.least_winning_lead(lambda lead: False, -3.2e-3, 3.2e-3) is None
    assert trim.least_winning_lead(lambda lead: True, -3.2e-3, 3.2e-3) is None


def test_bisection_rejects_a_bracket_below_resolution():
    with pytest.raises(ValueError):
        trim.least_winning_lead(lambda lead: True, 0.0, 0.01e-3)


# Regeneration fit

def regeneration_frame(tau, start_split=1e-3):
    time_s = np.linspace(0, 100e-9, 2001)
    release, trough = 10e-9, 16e-9
    common = np.where(
        time_s < release,
        1.78,
        np.where(time_s < trough, 1.78 - 0.4 * (time_s - release) / (trough - release), 1.38),
    )
    split = np.minimum(start_split * np.exp((time_s - trough) / tau), 1.4)
    winner = common - split * 7 / 8
    others = [common + split / 8] * 7
    return time_s, winner, others, release, trough


@pytest.mark.parametrize("tau", [3e-9, 6e-9])
def test_tau_fit_on_synthetic_exponential(tau):
    time_s, winner, others, release, trough = regeneration_frame(tau)
    fitted, trough_found = trim.fit_tau(time_s, winner, others, release)
    assert fitted == pytest.approx(tau, rel=0.01)
    assert trough_found == pytest.approx(trough, abs=0.2e-9)


def test_tau_fit_gives_none_when_split_shrinks():
    time_s, winner, others, release, _ = regeneration_frame(-3e-9, start_split=0.2)
    assert trim.fit_tau(time_s, winner, others, release) is None


def test_tau_fit_rejects_garbled_waveform():
    time_s, winner, others, release, _ = regeneration_frame(3e-9)
    winner[500] = np.nan
    with pytest.raises(ValueError):
        trim.fit_tau(time_s, winner, others, release)
    with pytest.raises(ValueError):
        trim.fit_tau(time_s, winner[:-5], others, release)


# Calibration round pattern

def frame_with_winner(row, points=200):
    wins = [np.zeros(points) for _ in range(trim.ROWS)]
    wins[row][points // 2:] = VDD
    return wins


def test_end_pattern_reads_every_win_at_the_end():
    wins = frame_with_winner(2)
    assert trim.end_pattern(wins, VDD) == [False, False, True, False, False, False, False, False]
    wins[6][-1] = 1.0
    assert trim.end_pattern(wins, VDD) == [False, False, True, False, False, False, True, False]


@pytest.mark.parametrize("garble", ["empty", "nan", "missing", "short"])
def test_garbled_pattern_fails(garble):
    wins = frame_with_winner(1)
    if garble == "empty":
        wins[3] = np.array([])
    elif garble == "nan":
        wins[6][10] = np.nan
    elif garble == "missing":
        wins = wins[:-1]
    else:
        wins[0] = wins[0][:50]
    with pytest.raises(ValueError):
        trim.end_pattern(wins, VDD)


# Worst pick

def test_worst_takes_largest_in_both_orders():
    assert trim.worst([1.0e-3, 2.5e-3, -0.4e-3]) == 2.5e-3
    assert trim.worst([2.5e-3, 1.0e-3, -0.4e-3]) == 2.5e-3
    assert trim.worst([-0.4e-3, 1.0e-3, 2.5e-3]) == 2.5e-3


def test_worst_is_void_when_a_row_has_no_measure():
    assert trim.worst([1.0e-3, None, 0.5e-3]) is None


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf, 1.0]])
def test_worst_rejects_garbled_values(values):
    with pytest.raises(ValueError):
        trim.worst(values)


# Round rule

def test_round_rule_on_recorded_sequences():
    for case in json.loads((CASES / "round_sequences.json").read_text()):
        codes, won = [trim.MID_CODE] * trim.ROWS, [False] * trim.ROWS
        for pattern in case["patterns"]:
            codes, won = trim.calibration_round(codes, won, pattern)
        assert codes == case["codes"], case["name"]
        assert won == case["won"], case["name"]


def model_patterns(favour_mv, lsb_mv=1.0):
    def pattern_at(codes):
        levels = [favour + (code - trim.MID_CODE) * lsb_mv for favour, code in zip(favour_mv, codes)]
        best = max(range(len(levels)), key=lambda row: levels[row])
        return [row == best for row in range(len(levels))]

    return pattern_at


def test_calibration_stops_when_every_row_has_won():
    codes, rounds = trim.calibrate(model_patterns([3.5, 0.1, 0.3, 0.55, 0.8, 1.05, 1.25, 1.45]))
    assert rounds == 13
    assert codes == [12, 15, 15, 15, 15, 15, 14, 14]


def test_calibration_cap_reports_65():
    calls = []

    def pattern_at(codes):
        calls.append(list(codes))
        row = len(calls) % 7
        return [other == row for other in range(trim.ROWS)]

    codes, rounds = trim.calibrate(pattern_at)
    assert rounds == 65
    assert len(calls) == 64
    assert codes[7] == trim.MID_CODE


# Noise band

def test_decision_bandwidth_limits():
    tau = 3e-9
    assert trim.decision_bandwidth(0.0, tau) == pytest.approx(1 / (4 * tau))
    assert trim.decision_bandwidth(10e-9, 1e-15) == pytest.approx(1 / (2 * 10e-9), rel=1e-5)


def test_band_rms_of_white_noise():
    frequency = np.logspace(2, 10, 161)
    density = np.full_like(frequency, 10e-9)
    assert trim.band_rms(frequency, density, 1e3, 1e6) == pytest.approx(10e-9 * math.sqrt(1e6 - 1e3), rel=1e-3)


def test_band_rms_rejects_garbled_spectrum():
    frequency = np.logspace(2, 10, 161)
    density = np.full_like(frequency, 10e-9)
    density[40] = np.nan
    with pytest.raises(ValueError):
        trim.band_rms(frequency, density, 1e3, 1e6)
    with pytest.raises(ValueError):
        trim.band_rms(frequency[:0], density[:0], 1e3, 1e6)
    with pytest.raises(ValueError):
        trim.band_rms(frequency, np.full_like(frequency, 10e-9), 1e3, 1e11)


# Testbench deck

def test_deck_wires_core_ports_in_order(tmp_path):
    deck = tmp_path / "trim.sp"
    trim.write_deck(deck, "header.spice", ["cells.spice"], ROOT)
    text = deck.read_text()

    core = (ROOT / "spice" / "dapsel_core.sp").read_text()
    ports = re.search(r"^\.subckt dapsel_core (.*)$", core, re.M).group(1).split()
    instance = re.search(r"^Xdut (.*) dapsel_core$", text, re.M).group(1).split()
    assert instance == ["vdd" if port == "vdd" else "0" if port == "vss" else port for port in ports]

    assert "Vtrim4 trim4 0 {1*vdd}" in text
    assert "Vtrim0 trim0 0 {0*vdd}" in text
    assert text.startswith("*")


def expand_includes(path, skip):
    text = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            if Path(fields[1]) not in skip:
                text += expand_includes(fields[1], skip)
        else:
            text.append(line)
    return text


def test_deck_takes_wta_array_from_the_netlist_alone(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt wta_array vdd vss\n.ends wta_array\n")
    deck = tmp_path / "trim.sp"
    trim.write_deck(deck, header, [netlist], ROOT)

    text = deck.read_text()
    assert f".include {netlist}" in text.splitlines()
    assert "spice/wta_array" not in text

    # every level that the deck includes itself, without the supplied netlist
    own = expand_includes(deck, {netlist, header})
    assert any(line.startswith(".subckt dapsel_core") for line in own)
    assert not [line for line in own if re.match(r"\s*\.subckt\s+wta_array\b", line, re.I)]


def test_code_bits_put_lsb_first():
    assert trim.code_bits(16) == [0, 0, 0, 0, 1]
    assert trim.code_bits(5) == [1, 0, 1, 0, 0]
    with pytest.raises(ValueError):
        trim.code_bits(32)


def test_bench_fails_without_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main() != 0


# Two spots

def test_two_spot_frames_cover_every_neighbouring_pair_in_both_orders():
    pairs = trim.two_spot_frames()
    assert len(pairs) == 14
    assert len(set(pairs)) == 14
    for bright, dim in pairs:
        assert abs(bright - dim) == 1
        assert (dim, bright) in pairs


def test_two_spot_inputs():
    inputs = trim.two_spot_inputs(3, 2)
    assert inputs[3] == pytest.approx(1.300)
    assert inputs[2] == pytest.approx(1.297)
    assert inputs[3] - inputs[2] == pytest.approx(3e-3)
    assert [level for row, level in enumerate(inputs) if row not in (2, 3)] == [1.0] * 6
    with pytest.raises(ValueError):
        trim.two_spot_inputs(4, 4)
    with pytest.raises(ValueError):
        trim.two_spot_inputs(7, 8)


def test_two_spot_inputs_take_a_split():
    inputs = trim.two_spot_inputs(2, 3, 4e-3)
    assert inputs[2] == trim.SPOT_BRIGHT
    assert inputs[3] == pytest.approx(trim.SPOT_BRIGHT - 4e-3)
    assert inputs[0] == trim.SPOT_DARK


# Two-spot split

def pair_offsets(offsets):
    """Bright row wins when its lead over the dim row beats the pair's offset; counts the frames."""
    calls = []

    def wins_at(bright, dim, split):
        calls.append((bright, dim, split))
        return split >= offsets[(bright, dim)]

    return wins_at, calls


def offsets_of(handicaps):
    return {(a, b): handicaps[a] - handicaps[b] for a in range(trim.ROWS) for b in range(trim.ROWS) if a != b}


def test_split_known_answer_in_both_orders():
    handicaps = [0.0, 2.41e-3, -0.73e-3, 1.0e-3, 1.0e-3, -3.62e-3, 0.2e-3, 0.0]
    wins_at, calls = pair_offsets(offsets_of(handicaps))
    splits = trim.two_spot_splits(wins_at)
    assert len(splits) == 14
    for (bright, dim), split in splits.items():
        offset = handicaps[bright] - handicaps[dim]
        assert offset <= split <= offset + trim.SPLIT_RESOLUTION + 1e-12, (bright, dim)
    assert splits[(0, 1)] < 0 < splits[(1, 0)]
    assert trim.worst(splits.values()) == splits[(4, 5)]
    assert splits[(4, 5)] == pytest.approx(4.62e-3, abs=trim.SPLIT_RESOLUTION)


def test_split_worst_in_either_order():
    wins_at, _ = pair_offsets(offsets_of([0.0, 1.5e-3, 0, 0, 0, 0, 0, 0]))
    forward = trim.worst(trim.two_spot_splits(wins_at).values())
    wins_at, _ = pair_offsets(offsets_of([1.5e-3, 0.0, 0, 0, 0, 0, 0, 0]))
    backward = trim.worst(trim.two_spot_splits(wins_at).values())
    assert forward == pytest.approx(1.5e-3, abs=trim.SPLIT_RESOLUTION)
    assert backward == pytest.approx(1.5e-3, abs=trim.SPLIT_RESOLUTION)


def test_split_centred_on_the_leads_costs_few_frames():
    handicaps = [0.3e-3, 1.1e-3, -0.2e-3, 0.9e-3, 0.0, 0.5e-3, -0.6e-3, 0.4e-3]
    wins_at, calls = pair_offsets(offsets_of(handicaps))
    splits = trim.two_spot_splits(wins_at, leads=handicaps)
    assert len(calls) == 7 * (4 + 2)
    assert trim.worst(splits.values()) == pytest.approx(1.3e-3, abs=trim.SPLIT_RESOLUTION)


@pytest.mark.parametrize("sigma, width", [(0.027e-3, 1.6e-3), (0.6e-3, 1.6e-3), (1.2e-3, 3.2e-3), (2.5e-3, 6.4e-3)])
def test_split_width_follows_the_offset_spread(sigma, width):
    offsets = [sigma * value for value in (1, -1, 1, -1, 1, -1, 1, -1)]
    offsets = [offset * sigma / np.std(offsets, ddof=1) for offset in offsets]
    assert trim.split_width(offsets) == pytest.approx(width)


def test_split_width_without_every_offset_is_the_narrow_one():
    assert trim.split_width(None) == trim.SPLIT_WIDTH
    assert trim.split_width([1e-3, None, 0, 0, 0, 0, 0, 0]) == trim.SPLIT_WIDTH
    with pytest.raises(ValueError):
        trim.split_width([1e-3, math.inf, 0, 0, 0, 0, 0, 0])


@pytest.mark.parametrize("stray", [2.9e-3, -2.9e-3])
def test_split_far_from_the_leads_in_a_wide_bracket(stray):
    handicaps = [0.3e-3, 1.1e-3, -0.2e-3, 0.9e-3, 0.0, 0.5e-3, -0.6e-3, 0.4e-3]
    offsets = offsets_of(handicaps)
    offsets[(2, 3)] += stray
    offsets[(3, 2)] -= stray
    wins_at, calls = pair_offsets(offsets)
    splits = trim.two_spot_splits(wins_at, leads=handicaps, width=6.4e-3)
    assert len(calls) == 7 * (6 + 2)
    assert offsets[(2, 3)] <= splits[(2, 3)] <= offsets[(2, 3)] + trim.SPLIT_RESOLUTION
    assert offsets[(3, 2)] <= splits[(3, 2)] <= offsets[(3, 2)] + trim.SPLIT_RESOLUTION

    # the narrow bracket finds the same split only after widening
    wins_at, narrow = pair_offsets(offsets)
    assert trim.two_spot_splits(wins_at, leads=handicaps) == pytest.approx(splits, abs=trim.SPLIT_RESOLUTION)
    first_order = [call for call in narrow if call[:2] == (2, 3)]
    assert len(first_order) > 6


def test_split_is_void_when_a_pair_never_wins():
    offsets = offsets_of([0.0] * trim.ROWS)
    offsets[(3, 4)] = 50e-3
    wins_at, _ = pair_offsets(offsets)
    splits = trim.two_spot_splits(wins_at)
    assert splits[(3, 4)] is None
    assert trim.worst(splits.values()) is None


def test_split_rejects_a_garbled_lead():
    wins_at, _ = pair_offsets(offsets_of([0.0] * trim.ROWS))
    with pytest.raises(ValueError):
        trim.two_spot_splits(wins_at, leads=[0.0, math.nan, 0, 0, 0, 0, 0, 0])
    assert trim.split_centre([0.0, None, 0, 0, 0, 0, 0, 0], 0, 1) == 0.0
