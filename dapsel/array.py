"""Array bench for wta_array: systematic row offsets and the capacitance of its nets."""

import math
import re
import sys
import time
from pathlib import Path

from dapsel import trim

ROWS = trim.ROWS
LEAD_VCM = trim.VCAL
BRACKET = (-1.6e-3, 1.6e-3)
CORE_CELLS = ("bias_mirror", "trim_dac", "cal_switch", "slicer")

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


# Capacitance of the array's nets

def spice_value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"'{text}' is no capacitance")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def subckt_body(text, cell):
    """The port names and the element lines of one subcircuit."""
    ports, body, inside = None, [], False
    for number, line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if inside:
                raise NetlistError(f"line {number}: .subckt {fields[1]} inside {cell}")
            if len(fields) > 1 and fields[1].lower() == cell.lower():
                if ports is not None:
                    raise NetlistError(f"{cell} is defined twice")
                ports = [field.lower() for field in fields[2:] if "=" not in field]
                inside = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            body.append((number, fields))
    if ports is None:
        raise NetlistError(f"no .subckt {cell}")
    if inside:
        raise NetlistError(f".subckt {cell} has no .ends")
    return ports, body


def net_capacitance(text, cell, nets):
    """Sum of every capacitor touching each net, in farads.

    A net with no capacitor reads 0, but a net that appears nowhere in the
    subcircuit fails, because a renamed port would otherwise pass as 0 fF.
    """
    ports, body = subckt_body(text, cell)
    present = set(ports)
    totals = {net.lower(): 0.0 for net in nets}
    for number, fields in body:
        present.update(field.lower() for field in fields[1:] if "=" not in field)
        if fields[0][0].lower() != "c":
            continue
        if len(fields) != 4:
            raise NetlistError(f"line {number}: capacitor '{' '.join(fields)}' is not NAME NODE NODE VALUE")
        value = spice_value(fields[3])
        for net in {fields[1].lower(), fields[2].lower()}:
            if net in totals:
                totals[net] += value

    missing = [net for net in totals if net not in present]
    if missing:
        raise NetlistError(f"{cell} has no net {', '.join(missing)}")
    return {net: totals[net.lower()] for net in nets}


def spread(values):
    """Largest less smallest, or None when any value is missing."""
    values = list(values)
    if len(values) < 2:
        raise ValueError("a spread needs two values or more")
    if any(value is None for value in values):
        return None
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a value is not finite")
    return max(values) - min(values)


# Run

def report_capacitance(text, report):
    for group in ("out", "g"):
        nets = [f"{group}{row}" for row in range(ROWS)]
        farads = net_capacitance(text, "wta_array", nets)
        for net in nets:
            report.figure(f"{net}_cap_ff", farads[net] * 1e15)
        report.figure(f"{group}_cap_spread_ff", spread(farads.values()) * 1e15)


def run(bench, report):
    codes = [trim.MID_CODE] * ROWS
    leads = []
    for row in range(ROWS):
        lead = bench.lead_search(row, LEAD_VCM, codes, *BRACKET)
        leads.append(lead)
        report.maybe(f"lead_row{row}_mv", None if lead is None else lead * 1e3,
                     f"row {row} did not win inside the widened bracket")
    value = spread(leads)
    report.maybe("lead_spread_mv", None if value is None else value * 1e3, "a row has no least winning lead")


def main():
    started = time.process_time()
    try:
        folder, header, netlist, vdd = trim.signoff_environment()
    except (KeyError, ValueError) as error:
        print(f"array bench needs the sign-off environment: {error}", flush=True)
        return 2

    root = Path(__file__).resolve().parents[1]
    report = trim.Report()
    try:
        report_capacitance(Path(netlist).read_text(), report)
    except (OSError, ValueError) as error:
        print(f"capacitance not read: {error}", flush=True)
        return 1

    # The rest of dapsel_core stays schematic around the array.
    cells = [root / "build" / "sch" / f"{cell}.spice" for cell in CORE_CELLS]
    missing = [str(path) for path in cells if not path.is_file()]
    if missing:
        print(f"schematic netlists missing (make sch): {' '.join(missing)}", flush=True)
        return 1

    return trim.run_session(folder, header, [netlist, *cells], root, vdd, report, run, started, name="array")

if __name__ == "__main__":
    sys.exit(main())
