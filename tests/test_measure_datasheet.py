# ============================================================================
# test_measure_datasheet.py -- datasheet reading and judging
# ============================================================================

import json
import pathlib
import shutil

import pytest

from measure.datasheet import (DatasheetError, collect, figure_source, main, read_configuration,
                               read_pending, read_report, read_run, read_values, worst, Figure)

CASE = pathlib.Path(__file__).parent / "cases" / "datasheet"
ROOT = pathlib.Path(__file__).resolve().parents[1]
ARGUMENTS = ["--root", str(CASE), "--laiflash", "runs/laiflash", "--slice", "runs/slice", "--output", ""]


def rows_by_name(root=CASE):
    runs = [read_run("laiflash", root / "runs" / "laiflash", root),
            read_run("slice", root / "runs" / "slice", root)]
    rows = collect(runs, read_pending(root / "signoff" / "pending"), root)
    return {(row.configuration, row.name): row for row in rows}


# ---------------------------------------------------------------- rows
def test_met_row_with_its_corner_source_and_run():
    row = rows_by_name()[("laiflash", "conversion_typ")]
    assert row.status == "met"
    assert row.value == "0"
    assert row.corners == "tt"
    assert row.source == "extracted"
    assert row.run.startswith("runs/laiflash at ")
    assert row.limit == "at most 0"


def test_failed_pending_row_keeps_worst_seed_and_reason():
    row = rows_by_name()[("laiflash", "residual_offset")]
    assert row.status == "unmet"
    assert row.value == "7.5 (2 to 7.5)"
    assert row.corners == "ss_hot (3 seeds)"
    assert row.pending == "unmet in the synthetic run: two seeds above the limit"


def test_row_without_value_is_not_measured_with_the_report_reason():
    row = rows_by_name()[("laiflash", "model_agreement")]
    assert row.status == "not measured"
    assert row.value == "none"
    assert row.pending == "the model is not built in the synthetic case"


def test_row_missing_from_the_report_is_not_run():
    row = rows_by_name()[("laiflash", "ladder_ohm")]
    assert row.status == "not run"
    assert row.value == "none"


def test_stretch_row_takes_the_runs_note():
    row = rows_by_name()[("laiflash", "speed_stretch")]
    assert row.status == "met (stretch)"


def test_stretch_row_without_a_note_is_not_run(tmp_path):
    root = tmp_path / "case"
    shutil.copytree(CASE, root)
    report = root / "runs" / "laiflash" / "report.json"
    report.write_text(report.read_text().replace('"stretch row speed_stretch, met on the schematic: 0 codes (at most 0) at tt"', ""))
    assert rows_by_name(root)[("laiflash", "speed_stretch")].status == "not run (stretch)"


def test_layout_goal_and_fault_rows():
    rows = rows_by_name()
    assert rows[("slice", "drc:slice")].status == "met"
    assert rows[("slice", "lvs:slice")].source == "drawn"
    assert rows[("slice", "goal:slice.area_um2")].value == "14,320"
    assert rows[("slice", "goal:slice.area_um2")].status == "recorded"
    assert rows[("slice", "fault:missing_contact")].status == "caught"
    assert rows[("", "fault:encoder")].status == "not built"


# ---------------------------------------------------------------- worst
@pytest.mark.parametrize("order", [1, -1])
def test_worst_follows_the_limit_in_both_orders(order):
    figures = [Figure("tt", 3.0), Figure("ss_hot", 1.0), Figure("ff_cold", 2.0)][::order]
    assert worst({"max": 6}, figures).where == "tt"
    assert worst({"min": 2}, figures).where == "ss_hot"


# ---------------------------------------------------------------- sources
def test_source_classification():
    laiflash = read_configuration(CASE / "signoff" / "laiflash.toml", CASE)
    drawn = read_configuration(CASE / "signoff" / "slice.toml", CASE)
    assert figure_source(laiflash, "converter", root=CASE) == "extracted"
    assert figure_source(laiflash, "ladder_only", root=CASE) == "schematic"
    assert figure_source(laiflash, "model", root=CASE) == "model"
    assert figure_source(laiflash, "logic", root=CASE) == "logic"
    assert figure_source(laiflash, "flow", root=CASE) == "flow"
    assert figure_source(laiflash, "absent", root=CASE) == "no bench"
    assert figure_source(drawn, "pair", root=CASE) == "extracted"
    assert figure_source(drawn, "bare", root=CASE) == "schematic"


def test_source_without_the_layout_among_the_run_inputs():
    laiflash = read_configuration(CASE / "signoff" / "laiflash.toml", CASE)
    assert figure_source(laiflash, "converter", {"analog/ladder.spice": "00"}, CASE).startswith("schematic")
    assert figure_source(laiflash, "converter", {"build/layout/slice.gds": "00"}, CASE) == "extracted"


def test_included_limits_are_merged():
    laiflash = read_configuration(CASE / "signoff" / "laiflash.toml", CASE)
    assert [corner["name"] for corner in laiflash["corner"]] == ["tt", "ss_hot"]
    assert len(laiflash["spec"]) == 6
    assert len(laiflash["bench"]) == 6


# ---------------------------------------------------------------- command
def test_command_prints_every_row_and_pending_reason(capsys):
    assert main(ARGUMENTS) == 0
    text = capsys.readouterr().out
    for name in ("conversion_typ", "residual_offset", "model_agreement", "yield", "ladder_ohm",
                 "speed_stretch", "slice:decisions", "drc:slice", "fault:missing_contact", "fault:encoder"):
        assert name in text
    assert "pending laiflash:residual_offset: unmet in the synthetic run" in text


def test_garbled_report_fails_and_prints_no_row(capsys):
    arguments = ARGUMENTS.copy()
    arguments[arguments.index("runs/laiflash")] = "runs/garbled"
    assert main(arguments) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "unreadable report" in captured.err


def test_missing_report_fails(capsys, tmp_path):
    arguments = ARGUMENTS.copy()
    arguments[arguments.index("runs/slice")] = str(tmp_path / "absent")
    assert main(arguments) == 1
    assert "no report" in capsys.readouterr().err


def test_report_of_the_other_configuration_fails(capsys):
    arguments = ARGUMENTS.copy()
    arguments[arguments.index("runs/slice")] = "runs/laiflash"
    assert main(arguments) == 1
    assert "not of slice" in capsys.readouterr().err


@pytest.mark.parametrize("report", [[], {"name": "laiflash", "verdict": "PASS", "figures": {}},
                                    {"name": "laiflash", "verdict": "PASS", "figures": {},
                                     "checks": {"spec": {"items": [{"status": "pass"}]}}}])
def test_report_without_its_parts_is_refused(tmp_path, report):
    (tmp_path / "report.json").write_text(json.dumps(report))
    with pytest.raises(DatasheetError):
        read_report(tmp_path)


def test_garbled_values_are_refused(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value\nresidual_offset,ss_hot,high\n")
    with pytest.raises(DatasheetError, match="not a number"):
        read_values(tmp_path)


# ---------------------------------------------------------------- document
def test_document_names_its_command_runs_and_leaves_absent_plots_out(tmp_path, capsys):
    output = tmp_path / "doc" / "datasheet.md"
    arguments = ["--laiflash", str(CASE / "runs" / "laiflash"), "--slice", str(CASE / "runs" / "slice"),
                 "--configurations", str(CASE),
                 "--output", str(output), "--plots", str(tmp_path / "doc" / "datasheet")]
    assert main(arguments) == 0
    head = output.read_text().splitlines()[2]
    assert "python3 -m measure.datasheet --laiflash" in head
    assert "runs/laiflash" in head and "runs/slice" in head
    assert "not edited by hand" in head
    text = output.read_text()
    assert "| at most 6 | 7.5 (2 to 7.5) | mV | ss_hot (3 seeds) | extracted | unmet |" in text
    assert "laiflash:residual_offset (unmet)" in text
    assert "| tp1_0 to tp15_3 | 60 |" in text
    notes = capsys.readouterr().out
    assert "note: spectrum plot left out" in notes
    assert "note: transfer plot left out" in notes


def test_drawn_cell_without_its_checks_is_not_run(tmp_path):
    root = tmp_path / "case"
    shutil.copytree(CASE, root)
    path = root / "runs" / "slice" / "report.json"
    report = json.loads(path.read_text())
    del report["checks"]["drc"]
    path.write_text(json.dumps(report))
    rows = rows_by_name(root)
    assert rows[("slice", "drc:slice")].status == "not run"
    assert rows[("slice", "lvs:slice")].status == "met"


def test_coarse_transitions_counts_coarse_brackets_and_missing_ones():
    from benches.converter import LADDER_SCALE
    from measure.datasheet_document import coarse_transitions
    from measure.transitions import ideal_transitions

    taps = ideal_transitions(0.05, 16) * LADDER_SCALE
    assert coarse_transitions(taps + 0.001) == 0
    shifted = taps.copy()
    shifted[0] += 0.026
    shifted[14] = float("nan")
    assert coarse_transitions(shifted) == 2


def test_pin_groups_and_ports_of_the_project():
    from measure.datasheet import ROOT
    from measure.datasheet_document import module_ports, pin_groups, subcircuit_ports

    ports = subcircuit_ports(ROOT / "analog" / "laiflash.spice", "laiflash")
    groups = dict(pin_groups(ports))
    assert len(groups["t#"]) == 15 and len(groups["tp#_#"]) == 60
    assert ports[-2:] == ["vdd", "vss"]
    logic = {name: (direction, width) for direction, width, name in
             module_ports(ROOT / "rtl" / "laiflash_logic.sv", "laiflash_logic")}
    assert logic["therm"] == ("input", "[14:0]")
    assert logic["code"] == ("output", "[3:0]")


# ---------------------------------------------------------------- reset release
class MacroRun:
    folder = CASE / "runs" / "laiflash"
    commit = "abc1234"


def test_reset_section_gives_the_wait_and_both_conditions():
    from measure.datasheet_document import reset_section
    notes = []
    rows, paragraph = reset_section(MacroRun, ROOT, CASE / "runs" / "startup", notes)
    wait, reset_edge = rows
    assert wait[1] == "400 ns, clk running"
    assert wait[2] == "met, schematic, ss_cold: trims 0 units from a settled calibration"
    assert "1.9 ns (slow)" in reset_edge[2] and "recovery slack 0.7 ns (slow)" in reset_edge[2]
    assert "at least 400 ns" in paragraph and "calibrates wrongly" in paragraph
    assert "within 1% of its value in a second reset after the ramp 150 ns" in paragraph and "trims of -9 to 2" in paragraph
    assert "up to 3.2% off from it" in paragraph
    assert "a quarter period before a rising edge of clk_dig" in paragraph
    assert notes == []


def test_reset_section_without_a_startup_run_says_so(tmp_path):
    from measure.datasheet_document import reset_section
    notes = []
    rows, paragraph = reset_section(MacroRun, ROOT, tmp_path, notes)
    assert rows[0][2] == "not measured: no start-up run"
    assert "not a measured figure" in paragraph
    assert any("no start-up run" in note for note in notes)


def test_reset_slacks_take_the_worst_path_from_rst_n():
    from measure.datasheet_document import FLOW_REPORT, reset_slacks
    slacks = reset_slacks(CASE / "runs" / "laiflash" / FLOW_REPORT)
    assert slacks == {"removal": (1.90, "slow"), "recovery": (0.70, "slow")}
