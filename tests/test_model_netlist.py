# =============================================================================
# test_model_netlist.py -- feedback network walk of the core netlist
# =============================================================================

import os

import pytest

from model import netlist

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ----------------------------------------------------------------- numbers and cards
@pytest.mark.parametrize("text, value", [("1.5k", 1.5e3), ("2meg", 2e6), ("10f", 1e-14), ("3.3e-12", 3.3e-12),
                                         ("-4m", -4e-3), ("7", 7.0), ("2.2uF", 2.2e-6), (".5p", 0.5e-12)])
def test_numbers(text, value):
    assert netlist.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "k1", "1..5", "abc", "nan"])
def test_garbled_number_fails(text):
    with pytest.raises(netlist.NetlistError):
        netlist.number(text)


def test_quoted_parameters_stay_whole():
    words = netlist.tokens("XM1 a g b 0 nfet ad='W * 0.29' pd = {2*(W + 0.29)} m=1")
    assert words == ["XM1", "a", "g", "b", "0", "nfet", "ad='W * 0.29'", "pd={2*(W + 0.29)}", "m=1"]


def test_unbalanced_quote_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.tokens("XM1 a b c nfet ad='W * 0.29")


def test_continuation_joins_and_comments_drop():
    cards = netlist.cards("* title\nR1 a b\n+ 10k\n\n* note\nC1 a 0 1p ; trailing\n")
    assert cards == ["r1 a b 10k", "c1 a 0 1p"]


def test_continuation_first_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.cards("+ 10k\nR1 a b 1k\n")


# ----------------------------------------------------------------- flat core
def test_flat_core_network():
    network = netlist.core_network(read("core_flat.spice"))
    assert sorted(unit.name for unit in network.capacitor_units) == ["x1", "x2"]
    assert network.coupling == pytest.approx(13e-15, rel=1e-9)
    assert network.shunt == pytest.approx(5.5e-15, rel=1e-9)
    assert network.input_nets == {"sum", "n1", "n2", "cft", "m1", "ipd"}
    assert network.switch.name == "x9"


def test_series_resistor_in_order_from_sum():
    chain = netlist.core_network(read("core_flat.spice")).series_resistor
    assert [(item.name, near, far) for item, near, far in chain] == [
        ("x4", "sum", "n1"), ("x5", "n1", "n2"), ("x6", "n2", "cft")]
    assert [item.params for item, _, _ in chain] == ["l=300", "l=300", "l=262"]


def test_instance_line_on_new_nodes():
    network = netlist.core_network(read("core_flat.spice"))
    assert network.switch.line(["a", "g", "b", "0"]) == (
        "x9 a g b 0 sky130_fd_pr__nfet_01v8 ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=0.8")


# ----------------------------------------------------------------- schematic core
def test_schematic_core_is_flattened():
    network = netlist.core_network(read("core_hier.spice"))
    assert [unit.name for unit in network.capacitor_units] == ["xcf1", "xcf2"]
    assert [item.name for item, _, _ in network.series_resistor] == ["xrs"]
    assert network.switch.name == "xrst.xm1"
    assert network.switch.nodes == ("sum", "rst", "vout", "vss")
    assert "ad='w * 0.29'" in network.switch.params
    # the leaf's own capacitor sits on VOUT, the core's on the summing node
    assert network.coupling == 0.0
    assert network.shunt == pytest.approx(4e-15)


def test_port_count_mismatch_fails():
    text = read("core_hier.spice").replace("Xrst  sum vout rst vss pleolum_reset", "Xrst  sum vout rst pleolum_reset")
    with pytest.raises(netlist.NetlistError, match="nodes"):
        netlist.core_network(text)


# ----------------------------------------------------------------- broken netlists
@pytest.mark.parametrize("old, new, message", [
    ("X5 n1 n2 vss", "X5 n1 n9 vss", "resistor"),                       # R_S open
    ("Cw5 cft n2 3e-15", "X14 n1 vdda vss sky130_fd_pr__res_high_po_0p35 l=5", "branches"),
    ("X9 vout rst sum vss", "X9 vout rst xx vss", "reset switch"),      # switch missing
    ("X13 vout rst xota_x vss", "X13 vout rst sum vss", "reset switch"),  # two switches
    ("X1 cft vout sky130_fd_pr__cap_mim_m3_1", "X1 cft vss sky130_fd_pr__cap_mim_m3_1", "not between"),
    (".ends pleolum_core", "", "no .ends"),
    (".subckt pleolum_core", ".subckt other_core", "no subcircuit"),
])
def test_broken_core_fails(old, new, message):
    text = read("core_flat.spice")
    assert old in text
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.core_network(text.replace(old, new))


def test_missing_reset_net_fails():
    text = read("core_flat.spice").replace("X9 vout rst", "X9 vout gate").replace("X13 vout rst", "X13 vout gate")
    with pytest.raises(netlist.NetlistError, match="no net rst"):
        netlist.core_network(text)


def test_no_capacitor_unit_fails():
    text = read("core_flat.spice")
    text = text.replace("X1 cft vout sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66\n", "")
    text = text.replace("X2 vout cft sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66\n", "")
    with pytest.raises(netlist.NetlistError, match="no MIM"):
        netlist.core_network(text)
