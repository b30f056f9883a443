# ============================================================================
# cli.py -- results files from signoff run folders
# ============================================================================

import argparse
import math
import pathlib
import re
import subprocess
import sys
from typing import NamedTuple

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[a-z_][\w.]*)\s*$")
SAMPLE = re.compile(r"^(?P<corner>.+?)(?:_sample_(?P<seed>\d+))?$")

# Figures each results file shows, by bench; the first of each is required,
# and every one of those in EVERY_REQUIRED.
MC_FIGURES = {
    "converter": ["missing_codes", "dnl_max_lsb", "inl_max_lsb", "residual_offset_max_mv",
                  "residual_offset_worst", "early_code_errors", "cal_cycles"],
    "slice": ["residual_offset_mv", "offset_before_mv", "t1_after_mv", "t2_after_mv",
              "t3_after_mv", "trim_step_mv"],
}
CROSSING_FIGURES = {
    "clkgen": ["decision_window_ps", "gap_ph1_ph2_ps", "gap_ph2_ph1_ps", "ph1_width_ps",
               "ph2_width_ps", "reference_skew_ps", "precharge_lead_ps"],
    "preamp": ["gain", "tau_ps", "tail_v", "load_drop_v", "input_noise_uv_rms"],
    "strongarm": ["failures", "threshold_mv", "hysteresis_mv", "trim_step_mv", "trim_range_mv",
                  "decision_ps", "kickback_common_mode_mv"],
    "ladder": ["tap_error_uv", "settle_error_mv", "kick_mv", "ladder_ohm"],
    "bias": ["tail_ua", "vbn_v", "tail_ratio", "load_drop_v"],
    "frontend": ["delay_100_ps", "delay_060_ps", "delay_spread_ps", "reference_settle_mv",
                 "reset_residue_mv", "reset_memory_mv", "injection_spread_mv"],
    "decision": ["failures", "decision_margin_ps", "output_margin_ps", "decision_ps",
                 "output_ps", "window_ps", "latch_input_mv"],
}
YIELD_FIGURES = {
    "model": ["yield_pct", "sndr_db", "sndr_median_db", "sndr_worst_db", "sndr_nominal_db", "yield_sag_pct",
              "dnl_worst_lsb", "inl_worst_lsb", "offset_sigma_direct_mv", "offset_sigma_interpolated_mv",
              "trim_step_direct_mv", "trim_step_direct_198_mv", "memory_plates", "memory_decision_mv",
              "noise_mv_rms"],
}
SINE_FIGURES = {
    "sine": ["sndr_db", "sndr_ideal_db", "codes_differing", "model_sndr_db", "model_codes_differing",
             "cal_cycles", "samples"],
}
STARTUP_FIGURES = {
    "startup": ["trim_difference_units", "startup_wait_ns", "vlatch_settle_1pct_ns", "vlatch_settle_0p1pct_ns",
                "vlatch_error_at_release_pct", "vlatch_shift_calibration_pct", "vbn_settle_0p1pct_ns", "trim_first_least", "trim_first_greatest",
                "cal_cycles", "second_cal_cycles", "missing_codes", "inl_max_lsb"],
}
# The sine bench prints its model figures last, so a run that stops in
# the model lacks only those.
EVERY_REQUIRED = {"sine"}
VOLTAGE_FIGURES = {
    "frontend_voltages": ["bootstrap_device_voltage_max_v", "bootstrap_device_voltage_worst",
                          "bootstrap_device_voltage_worst_pair", "bootstrap_devices_over_limit",
                          "bootstrap_devices_checked", "bootstrap_well_reverse_max_v",
                          "bootstrap_well_reverse_worst", "bootstrap_well_forward_max_v",
                          "device_voltage_max_v", "device_voltage_worst", "device_voltage_worst_pair",
                          "devices_over_limit", "devices_checked"],
    "converter_voltages": ["device_voltage_max_v", "device_voltage_worst", "device_voltage_worst_pair",
                           "devices_over_limit", "devices_checked", "missing_codes"],
    "overrange_junctions": ["reset_junction_forward_max_v", "reset_junction_forward_worst",
                            "reset_junction_current_max_a", "reset_junction_current_worst",
                            "reset_junctions_checked", "device_voltage_max_v", "device_voltage_worst"],
}


# What each results file's figures come from, where a file mixes sources.
SOURCES = {
    "sine": "sndr_db, codes_differing and cal_cycles come from the transistors; sndr_ideal_db from an "
            "ideal 4-bit quantizer with thresholds at the ladder's taps, applied to the differential "
            "source at the transistors' sampling instants (a slice's ph1eb rise); model_sndr_db and "
            "model_codes_differing (against the transistors' codes) from the real-number model's "
            "nominal die, with its values from its own slice deck at the corner without mismatch, on "
            "the same sine at the same phase.",
    "startup": "Every figure comes from the transistors. The supply, vrefp, vrefn and ibias rise from 0 in "
               "1 ns with clk running, and rst_n is released startup_wait_ns after they reach their values. "
               "trim_difference_units is the largest difference, in trim units, between the trims of that "
               "calibration and those of a second one run after the ramp with the bias settled. A settle "
               "time is the end of the last clock cycle before the release whose mean of vlatch or vbn lies "
               "outside 1% or 0.1% of its mean over the second reset, counted from the end of the supply "
               "ramp. vlatch_shift_calibration_pct is the largest difference of vlatch's cycle mean from that "
               "value during the calibration, where the latches at zero input load it differently.",
}


class Run(NamedTuple):
    """One run folder of signoff sim: bench, corner, seed (None without mismatch) and figures."""

    bench: str
    corner: str
    seed: int
    folder: pathlib.Path
    figures: dict


def read_figures(text):
    """The "name = value" lines of a run log, first value of each name kept.

    Numbers become floats and other single words stay strings. Raises
    ValueError on a NaN or infinite number.
    """
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) in figures:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            figures[name] = value
            continue
        if not math.isfinite(number):
            raise ValueError(f"{name}: {value} is not a finite number")
        figures[name] = number
    return figures


def find_runs(folders):
    """Every run below the given signoff out folders (spec/BENCH/CORNER).

    A command bench's figures come from command.log, a deck's from
    run.log; a run with neither has no figures. Raises ValueError when a
    folder holds no run at all.
    """
    runs = []
    for folder in map(pathlib.Path, folders):
        found = sorted(path for path in (folder / "spec").glob("*/*") if path.is_dir())
        if not found:
            raise ValueError(f"{folder}: no signoff runs in it")
        for path in found:
            match = SAMPLE.match(path.name)
            seed = int(match.group("seed")) if match.group("seed") else None
            figures = {}
            for log in ("command.log", "run.log"):
                if (path / log).is_file():
                    figures = read_figures((path / log).read_text(errors="replace"))
                    break
            runs.append(Run(path.parent.name, match.group("corner"), seed, path, figures))
    return runs


def _cell(value):
    if value is None:
        return "missing"
    if isinstance(value, float):
        return f"{value:.4g}"
    return str(value)


def table(runs, figures_by_bench, seeds=False, every=False):
    """Markdown tables, one a bench, and the count of runs that lack a required
    figure: the first, or with every, any."""
    lines, failed = [], 0
    for bench, names in figures_by_bench.items():
        chosen = [run for run in runs if run.bench == bench]
        if not chosen:
            continue
        keys = ["Corner"] + (["Seed"] if seeds else []) + names + ["Run"]
        lines += [f"The following table gives the {bench} bench's figures.", "",
                  "| " + " | ".join(keys) + " |", "|" + "---|" * len(keys)]
        for run in sorted(chosen, key=lambda r: (r.corner, r.seed or 0)):
            required = names if every else names[:1]
            if any(name not in run.figures for name in required):
                failed += 1
            cells = [run.corner] + ([str(run.seed) if run.seed else "none"] if seeds else [])
            cells += [_cell(run.figures.get(name)) for name in names]
            cells.append(str(run.folder))
            lines.append("| " + " | ".join(cells) + " |")
        lines.append("")
    return lines, failed


def read_transitions(path):
    """Measured and ideal transitions (volts) from a converter run's
    transitions.txt: lines of k, measured, ideal. A missing transition
    reads nan. Raises ValueError on a garbled line."""
    measured, ideal = [], []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        tokens = line.split()
        if len(tokens) != 3 or tokens[0] != str(number):
            raise ValueError(f"{path}:{number}: garbled transition line {line!r}")
        measured.append(float(tokens[1]))
        ideal.append(float(tokens[2]))
    if not measured:
        raise ValueError(f"{path}: no transitions")
    return measured, ideal


def residual_table(runs, scale):
    """Each seed's residual offsets in mV: measured transition less the ideal
    one times scale (the full scale that the bench's taps really span)."""
    lines, header = [], None
    for run in sorted(runs, key=lambda r: (r.corner, r.seed or 0)):
        path = run.folder / "transitions.txt"
        if run.bench != "converter" or not path.is_file():
            continue
        measured, ideal = read_transitions(path)
        if header is None:
            header = ["Corner", "Seed"] + [f"T{k}" for k in range(1, len(ideal) + 1)]
            lines += ["The following table gives each converter run's residual offset of every "
                      f"transition in mV, against the ideal transition times {scale:.6g}.", "",
                      "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        cells = [run.corner, str(run.seed) if run.seed else "none"]
        cells += ["missing" if math.isnan(m) else f"{(m - i * scale) * 1e3:+.2f}"
                  for m, i in zip(measured, ideal)]
        lines.append("| " + " | ".join(cells) + " |")
    return lines + [""] if lines else []


def _commit():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                                text=True, check=True)
        return result.stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def netlist_source(runs):
    """Whether the runs simulated a slice extracted from its layout."""
    extracted = [(run.folder / "cells.spice").is_file()
                 and "extracted by Magic" in (run.folder / "cells.spice").read_text(errors="replace")
                 for run in runs]
    if all(extracted):
        return "on the extracted slice"
    if not any(extracted):
        return "on the schematic"
    return "on the extracted slice in some runs and the schematic in others"


def write_results(options, figures_by_bench, seeds):
    runs = find_runs(options.runs)
    known = [run for run in runs if run.bench in figures_by_bench]
    if not known:
        raise ValueError(f"no run of {sorted(figures_by_bench)} in {options.runs}")
    every = options.command in EVERY_REQUIRED
    body, failed = table(known, figures_by_bench, seeds, every)
    if options.command == "mc":
        body += residual_table(known, options.scale)
    header = [f"# {options.title}", "",
              f"Generated by `python3 -m measure.cli {options.command}` from the runs of "
              f"`{options.made_by}` {netlist_source(known)}, source {_commit()}. "
              "The file is rewritten by every run and is not edited by hand.", ""]
    if failed:
        lacking = "a figure" if every else "their first figure"
        header += [f"{failed} runs lack {lacking} and are listed as missing.", ""]
    if options.command in SOURCES:
        header += [SOURCES[options.command], ""]
    if options.command == "voltages":
        absent = [bench for bench in figures_by_bench if not any(run.bench == bench for run in known)]
        if absent:
            header += [f"Not rerun: {', '.join(absent)}; their figures are not in this file.", ""]
    pathlib.Path(options.output).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(options.output).write_text("\n".join(header + body))
    print(f"{options.output}: {len(known)} runs, {failed} without figures")
    return 1 if failed else 0


def main(arguments=None):
    """Write one results file; return 0, or 1 when a run lacks its figures."""
    parser = argparse.ArgumentParser(prog="python3 -m measure.cli",
                                     description="Results files from signoff run folders.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, title, made_by in (
            ("mc", "Mismatch runs", "make mc"),
            ("crossings", "Crossings", "make crossings"),
            ("units", "Unit decks at the specification's corners", "make units"),
            ("voltages", "Device voltages and reset junctions", "make voltages"),
            ("yield", "Model yield over 1000 dies", "make yield"),
            ("sine", "Transistor sine at 250 MS/s", "make sine"),
            ("startup", "Calibration after power-up", "make startup")):
        command = commands.add_parser(name)
        command.add_argument("--output", required=True)
        command.add_argument("runs", nargs="+", help="signoff out folders")
        command.add_argument("--made-by", default=made_by,
                             help=f"the command that made the runs (default: {made_by})")
        if name == "mc":
            command.add_argument("--scale", type=float, default=1.0,
                                 help="full scale of the taps against the ideal")
        command.set_defaults(title=title)
    options = parser.parse_args(arguments)
    figures, seeds = {"mc": (MC_FIGURES, True), "crossings": (CROSSING_FIGURES, False),
                      "units": (CROSSING_FIGURES, False),
                      "voltages": (VOLTAGE_FIGURES, False),
                      "yield": (YIELD_FIGURES, False),
                      "sine": (SINE_FIGURES, True),
                      "startup": (STARTUP_FIGURES, False)}[options.command]
    try:
        return write_results(options, figures, seeds)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
