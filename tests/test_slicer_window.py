from pathlib import Path

import pytest

from dapsel import array, slicer_window
from dapsel.slicer_window import BenchError, read_vm, window_distance

CASES = Path(__file__).resolve().parent / "cases"
WINDOWS = {"tt": (0.6, 1.3)}


def case(name):
    return (CASES / name).read_text()


# Window distance

def test_known_distance():
    result = window_distance(0.8, "tt", WINDOWS)
    assert result["low_distance_v"] == pytest.approx(0.2, abs=1e-9)
    assert result["high_distance_v"] == pytest.approx(0.5, abs=1e-9)
    assert result["window_distance_v"] == pytest.approx(0.2, abs=1e-9)
    assert (result["window_low_v"], result["window_high_v"]) == (0.6, 1.3)


@pytest.mark.parametrize("vm, least", [(0.7, 0.1), (1.25, 0.05), (1.1, 0.2), (0.65, 0.05)])
def test_nearer_edge_in_both_orders(vm, least):
    assert window_distance(vm, "tt", WINDOWS)["window_distance_v"] == pytest.approx(least, abs=1e-9)


@pytest.mark.parametrize("vm, least", [(0.5, -0.1), (1.45, -0.15)])
def test_outside_the_window_is_negative(vm, least):
    assert window_distance(vm, "tt", WINDOWS)["window_distance_v"] == pytest.approx(least, abs=1e-9)


def test_project_windows():
    result = window_distance(0.6757, "ss_cold")
    assert result["low_distance_v"] == pytest.approx(0.0987, abs=1e-9)
    assert result["high_distance_v"] == pytest.approx(0.2013, abs=1e-9)


@pytest.mark.parametrize("corner", ["ff_cold", "", "TT"])
def test_corner_without_window_fails(corner):
    with pytest.raises(BenchError):
        window_distance(0.9, corner)


@pytest.mark.parametrize("vm", [None, float("nan"), float("inf")])
def test_no_threshold_fails(vm):
    with pytest.raises(BenchError):
        window_distance(vm, "tt", WINDOWS)


# ngspice output

def test_threshold_from_a_run():
    assert read_vm(case("slicer_window_run.log")) == pytest.approx(0.896023, abs=1e-9)


@pytest.mark.parametrize("name", ["slicer_window_failed.log", "slicer_window_garbled.log", "slicer_window_twice.log"])
def test_bad_output_fails(name):
    with pytest.raises(BenchError):
        read_vm(case(name))


def test_empty_output_fails():
    with pytest.raises(BenchError):
        read_vm("")


# Capacitance on out

def test_extracted_out_capacitance():
    farads = array.net_capacitance(case("slicer_extracted.spice"), "slicer", ["out"])["out"]
    assert farads == pytest.approx((0.27882 + 0.64742 + 0.07617) * 1e-15, rel=1e-6)


def test_renamed_out_fails():
    text = case("slicer_extracted.spice").replace(" out ", " in ")
    with pytest.raises(array.NetlistError):
        array.net_capacitance(text, "slicer", ["out"])


# Bench entry

def test_unknown_corner_fails_before_simulating(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "slicer_extracted.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "fs_cold")
    assert slicer_window.main() == 1
    assert "window_distance_v" not in capsys.readouterr().out


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert slicer_window.main() == 2
