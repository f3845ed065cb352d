import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import rotation_table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "rotation"


def figures(name):
    lines = rotation_table.report(CASES / name, 12)
    result = {}
    for line in lines:
        fields = line.split()
        if fields[0].startswith("largest_"):
            result[fields[0]] = (float(fields[1]), fields[2])
    return result


def test_rotation_is_a_quarter_turn():
    mapping = rotation_table.rotation()
    assert mapping["IP"] == "QP" and mapping["QP"] == "IN" and mapping["IN"] == "QN" and mapping["QN"] == "IP"
    assert mapping["XBANKI_A2"] == "XBANKQ_A2" and mapping["XBANKQ_B2"] == "XBANKI_A2"
    assert mapping["TAILI"] == "TAILQ" and mapping["VMID"] == "VMID"
    assert sorted(mapping.values()) == sorted(mapping)


def test_balanced_table_gives_zero():
    table = rotation_table.read_table(CASES / "balanced.spice")
    spreads = rotation_table.orbits(table, rotation_table.rotation())
    assert spreads[0][0] == pytest.approx(0.0, abs=1e-21)
    assert figures("balanced.spice")["largest_difference_ff"][0] == 0.0


def test_one_unbalanced_capacitor_gives_its_value():
    largest = figures("one_unbalanced.spice")
    assert largest["largest_difference_ff"] == (1.21, "BNIN-BNQP")
    assert largest["largest_cross_ff"][0] == 2.5
    cross = rotation_table.cross_terms(rotation_table.read_table(CASES / "one_unbalanced.spice"))
    assert [pair for farads, pair in cross if farads < 2e-15] == [("BNIN", "BNQP")]


@pytest.mark.parametrize("name", ["both_orders.spice", "both_orders_reversed.spice"])
def test_pair_in_both_orders_is_summed(name):
    assert figures(name)["largest_difference_ff"] == (0.4, "IP-QP")


def test_floating_net_is_folded_in_series():
    table = rotation_table.read_table(CASES / "floating.spice")
    assert table[("IN", "IP")] == pytest.approx(2e-15)
    assert table[("QN", "QP")] == pytest.approx(2e-15)
    assert not any(net.startswith("NET_") for pair in table for net in pair)


@pytest.mark.parametrize("name", ["unknown_net.spice", "garbled.spice", "garbled_value.spice", "missing.spice"])
def test_bad_input_fails(name, capsys):
    assert rotation_table.main(["rotation_table", str(CASES / name)]) == 1
    assert "rotation_table:" in capsys.readouterr().err
