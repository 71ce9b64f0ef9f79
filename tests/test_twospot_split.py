import pytest

from dapsel import twospot_split


def pair_bench(offset_of):
    """Bright row wins when its input beats the dim row's by more than the pair's offset."""
    def wins_at(inputs, bright):
        dim = max((row for row in range(8) if row != bright), key=lambda row: inputs[row])
        return inputs[bright] - inputs[dim] > offset_of[(bright, dim)]
    return wins_at


def test_least_split_known_answer_and_sign():
    wins_at = pair_bench({(7, 6): 3.15e-3, (6, 7): -3.15e-3, (5, 4): 1.2e-3, (4, 5): -1.2e-3})
    assert twospot_split.least_split(wins_at, 7, 6) == pytest.approx(3.15e-3, abs=0.1e-3)
    assert twospot_split.least_split(wins_at, 6, 7) == pytest.approx(-3.15e-3, abs=0.1e-3)
    assert twospot_split.least_split(wins_at, 5, 4) == pytest.approx(1.2e-3, abs=0.1e-3)


def test_garbled_codes_fail():
    assert twospot_split.parse_codes("12,12,14,11,15,15,15,13") == [12, 12, 14, 11, 15, 15, 15, 13]
    for text in ("12,12,14", "12,12,14,11,15,15,15,32", "a,b"):
        with pytest.raises(ValueError):
            twospot_split.parse_codes(text)


def test_missing_run_fails(tmp_path):
    assert twospot_split.main([str(tmp_path), "16,16,16,16,16,16,16,16", "7:6"]) == 2
