# ============================================================================
# bench.py -- shared pieces of the macro's command benches
# ============================================================================
"""Bench values, clock timing, the logic's d_cosim lines and the ngspice run."""

import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure.sampling import input_change_margin  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]

# ---------------------------------------------------------------- bench values
LSB = 0.05
COMMON_MODE = 0.8
VREFP = 1.0
VREFN = 0.6
SOURCE_OHMS = 50.0
REFERENCE_OHMS = 20.0
CLOCK_EDGE = 50e-12
INPUT_EDGE = 100e-12
IBIAS = 20e-6
COMPARATORS = 15

# KLU halves the run time of the whole macro against ngspice's default
# solver; it is kept out of .noise, which it breaks. With KLU, a few mismatch
# seeds stopped on "timestep too small" at a floating node; 1 Tohm from every
# node to ground gives the sampled plates a DC path and costs them 0.1 uV a
# cycle.
SOLVER = ".options klu rshunt=1e12"
THERMOMETER_LOAD = 1.98e-15
CLOCK_LOAD = 2.4e-15


class Corner:
    """The corner that signoff hands to a command bench."""

    def __init__(self):
        try:
            self.directory = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise SystemExit(f"not run by signoff: {missing} is not set")


class Timing:
    """Bench clock: rises at first_rise + k x period."""

    def __init__(self, rate):
        self.period = 1.0 / rate
        self.delay = self.period / 8
        self.first_rise = self.delay + CLOCK_EDGE / 2

    def rise(self, cycle):
        return self.first_rise + cycle * self.period

    def fall(self, cycle):
        return self.rise(cycle) + self.period / 2

    def input_change(self, cycle):
        # Centred on the clock's rise, while every input switch is open: the
        # switches open 0.54 (ff_cold) to 1.06 ns (ss_cold) after clk falls
        # and close again 0.76 to 1.53 ns after it rises (clkgen deck).
        return self.rise(cycle) - INPUT_EDGE / 2

    def before_load(self, cycle):
        """A quarter period before clk_dig's rise that ends the cycle."""
        return self.fall(cycle) + 0.75 * self.period


def report_input_margin(time, switch_gates, changes, edge, threshold):
    """Print the input-change margin; a change on or near a switch edge fails the bench."""
    margin = input_change_margin(time, switch_gates, changes, edge, threshold)
    print(f"input_change_margin_ps = {margin * 1e12:.1f}")
    if margin <= 0:
        raise SystemExit(f"the input changes {-margin * 1e12:.1f} ps inside an input switch's "
                         "sampling hold or closed time")


def pwl(points):
    return " ".join(f"{time:.6e} {value:.6f}" for time, value in points)


def differential_sources(timing, first_cycle, levels, initial):
    """Input PWL pair: level n is held from the clock rise that starts cycle first + n."""
    positive = [(0.0, COMMON_MODE + initial / 2)]
    negative = [(0.0, COMMON_MODE - initial / 2)]
    previous = initial
    for index, level in enumerate(levels):
        start = timing.input_change(first_cycle + index)
        for source, sign in ((positive, 1), (negative, -1)):
            source.append((start, COMMON_MODE + sign * previous / 2))
            source.append((start + INPUT_EDGE, COMMON_MODE + sign * level / 2))
        previous = level
    return pwl(positive), pwl(negative)


def supply_lines(timing, vdd, release, reset="rst_n", supply=True, ramp=None, again=None):
    """References, bias current, clock and reset; with supply, the vdd source.

    With ramp, the supply, both references and the bias current rise together
    from 0 over ramp seconds. With again, a (fall, release) pair of times,
    reset is asserted once more and released at the second time.
    """
    def level(value):
        return f"pwl(0 0 {ramp:.6e} {value})" if ramp else f"{value}"

    source = f"vdd supply 0 {level(vdd)}" if supply else ""
    reset_points = f"0 0 {release:.6e} 0 {release + CLOCK_EDGE:.6e} {vdd}"
    if again:
        fall, second = again
        reset_points += (f" {fall:.6e} {vdd} {fall + CLOCK_EDGE:.6e} 0"
                         f" {second:.6e} 0 {second + CLOCK_EDGE:.6e} {vdd}")
    return f"""
* supplies and references
* The supply node is not called vdd: ngspice reads a node that shares a
* parameter's name as that parameter on an instance line of over 100 nodes.
{source}
vrefp vrefp_source 0 {level(VREFP)}
rrefp vrefp_source vrefp {REFERENCE_OHMS}
vrefn vrefn_source 0 {level(VREFN)}
rrefn vrefn_source vrefn {REFERENCE_OHMS}
vbias_supply bias_supply 0 {level(vdd)}
ibias bias_supply ibias {level(IBIAS)}

* clock and reset
vclock clock_source 0 pulse(0 {vdd} {timing.delay:.6e} {CLOCK_EDGE} {CLOCK_EDGE} {timing.period / 2 - CLOCK_EDGE:.6e} {timing.period:.6e})
rclock clock_source clk {SOURCE_OHMS}
vreset {reset} 0 pwl({reset_points})
"""


def input_lines(positive, negative, shape="pwl"):
    """Input sources of the given shape (pwl, sin) with their arguments."""
    return f"""
* input, through the source impedance
vinp vinp_source 0 {shape}({positive})
rinp vinp_source vinp {SOURCE_OHMS}
vinn vinn_source 0 {shape}({negative})
rinn vinn_source vinn {SOURCE_OHMS}
"""


def load_lines():
    loads = "\n".join(f"cload{k} t{k} 0 {THERMOMETER_LOAD:.3e}" for k in range(1, COMPARATORS + 1))
    return f"""
* logic input pins
* Register D pins, 1.98 fF each, and the clock tree's root buffer.
{loads}
cclock clk_dig 0 {CLOCK_LOAD:.3e}
"""


def trim_nets():
    positive = [f"tp{k}_{b}" for k in range(1, COMPARATORS + 1) for b in range(4)]
    negative = [f"tn{k}_{b}" for k in range(1, COMPARATORS + 1) for b in range(4)]
    return positive, negative


def trim_outputs(count):
    """Trim bits as the logic's wrappers list them: comparator count down to 1,
    each with its tn bits 3 to 0, then its tp bits 3 to 0."""
    outputs = []
    for k in range(count, 0, -1):
        outputs += [f"tn{k}_{b}" for b in range(3, -1, -1)]
        outputs += [f"tp{k}_{b}" for b in range(3, -1, -1)]
    return outputs


def cosim_lines(title, inputs, outputs, vvp, vdd):
    """One Icarus design in d_cosim, with bridges from and to the named nets."""
    digital_in = " ".join(f"d_{name}" for name in inputs)
    digital_out = " ".join(f"d_{name}" for name in outputs)
    return f"""
* {title} in d_cosim
aadc [{" ".join(inputs)}] [{digital_in}] logic_adc
alogic [{digital_in}] [{digital_out}] logic_cosim
adac [{digital_out}] [{" ".join(outputs)}] logic_dac
.model logic_adc adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
.model logic_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p)
.model logic_cosim d_cosim(simulation="ivlng" delay=10p sim_args=["{vvp}"])
"""


def logic_lines(vvp, vdd):
    """The macro's logic: din = {clk, rst_n, T15 .. T1}; dout from the top
    bit down is code, cal_done, cal, then the trim bits."""
    inputs = ["clk_dig", "rst_n"] + [f"t{k}" for k in range(COMPARATORS, 0, -1)]
    outputs = ["code3", "code2", "code1", "code0", "cal_done", "cal"] + trim_outputs(COMPARATORS)
    return cosim_lines("logic", inputs, outputs, vvp, vdd)


LOGIC_SOURCES = [ROOT / "rtl" / name for name in ("calibration.sv", "encoder.sv", "laiflash_logic.sv")]


def compile_design(directory, top, first, parameters=None):
    """Icarus build of top for d_cosim. The file holding top goes first so
    that its timescale covers the logic."""
    vvp = directory / f"{top}.vvp"
    overrides = [f"-P{top}.{name}={value}" for name, value in (parameters or {}).items()]
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, *overrides,
               "-o", str(vvp), str(first), *map(str, LOGIC_SOURCES)]
    subprocess.run(command, check=True, cwd=directory)
    return vvp


def build_logic(directory):
    return compile_design(directory, "laiflash_cosim", ROOT / "rtl" / "laiflash_cosim.sv")


def run_ngspice(directory, deck):
    """Run one deck in its folder; any error fails the bench."""
    (directory / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    log = directory / (deck.stem + ".log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory,
                                stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failed = result.returncode != 0 or any(
        word in line.lower() for line in text.splitlines() for word in ("error", "aborted", "timestep too small"))
    if failed:
        sys.stdout.write(text[-4000:])
        raise SystemExit(f"ngspice failed, see {log}")
    return text
