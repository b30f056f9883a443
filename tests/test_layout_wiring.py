# ============================================================================
# test_layout_wiring.py -- wiring capacitance sums of an extracted netlist
# ============================================================================

import pytest

from layout import wiring

NETLIST = """* slice, extracted by Magic
.subckt slice a b vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 a vss 2e-15
Cw1 a b 0.5e-15
Cw2 b vss 4e-15
C3 b c 1.5e-15
.ends
"""


def test_net_sums_ground_and_coupling():
    capacitors = wiring.read_capacitors(NETLIST)
    assert wiring.net_femtofarads(capacitors, "a") == pytest.approx(2.5)
    assert wiring.net_femtofarads(capacitors, "b") == pytest.approx(6.0)


def test_total_counts_each_capacitor_once():
    assert wiring.total_femtofarads(wiring.read_capacitors(NETLIST)) == pytest.approx(8.0)


def test_pair_difference_in_both_orders(tmp_path, capsys, monkeypatch):
    path = tmp_path / "slice.spice"
    path.write_text(NETLIST)
    for first, second in (("a", "b"), ("b", "a")):
        monkeypatch.setattr(wiring, "CRITICAL", [(first, second)])
        wiring.main(["wiring.py", str(path)])
        assert "difference  3.50 fF" in capsys.readouterr().out


def test_missing_net_fails(tmp_path):
    path = tmp_path / "slice.spice"
    path.write_text(NETLIST)
    with pytest.raises(SystemExit, match="no net d"):
        wiring.main(["wiring.py", str(path), "d"])


def test_garbled_card_fails():
    with pytest.raises(ValueError, match="garbled"):
        wiring.read_capacitors("Cw0 a\n")


def test_netlist_without_capacitors_fails():
    with pytest.raises(ValueError, match="no capacitor"):
        wiring.read_capacitors("* empty\n.subckt slice a\n.ends\n")


def test_verdict_against_budget():
    assert wiring.verdict(7.9, 8.0) == "  budget  8.0 met"
    assert wiring.verdict(8.1, 8.0) == "  budget  8.0 over"
    assert wiring.verdict(8.1, None) == ""


def test_critical_nets_judged_against_budgets(tmp_path, capsys, monkeypatch):
    path = tmp_path / "slice.spice"
    path.write_text(NETLIST)
    monkeypatch.setattr(wiring, "CRITICAL", [("a", "b"), ("b", None)])
    monkeypatch.setattr(wiring, "BUDGET", {"a": 5.0, "b": 5.0})
    wiring.main(["wiring.py", str(path)])
    lines = capsys.readouterr().out.splitlines()
    assert "twins  0.5 over" in lines[0] and "budget  5.0 over" in lines[0]
    assert lines[1].endswith("budget  5.0 over")


def test_named_nets_carry_no_budget(tmp_path, capsys, monkeypatch):
    path = tmp_path / "slice.spice"
    path.write_text(NETLIST)
    monkeypatch.setattr(wiring, "BUDGET", {"a": 1.0})
    wiring.main(["wiring.py", str(path), "a"])
    assert "budget" not in capsys.readouterr().out


def test_every_budget_names_a_critical_net():
    nets = {name for pair in wiring.CRITICAL for name in pair if name is not None}
    assert set(wiring.BUDGET) <= nets
