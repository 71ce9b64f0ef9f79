"""Round rule of the calibration sequencer, and the calibrate bench's figures."""

from dataclasses import dataclass
from numbers import Integral
from typing import Iterable, Sequence

ROWS = 8
CODE_MAX = 31
MID_CODE = 16
ROUND_CAP = 64
ROUNDS_CAPPED = ROUND_CAP + 1
EVERY_ROW = (1 << ROWS) - 1


@dataclass(frozen=True)
class Search:
    codes: tuple[int, ...]
    won: int
    rounds: int
    all_won: bool
    done: bool


def _check_word(word) -> int:
    if isinstance(word, bool) or not isinstance(word, Integral) or not 0 <= word <= EVERY_ROW:
        raise ValueError(f"win word {word!r} is not an 8-bit integer")
    return int(word)


def single_winner(word: int) -> bool:
    return word != 0 and word & (word - 1) == 0


def apply_round(codes: list[int], won: int, word: int) -> int:
    """One round on the win word at a sampling edge: updates codes in place, returns the won mask."""
    word = _check_word(word)
    if single_winner(word):
        row = word.bit_length() - 1
        codes[row] = max(codes[row] - 1, 0)
        won |= word
    return won


def search(win_words: Iterable[int]) -> Search:
    """Replay the sequencer on the win words seen at its sampling edges, first round first."""
    codes = [MID_CODE] * ROWS
    won = 0
    rounds = 0
    done = False
    for word in win_words:
        word = _check_word(word)
        if done:
            continue

        won = apply_round(codes, won, word)
        rounds += 1
        done = won == EVERY_ROW or rounds == ROUND_CAP

    return Search(tuple(codes), won, rounds, done and won == EVERY_ROW, done)


def calibrate_figures(codes: Sequence[int], rounds: int, all_won: bool, done: bool) -> dict[str, int]:
    """Figures of one calibrate run from the sequencer's state at the end of the run.

    rounds is the sequencer's own count. It becomes ROUNDS_CAPPED when the cap stopped the
    search before every row had won, so that a failed search can never pass the rounds row.
    """
    if not done:
        raise ValueError("the calibration did not finish within the run")
    if len(codes) != ROWS:
        raise ValueError(f"expected {ROWS} codes, got {len(codes)}")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, Integral) or not 0 <= code <= CODE_MAX:
            raise ValueError(f"code {code!r} is not a 5-bit integer")
    if all_won and not ROWS <= rounds <= ROUND_CAP:
        raise ValueError(f"every row won, but in {rounds} rounds")
    if not all_won and rounds != ROUND_CAP:
        raise ValueError(f"the search stopped after {rounds} rounds with a row that never won")

    return {
        "rounds": rounds if all_won else ROUNDS_CAPPED,
        "code_min": min(codes),
        "code_max": max(codes),
    }
