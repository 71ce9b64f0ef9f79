import numpy as np
import pytest

from dapsel.release import NAMES, release_figures
from dapsel.waves import RecordError, read_wrdata

VDD = 1.8


def record(early=30e-6, settled=27.5e-6, kick=2e-3):
    """Two frames, releases at 0.5 and 1.5 us, the tail at `early` for 5 ns after each."""
    time = np.arange(0, 2.02e-6, 0.1e-9)
    preset_b = np.where((time % 1e-6) >= 0.5e-6, VDD, 0.0)
    after = (time % 1e-6) - 0.5e-6
    tail = np.where(after < 0, 0.0, np.where(after < 5e-9, early, settled))
    vb = 0.76 + np.where((after >= 0) & (after < 5e-9), kick, 0.0)
    waves = {name: np.zeros_like(time) for name in NAMES}
    waves.update(preset_b=preset_b, tail=tail, vb=vb, vc=np.full_like(time, 0.25),
                 vt=np.full_like(time, 0.23))
    return time, waves


def test_known_answer():
    figures = release_figures(*record(), VDD)
    assert figures["tail_settled_ua"] == pytest.approx(27.5, rel=1e-3)
    assert figures["tail_error_pct"] == pytest.approx(9.09, abs=0.05)
    assert figures["vb_kick_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["switch_drop_mv"] == pytest.approx(20.0, abs=0.01)


def test_low_tail_gives_negative_error():
    figures = release_figures(*record(early=13.75e-6), VDD)
    assert figures["tail_error_pct"] == pytest.approx(-50, abs=0.1)


def test_switch_drop_is_vc_above_the_tail_node():
    time, waves = record()
    waves["vt"] = np.full_like(time, 0.27)
    assert release_figures(time, waves, VDD)["switch_drop_mv"] == pytest.approx(-20.0, abs=0.01)


def test_one_release_is_not_enough():
    time, waves = record()
    waves["preset_b"] = np.where(time >= 1.5e-6, VDD, 0.0)
    with pytest.raises(RecordError):
        release_figures(time, waves, VDD)


def test_record_ending_early_fails():
    time, waves = record()
    keep = time < 1.7e-6
    with pytest.raises(RecordError):
        release_figures(time[keep], {name: value[keep] for name, value in waves.items()}, VDD)


def test_missing_and_garbled_records(tmp_path):
    with pytest.raises(RecordError):
        read_wrdata(tmp_path / "none.txt", NAMES)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\n1e-9 nan 3\n")
    with pytest.raises(RecordError):
        read_wrdata(garbled, NAMES)
