"""Tables and plots of doc/datasheet.md, made from a sign-off run, the decide sweep and the calibration record."""

import argparse
import csv
import json
import re
import statistics
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
ROWS = 8
TRIM_VCM = ("1v00", "1v29")
ROUND_CAP = 64
GENERATOR = "dapsel/datasheet.py (make datasheet)"
BLOCKS = ("results", "offsets", "trim", "decision", "calibration")
OFFSET_BIAS = ("Before trim each figure is a least winning lead over seven equal inputs, so it is biased positive "
               "by the largest offset of the seven other rows. For normal offsets that bias is about 1.35 sigma "
               "on average, the mean of the largest of seven draws.")

SCALES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "k": 1e3}
NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (.*)$")
LEAD_WHERE = re.compile(r"\blead=(" + NUMBER + r")([munpfk]?)(?:\s|$)")
VCM_WHERE = re.compile(r"\bvcm=(" + NUMBER + r")(?:\s|$)")

TRIM_SUMMARY = [
    ("offset_sigma_mv", "Untrimmed offset sigma", "mV"),
    ("offset_max_mv", "Largest untrimmed offset", "mV"),
    ("lsb_mv", "Trim step, input-referred", "mV"),
    ("tau_ns", "Regeneration time constant", "ns"),
    ("fall_ns", "Common fall, release to trough", "ns"),
    ("rounds", "Rounds of the search", ""),
    ("code_min", "Lowest code left", ""),
    ("code_max", "Highest code left", ""),
    ("lead_1v00_max_mv", "Largest lead after trim, 1.0 V", "mV"),
    ("lead_1v29_max_mv", "Largest lead after trim, 1.29 V", "mV"),
    ("two_spot_split_mv", "Two-spot split after trim, neighbouring pair near 1.3 V", "mV"),
    ("noise_block_uv", "Block noise, input-referred (estimate)", "uV"),
    ("noise_source_uv", "Noise with the 10 kOhm sources (estimate)", "uV"),
    ("noise_bandwidth_mhz", "Noise bandwidth", "MHz"),
    ("detectability_mv", "Detectability", "mV"),
]

LABELS = {
    "staircase_tt": "Staircase of 10 mV, share of correct frames (typical)",
    "staircase": "Staircase of 10 mV, share of correct frames",
    "lead_1mv_winner": "One input 1 mV ahead, share of correct frames",
    "lead_1mv_time": "One input 1 mV ahead, decision time",
    "calibration_rounds": "Calibration rounds, sequencer in the loop",
    "calibration_code_low": "Lowest code left",
    "calibration_code_high": "Highest code left",
    "detectability": "Detectability after trim",
    "detectability_stretch": "Detectability after trim, stretch",
    "model_agreement": "Model detectability against the transistors",
    "decision_time": "Decision time, 5 mV lead",
    "decision_time_stretch": "Decision time, 5 mV lead, stretch",
    "power": "Power with the reference current, 1 MHz",
    "sequencer_bench": "Sequencer bench, failed checks",
    "sequencer_reset": "Reset test, unknown outputs",
    "flow_violations": "Flow violations",
    "flow_setup_slack": "Flow setup slack",
    "flow_hold_slack": "Flow hold slack",
    "two_spot": "Two-spot, nominal devices",
    "two_spot_margin": "Two-spot trough above V_M, nominal devices, 1.62 to 1.98 V",
    "slicer_window": "Slicer threshold inside the window, nominal devices",
    "two_spot_mismatch": "Two-spot, untrimmed mismatch",
    "two_spot_trimmed": "Two-spot after trim",
    "two_spot_split": "Two-spot split after trim, least split that the brighter needs",
    "trim_step_nominal": "Trim step, nominal devices",
}


class DatasheetError(ValueError):
    pass


def number(text, where):
    if not re.fullmatch(NUMBER, text.strip()):
        raise DatasheetError(f"{where}: '{text}' is not a number")
    return float(text)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path.read_text()


def corner_of(where):
    corner = where.split()[0] if where.split() else ""
    if corner not in CORNERS:
        raise DatasheetError(f"'{where}' names no known corner")
    return corner


# Limits

def read_limits(config):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    config = Path(config)
    try:
        data = tomllib.loads(read_text(config))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{config}: {error}") from error
    rows = {}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows.update(read_limits(include))
    for spec in data.get("spec", []):
        if "name" not in spec or ("min" not in spec and "max" not in spec):
            raise DatasheetError(f"{config}: a [[spec]] row has no name or no limit")
        rows[spec["name"]] = spec
    return rows


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def worst(values, spec):
    """The value nearest to failing the row's limit, for a row with one limit."""
    if not values:
        raise DatasheetError("no values to pick a worst from")
    if "min" in spec and "max" in spec:
        raise DatasheetError("a row with two limits has no single worst")
    return max(values) if "max" in spec else min(values)


def corner_cell(values, spec):
    if not values:
        return ""
    if "min" in spec and "max" in spec:
        low, high = min(values), max(values)
        return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"
    return f"{worst(values, spec):.4g}"


# Sign-off run

def read_values(path):
    text = read_text(path)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: header is {header}")
    values = []
    for line, fields in enumerate(reader, start=2):
        if len(fields) != 5:
            raise DatasheetError(f"{path} line {line}: {len(fields)} fields")
        row, where, value, unit, netlist = fields
        values.append({"row": row, "where": where, "value": number(value, f"{path} line {line}"),
                       "unit": unit, "netlist": netlist})
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def read_report(path):
    """Status of every specification row, stretch rows from the notes."""
    try:
        report = json.loads(read_text(path))
        spec = report["checks"]["spec"]
        statuses = {}
        for item in spec["items"]:
            if item["status"] == "pass":
                statuses[item["name"]] = "met"
            elif "pending" in item:
                measured = not item["pending"].startswith("not measured")
                statuses[item["name"]] = "missed, pending" if measured else "not measured"
            else:
                statuses[item["name"]] = "missed"
        for note in spec.get("notes", []):
            match = re.match(r"stretch row (\w+), (met|missed)\b", note)
            if match:
                statuses[match.group(1)] = f"{match.group(2)} (stretch)"
        return statuses, report.get("verdict", "")
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: {error!r}") from error


DRAWN_CELLS = ("wta_array", "trim_dac", "slicer")


def extracted(run, cell):
    path = Path(run) / "netlists" / f"{cell}.spice"
    if cell != "wta_array" and not path.is_file():
        return False
    first = read_text(path).splitlines()[:1]
    return bool(first) and "extracted" in first[0]


def array_netlist(run):
    """What the run simulated for the drawn cells."""
    drawn = [cell for cell in DRAWN_CELLS if extracted(run, cell)]
    if not drawn:
        return "schematic"
    if drawn == ["wta_array"]:
        return "extracted array"
    if len(drawn) == len(DRAWN_CELLS):
        return "extracted cells"
    return "extracted " + ", ".join(drawn)


# Rows whose figure is not a simulation of the array: what made it instead.
SOURCES = {
    "model_agreement": "model against the {netlist}",
    "sequencer_bench": "RTL and model, Icarus",
    "sequencer_reset": "RTL, Icarus",
    "flow_violations": "gate netlist, OpenROAD flow (slow and fast)",
    "flow_setup_slack": "gate netlist, OpenROAD flow (slow and fast)",
    "flow_hold_slack": "gate netlist, OpenROAD flow (slow and fast)",
}


def results_rows(limits, values, statuses, netlist):
    rows = []
    for name, spec in limits.items():
        mine = [v for v in values if v["row"] == name]
        if name not in statuses and mine:
            raise DatasheetError(f"the run's report has values but no status for {name}")
        cells = {corner: corner_cell([v["value"] for v in mine if corner_of(v["where"]) == corner], spec)
                 for corner in CORNERS}
        rows.append([LABELS.get(name, spec.get("about", name)), limit_text(spec), spec.get("unit", ""),
                     cells["tt"], cells["ss_cold"], cells["ff_hot"], statuses.get(name, "not in this run"),
                     SOURCES.get(name, "{netlist}").format(netlist=netlist) if mine else ""])
    unknown = sorted(set(statuses) - set(limits))
    if unknown:
        raise DatasheetError(f"the run has rows that the configuration lacks: {', '.join(unknown)}")
    return rows


def read_trim_log(path):
    figures = {}
    for line in read_text(path).splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = number(match.group(2), str(path))
    needed = [f"offset_row{row}_mv" for row in range(ROWS)]
    needed += [f"lead_{vcm}_row{row}_mv" for vcm in TRIM_VCM for row in range(ROWS)]
    needed += [key for key, _, _ in TRIM_SUMMARY]
    missing = [key for key in needed if key not in figures]
    if missing:
        raise DatasheetError(f"{path} has no {', '.join(missing[:4])}" + (" and more" if len(missing) > 4 else ""))
    return figures


def read_trim_runs(run):
    """Trim bench figures by corner, then by sample.

    A folder named by a corner alone is a run with nominal devices (the trim
    step row at tt); the tables give the mismatch samples, so it is left out.
    """
    runs = {corner: {} for corner in CORNERS}
    folder = Path(run) / "spec" / "trim"
    for log in sorted(folder.glob("*/command.log")):
        if log.parent.name in runs:
            continue
        match = re.fullmatch(r"(\w+?)_sample_(\d+)", log.parent.name)
        if not match or match.group(1) not in runs:
            raise DatasheetError(f"{log.parent} names no corner and sample")
        runs[match.group(1)][int(match.group(2))] = read_trim_log(log)
    for corner, samples in runs.items():
        if not samples:
            raise DatasheetError(f"{folder} has no trim run at {corner}")
    return runs


def millivolts(value):
    text = f"{value:.2f}"
    return "0.00" if text == "-0.00" else text


def offset_rows(samples):
    """Row by row, each sample's offset before trim and its leads after trim at both common modes."""
    rows = []
    for row in range(ROWS):
        keys = [f"offset_row{row}_mv", f"lead_1v00_row{row}_mv", f"lead_1v29_row{row}_mv"]
        cells = [" / ".join(millivolts(figures[key]) for key in keys) for _, figures in sorted(samples.items())]
        rows.append([str(row)] + cells)
    return rows


def trim_summary_rows(runs):
    rows = []
    for key, label, unit in TRIM_SUMMARY:
        cells = []
        for corner in CORNERS:
            spread = [figures[key] for figures in runs[corner].values()]
            low, high = min(spread), max(spread)
            cells.append(f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}")
        rows.append([label, unit] + cells)
    return rows


# Decide sweep

def lead_of(where):
    match = LEAD_WHERE.search(where)
    if not match:
        raise DatasheetError(f"'{where}' gives no lead")
    return float(match.group(1)) * SCALES[match.group(2)] * 1e3


def read_decide_sweep(path, leads):
    """Decision time in ns by (corner, vcm) and lead in mV, every combination required."""
    times = {}
    for value in read_values(path):
        if value["row"] != "decision_time":
            continue
        vcm = VCM_WHERE.search(value["where"])
        if not vcm:
            raise DatasheetError(f"'{value['where']}' gives no vcm")
        key = (corner_of(value["where"]), float(vcm.group(1)))
        times.setdefault(key, {})[lead_of(value["where"])] = value["value"]
    if not times:
        raise DatasheetError(f"{path} holds no decision_time values")
    for corner in CORNERS:
        keys = [key for key in times if key[0] == corner]
        if not keys:
            raise DatasheetError(f"{path} has no decide run at {corner}")
        for key in keys:
            missing = [lead for lead in leads if not any(abs(lead - got) < 1e-9 for got in times[key])]
            if missing:
                raise DatasheetError(f"{path} has no decide run at {key[0]} vcm={key[1]:g} lead {missing[0]:g} mV")
    return times


def decide_rows(times, leads):
    keys = sorted(times, key=lambda key: (CORNERS.index(key[0]), key[1]))
    header = ["Lead (mV)"] + [f"{corner}, {vcm:.2f} V" for corner, vcm in keys]
    rows = []
    for lead in leads:
        cells = []
        for key in keys:
            match = [value for got, value in times[key].items() if abs(got - lead) < 1e-9]
            cells.append(f"{match[0]:.4g}")
        rows.append([f"{lead:g}"] + cells)
    return header, rows


def parse_leads(text):
    leads = []
    for part in text.split(","):
        match = re.fullmatch(r"(" + NUMBER + r")([munpfk]?)", part.strip())
        if not match:
            raise DatasheetError(f"'{part}' is not a lead")
        leads.append(float(match.group(1)) * SCALES[match.group(2)] * 1e3)
    return leads


# Calibration record

SETTINGS = {"rms": "hist", "worst": "hist_worst"}
SETTING_NAMES = {"rms": "RMS of the samples", "worst": "worst sample"}
SHARE_FIELDS = ("sigma_mv", "step_mv", "ratio", "above_55", "above_64", "code_below_3")
# Shares are printed to four decimals, so a histogram's own share may differ by half a unit of the last one.
SHARE_TOLERANCE = 0.6e-4


def read_calibrations(path):
    """Histograms of rounds by setting and corner, the record's share lines, and its header comments."""
    record = {"hist": {}, "hist_worst": {}, "share": {}, "header": []}
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        fields = line.split()
        where = f"{path} line {line_number}"
        if not fields:
            continue
        if fields[0].startswith("#"):
            record["header"].append(line.lstrip("# ").rstrip())
        elif fields[0] in ("hist", "hist_worst"):
            if len(fields) != 4 or not fields[2].isdigit() or not fields[3].isdigit():
                raise DatasheetError(f"{where}: '{line}' is not '{fields[0]} CORNER ROUNDS COUNT'")
            corner, rounds, count = fields[1], int(fields[2]), int(fields[3])
            if not 1 <= rounds <= ROUND_CAP + 1:
                raise DatasheetError(f"{where}: {rounds} rounds is outside 1 to {ROUND_CAP + 1}")
            counts = record[fields[0]].setdefault(corner, {})
            if rounds in counts:
                raise DatasheetError(f"{where}: {corner} {rounds} rounds is given twice")
            counts[rounds] = count
        elif fields[0] == "share":
            if len(fields) != 3 + len(SHARE_FIELDS) or fields[2] not in SETTINGS:
                raise DatasheetError(f"{where}: '{line}' is not 'share CORNER SETTING {' '.join(SHARE_FIELDS)}'")
            if (fields[1], fields[2]) in record["share"]:
                raise DatasheetError(f"{where}: share of {fields[1]} {fields[2]} is given twice")
            record["share"][(fields[1], fields[2])] = {
                name: number(text, where) for name, text in zip(SHARE_FIELDS, fields[3:])}
        elif fields[0] in ("sample", "noise"):
            continue
        else:
            raise DatasheetError(f"{where}: cannot read '{line}'")

    for corner in CORNERS:
        for setting, kind in SETTINGS.items():
            counts = record[kind].get(corner, {})
            if not sum(counts.values()):
                raise DatasheetError(f"{path} has no {kind} lines at {corner}")
            share = record["share"].get((corner, setting))
            if share is None:
                raise DatasheetError(f"{path} has no share line for {corner} {setting}")
            figures = rounds_figures(counts)
            for name in ("above_55", "above_64"):
                if abs(figures[name] - share[name]) > SHARE_TOLERANCE:
                    raise DatasheetError(f"{path}: {corner} {setting} gives {name} {share[name]:g}, "
                                         f"its histogram {figures[name]:.4f}")
    return record


def rounds_figures(counts):
    total = sum(counts.values())
    above = lambda limit: sum(count for rounds, count in counts.items() if rounds > limit) / total
    ordered = sorted(rounds for rounds, count in counts.items() for _ in range(count))
    return {"total": total, "above_55": above(55), "above_64": above(ROUND_CAP),
            "median": statistics.median(ordered), "most": max(r for r, c in counts.items() if c)}


def percent(share):
    return f"{100 * share:.2f} %"


def calibration_rows(record):
    rows = []
    for corner in CORNERS:
        for setting, kind in SETTINGS.items():
            share = record["share"][(corner, setting)]
            figures = rounds_figures(record[kind][corner])
            rows.append([corner, SETTING_NAMES[setting], f"{share['sigma_mv']:g}", f"{share['step_mv']:g}",
                         f"{share['ratio']:g}", str(figures["total"]), f"{figures['median']:g}",
                         str(figures["most"]), percent(share["above_55"]), percent(share["above_64"]),
                         percent(share["code_below_3"])])
    return rows


# Markdown

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def begin_marker(name):
    return f"<!-- BEGIN generated {name}: written by {GENERATOR}, edits here are lost -->"


def end_marker(name):
    return f"<!-- END generated {name} -->"


def replace_blocks(text, blocks):
    """Put each block between its markers. Every block needs its pair of markers, once and in order."""
    for name, body in blocks.items():
        begin, end = begin_marker(name), end_marker(name)
        if text.count(begin) != 1 or text.count(end) != 1:
            raise DatasheetError(f"the datasheet needs exactly one pair of markers for {name}")
        start, stop = text.index(begin) + len(begin), text.index(end)
        if stop < start:
            raise DatasheetError(f"the end marker of {name} comes before its start")
        text = f"{text[:start]}\n{body.strip()}\n{text[stop:]}"
    return text


# Plots

def footer(figure, source):
    figure.text(0.01, 0.01, f"Generated by {GENERATOR} from {source}", fontsize=6, color="0.35")


def plot_offsets(runs, path, source, netlist):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(CORNERS), figsize=(7.2, 3.0), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        groups = [("before", "offset_row{}_mv"), ("after, 1.0 V", "lead_1v00_row{}_mv"),
                  ("after, 1.29 V", "lead_1v29_row{}_mv")]
        for position, (label, key) in enumerate(groups):
            points = [figures[key.format(row)] for figures in runs[corner].values() for row in range(ROWS)]
            spread = [position + 0.25 * ((k % 9) / 8 - 0.5) for k in range(len(points))]
            axis.plot(spread, points, "o", markersize=3, alpha=0.6, color="C1" if position == 0 else "C0")
        axis.set_xticks(range(len(groups)), [label for label, _ in groups], fontsize=7)
        axis.axhline(0, color="0.6", linewidth=0.6)
        axis.set_title(corner, fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("Least winning lead (mV)", fontsize=7)
    figure.suptitle(f"Row offsets before trim (1.15 V) and after trim, every row and sample, {netlist}", fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, source)
    figure.savefig(path, dpi=110)
    plt.close(figure)


def plot_decision(times, leads, path, source, netlist):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5.2, 3.2))
    for key in sorted(times, key=lambda key: (CORNERS.index(key[0]), key[1])):
        corner, vcm = key
        points = [next(value for got, value in times[key].items() if abs(got - lead) < 1e-9) for lead in leads]
        axis.plot(leads, points, "o-" if vcm < 1.1 else "s--", markersize=3, linewidth=1,
                  color=f"C{CORNERS.index(corner)}", label=f"{corner}, {vcm:.2f} V")
    axis.set_xscale("log")
    axis.set_xticks(leads, [f"{lead:g}" for lead in leads])
    axis.set_xlabel("Lead over seven equal inputs (mV)", fontsize=7)
    axis.set_ylabel("Preset release to win at vdd/2 (ns)", fontsize=7)
    axis.tick_params(labelsize=7)
    axis.grid(color="0.9")
    axis.legend(fontsize=6)
    axis.set_title(f"Decision time against lead, nominal devices, {netlist}", fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, source)
    figure.savefig(path, dpi=110)
    plt.close(figure)


def plot_rounds(record, path, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5.6, 3.2))
    rounds = list(range(1, ROUND_CAP + 2))
    for index, corner in enumerate(CORNERS):
        for setting, kind in SETTINGS.items():
            counts = record[kind][corner]
            total = sum(counts.values())
            axis.step(rounds, [100 * counts.get(r, 0) / total for r in rounds], where="mid",
                      color=f"C{index}", linewidth=1, linestyle="-" if setting == "rms" else "--",
                      label=f"{corner}, {SETTING_NAMES[setting]}")
    axis.axvline(55.5, color="0.5", linewidth=0.6, linestyle=":")
    axis.axvline(ROUND_CAP + 0.5, color="0.3", linewidth=0.6)
    axis.set_xlabel("Rounds (65 when the cap stopped the search)", fontsize=7)
    axis.set_ylabel("Share of calibrations (%)", fontsize=7)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=6)
    axis.set_title("Calibration rounds of the model, by corner and offset setting", fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, source)
    figure.savefig(path, dpi=110)
    plt.close(figure)


# Datasheet

def build_blocks(args):
    run = Path(args.run)
    leads = parse_leads(args.leads)
    limits = read_limits(args.config)
    values = read_values(run / "spec" / "values.csv")
    statuses, verdict = read_report(run / "report.json")
    runs = read_trim_runs(run)
    netlist = array_netlist(run)
    times = read_decide_sweep(Path(args.decide) / "spec" / "values.csv", leads)
    decide_name = read_text(Path(args.decide) / "name.txt").strip() or "the decide sweep"
    decide_netlist = array_netlist(args.decide)
    record = read_calibrations(args.calibrations) if args.calibrations else None
    figures = Path(args.figures)

    blocks = {}
    header = ["Row", "Limit", "Unit", "tt", "ss_cold", "ff_hot", "Status", "Netlist"]
    blocks["results"] = (
        f"Worst value at each corner from {args.run_name} (verdict SIGNOFF {verdict}).\n\n"
        + table(header, results_rows(limits, values, statuses, netlist)))

    tables = []
    for corner in CORNERS:
        samples = runs[corner]
        tables.append(f"**{corner}** ({netlist}, {args.run_name})\n\n"
                      + table(["Row"] + [f"Sample {n}" for n in sorted(samples)], offset_rows(samples)))
    blocks["offsets"] = "\n\n".join([OFFSET_BIAS] + tables)

    blocks["trim"] = (f"Range over the samples of every corner, trim bench of {args.run_name} ({netlist}).\n\n"
                      + table(["Figure", "Unit"] + list(CORNERS), trim_summary_rows(runs)))

    decide_header, rows = decide_rows(times, leads)
    blocks["decision"] = (f"Decision time in ns from {decide_name} (nominal devices, {decide_netlist}).\n\n"
                          + table(decide_header, rows))

    plot_offsets(runs, figures / "datasheet_offsets.png", args.run_name, netlist)
    plot_decision(times, leads, figures / "datasheet_decision.png", decide_name, decide_netlist)

    if record:
        plot_rounds(record, figures / "datasheet_rounds.png", f"{args.calibrations} (make calibrations)")
        header = ["Corner", "Offsets", "Sigma (mV)", "Step (mV)", "Sigma over step", "Calibrations",
                  "Median rounds", "Most rounds", "Above 55 rounds", "Above 64 rounds", "Code below 3"]
        blocks["calibration"] = (
            f"From {args.calibrations} (the model), whose header says:\n\n"
            + "\n".join(f"> {line}" for line in record["header"][:2]) + "\n\n"
            + table(header, calibration_rows(record))
            + "\n\n![Calibration rounds of the model](datasheet_rounds.png)")
    else:
        blocks["calibration"] = "No calibration record was given to this build of the datasheet."
    return blocks


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="folder of a signoff run of dapsel.toml")
    parser.add_argument("--run-name", required=True, help="how the text names that run")
    parser.add_argument("--decide", required=True, help="folder of the decide sweep")
    parser.add_argument("--leads", required=True, help="leads of the decide sweep, as given to --at")
    parser.add_argument("--calibrations", default="", help="calibration record, empty for none")
    parser.add_argument("--config", default="signoff/dapsel.toml")
    parser.add_argument("--doc", default="doc/datasheet.md")
    parser.add_argument("--figures", default="doc")
    args = parser.parse_args(argv)

    try:
        doc = Path(args.doc)
        text = read_text(doc)
        replace_blocks(text, dict.fromkeys(BLOCKS, ""))
        doc.write_text(replace_blocks(text, build_blocks(args)))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
