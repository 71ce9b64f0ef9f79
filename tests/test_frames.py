import numpy as np
import pytest

from dapsel.frames import RECORD_NAMES, expected_rows, figures, judge, judge_frame, main
from dapsel.waves import RecordError, crossings, read_wrdata
from tests.frame_waves import PERIOD, VDD, frames, short_frame


def test_crossings_known_times():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 0.0, 2.0])
    assert crossings(time, values, 0.5, +1) == pytest.approx([0.25, 2.25])
    assert crossings(time, values, 0.5, -1) == pytest.approx([1.75])


def test_decision_time_and_levels():
    time, waves = frames([0, 1], decision=(20e-9,))
    result = figures(judge(time, waves, VDD, PERIOD, [0, 1]))
    assert result["correct_fraction"] == 1
    # win crosses vdd/2 exactly 20 ns after preset_b does
    assert result["decision_ns"] == pytest.approx(20.0, abs=0.05)
    assert result["lowest_loser_v"] == pytest.approx(1.2, abs=1e-3)
    assert result["winner_low_v"] == pytest.approx(0.3, abs=1e-3)
    assert result["hold_ns"] == pytest.approx(0.6 - 0.5, abs=0.05)


@pytest.mark.parametrize("delays", [(10e-9, 30e-9), (30e-9, 10e-9)])
def test_worst_decision_in_both_orders(delays):
    time, waves = frames([2, 3], decision=delays)
    result = figures(judge(time, waves, VDD, PERIOD, [2, 3]))
    assert result["decision_ns"] == pytest.approx(30.0, abs=0.05)


def test_loser_glitch_makes_frame_wrong():
    time, waves = frames([0, 1], glitch=(1, 5))
    result = judge(time, waves, VDD, PERIOD, [0, 1])
    assert [frame.correct for frame in result] == [True, False]
    assert "win5" in result[1].why
    assert figures(result)["correct_fraction"] == 0.5


def test_wrong_winner_voids_decision():
    time, waves = frames([0, 1])
    result = judge(time, waves, VDD, PERIOD, [0, 2])
    assert not result[1].correct
    summary = figures(result)
    assert summary["decision_ns"] is None
    assert summary["correct_fraction"] == 0.5


def test_expected_rows():
    assert expected_rows("rotate", 9) == [0, 1, 2, 3, 4, 5, 6, 7, 0]
    assert expected_rows("3,3", 2) == [3, 3]
    with pytest.raises(RecordError):
        expected_rows("3,9", 2)
    with pytest.raises(RecordError):
        expected_rows("3", 2)


def write_record(path, time, waves):
    columns = []
    for name in RECORD_NAMES:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns))


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    time, waves = frames([0, 1])
    write_record(tmp_path / "frames.txt", time, waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert main(["--frames", "2"]) == 0
    printed = capsys.readouterr().out
    assert "correct_fraction = 1" in printed
    assert "decision_ns = 20" in printed


def test_main_void_figure_has_no_value(tmp_path, monkeypatch, capsys):
    time, waves = frames([0, 1])
    write_record(tmp_path / "frames.txt", time, waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    main(["--frames", "2", "--expect", "0,2"])
    printed = capsys.readouterr().out
    assert "decision_ns void" in printed
    assert "decision_ns =" not in printed


def test_short_record_fails(tmp_path, monkeypatch):
    time, waves = frames([0])
    write_record(tmp_path / "frames.txt", time, waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(RecordError):
        main(["--frames", "2"])


@pytest.mark.parametrize("text", ["", "0 1.0 0.5\n1 1.0\n", "0 1 0 nan\n1 1 1 2\n"])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "frames.txt"
    path.write_text(text)
    with pytest.raises(RecordError):
        read_wrdata(path, ["a", "b"])


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        read_wrdata(tmp_path / "absent.txt", ["a"])


# Frames sampled at their end (trim bench)

def judge_short(time, waves, row):
    return judge_frame(time, waves, VDD, time[0], time[-1], row, sample=time[-1])


def test_short_frame_counts_the_winner():
    time, waves = short_frame(2)
    frame = judge_short(time, waves, 2)
    assert frame.correct
    assert frame.decision_s == pytest.approx(50e-9, abs=1e-9)
    assert frame.lowest_loser_v == pytest.approx(1.2, abs=1e-3)
    assert frame.hold_s is None
    assert not judge_short(time, waves, 3).correct


def test_short_frame_loser_brief_crossing_makes_frame_wrong():
    time, waves = short_frame(2)
    waves["win5"][300] = 0.95
    assert not judge_short(time, waves, 2).correct
    waves["win5"][300] = 0.85
    assert judge_short(time, waves, 2).correct


def test_short_frame_winner_that_falls_back_does_not_win():
    time, waves = short_frame(4)
    waves["win4"][-1] = 0.3
    frame = judge_short(time, waves, 4)
    assert not frame.correct
    assert frame.decision_s is None


def test_short_frame_without_release_is_wrong():
    time, waves = short_frame(1)
    waves["preset_b"][:] = 0.0
    frame = judge_short(time, waves, 1)
    assert not frame.correct
    assert "preset" in frame.why


@pytest.mark.parametrize("garble", ["empty", "nan", "missing", "short"])
def test_garbled_short_frame_fails(garble):
    time, waves = short_frame(1)
    if garble == "empty":
        waves["win3"] = np.array([])
    elif garble == "nan":
        waves["out6"][10] = np.nan
    elif garble == "missing":
        del waves["win7"]
    else:
        waves["win0"] = waves["win0"][:50]
    with pytest.raises(RecordError):
        judge_short(time, waves, 1)


def test_sampling_moment_outside_the_frame_fails():
    time, waves = short_frame(1)
    with pytest.raises(RecordError):
        judge_frame(time, waves, VDD, time[0], time[-1], 1, sample=time[-1] + 1e-9)
    with pytest.raises(RecordError):
        judge_frame(time, waves, VDD, time[0], time[-1], 1, sample=100e-9)
