"""Round rule against the sequencer RTL, and the calibrate bench's figures."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

from dapsel import calibrate_post, rounds

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RTL = ROOT / "rtl" / "dapsel_sequencer.sv"
TESTBENCH = ROOT / "tests" / "sequencer_tb.sv"
ROUNDS_SHOWN = 66

ROUND_CASES = sorted(CASES.glob("rounds_*.txt"))
LABELS = ("reset", "taken", "begin", "round")
LINE = re.compile(
    r"(\w+) (\d+) trim=([0-9a-f]{10}) won=([01]{8}) rounds=(\d+) done=([01]) all_won=([01]) "
    r"cal=([01]) preset_b=([01]) clk=([01])"
)

# codes, won mask, rounds and all_won of each case, worked out by hand, on the words as the testbench pads them
KNOWN = {
    "rounds_in_turn": ((15,) * 8, 0xFF, 8, True),
    "rounds_mixed": ((15, 15, 14, 15, 15, 15, 15, 15), 0xFF, 15, True),
    "rounds_cap": ((6, 7, 7, 7, 7, 7, 7, 16), 0x7F, 64, False),
    "rounds_last_at_cap": ((7,) * 7 + (15,), 0xFF, 64, True),
    "rounds_saturation": ((15, 15, 15, 0, 15, 15, 15, 15), 0xFF, 27, True),
    "rounds_short": ((15, 15, 16, 16, 16, 16, 16, 16), 0x03, 64, False),
}


@dataclass(frozen=True)
class State:
    label: str
    number: int
    codes: tuple[int, ...]
    won: int
    rounds: int
    done: bool
    all_won: bool
    cal: bool
    preset_b: bool
    clk: bool


def read_words(path: Path) -> list[int]:
    words = []
    for line in path.read_text().splitlines():
        words += [int(field, 16) for field in line.split("//")[0].split()]
    return words


def padded(words: list[int]) -> list[int]:
    return words + [0] * max(0, ROUNDS_SHOWN - len(words))


def parse(line: str) -> State:
    match = LINE.fullmatch(line)
    assert match, f"unreadable testbench line: {line}"
    label, number, trim, won, count, done, all_won, cal, preset_b, clk = match.groups()
    value = int(trim, 16)
    codes = tuple((value >> (5 * row)) & 31 for row in range(rounds.ROWS))
    flags = [flag == "1" for flag in (done, all_won, cal, preset_b, clk)]
    return State(label, int(number), codes, int(won, 2), int(count), *flags)


def expect(state: State, search: rounds.Search, cal: bool) -> None:
    seen = (state.codes, state.won, state.rounds, state.done, state.all_won, state.cal)
    wanted = (search.codes, search.won, search.rounds, search.done, search.all_won, cal)
    assert seen == wanted, f"{state.label} {state.number}"


def expect_rounds(states: list[State], words: list[int]) -> None:
    for state in states:
        assert state.label == "round"
        search = rounds.search(words[: state.number])
        expect(state, search, cal=not search.done)


IDLE = rounds.search([])


@pytest.fixture(scope="module")
def simulate(tmp_path_factory):
    image = tmp_path_factory.mktemp("rtl") / "sequencer_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(TESTBENCH), str(RTL)], check=True)

    def run(case: Path, restart_at: int = 0) -> list[State]:
        command = ["vvp", "-n", str(image), f"+case={case}", f"+restart_at={restart_at}"]
        result = subprocess.run(command, capture_output=True, text=True, check=True)
        lines = result.stdout.splitlines()
        assert "end" in lines, result.stdout
        states = [parse(line) for line in lines if line.split(" ", 1)[0] in LABELS]
        assert all(state.preset_b != state.clk for state in states)
        return states

    return run


# round rule alone

@pytest.mark.parametrize("case", ROUND_CASES, ids=lambda path: path.stem)
def test_rule_known_answers(case):
    codes, won, count, all_won = KNOWN[case.stem]
    assert rounds.search(padded(read_words(case))) == rounds.Search(codes, won, count, all_won, True)


def test_every_case_has_a_known_answer():
    assert sorted(KNOWN) == [case.stem for case in ROUND_CASES]


def test_rule_unfinished_search():
    assert rounds.search([0x01, 0x03, 0x02]) == rounds.Search((15, 15) + (16,) * 6, 0x03, 3, False, False)


def test_rule_ignores_words_after_done():
    in_turn = [1 << row for row in range(rounds.ROWS)]
    assert rounds.search(in_turn + [0x01] * 5) == rounds.search(in_turn)


@pytest.mark.parametrize("word", [256, -1, 1.0, "01", True, None])
def test_rule_rejects_bad_words(word):
    with pytest.raises(ValueError):
        rounds.search([0x01, word])


# round rule against the RTL

@pytest.mark.parametrize("case", ROUND_CASES, ids=lambda path: path.stem)
def test_rtl_follows_rule(simulate, case):
    words = padded(read_words(case))
    states = simulate(case)

    assert [(state.label, state.number) for state in states] == (
        [("reset", 0), ("taken", 0), ("begin", 0)]
        + [("round", number) for number in range(1, ROUNDS_SHOWN + 1)]
        + [("reset", 1)]
    )
    expect(states[0], IDLE, cal=False)
    expect(states[1], IDLE, cal=False)
    expect(states[2], IDLE, cal=True)
    expect_rounds(states[3:-1], words)
    expect(states[-1], IDLE, cal=False)


@pytest.mark.parametrize("restart_at", [4, 12], ids=["during_search", "after_done"])
def test_rtl_restarts_from_mid_code(simulate, restart_at):
    case = CASES / "rounds_in_turn.txt"
    words = padded(read_words(case))
    states = simulate(case, restart_at)

    first = states[3 : 3 + restart_at]
    taken, begun = states[3 + restart_at : 5 + restart_at]
    second = states[5 + restart_at : -1]
    assert (taken.label, begun.label) == ("taken", "begin")
    assert [state.number for state in second] == list(range(1, ROUNDS_SHOWN + 1))

    expect_rounds(first, words)
    before = rounds.search(words[:restart_at] + [0])
    expect(taken, before, cal=not before.done)
    expect(begun, IDLE, cal=True)
    expect_rounds(second, words)


# figures

def test_figures_all_won():
    figures = rounds.calibrate_figures((7,) * 7 + (15,), 64, True, True)
    assert figures == {"rounds": 64, "code_min": 7, "code_max": 15}


def test_figures_cap_gives_65():
    figures = rounds.calibrate_figures((6, 7, 7, 7, 7, 7, 7, 16), 64, False, True)
    assert figures == {"rounds": 65, "code_min": 6, "code_max": 16}


def test_figures_take_extremes_in_either_order():
    codes = (3, 15, 9, 12, 14, 15, 13, 11)
    for order in (codes, codes[::-1]):
        figures = rounds.calibrate_figures(order, 20, True, True)
        assert (figures["code_min"], figures["code_max"]) == (3, 15)


@pytest.mark.parametrize(
    "codes, count, all_won, done",
    [
        ((15,) * 8, 8, True, False),
        ((15,) * 8, 30, False, True),
        ((15,) * 8, 5, True, True),
        ((15,) * 8, 65, True, True),
        ((15,) * 7, 8, True, True),
        ((15,) * 7 + (32,), 8, True, True),
        ((15,) * 7 + (-1,), 8, True, True),
    ],
    ids=["not_done", "stopped_early", "too_few_rounds", "past_cap", "seven_codes", "code_32", "code_negative"],
)
def test_figures_reject_impossible_records(codes, count, all_won, done):
    with pytest.raises(ValueError):
        rounds.calibrate_figures(codes, count, all_won, done)


# calibrate post script on traces in the deck's format

def trace_table(name: str) -> list[list[str]]:
    return [line.split() for line in (CASES / name).read_text().splitlines()]


def write_trace(folder: Path, table: list[list[str]]) -> Path:
    path = folder / calibrate_post.TRACE
    path.write_text("".join(" " + " ".join(row) + "\n" for row in table))
    return path


def set_value(table, column: str, time: float, value: str) -> None:
    index = table[0].index(column)
    rows = [row for row in table[1:] if abs(float(row[0]) - time) < 1e-12]
    assert rows, f"no time point at {time}"
    rows[0][index] = value


def test_post_all_won(tmp_path):
    figures = calibrate_post.analyse(calibrate_post.read_trace(write_trace(tmp_path, trace_table("calibrate_all_won.txt"))))
    assert (figures["rounds"], figures["code_min"], figures["code_max"]) == (12, 13, 15)
    assert figures["vc_mv"] == pytest.approx(393.0, abs=0.01)


def test_post_capped_gives_65(tmp_path):
    figures = calibrate_post.analyse(calibrate_post.read_trace(write_trace(tmp_path, trace_table("calibrate_capped.txt"))))
    assert (figures["rounds"], figures["code_min"], figures["code_max"]) == (65, 6, 16)


def test_post_prints_figures(tmp_path):
    write_trace(tmp_path, trace_table("calibrate_all_won.txt"))
    result = subprocess.run(
        [sys.executable, "-m", "dapsel.calibrate_post"],
        cwd=ROOT,
        env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[:4] == ["rounds = 12", "code_min = 13", "code_max = 15", "vc_mv = 393.000"]


@pytest.mark.parametrize("folder", ["empty", "unset"])
def test_post_fails_without_a_trace(tmp_path, folder):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder == "empty":
        env["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run(
        [sys.executable, "-m", "dapsel.calibrate_post"], cwd=ROOT, env=env, capture_output=True, text=True
    )
    assert result.returncode != 0
    assert "rounds =" not in result.stdout


def drop_column(table):
    index = table[0].index("v(done)")
    for row in table:
        del row[index]


def short_row(table):
    del table[-1][-1]


def not_a_number(table):
    table[5][3] = "1.8x"


def infinite(table):
    table[5][3] = "inf"


def header_only(table):
    del table[1:]


def win_between_rails(table):
    set_value(table, "v(win0)", 3.95e-6, "0.9")


def win_lost(table):
    # the last round's winner disappears from the trace, so the replay never finishes
    for time in (13.501e-6, 13.75e-6, 13.95e-6, 14e-6):
        set_value(table, "v(win7)", time, "0")


def code_off_by_one(table):
    index = table[0].index("code3")
    for row in table[1:]:
        if float(row[0]) > 10e-6:
            row[index] = "14"


def cut_before_done(table):
    table[:] = [table[0]] + [row for row in table[1:] if float(row[0]) <= 10e-6]


def time_runs_backwards(table):
    table[7][0], table[8][0] = table[8][0], table[7][0]


@pytest.mark.parametrize(
    "garble",
    [drop_column, short_row, not_a_number, infinite, header_only, win_between_rails, win_lost,
     code_off_by_one, cut_before_done, time_runs_backwards],
)
def test_post_rejects_garbled_traces(tmp_path, garble):
    table = trace_table("calibrate_all_won.txt")
    garble(table)
    path = write_trace(tmp_path, table)
    with pytest.raises(ValueError):
        calibrate_post.analyse(calibrate_post.read_trace(path))


def test_post_rejects_missing_trace(tmp_path):
    with pytest.raises(FileNotFoundError):
        calibrate_post.read_trace(tmp_path / calibrate_post.TRACE)
