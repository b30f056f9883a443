# ============================================================================
# model_deck.py -- single-slice deck that bisects comparator thresholds
# ============================================================================
"""The model's slice deck: one slice, its thresholds bisected in a loop.

Slice 4 sits on taps 7 and 9, so its direct comparator is T7 (-50 mV). Its
interpolated latch takes both C/2 pairs from its own preamplifier, so that
the slice loads its preamplifier as in the macro and the interpolated
latch's own offset and trim step show alone. The ladder, bias and clock
generator are the macro's; the phases carry the other seven slices' load.
The input, the supply and the trim bits are DC sources that the .control
loop alters between transients, so the mismatch sample holds across the
trials. Each trial starts from the operating point; a threshold trial
samples twice and reads the latches before the next decision.

The loop alters sources rather than parameters: alterparam needs a reset,
whose re-parse of the deck cost 0.7 s a trial against 0.8 s for the
transient itself.
"""

import pathlib

from benches.bench import (  # noqa: E402
    CLOCK_EDGE, COMMON_MODE, IBIAS, LSB, REFERENCE_OHMS, SOLVER, SOURCE_OHMS, VREFN, VREFP,
    load_lines)
from benches.slice import PHASE_LOAD

# ---------------------------------------------------------------- deck values
PERIOD = 4e-9
CLOCK_DELAY = PERIOD / 8
TAP = -1 * LSB
# The first sample is decided at the clock's second rise. lclk follows that
# rise by 0.8 ns and the SR latch output lclk by 0.8 to 1.1 ns at ss_cold
# (1.2 ns at ss_hot), so the outputs are read 2.7 ns after the rise; an
# earlier read gave the previous decision.
ONE_SAMPLE_STOP = CLOCK_DELAY + CLOCK_EDGE / 2 + PERIOD + 2.7e-9
TWO_SAMPLE_STOP = ONE_SAMPLE_STOP + PERIOD
# The first level of a two-sample trial gives way across the clock rise
# that starts the second cycle, while every input switch is open.
SECOND_LEVEL_TIME = CLOCK_DELAY + CLOCK_EDGE / 2 + PERIOD
LEVEL_EDGE = 100e-12
HOLD_AFTER_SAMPLING = 0.2e-9
# The seven absent slices' sampling capacitors load the input, as in the
# frontend deck.
INPUT_LOAD = 400e-15
ABSENT_SLICES = 7
# near ph1e's fall in the first cycle; the input moves only within 0.8 ns
# of it, which covers the sampling instant at every corner
SAMPLE_ESTIMATE = CLOCK_DELAY + CLOCK_EDGE / 2 + 2.9e-9
TRIM_BITS = 4
LATCHES = ("direct", "interpolated")


def slice_lines():
    """Slice 4 alone with the shared blocks and the absent slices' loads."""
    def trims(prefix):
        return " ".join([f"{prefix}p{b}" for b in range(TRIM_BITS)] + [f"{prefix}n{b}" for b in range(TRIM_BITS)])

    loads = (f".include {PHASE_LOAD}\n"
             f"xabsent ph1s ph1c ph1e ph2 ph2b lclkb 0 phase_load slices={ABSENT_SLICES}")
    trim_sources = "\n".join(
        f"v{prefix}{side}{b} {prefix}{side}{b} 0 dc 0"
        for prefix in ("dt", "it") for side in ("p", "n") for b in range(TRIM_BITS))
    return f"""
* shared blocks
xladder vrefp vrefn tap1 tap3 tap5 tap7 tap9 tap11 tap13 tap15 vcm 0 ladder
xbias ibias vbn vlatch supply 0 bias
xclock clk cal ph1s ph1c ph1e ph2 ph2b lclkb clk_dig supply 0 clkgen
vcal cal 0 dc 0

* slice 4; its interpolated latch takes both halves from its own preamplifier
xslice vinp vinn tap7 tap9 outp outn outp outn
+ ph1s ph1c ph1e ph2 ph2b lclkb vbn vlatch {trims("dt")} {trims("it")} t7 t8 supply 0 slice

* trim bits
{trim_sources}

* absent slices: the phase loads of seven and the trunk
{loads}
cinputp vinp 0 {INPUT_LOAD:.3e}
cinputn vinn 0 {INPUT_LOAD:.3e}

* thermometer inputs of the absent comparators
{chr(10).join(f"vtie{k} t{k} 0 0" for k in range(1, 16) if k not in (7, 8))}
"""


def source_lines(vdd):
    """Supply, references, clock and the input built from control nodes.

    level is the differential input; first replaces it until mid ph2 of the
    first cycle; rate moves both sides alike (V/ns) within 0.8 ns of centre (ns).
    """
    return f"""
* supplies and references
vdd supply 0 dc {vdd}
vbias_supply bias_supply 0 dc {vdd}
ibias bias_supply ibias {IBIAS}
vrefp vrefp_source 0 {VREFP}
rrefp vrefp_source vrefp {REFERENCE_OHMS}
vrefn vrefn_source 0 {VREFN}
rrefn vrefn_source vrefn {REFERENCE_OHMS}

* clock
vclock clock_source 0 pulse(0 {vdd} {CLOCK_DELAY:.4e} {CLOCK_EDGE} {CLOCK_EDGE} {PERIOD / 2 - CLOCK_EDGE:.4e} {PERIOD:.4e})
rclock clock_source clk {SOURCE_OHMS}

* input control nodes
vlevel level 0 dc {TAP}
vfirst first 0 dc {TAP}
vrate rate 0 dc 0
vcentre centre 0 dc 0
vswitch switch 0 pwl(0 1 {SECOND_LEVEL_TIME - LEVEL_EDGE / 2:.4e} 1 {SECOND_LEVEL_TIME + LEVEL_EDGE / 2:.4e} 0)
vclockns clockns 0 pwl(0 0 20n 20)

* input through the source impedance
binp vinp_source 0 v={COMMON_MODE} + 0.5*(v(level) + (v(first) - v(level))*v(switch)) + v(rate)*max(-0.8, min(0.8, v(clockns) - v(centre)))
binn vinn_source 0 v={COMMON_MODE} - 0.5*(v(level) + (v(first) - v(level))*v(switch)) + v(rate)*max(-0.8, min(0.8, v(clockns) - v(centre)))
rinp vinp_source vinp {SOURCE_OHMS}
rinn vinn_source vinn {SOURCE_OHMS}
"""


class Control:
    """Builds the .control loop; every result is echoed as 'result NAME = value'."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.lines = ["set num_threads=1", f"set half = {vdd / 2}"]

    def add(self, text):
        self.lines += [line for line in text.strip("\n").splitlines()]

    def set_supply(self, vdd):
        self.add(f"""
alter vdd dc = {vdd}
alter vbias_supply dc = {vdd}
alter @vclock[pulse] = [ 0 {vdd} {CLOCK_DELAY:.4e} {CLOCK_EDGE} {CLOCK_EDGE} {PERIOD / 2 - CLOCK_EDGE:.4e} {PERIOD:.4e} ]
set half = {vdd / 2}""")

    def force_trim(self, code, vdd):
        """A signed trim code on both latches, sign-magnitude as the logic drives it."""
        side, other = ("p", "n") if code >= 0 else ("n", "p")
        for prefix in ("dt", "it"):
            for b in range(TRIM_BITS):
                on = (abs(code) >> b) & 1
                self.add(f"alter v{prefix}{side}{b} dc = {vdd if on else 0}")
                self.add(f"alter v{prefix}{other}{b} dc = 0")

    def trial(self, stop, label):
        """One transient; the decisions and latch inputs of the trial's
        sample are echoed, read at the lclk rise that fires on it."""
        rise = 2 if stop <= ONE_SAMPLE_STOP + 1e-12 else 3
        self.add(f"""
destroy all
tran 5p {stop:.4e} 0 20p
let last = length(time) - 1
let direct = v(t7)[last]
let interpolated = v(t8)[last]
let direct_input = v(xslice.dp) - v(xslice.dn)
let interpolated_input = v(xslice.ip) - v(xslice.in)
let preamplifier_output = v(outp) - v(outn)
meas tran latch_direct find direct_input when v(xslice.lclk)=$half rise={rise}
meas tran latch_interpolated find interpolated_input when v(xslice.lclk)=$half rise={rise}
meas tran preamplifier find preamplifier_output when v(xslice.lclk)=$half rise={rise}
echo "trial {label} $trial_value $first_value $&direct $&interpolated $&latch_direct $&latch_interpolated $&preamplifier"
""")
        if rise == 3:
            self.input_margin()

    def input_margin(self):
        """The level change against the input switch's own edges: 0.2 ns or
        more after it opened, and over before it closes again."""
        change = SECOND_LEVEL_TIME - LEVEL_EDGE / 2
        self.add(f"""
let opened = -1
let closed = -1
meas tran opened when v(xslice.ph1sb)=$half rise=1 td={change - PERIOD:.4e}
meas tran closed when v(xslice.ph1sb)=$half fall=1 td={change:.4e}
let margin = {change - HOLD_AFTER_SAMPLING:.4e} - opened
let closing_margin = closed - {change + LEVEL_EDGE:.4e}
if closing_margin < margin
  let margin = closing_margin
end
if opened < 0 or closed < 0
  let margin = -1
end
echo "margin $&margin"
""")

    def bisect(self, name, window, trials, reference=None, stop=TWO_SAMPLE_STOP, first_offset=0.0,
               latches=LATCHES):
        """Bisect the direct and interpolated thresholds together, or those
        of latches alone: each trial sits mid the widest bracket, and each
        decision narrows every bracket that holds its level. The window is
        absolute, or relative to each latch's result of an earlier bisection
        named by reference. Trials take two samples and judge the second:
        its latch then follows a decision at first_offset from its level
        (zero: as on a slow ramp). With one sample the latch follows its
        decision on the operating point, which the trim itself tips."""
        if tuple(latches) != LATCHES and (len(latches) != 1 or latches[0] not in LATCHES):
            raise ValueError(f"latches: expected {LATCHES} or one of them, got {latches!r}")
        for latch in latches:
            base = f"${reference}_{latch}_centre + " if reference else ""
            self.add(f"""
let bound = {base}{window[0]}
set {name}_{latch}_low = $&bound
let bound = {base}{window[1]}
set {name}_{latch}_high = $&bound""")
            self.add(f'echo "window {name}_{latch} = ${name}_{latch}_low ${name}_{latch}_high"')
        self.add(f"repeat {trials}")
        if len(latches) == 1:
            self.add(f"  let trial_level = (${name}_{latches[0]}_low + ${name}_{latches[0]}_high)/2")
        else:
            self.add(f"""
  let direct_width = ${name}_direct_high - ${name}_direct_low
  let interpolated_width = ${name}_interpolated_high - ${name}_interpolated_low
  if direct_width >= interpolated_width
    let trial_level = (${name}_direct_low + ${name}_direct_high)/2
  else
    let trial_level = (${name}_interpolated_low + ${name}_interpolated_high)/2
  end""")
        self.add(f"""
  let first_level = trial_level + {first_offset}
  set trial_value = $&trial_level
  set first_value = $&first_level
  alter vlevel dc = $trial_value
  alter vfirst dc = $first_value""")
        self.trial(stop, name)
        for latch in latches:
            self.add(f"""
  if ($trial_value > ${name}_{latch}_low) & ($trial_value < ${name}_{latch}_high)
    if {latch} > $half
      set {name}_{latch}_high = $trial_value
    else
      set {name}_{latch}_low = $trial_value
    end
  end""")
        self.add("end")
        for latch in latches:
            self.add(f"let centre = (${name}_{latch}_low + ${name}_{latch}_high)/2")
            self.add(f"set {name}_{latch}_centre = $&centre")
            self.add(f'echo "result {name}_{latch} = ${name}_{latch}_low ${name}_{latch}_high"')

    def tracking(self, name, level, rate):
        """A trial whose input moves at rate (V/ns a side, both sides alike)
        through the sampling instant; echoes each side's source and left
        plate when ph1e falls."""
        self.add(f"""
alter vlevel dc = {level}
alter vfirst dc = {level}
alter vrate dc = {rate}
alter vcentre dc = {SAMPLE_ESTIMATE * 1e9:.4f}
destroy all
tran 5p {SAMPLE_ESTIMATE + 1.2e-9:.4e} 0 10p
meas tran sample_time when v(xslice.ph1eb)=$half rise=1
meas tran source_p find v(vinp_source) at=sample_time
meas tran plate_p find v(LEFT_PLATE_P) at=sample_time
meas tran source_n find v(vinn_source) at=sample_time
meas tran plate_n find v(LEFT_PLATE_N) at=sample_time
echo "tracking {name} $&source_p $&plate_p $&source_n $&plate_n"
alter vrate dc = 0""")

    def text(self):
        return "\n".join(self.lines)


def left_plates(netlist):
    """The left plates' node names: flattened in an extracted slice, through
    the front end's instance in the schematic."""
    if "xfront_lp" in pathlib.Path(netlist).read_text():
        return "xslice.xfront_lp", "xslice.xfront_ln"
    return "xslice.xfront.lp", "xslice.xfront.ln"


def deck(header, netlist, vdd, control):
    plate_p, plate_n = left_plates(netlist)
    text = control.text().replace("LEFT_PLATE_P", plate_p).replace("LEFT_PLATE_N", plate_n)
    return f"""model slice deck
.include {header}
.include {netlist}
{source_lines(vdd)}
{slice_lines()}
{load_lines()}
{SOLVER}
.control
save t7 t8 xslice.lclk xslice.ph1sb level outp outn xslice.dp xslice.dn xslice.ip xslice.in vinp vinn {plate_p} {plate_n} xslice.ph1eb vinp_source vinn_source
{text}
.endc
.end
"""


def noise_deck(header, netlist, vdd):
    """The slice held in ph1 (clock high), with every reset closed and the
    preamplifier biased as it leaves the reset; .noise of its output."""
    return f"""model slice noise deck
.include {header}
.include {netlist}
{source_lines(vdd).replace(f"vclock clock_source 0 pulse(0 {vdd}", f"vclock clock_source 0 dc {vdd} pulse({vdd} {vdd}")}
{slice_lines()}
{load_lines()}
* no KLU, which breaks .noise
.options rshunt=1e12
.control
set num_threads=1
alter vlevel ac = 1
* Integrate the output spectrum here, as the preamp deck does: noise2's
* totals read far too high in this build.
noise v(outp,outn) vlevel dec 20 1e6 1e10
setplot noise1
let output_squared = integ(onoise_spectrum^2)
let points = length(output_squared)
let output_rms = sqrt(output_squared[points-1])
echo "result output_noise = $&output_rms"
.endc
.end
"""
