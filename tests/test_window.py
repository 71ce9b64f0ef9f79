import numpy as np
import pytest

from dapsel.frames import figures, judge, main, window_figures
from dapsel.waves import RecordError
from tests.frame_waves import PERIOD, VDD, frames
from tests.test_frames import write_record

# frames() rests the winner's out at 0.3 V and dips every loser to 1.2 V, so
# the window for V_M runs from 0.45 V to 1.1 V.


def threshold_record(vm):
    """A spare slicer on a ramp whose win meets the ramp at exactly vm."""
    time = np.linspace(0, 2 * PERIOD, 401)
    ramp = VDD * time / time[-1]
    win = np.clip(vm + 2 * (vm - ramp), 0, VDD)
    return time, {"threshold_in": ramp, "threshold_win": win}


def window_of(vm, dip=1.2):
    time, waves = frames([0, 1], dip=dip)
    summary = figures(judge(time, waves, VDD, PERIOD, [0, 1]))
    return window_figures(summary, *threshold_record(vm))


def test_known_window():
    result = window_of(0.6)
    assert result["vm_v"] == pytest.approx(0.6, abs=1e-6)
    assert result["window_low_v"] == pytest.approx(0.45, abs=1e-3)
    assert result["window_high_v"] == pytest.approx(1.1, abs=1e-3)
    assert result["window_margin_v"] == pytest.approx(0.15, abs=1e-3)


@pytest.mark.parametrize("vm, margin", [(0.55, 0.10), (0.95, 0.15), (1.05, 0.05), (0.40, -0.05), (1.20, -0.10)])
def test_nearer_edge_in_both_orders(vm, margin):
    assert window_of(vm)["window_margin_v"] == pytest.approx(margin, abs=1e-3)


def test_lower_losers_close_the_top():
    result = window_of(0.6, dip=0.65)
    assert result["window_high_v"] == pytest.approx(0.55, abs=1e-3)
    assert result["window_margin_v"] == pytest.approx(-0.05, abs=1e-3)


def test_missing_winner_voids_the_margin():
    summary = {"winner_low_v": None, "lowest_loser_v": 1.2}
    result = window_figures(summary, *threshold_record(0.6))
    assert result["vm_v"] == pytest.approx(0.6, abs=1e-6)
    assert result["window_margin_v"] is None


def test_missing_vector_fails():
    time, inputs = threshold_record(0.6)
    del inputs["threshold_win"]
    with pytest.raises(RecordError):
        window_figures({"winner_low_v": 0.3, "lowest_loser_v": 1.2}, time, inputs)


def run_main(folder, monkeypatch, capsys, record=None):
    time, waves = frames([0, 1])
    write_record(folder / "frames.txt", time, waves)
    if record is not None:
        (folder / "threshold.txt").write_text(record)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    main(["--frames", "2", "--window"])
    return capsys.readouterr().out


def test_main_prints_the_window(tmp_path, monkeypatch, capsys):
    time, inputs = threshold_record(0.6)
    rows = np.column_stack([time, inputs["threshold_in"], time, inputs["threshold_win"]])
    printed = run_main(tmp_path, monkeypatch, capsys, "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows))
    assert "window_margin_v = 0.15" in printed
    assert "vm_v = 0.6" in printed


@pytest.mark.parametrize("record", [None, "", "0 0.1 0\n1e-6 oops 1e-6 0.2\n"])
def test_main_without_a_readable_record_fails(tmp_path, monkeypatch, capsys, record):
    with pytest.raises((RecordError, FileNotFoundError)):
        run_main(tmp_path, monkeypatch, capsys, record)
