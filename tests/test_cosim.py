"""Pin order of the d_cosim wrapper, on the library that the calibrate bench loads."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cosim_order.sp"


@pytest.fixture(scope="module")
def final():
    subprocess.run(["make", "-f", "mk/rtl.mk", "cosim"], cwd=ROOT, check=True, capture_output=True)
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=ROOT, capture_output=True, text=True, check=True)
    values = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "final":
            values[fields[1]] = float(fields[2])
    return values


def test_codes_keep_row_and_bit_order(final):
    # row 0 won three times, so 13, which reads 22 with its bits reversed
    assert [final[f"code{row}"] for row in range(8)] == [13] + [15] * 7


def test_search_status(final):
    assert (final["counted"], final["all_won"], final["done"], final["cal"]) == (10, 1, 1, 0)


def test_preset_b_is_the_inverse_of_clk(final):
    # the run ends in a low half, where cal and preset_b differ
    assert (final["clk"], final["preset_b"]) == (0, 1)
