"""DAC bench for trim_dac: the current step from every code to the next, and the wiring each code connects to out."""

import math
import os
import sys
import time
from pathlib import Path

from dapsel import trim
from dapsel.array import NetlistError, spice_value, subckt_body
from dapsel.ngspice import Session, SimulationError

CELL = "trim_dac"
BITS = trim.BITS
CODES = 2**BITS
BIT_NODES = [f"n{bit}" for bit in range(BITS)]
IREF = 10e-6

# Every out is held at the lowest level a losing row reaches in the common
# fall at that corner, where the DAC's step weighs in the decision.
OUT_LEVEL = {"tt": 1.367, "ss_cold": 0.978, "ff_hot": 1.731}

# The keeper in bias_mirror sinks from vc, which sits at the inputs' common
# source in the core. Any level that keeps the keeper saturated will do,
# because vbdac does not depend on it.
VC_LEVEL = 0.5


# Wiring on out at each code

def capacitors(text, cell=CELL):
    """Every capacitor of the subcircuit as (net, net, farads), and the set of nets that appear in it."""
    ports, body = subckt_body(text, cell)
    nets = set(ports)
    found = []
    for number, fields in body:
        nets.update(field.lower() for field in fields[1:] if "=" not in field)
        if fields[0][0].lower() != "c":
            continue
        if len(fields) != 4:
            raise NetlistError(f"line {number}: capacitor '{' '.join(fields)}' is not NAME NODE NODE VALUE")
        found.append((fields[1].lower(), fields[2].lower(), spice_value(fields[3])))
    return found, nets


def group(code):
    return {"out"} | {BIT_NODES[bit] for bit, value in enumerate(trim.code_bits(code)) if value}


def code_capacitance(caps, nets, code):
    """Capacitance of out and the bit nodes that code switches onto it, every other net held at AC ground."""
    missing = [net for net in ["out", *BIT_NODES] if net not in nets]
    if missing:
        raise NetlistError(f"{CELL} has no net {', '.join(missing)}")
    inside = group(code)
    return sum(farads for first, second, farads in caps if (first in inside) != (second in inside))


def code_capacitances(text, cell=CELL):
    caps, nets = capacitors(text, cell)
    return [code_capacitance(caps, nets, code) for code in range(CODES)]


def largest_change(values):
    """Change from code c to c + 1 with the largest magnitude, as (change, c)."""
    values = checked(values, "capacitance")
    changes = [values[code + 1] - values[code] for code in range(CODES - 1)]
    code = max(range(CODES - 1), key=lambda index: abs(changes[index]))
    return changes[code], code


# Current steps

def checked(values, name):
    values = list(values)
    if len(values) != CODES:
        raise ValueError(f"{len(values)} {name} values, not {CODES}")
    if any(value is None or not math.isfinite(value) for value in values):
        raise ValueError(f"a {name} value is missing or not finite")
    return values


def step_ratios(currents):
    """Each step from code c to c + 1 over the mean step (I31 - I0) / 31."""
    currents = checked(currents, "current")
    mean = (currents[-1] - currents[0]) / (CODES - 1)
    if not mean > 0:
        raise ValueError(f"the DAC's current does not rise with the code (mean step {mean:g} A)")
    return [(currents[code + 1] - currents[code]) / mean for code in range(CODES - 1)], mean


def worst_step(ratios):
    """Largest |ratio - 1| and the code c of the step from c to c + 1 where it is."""
    if len(ratios) != CODES - 1:
        raise ValueError(f"{len(ratios)} steps, not {CODES - 1}")
    code = max(range(CODES - 1), key=lambda index: abs(ratios[index] - 1))
    return abs(ratios[code] - 1), code


# Testbench

def out_level(corner):
    if corner not in OUT_LEVEL:
        raise ValueError(f"no out level for corner '{corner}'")
    return OUT_LEVEL[corner]


def write_deck(path, header, netlists, level):
    lines = [
        "* trim_dac alone: out held at v*, vbdac from the bias mirror",
        f".include {header}",
        *[f".include {netlist}" for netlist in netlists],
        "",
        "Vdd vdd 0 {vdd}",
        f"Iref 0 vb {IREF:g}",
        f"Vc vc 0 {VC_LEVEL}",
        "Xbias vdd 0 vb vbdac vc bias_mirror",
        f"Vout out 0 {level}",
        *[f"Vb{bit} b{bit} 0 0" for bit in range(BITS)],
        "Xdac 0 out vbdac b0 b1 b2 b3 b4 trim_dac",
        ".end",
        "",
    ]
    Path(path).write_text("\n".join(lines))


def currents(spice, vdd):
    """Current into out at every code, one operating point each."""
    result = []
    levels = [None] * BITS
    for code in range(CODES):
        for bit, value in enumerate(trim.code_bits(code)):
            if levels[bit] != value:
                spice.command(f"alter vb{bit} dc = {value * vdd:.9g}")
                levels[bit] = value
        spice.command("op")
        result.append(-float(spice.vector("vout#branch")[0]))
        spice.command("destroy all")
    return result


def report_steps(report, sinks):
    ratios, mean = step_ratios(sinks)
    error, code = worst_step(ratios)
    report.figure("i0_ua", sinks[0] * 1e6)
    report.figure("i31_ua", sinks[-1] * 1e6)
    report.figure("step_mean_ua", mean * 1e6, 4)
    report.figure("step_ratio_min", min(ratios))
    report.figure("step_ratio_max", max(ratios))
    report.figure("step_worst_code", code, 0)
    report.figure("step_error", error)


def report_capacitance(report, text):
    values = code_capacitances(text)
    change, code = largest_change(values)
    for shown in (0, 16, 31):
        report.figure(f"cap_code{shown}_ff", values[shown] * 1e15)
    report.figure("cap_change_code", code, 0)
    report.figure("cap_change_signed_ff", change * 1e15)
    report.figure("cap_change_ff", abs(change) * 1e15)


def main():
    started = time.process_time()
    try:
        folder, header, netlist, vdd = trim.signoff_environment()
        level = out_level(os.environ["SIGNOFF_CORNER"])
    except (KeyError, ValueError) as error:
        print(f"dac bench needs the sign-off environment and a known corner: {error}", flush=True)
        return 2

    root = Path(__file__).resolve().parents[1]
    report = trim.Report()
    try:
        report_capacitance(report, Path(netlist).read_text())
    except (OSError, ValueError) as error:
        print(f"capacitance not read: {error}", flush=True)
        return 1

    mirror = root / "build" / "sch" / "bias_mirror.spice"
    if not mirror.is_file():
        print(f"schematic netlist missing (make sch): {mirror}", flush=True)
        return 1

    deck = Path(folder) / "dac.sp"
    write_deck(deck, header, [netlist, mirror], level)
    spice = Session(Path(folder) / "ngspice.log")
    try:
        for line in ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"):
            spice.command(line)
        spice.command(f"source {deck}")
        report.figure("out_v", level)
        report_steps(report, currents(spice, vdd))
    except (SimulationError, ValueError) as error:
        print(f"simulation failed: {error}", flush=True)
        return 1
    finally:
        spice.close()
        report.figure("cpu_s", time.process_time() - started, 1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
