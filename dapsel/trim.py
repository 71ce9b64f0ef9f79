"""Trim bench for dapsel, run once for each corner and mismatch sample."""

import math
import os
import statistics
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dapsel import model
from dapsel import rounds as round_rule
from dapsel.frames import figures as frame_figures, judge_frame
from dapsel.ngspice import Session, SimulationError
from dapsel.waves import crossings

ROWS = 8
BITS = 5
MID_CODE = round_rule.MID_CODE
ROUND_LIMIT = round_rule.ROUND_CAP
RESOLUTION = 0.05e-3
VCAL = 1.15
TRIM_VCM = (1.0, 1.29)
SOURCE_OHMS = 10e3
SOURCE_FARADS = 50e-15

# A frame starts from the operating point with preset asserted, where every
# node already sits at its DC value, so a short preset does for it what a long
# one would. The frame that follows a chip frame keeps its 200 ns preset,
# because vc is still creeping back then and the start check measures that.
PRESET_NS = 20
CHIP_FRAME_NS = 1000
CHIP_PRESET_NS = 200

# Near a row's threshold the decision takes up to about 80 ns at ff_hot. A
# frame whose latch has not split by the end of the short window is simulated
# again with the long one, so no late decision is judged early.
DECISION_NS = 100
LATE_DECISION_NS = 200
SETTLED_SPLIT_V = 0.5

# The decision is a difference of a few mV riding on a fast common fall, and
# ngspice's step control follows the fall, not the difference. On one mismatch
# sample at tt a 5 ns maximum step moved a row's threshold by 0.19 mV and a
# 10 ns step by 0.9 mV, while 2 ns stayed within 0.01 mV of a 0.2 ns run.
FRAME_STEP_NS = 2
TAU_STEP_NS = 0.1

# Every row but the favourite needs a positive lead, the favourite's margin
# over it, so the untrimmed bracket reaches further up than down.
UNTRIMMED_BRACKET = (-3.2e-3, 9.6e-3)
LSB_WIDTH = 3.2e-3
SECOND_VCM_WIDTH = 0.4e-3
# A chip frame ahead moves row 0's lead by about 0.06 mV, so the start check
# searches close to the lead from the operating point and widens out to the
# untrimmed bracket's reach when it is not there.
START_WIDTH = 0.4e-3
START_WIDENINGS = 5
TAU_LEAD = 1e-3
TAU_SPLIT_TOP = 0.1
WIDENINGS = 2
NOISE_LOW_HZ = 1e3

SPOT_BRIGHT = 1.300
SPOT_SPLIT = 3e-3
SPOT_DARK = 1.0
# The pair's split is searched from its leads after trim, and the reverse
# order of the same pair from minus the first order's split.
SPLIT_RESOLUTION = 0.1e-3
SPLIT_WIDTH = 1.6e-3
SPLIT_REVERSE_WIDTH = 0.4e-3
SPLIT_REVERSE_WIDENINGS = 4


# Pure measures

def check_waveform(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"{name} has {array.size} points")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} is not finite")
    return array


def check_frame(wins):
    if len(wins) != ROWS:
        raise ValueError(f"frame has {len(wins)} win waveforms, not {ROWS}")
    arrays = [check_waveform(win, f"win{row}") for row, win in enumerate(wins)]
    if len({array.size for array in arrays}) != 1:
        raise ValueError("win waveforms differ in length")
    return arrays


def clock_pulse(vdd, lead_in):
    """PULSE values of the bench clock, with or without a chip frame ahead of the bench's frame.

    The chip frame is preset for its first half and decides for the second,
    as the frame benches' clock does. Its period is set so that the bench's
    own preset starts where the chip frame ends.
    """
    if not lead_in:
        return [vdd, 0, PRESET_NS * 1e-9, 1e-9, 1e-9, 1, 2]
    half = CHIP_FRAME_NS / 2
    return [vdd, 0, half * 1e-9, 1e-9, 1e-9, (half - 1) * 1e-9, (half + CHIP_PRESET_NS) * 1e-9]


def frame_ns(lead_in, decision_ns=DECISION_NS):
    """Length of a frame's record, with or without a chip frame ahead."""
    if lead_in:
        return CHIP_FRAME_NS + CHIP_PRESET_NS + decision_ns
    return PRESET_NS + decision_ns


def settled(waves, split=SETTLED_SPLIT_V):
    """True when one out ends below every other by at least split, so the latch has decided for good."""
    missing = [f"out{row}" for row in range(ROWS) if f"out{row}" not in waves]
    if missing:
        raise ValueError(f"frame has no {', '.join(missing)}")
    ends = sorted(float(check_waveform(waves[f"out{row}"], f"out{row}")[-1]) for row in range(ROWS))
    return ends[1] - ends[0] >= split


def judge_after_lead_in(time_s, waves, vdd, row):
    """The bench's judgement of the frame that follows a chip frame in the same record."""
    time_s = check_waveform(time_s, "time")
    start = CHIP_FRAME_NS * 1e-9
    ends = [frame_ns(True, decision) * 1e-9 for decision in (DECISION_NS, LATE_DECISION_NS)]
    if min(abs(time_s[-1] - end) for end in ends) > 1e-12:
        raise ValueError(f"record ends at {time_s[-1] * 1e9:.3f} ns, not at the end of a frame")
    end = time_s[-1]
    if "preset_b" not in waves:
        raise ValueError("record has no preset_b")
    releases = crossings(time_s, check_waveform(waves["preset_b"], "preset_b"), vdd / 2, +1)
    if np.count_nonzero(releases < start) != 1:
        raise ValueError(f"{np.count_nonzero(releases < start)} releases in the chip frame, not one")
    return judge_frame(time_s, waves, vdd, start, end, row, sample=time_s[-1])


def start_lead_error(plain, preceded):
    """Lead after a chip frame less the lead from the operating point, or None when either is missing."""
    if plain is None or preceded is None:
        return None
    if not (math.isfinite(plain) and math.isfinite(preceded)):
        raise ValueError("a lead is not finite")
    return preceded - plain


def end_pattern(wins, vdd):
    return [bool(array[-1] > vdd / 2) for array in check_frame(wins)]


def least_winning_lead(wins_at, low, high, resolution=RESOLUTION, widenings=WIDENINGS):
    """Bisection for the least lead that wins, or None when the bracket never holds it.

    The ends of the first bracket are not simulated. When every trial wins (or
    every trial loses), the search goes on from the last trial outwards over
    twice the width, up to `widenings` times.
    """
    if not high - low > resolution:
        raise ValueError("bracket is not wider than the resolution")
    width = high - low
    low_loses = high_wins = False
    for attempt in range(widenings + 1):
        while high - low > resolution * (1 + 1e-9):
            middle = 0.5 * (low + high)
            if wins_at(middle):
                high, high_wins = middle, True
            else:
                low, low_loses = middle, True
        if low_loses and high_wins:
            return high
        if attempt == widenings:
            return None
        width *= 2
        if high_wins:
            low = high - width
        else:
            high = low + width


def worst(values):
    """Largest of every row's measure, or None when any row has none."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    if any(value is None for value in values):
        return None
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a value is not finite")
    return max(values)


def fit_tau(time_s, winner, others, release_s, split_top=TAU_SPLIT_TOP):
    """Regeneration time constant and trough time, or None when the split does not grow.

    The split is the mean of the losers' outs less the winner's out. The fit
    runs from the losers' trough, where the common fall ends, to the point
    where the split reaches split_top.
    """
    time_s = check_waveform(time_s, "time")
    winner = check_waveform(winner, "winner out")
    others = np.array([check_waveform(other, "loser out") for other in others])
    if others.ndim != 2 or others.shape[1] != time_s.size or winner.size != time_s.size:
        raise ValueError("waveforms differ in length")

    losers = others.mean(axis=0)
    split = losers - winner
    after = np.flatnonzero(time_s >= release_s)
    if after.size < 2:
        raise ValueError("no samples after release")
    trough = after[0] + int(np.argmin(losers[after]))
    above = np.flatnonzero(split[trough:] >= split_top)
    if above.size == 0:
        return None
    window = slice(trough, trough + int(above[0]))
    if window.stop - window.start < 5 or np.any(split[window] <= 0):
        return None

    slope, _ = np.polyfit(time_s[window], np.log(split[window]), 1)
    if slope <= 0:
        return None
    return 1 / slope, time_s[trough]


def split_at(time_s, winner, others, at_s):
    """Mean of the losers' outs less the winner's out at one moment, interpolated."""
    time_s = check_waveform(time_s, "time")
    winner = check_waveform(winner, "winner out")
    others = np.array([check_waveform(other, "loser out") for other in others])
    if others.ndim != 2 or others.shape[1] != time_s.size or winner.size != time_s.size:
        raise ValueError("waveforms differ in length")
    if not time_s[0] <= at_s <= time_s[-1]:
        raise ValueError(f"{at_s:g} s is outside the record")
    return float(np.interp(at_s, time_s, others.mean(axis=0) - winner))


@dataclass(frozen=True)
class Regeneration:
    """Regeneration frame, times from release."""
    tau_s: float
    fall_s: float
    decision_s: float
    swing_v: float
    trough_split_v: float


def decision_bandwidth(fall_s, tau_s):
    """Noise bandwidth of the decision window.

    The rows integrate their input current evenly during the common fall.
    After the trough, a later input counts less by exp(-t/tau). For white
    noise this weighting has the bandwidth below.
    """
    return (fall_s + tau_s / 2) / (2 * (fall_s + tau_s) ** 2)


def band_rms(frequency, density, low, high):
    """RMS of a noise density (V/sqrt(Hz)) from low to high, log-log interpolated."""
    frequency = check_waveform(frequency, "frequency")
    density = check_waveform(density, "noise density")
    if frequency.size != density.size or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise ValueError("noise spectrum is garbled")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ValueError("band is outside the spectrum")
    log_f = np.log(frequency)
    log_power = np.log(density**2)
    grid = np.linspace(math.log(low), math.log(high), 2000)
    power = np.exp(np.interp(grid, log_f, log_power))
    return math.sqrt(np.trapezoid(power * np.exp(grid), grid))


def two_spot_frames():
    """(brighter, dimmer) rows of a spot on each pair of neighbouring columns, in both orders."""
    pairs = []
    for row in range(ROWS - 1):
        pairs += [(row, row + 1), (row + 1, row)]
    return pairs


def two_spot_inputs(bright, dim, split=SPOT_SPLIT):
    if bright == dim or not (0 <= bright < ROWS and 0 <= dim < ROWS):
        raise ValueError(f"rows {bright} and {dim} make no spot")
    inputs = [SPOT_DARK] * ROWS
    inputs[bright] = SPOT_BRIGHT
    inputs[dim] = SPOT_BRIGHT - split
    return inputs


def split_centre(leads, bright, dim):
    """Expected least split of bright above dim from the rows' leads after trim, 0 without them."""
    if leads is None or leads[bright] is None or leads[dim] is None:
        return 0.0
    centre = leads[bright] - leads[dim]
    if not math.isfinite(centre):
        raise ValueError("a lead after trim is not finite")
    return centre


def split_width(offsets):
    """Width of the first order's bracket from the spread of the untrimmed offsets.

    A pair's split strays from the difference of its leads by the mismatch
    of the loads that the two rows share, which grows with the spread of the
    offsets. In the signoff run at commit a7df6b3 it strayed by up to 6.6 mV
    on samples whose offsets had a sigma of 1.2 to 2.5 mV. The width is the
    power of two times the resolution nearest to three sigmas, and never
    narrower than SPLIT_WIDTH.
    """
    if offsets is None or any(offset is None for offset in offsets):
        return SPLIT_WIDTH
    if not all(math.isfinite(offset) for offset in offsets):
        raise ValueError("an untrimmed offset is not finite")
    spread = 3 * statistics.stdev(offsets)
    if spread <= SPLIT_WIDTH:
        return SPLIT_WIDTH
    return max(SPLIT_WIDTH, SPLIT_RESOLUTION * 2 ** round(math.log2(spread / SPLIT_RESOLUTION)))


def two_spot_splits(wins_at, leads=None, width=SPLIT_WIDTH):
    """Least split that the brighter row of each neighbouring pair needs, in both orders.

    wins_at(bright, dim, split) runs one frame. The first order of a pair is
    bracketed around the difference of the two rows' leads after trim, and
    the reverse order narrowly around minus the first one's split, because a
    pair's offset changes sign with the order. Gives {(bright, dim): split or
    None}.
    """
    splits = {}
    for row in range(ROWS - 1):
        pair = (row, row + 1)
        centre = split_centre(leads, *pair)
        first = least_winning_lead(lambda split: wins_at(*pair, split), centre - width / 2,
                                   centre + width / 2, resolution=SPLIT_RESOLUTION)
        splits[pair] = first
        reverse = pair[::-1]
        centre = -centre if first is None else -first
        splits[reverse] = least_winning_lead(lambda split: wins_at(*reverse, split),
                                             centre - SPLIT_REVERSE_WIDTH / 2, centre + SPLIT_REVERSE_WIDTH / 2,
                                             resolution=SPLIT_RESOLUTION, widenings=SPLIT_REVERSE_WIDENINGS)
    return splits


def calibration_round(codes, won, pattern):
    """The sequencer's round rule on one end-of-frame win pattern (row 0 first)."""
    word = sum(1 << row for row, bit in enumerate(pattern) if bit)
    codes = list(codes)
    mask = round_rule.apply_round(codes, sum(1 << row for row, flag in enumerate(won) if flag), word)
    return codes, [bool(mask >> row & 1) for row in range(ROWS)]


def calibrate(pattern_at, limit=ROUND_LIMIT):
    """Runs rounds until every row has won; rounds is limit + 1 when the cap stopped it."""
    codes, won = [MID_CODE] * ROWS, [False] * ROWS
    for number in range(1, limit + 1):
        codes, won = calibration_round(codes, won, pattern_at(codes))
        if all(won):
            return codes, number
    return codes, limit + 1


# Testbench

def code_bits(code):
    if not 0 <= code < 2**BITS:
        raise ValueError(f"code {code} out of range")
    return [(code >> bit) & 1 for bit in range(BITS)]


def write_deck(path, header, netlists, root):
    lines = [
        "* dapsel core between bench sources, one ngspice session",
        f".include {header}",
        *[f".include {netlist}" for netlist in netlists],
        f".include {root}/spice/dapsel_core.sp",
        "",
        "Vdd vdd 0 {vdd}",
        "",
        "* frame clock, whose DC value releases preset for the noise operating point",
        f"Vclk clk_src 0 DC 0 PULSE({{vdd}} 0 {PRESET_NS}n 1n 1n 1 2)",
        "Xclkbuf clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2",
        "Xpresetgate clk 0 0 vdd vdd preset_b sky130_fd_sc_hd__inv_2",
        "",
        "* references",
        f"Vvcal vcal_src 0 {VCAL}",
        "Rvcal vcal_src vcal 1k",
        "Iref 0 iref 10u",
        "Vcal cal 0 0",
        "",
        "* inputs through the column buffer impedance",
    ]
    for row in range(ROWS):
        ac = " AC 1" if row == 0 else ""
        lines += [
            f"Vsrc{row} src{row} 0 DC {VCAL}{ac}",
            f"Rsrc{row} src{row} in{row} {SOURCE_OHMS:g}",
            f"Csrc{row} in{row} 0 {SOURCE_FARADS:g}",
        ]
    lines += ["", "* static trim bits"]
    for row in range(ROWS):
        for bit, value in enumerate(code_bits(MID_CODE)):
            lines.append(f"Vtrim{BITS * row + bit} trim{BITS * row + bit} 0 {{{value}*vdd}}")
    pins = " ".join(
        [f"in{row}" for row in range(ROWS)]
        + ["vcal", "iref", "preset_b", "cal"]
        + [f"trim{bit}" for bit in range(BITS * ROWS)]
        + [f"win{row}" for row in range(ROWS)]
    )
    lines += ["", f"Xdut vdd 0 {pins} dapsel_core", "", "* next stage on every win"]
    for row in range(ROWS):
        lines.append(f"Xwinload{row} win{row} 0 0 vdd vdd winload{row} sky130_fd_sc_hd__inv_1")
    saves = " ".join(f"v(win{row}) v(xdut.out{row})" for row in range(ROWS))
    lines += ["", f".save {saves} v(preset_b)", ".end", ""]
    Path(path).write_text("\n".join(lines))


class Bench:
    def __init__(self, folder, header, netlists, root, vdd, name="trim"):
        self.vdd = vdd
        self.frames = 0
        self.folder = Path(folder)
        deck = self.folder / f"{name}.sp"
        write_deck(deck, header, netlists, root)
        self.spice = Session(Path(folder) / "ngspice.log")
        self.log = open(Path(folder) / "searches.log", "w")
        for line in ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"):
            self.spice.command(line)
        self.spice.command(f"source {deck}")
        self.lead_in = False
        self.records = {}
        self.levels = {f"vsrc{row}": VCAL for row in range(ROWS)}
        self.levels["vcal"] = 0.0
        for row in range(ROWS):
            for bit, value in enumerate(code_bits(MID_CODE)):
                self.levels[f"vtrim{BITS * row + bit}"] = value * vdd

    def close(self):
        self.spice.close()
        self.log.close()

    def set_levels(self, inputs, codes, cal):
        if self.levels is None:
            raise SimulationError("the session was reset to nominal devices for the noise estimate")
        wanted = {f"vsrc{row}": level for row, level in enumerate(inputs)}
        wanted["vcal"] = self.vdd if cal else 0.0
        for row, code in enumerate(codes):
            for bit, value in enumerate(code_bits(code)):
                wanted[f"vtrim{BITS * row + bit}"] = value * self.vdd
        for source, level in wanted.items():
            if self.levels[source] != level:
                self.spice.command(f"alter {source} dc = {level:.9g}")
                self.levels[source] = level

    def set_clock(self, lead_in):
        if self.lead_in != lead_in:
            values = " ".join(f"{value:.9g}" for value in clock_pulse(self.vdd, lead_in))
            self.spice.command(f"alter @vclk[pulse] = [ {values} ]")
            self.lead_in = lead_in

    def frame(self, inputs, codes, cal=False, step_ns=FRAME_STEP_NS, lead_in=False):
        # Every frame starts from the same operating point, so a frame with the
        # same sources gives the same record. The all-equal frame comes up in
        # most rows' untrimmed searches and is simulated once.
        if self.levels is None:
            raise SimulationError("the session was reset to nominal devices for the noise estimate")
        key = (tuple(inputs), tuple(codes), cal, step_ns, lead_in)
        if key in self.records:
            return self.records[key]

        self.set_levels(inputs, codes, cal)
        self.set_clock(lead_in)
        record = self.transient(frame_ns(lead_in), step_ns)
        if not settled(record[1]):
            self.log.write(f"frame {self.frames} undecided {DECISION_NS} ns after release, "
                           f"run again to {LATE_DECISION_NS} ns\n")
            record = self.transient(frame_ns(lead_in, LATE_DECISION_NS), step_ns)
        self.records[key] = record
        return record

    def transient(self, stop_ns, step_ns):
        self.spice.command(f"tran 1n {stop_ns}n 0 {step_ns}n")
        self.frames += 1
        time_s = check_waveform(self.spice.vector("time"), "time")
        if abs(time_s[-1] - stop_ns * 1e-9) > 1e-12:
            raise SimulationError(f"transient stopped at {time_s[-1] * 1e9:.3f} ns")
        waves = {"preset_b": self.spice.vector("preset_b")}
        for row in range(ROWS):
            waves[f"win{row}"] = self.spice.vector(f"win{row}")
            waves[f"out{row}"] = self.spice.vector(f"xdut.out{row}")
        self.spice.command("destroy all")
        return time_s, waves

    def judge(self, time_s, waves, row):
        """The frame benches' judgement, sampled at the end of the frame."""
        return judge_frame(time_s, waves, self.vdd, time_s[0], time_s[-1], row, sample=time_s[-1])

    def wins_with_lead(self, row, lead, vcm, codes, lead_in=False):
        inputs = [vcm + (lead if other == row else 0.0) for other in range(ROWS)]
        time_s, waves = self.frame(inputs, codes, lead_in=lead_in)
        if lead_in:
            return judge_after_lead_in(time_s, waves, self.vdd, row).correct
        return self.judge(time_s, waves, row).correct

    def lead_search(self, row, vcm, codes, low, high, lead_in=False, widenings=WIDENINGS):
        start = self.frames
        lead = least_winning_lead(lambda lead: self.wins_with_lead(row, lead, vcm, codes, lead_in), low, high,
                                  widenings=widenings)
        found = "none" if lead is None else f"{lead * 1e3:.3f} mV"
        ahead = ", after a chip frame" if lead_in else ""
        self.log.write(f"row {row} at {vcm} V, codes {codes}{ahead}, from {low * 1e3:.3f} to {high * 1e3:.3f} mV: "
                       f"{found} in {self.frames - start} frames\n")
        self.log.flush()
        self.set_clock(False)
        return lead

    def two_spot(self, codes):
        judged = []
        for bright, dim in two_spot_frames():
            frame = self.judge(*self.frame(two_spot_inputs(bright, dim), codes), bright)
            state = "ok" if frame.correct else "WRONG " + frame.why
            trough = "none" if frame.lowest_loser_v is None else f"{frame.lowest_loser_v:.3f} V"
            self.log.write(f"two spot, row {bright} above row {dim}, codes {codes}: {state}, lowest loser out {trough}\n")
            judged.append(frame)
        self.log.flush()
        return judged

    def two_spot_wins(self, bright, dim, split, codes):
        frame = self.judge(*self.frame(two_spot_inputs(bright, dim, split), codes), bright)
        state = "ok" if frame.correct else "lost, " + frame.why
        self.log.write(f"two spot, row {bright} above row {dim} by {split * 1e3:.3f} mV: {state}\n")
        return frame.correct

    def two_spot_splits(self, codes, leads, width):
        start = self.frames
        splits = two_spot_splits(lambda bright, dim, split: self.two_spot_wins(bright, dim, split, codes), leads,
                                 width)
        self.log.write(f"two-spot splits at codes {codes}, first order {width * 1e3:.1f} mV wide, "
                       f"in {self.frames - start} frames\n")
        self.log.flush()
        return splits

    def regeneration(self, lead):
        inputs = [VCAL + lead] + [VCAL] * (ROWS - 1)
        time_s, waves = self.frame(inputs, [MID_CODE] * ROWS, step_ns=TAU_STEP_NS)
        judged = self.judge(time_s, waves, 0)
        if not judged.correct or judged.decision_s is None:
            return None
        release = crossings(time_s, waves["preset_b"], self.vdd / 2, +1)[0]
        outs = [waves[f"out{row}"] for row in range(ROWS)]
        fit = fit_tau(time_s, outs[0], outs[1:], release)
        if fit is None:
            return None
        tau, trough = fit
        return Regeneration(
            tau_s=tau,
            fall_s=trough - release,
            decision_s=judged.decision_s,
            swing_v=split_at(time_s, outs[0], outs[1:], release + judged.decision_s),
            trough_split_v=split_at(time_s, outs[0], outs[1:], trough),
        )

    def calibration(self):
        def pattern_at(codes):
            _, waves = self.frame([VCAL] * ROWS, codes, cal=True)
            pattern = end_pattern([waves[f"win{row}"] for row in range(ROWS)], self.vdd)
            self.log.write(f"round at codes {codes}: wins {[int(bit) for bit in pattern]}\n")
            return pattern

        return calibrate(pattern_at)

    def noise(self, band_high):
        """Input-referred noise of row 0 against row 1, with and without the source resistors.

        This is the last analysis of a run, because it leaves the session with
        nominal devices and the deck's own source levels.
        """
        # With mismatch the released latch has no balanced DC solution, and the
        # operating point lands on one of several partly latched states. The
        # estimate is therefore taken at the symmetric point of nominal devices.
        self.spice.command("alterparam mc_mm_switch=0")
        self.spice.command("reset")
        self.levels = None

        # KLU aborts .noise in this ngspice, and the node list of .save leaves
        # the noise analysis with nothing to write.
        self.spice.command("option sparse")
        self.spice.command("save all")

        self.spice.command("op")
        outs = [float(self.spice.vector(f"xdut.out{row}")[0]) for row in range(ROWS)]
        self.spice.command("destroy all")
        if max(outs) - min(outs) > 1e-3 or min(outs) < self.vdd / 2:
            raise SimulationError(f"noise operating point is not balanced, outs from {min(outs):.3f} to {max(outs):.3f} V")

        results = []
        for noisy in (True, False):
            if not noisy:
                for row in range(ROWS):
                    self.spice.command(f"alter rsrc{row} noisy = 0")
            self.spice.command("noise v(xdut.out0,xdut.out1) vsrc0 dec 20 100 10g")
            self.spice.command("setplot previous")
            frequency = self.spice.vector("frequency")
            density = self.spice.vector("inoise_spectrum")
            results.append(band_rms(frequency, density, NOISE_LOW_HZ, band_high))
            self.spice.command("destroy all")

        with_source, block = results
        if not with_source > block:
            raise SimulationError("source resistors added no noise, so their noise was not switched off")
        return block, with_source, outs[0]


# Run

class Report:
    def figure(self, name, value, digits=3):
        print(f"{name} = {value:.{digits}f}", flush=True)

    def maybe(self, name, value, reason, digits=3):
        if value is None:
            print(f"{name} not printed: {reason}", flush=True)
        else:
            self.figure(name, value, digits)


def run(bench, report):
    mv = 1e3
    codes_mid = [MID_CODE] * ROWS

    # untrimmed offsets
    offsets = []
    for row in range(ROWS):
        lead = bench.lead_search(row, VCAL, codes_mid, *UNTRIMMED_BRACKET)
        offsets.append(lead)
        report.maybe(f"offset_row{row}_mv", None if lead is None else lead * mv,
                     f"row {row} did not win inside the widened bracket at codes 16")
    offset_worst = worst(offsets)
    report.maybe("offset_max_mv", None if offset_worst is None else offset_worst * mv,
                 "a row has no untrimmed offset")
    report.maybe("offset_sigma_mv", None if offset_worst is None else statistics.stdev(offsets) * mv,
                 "a row has no untrimmed offset")

    # trim step from row 0 at codes 16 and 15
    lsb = None
    if offsets[0] is not None:
        codes = [MID_CODE - 1] + codes_mid[1:]
        lead = bench.lead_search(0, VCAL, codes, offsets[0], offsets[0] + LSB_WIDTH)
        lsb = None if lead is None else lead - offsets[0]
    report.maybe("lsb_mv", None if lsb is None else lsb * mv, "row 0 has no lead at code 15 or 16")

    # regeneration
    regeneration = None
    if offsets[0] is not None:
        regeneration = bench.regeneration(offsets[0] + TAU_LEAD)
    tau, fall = (regeneration.tau_s, regeneration.fall_s) if regeneration else (None, None)
    report.maybe("tau_ns", None if tau is None else tau * 1e9,
                 "the split between winner and losers did not grow in the regeneration frame")
    if fall is not None:
        report.figure("fall_ns", fall * 1e9)

    # calibration
    codes, rounds = bench.calibration()
    report.figure("rounds", rounds, 0)
    report.figure("code_min", min(codes), 0)
    report.figure("code_max", max(codes), 0)
    for row, code in enumerate(codes):
        report.figure(f"code_row{row}", code, 0)

    # leads after trim
    # The DAC's steps are uneven (16 to 15 is the major carry), and a lead
    # predicted from the codes and that one step missed by up to 4 mV on five
    # samples at tt. After the search the rows sit within about one step of
    # each other instead, so a row's bracket is centred on the median of the
    # rows already found.
    worst_trimmed = []
    step = lsb if lsb is not None and lsb > 0 else 1e-3
    width = RESOLUTION * 2 ** round(math.log2(3 * step / RESOLUTION))
    first = None
    for vcm in TRIM_VCM:
        tag = f"{vcm:.2f}".replace(".", "v")
        leads = []
        for row in range(ROWS):
            # Offsets hardly move with the common mode, so the second level
            # starts from the first one's lead in a narrow bracket.
            if first is not None and first[row] is not None:
                centre, span = first[row], SECOND_VCM_WIDTH
            else:
                found = [lead for lead in leads if lead is not None]
                centre = statistics.median(found) if found else step / 2
                span = width
            lead = bench.lead_search(row, vcm, codes, centre - span / 2, centre + span / 2)
            leads.append(lead)
            report.maybe(f"lead_{tag}_row{row}_mv", None if lead is None else lead * mv,
                         f"row {row} did not win inside the widened bracket at vcm {vcm} V after trim")
        value = worst(leads)
        worst_trimmed.append(value)
        first = leads
        report.maybe(f"lead_{tag}_max_mv", None if value is None else value * mv,
                     f"a row has no lead at vcm {vcm} V after trim")

    # two spots after trim
    spots = frame_figures(bench.two_spot(codes))
    report.figure("two_spot_fraction", spots["correct_fraction"])
    report.maybe("two_spot_trough_v", spots["lowest_loser_v"], "a two-spot frame has no release")
    # centred on the leads at 1.29 V, the level nearest the spot's
    splits = bench.two_spot_splits(codes, leads, split_width(offsets))
    for (bright, dim), split in splits.items():
        report.maybe(f"split_row{bright}_over_row{dim}_mv", None if split is None else split * mv,
                     f"row {bright} did not win above row {dim} inside the widened bracket")
    split_worst = worst(splits.values())
    report.maybe("two_spot_split_mv", None if split_worst is None else split_worst * mv,
                 "a pair has no least split")

    # start from the operating point
    measure_start(bench, report, offsets[0])

    # noise estimate over the decision window
    block = None
    if tau is not None:
        band = decision_bandwidth(fall, tau)
        block, with_source, level = bench.noise(band)
        print(f"noise is an estimate from .noise at the balanced point of nominal devices "
              f"(outs at {level:.3f} V), row 0 against row 1, from {NOISE_LOW_HZ / 1e3:g} kHz "
              f"to {band / 1e6:.1f} MHz", flush=True)
        report.figure("noise_bandwidth_mhz", band / 1e6, 1)
        report.figure("noise_block_uv", block * 1e6, 1)
        report.figure("noise_source_uv", with_source * 1e6, 1)
    else:
        print("noise not estimated: no regeneration time constant for the decision window", flush=True)

    # detectability
    trimmed = worst(worst_trimmed)
    detectability = None if trimmed is None or block is None else trimmed + 3 * block
    report.maybe("detectability_mv", None if detectability is None else detectability * mv,
                 "a row has no lead after trim, or the noise has no estimate")

    model_agreement(report, bench.folder, offsets, lsb, regeneration, block, detectability)


def measure_start(bench, report, plain):
    """Row 0's untrimmed lead again, each frame after a chip frame of the same inputs.

    Every other frame starts from the operating point with preset asserted,
    where vb, vbdac and vc may differ from what a decided frame leaves. The
    figure is the lead after a chip frame less the lead from the operating
    point.
    """
    name = "start_lead_error_mv"
    if plain is None:
        report.maybe(name, None, "row 0 has no untrimmed lead from the operating point")
        return
    preceded = bench.lead_search(0, VCAL, [MID_CODE] * ROWS, plain - START_WIDTH / 2, plain + START_WIDTH / 2,
                                 lead_in=True, widenings=START_WIDENINGS)
    error = start_lead_error(plain, preceded)
    report.maybe(name, None if error is None else error * 1e3,
                 "row 0 did not win inside the widened bracket after a chip frame")


def model_agreement(report, folder, offsets, lsb, regeneration, block, detectability):
    """The model's detectability with its parameters from this run, and its error against the transistors'."""
    mv, ns = 1e3, 1e9
    names = ("model_detectability_mv", "model_error_mv")
    if any(value is None for value in [*offsets, lsb, regeneration, block]):
        for name in names:
            report.maybe(name, None, "a model parameter has no figure in this run")
        return

    frame = model.RegenerationFrame(
        lead_mv=(offsets[0] + TAU_LEAD) * mv,
        fall_ns=regeneration.fall_s * ns,
        tau_ns=regeneration.tau_s * ns,
        decision_ns=regeneration.decision_s * ns,
        swing_mv=regeneration.swing_v * mv,
    )
    try:
        parameters = model.parameters([offset * mv for offset in offsets], lsb * mv, frame, block * mv)
        path = Path(folder) / model.PARAMETER_FILE
        parameters.write(path)
        trimmed = model.run_trim(folder, path)
    except (model.ModelError, ValueError) as error:
        reason = " ".join(str(error).split())
        for name in names:
            report.maybe(name, None, f"the model did not run: {reason}")
        return

    report.figure("model_swing_mv", parameters.swing_mv, 1)
    report.figure("model_gain", parameters.gain)
    report.figure("trough_split_mv", regeneration.trough_split_v * mv)
    report.figure("model_rounds", trimmed.rounds, 0)
    for row, code in enumerate(trimmed.codes):
        report.figure(f"model_code_row{row}", code, 0)
    report.maybe("model_lead_max_mv", trimmed.worst_lead_mv(), "a row has no lead after trim in the model")
    value = model.detectability(trimmed, parameters.noise_mv)
    report.maybe("model_detectability_mv", value, "a row has no lead after trim in the model")
    error = None if value is None or detectability is None else abs(value - detectability * mv)
    report.maybe("model_error_mv", error, "the model or the transistors have no detectability")


def signoff_environment():
    return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]))


def main():
    started = time.process_time()
    try:
        folder, header, netlist, vdd = signoff_environment()
    except (KeyError, ValueError) as error:
        print(f"trim bench needs the sign-off environment: {error}", flush=True)
        return 2

    root = Path(__file__).resolve().parents[1]
    return run_session(folder, header, [netlist], root, vdd, Report(), run, started)


def run_session(folder, header, netlists, root, vdd, report, measure, started, **options):
    """measure(bench, report) in one ngspice session: 0, or 1 when a simulation fails."""
    bench = None
    try:
        bench = Bench(folder, header, netlists, root, vdd, **options)
        measure(bench, report)
    except (SimulationError, ValueError) as error:
        print(f"simulation failed: {error}", flush=True)
        return 1
    finally:
        if bench is not None:
            report.figure("frames", bench.frames, 0)
            bench.close()
        report.figure("cpu_s", time.process_time() - started, 1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
