"""Slicer bench: V_M of one slicer against the window for its corner, and the capacitance on out."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from dapsel import array

# Window edges in V: V_L + 0.15 V and v* - 0.1 V, the higher low edge and
# the lower high edge of both ends of the input range, from the lead bench
# on the extracted array (signoff run signoff/dapsel.toml at commit 4dba224).
WINDOWS = {
    "tt": (0.611, 1.266),
    "ss_cold": (0.577, 0.877),
    "ff_hot": (0.655, 1.629),
}

VM_LINE = re.compile(r"^\s*vm_v\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


class BenchError(ValueError):
    pass


def window_distance(vm, corner, windows=WINDOWS):
    """Distances of V_M from both edges of the corner's window, and the lesser.

    Both are positive inside the window, so a V_M outside it gives a negative
    least distance.
    """
    if corner not in windows:
        raise BenchError(f"no window for corner '{corner}'")
    if vm is None or not math.isfinite(vm):
        raise BenchError(f"V_M is {vm}")
    low, high = windows[corner]
    return {
        "vm_v": vm,
        "window_low_v": low,
        "window_high_v": high,
        "low_distance_v": vm - low,
        "high_distance_v": high - vm,
        "window_distance_v": min(vm - low, high - vm),
    }


def read_vm(text):
    """The one vm_v that the deck prints, in V."""
    errors = [line.strip() for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise BenchError(f"ngspice reported: {errors[0]}")
    values = VM_LINE.findall(text)
    if len(values) != 1:
        raise BenchError(f"expected one vm_v line, found {len(values)}")
    try:
        vm = float(values[0])
    except ValueError:
        raise BenchError(f"vm_v '{values[0]}' is no number") from None
    if not math.isfinite(vm):
        raise BenchError(f"vm_v is {vm}")
    return vm


# Testbench

def write_deck(path, header, netlist):
    lines = [
        "* slicer: DC threshold V_M of one slicer loaded by a kit inverter",
        f".include {header}",
        f".include {netlist}",
        "",
        "Vdd vdd 0 {vdd}",
        "Vout out 0 0",
        "Xdut vdd 0 out win slicer",
        "Xload win 0 0 vdd vdd winload sky130_fd_sc_hd__inv_1",
        "",
        ".dc vout 0 2 1m",
        "",
        ".control",
        "set num_threads=1",
        "run",
        "let gap = v(win) - v(out)",
        "meas dc vm_at find v(out) when gap=0",
        "echo vm_v = $&vm_at",
        ".endc",
        ".end",
        "",
    ]
    Path(path).write_text("\n".join(lines))


def simulate(folder, header, netlist):
    deck = Path(folder) / "slicer_window.sp"
    log = Path(folder) / "slicer_window.log"
    write_deck(deck, header, netlist)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log}")
    return read_vm(result.stdout)


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"slicer bench needs the sign-off environment: {error}", flush=True)
        return 2

    if corner not in WINDOWS:
        print(f"slicer bench failed: no window for corner '{corner}'", flush=True)
        return 1

    report = array.trim.Report()
    try:
        farads = array.net_capacitance(Path(netlist).read_text(), "slicer", ["out"])["out"]
        report.figure("out_cap_ff", farads * 1e15)
        figures = window_distance(simulate(folder, header, netlist), corner)
    except (OSError, subprocess.SubprocessError, ValueError) as error:
        print(f"slicer bench failed: {error}", flush=True)
        return 1

    for name, value in figures.items():
        report.figure(name, value, 4)
    return 0


if __name__ == "__main__":
    sys.exit(main())
