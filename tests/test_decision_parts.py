import numpy as np
import pytest

from dapsel.decision_parts import decision_parts, main
from dapsel.waves import RecordError
from tests.frame_waves import PERIOD, VDD, frames
from tests.test_frames import write_record

# In frames() the winner's out falls linearly from 1.8 V to 0.3 V in 20 ns
# from release, every loser dips to 1.2 V and stays there until 30 ns, and
# win crosses vdd/2 exactly 20 ns after release. With V_M = 0.6 V the winner
# reaches v* = 1.2 V at 8 ns, is 0.35 V below the losers at 12.667 ns and
# reaches V_M at 16 ns.
KNOWN = {"fall_ns": 8.0, "split_ns": 4.667, "slew_ns": 3.333, "slicer_ns": 4.0}


def parts_of(winners=(0, 1), frame=0, vm=0.6, decision=(20e-9,)):
    time, waves = frames(list(winners), decision=decision)
    return decision_parts(time, waves, VDD, vm, frame, winners[frame])


def test_known_parts():
    parts = parts_of()
    for name, value in KNOWN.items():
        assert parts[name] == pytest.approx(value, abs=0.02)
    assert parts["v_star_v"] == pytest.approx(1.2, abs=1e-3)
    assert parts["decision_ns"] == pytest.approx(20.0, abs=0.02)
    assert sum(parts[name] for name in KNOWN) == pytest.approx(parts["decision_ns"], abs=1e-6)


def test_second_frame_and_other_row():
    parts = parts_of(winners=(3, 5), frame=1, decision=(10e-9, 30e-9))
    assert parts["fall_ns"] == pytest.approx(12.0, abs=0.02)
    assert parts["decision_ns"] == pytest.approx(30.0, abs=0.02)


def test_higher_threshold_moves_time_from_slew_to_slicer():
    low, high = parts_of(vm=0.6), parts_of(vm=0.75)
    assert high["slew_ns"] == pytest.approx(low["slew_ns"] - 2.0, abs=0.02)
    assert high["slicer_ns"] == pytest.approx(low["slicer_ns"] + 2.0, abs=0.02)


def test_threshold_above_the_split_end_is_out_of_order():
    with pytest.raises(RecordError):
        parts_of(vm=1.0)


def test_missing_vector_fails():
    time, waves = frames([0, 1])
    del waves["win0"]
    with pytest.raises(RecordError):
        decision_parts(time, waves, VDD, 0.6, 0, 0)


def test_main_reads_the_record(tmp_path, capsys):
    time, waves = frames([0, 1])
    write_record(tmp_path / "frames.txt", time, waves)
    assert main([str(tmp_path), "--vdd", str(VDD), "--vm", "0.6"]) == 0
    assert "fall_ns = 8.0" in capsys.readouterr().out


@pytest.mark.parametrize("text", [None, "", "0 1 0\n"])
def test_missing_or_garbled_record_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "frames.txt").write_text(text)
    with pytest.raises(RecordError):
        main([str(tmp_path), "--vdd", str(VDD), "--vm", "0.6"])
