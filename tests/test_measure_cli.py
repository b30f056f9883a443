# ============================================================================
# test_measure_cli.py -- command line figures from written records
# ============================================================================

import pathlib
import subprocess
import sys

import numpy
import pytest

from measure import ideal_transitions, quantize
from measure.cli import main


def write_single_scale(path, columns):
    rows = numpy.column_stack(columns)
    path.write_text("".join("".join(f"{value: .8e} " for value in row) + "\n" for row in rows))


def ramp_record(path, transitions):
    time = numpy.linspace(0.0, 1e-6, 1601)
    levels = -0.42 + 0.84 * time / 1e-6 + 1e-7
    write_single_scale(path, [time, levels, quantize(levels, transitions)])


def test_ramp_figures(tmp_path, capsys):
    path = tmp_path / "ramp.txt"
    shifts = numpy.zeros(15)
    shifts[6:] = 0.01
    ramp_record(path, ideal_transitions() + shifts)
    status = main(["ramp", "--record", str(path), "--names", "time,vin,code",
                   "--single-scale", "--linearity"])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert lines[0] == "missing_codes = 0"
    assert lines[1].startswith("dnl_lsb = ") and float(lines[1].split("=")[1]) == \
        pytest.approx(0.2, abs=0.02)
    assert float(lines[2].split("=")[1]) == pytest.approx(0.2, abs=0.02)


def test_ramp_with_missing_transition_fails_after_codes(tmp_path, capsys):
    path = tmp_path / "ramp.txt"
    transitions = ideal_transitions()
    transitions[14] = 0.5
    ramp_record(path, transitions)
    status = main(["ramp", "--record", str(path), "--names", "time,vin,code",
                   "--single-scale", "--linearity"])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out.splitlines() == ["missing_codes = 1"]
    assert "transitions [15] missing" in captured.err


def test_calibration_and_power_figures(tmp_path, capsys):
    time = numpy.linspace(0.0, 100e-9, 10001)
    clock = 1.8 * (numpy.mod(time, 4e-9) < 2e-9)
    reset_n = 1.8 * (time > 10.3e-9)
    cal_done = 1.8 * (time > 48.5e-9)
    supply = numpy.full(time.size, 1.8)
    current = numpy.full(time.size, -5e-3)
    path = tmp_path / "run.txt"
    write_single_scale(path, [time, reset_n, cal_done, clock, supply, current])
    names = "time,reset_n,cal_done,clock,vdd,ivdd"
    assert main(["calibration", "--record", str(path), "--names", names, "--single-scale",
                 "--reset-n", "reset_n", "--cal-done", "cal_done", "--clock", "clock",
                 "--threshold", "0.9"]) == 0
    assert main(["power", "--record", str(path), "--names", names, "--single-scale",
                 "--voltage", "vdd", "--current", "ivdd", "--start", "20e-9",
                 "--stop", "90e-9"]) == 0
    assert capsys.readouterr().out.splitlines() == ["cal_cycles = 10", "power_mw = 9.0000"]


def test_garbled_record_fails_as_a_process(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text(" 0.0  -0.4  0 \n 1.0  0.4 \n")
    result = subprocess.run([sys.executable, "-m", "measure.cli", "ramp", "--record", str(path),
                             "--names", "time,vin,code", "--single-scale"],
                            capture_output=True, text=True, timeout=60,
                            cwd=pathlib.Path(__file__).resolve().parent.parent)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "columns" in result.stderr


def test_unknown_column_fails(tmp_path, capsys):
    path = tmp_path / "ramp.txt"
    ramp_record(path, ideal_transitions())
    assert main(["ramp", "--record", str(path), "--names", "time,vin,code",
                 "--single-scale", "--input", "vout"]) == 1
    assert "no column named 'vout'" in capsys.readouterr().err
