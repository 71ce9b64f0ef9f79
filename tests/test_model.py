"""Model parameters, the model's runs in Icarus, and the calibration records."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dapsel import calibrations, model, trim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DECISION_BENCH = ROOT / "tests" / "model_decision_tb.sv"

# the known case: offsets in mV, step 1 mV, noise 0.01 mV
KNOWN_OFFSETS = (3.27, 0.12, 0.21, 0.33, 0.45, 0.52, 0.63, 0.74)
KNOWN_ROUNDS = 11
KNOWN_CODES = (12, 15, 15, 15, 15, 15, 15, 15)
KNOWN_LEADS = [0.50, 0.65, 0.55, 0.45, 0.30, 0.25, 0.15, -0.10]


def untrimmed_leads(offsets):
    return [max(value for other, value in enumerate(offsets) if other != row) - offsets[row]
            for row in range(len(offsets))]


# Offsets from the untrimmed leads

@pytest.mark.parametrize("order", [1, -1])
def test_offsets_recover_a_known_draw(order):
    handicap = np.array([0.9, -1.3, 0.4, 2.1, -0.6, 0.0, -0.2, 1.7])[::order]
    handicap -= handicap.mean()
    leads = [handicap[row] - min(np.delete(handicap, row)) for row in range(8)]
    offsets = model.row_offsets(leads)
    assert offsets == pytest.approx(list(-handicap), abs=1e-9)


def test_offsets_split_an_inconsistent_favourite_evenly():
    leads = [2.85, 2.65, 5.8, 0.2, 2.65, 8.65, -0.15, 1.8]
    offsets = model.row_offsets(leads)
    assert sum(offsets) == pytest.approx(0, abs=1e-9)
    assert offsets[6] - offsets[3] == pytest.approx(0.175, abs=1e-9)
    assert offsets[6] - offsets[2] == pytest.approx(5.8, abs=1e-9)
    assert offsets[6] - offsets[5] == pytest.approx(8.65, abs=1e-9)


@pytest.mark.parametrize("leads", [[1.0] * 7, [1.0] * 7 + [math.nan], [1.0] * 9])
def test_offsets_refuse_garbled_leads(leads):
    with pytest.raises(ValueError):
        model.row_offsets(leads)


# Decision time and gain

def known_frame():
    leads = untrimmed_leads(KNOWN_OFFSETS)
    return leads, model.RegenerationFrame(lead_mv=leads[0] + 1.0, fall_ns=4.0, tau_ns=3.0,
                                          decision_ns=4.0 + 3.0 * math.log(8), swing_mv=800.0)


def test_gain_reproduces_the_regeneration_frame():
    leads, frame = known_frame()
    parameters = model.parameters(leads, 1.0, frame, 0.01)
    assert parameters.gain == pytest.approx(100.0, rel=1e-9)
    assert parameters.step_mv == (1.0,) * 8
    assert parameters.hold_ns == 0.62
    assert model.decision_ns(parameters, 1.0) == pytest.approx(frame.decision_ns, rel=1e-9)
    assert model.decision_ns(parameters, 2.0) == pytest.approx(4.0 + 3.0 * math.log(4), rel=1e-9)


def test_decision_uses_the_noise_inside_it_and_never_beats_the_fall():
    leads, frame = known_frame()
    parameters = model.parameters(leads, 1.0, frame, 0.15)
    assert model.decision_ns(parameters, 0.05) == pytest.approx(4.0 + 3.0 * math.log(800 / 15), rel=1e-9)
    assert model.decision_ns(parameters, 20.0) == 4.0


def test_parameters_refuse_a_bad_step_or_frame():
    leads, frame = known_frame()
    with pytest.raises(ValueError):
        model.parameters(leads, -1.0, frame, 0.01)
    with pytest.raises(ValueError):
        model.parameters(leads, 1.0, model.RegenerationFrame(frame.lead_mv, 4.0, 3.0, 3.5, 800.0), 0.01)


def compile_decision_bench(folder):
    image = folder / "decision.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(DECISION_BENCH), str(ROOT / "rtl/dapsel_model.sv")],
                   check=True)
    return image


def test_model_decision_time_follows_its_equation(tmp_path):
    image = compile_decision_bench(tmp_path)
    text = model.run_image(tmp_path, image, [f"+model={CASES / 'model_decision.txt'}"])
    frames = [line.split()[1:] for line in text.splitlines() if line.startswith("frame ")]
    assert len(frames) == 6

    # fall 4 ns, tau 3 ns, swing 800 mV, gain 100, noise 0.15 mV, hold 0.62 ns
    def expected(lead):
        return max(4.0, 4.0 + 3.0 * math.log(800 / (100 * max(lead, 0.15))))

    for lead, row, decision, hold in frames:
        lead, row, decision, hold = float(lead), int(row), float(decision), float(hold)
        assert decision == pytest.approx(expected(max(lead, 0.0)), abs=2e-3)
        assert hold == pytest.approx(0.62, abs=2e-3)
        if lead > 0.15:
            assert row == 3
        elif lead < -0.15:
            assert row != 3
    assert float(frames[0][2]) == pytest.approx(10.238, abs=2e-3)


# Parameter files

def test_parameter_file_round_trip(tmp_path):
    leads, frame = known_frame()
    parameters = model.parameters(leads, 1.0, frame, 0.01)
    parameters.write(tmp_path / "model.txt")
    values = model.read_parameters(tmp_path / "model.txt").values()
    assert list(values) == model.NAMES
    assert list(values.values()) == pytest.approx(list(parameters.values().values()), rel=1e-8)


@pytest.mark.parametrize("name", ["model_params_garbled.txt", "model_params_missing.txt", "model_params_twice.txt"])
def test_bad_parameter_file_fails_in_python(name):
    with pytest.raises(ValueError):
        model.read_parameters(CASES / name)


@pytest.mark.parametrize("name", ["model_params_garbled.txt", "model_params_missing.txt", "model_params_twice.txt",
                                  "no_such_file.txt"])
def test_bad_parameter_file_fails_in_icarus(tmp_path, name):
    with pytest.raises(model.ModelError):
        model.run_trim(tmp_path, CASES / name)


# The model's trim run

def test_model_trim_known_case(tmp_path):
    trimmed = model.run_trim(tmp_path, CASES / "model_trim_known.txt")
    assert trimmed.rounds == KNOWN_ROUNDS
    assert trimmed.codes == KNOWN_CODES
    for level in model.TRIM_VCM:
        assert trimmed.leads_mv[level] == pytest.approx(KNOWN_LEADS, abs=1e-6)
    assert model.detectability(trimmed, 0.01) == pytest.approx(0.68, abs=1e-6)


def test_bench_output_is_read():
    trimmed = model.parse_bench((CASES / "model_trim_output.txt").read_text())
    assert trimmed.rounds == KNOWN_ROUNDS and trimmed.codes == KNOWN_CODES
    assert trimmed.worst_lead_mv() == pytest.approx(0.65)


@pytest.mark.parametrize("name", ["model_trim_truncated.txt", "model_trim_garbled.txt"])
def test_bad_bench_output_fails(name):
    with pytest.raises(model.ModelError):
        model.parse_bench((CASES / name).read_text())


def test_bench_output_with_an_extra_line_fails():
    text = (CASES / "model_trim_output.txt").read_text().replace("model_end", "model_end\nmodel_rounds 3")
    with pytest.raises(model.ModelError):
        model.parse_bench(text)


@pytest.mark.parametrize("high_level", model.TRIM_VCM)
def test_worst_lead_in_either_level(high_level):
    leads = {level: [0.1, 0.3, -0.2, 0.0, 0.2, 0.1, 0.0, 0.25] for level in model.TRIM_VCM}
    leads[high_level] = [0.1, 0.3, -0.2, 0.0, 0.2, 0.1, 0.0, 0.45]
    assert model.ModelTrim(20, (15,) * 8, leads).worst_lead_mv() == pytest.approx(0.45)
    leads[high_level][3] = None
    assert model.ModelTrim(20, (15,) * 8, leads).worst_lead_mv() is None


# Agreement printed by the trim bench

class Printed:
    def __init__(self):
        self.lines = []

    def figure(self, name, value, digits=3):
        self.lines.append(f"{name} = {value:.{digits}f}")

    def maybe(self, name, value, reason, digits=3):
        self.lines.append(f"{name} not printed: {reason}" if value is None else f"{name} = {value:.{digits}f}")

    def value(self, name):
        found = [line for line in self.lines if line.startswith(name + " ")]
        assert len(found) == 1, found
        match = re.fullmatch(rf"{name} = (-?[0-9.]+)", found[0])
        return None if match is None else float(match[1])


def agreement(tmp_path, transistors_mv, lsb=1e-3):
    leads, frame = known_frame()
    regeneration = trim.Regeneration(tau_s=3e-9, fall_s=4e-9, decision_s=frame.decision_ns * 1e-9, swing_v=0.8,
                                     trough_split_v=0.01)
    printed = Printed()
    trim.model_agreement(printed, tmp_path, [lead * 1e-3 for lead in leads], lsb, regeneration, 0.01e-3,
                         None if transistors_mv is None else transistors_mv * 1e-3)
    return printed


@pytest.mark.parametrize("transistors_mv", [0.38, 0.98])
def test_model_error_is_positive_either_way(tmp_path, transistors_mv):
    printed = agreement(tmp_path, transistors_mv)
    assert printed.value("model_detectability_mv") == pytest.approx(0.68, abs=1e-3)
    assert printed.value("model_error_mv") == pytest.approx(0.30, abs=1e-3)
    assert printed.value("model_rounds") == KNOWN_ROUNDS
    assert printed.value("model_gain") == pytest.approx(100, abs=1e-3)


def test_model_error_not_printed_without_a_parameter(tmp_path):
    printed = agreement(tmp_path, 0.5, lsb=None)
    assert printed.value("model_error_mv") is None
    assert printed.value("model_detectability_mv") is None


def test_model_error_not_printed_without_iverilog(tmp_path, monkeypatch):
    monkeypatch.setattr(model.shutil, "which", lambda name: None)
    printed = agreement(tmp_path, 0.5)
    assert printed.value("model_error_mv") is None
    assert "iverilog" in printed.lines[-1]


def test_model_error_not_printed_when_the_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "SOURCES", ("benches/model_trim.sv", "rtl/dapsel_model.sv"))
    printed = agreement(tmp_path, 0.5)
    assert printed.value("model_error_mv") is None


def test_split_between_losers_and_winner():
    time_s = np.linspace(0, 10e-9, 101)
    split = 1e-3 * np.exp(time_s / 2e-9)
    winner = 1.4 - split * 7 / 8
    others = [1.4 + split / 8] * 7
    assert trim.split_at(time_s, winner, others, 4e-9) == pytest.approx(1e-3 * math.e**2, rel=1e-3)
    with pytest.raises(ValueError):
        trim.split_at(time_s, winner, others, 11e-9)


# Calibration records

def test_samples_are_read_from_a_trim_folder():
    samples = calibrations.read_samples(CASES / "trim_runs", "tt")
    assert [sample.name for sample in samples] == ["tt_sample_1", "tt_sample_2"]
    assert samples[1].sigma_mv == 4.0 and samples[1].step_mv == 0.8 and samples[1].noise_mv == pytest.approx(0.17)


@pytest.mark.parametrize("folder, corner", [("trim_runs_missing", "tt"), ("no_such_folder", "tt"),
                                            ("trim_runs", "ff_cold")])
def test_missing_trim_figures_fail(folder, corner):
    with pytest.raises(ValueError):
        calibrations.read_samples(CASES / folder, corner)


@pytest.mark.parametrize("order", [1, -1])
def test_settings_take_rms_sigma_mean_step_and_the_worst_ratio(order):
    samples = [calibrations.Sample("a", 3.0, 1.0, 0.1), calibrations.Sample("b", 4.0, 0.8, 0.1)][::order]
    rms, worst, sample = calibrations.settings(samples)
    assert rms.sigma_mv == pytest.approx(math.sqrt(12.5))
    assert rms.step_mv == pytest.approx(0.9)
    assert sample.name == "b" and worst.ratio == pytest.approx(5.0)


def test_shares_and_histogram():
    result = calibrations.Result(calibrations.Setting("rms", 1.0, 1.0), [10, 55, 56, 64, 65], [2, 3, 0, 5, 9])
    assert result.above(55) == pytest.approx(0.6)
    assert result.above(64) == pytest.approx(0.2)
    assert result.code_below(3) == pytest.approx(0.4)
    assert result.histogram() == [(10, 1), (55, 1), (56, 1), (64, 1), (65, 1)]


def test_calibration_run_of_one_corner(tmp_path):
    samples = calibrations.read_samples(CASES / "trim_runs", "tt")
    results, noise = calibrations.run_corner(tmp_path, "tt", samples, 40)
    assert noise == pytest.approx(0.16)
    assert [result.setting.label for result in results] == ["rms", "worst"]
    for result in results:
        assert len(result.rounds) == 40
        assert sum(count for _, count in result.histogram()) == 40
        assert all(8 <= rounds <= 65 for rounds in result.rounds)


def test_calibration_output_must_be_complete():
    plan = [calibrations.Setting("rms", 1.0, 1.0)]
    with pytest.raises(model.ModelError):
        calibrations.parse_run("calibration rms 20 12\n", plan, 1)
    with pytest.raises(model.ModelError):
        calibrations.parse_run("calibration rms 20 12\ncalibrations_end\n", plan, 2)
    with pytest.raises(model.ModelError):
        calibrations.parse_run("calibration rms twenty 12\ncalibrations_end\n", plan, 1)
    assert calibrations.parse_run("calibration rms 20 12\ncalibrations_end\n", plan, 1)[0].rounds == [20]
