import shutil
from pathlib import Path

import numpy as np
import pytest

from dapsel.frames import (TROUGH_NAMES, judge, losing_bright_row, main, slicer_threshold,
                           trough_figures)
from dapsel.waves import RecordError, read_wrdata
from tests.frame_waves import PERIOD, VDD, frames, ramp
from tests.test_frames import write_record

CASES = Path(__file__).resolve().parent / "cases"

# In twospot_threshold.txt row k is bright and row k + 1 sits 3 mV below it in
# frame k, and the spare slicer's win is vdd - 2 ramp, which meets the ramp
# at exactly 0.6 V.
THRESHOLD = 0.6


def deepen(time, waves, frame, row, dip):
    """Sends one loser's out down to `dip` in place of the usual 1.2 V."""
    release = frame * PERIOD + 500.5e-9
    extra = 1.2 - dip
    waves[f"out{row}"] = (waves[f"out{row}"] - ramp(time, release, 5e-9, 0, extra)
                          + ramp(time, release + 30e-9, 10e-9, 0, extra))


def two_spot(dips=(0.8, 0.9)):
    time, waves = frames([0, 1])
    for frame, dip in enumerate(dips):
        deepen(time, waves, frame, frame + 1, dip)
    return time, waves


def trough_record():
    return read_wrdata(CASES / "twospot_threshold.txt", TROUGH_NAMES)


def margin_of(time, waves, input_time, inputs):
    return trough_figures(judge(time, waves, VDD, PERIOD, [0, 1]), time, waves, input_time, inputs)


def test_known_margin():
    result = margin_of(*two_spot(), *trough_record())
    assert result["vm_v"] == pytest.approx(THRESHOLD, abs=1e-6)
    assert result["bright_trough_v"] == pytest.approx(0.8, abs=1e-3)
    assert result["trough_margin_v"] == pytest.approx(0.2, abs=1e-3)


@pytest.mark.parametrize("dips", [(0.8, 0.9), (0.9, 0.8)])
def test_worst_frame_in_both_orders(dips):
    result = margin_of(*two_spot(dips), *trough_record())
    assert result["trough_margin_v"] == pytest.approx(0.2, abs=1e-3)


def test_trough_below_threshold_is_negative():
    result = margin_of(*two_spot((0.5, 0.9)), *trough_record())
    assert result["trough_margin_v"] == pytest.approx(-0.1, abs=1e-3)


def test_dark_row_lower_than_the_bright_one_is_not_taken():
    time, waves = two_spot()
    deepen(time, waves, 0, 5, 0.4)
    result = margin_of(time, waves, *trough_record())
    assert result["bright_trough_v"] == pytest.approx(0.8, abs=1e-3)


@pytest.mark.parametrize("inputs, expected, row", [
    ([1.0, 1.3, 1.297, 1.0, 1.0, 1.0, 1.0, 1.0], 1, 2),
    ([1.297, 1.3, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], 1, 0),
    ([1.0, 1.3, 1.0, 1.0, 1.0, 1.0, 1.0, 1.297], 7, 1),
])
def test_losing_bright_row_is_the_highest_loser(inputs, expected, row):
    assert losing_bright_row(inputs, expected) == row


def test_losers_level_at_the_top_give_no_row():
    assert losing_bright_row([1.3, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0], 0) is None


def test_frame_without_release_voids_the_margin():
    time, waves = two_spot()
    waves["preset_b"][time > 1.2 * PERIOD] = 0.0
    result = margin_of(time, waves, *trough_record())
    assert result["bright_trough_v"] is None
    assert result["trough_margin_v"] is None


def test_threshold_never_met_voids_the_margin():
    input_time, inputs = trough_record()
    inputs["threshold_in"] = inputs["threshold_in"] / 2
    inputs["threshold_win"] = np.full_like(input_time, VDD)
    result = margin_of(*two_spot(), input_time, inputs)
    assert result["vm_v"] is None
    assert result["trough_margin_v"] is None


def test_falling_ramp_fails():
    input_time, inputs = trough_record()
    with pytest.raises(RecordError):
        slicer_threshold(input_time, inputs["threshold_in"][::-1], inputs["threshold_win"])


def test_missing_vector_fails():
    input_time, inputs = trough_record()
    del inputs["threshold_win"]
    with pytest.raises(RecordError):
        margin_of(*two_spot(), input_time, inputs)


@pytest.mark.parametrize("case", ["twospot_garbled.txt", "twospot_no_threshold.txt"])
def test_garbled_record_fails(case):
    with pytest.raises(RecordError):
        read_wrdata(CASES / case, TROUGH_NAMES)


def run_main(folder, monkeypatch, capsys):
    time, waves = two_spot()
    write_record(folder / "frames.txt", time, waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    main(["--frames", "2"])
    return capsys.readouterr().out


def test_main_prints_the_margin(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "twospot_threshold.txt", tmp_path / "twospot.txt")
    printed = run_main(tmp_path, monkeypatch, capsys)
    assert "trough_margin_v = 0.2" in printed
    assert "vm_v = 0.6" in printed


def test_main_without_the_second_record_prints_no_margin(tmp_path, monkeypatch, capsys):
    printed = run_main(tmp_path, monkeypatch, capsys)
    assert "trough_margin_v" not in printed
    assert "correct_fraction = 1" in printed


def test_main_with_an_empty_second_record_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "twospot.txt").write_text("")
    with pytest.raises(RecordError):
        run_main(tmp_path, monkeypatch, capsys)
