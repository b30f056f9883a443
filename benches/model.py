# ============================================================================
# model.py -- slice decks, then the real-number model over 1000 dies
# ============================================================================
"""Command bench of the real-number model at one corner.

The single-slice deck (benches/model_deck.py) runs once without mismatch,
for the systematic offsets, the trim step at the corner's supply and at
1.98 V, the memory of the last sample over steps of both signs and the
tracking delay, and once for each mismatch seed, for the offset sigma and
the preamplifier gain spread.
A .noise run gives the noise estimate. The model's parameters come from
these runs alone. The model then calibrates each of 1000 dies and converts
a ramp and a near-Nyquist coherent sine; the same dies are run again with
the trim found at 1.98 V and used at the corner's supply. The nominal die,
without mismatch, converts the same sine alone.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches.bench import LSB, ROOT, Corner, run_ngspice  # noqa: E402
from benches.model_deck import (  # noqa: E402
    TAP, Control, deck, noise_deck)
from measure.memory import memory_fit  # noqa: E402
from measure.population import die_linearity, low_percentile, worst_low, yield_percent  # noqa: E402
from measure.spectrum import sndr_db  # noqa: E402
from measure.transitions import find_transitions  # noqa: E402

# ---------------------------------------------------------------- bench values
# Mismatch seeds of the slice deck. At tt one seed costs 22 CPU-seconds,
# the deck without mismatch 132, the .noise run 2, and the 1000 dies 55
# and 20 more with the sagging rail: 4.7 CPU-minutes in all, above the 2
# that CI's budget aims at. Three seeds are kept: each one less saves 22 s,
# and two would leave the sigma a single degree of freedom.
SEEDS = (1, 2, 3)
DIES = 1000
DIE_SEED = 20261223
CALIBRATION_SUPPLY = 1.98
FORCED_CODE = 15
# Memory: the first sample this far above the level, then the threshold
# bisected on T7's direct latch. T7 sits at -50 mV, so the four steps
# within full scale reach -0.35 and +0.45 V; the near-Nyquist sine makes
# steps of up to 0.75 V at the end taps, which -0.6 and +0.8 V stand for
# with the first sample 0.25 and 0.35 V over range. The ramp's model needs
# the first four alone.
MEMORY_STEPS_RAMP = (-0.35, -0.1, 0.1, 0.45)
MEMORY_STEPS = MEMORY_STEPS_RAMP + (-0.6, 0.8)
MEMORY_TRIALS = 7
MEMORY_TRIALS_RAMP = 6
# The windows hold a last decision's pull of up to 8 mV and 25 mV per
# volt of step, and reach 4 mV the other way; the extracted slice gave
# up to 4.9 mV and 14.4 mV per volt at ss_hot and ss_cold. A worst
# residual above MEMORY_FIT_LIMIT leaves the fitted form unfit for the
# slice.
MEMORY_DECISION_REACH = 0.008
MEMORY_PLATES_REACH = 0.025
MEMORY_MARGIN = 0.004
MEMORY_FIT_LIMIT = 0.002
RAMP_RATE = 0.2
LADDER_SCALE = 4000 / (4000 + 2 * 20)
BOLTZMANN = 1.380649e-23
SAMPLING_CAPACITANCE = 50e-15

# model stimulus: 2 mV ramp steps place each transition to 0.02 LSB
RAMP_LOW = -0.425
RAMP_HIGH = 0.425
RAMP_STEP = 0.002
SINE_SAMPLES = 512
SINE_CYCLES = 251
SINE_AMPLITUDE = 0.4
LIMIT_LSB = 0.5

MODEL_SOURCES = [ROOT / "model" / "model_tb.sv", ROOT / "model" / "laiflash_model.sv",
                 ROOT / "rtl" / "calibration.sv", ROOT / "rtl" / "encoder.sv",
                 ROOT / "rtl" / "laiflash_logic.sv"]


# ---------------------------------------------------------------- decks
def seeded_header(corner, seed):
    """The corner's header with the kit's mismatch switched on and a seed."""
    if seed is None:
        return corner.header
    text = pathlib.Path(corner.header).read_text()
    text, count = re.subn(r"\.param\s+MC_MM_SWITCH\s*=\s*0", ".param MC_MM_SWITCH=1", text)
    if count != 1:
        raise SystemExit("the corner header has no MC_MM_SWITCH line to switch on")
    text, count = re.subn(r"\.option\s+seed\s*=\s*\d+", f".option seed={seed}", text)
    if count != 1:
        raise SystemExit("the corner header has no seed option")
    path = corner.directory / f"header_seed{seed}.spice"
    path.write_text(text)
    return str(path)


def nominal_control(vdd, full=True):
    """Bisections without mismatch; without full, only those that the ramp's
    transitions need: offsets, memory and the trim step at the supply."""
    # Without full, fewer trials in narrower windows keep the converter's
    # addition to 1.4 CPU-minutes at ss_hot; the offset and trim brackets
    # are then 0.25 mV wide at most, the memory's 0.36 mV. The compact
    # drawing's direct offset passes 16 mV at ff_cold.
    control = Control(vdd)
    if full:
        control.bisect("before", (TAP - 0.024, TAP + 0.024), 10)
    else:
        control.bisect("before", (TAP - 0.032, TAP + 0.032), 8)
    # memory: the first sample a step above the level, the direct latch alone
    for step in (MEMORY_STEPS if full else MEMORY_STEPS_RAMP):
        control.bisect(memory_name(step), memory_window(step), MEMORY_TRIALS if full else MEMORY_TRIALS_RAMP,
                       reference="before",
                       first_offset=step, latches=("direct",))
    # trim step at the corner's supply and at the calibration supply
    # The forced code moves the threshold by more than 72 mV at ff_cold
    # with the 1.5 um unit on the compact drawing, so the windows span
    # 120 mV a side.
    control.force_trim(FORCED_CODE, vdd)
    control.bisect("after", (-0.120, 0.120), 14 if full else 12, reference="before")
    if not full:
        return control
    control.set_supply(CALIBRATION_SUPPLY)
    control.force_trim(FORCED_CODE, CALIBRATION_SUPPLY)
    control.bisect("after_high", (-0.120, 0.120), 14, reference="before")
    control.force_trim(0, CALIBRATION_SUPPLY)
    control.bisect("before_high", (-0.012, 0.012), 10, reference="before")
    control.set_supply(vdd)
    # tracking delay, both sides moving alike through the sampling instant;
    # a still input at the same level gives the plates' static error
    for index, level in enumerate((-0.35, 0.0)):
        control.tracking(f"moving{index}", level, RAMP_RATE)
        control.tracking(f"still{index}", level, 0.0)
    return control


def memory_name(step):
    """Bisection name of a memory step: memory_m035 for -0.35 V."""
    return f"memory_{'m' if step < 0 else 'p'}{round(abs(step) * 100):03d}"


def memory_window(step):
    """Window of the threshold after a first sample step above the level,
    against the threshold after two equal samples. A last sample above
    raises the threshold by the plates' pull and the last decision's, and
    one below lowers it by the plates' pull; the threshold after two equal
    samples may sit at either end of the last decision's pull."""
    reach = MEMORY_DECISION_REACH + MEMORY_PLATES_REACH * abs(step)
    return (-MEMORY_MARGIN, reach) if step > 0 else (-reach, MEMORY_MARGIN)


def seed_control(vdd):
    control = Control(vdd)
    control.bisect("before", (TAP - 0.024, TAP + 0.024), 10)
    return control


def run_deck(corner, name, header, control):
    path = corner.directory / f"{name}.sp"
    path.write_text(deck(header, corner.netlist, corner.vdd, control))
    return run_ngspice(corner.directory, path)


def results(log, names):
    """Bracket midpoints of the named bisections, in volts. A bracket that
    still touches an end of its window leaves the threshold outside it,
    which fails the bench."""
    brackets, windows = {}, {}
    for kind, table in (("result", brackets), ("window", windows)):
        for match in re.finditer(rf"^{kind} (\w+) = (\S+) (\S+)", log, re.MULTILINE):
            table[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    missing = [name for name in names if name not in brackets or name not in windows]
    if missing:
        raise SystemExit(f"the slice deck reported no result for {missing}")
    outside = [name for name in names
               if brackets[name][0] <= windows[name][0] + 1e-9 or brackets[name][1] >= windows[name][1] - 1e-9]
    if outside:
        raise SystemExit(f"the thresholds {outside} lie outside their bisection windows")
    return {name: 0.5 * sum(brackets[name]) for name in names}


def trials(log, label):
    """Rows of (level, first, direct, interpolated, latch direct, latch
    interpolated, preamplifier output) of the trials with this label."""
    rows = []
    for match in re.finditer(rf"^trial {label} (.+)$", log, re.MULTILINE):
        fields = match.group(1).split()
        if len(fields) != 7:
            raise SystemExit(f"the slice deck reported a garbled {label} trial: {match.group(0)!r}")
        rows.append([float(value) for value in fields])
    if not rows:
        raise SystemExit(f"the slice deck reported no {label} trials")
    return numpy.array(rows)


def input_margin(log):
    """Smallest margin of the two-sample trials' level change against the
    input switch's edges; none found, or none positive, fails the bench."""
    margins = [float(value) for value in re.findall(r"^margin (\S+)$", log, re.MULTILINE)]
    if not margins:
        raise SystemExit("the slice deck reported no input-change margin")
    margin = min(margins)
    if margin <= 0:
        raise SystemExit(f"the slice deck's level changes {-margin * 1e12:.1f} ps inside "
                         "the input switch's sampling hold or closed time")
    return margin


def slope(levels, values):
    if numpy.ptp(levels) <= 0:
        raise SystemExit("the trials span no input range to fit a gain")
    return float(numpy.polyfit(levels, values, 1)[0])


def tracking(log, rate):
    """Tracking delay at each side's level from the ramp trials, in ps: the
    plate's lag behind its source, less the lag of a still input."""
    found = {}
    for match in re.finditer(r"^tracking (moving|still)(\d) (\S+) (\S+) (\S+) (\S+)$", log, re.MULTILINE):
        found[(match.group(1), match.group(2))] = [float(value) for value in match.groups()[2:]]
    points = []
    for index in ("0", "1"):
        if ("moving", index) not in found or ("still", index) not in found:
            raise SystemExit("the slice deck reported no tracking delay")
        moving, still = found[("moving", index)], found[("still", index)]
        for side in (0, 2):
            lag = (moving[side] - moving[side + 1]) - (still[side] - still[side + 1])
            points.append((still[side], lag / rate * 1e3))
    levels, delays = numpy.array(points).T
    fit = numpy.polyfit(levels - 0.8, delays, 1)
    return float(fit[1]), float(fit[0])


def noise_estimate(corner, gain):
    """Input-referred comparator noise: the preamplifier output's .noise
    over its gain, and the sampling capacitors' kT/C."""
    path = corner.directory / "noise.sp"
    path.write_text(noise_deck(corner.header, corner.netlist, corner.vdd))
    log = run_ngspice(corner.directory, path)
    match = re.search(r"^result output_noise = (\S+)", log, re.MULTILINE)
    if not match:
        raise SystemExit("the noise deck reported no output noise")
    output = float(match.group(1))
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    sampling = numpy.sqrt(2 * BOLTZMANN * temperature / SAMPLING_CAPACITANCE)
    return float(numpy.hypot(output / gain, sampling)), output / gain, sampling


# ---------------------------------------------------------------- parameters
class Parameters:
    """The model's corner values, from the slice decks."""

    def __init__(self, corner, seeds=(), full=True):
        latches = ("direct", "interpolated")
        names = ("before", "after") + (("after_high", "before_high") if full else ())
        self.memory_steps = MEMORY_STEPS if full else MEMORY_STEPS_RAMP
        memory_names = [f"{memory_name(step)}_direct" for step in self.memory_steps]
        nominal_log = run_deck(corner, "slice_nominal", seeded_header(corner, None),
                               nominal_control(corner.vdd, full))
        found = results(nominal_log, [f"{name}_{latch}" for name in names for latch in latches] + memory_names)
        self.input_margin = input_margin(nominal_log)
        self.systematic = {latch: found[f"before_{latch}"] - TAP for latch in latches}
        self.step = {latch: (found[f"after_{latch}"] - found[f"before_{latch}"]) / FORCED_CODE
                     for latch in latches}

        # memory: the pull on the decision, the threshold's fall, at each step
        self.memory_shifts = [found["before_direct"] - found[name] for name in memory_names]
        try:
            self.memory = memory_fit(self.memory_steps, self.memory_shifts)
        except ValueError as error:
            raise SystemExit(f"the memory fit failed: {error}")
        if self.memory.worst > MEMORY_FIT_LIMIT:
            raise SystemExit(f"the memory fit misses the {self.memory_steps[self.memory.worst_index]:+.2f} V "
                             f"step by {self.memory.worst * 1e3:.2f} mV, more than "
                             f"{MEMORY_FIT_LIMIT * 1e3:.1f} mV")

        # Gains from the trials' latch inputs and preamplifier outputs. The
        # latch input also carries the latch's kickback, which varies from
        # trial to trial, so the spread between seeds is taken from the
        # preamplifier output.
        rows = trials(nominal_log, "before")
        self.gain = slope(rows[:, 0], rows[:, 4])
        self.preamplifier_gain = slope(rows[:, 0], rows[:, 6])

        # The ramp alone needs no more: its input holds still at sampling,
        # and the transistors in transient are silent.
        self.step_high = dict(self.step)
        self.shift_high = {latch: 0.0 for latch in latches}
        self.delay_ps = self.delay_slope_ps = 0.0
        self.sigma = {latch: 0.0 for latch in latches}
        self.gain_sigma = 0.0
        self.noise = self.noise_preamplifier = self.noise_sampling = 0.0
        if not full:
            return

        self.step_high = {latch: (found[f"after_high_{latch}"] - found[f"before_high_{latch}"]) / FORCED_CODE
                          for latch in latches}
        self.shift_high = {latch: found[f"before_high_{latch}"] - found[f"before_{latch}"] for latch in latches}
        self.delay_ps, self.delay_slope_ps = tracking(nominal_log, RAMP_RATE)
        # Without seeds the die is the nominal one: no sigma and no noise.
        if not seeds:
            return

        # mismatch seeds
        offsets = {latch: [] for latch in latches}
        gains = []
        for seed in seeds:
            log = run_deck(corner, f"slice_seed{seed}", seeded_header(corner, seed), seed_control(corner.vdd))
            seed_found = results(log, ["before_direct", "before_interpolated"])
            for latch in latches:
                offsets[latch].append(seed_found[f"before_{latch}"] - TAP)
            rows = trials(log, "before")
            gains.append(slope(rows[:, 0], rows[:, 6]))
        self.offsets = {latch: numpy.array(values) for latch, values in offsets.items()}
        self.sigma = {latch: float(numpy.std(values, ddof=1)) for latch, values in self.offsets.items()}
        self.gains = numpy.array(gains)
        self.gain_sigma = float(numpy.std(self.gains, ddof=1) / numpy.mean(self.gains))
        self.noise, self.noise_preamplifier, self.noise_sampling = noise_estimate(corner, self.preamplifier_gain)

    def report(self):
        for latch in ("direct", "interpolated"):
            print(f"offset_systematic_{latch}_mv = {self.systematic[latch] * 1e3:.3f}")
            print(f"offset_sigma_{latch}_mv = {self.sigma[latch] * 1e3:.3f}")
            print(f"trim_step_{latch}_mv = {self.step[latch] * 1e3:.4f}")
            print(f"trim_step_{latch}_198_mv = {self.step_high[latch] * 1e3:.4f}")
            print(f"offset_shift_{latch}_198_mv = {self.shift_high[latch] * 1e3:.3f}")
        print(f"input_change_margin_ps = {self.input_margin * 1e12:.1f}")
        print(f"gain_latch = {self.gain:.4f}")
        print(f"gain_preamplifier = {self.preamplifier_gain:.4f}")
        print(f"gain_sigma_pct = {self.gain_sigma * 100:.3f}")
        for step, shift, fitted in zip(self.memory_steps, self.memory_shifts, self.memory.fitted):
            name = memory_name(step)
            print(f"{name}_step_v = {step:+.2f}")
            print(f"{name}_shift_mv = {shift * 1e3:.3f}")
            print(f"{name}_fit_mv = {fitted * 1e3:.3f}")
        print(f"memory_plates = {self.memory.plates:.5f}")
        print(f"memory_decision_mv = {self.memory.decision * 1e3:.3f}")
        print(f"memory_reference_mv = {self.memory.reference * 1e3:.3f}")
        print(f"memory_fit_worst_mv = {self.memory.worst * 1e3:.3f}")
        print(f"tracking_delay_ps = {self.delay_ps:.3f}")
        print(f"tracking_delay_slope_ps_per_v = {self.delay_slope_ps:.3f}")
        print(f"noise_mv_rms = {self.noise * 1e3:.4f}")
        print(f"noise_preamplifier_mv_rms = {self.noise_preamplifier * 1e3:.4f}")
        print(f"noise_sampling_mv_rms = {self.noise_sampling * 1e3:.4f}")

    def plusargs(self):
        return [f"+delay_ps={self.delay_ps}", f"+delay_slope_ps={self.delay_slope_ps}",
                f"+memory_plates={self.memory.plates}", f"+memory_decision={self.memory.decision}",
                f"+noise={self.noise}", f"+tap_scale={LADDER_SCALE}"]


def die_lines(parameters, random, sag=False, mismatch=True):
    """One die: draws for offsets and preamplifier gains, then its lines."""
    lines = []
    gain = parameters.preamplifier_gain
    gains = gain * (1 + parameters.gain_sigma * random.standard_normal(15)) if mismatch else numpy.full(15, gain)
    draws = random.standard_normal(15) if mismatch else numpy.zeros(15)
    for k in range(1, 16):
        latch = "direct" if k % 2 else "interpolated"
        offset = parameters.systematic[latch] + parameters.sigma[latch] * draws[k - 1]
        step = parameters.step[latch]
        offset_cal, step_cal = offset, step
        if sag:
            offset_cal = offset + parameters.shift_high[latch]
            step_cal = parameters.step_high[latch]
        lines.append(f"{k} {offset * 1e3:.5f} {offset_cal * 1e3:.5f} {step * 1e3:.5f} {step_cal * 1e3:.5f} "
                     f"{gains[k - 1]:.5f}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- model runs
def compile_model(directory):
    vvp = directory.resolve() / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "model_tb",
                             "-o", str(vvp), *map(str, MODEL_SOURCES)],
                            cwd=directory, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stdout.write(result.stdout + result.stderr)
        raise SystemExit("the model did not compile")
    return vvp


def ramp(levels=None):
    """The levels that the testbench sets: its own, or a uniform ramp."""
    if levels is not None:
        return numpy.asarray(levels, dtype=float)
    count = int((RAMP_HIGH - RAMP_LOW) / RAMP_STEP + 1e-6) + 1
    return RAMP_LOW + RAMP_STEP * numpy.arange(count)


def run_model(vvp, directory, name, die_text, dies, plusargs, levels=None, sine=True,
              sine_samples=SINE_SAMPLES, sine_cycles=SINE_CYCLES):
    """Dies through one model run; returns one record a die:
    (cal_cycles, ramp levels, ramp codes, sine codes)."""
    directory = directory.resolve()
    die_path = directory / f"{name}.die"
    out_path = directory / f"{name}.codes"
    die_path.write_text(die_text)
    arguments = ["vvp", "-n", str(vvp), f"+die={die_path}", f"+dies={dies}", f"+out={out_path}",
                 f"+ramp_low={RAMP_LOW}", f"+ramp_high={RAMP_HIGH}", f"+ramp_step={RAMP_STEP}",
                 f"+sine_samples={sine_samples if sine else 0}", f"+sine_cycles={sine_cycles}",
                 f"+sine_amplitude={SINE_AMPLITUDE}", *plusargs]
    if levels is not None:
        levels_path = directory / f"{name}.levels"
        levels_path.write_text("".join(f"{level:.6f}\n" for level in levels))
        arguments.append(f"+levels={levels_path}")
    result = subprocess.run(arguments, cwd=directory, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        sys.stdout.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise SystemExit(f"the model failed on {name}")
    return read_codes(out_path, dies, ramp(levels), sine_samples if sine else 0)


def read_codes(path, dies, levels, sine_samples):
    """Split the model's record into dies, each checked for its length."""
    records = []
    current = None
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise SystemExit(f"{path}: garbled line {line!r}")
        kind, value = fields[0], int(fields[1])
        if kind == "die":
            current = {"cal_cycles": None, "ramp": [], "sine": []}
            records.append(current)
        elif current is None:
            raise SystemExit(f"{path}: a record before its die line")
        elif kind == "cal_cycles":
            current["cal_cycles"] = value
        elif kind in ("ramp", "sine"):
            current[kind].append(value)
        else:
            raise SystemExit(f"{path}: garbled line {line!r}")
    if len(records) != dies:
        raise SystemExit(f"{path}: {len(records)} dies recorded, {dies} expected")
    result = []
    for number, record in enumerate(records, start=1):
        if record["cal_cycles"] is None or len(record["ramp"]) != len(levels) \
                or len(record["sine"]) != sine_samples:
            raise SystemExit(f"{path}: die {number} is incomplete")
        result.append((record["cal_cycles"], levels, numpy.array(record["ramp"]), numpy.array(record["sine"])))
    return result


def judge_die(record):
    cycles, levels, codes, sine = record
    transitions = find_transitions(levels, codes).levels
    linearity = die_linearity(transitions, LSB, LIMIT_LSB)
    return linearity, (sndr_db(sine, SINE_CYCLES) if len(sine) else numpy.nan)


def population(parameters, vvp, directory, sag, zero_terms=False):
    """The same 1000 dies each time: one model run calibrates and converts them all."""
    random = numpy.random.default_rng(DIE_SEED)
    plusargs = parameters.plusargs() + [f"+seed={DIE_SEED}"]
    if zero_terms:
        plusargs = [argument for argument in plusargs
                    if not argument.startswith(("+delay", "+memory"))]
    dies = "".join(die_lines(parameters, random, sag=sag) for _ in range(DIES))
    records = run_model(vvp, directory, "sag" if sag else "dies", dies, DIES, plusargs, sine=not sag)
    passed, sndr, dnl, inl = [], [], [], []
    for record in records:
        linearity, value = judge_die(record)
        passed.append(int(linearity.passed))
        sndr.append(value)
        dnl.append(linearity.worst_dnl)
        inl.append(linearity.worst_inl)
    return numpy.array(passed), numpy.array(sndr), numpy.array(dnl), numpy.array(inl)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--without-frequency-terms", action="store_true",
                        help="also run the dies with no tracking delay and no memory")
    arguments = parser.parse_args()
    corner = Corner()
    parameters = Parameters(corner, SEEDS)
    parameters.report()

    directory = corner.directory / "dies"
    directory.mkdir(exist_ok=True)
    vvp = compile_model(directory)

    passed, sndr, dnl, inl = population(parameters, vvp, directory, sag=False)
    index, worst = worst_low(sndr)
    print(f"yield_pct = {yield_percent(passed):.1f}")
    print(f"sndr_db = {low_percentile(sndr, 1):.3f}")
    print(f"sndr_median_db = {float(numpy.median(sndr)):.3f}")
    print(f"sndr_worst_db = {worst:.3f}")
    print(f"sndr_worst_die = {index}")
    print(f"dnl_worst_lsb = {float(numpy.max(dnl)):.4f}")
    print(f"inl_worst_lsb = {float(numpy.max(inl)):.4f}")

    # the nominal die: no mismatch, noise as in the population
    nominal, = run_model(vvp, directory, "nominal", die_lines(parameters, None, mismatch=False), 1,
                         parameters.plusargs() + [f"+seed={DIE_SEED}"])
    print(f"sndr_nominal_db = {sndr_db(nominal[3], SINE_CYCLES):.3f}")

    # the sagging rail's dies convert the ramp alone
    sag_passed, _, _, _ = population(parameters, vvp, directory, sag=True)
    print(f"yield_sag_pct = {yield_percent(sag_passed):.1f}")

    if arguments.without_frequency_terms:
        bare_passed, bare_sndr, _, _ = population(parameters, vvp, directory, sag=False, zero_terms=True)
        print(f"yield_without_frequency_terms_pct = {yield_percent(bare_passed):.1f}")
        print(f"sndr_without_frequency_terms_db = {low_percentile(bare_sndr, 1):.3f}")


if __name__ == "__main__":
    main()
