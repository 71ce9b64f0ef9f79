import math

import pytest

from dapsel import array, dac
from tests.test_array import CASES

TEXT = (CASES / "dac_caps.spice").read_text()
FEMTO = 1e-15


def capacitances(text=TEXT):
    return [value / FEMTO for value in dac.code_capacitances(text)]


# Wiring on out at each code

def test_known_capacitance_at_codes():
    # out alone with n4's coupling to it, then n0 with its coupling to n1,
    # then every bit node, n4's coupling to out now inside the group
    values = capacitances()
    assert values[0] == pytest.approx(13.0)
    assert values[1] == pytest.approx(14.5)
    assert values[3] == pytest.approx(16.0)
    assert values[16] == pytest.approx(26.0)
    assert values[31] == pytest.approx(41.0)


def test_largest_change_downwards():
    change, code = dac.largest_change([value * FEMTO for value in capacitances()])
    assert code == 15
    assert change / FEMTO == pytest.approx(-2.0)


def test_largest_change_upwards():
    text = TEXT.replace("+ vss 16f", "+ vss 21f")
    change, code = dac.largest_change([value * FEMTO for value in capacitances(text)])
    assert code == 15
    assert change / FEMTO == pytest.approx(3.0)


@pytest.mark.parametrize("values, expected", [
    ([0.0] * 31 + [0.4], (0.4, 30)),
    ([0.4] + [0.0] * 31, (-0.4, 0)),
])
def test_largest_change_at_either_end(values, expected):
    change, code = dac.largest_change(values)
    assert (change, code) == (pytest.approx(expected[0]), expected[1])


def test_missing_bit_node_fails():
    text = TEXT.replace("n3 vss", "n33 vss")
    with pytest.raises(array.NetlistError, match="n3"):
        dac.code_capacitances(text)


@pytest.mark.parametrize("old, new", [
    ("Cw4 n3 vss 0.008p", "Cw4 n3 vss"),
    ("Cw4 n3 vss 0.008p", "Cw4 n3 vss 8q"),
    (".ends trim_dac", ""),
    (".subckt trim_dac", ".subckt trim_dacs"),
])
def test_garbled_netlist_fails(old, new):
    assert old in TEXT
    with pytest.raises(array.NetlistError):
        dac.code_capacitances(TEXT.replace(old, new))


def test_missing_code_fails():
    with pytest.raises(ValueError):
        dac.largest_change([0.0] * 31)


# Current steps

LSB = 0.35e-6


def test_even_steps():
    ratios, mean = dac.step_ratios([code * LSB for code in range(32)])
    assert mean == pytest.approx(LSB)
    assert ratios == pytest.approx([1.0] * 31)
    assert dac.worst_step(ratios)[0] == pytest.approx(0.0, abs=1e-9)


def test_major_carry_twice_its_weight():
    currents = [code * LSB + (LSB if code >= 16 else 0.0) for code in range(32)]
    ratios, mean = dac.step_ratios(currents)
    assert mean == pytest.approx(LSB * 32 / 31)
    error, code = dac.worst_step(ratios)
    assert code == 15
    assert error == pytest.approx(2 * 31 / 32 - 1)


@pytest.mark.parametrize("code", [0, 30])
def test_worst_step_first_and_last(code):
    # a short step at one end and a slightly long one at the other
    ratios = [1.0] * 31
    ratios[code] = 0.6
    ratios[30 - code] = 1.2
    assert dac.worst_step(ratios) == (pytest.approx(0.4), code)


def test_falling_step_counts_past_one():
    currents = [code * LSB - (1.5 * LSB if code > 10 else 0.0) for code in range(32)]
    ratios, _ = dac.step_ratios(currents)
    error, code = dac.worst_step(ratios)
    assert code == 10
    assert ratios[code] < 0
    assert error > 1


@pytest.mark.parametrize("currents", [
    [code * LSB for code in range(31)],
    [code * LSB for code in range(31)] + [None],
    [code * LSB for code in range(31)] + [math.nan],
    [(31 - code) * LSB for code in range(32)],
])
def test_garbled_currents_fail(currents):
    with pytest.raises(ValueError):
        dac.step_ratios(currents)


# Bench

class FakeSpice:
    """Stands for the session: a DAC of exact steps behind the bit sources."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.bits = [0.0] * 5
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        if text.startswith("alter vb"):
            bit = int(text[len("alter vb")])
            self.bits[bit] = float(text.split("=")[1])

    def vector(self, name):
        assert name == "vout#branch"
        code = sum(1 << bit for bit, level in enumerate(self.bits) if level > self.vdd / 2)
        return [-code * LSB]


def test_currents_follow_the_code_and_sign():
    spice = FakeSpice(1.8)
    found = dac.currents(spice, 1.8)
    assert found == pytest.approx([code * LSB for code in range(32)])
    assert spice.commands.count("op") == 32


def signoff_environment(monkeypatch, folder, netlist, corner):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CORNER", corner)


def test_corner_without_out_level_fails(tmp_path, monkeypatch, capsys):
    assert dac.out_level("ss_cold") == pytest.approx(0.978)
    with pytest.raises(ValueError):
        dac.out_level("ff_cold")
    signoff_environment(monkeypatch, tmp_path, CASES / "dac_caps.spice", "ff_cold")
    assert dac.main() != 0
    assert "ff_cold" in capsys.readouterr().out


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path, tmp_path / "absent.spice", "tt")
    assert dac.main() != 0
    assert "capacitance not read" in capsys.readouterr().out
