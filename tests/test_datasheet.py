import json
import shutil
from pathlib import Path

import pytest

from dapsel import datasheet
from dapsel.datasheet import DatasheetError

CASES = Path(__file__).resolve().parent / "cases"
LIMITS = CASES / "datasheet_limits.toml"


def run_folder(tmp_path, netlist_line="* wta_array, extracted by Magic"):
    run = tmp_path / "run"
    (run / "netlists").mkdir(parents=True)
    (run / "netlists" / "wta_array.spice").write_text(netlist_line + "\n.subckt wta_array vdd\n.ends\n")
    shutil.copy(CASES / "datasheet_report.json", run / "report.json")
    (run / "spec").mkdir()
    shutil.copy(CASES / "datasheet_values.csv", run / "spec" / "values.csv")
    for corner in datasheet.CORNERS:
        for sample in (1, 2):
            folder = run / "spec" / "trim" / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            shutil.copy(CASES / "datasheet_trim.log", folder / "command.log")
    decide = tmp_path / "decide"
    (decide / "spec").mkdir(parents=True)
    shutil.copy(CASES / "datasheet_decide.csv", decide / "spec" / "values.csv")
    (decide / "name.txt").write_text("test sweep\n")
    (decide / "netlists").mkdir()
    (decide / "netlists" / "wta_array.spice").write_text("* wta_array of eight wta_row\n")
    return run, decide


def write_doc(path):
    path.write_text("# Sheet\n\nHand prose.\n\n" + "\n\nMore prose.\n\n".join(
        f"{datasheet.begin_marker(name)}\nPLACEHOLDER\n{datasheet.end_marker(name)}" for name in datasheet.BLOCKS)
        + "\n\nEnd.\n")


# Worst values

def test_worst_of_a_max_row_is_the_largest_in_both_orders():
    spec = {"max": 20}
    assert datasheet.worst([13.2, 19.2], spec) == 19.2
    assert datasheet.worst([19.2, 13.2], spec) == 19.2


def test_worst_of_a_min_row_is_the_smallest_in_both_orders():
    spec = {"min": 1}
    assert datasheet.worst([9.0, 12.0], spec) == 9.0
    assert datasheet.worst([12.0, 9.0], spec) == 9.0


def test_results_take_each_corner_worst():
    limits = datasheet.read_limits(LIMITS)
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    statuses, verdict = datasheet.read_report(CASES / "datasheet_report.json")
    rows = {row[0]: row for row in datasheet.results_rows(limits, values, statuses, "extracted array")}
    decision = rows["Decision time, 5 mV lead"]
    assert decision[1:6] == ["at most 20", "ns", "13.36", "10.5", "19.19"]
    assert decision[6:] == ["met", "extracted array"]
    assert rows["Lowest code left"][3] == "9"
    assert rows["Power with the reference current, 1 MHz"][3:8] == ["0.3911", "", "", "missed, pending", "extracted array"]
    assert rows["Model detectability against the transistors"][6:] == ["not measured", ""]
    assert verdict == "OPEN"


def test_rows_not_simulated_on_the_array_name_their_own_source():
    limits = {"sequencer_bench": {"max": 0}, "flow_hold_slack": {"min": 0, "unit": "ns"},
              "model_agreement": {"max": 1, "unit": "mV"}, "power": {"max": 0.4, "unit": "mW"}}
    values = [{"row": name, "where": "tt", "value": value, "unit": "", "netlist": "schematic"}
              for name, value in (("sequencer_bench", 0.0), ("flow_hold_slack", 0.15),
                                  ("model_agreement", 0.5), ("power", 0.39))]
    statuses = {name: "met" for name in limits}
    rows = {row[0]: row[-1] for row in datasheet.results_rows(limits, values, statuses, "extracted array")}
    assert rows == {"Sequencer bench, failed checks": "RTL and model, Icarus",
                    "Flow hold slack": "gate netlist, OpenROAD flow (slow and fast)",
                    "Model detectability against the transistors": "model against the extracted array",
                    "Power with the reference current, 1 MHz": "extracted array"}


def test_stretch_status_comes_from_the_notes():
    statuses, _ = datasheet.read_report(CASES / "datasheet_report.json")
    assert statuses["decision_time_stretch"] == "missed (stretch)"
    limits = datasheet.read_limits(LIMITS)
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    rows = {row[0]: row for row in datasheet.results_rows(limits, values, statuses, "extracted array")}
    assert rows["Decision time, 5 mV lead, stretch"][3:7] == ["", "", "19.19", "missed (stretch)"]


def test_row_with_values_but_no_status_fails():
    limits = datasheet.read_limits(LIMITS)
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    with pytest.raises(DatasheetError, match="power"):
        datasheet.results_rows(limits, values, {"decision_time": "met", "calibration_code_low": "met"}, "schematic")


def test_row_newer_than_the_run_says_so():
    limits = dict(datasheet.read_limits(LIMITS), trim_step_nominal={"min": 0.75, "max": 1.3, "unit": "mV"})
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    statuses, _ = datasheet.read_report(CASES / "datasheet_report.json")
    rows = {row[0]: row for row in datasheet.results_rows(limits, values, statuses, "extracted array")}
    assert rows["Trim step, nominal devices"][1:] == ["at least 0.75, at most 1.3", "mV", "", "", "",
                                                      "not in this run", ""]


def test_status_without_a_limit_fails():
    limits = datasheet.read_limits(LIMITS)
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    statuses, _ = datasheet.read_report(CASES / "datasheet_report.json")
    with pytest.raises(DatasheetError, match="extra_row"):
        datasheet.results_rows(limits, values, dict(statuses, extra_row="met"), "schematic")


def test_row_with_two_limits_gives_its_range_in_both_orders():
    spec = {"min": 0.75, "max": 1.3}
    assert datasheet.corner_cell([0.85, 1.0], spec) == "0.85 to 1"
    assert datasheet.corner_cell([1.0, 0.85], spec) == "0.85 to 1"
    with pytest.raises(DatasheetError):
        datasheet.worst([1.0], spec)


# Trim bench logs

def test_trim_log_keeps_every_row_and_sign():
    figures = datasheet.read_trim_log(CASES / "datasheet_trim.log")
    assert figures["offset_row5_mv"] == 7.4
    assert figures["offset_row6_mv"] == -0.2
    assert figures["lead_1v00_row3_mv"] == -0.05
    assert figures["lead_1v29_row2_mv"] == 0.675
    rows = datasheet.offset_rows({1: figures, 2: figures})
    assert rows[5] == ["5", "7.40 / 0.65 / 0.80", "7.40 / 0.65 / 0.80"]
    assert rows[6][1] == "-0.20 / 0.36 / 0.36"
    assert datasheet.millivolts(-0.004) == "0.00"
    assert datasheet.millivolts(-0.006) == "-0.01"


def test_trim_summary_gives_the_range_over_samples():
    low = datasheet.read_trim_log(CASES / "datasheet_trim.log")
    high = dict(low, noise_block_uv=174.0)
    runs = {corner: {1: high, 2: low} for corner in datasheet.CORNERS}
    rows = {row[0]: row for row in datasheet.trim_summary_rows(runs)}
    assert rows["Block noise, input-referred (estimate)"][2:] == ["161.7 to 174"] * 3
    assert rows["Trim step, input-referred"][2] == "0.9"


def test_two_spot_split_is_stated_at_every_corner_in_both_orders():
    low = datasheet.read_trim_log(CASES / "datasheet_trim.log")
    high = dict(low, two_spot_split_mv=2.6)
    label = "Two-spot split after trim, neighbouring pair near 1.3 V"
    for first, second in ((high, low), (low, high)):
        runs = {corner: {1: first, 2: second} for corner in datasheet.CORNERS}
        rows = {row[0]: row for row in datasheet.trim_summary_rows(runs)}
        assert rows[label][1:] == ["mV"] + ["1.4 to 2.6"] * 3


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("offset_row4_mv = 2.250\n", ""),
    lambda text: text.replace("lead_1v29_row7_mv = 0.112", "lead_1v29_row7_mv = 0.1x2"),
    lambda text: text.replace("noise_block_uv = 161.7", "noise_block_uv = nan"),
    lambda text: text[: len(text) // 2],
    lambda text: text.replace("two_spot_split_mv = 1.400\n", ""),
])
def test_garbled_trim_log_fails(tmp_path, edit):
    log = tmp_path / "command.log"
    log.write_text(edit((CASES / "datasheet_trim.log").read_text()))
    with pytest.raises(DatasheetError):
        datasheet.read_trim_log(log)


def test_missing_trim_corner_fails(tmp_path):
    run, _ = run_folder(tmp_path)
    shutil.rmtree(run / "spec" / "trim" / "ss_cold_sample_1")
    shutil.rmtree(run / "spec" / "trim" / "ss_cold_sample_2")
    with pytest.raises(DatasheetError, match="ss_cold"):
        datasheet.read_trim_runs(run)


def test_nominal_trim_run_is_left_out_of_the_sample_tables(tmp_path):
    run, _ = run_folder(tmp_path)
    nominal = run / "spec" / "trim" / "tt"
    nominal.mkdir()
    (nominal / "command.log").write_text("trim_step_mv = 1.0\n")
    runs = datasheet.read_trim_runs(run)
    assert sorted(runs["tt"]) == [1, 2]


def test_trim_folder_of_no_corner_fails(tmp_path):
    run, _ = run_folder(tmp_path)
    shutil.copytree(run / "spec" / "trim" / "tt_sample_1", run / "spec" / "trim" / "warm_sample_1")
    with pytest.raises(DatasheetError, match="names no corner"):
        datasheet.read_trim_runs(run)


# Decide sweep

@pytest.mark.parametrize("where, lead", [("tt lead=1m vcm=1.0", 1.0), ("ff_hot lead=20m vcm=1.29", 20.0),
                                         ("ss_cold vcm=1.0 lead=2.5m", 2.5), ("tt lead=0.005", 5.0)])
def test_lead_in_millivolts(where, lead):
    assert datasheet.lead_of(where) == pytest.approx(lead)


def test_decide_sweep_by_corner_and_lead():
    leads = datasheet.parse_leads("1m,20m")
    times = datasheet.read_decide_sweep(CASES / "datasheet_decide.csv", leads)
    assert times[("ff_hot", 1.0)] == {1.0: 33.3, 20.0: 12.0}
    header, rows = datasheet.decide_rows(times, leads)
    assert header == ["Lead (mV)", "tt, 1.00 V", "ss_cold, 1.00 V", "ff_hot, 1.00 V"]
    assert rows == [["1", "21.5", "16.7", "33.3"], ["20", "9.5", "7.5", "12"]]


def test_decide_sweep_missing_a_lead_fails():
    with pytest.raises(DatasheetError, match="5 mV"):
        datasheet.read_decide_sweep(CASES / "datasheet_decide.csv", datasheet.parse_leads("1m,5m,20m"))


def test_decide_sweep_garbled_value_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text((CASES / "datasheet_decide.csv").read_text().replace("33.3", "33..3"))
    with pytest.raises(DatasheetError):
        datasheet.read_decide_sweep(values, datasheet.parse_leads("1m,20m"))


# Calibration record

def test_round_shares_from_the_histogram():
    record = datasheet.read_calibrations(CASES / "datasheet_calibrations.txt")
    tt = datasheet.rounds_figures(record["hist"]["tt"])
    assert (tt["total"], tt["above_55"], tt["above_64"], tt["most"]) == (10, pytest.approx(0.4), pytest.approx(0.1), 65)
    assert tt["median"] == 20
    worst = datasheet.rounds_figures(record["hist_worst"]["ff_hot"])
    assert (worst["above_55"], worst["above_64"], worst["median"]) == (pytest.approx(0.3), pytest.approx(0.3), 45)
    assert record["share"][("ss_cold", "worst")]["code_below_3"] == 0.1
    assert record["header"][1] == "Second header line."


def test_calibration_rows_keep_settings_apart():
    rows = datasheet.calibration_rows(datasheet.read_calibrations(CASES / "datasheet_calibrations.txt"))
    assert rows[0] == ["tt", "RMS of the samples", "1.786", "0.94", "1.9", "10", "20", "65",
                       "40.00 %", "10.00 %", "0.00 %"]
    assert rows[5] == ["ff_hot", "worst sample", "2.908", "1.1", "2.64", "10", "45", "65",
                       "30.00 %", "30.00 %", "20.00 %"]


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("hist tt 56 3", "hist tt 56 three"),
    lambda text: text.replace("hist tt 56 3", "hist tt 56"),
    lambda text: text.replace("hist tt 56 3", "hist tt 20 3"),
    lambda text: text.replace("hist tt 56 3", "hist tt 66 3"),
    lambda text: text.replace("hist_worst ss_cold", "hist_worst ss"),
    lambda text: text.replace("share tt worst 2.503 0.900 2.78 0.5000", "share tt worst 2.503 0.900 2.78 0.2500"),
    lambda text: text.replace("share ff_hot rms 2.136 1.090 1.96 0.2000 0.0000 0.0000", "share ff_hot rms 2.136"),
    lambda text: text.replace("share ss_cold rms", "share ss_cold mean"),
    lambda text: text.replace("noise tt 0.1601", "nosie tt 0.1601"),
    lambda text: "\n".join(line for line in text.splitlines() if "ss_cold" not in line),
])
def test_garbled_record_fails(tmp_path, edit):
    record = tmp_path / "calibrations.txt"
    record.write_text(edit((CASES / "datasheet_calibrations.txt").read_text()))
    with pytest.raises(DatasheetError):
        datasheet.read_calibrations(record)


def test_missing_record_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_calibrations(tmp_path / "calibrations.txt")


# Markers

def test_blocks_replace_only_their_markers(tmp_path):
    doc = tmp_path / "sheet.md"
    write_doc(doc)
    text = datasheet.replace_blocks(doc.read_text(), {"trim": "new table", "results": "rows"})
    assert "Hand prose." in text and text.endswith("End.\n")
    assert f"{datasheet.begin_marker('trim')}\nnew table\n{datasheet.end_marker('trim')}" in text
    assert text.count("PLACEHOLDER") == 3


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(datasheet.end_marker("trim"), ""),
    lambda text: text + datasheet.begin_marker("trim"),
])
def test_broken_markers_fail(tmp_path, edit):
    with pytest.raises(DatasheetError, match="trim"):
        datasheet.replace_blocks(edit("a\n" + datasheet.begin_marker("trim") + "\nx\n" + datasheet.end_marker("trim")),
                                 {"trim": "new"})


def test_end_marker_first_fails():
    text = datasheet.end_marker("trim") + "\n" + datasheet.begin_marker("trim")
    with pytest.raises(DatasheetError, match="before"):
        datasheet.replace_blocks(text, {"trim": "new"})


# Whole datasheet

def arguments(run, decide, doc, tmp_path, calibrations):
    return ["--run", str(run), "--run-name", "test run", "--decide", str(decide), "--leads", "1m,20m",
            "--calibrations", calibrations, "--config", str(LIMITS), "--doc", str(doc), "--figures", str(tmp_path)]


def test_whole_datasheet(tmp_path):
    run, decide = run_folder(tmp_path)
    doc = tmp_path / "sheet.md"
    write_doc(doc)
    assert datasheet.main(arguments(run, decide, doc, tmp_path, str(CASES / "datasheet_calibrations.txt"))) == 0
    text = doc.read_text()
    assert "PLACEHOLDER" not in text and "Hand prose." in text
    assert "| Decision time, 5 mV lead | at most 20 | ns | 13.36 | 10.5 | 19.19 | met | extracted array |" in text
    assert "| 5 | 7.40 / 0.65 / 0.80 | 7.40 / 0.65 / 0.80 |" in text
    assert datasheet.OFFSET_BIAS in text
    assert "| tt | RMS of the samples | 1.786 | 0.94 | 1.9 | 10 | 20 | 65 | 40.00 % | 10.00 % | 0.00 % |" in text
    assert "> Second header line." in text
    assert "from test sweep (nominal devices, schematic)" in text
    for name in ("datasheet_offsets.png", "datasheet_decision.png", "datasheet_rounds.png"):
        assert (tmp_path / name).stat().st_size > 1000


def test_schematic_array_is_named_so(tmp_path):
    run, _ = run_folder(tmp_path, "* wta_array of eight wta_row")
    assert datasheet.array_netlist(run) == "schematic"


def test_drawn_cells_are_named_so(tmp_path):
    run, _ = run_folder(tmp_path)
    assert datasheet.array_netlist(run) == "extracted array"
    (run / "netlists" / "slicer.spice").write_text("* slicer, extracted by Magic\n")
    assert datasheet.array_netlist(run) == "extracted wta_array, slicer"
    (run / "netlists" / "trim_dac.spice").write_text("* trim_dac, extracted by Magic\n")
    assert datasheet.array_netlist(run) == "extracted cells"
    (run / "netlists" / "trim_dac.spice").write_text("* trim_dac\n")
    assert datasheet.array_netlist(run) == "extracted wta_array, slicer"


def test_missing_array_netlist_fails(tmp_path):
    run, _ = run_folder(tmp_path)
    (run / "netlists" / "wta_array.spice").unlink()
    with pytest.raises(DatasheetError):
        datasheet.array_netlist(run)


def test_whole_datasheet_without_report_fails(tmp_path):
    run, decide = run_folder(tmp_path)
    (run / "report.json").unlink()
    doc = tmp_path / "sheet.md"
    write_doc(doc)
    before = doc.read_text()
    assert datasheet.main(arguments(run, decide, doc, tmp_path, "")) == 1
    assert doc.read_text() == before
    assert not list(tmp_path.glob("*.png"))


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"verdict": "OPEN", "checks": {}}))
    with pytest.raises(DatasheetError):
        datasheet.read_report(report)


def test_doc_without_a_block_fails_before_any_plot(tmp_path):
    run, decide = run_folder(tmp_path)
    doc = tmp_path / "sheet.md"
    write_doc(doc)
    doc.write_text(doc.read_text().replace(datasheet.end_marker("calibration"), ""))
    assert datasheet.main(arguments(run, decide, doc, tmp_path, "")) == 1
    assert not list(tmp_path.glob("*.png"))
