from pathlib import Path

import pytest

from dapsel import array

CASES = Path(__file__).resolve().parent / "cases"
OUTS = [f"out{row}" for row in range(8)]
GATES = [f"g{row}" for row in range(8)]


def read(name, nets, text=None):
    return array.net_capacitance(text or (CASES / name).read_text(), "wta_array", nets)


# Values

@pytest.mark.parametrize("text, farads", [
    ("45f", 45e-15), ("45fF", 45e-15), ("1.2e-15", 1.2e-15), ("0.0012p", 1.2e-15), ("2Meg", 2e6), ("3m", 3e-3)])
def test_spice_values(text, farads):
    assert array.spice_value(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["1.2x", "-1f", "f", "", "1.2.3f"])
def test_garbled_values_fail(text):
    with pytest.raises(array.NetlistError):
        array.spice_value(text)


# Capacitance of nets

def test_known_capacitance_of_every_out_and_gate():
    outs = read("array_caps.spice", OUTS)
    assert outs["out0"] == pytest.approx(1.5e-15)
    for net in OUTS[1:]:
        assert outs[net] == pytest.approx(1.2e-15), net
    gates = read("array_caps.spice", GATES)
    assert gates["g7"] == pytest.approx(0.75e-15)
    for net in GATES[:-1]:
        assert gates[net] == pytest.approx(0.5e-15), net


def test_spread_with_the_largest_first_and_last():
    # out0 is the largest of the outs, g7 the largest of the gates
    assert array.spread(read("array_caps.spice", OUTS).values()) == pytest.approx(0.3e-15)
    assert array.spread(read("array_caps.spice", GATES).values()) == pytest.approx(0.25e-15)


def test_nets_without_capacitors_read_zero():
    assert read("array_no_caps.spice", OUTS + ["vc"]) == {net: 0.0 for net in OUTS + ["vc"]}


def test_missing_net_fails():
    with pytest.raises(array.NetlistError, match="out8"):
        read("array_caps.spice", OUTS + ["out8"])
    # an extraction that names the net otherwise
    text = (CASES / "array_no_caps.spice").read_text().replace("out3", "out_3")
    with pytest.raises(array.NetlistError, match="out3"):
        read(None, OUTS, text)


@pytest.mark.parametrize("old, new", [
    ("C3 out2 vss 1.2e-15", "C3 out2 vss"),
    ("C3 out2 vss 1.2e-15", "C3 out2 vss 1.2e-15 ic=0"),
    ("C3 out2 vss 1.2e-15", "C3 out2 vss 1.2q"),
    (".ends wta_array", ""),
    (".subckt wta_array", ".subckt wta_arrays"),
])
def test_garbled_netlist_fails(old, new):
    text = (CASES / "array_caps.spice").read_text()
    assert old in text
    with pytest.raises(array.NetlistError):
        read(None, OUTS, text.replace(old, new))


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert array.main() != 0
    assert "capacitance not read" in capsys.readouterr().out


def test_bench_fails_without_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert array.main() != 0


# Spread

@pytest.mark.parametrize("values, expected", [
    ([0.4, 0.1, 0.25], 0.3), ([0.1, 0.25, 0.4], 0.3), ([0.25, -0.2, 0.4], 0.6), ([-0.2, 0.4, 0.25], 0.6)])
def test_spread_with_the_largest_in_either_place(values, expected):
    assert array.spread(values) == pytest.approx(expected)


def test_spread_is_void_when_a_row_has_no_lead():
    assert array.spread([0.1, None, 0.3]) is None


@pytest.mark.parametrize("values", [[], [0.1], [0.1, float("nan")]])
def test_spread_rejects_garbled_values(values):
    with pytest.raises(ValueError):
        array.spread(values)
