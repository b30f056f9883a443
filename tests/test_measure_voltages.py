# ============================================================================
# test_measure_voltages.py -- device voltages from netlists and logs
# ============================================================================

import pytest

from measure.voltages import (DEEP_NWELL, PAIRS, THIN_OXIDE, THRESHOLD, DeviceVoltage, Well, flatten,
                              inside, measure_lines, read_deck, read_device_voltages,
                              read_junctions, read_wells, reset_pfets, save_lines, wells,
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
    assert devices["xtop.xone.xmn"].nodes == ("xtop.mid", "in", "0", "0")
    assert devices["xtop.xtwo.xmp"].nodes == ("out", "xtop.mid", "supply", "supply")
    assert devices["xtop.xtwo.xmp"].cells == ("pair", "inverter")
    assert devices["xtop.xreset"].cells == ("pair",)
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


def test_every_pair_and_well_is_measured():
    devices = {device.name: device for device in flatten(NETLIST)}
    lines = measure_lines([devices["xtop.xone.xmp"]])
    # pfet: the channel is formed where source or drain leads the gate
    assert ("let device_formed = ((v(supply) - v(in)) gt 1.03)"
            " or ((v(xtop.mid) - v(in)) gt 1.03)") in lines
    assert "let device_gb = vecmax(abs(v(in) - v(supply)) * (1 - device_formed))" in lines
    assert "let device_sb = vecmax(abs(v(supply) - v(supply)))" in lines
    assert "let device_db = vecmax(abs(v(xtop.mid) - v(supply)))" in lines
    assert "let well_reverse = vecmax(v(supply) - 0)" in lines
    assert "let well_forward = vecmax(0 - v(supply))" in lines
    # nfet on the substrate: the gate leads source or drain
    lines = measure_lines([devices["xtop.xone.xmn"]])
    assert ("let device_formed = ((v(in) - 0) gt 0.6)"
            " or ((v(in) - v(xtop.mid)) gt 0.6)") in lines
    assert not any(line.startswith("let well") for line in lines)


def test_every_thin_oxide_model_has_a_threshold():
    assert set(THRESHOLD) == set(THIN_OXIDE)


ISOLATED = """
.subckt cascode g d s top
xn d g s s sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp d g top top sky130_fd_pr__pfet_01v8 w=1 l=0.15
xq s g top top sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends cascode
xa g d s t cascode
xb g d s2 t2 cascode
"""


def test_wells_are_distinct_and_face_their_outer_junction():
    devices = flatten(ISOLATED)
    found = wells(devices)
    assert found == sorted([Well("s", DEEP_NWELL, 0.0, 0.0), Well("t", "0", 0.0, 0.0),
                            Well("s2", DEEP_NWELL, 0.0, 0.0), Well("t2", "0", 0.0, 0.0)])
    lines = measure_lines(devices)
    assert f"let well_reverse = vecmax(v({DEEP_NWELL}) - v(s))" in lines
    assert f"let well_forward = vecmax(v(s) - v({DEEP_NWELL}))" in lines
    assert sum(line.startswith('echo "well ') for line in lines) == 4
    saves = " ".join(save_lines(devices))
    assert f"v({DEEP_NWELL})" in saves


def test_read_wells():
    devices = flatten(ISOLATED)
    log = "\n".join(["well s vdd 1.2 0.01", "well s2 vdd 1.1 0.0",
                     "well t 0 3.05 -0.1", "well t2 0 2.9 0.0"])
    found = {well.well: well for well in read_wells(log, devices)}
    assert found["t"].reverse == pytest.approx(3.05)
    assert found["s"].outer == "vdd"
    with pytest.raises(ValueError, match="no figures"):
        read_wells("well t 0 3.05 0.0\n", devices)
    with pytest.raises(ValueError):
        read_wells(log + "\nwell t 0 nan 0.0", devices)
    with pytest.raises(ValueError):
        read_wells(log + "\nwell elsewhere 0 1 0", devices)


def test_inside_names_the_devices_of_one_subcircuit():
    devices = flatten(NETLIST)
    assert inside(devices, "inverter") == ["xtop.xone.xmn", "xtop.xone.xmp",
                                           "xtop.xtwo.xmn", "xtop.xtwo.xmp"]
    assert inside(devices, "absent") == []


def log_for(values):
    lines = []
    for name, *figures in values:
        figures = list(figures) + [0.0] * (len(PAIRS) - len(figures))
        lines.append(" ".join(["device_voltage", name] + [str(f) for f in figures]))
    return "\n".join(lines)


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


@pytest.mark.parametrize("index, pair", [(3, "vgb"), (4, "vsb"), (5, "vdb")])
def test_bulk_pairs_can_be_the_worst(index, pair):
    devices = flatten(NETLIST)
    names = [device.name for device in devices]
    values = [[name, 1.0, 1.1, 1.2, 0.5, 0.5, 0.5] for name in names]
    values[2][1 + index] = 2.3
    for order in (values, values[::-1]):
        worst = worst_device(read_device_voltages(log_for(order), devices))
        assert (worst.device, worst.pair) == (names[2], pair)
        assert worst.largest == pytest.approx(2.3)


def test_missing_or_garbled_log_fails():
    devices = flatten(NETLIST)
    names = [device.name for device in devices]
    with pytest.raises(ValueError, match="no voltages"):
        read_device_voltages(log_for([(name, 1, 1, 1) for name in names[:-1]]), devices)
    with pytest.raises(ValueError):
        read_device_voltages(log_for([(name, 1, "nan", 1) for name in names]), devices)
    with pytest.raises(ValueError):
        read_device_voltages("device_voltage xtop.xreset 1 2\n", devices)
    with pytest.raises(ValueError, match="garbled"):
        read_device_voltages("device_voltage xtop.xreset 1 2 3\n", devices)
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
    assert DeviceVoltage("x", 0.5, 0.4, 1.9, 0.1, 2.0, 0.3).pair == "vsb"
    assert DeviceVoltage("x", 1.0, 1.0, 1.0, 1.0, 1.0, 1.0).pair == "vgs"
    assert DeviceVoltage("x", 0.5, 0.4, 1.9, 0.1, 2.0, 0.3).line() == "x 0.5000 0.4000 1.9000 0.1000 2.0000 0.3000"
