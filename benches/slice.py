# ============================================================================
# slice.py -- end pair of slices: offsets before and after trim
# ============================================================================
"""Command bench of slices 1 and 2 with the ladder, bias, clocks and logic.

The thresholds of comparators T1 (direct 1), T2 (interpolated 1) and T3
(direct 2) are bisected by the bench's search logic, which drives the input
through a DAC and reads the latches' own outputs: first with the macro's
logic held in reset, so every trim is zero, then after its trim search.
One run is one mismatch sample. With --calibrate-at, the supply is held
there through the trim search and falls to the corner's own before the
second search, with the trim held.
"""

import argparse
import pathlib
import re
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches.bench import (  # noqa: E402
    COMMON_MODE, COMPARATORS, ROOT, SOLVER, SOURCE_OHMS, Corner, Timing,
    compile_design, cosim_lines, load_lines, report_input_margin, run_ngspice, supply_lines,
    trim_outputs)
from measure.comparator import worst_offset  # noqa: E402
from measure.records import read_record  # noqa: E402

# ---------------------------------------------------------------- search
MEASURED = (1, 2, 3)
DAC_STEP = 0.125e-3
DAC_BITS = 13
SETTLE_CYCLES = 12

# The search's length is fixed by its schedule, whatever the decisions:
# 2 cycles a step, 7 steps before and 6 after trim for each of three
# comparators, the logic's 34 cycles to cal_done and 12 cycles of start-up
# and latency; a sagging run adds its settling wait.
SEARCH_CYCLES = 2 * 3 * (7 + 6) + 34 + 12
MINIMUM_TRIM_FOR_STEP = 3

# Time steps of at most 40 ps take a fifth fewer time points than 20 ps;
# on seeds 1 and 2 at ss_hot (extracted) the offsets before and after trim
# moved by 0.03 mV at most, a quarter of the DAC step.
MAXIMUM_STEP = "40p"

# Slices 3 to 8, which this bench leaves out, load the phases as
# extracted slices do.
ABSENT_SLICES = 6

# The input switches' gates of both slices; the DAC's level moves with the
# search logic's clock, so its changes are read from the record.
SWITCH_GATES = ["xslice1.ph1sb", "xslice2.ph1sb"]
PHASE_LOAD = ROOT / "benches" / "phase_load.spice"


def trim_bits(k):
    return [f"tp{k}_{b}" for b in range(4)], [f"tn{k}_{b}" for b in range(4)]


def slice_pair_lines():
    """Slices 1 and 2 as the top level wires them, with the shared blocks."""
    def trims(k):
        positive, negative = trim_bits(k)
        return " ".join(positive + negative)

    return f"""
* shared blocks
xladder vrefp vrefn tap1 tap3 tap5 tap7 tap9 tap11 tap13 tap15 vcm 0 ladder
xbias ibias vbn vlatch supply 0 bias
xclock clk cal ph1s ph1c ph1e ph2 ph2b lclkb clk_dig supply 0 clkgen

* slices 1 and 2; slice 2's interpolated latch hangs on a dummy neighbour
xslice1 vinp vinn tap1 tap15 outp1 outn1 outp2 outn2
+ ph1s ph1c ph1e ph2 ph2b lclkb vbn vlatch {trims(1)} {trims(2)} t1 t2 supply 0 slice
xslice2 vinp vinn tap3 tap13 outp2 outn2 0 0
+ ph1s ph1c ph1e ph2 ph2b lclkb vbn vlatch {trims(3)} {trims(4)} t3 t4 supply 0 slice

* end dummy on preamplifier 1
xdummyp dummy_p outp1 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xdummyn dummy_n outn1 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xmdummyp dummy_p ph1eb vlatch supply sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdummyn dummy_n ph1eb vlatch supply sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdummy_bn ph1eb ph1e 0 0 sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmdummy_bp ph1eb ph1e supply supply sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
cph1eb ph1eb 0 3f
cdummyp dummy_p 0 5f
cdummyn dummy_n 0 5f

* absent slices
.include {PHASE_LOAD}
xabsent ph1s ph1c ph1e ph2 ph2b lclkb 0 phase_load slices={ABSENT_SLICES}

* thermometer inputs of the absent comparators
{chr(10).join(f"vtie{k} t{k} 0 0" for k in range(5, COMPARATORS + 1))}
"""


def search_lines(vvp, vdd):
    """The bench's search logic and the macro's logic, one d_cosim design."""
    outputs = (["sag", "done", "cal_done", "cal"]
               + [f"level{b}" for b in range(DAC_BITS - 1, -1, -1)] + trim_outputs(4))
    inputs = ["clk_dig", "bench_rst_n", "t4", "t3", "t2", "t1"]
    weights = " + ".join(f"v(level{b})*{2 ** b}" for b in range(DAC_BITS))
    return cosim_lines("search and logic", inputs, outputs, vvp, vdd) + f"""
* input DAC, 0.125 mV a step, through the source impedance
bdifference difference 0 v=({weights})/{vdd}*{DAC_STEP} - {2 ** (DAC_BITS - 1) * DAC_STEP}
bvinp vinp_source 0 v={COMMON_MODE} + v(difference)/2
bvinn vinn_source 0 v={COMMON_MODE} - v(difference)/2
rinp vinp_source vinp {SOURCE_OHMS}
rinn vinn_source vinn {SOURCE_OHMS}
"""


def supply_sag_lines(vdd, calibrate_at):
    """The bench supply: at calibrate_at until the search raises sag."""
    return f"""
* supply held at {calibrate_at} V through calibration, then sagging to {vdd} V
.model sag_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20n t_fall=20n)
asag [d_sag] [sag_level] sag_dac
bsupply supply 0 v={calibrate_at} - ({calibrate_at} - {vdd})*v(sag_level)
"""


def level_changes(time, difference, after):
    """Start times of the DAC's level changes after a time, and the longest change."""
    # Held levels are exact in the record; the DAC's bits ramp in 50 ps.
    moving = numpy.abs(numpy.diff(difference)) > 1e-7
    starts = numpy.flatnonzero(moving & ~numpy.concatenate(([False], moving[:-1])))
    ends = numpy.flatnonzero(moving & ~numpy.concatenate((moving[1:], [False]))) + 1
    keep = time[starts] > after
    if not keep.any():
        raise SystemExit("the record shows no level change of the search")
    return time[starts][keep], float(numpy.max(time[ends][keep] - time[starts][keep]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--calibrate-at", type=float, default=None,
                        help="supply in volts during calibration")
    arguments = parser.parse_args()
    corner = Corner()
    timing = Timing(250e6)
    sagging = arguments.calibrate_at is not None
    settle = SETTLE_CYCLES if sagging else 0
    vvp = compile_design(corner.directory, "slice_cosim", ROOT / "benches" / "slice_search.sv",
                         {"SETTLE_CYCLES": settle})
    stop = timing.rise(SEARCH_CYCLES + settle)
    release = timing.rise(2) + timing.period / 4
    saved_trims = " ".join(" ".join(sum(trim_bits(k), [])) for k in MEASURED)
    supply_text = supply_lines(timing, corner.vdd, release, reset="bench_rst_n", supply=not sagging)
    if sagging:
        supply_text += supply_sag_lines(corner.vdd, arguments.calibrate_at)
    deck = f"""slice pair bench
.include {corner.header}
.include {corner.netlist}
{supply_text}
{search_lines(vvp, corner.vdd)}
{slice_pair_lines()}
{load_lines()}
{SOLVER}
.control
set wr_singlescale
set wr_vecnames
save done cal_done tap1 tap3 tap13 tap15 difference {" ".join(SWITCH_GATES)} {saved_trims}
tran 5p {stop:.6e} 0 {MAXIMUM_STEP}
wrdata record.txt done cal_done tap1 tap3 tap13 tap15 difference {" ".join(f"v({gate})" for gate in SWITCH_GATES)} {saved_trims}
.endc
.end
"""
    path = corner.directory / "slice.sp"
    path.write_text(deck)
    log = run_ngspice(corner.directory, path)

    # thresholds that the search reports, in DAC steps from midscale
    found = {}
    # ngspice's progress lines can run into the logic's output: search the text
    for match in re.finditer(r"search (before|after) t(\d+) = (-?\d+)", log):
        found[(match.group(1), int(match.group(2)))] = int(match.group(3)) * DAC_STEP
    missing = [(when, k) for when in ("before", "after") for k in MEASURED if (when, k) not in found]
    if missing:
        raise SystemExit(f"the search reported no threshold for {missing}")

    names = ["time", "done", "cal_done", "tap1", "tap3", "tap13", "tap15", "difference",
             "ph1sb_first", "ph1sb_second"]
    for k in MEASURED:
        positive_bits, negative_bits = trim_bits(k)
        names += positive_bits + negative_bits
    record = read_record(corner.directory / "record.txt", names, single_scale=True, vector_names=True)
    half = corner.vdd / 2
    if record["done"][-1] < half:
        raise SystemExit("the search did not finish")

    # input changes against the switches' own edges
    changes, edge = level_changes(record["time"], record["difference"], release)
    report_input_margin(record["time"], [record["ph1sb_first"], record["ph1sb_second"]],
                        changes, edge, half)

    # Offsets count from the thresholds that the taps really set: the
    # reference sources' 20 ohm shrink full scale by 1%, a gain error that
    # no comparator trim can or should take.
    direct_1 = record["tap1"][-1] - record["tap15"][-1]
    direct_2 = record["tap3"][-1] - record["tap13"][-1]
    references = {1: direct_1, 2: (direct_1 + direct_2) / 2, 3: direct_2}
    before_offsets, after_offsets, codes, steps = [], [], [], []
    for k in MEASURED:
        before = found[("before", k)] - references[k]
        after = found[("after", k)] - references[k]
        before_offsets.append(before)
        after_offsets.append(after)
        positive_bits, negative_bits = trim_bits(k)
        code = sum(int(record[name][-1] > half) << b for b, name in enumerate(positive_bits))
        code -= sum(int(record[name][-1] > half) << b for b, name in enumerate(negative_bits))
        codes.append(code)
        if abs(code) >= MINIMUM_TRIM_FOR_STEP:
            steps.append((after - before) / code)

    worst_before = worst_offset(before_offsets)
    worst_after = worst_offset(after_offsets)
    print(f"offset_before_mv = {abs(worst_before.offset) * 1e3:.3f}")
    print(f"residual_offset_mv = {abs(worst_after.offset) * 1e3:.3f}")
    print(f"residual_interpolated_mv = {abs(after_offsets[1]) * 1e3:.3f}")
    for k, code, before, after in zip(MEASURED, codes, before_offsets, after_offsets):
        print(f"t{k}_before_mv = {before * 1e3:.3f}")
        print(f"t{k}_after_mv = {after * 1e3:.3f}")
        print(f"t{k}_trim_code = {code}")
    if steps:
        step = float(numpy.mean(steps))
        print(f"trim_step_mv = {step * 1e3:.3f}")
        print(f"trim_range_mv = {15 * step * 1e3:.2f}")


if __name__ == "__main__":
    main()
