# ============================================================================
# test_measure_voltages.py -- device voltages from netlists and logs
# ============================================================================

import pytest

from measure.voltages import (DeviceVoltage, flatten, measure_lines, read_deck,
                              read_device_voltages, read_junctions, reset_pfets, save_lines,
                              worst_device)

NETLIST = """
* two levels of hierarchy
.subckt inverter a y vdd vss wn=0.42
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ comment
.ends inverter
.subckt pair a y vdd vss
xone a mid vdd vss inverter wn=1
xtwo mid
+ y vdd vss inverter
xcap mid vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xreset y ph1eb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends pair
xtop in out supply 0 pair
.control
xignored a b c d sky130_fd_pr__nfet_01v8
.endc
"""


def test_flatten_names_nodes_as_ngspice():
    devices = {device.name: device for device in flatten(NETLIST)}
    assert sorted(devices) == ["xtop.xone.xmn", "xtop.xone.xmp", "xtop.xreset",
                               "xtop.xtwo.xmn", "xtop.xtwo.xmp"]
    assert devices["xtop.xone.xmn"][2:] == ("xtop.mid", "in", "0", "0")
    assert devices["xtop.xtwo.xmp"][2:] == ("out", "xtop.mid", "supply", "supply")
    assert devices["xtop.xtwo.xmp"].internal == "m.xtop.xtwo.xmp.msky130_fd_pr__pfet_01v8"
    assert reset_pfets(list(devices.values())) == ["xtop.xreset"]


@pytest.mark.parametrize("text", [
    "xtop a b missing_cell\n",
    ".subckt open a\nxm a a a a sky130_fd_pr__nfet_01v8\n",
    ".subckt bad a b\n.ends bad\nxtop a bad\n",
    "xtop a b c sky130_fd_pr__nfet_01v8\n",
    "* nothing here\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        flatten(text)


def test_control_lines_cover_every_node_and_device():
    devices = flatten(NETLIST)
    saves = " ".join(save_lines(devices, ["xtop.xreset"]))
    for node in ("in", "out", "supply", "xtop.mid", "xtop.ph1eb"):
        assert f"v({node})" in saves
    assert "v(0)" not in saves
    assert "@m.xtop.xreset.msky130_fd_pr__pfet_01v8[ibd]" in saves
    lines = measure_lines(devices, ["xtop.xreset"])
    assert "let device_gs = vecmax(abs(v(in) - 0))" in lines
    assert sum(line.startswith('echo "device_voltage') for line in lines) == 5
    assert any(line.startswith('echo "junction xtop.xreset') for line in lines)


def log_for(values):
    return "\n".join(f"device_voltage {name} {gs} {gd} {ds}" for name, gs, gd, ds in values)


def test_read_and_pick_worst_in_both_orders():
    devices = flatten(NETLIST)
    names = [device.name for device in devices]
    values = [(name, 1.0, 1.1, 1.2) for name in names]
    values[1] = (names[1], 1.5, 2.74, 0.3)
    values[3] = (names[3], 2.1, 0.2, 0.1)
    for order in (values, values[::-1]):
        voltages = read_device_voltages(log_for(order), devices)
        worst = worst_device(voltages)
        assert worst.device == names[1]
        assert worst.largest == pytest.approx(2.74)
        assert worst.pair == "vgd"


def test_missing_or_garbled_log_fails():
    devices = flatten(NETLIST)
    names = [device.name for device in devices]
    with pytest.raises(ValueError, match="no voltages"):
        read_device_voltages(log_for([(name, 1, 1, 1) for name in names[:-1]]), devices)
    with pytest.raises(ValueError):
        read_device_voltages(log_for([(name, 1, "nan", 1) for name in names]), devices)
    with pytest.raises(ValueError):
        read_device_voltages("device_voltage xtop.xreset 1 2\n", devices)
    with pytest.raises(ValueError):
        worst_device([])


def test_junction_figures():
    log = "junction xtop.xreset 0.412 9.8e-11\n"
    assert read_junctions(log, ["xtop.xreset"])[0].forward == pytest.approx(0.412)
    with pytest.raises(ValueError):
        read_junctions(log, ["xtop.xother"])


def test_read_deck_inlines_project_files_only(tmp_path):
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "models.spice").write_text(".subckt kitonly a\n.ends kitonly\n")
    (tmp_path / "cell.spice").write_text(".subckt cell a\n.ends cell\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(f"title\n.include {kit / 'models.spice'}\n.include cell.spice\n")
    text = read_deck(deck, skip=kit)
    assert ".subckt cell" in text and "kitonly" not in text
    with pytest.raises(ValueError):
        read_deck(tmp_path / "absent.sp")


def test_device_voltage_pair():
    assert DeviceVoltage("x", 0.5, 0.4, 1.9).pair == "vds"
