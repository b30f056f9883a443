# ============================================================================
# converter.py -- whole macro with its logic: calibration, then a ramp
# ============================================================================
"""Command bench of the whole laiflash macro.

The transistor netlist runs in ngspice with the logic cosimulated in Icarus
through d_cosim. Reset is released, the trim search runs, and then a
staircase ramp crosses full scale with fine steps around every transition.
Figures are printed as "name = value" lines. With --device-voltages, every
thin-oxide device's terminals are saved as well and its largest |Vgs|,
|Vgd| and |Vds| over the run are printed. Last, the model's slice deck runs
once without mismatch at the corner, and the real-number model with those
values converts the same ramp: model_error_lsb is the largest difference
between its transitions and the transistors'. With --from-record, the
transistors' transitions are read from an earlier run's transitions.txt
and the converter itself is not run.

With --startup-wait, the run starts from power-up instead of the operating
point: the supply, both references and ibias rise from 0 in 1 ns, rst_n is
released a quarter period before a clk_dig rise at least the wait later,
and the calibration and ramp follow. Reset is then asserted again and a
second calibration runs with the bias long settled. The bench prints both
calibrations' trims, their largest difference and the settling of the
bias outputs vlatch and vbn; the model's agreement is not run.
"""

import argparse
import math
import pathlib
import re
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches.bench import (  # noqa: E402
    COMPARATORS, INPUT_EDGE, LSB, ROOT, SOLVER, Corner, Timing, build_logic,
    differential_sources, input_lines, load_lines, logic_lines, run_ngspice,
    report_input_margin, supply_lines, trim_nets)
from measure.calibration import calibration_cycles  # noqa: E402
from measure.cli import read_transitions as read_transition_table  # noqa: E402
from measure.codes import check_codes  # noqa: E402
from measure.linearity import linearity  # noqa: E402
from measure.power import mean_power  # noqa: E402
from measure.records import read_record  # noqa: E402
from measure.transitions import early_code_errors, find_transitions, ideal_transitions  # noqa: E402
from measure.voltages import (  # noqa: E402
    flatten, measure_lines, read_deck, read_device_voltages, save_lines)
from benches.voltages import report_devices  # noqa: E402
from benches.model import Parameters, compile_model, die_lines, run_model  # noqa: E402

# ---------------------------------------------------------------- ramp
RESET_CYCLES = 3
# Time steps of at most 40 ps cost a tenth less CPU than 20 ps; at tt every
# printed figure but power (7.0317 against 7.0302 mW) came out the same.
MAXIMUM_STEP = "40p"
RAMP_START_CYCLE = 42
# 0.05 LSB steps place a transition to 0.025 LSB, against the 0.2 LSB of
# the model's agreement row; one coarse level between windows still shows
# every code.
FINE_STEP = 0.05 * LSB
FINE_HALF_WIDTH = 0.1 * LSB
COARSE_STEP = 0.8 * LSB
RAMP_LOW = -0.425
RAMP_HIGH = 0.425

# The stretch rate judges missing codes alone, on half-LSB steps: 35
# levels against the 94 of the windowed ramp. A code narrower than half an
# LSB may then read as missing, never the reverse.
MISSING_CODE_STEP = 0.5 * LSB

# The 20 ohm reference sources and the 4 kohm ladder shrink full scale by
# 1%, so the fine windows centre on the taps that the bench really makes.
LADDER_SCALE = 4000 / (4000 + 2 * 20)

# ---------------------------------------------------------------- start-up
STARTUP_RAMP = 1e-9
# The second reset holds rst_n low for this many cycles; the bias's final
# value is its mean over the last half of them.
SECOND_RESET_CYCLES = 8
# The second calibration is done at edge 33 of the logic's schedule.
SECOND_CALIBRATION_CYCLES = 40
SETTLE_TOLERANCES = (("1pct", 0.01), ("0p1pct", 0.001))
BIAS_NODES = ["xdut.vlatch", "xdut.vbn"]

# Samples after cal_done that are judged against the rest of the ramp, so
# that none still comes from calibration's zero-input samples.
EARLY_SAMPLES = 5

# Input sampled in cycle n is decided at the end of ph2, registered at the
# next clk_dig and encoded at the one after.
LATENCY_CYCLES = 2

RECORD_NAMES = ["time", "clk", "rst_n", "cal_done", "code0", "code1", "code2", "code3",
                "vdd", "idd", "vrefp", "irefp", "vrefn", "irefn", "bias_supply", "ibias",
                "ph1sb_first", "ph1sb_last"]

# The input switches' gates at both ends of the phase trunk.
SWITCH_GATES = ["xdut.xslice1.ph1sb", "xdut.xslice8.ph1sb"]


def ramp_levels():
    """Differential input levels: fine windows at each transition, coarse between."""
    levels = []
    level = RAMP_LOW
    for centre in ideal_transitions(LSB, 16) * LADDER_SCALE:
        window_low = centre - FINE_HALF_WIDTH
        while level < window_low - 1e-12:
            levels.append(level)
            level = min(level + COARSE_STEP, window_low)
        while level <= centre + FINE_HALF_WIDTH + 1e-12:
            levels.append(level)
            level += FINE_STEP
    while level < RAMP_HIGH + 1e-12:
        levels.append(level)
        level += COARSE_STEP
    levels.append(RAMP_HIGH)
    return numpy.array(levels)


def missing_code_levels():
    """Half-LSB staircase over full scale: every code twice, no fine windows."""
    count = int(round((RAMP_HIGH - RAMP_LOW) / MISSING_CODE_STEP)) + 1
    return numpy.linspace(RAMP_LOW, RAMP_HIGH, count)


def macro_ports():
    trims_p, trims_n = trim_nets()
    thermometer = " ".join(f"t{k}" for k in range(1, COMPARATORS + 1))
    return (f"vinp vinn vrefp vrefn ibias clk cal clk_dig {thermometer} "
            + " ".join(trims_p) + " " + " ".join(trims_n) + " supply 0")


def macro_instance():
    return f"xdut {macro_ports()} laiflash"


class Schedule:
    """Reset, ramp and stop times of one run; with a wait, from power-up."""

    def __init__(self, timing, count, wait=None):
        release_cycle = RESET_CYCLES
        if wait is not None:
            earliest = STARTUP_RAMP + wait - timing.period / 4
            release_cycle = max(RESET_CYCLES, math.ceil((earliest - timing.first_rise) / timing.period))
        self.startup = wait is not None
        self.ramp = STARTUP_RAMP if self.startup else None
        self.release = timing.rise(release_cycle) + timing.period / 4
        self.ramp_start = RAMP_START_CYCLE + release_cycle - RESET_CYCLES
        end = self.ramp_start + count + LATENCY_CYCLES + 2
        self.stop = timing.rise(end)
        self.again = None
        if self.startup:
            # The first trims are read while the ramp's last code is held,
            # before reset falls again a quarter period later.
            second = end + SECOND_RESET_CYCLES
            self.first_read = timing.rise(end)
            self.again = (timing.rise(end) + timing.period / 4, timing.rise(second) + timing.period / 4)
            self.settled = (timing.rise(second - SECOND_RESET_CYCLES // 2), timing.rise(second))
            self.stop = timing.rise(second + SECOND_CALIBRATION_CYCLES)
            self.second_read = self.stop - timing.period / 4


def trim_measures(schedule):
    """One measure a trim bit, after each calibration."""
    lines = []
    for read, time in (("first", schedule.first_read), ("settled", schedule.second_read)):
        for net in sum(trim_nets(), []):
            lines.append(f"meas tran {net}_{read} find v({net}) at={time:.6e}")
    return lines


def write_deck(corner, rate, vvp, levels, timing, schedule, devices=None):
    stop = schedule.stop
    positive, negative = differential_sources(timing, schedule.ramp_start, levels, levels[0])
    release = schedule.release
    watch_lines = measure_lines(devices) if devices else []
    watch_saves = save_lines(devices) if devices else []
    if schedule.startup:
        watch_saves.append("save " + " ".join(BIAS_NODES + sum(trim_nets(), [])))
        watch_lines += trim_measures(schedule)
    bias_columns = "".join(f" v({node})" for node in BIAS_NODES) if schedule.startup else ""
    deck = f"""converter bench at {rate / 1e6:g} MS/s
.include {corner.header}
.include {corner.netlist}
.include {ROOT / 'analog' / 'laiflash.spice'}
{supply_lines(timing, corner.vdd, release, ramp=schedule.ramp, again=schedule.again)}
{input_lines(positive, negative)}
* macro
{macro_instance()}
{SOLVER}
{load_lines()}
{logic_lines(vvp, corner.vdd)}
.control
set wr_singlescale
set wr_vecnames
save supply bias_supply clk rst_n cal_done code0 code1 code2 code3 vrefp vrefn i(vdd) i(vrefp) i(vrefn) i(vbias_supply) {" ".join(SWITCH_GATES)}
{chr(10).join(watch_saves)}
tran 5p {stop:.6e} 0 {MAXIMUM_STEP}
wrdata record.txt clk rst_n cal_done code0 code1 code2 code3 v(supply) i(vdd) vrefp i(vrefp) vrefn i(vrefn) v(bias_supply) i(vbias_supply) {" ".join(f"v({gate})" for gate in SWITCH_GATES)}{bias_columns}
{chr(10).join(watch_lines)}
.endc
.end
"""
    path = corner.directory / "converter.sp"
    path.write_text(deck)
    return path


def model_agreement(corner, levels, measured):
    """Largest difference in LSB between the model's ramp transitions and
    the transistors', with the model's values from the nominal slice deck."""
    parameters = Parameters(corner, full=False)
    directory = corner.directory / "model"
    directory.mkdir(exist_ok=True)
    vvp = compile_model(directory)
    record, = run_model(vvp, directory, "nominal", die_lines(parameters, None, mismatch=False), 1,
                        parameters.plusargs() + ["+seed=1"], levels=levels, sine=False)
    modelled = find_transitions(record[1], record[2]).levels
    with open(corner.directory / "model_transitions.txt", "w") as table:
        for k, (value, transistor) in enumerate(zip(modelled, measured), start=1):
            table.write(f"{k} {value:.6f} {transistor:.6f}\n")
    if numpy.isnan(modelled).any() or numpy.isnan(measured).any():
        raise SystemExit("a transition is missing from the model's or the transistors' ramp")
    error = numpy.abs(modelled - measured) / LSB
    print(f"model_error_lsb = {numpy.max(error):.4f}")
    print(f"model_error_worst = {int(numpy.argmax(error)) + 1}")


def read_transitions(folder):
    """Transitions T1..T15 of an earlier run, from its transitions.txt."""
    try:
        measured, _ = read_transition_table(pathlib.Path(folder) / "transitions.txt")
    except ValueError as error:
        raise SystemExit(f"{folder}: transitions.txt is not a table of T1 to T15 ({error})")
    if len(measured) != COMPARATORS:
        raise SystemExit(f"{folder}: transitions.txt is not a table of T1 to T15")
    return numpy.array(measured)


def cycle_means(time, value, starts, ends):
    """Mean of value over each interval [start, end], by the trapezoid rule."""
    area = numpy.concatenate(([0.0], numpy.cumsum(numpy.diff(time) * (value[1:] + value[:-1]) / 2)))
    starts, ends = numpy.asarray(starts), numpy.asarray(ends)
    return (numpy.interp(ends, time, area) - numpy.interp(starts, time, area)) / (ends - starts)


def report_bias_settling(time, record, timing, schedule, done_time):
    """Settling of each bias output's cycle mean while rst_n is held low after
    power-up, against its mean over the second reset.

    Only the cycles before the release count: in calibration the latches sit
    at zero input and load vlatch differently, so its cycle mean moves off
    the reset value by a few percent in both calibrations alike, which is an
    operating point and not settling. That shift is printed apart.
    """
    print(f"startup_wait_ns = {(schedule.release - STARTUP_RAMP) * 1e9:.2f}")
    last = int(math.ceil((done_time - timing.first_rise) / timing.period))
    starts = numpy.array([timing.rise(k) for k in range(last)])
    ends = starts + timing.period
    release_cycle = int(numpy.searchsorted(ends, schedule.release)) - 1
    for node in BIAS_NODES:
        name = node.split(".")[-1]
        final = cycle_means(time, record[name], [schedule.settled[0]], [schedule.settled[1]])[0]
        error = numpy.abs(cycle_means(time, record[name], starts, ends) / final - 1)
        print(f"{name}_final_v = {final:.5f}")
        for label, tolerance in SETTLE_TOLERANCES:
            outside = numpy.flatnonzero(error[:release_cycle + 1] > tolerance)
            settle = ends[outside[-1]] - STARTUP_RAMP if outside.size else 0.0
            print(f"{name}_settle_{label}_ns = {settle * 1e9:.1f}")
        print(f"{name}_error_at_release_pct = {error[release_cycle] * 100:.3f}")
        print(f"{name}_shift_calibration_pct = {numpy.max(error[release_cycle + 1:]) * 100:.3f}")


def read_trims(log, threshold):
    """Signed trim codes of both calibrations from the deck's measures."""
    found = dict(re.findall(r"^(t[pn]\d+_\d_(?:first|settled))\s*=\s*(\S+)", log, re.MULTILINE))
    trims = {}
    for read in ("first", "settled"):
        codes = []
        for k in range(1, COMPARATORS + 1):
            code = 0
            for b in range(4):
                for side, sign in (("p", 1), ("n", -1)):
                    key = f"t{side}{k}_{b}_{read}"
                    if key not in found:
                        raise SystemExit(f"the measure {key} did not run")
                    code += sign * (int(float(found[key]) > threshold) << b)
            codes.append(code)
        trims[read] = numpy.array(codes)
    return trims


def report_trims(trims):
    for read in ("first", "settled"):
        for k, code in enumerate(trims[read], start=1):
            print(f"trim_{read}_t{k} = {code}")
    print(f"trim_first_least = {trims['first'].min()}")
    print(f"trim_first_greatest = {trims['first'].max()}")
    print(f"trim_difference_units = {numpy.max(numpy.abs(trims['first'] - trims['settled']))}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rate", type=float, default=250e6)
    parser.add_argument("--device-voltages", action="store_true",
                        help="also the largest voltages across every thin-oxide device")
    parser.add_argument("--from-record", metavar="FOLDER",
                        help="take the transistors' transitions from an earlier run")
    parser.add_argument("--startup-wait", type=float, metavar="SECONDS",
                        help="start from power-up and release rst_n at least this long after it")
    arguments = parser.parse_args()

    corner = Corner()
    timing = Timing(arguments.rate)
    located = arguments.rate == 250e6
    levels = ramp_levels() if located else missing_code_levels()
    if arguments.from_record:
        model_agreement(corner, levels, read_transitions(arguments.from_record))
        return
    vvp = build_logic(corner.directory)
    devices = None
    if arguments.device_voltages:
        devices = flatten(read_deck(corner.netlist) + "\n" + read_deck(ROOT / "analog" / "laiflash.spice")
                          + "\n" + macro_instance())
    schedule = Schedule(timing, len(levels), arguments.startup_wait)
    deck = write_deck(corner, arguments.rate, vvp, levels, timing, schedule, devices)
    log = run_ngspice(corner.directory, deck)

    names = RECORD_NAMES + ([node.split(".")[-1] for node in BIAS_NODES] if schedule.startup else [])
    record = read_record(corner.directory / "record.txt", names, single_scale=True, vector_names=True)
    time = record["time"]
    threshold = corner.vdd / 2

    # input changes against the switches' own edges
    changes = [timing.input_change(schedule.ramp_start + index) for index in range(len(levels))]
    report_input_margin(time, [record["ph1sb_first"], record["ph1sb_last"]], changes,
                        INPUT_EDGE, threshold)

    # calibration
    cycles = calibration_cycles(time, record["rst_n"], record["cal_done"], record["clk"], threshold)
    done_time = time[numpy.argmax(record["cal_done"] > threshold)]

    # codes, one a sample, recorded from cal_done on
    sample_cycles = schedule.ramp_start + numpy.arange(len(levels))
    read_times = numpy.array([timing.before_load(cycle + LATENCY_CYCLES) for cycle in sample_cycles])
    bits = [numpy.interp(read_times, time, record[f"code{b}"]) > threshold for b in range(4)]
    codes = sum(bit.astype(int) << b for b, bit in enumerate(bits))
    recorded = read_times > done_time
    if recorded.sum() < 0.9 * len(levels):
        raise SystemExit("cal_done came too late to record the ramp")
    report = check_codes(levels[recorded], codes[recorded])

    # The first codes after cal_done must come from the input, not from
    # calibration's zero-input samples. The fifth level already lies in
    # T1's fine window, so each is judged against the transitions that the
    # rest of the ramp measures.
    early_errors = early_code_errors(levels[recorded], codes[recorded], EARLY_SAMPLES)

    transitions = find_transitions(levels[recorded], codes[recorded])
    measured = transitions.levels
    ideal = ideal_transitions(LSB, 16)
    found = ~numpy.isnan(measured)

    # power while converting
    power = mean_power(
        time,
        [record["vdd"], record["vrefp"], record["vrefn"], record["bias_supply"]],
        [record["idd"], record["irefp"], record["irefn"], record["ibias"]],
        timing.rise(schedule.ramp_start), timing.rise(schedule.ramp_start + len(levels)))

    print(f"missing_codes = {report.missing}")
    print(f"cal_cycles = {cycles}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"samples = {int(recorded.sum())}")
    print(f"early_code_errors = {early_errors}")
    # Transitions and linearity come from the windowed ramp alone.
    if located and found.any():
        error = numpy.max(numpy.abs(measured[found] - ideal[found])) / LSB
        print(f"transition_error_max_lsb = {error:.4f}")
        residual = numpy.abs(measured[found] - ideal[found] * LADDER_SCALE)
        print(f"residual_offset_max_mv = {numpy.max(residual) * 1e3:.3f}")
        print(f"residual_offset_worst = {int(numpy.flatnonzero(found)[numpy.argmax(residual)]) + 1}")
    if located and found.all():
        result = linearity(measured, LSB, reference="ideal")
        print(f"dnl_max_lsb = {result.worst_dnl:.4f}")
        print(f"inl_max_lsb = {result.worst_inl:.4f}")
    with open(corner.directory / "transitions.txt", "w") as table:
        for k, (value, nominal) in enumerate(zip(measured, ideal), start=1):
            table.write(f"{k} {value:.6f} {nominal:.6f}\n")

    if devices:
        voltages = read_device_voltages(log, devices)
        report_devices(voltages)
        with open(corner.directory / "device_voltages.txt", "w") as table:
            for voltage in sorted(voltages, key=lambda v: -v.largest):
                table.write(voltage.line() + "\n")

    # start-up: bias settling and both calibrations' trims
    if schedule.startup:
        report_bias_settling(time, record, timing, schedule, done_time)
        again = time >= schedule.again[0] + timing.period / 8
        second_cycles = calibration_cycles(time[again], record["rst_n"][again], record["cal_done"][again],
                                           record["clk"][again], threshold)
        print(f"second_cal_cycles = {second_cycles}")
        report_trims(read_trims(log, threshold))
        return

    # The model runs at 250 MS/s alone.
    if located:
        model_agreement(corner, levels, measured)


if __name__ == "__main__":
    main()
