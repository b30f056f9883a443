# ============================================================================
# datasheet_document.py -- doc/datasheet.md and its plots
# ============================================================================

import ast
import datetime
import pathlib
import re
import shlex
import tomllib
from typing import NamedTuple

import numpy

from measure.cli import read_figures, read_transitions
from measure.datasheet import DEFAULT_STARTUP, LOGIC_PORTS, MACRO_PINS, DatasheetError, number_text
from measure.linearity import linearity
from measure.records import read_record

LSB = 0.05
TARGET_PLOT_DPI = 125
SEED_FOLDER = re.compile(r"^(?P<corner>.+)_sample_(?P<seed>\d+)$")
STARTUP_CONFIGURATION = pathlib.Path("startup") / "startup.toml"
FLOW_REPORT = pathlib.Path("spec/flow/tt/flow/reports/sky130hd/laiflash_logic/base/6_finish.rpt")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)", re.M)


# ---------------------------------------------------------------- sources
def subcircuit_ports(path, name):
    """Ports of .subckt NAME in a SPICE file, continuation lines joined."""
    lines = []
    for line in pathlib.Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        tokens = line.split()
        if len(tokens) > 2 and tokens[0].lower() == ".subckt" and tokens[1] == name:
            return [token for token in tokens[2:] if "=" not in token]
    raise DatasheetError(f"{path}: no .subckt {name}")


def module_ports(path, name):
    """(direction, width, name) of each port of a SystemVerilog module."""
    text = re.sub(r"//[^\n]*", "", pathlib.Path(path).read_text())
    match = re.search(rf"\bmodule\s+{name}\b[^(]*\((.*?)\);", text, re.S)
    if not match:
        raise DatasheetError(f"{path}: no module {name}")
    ports = []
    for declaration in match.group(1).split(","):
        found = re.match(r"\s*(input|output|inout)\s+(?:logic\s+)?(\[[^\]]+\])?\s*(\w+)\s*$", declaration)
        if found:
            ports.append((found.group(1), found.group(2) or "", found.group(3)))
    return ports


def local_parameters(path):
    """localparam int NAME = expression, evaluated in file order.

    Only whole numbers, earlier parameters, + - * and parentheses are read.
    """
    operators = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b}

    def evaluate(node, values):
        if isinstance(node, ast.Constant) and isinstance(node.value, int):
            return node.value
        if isinstance(node, ast.Name) and node.id in values:
            return values[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in operators:
            return operators[type(node.op)](evaluate(node.left, values), evaluate(node.right, values))
        raise DatasheetError(f"{path}: cannot read the parameter expression {ast.unparse(node)!r}")

    values = {}
    text = pathlib.Path(path).read_text()
    for name, expression in re.findall(r"localparam\s+int\s+(\w+)\s*=\s*([^;]+);", text):
        values[name] = evaluate(ast.parse(expression.strip(), mode="eval").body, values)
    return values


def pin_groups(ports):
    """Consecutive ports of one name pattern (digits as #), in order."""
    groups = []
    for port in ports:
        pattern = re.sub(r"\d+", "#", port)
        if groups and groups[-1][0] == pattern:
            groups[-1][1].append(port)
        else:
            groups.append((pattern, [port]))
    return groups


# ---------------------------------------------------------------- reset release
class StartUp(NamedTuple):
    """One start-up run of startup/startup.toml."""

    folder: pathlib.Path
    corner: str
    figures: dict
    source: str
    statuses: dict


def startup_wait(root):
    """The start-up bench's wait before rst_n's release in seconds, and its configuration."""
    path = pathlib.Path(root) / STARTUP_CONFIGURATION
    try:
        configuration = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: unreadable configuration ({error})") from None
    _, word = _bench_option(configuration, "startup", "--startup-wait")
    try:
        return float(word), configuration
    except (TypeError, ValueError):
        pass
    raise DatasheetError(f"{path}: no startup bench with a --startup-wait in seconds")


def read_startup(folder, configuration):
    """The start-up run's figures and row verdicts; None when no run is in folder."""
    folder = pathlib.Path(folder)
    logs = sorted((folder / "spec" / "startup").glob("*/command.log"))
    if not logs:
        return None
    if len(logs) > 1:
        raise DatasheetError(f"{folder}: more than one start-up run")
    try:
        figures = read_figures(logs[0].read_text(errors="replace"))
    except ValueError as error:
        raise DatasheetError(f"{logs[0]}: {error}") from None
    cells = logs[0].parent / "cells.spice"
    extracted = cells.is_file() and "extracted by Magic" in cells.read_text(errors="replace")
    table = folder / "spec" / "table.md"
    lines = table.read_text(errors="replace").splitlines() if table.is_file() else []
    statuses = {}
    for row in configuration.get("spec", []):
        for line in lines:
            cells_of_line = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if cells_of_line[0] == row.get("about"):
                statuses[row["name"]] = cells_of_line[-1].split()[0]
    return StartUp(folder, logs[0].parent.name, figures, "extracted" if extracted else "schematic", statuses)


def reset_slacks(path):
    """Worst removal and recovery slack of the paths from rst_n in the flow's final report."""
    found = {}
    for block in pathlib.Path(path).read_text(errors="replace").split("Startpoint:")[1:]:
        kind = re.search(r"\((removal|recovery) check", block)
        slack = SLACK.search(block)
        if not kind or not slack or not block.lstrip().startswith("rst_n"):
            continue
        corner = re.search(r"^Corner:\s*(\S+)", block, re.M)
        value = float(slack.group(1))
        if kind.group(1) not in found or value < found[kind.group(1)][0]:
            found[kind.group(1)] = (value, corner.group(1) if corner else "")
    return found


def reset_section(macro, root, startup_folder, notes):
    """Timing rows and the paragraph of the two conditions on rst_n's release."""
    wait, configuration = startup_wait(root)
    run = read_startup(pathlib.Path(root) / startup_folder, configuration)
    rows, words = [], []
    wait_text = f"{wait * 1e9:g} ns"
    if run:
        settled_text = ""
        settled_log = pathlib.Path(root) / macro.folder / "spec" / "converter" / run.corner / "command.log"
        if settled_log.is_file():
            settled = read_figures(settled_log.read_text(errors="replace"))
            if "inl_max_lsb" in settled:
                settled_text = (f" (the converter run from its operating point gives "
                                f"{number_text(settled['inl_max_lsb'])} LSB there, "
                                f"{macro.folder}/spec/converter/{run.corner} at {macro.commit})")
        def figure(name):
            return number_text(run.figures.get(name, float("nan")))

        status = (f"{run.statuses.get('startup_trims', 'not judged')}, {run.source}, {run.corner}: trims "
                  f"{figure('trim_difference_units')} units from a settled "
                  "calibration")
        made = f"row startup_trims, {startup_folder} (`make startup`, started {_run_time(run.folder)})"
        words += [f"In the start-up run at {run.corner}, the slowest bias ({startup_folder}, `make startup`, "
                  f"{run.source}; doc/results/startup.md names its source commit), the supply, both references "
                  "and ibias rose from 0 in 1 ns with clk running. With rst_n low, the cycle mean of vlatch "
                  "came within 1% of its value in a second reset after the ramp "
                  f"{figure('vlatch_settle_1pct_ns')} ns after the supply and the "
                  f"rest reached their values, and within 0.1% after {figure('vlatch_settle_0p1pct_ns')}"
                  f" ns, and vbn within 0.1% after {figure('vbn_settle_0p1pct_ns')} "
                  f"ns; at the release vlatch stood {figure('vlatch_error_at_release_pct')}"
                  "% from that value. In calibration the latches sit at zero input and load vlatch differently, "
                  "so its cycle mean then stands up to "
                  f"{figure('vlatch_shift_calibration_pct')}% off from it. With rst_n released "
                  f"{figure('startup_wait_ns')} ns after, calibration ended in "
                  f"{figure('cal_cycles')} cycles with trims of "
                  f"{figure('trim_first_least')} to "
                  f"{figure('trim_first_greatest')}, at most "
                  f"{figure('trim_difference_units')} units from those of a second "
                  "calibration in the same run with the bias settled, and the ramp that followed had "
                  f"{figure('missing_codes')} missing codes and INL "
                  f"{figure('inl_max_lsb')} LSB{settled_text}."]
    else:
        status = "not measured: no start-up run"
        made = f"startup/startup.toml, no run in {startup_folder}"
        words += [f"No start-up run is in {startup_folder}, so the wait is the start-up bench's setting "
                  "and not a measured figure."]
        notes.append(f"start-up figures left out: no start-up run in {startup_folder}")
    rows.append(("Reset release after power-up, least wait", f"{wait_text}, clk running", status, made))

    slacks = {}
    report = pathlib.Path(root) / macro.folder / FLOW_REPORT
    if report.is_file():
        slacks = reset_slacks(report)
    if "removal" in slacks and "recovery" in slacks:
        rows.append(("Reset release against clk_dig", "a quarter period before a rising edge",
                     f"design; removal slack {slacks['removal'][0]:g} ns ({slacks['removal'][1]}), recovery "
                     f"slack {slacks['recovery'][0]:g} ns ({slacks['recovery'][1]}), flow",
                     f"flow bench, {macro.folder}/spec/flow/tt at {macro.commit}"))
    else:
        rows.append(("Reset release against clk_dig", "a quarter period before a rising edge",
                     "design; removal and recovery slack not in the flow's report", f"{report}"))
        notes.append(f"reset slacks left out: no removal and recovery paths from rst_n in {report}")

    first = [f"Two conditions hold for the release of rst_n. First, rst_n stays low for at least {wait_text} "
             "after vdd, vrefp, vrefn and ibias reach their values, with clk running. The trim searches take "
             "the offsets that the comparators show while they run, so the bias must have settled first. A "
             "release sooner than the wait calibrates wrongly: the trims then hold the offsets of a bias that "
             "is still moving, until the next reset."] + words
    second = ["Second, the release is synchronous. The logic has no reset synchronizer, and its removal and "
              "recovery timing was closed with rst_n released a quarter period before a rising edge of clk_dig "
              "(the flow's input delay of 3.0 ns at 250 MHz)."]
    return rows, " ".join(first) + "\n\n" + " ".join(second)


# ---------------------------------------------------------------- plots
def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def converter_codes(folder, rate):
    """Ramp levels and the codes read back, as the converter bench reads them."""
    from benches.converter import LATENCY_CYCLES, RAMP_START_CYCLE, RECORD_NAMES, ramp_levels
    from benches.bench import Timing

    record = read_record(folder / "record.txt", RECORD_NAMES, single_scale=True, vector_names=True)
    timing = Timing(rate)
    levels = ramp_levels()
    threshold = record["vdd"][0] / 2
    done = record["time"][numpy.argmax(record["cal_done"] > threshold)]
    cycles = RAMP_START_CYCLE + numpy.arange(len(levels))
    times = numpy.array([timing.before_load(cycle + LATENCY_CYCLES) for cycle in cycles])
    bits = [numpy.interp(times, record["time"], record[f"code{b}"]) > threshold for b in range(4)]
    codes = sum(bit.astype(int) << b for b, bit in enumerate(bits))
    recorded = times > done
    return levels[recorded], codes[recorded]


def coarse_transitions(measured):
    """Transitions bracketed by two ramp levels further apart than a fine step, or missing."""
    from benches.converter import FINE_STEP, ramp_levels

    levels = numpy.sort(ramp_levels())
    count = 0
    for level in measured:
        index = numpy.searchsorted(levels, level)
        if numpy.isnan(level) or index == 0 or index == levels.size:
            count += 1
        elif levels[index] - levels[index - 1] > FINE_STEP * 1.001:
            count += 1
    return count


def plot_transfer(folder, rate, output):
    """Transfer curve and DNL/INL of one converter run."""
    measured, ideal = (numpy.array(values) for values in read_transitions(folder / "transitions.txt"))
    if numpy.isnan(measured).any():
        raise DatasheetError(f"{folder}: a transition is missing, so no DNL or INL")
    levels, codes = converter_codes(folder, rate)
    result = linearity(measured, LSB, reference="ideal")

    pyplot = _pyplot()
    figure, (transfer, errors) = pyplot.subplots(1, 2, figsize=(8.4, 3.4))
    transfer.step(numpy.concatenate([[levels.min()], measured, [levels.max()]]) * 1e3,
                  numpy.concatenate([numpy.arange(16), [15]]), where="post", color="0.6", label="from the transitions")
    transfer.plot(levels * 1e3, codes, ".", markersize=3, color="tab:blue", label="recorded codes")
    transfer.set_xlabel("differential input (mV)")
    transfer.set_ylabel("output code")
    transfer.set_title("transfer curve")
    transfer.grid(alpha=0.3)
    transfer.legend(loc="upper left", fontsize=8)
    errors.plot(numpy.arange(1, 15), result.dnl, "o-", markersize=3, label="DNL (codes 1 to 14)")
    errors.plot(numpy.arange(1, 16), result.inl, "s-", markersize=3, label="INL (transitions 1 to 15)")
    errors.axhline(0.5, color="tab:red", linestyle="--", linewidth=0.8)
    errors.axhline(-0.5, color="tab:red", linestyle="--", linewidth=0.8)
    errors.set_xlabel("code or transition")
    errors.set_ylabel("LSB, against the ideal taps")
    errors.set_title("DNL and INL")
    errors.grid(alpha=0.3)
    errors.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=TARGET_PLOT_DPI)
    pyplot.close(figure)
    return result


def slice_offsets(folders):
    """Each seed's before and after offsets of T1 to T3, from command.log.

    Returns (panel, seed, before, after) lines, the panel being the bench
    folder's name and the corner.
    """
    table = []
    for folder in folders:
        match = SEED_FOLDER.match(folder.name)
        log = folder / "command.log"
        if not match or not log.is_file():
            continue
        figures = read_figures(log.read_text(errors="replace"))
        before = [figures.get(f"t{k}_before_mv") for k in (1, 2, 3)]
        after = [figures.get(f"t{k}_after_mv") for k in (1, 2, 3)]
        if None in before or None in after:
            continue
        table.append((f"{folder.parent.name}, {match.group('corner')}", int(match.group("seed")), before, after))
    return sorted(table, key=lambda line: (line[0], line[1]))


def plot_offsets(table, limit, output):
    pyplot = _pyplot()
    corners = sorted({line[0] for line in table})
    figure, axes = pyplot.subplots(1, len(corners), figsize=(3.4 * len(corners), 3.6), squeeze=False,
                                   sharey=True)
    for axis, corner in zip(axes[0], corners):
        lines = [line for line in table if line[0] == corner]
        seeds = numpy.array([line[1] for line in lines])
        for index, (colour, label) in enumerate((("tab:blue", "T1"), ("tab:orange", "T2"), ("tab:green", "T3"))):
            axis.plot(seeds, [line[2][index] for line in lines], "x", color=colour, alpha=0.5,
                      label=f"{label} before")
            axis.plot(seeds, [line[3][index] for line in lines], "o", color=colour, markersize=4,
                      label=f"{label} after")
        for sign in (1, -1):
            axis.axhline(sign * limit, color="tab:red", linestyle="--", linewidth=0.8)
        axis.set_xlabel("seed")
        axis.set_title(corner, fontsize=10)
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("input-referred offset (mV)")
    handles, labels = axes[0][0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=6, fontsize=8)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    figure.savefig(output, dpi=TARGET_PLOT_DPI)
    pyplot.close(figure)


def plot_spectrum(codes, output):
    """Output spectrum of the model's sine record, Hann window."""
    codes = numpy.asarray(codes, dtype=float)
    window = numpy.hanning(codes.size)
    spectrum = numpy.abs(numpy.fft.rfft((codes - codes.mean()) * window)) ** 2
    spectrum_db = 10 * numpy.log10(spectrum / spectrum.max() + 1e-20)
    frequency = numpy.arange(spectrum.size) / codes.size
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=(6.4, 3.4))
    axis.plot(frequency, spectrum_db, linewidth=0.8)
    axis.set_xlabel("frequency (fraction of the sample rate)")
    axis.set_ylabel("dB below the signal")
    axis.set_title("model output spectrum")
    axis.set_ylim(-100, 5)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=TARGET_PLOT_DPI)
    pyplot.close(figure)


# ---------------------------------------------------------------- document
def _table(heading, rows):
    lines = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    lines += ["| " + " | ".join(str(cell).replace("|", "/") for cell in row) + " |" for row in rows]
    return lines + [""]


def _run_time(folder):
    path = pathlib.Path(folder) / ".signoff"
    if not path.is_file():
        path = pathlib.Path(folder) / "report.json"
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def _bench_option(configuration, bench_name, option):
    """(found, word): whether the command bench is there, and the word after option in its command."""
    for bench in configuration.get("bench", []):
        if bench.get("name") == bench_name and "command" in bench:
            words = shlex.split(bench["command"])
            return True, words[words.index(option) + 1] if option in words[:-1] else None
    return False, None


def _bench_rate(configuration, bench_name, default=250e6):
    found, word = _bench_option(configuration, bench_name, "--rate")
    if not found:
        return None
    return float(word) if word is not None else default


def write(runs, rows, pending, output, plots, root, command, startup=DEFAULT_STARTUP):
    """Write the datasheet and its plots; print a note for each plot or run left out."""
    notes = []
    output = pathlib.Path(output)
    plots = pathlib.Path(plots)
    plots.mkdir(parents=True, exist_ok=True)
    by_name = {run.name: run for run in runs}
    macro = by_name["laiflash"]
    drawn = by_name["slice"]
    spec = {row.name: row for row in rows if row.configuration == "laiflash"}
    relative_plots = plots.relative_to(output.parent) if plots.is_relative_to(output.parent) else plots

    # Heading
    made = ", ".join(f"{run.folder} (`signoff run signoff/{run.name}.toml`, verdict {run.report['verdict']}, "
                     f"started {_run_time(root / run.folder)}, source {run.commit})" for run in runs)
    lines = ["# laiflash datasheet", "",
             f"Generated by `{command}` (the command of `make datasheet`) from the sign-off reports in {made}. "
             "The file is rewritten by every run and is not edited by hand. The source commit of a run "
             "is the newest commit, made before the run started, whose files equal the digests of the run's "
             "inputs in report.json.", ""]

    # 1. Description
    lines += ["## 1. Description", "",
              "laiflash is a 4-bit, 250 MS/s flash ADC hard macro for SKY130 that trims its own comparator "
              "offsets at power-up. It digitizes the echo of a short-range radar sensor from a 1.62 to 1.98 V "
              "rail at -20 to 85 C. Full scale is 800 mV differential, so 1 LSB is 50 mV. Eight comparator "
              "slices share one res_high_po reference ladder, one bias and one clock generator, and capacitive "
              "interpolation between neighbouring preamplifiers gives fifteen thresholds. Each StrongARM latch "
              "carries a five-bit signed trim of binary-weighted nfet_01v8 MOS capacitors. At reset release the "
              "logic runs fifteen binary searches in parallel with every comparator at zero input, then encodes "
              "the thermometer code through Gray to binary.", "",
              "Every figure below names its row, its run and its source. Extracted figures come from benches "
              "that simulate the slice drawn by layout/slice.tcl and extracted by signoff, with the ladder, "
              "bias and clock generator as schematics. Schematic figures come from the transistor schematics, "
              "and model figures from the real-number model. Drawn figures are checks of the layout itself.", ""]

    # 2. Pins
    ports = subcircuit_ports(root / "analog" / "laiflash.spice", "laiflash")
    pin_rows = []
    for pattern, names in pin_groups(ports):
        label = names[0] if len(names) == 1 else f"{names[0]} to {names[-1]}"
        direction, function = MACRO_PINS.get(pattern, MACRO_PINS.get(names[0], ("", "undescribed")))
        pin_rows.append((label, len(names), direction, function))
    logic_rows = [(f"{name}{width}", direction, LOGIC_PORTS.get(name, "undescribed"))
                  for direction, width, name in module_ports(root / "rtl" / "laiflash_logic.sv",
                                                             "laiflash_logic")]
    lines += ["## 2. Pins", "",
              "The following table lists the analog macro's pins, in the order of the top subcircuit "
              "(`.subckt laiflash`).", ""]
    lines += _table(("Pin", "Count", "Direction", "Function"), pin_rows)
    lines += ["The logic (`laiflash_logic`) runs on clk_dig. The following table lists its ports.", ""]
    lines += _table(("Port", "Direction", "Function"), logic_rows)

    # 3. Trim register
    schedule = local_parameters(root / "rtl" / "calibration.sv")
    comparators = len([name for name in ports if re.fullmatch(r"t\d+", name)])
    lines += ["## 3. Trim register", "",
              "Each comparator Tk holds a sign and a four-bit magnitude. The sign is the majority decision at zero "
              "trim, and it steers the magnitude to one side, whose bits drive that side's binary-weighted MOS "
              "capacitors; the other side's bits stay zero. The following table gives the register layout.", ""]
    trim_rows = [(f"trim_p[{4 * k + 3}:{4 * k}]", f"T{k + 1}", f"tp{k + 1}_3 to tp{k + 1}_0",
                  f"trim_n[{4 * k + 3}:{4 * k}]", f"tn{k + 1}_3 to tn{k + 1}_0") for k in range(comparators)]
    lines += _table(("Positive bits", "Comparator", "Macro pins", "Negative bits", "Macro pins"), trim_rows)
    lines += ["Bit 3 is the most significant; its unit is eight times bit 0's. The search's schedule is set by "
              "the following parameters of the calibration logic.", ""]
    lines += _table(("Parameter", "Value", "Meaning"), [
        ("StartCycles", schedule.get("StartCycles", "?"), "edges of start-up before the sign's decisions"),
        ("StepCycles", schedule.get("StepCycles", "?"), "edges a bit: trim, pipeline and three votes"),
        ("Steps", schedule.get("Steps", "?"), "sign and four magnitude bits"),
        ("EndCycle", schedule.get("EndCycle", "?"), "edge count at which cal falls"),
        ("DoneCycle", schedule.get("DoneCycle", "?"), "edge count at which cal_done rises")])

    # 4. Operating conditions
    corners = macro.configuration.get("corner", [])
    lines += ["## 4. Operating conditions", "",
              "The macro is specified from 1.62 to 1.98 V and from -20 to 85 C. Every row is judged at the "
              "corners in the following table, which both configurations share.", ""]
    lines += _table(("Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors, capacitors"), [
        (corner["name"], corner.get("process", ""), f"{corner.get('vdd', 0):.2f}", corner.get("temp", ""),
         corner.get("res", "typical")) for corner in corners])
    lines += ["The benches drive the macro as the radar chip will: the input at 0.8 V common mode through "
              "50 ohm a side, vrefp = 1.0 V and vrefn = 0.6 V through 20 ohm, ibias = 20 uA, and clk with "
              "50 ps edges through 50 ohm.", ""]

    # 5. Timing
    from benches.converter import LATENCY_CYCLES
    rate = _bench_rate(macro.configuration, "converter")
    stretch_rate = _bench_rate(macro.configuration, "converter400")
    calibration = spec.get("calibration_cycles")
    timing_rows = [("Sample rate", f"{rate / 1e6:g} MS/s" if rate else "none", "design",
                    "converter bench clock")]
    if stretch_rate:
        speed = spec.get("speed_400")
        timing_rows.append(("Sample rate, stretch", f"{stretch_rate / 1e6:g} MS/s",
                            f"{speed.status}, {speed.value} missing codes, {speed.source}" if speed else "no row",
                            "converter400 bench"))
    if calibration:
        timing_rows.append(("Calibration, reset release to cal_done",
                            f"{calibration.value} cycles ({calibration.limit})",
                            f"{calibration.status}, {calibration.source}, {calibration.corners}",
                            f"row calibration_cycles, {calibration.run}"))
    timing_rows.append(("Calibration by the logic's schedule", f"{schedule.get('DoneCycle', '?')} edges",
                        "design", "rtl/calibration.sv, DoneCycle"))
    timing_rows.append(("Latency, sample to code register", f"{LATENCY_CYCLES} cycles", "design",
                        "converter bench, read point of every code"))
    reset_rows, reset_paragraph = reset_section(macro, root, startup, notes)
    timing_rows += reset_rows
    lines += ["## 5. Timing", "",
              "The latches decide at the falling edge of the internal ph2. The logic samples the thermometer "
              "code on clk_dig and registers the binary code one clk_dig edge later. The following table gives "
              "the timing figures.", ""]
    lines += _table(("Quantity", "Value", "Status and source", "From"), timing_rows)
    lines += [reset_paragraph, ""]

    # 6. Electrical characteristics
    spec_rows = [row for row in rows if row.configuration and ":" not in row.name]
    lines += ["## 6. Electrical characteristics", "",
              "The following table gives every row of the specification and of the project's own rows, with "
              "its limit and the sign-off run's verdict. A value is the worst over the corners and seeds listed, with the range in "
              "parentheses; \"not measured\" means that the run printed no value, and the reason stands in "
              "section 8.", ""]
    lines += _table(("Row", "Figure", "Limit", "Value", "Unit", "Corners", "Source", "Status", "Run"), [
        (f"{row.configuration}:{row.name}", row.about, row.limit, row.value, row.unit, row.corners, row.source,
         row.status, row.run) for row in spec_rows])

    converter_runs = sorted(path for path in (root / macro.folder / "spec" / "converter").glob("*")
                            if (path / "command.log").is_file())
    from benches.converter import FINE_STEP
    reported = []
    for path in converter_runs:
        figures = read_figures((path / "command.log").read_text(errors="replace"))
        outside = "none"
        if (path / "transitions.txt").is_file():
            measured, ideal = (numpy.array(values) for values in read_transitions(path / "transitions.txt"))
            outside = str(coarse_transitions(measured))
        reported.append((path.name, *(number_text(figures[name]) if name in figures else "none"
                                      for name in ("transition_error_max_lsb", "dnl_max_lsb", "inl_max_lsb",
                                                   "power_mw")), outside))
    if reported:
        lines += ["The converter bench also prints its linearity against the ideal taps, which no row "
                  "judges. The following table gives it from the same runs (extracted). A transition "
                  f"outside the ramp's fine windows (steps of {FINE_STEP / LSB:g} LSB around each tap) is "
                  "bracketed by coarse levels only, so the figures of a run with such transitions are coarse.",
                  ""]
        lines += _table(("Corner", "Largest transition error (LSB)", "DNL (LSB)", "INL (LSB)", "Power (mW)",
                         "Transitions outside the fine windows"), reported)

    flow_log = root / macro.folder / "spec" / "flow" / "tt" / "command.log"
    power_rows = [row for row in spec_rows if row.name == "power"]
    if flow_log.is_file() and power_rows:
        figures = read_figures(flow_log.read_text(errors="replace"))
        if "power_mw" in figures:
            logic_power = figures["power_mw"]
            lines += ["The power row counts the analog macro's supply, references and bias, with the logic's "
                      "inputs loaded by their pin capacitances. The stock flow's estimate for the logic at typical "
                      "and 250 MHz, with the flow's default switching activity, comes beside it (flow bench, "
                      f"{macro.folder}/spec/flow/tt).", ""]
            lines += _table(("Part", "Power (mW)", "Source"), [
                ("Analog macro, converting", power_rows[0].value, power_rows[0].source),
                ("Logic, stock flow estimate", number_text(logic_power), "flow"),
            ])

    step_values = []
    for path in sorted((root / macro.folder / "spec" / "slice").glob("*_sample_*")):
        if (path / "command.log").is_file():
            figures = read_figures((path / "command.log").read_text(errors="replace"))
            if "trim_step_mv" in figures:
                step_values.append((SEED_FOLDER.match(path.name).group("corner"), figures["trim_step_mv"]))
    if step_values:
        step_rows = []
        for corner in sorted({corner for corner, _ in step_values}):
            values = [value for name, value in step_values if name == corner]
            step_rows.append((corner, len(values), number_text(float(numpy.mean(values))),
                              number_text(min(values)), number_text(max(values))))
        from benches.slice import MINIMUM_TRIM_FOR_STEP
        lines += ["The slice bench prints the trim step referred to the input, against the 2 mV target of "
                  "the offset budget, for a seed where one of the bench's comparators trims by "
                  f"{MINIMUM_TRIM_FOR_STEP} units or more. The following table gives it over those seeds "
                  "(extracted).", ""]
        lines += _table(("Corner", "Seeds", "Mean (mV)", "Least (mV)", "Greatest (mV)"), step_rows)

    # Plots
    tt = root / macro.folder / "spec" / "converter" / "tt"
    if (tt / "record.txt").is_file() and (tt / "transitions.txt").is_file() and rate:
        try:
            result = plot_transfer(tt, rate, plots / "transfer.png")
            lines += [f"![transfer curve, DNL and INL]({relative_plots}/transfer.png)", "",
                      f"The plot above shows the converter run at tt ({macro.folder}/spec/converter/tt, "
                      f"extracted): the codes read back over the ramp and the staircase drawn from the measured "
                      f"transitions, and the DNL ({number_text(result.worst_dnl)} LSB worst) and INL "
                      f"({number_text(result.worst_inl)} LSB worst) against the ideal taps.", ""]
        except (DatasheetError, ValueError) as error:
            notes.append(f"transfer plot left out: {error}")
    else:
        notes.append(f"transfer plot left out: no record.txt and transitions.txt in {tt}")

    residual_rows = [spec_ for spec_ in macro.configuration.get("spec", [])
                     if spec_["figure"].endswith(".residual_offset_mv")]
    offset_benches = sorted({spec_["figure"].split(".")[0] for spec_ in residual_rows})
    offset_folders = sorted(path for bench in offset_benches
                            for path in (root / macro.folder / "spec" / bench).glob("*_sample_*"))
    offsets = slice_offsets(offset_folders)
    limit = min((spec_.get("max", 6) for spec_ in residual_rows), default=6)
    if offsets:
        plot_offsets(offsets, limit, plots / "offsets.png")
        lines += [f"![offsets before and after trim]({relative_plots}/offsets.png)", "",
                  f"The plot above shows each seed's offsets of T1, T2 and T3 before trim (crosses) and after "
                  f"(dots) from the benches {', '.join(offset_benches)} in {macro.folder}/spec (extracted), with "
                  f"the {limit:g} mV limit of the residual. The sag bench finds its trim at 1.98 V and "
                  "measures both offsets at 1.62 V.", ""]
    else:
        notes.append(f"offset plot left out: no seeds of {', '.join(offset_benches) or 'a residual row'} "
                     f"in {macro.folder}/spec")

    model_records = sorted((root / macro.folder / "spec" / "model").glob("*/sine.txt"))
    if model_records:
        try:
            codes = [float(line) for line in model_records[0].read_text().split()]
            plot_spectrum(codes, plots / "spectrum.png")
            lines += [f"![model spectrum]({relative_plots}/spectrum.png)", "",
                      f"The plot above shows the model's output spectrum from {model_records[0].parent} (model).",
                      ""]
        except ValueError as error:
            notes.append(f"spectrum plot left out: {model_records[0]}: {error}")
    else:
        notes.append(f"spectrum plot left out: no model run in {macro.folder}/spec/model")

    # 7. Layout
    layout_rows = [row for row in rows if row.configuration == "slice" and ":" in row.name]
    lines += ["## 7. Layout", "",
              f"The comparator slice is drawn by layout/slice.tcl and checked by `signoff run signoff/slice.toml` "
              f"in {drawn.folder}. The following table gives its checks, its recorded area and its planted "
              "faults.", ""]
    lines += _table(("Item", "Limit", "Result", "Status", "Run"), [
        (row.name, row.limit, row.value.split(": ")[0] + (f" {row.unit}" if row.unit else ""), row.status,
         row.run)
        for row in layout_rows + [row for row in rows if not row.configuration]])
    if (output.parent / "slice_layout.png").is_file():
        lines += ["![drawn slice](slice_layout.png)", "",
                  "The picture above shows the drawn slice (`make layout-picture`, from the drawing of "
                  "layout/slice.tcl).", ""]

    # 8. Unmet and deviating
    lines += ["## 8. Unmet items and deviations", "",
              "Every item that is unmet, not built or deviating is listed below with its reason from the "
              "pending list, as the runs above left it.", ""]
    listed = set()
    for row in rows:
        if row.status in ("met", "met (stretch)", "caught", "recorded"):
            continue
        key = f"{row.configuration}:{row.name}" if row.configuration else row.name
        if row.pending:
            reason = row.pending
        elif row.status.endswith("(stretch)"):
            reason = "a stretch row, printed and gating nothing"
        else:
            reason = "not on the pending list"
        lines.append(f"- {key} ({row.status}): {reason}")
        listed.add(row.pending)
    for key, reason in pending.items():
        if reason not in listed:
            lines.append(f"- {key}: {reason}")
    lines.append("")

    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines))
    for note in notes:
        print(f"note: {note}")
    print(f"{output}: written, plots in {plots}")
