# ============================================================================
# sine.py -- whole macro converting a near-Nyquist sine
# ============================================================================
"""Command bench of the whole laiflash macro on a full-scale sine.

The transistor netlist runs in ngspice with the logic cosimulated in Icarus
through d_cosim, at 250 MS/s. A continuous coherent sine drives the input
from the start; reset is released, the trim search runs with the input
switches open, and after cal_done 64 consecutive codes are recorded.
Figures are printed as "name = value" lines: the transistors' SNDR, that of
an ideal 4-bit quantizer applied to the source at the transistors' own
sampling instants, and the count of codes in which the two differ. Last,
the model's slice deck runs once without mismatch at the corner, and the
real-number model's nominal die converts the same sine at the same phase.
"""

import copy
import pathlib
import re
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches.bench import (  # noqa: E402
    COMMON_MODE, LSB, ROOT, SOLVER, Corner, Timing, build_logic, input_lines, load_lines,
    logic_lines, run_ngspice, supply_lines)
from benches.converter import (  # noqa: E402
    EARLY_SAMPLES, LADDER_SCALE, LATENCY_CYCLES, RAMP_START_CYCLE, RESET_CYCLES, macro_instance)
from benches.model import Parameters, compile_model, die_lines, run_model  # noqa: E402
from measure.calibration import calibration_cycles  # noqa: E402
from measure.codes import count_differing_codes  # noqa: E402
from measure.records import read_record  # noqa: E402
from measure.sampling import sampling_instants  # noqa: E402
from measure.spectrum import sndr_db  # noqa: E402
from measure.transitions import ideal_transitions, quantize  # noqa: E402

# ---------------------------------------------------------------- stimulus
RATE = 250e6
SINE_SAMPLES = 64
SINE_CYCLES = 31
FREQUENCY = RATE * SINE_CYCLES / SINE_SAMPLES
# Full scale: 0.4 V peak differential, 0.2 V a side in opposite phases.
SINE_AMPLITUDE = 0.4

# The first recorded sample, as the converter bench's first ramp level:
# calibration ends 33 cycles after reset release at every corner.
FIRST_CYCLE = RAMP_START_CYCLE

# A continuous near-Nyquist input slews at up to 0.30 V/ns through every
# sampling instant, where the converter bench's levels hold still, so its
# 40 ps step is halved.
MAXIMUM_STEP = "20p"

# ph1eb's rise turns the right plates' resets off and so freezes the
# sampled charge (bottom-plate sampling); ph1sb, which the converter bench
# saves, opens the input switches later. Slice 4 decides T7 and T8 at -50
# and 0 mV, where the sine slews fastest, and sits mid-trunk.
SAMPLING_GATE = "xdut.xslice4.ph1eb"

RECORD_NAMES = ["time", "clk", "rst_n", "cal_done", "code0", "code1", "code2", "code3",
                "gate", "source_p", "source_n"]


def sine_arguments(sign):
    """ngspice sin() of one side: offset, amplitude, frequency, no delay or damping."""
    return f"{COMMON_MODE} {sign * SINE_AMPLITUDE / 2} {FREQUENCY:.10g} 0 0 0"


def write_deck(corner, vvp, timing):
    stop = timing.rise(FIRST_CYCLE + SINE_SAMPLES + LATENCY_CYCLES + 2)
    release = timing.rise(RESET_CYCLES) + timing.period / 4
    deck = f"""sine bench at {RATE / 1e6:g} MS/s
.include {corner.header}
.include {corner.netlist}
.include {ROOT / 'analog' / 'laiflash.spice'}
{supply_lines(timing, corner.vdd, release)}
{input_lines(sine_arguments(1), sine_arguments(-1), shape="sin")}
* macro
{macro_instance()}
{SOLVER}
{load_lines()}
{logic_lines(vvp, corner.vdd)}
.control
set wr_singlescale
set wr_vecnames
save clk rst_n cal_done code0 code1 code2 code3 {SAMPLING_GATE} vinp_source vinn_source
tran 5p {stop:.6e} 0 {MAXIMUM_STEP}
wrdata record.txt clk rst_n cal_done code0 code1 code2 code3 v({SAMPLING_GATE}) vinp_source vinn_source
.endc
.end
"""
    path = corner.directory / "sine.sp"
    path.write_text(deck)
    return path


# ---------------------------------------------------------------- model
def mismatch_off_header(corner, directory):
    """The corner's header with the kit's mismatch switched off."""
    text = pathlib.Path(corner.header).read_text()
    text, count = re.subn(r"\.param\s+MC_MM_SWITCH\s*=\s*1\b", ".param MC_MM_SWITCH=0", text)
    if count == 0 and not re.search(r"\.param\s+MC_MM_SWITCH\s*=\s*0\b", text):
        raise SystemExit("the corner header has no MC_MM_SWITCH line")
    path = directory / "header_nominal.spice"
    path.write_text(text)
    return str(path)


def model_codes(corner, phase, previous):
    """The model's nominal die on the same sine: its values from the slice
    deck without mismatch, its sample n at phase + 2 pi n x cycles/samples,
    and the sample before the first at the level previous."""
    nominal = copy.copy(corner)
    nominal.directory = corner.directory / "model"
    nominal.directory.mkdir(exist_ok=True)
    nominal.header = mismatch_off_header(corner, nominal.directory)
    # Without seeds the die carries no noise, as the transistors in transient.
    parameters = Parameters(nominal, seeds=(), full=True)
    vvp = compile_model(nominal.directory)
    # model_tb drives sample n half a period before its sampling edge, at
    # sine_start + (n - 1/2) periods, where its sine_phase counts from.
    model_phase = phase + numpy.pi * SINE_CYCLES / SINE_SAMPLES
    record, = run_model(vvp, nominal.directory, "nominal", die_lines(parameters, None, mismatch=False), 1,
                        parameters.plusargs() + ["+seed=1", f"+sine_phase={model_phase:.12f}"],
                        levels=[previous], sine_samples=SINE_SAMPLES, sine_cycles=SINE_CYCLES)
    return record[3]


# ---------------------------------------------------------------- bench
def main():
    corner = Corner()
    timing = Timing(RATE)
    vvp = build_logic(corner.directory)
    deck = write_deck(corner, vvp, timing)
    run_ngspice(corner.directory, deck)

    record = read_record(corner.directory / "record.txt", RECORD_NAMES,
                         single_scale=True, vector_names=True)
    time = record["time"]
    threshold = corner.vdd / 2

    # calibration, done a few cycles before the first sample
    cycles = calibration_cycles(time, record["rst_n"], record["cal_done"], record["clk"], threshold)
    done_time = time[numpy.argmax(record["cal_done"] > threshold)]
    if done_time + EARLY_SAMPLES * timing.period > timing.rise(FIRST_CYCLE):
        raise SystemExit(f"cal_done came less than {EARLY_SAMPLES} cycles before the first sample")

    # sampling instants and the source there
    sample_cycles = FIRST_CYCLE + numpy.arange(SINE_SAMPLES)
    instants = sampling_instants(time, record["gate"], threshold,
                                 [timing.rise(cycle) for cycle in sample_cycles], timing.period)
    source = numpy.interp(instants, time, record["source_p"] - record["source_n"])

    # codes, read as the converter bench reads them
    read_times = numpy.array([timing.before_load(cycle + LATENCY_CYCLES) for cycle in sample_cycles])
    bits = [numpy.interp(read_times, time, record[f"code{b}"]) > threshold for b in range(4)]
    codes = sum(bit.astype(int) << b for b, bit in enumerate(bits))

    # ideal 4-bit quantizer at the ladder's taps
    ideal = quantize(source, ideal_transitions(LSB, 16) * LADDER_SCALE)

    print(f"sndr_db = {sndr_db(codes, SINE_CYCLES):.3f}")
    print(f"sndr_ideal_db = {sndr_db(ideal, SINE_CYCLES):.3f}")
    print(f"codes_differing = {count_differing_codes(codes, ideal)}")
    print(f"cal_cycles = {cycles}")
    print(f"samples = {codes.size}")

    # The sine's phase at sample 0, from the instants' mean offset against
    # the clock; sample -1 sets the model's memory as the transistors'.
    offset = float(numpy.mean(instants - timing.period * numpy.arange(SINE_SAMPLES)))
    phase = 2 * numpy.pi * FREQUENCY * offset
    previous = SINE_AMPLITUDE * numpy.sin(phase - 2 * numpy.pi * SINE_CYCLES / SINE_SAMPLES)
    modelled = model_codes(corner, phase, previous)
    print(f"model_sndr_db = {sndr_db(modelled, SINE_CYCLES):.3f}")
    print(f"model_codes_differing = {count_differing_codes(modelled, codes)}")

    with open(corner.directory / "sine_codes.txt", "w") as table:
        table.write("sample instant_s source_v ideal transistors model\n")
        for index in range(SINE_SAMPLES):
            table.write(f"{index} {instants[index]:.6e} {source[index]:.6f} {ideal[index]} "
                        f"{codes[index]} {modelled[index]}\n")


if __name__ == "__main__":
    main()
