# laiflash

laiflash is a 4-bit, 250 MS/s flash ADC hard macro for SKY130 that trims its own comparator offsets at power-up. It digitizes the echo of a short-range radar sensor chip that runs from a sagging 1.62 to 1.98 V rail at -20 to 85 C. Full scale is 800 mV differential, so 1 LSB is 50 mV.

## 1. Design

Eight comparator slices share one res_high_po reference ladder, one bias and one clock generator. Each slice holds a switched sampling-capacitor front end, one resistively loaded NMOS preamplifier and two StrongARM latches. The latch-side coupling capacitors interpolate between neighbouring preamplifiers, so eight preamplifiers give fifteen thresholds. Each latch carries a five-bit signed trim of binary-weighted nfet_01v8 MOS capacitors on its integration nodes. The clock generator drives a trunk of true phases through the column, and each slice buffers its own phases with one inverter a phase. The input and calibration switches are bootstrapped in the Abo and Gray arrangement, so that the boost pass device's gate follows the sampled signal. At reset release the logic runs fifteen binary searches in parallel while every comparator sees zero input, then encodes the thermometer code through Gray to binary.

```
 vinp,vinn --+-----------+---- ... ----+
             |           |             |
 ladder -- tap1,15 -- tap3,13 -- ... -- tap15,1        own taps in calibration too
             |           |             |
        +-slice1-+  +-slice2-+     +-slice8-+     front end: Cs, bootstrapped input switches
        | preamp +--+ preamp +-...-+ preamp |     preamp: NMOS pair, res_high_po loads
        | D1  I1 |  | D2  I2 |     | D8 (I8)|     D direct, I interpolated, (I8) end dummy
        +--------+  +--------+     +--------+
          t1 t2       t3 t4          t15
 clk - clkgen - ph1s ph1c ph1e ph2 ph2b lclkb clk_dig  ibias - bias - vbn vlatch
                (trunk; each slice buffers its own phases)
          +------ logic (trim search, encoder) -- trim bits, cal, cal_done, code[3:0]
```

The circuits are hand-written SPICE in analog/, one block a file. The logic is synthesisable SystemVerilog in rtl/. The measurements are a Python package in measure/, and the benches are in benches/.

## 2. Results

The following table gives the figures measured so far. "Extracted" figures come from the slice drawn by layout/slice.tcl and extracted by signoff, with the ladder, bias and clock generator as schematics; "schematic" figures come from the transistor schematics with junction areas. The converter, slice, slice_sag, model, logic and flow figures come from the clean-clone CI run of 58bfeed (`.ci/run`, which runs `signoff run` on signoff/laiflash.toml and signoff/slice.toml), the slice_pair and layout figures from the same run, and the unit-deck figures from `make units` at tt (doc/results/units.md). The slice bench and slice_pair load the phases as the extracted slices that they leave out do. "Model" figures come from the real-number model over 1000 dies, with its values taken by the model bench from its own single-slice decks on the extracted slice at the same corner (doc/model.md): the model bench of the same CI run at every corner; doc/results/yield.md holds an earlier `make yield` at ss_hot and ss_cold. Logic figures come from the RTL in Icarus, and flow figures from the logic routed by the stock OpenROAD flow.

| Figure | Value | Limit | Corner | Source | Bench |
|---|---|---|---|---|---|
| Missing codes at 250 MS/s | 0 | 0 | tt, ss_hot, ss_cold, ff_cold | extracted | converter |
| Calibration cycles from reset release | 33 | 64 | every corner | extracted | converter |
| Power while converting | 7.03 mW (5.81 to 8.28 over corners) | 13 mW at tt | tt | extracted | converter |
| Largest transition error against the ideal taps, INL, DNL | 0.155, 0.155, 0.060 LSB | | tt | extracted | converter |
| Transitions outside the ramp's 0.1 LSB windows (unmet, listed) | T1 to T6 and T9 to T14 at ss_hot; T1, T3 to T5 and T9 to T15 at ss_cold; all fifteen at ff_cold; INL 0.59 LSB by coarse bracketing | | ss_hot, ss_cold, ff_cold | extracted | converter |
| Missing codes at 400 MS/s (stretch) | 0 | 0 | tt | extracted | converter400 |
| Residual offset after trim, 20 seeds (unmet: 7 seeds above) | 2.31 to 8.74 mV | 6 mV | ss_hot | extracted | slice |
| Offset before trim, worst of 20 seeds (reported) | 23.99 mV | | ss_hot | extracted | slice |
| Residual offset after trim, 10 seeds (own row, unmet: 3 above) | 2.98 to 11.39 mV | 6 mV | ss_cold | extracted | slice |
| Residual offset at 1.62 V after a trim at 1.98 V, 10 seeds (own row, unmet: 9 above) | 4.92 to 14.19 mV | 6 mV | ss_hot | extracted | slice_sag |
| Trim step referred to the input, mean of the seeds | 1.02 mV (0.88 at ss_cold) | 2 mV | ss_hot | extracted | slice |
| Converter dies with missing codes, nominal and 8 seeds a corner (make mc, source 868d35c) | 0 of 18 | 0 | ss_hot, ss_cold | extracted | converter |
| Decisions missed by two slices at zero trim, 0.25 LSB from T1 to T3 (unmet at ss_cold) | 0, 0, 1, 0 of 45 | 0 | tt, ss_hot, ss_cold, ff_cold | extracted | slice_pair |
| Slice DRC errors, LVS | 0, match | 0, match | | drawn | signoff/slice.toml |
| Slice area | 14,321 um2 (86.3 x 165.9 um) | reported | | drawn | signoff/slice.toml |
| Latch decision of 1 mV before ph2r falls (margin; unmet at ss_hot, where the latch decides against its input, listed) | 67 ps | above 0 | tt | schematic | decision |
| Tracking delay, spread over 0.6 to 1.0 V a side | 18.3 ps, 0.15 ps | 40 ps, 15 ps | tt | schematic | frontend |
| Reference settling at the end of ph2 (unmet, listed) | 4.38 mV | 2.5 mV | tt | schematic | frontend |
| Preamplifier gain, time constant | 3.40, 54 ps | 250 ps | tt | schematic | preamp |
| Preamplifier input noise, estimated from .noise | 0.56 mV rms | | tt | schematic | preamp |
| Dies of 1000 with DNL and INL within 0.5 LSB after trim | 99.0% (99.5 at ss_cold, 99.5 at tt, 100 at ff_cold) | 99% | ss_hot | model | model |
| SNDR that 99% of dies reach, 122.6 MHz full-scale sine (unmet at ss_hot and ss_cold, listed) | 22.66 dB (22.91 at ss_cold, 24.17 at tt, 24.94 at ff_cold) | 23 dB | ss_hot | model | model |
| Yield with the trim found at 1.98 V, used at 1.62 V (reported) | 99.0% (99.3 at ss_cold) | | ss_hot | model | model |
| Comparator noise, estimated from .noise and kT/C | 0.75 mV rms | | ss_hot | extracted | model |
| Largest difference of the model's ramp transitions from the transistors' (unmet at ss_hot, ss_cold, ff_cold, listed) | 0.150 LSB (0.545 at ss_hot and ss_cold, 0.575 at ff_cold) | 0.2 LSB | tt | model and extracted | converter |
| Latch trim step and range at the latch input | 5.27 mV, 65.5 mV | | tt | schematic | strongarm |
| Ladder resistance | 3.97 kohm | 4 kohm | tt | schematic | ladder |
| Logic bench failed checks | 0 | 0 | | RTL | logic |
| Largest code error over every single thermometer bubble | 1 LSB | 1 LSB | | RTL | logic |
| Logic output bits unknown through reset | 0 | 0 | | RTL | logic |
| Logic routing, antenna and DRC violations | 0 | 0 | | routed | flow |
| Logic worst setup slack, hold slack, 5% derate | 0.093 ns (slow), 0.183 ns (fast) | 0 ns | slow, fast libraries | routed | flow |
| Logic power at 250 MHz, the flow's estimate at its default activity (reported) | 4.04 mW | | typical library | routed | flow |

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figure is an estimate from .noise at the preamplifier's bias point. The crossings of the specification's ranges (`make crossings`, doc/results/crossings.md), the device voltages (`make voltages`, doc/results/voltages.md) and the mismatch runs of the whole converter (`make mc`, doc/results/mc.md) are outside CI; each results file names the commit and the runs that made it.

## 3. Tools

The project needs the sign-off command `signoff`, which is installed on the machine with ngspice 45 (with d_cosim and Icarus), Icarus Verilog, Yosys with read_slang, Magic, Netgen, KLayout, the sky130A kit under $PDK_ROOT and OpenROAD-flow-scripts under $FLOW_HOME, whose sky130hd platform the logic's flow uses as installed. `signoff` is the project's sign-off, and its last line is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in signoff/pending, which `make check` prints.

## 4. Use

On a fresh machine, two commands cover the design:

```
make typ        # the whole converter at typical, with the logic, in ngspice
make check      # the test command: logic, pytest, layout, signoff run, pending list
```

`.ci/run` installs what the checks use (make from Debian, numpy and pytest from PyPI), checks that the machine's EDA tools are there, and calls `make check`. `make check` builds the logic, runs its Icarus testbench, its reset test and Yosys, runs pytest on the measurements, draws the slice, runs `signoff run` on each configuration in signoff/, and prints signoff/pending.

The following table lists the other targets.

| Target | What it runs |
|---|---|
| make corners | the converter at every corner |
| make mc | the converter over `MC_SEEDS` (8) fixed seeds at ss_hot and ss_cold and the slice bench over its seeds; writes doc/results/mc.md |
| make units | every unit deck at `CORNER` (tt by default); writes doc/results/units.md |
| make crossings | every unit deck at the crossings in crossings/crossings.toml; writes doc/results/crossings.md |
| make voltages | device voltages of the frontend deck at every corner and of one converter run at ff_cold, and the reset junctions with over-range inputs; writes doc/results/voltages.md |
| make layout | draws the comparator slice into build/layout/slice.gds from layout/slice.tcl, each device at its coordinate and each wire a segment |
| make core | draws the slice and runs `signoff run signoff/slice.toml` (DRC, LVS, extraction, slice_pair) |
| make layout-abutment | checks eight stacked slices with the kit's KLayout deck |
| make layout-picture | renders doc/slice_layout.png |
| make datasheet | prints every row of the last sign-off runs (build/signoff/laiflash and build/signoff/slice, or `DATASHEET_LAIFLASH` and `DATASHEET_SLICE`) with its limit, corners, run and source, and writes doc/datasheet.md |
| make logic-bench | the logic bench and the reset test in Icarus, as the logic row runs them, into build/logic/bench |
| make yield | the model bench (slice decks and 1000 dies) at ss_hot and ss_cold; writes doc/results/yield.md |
| make flow | the logic through the stock OpenROAD flow (flow/flow.py, flow/config.mk) into build/flow, about 3 CPU-minutes on one core |

doc/slice_layout.md describes the drawn slice and doc/design_review.rst the review findings with the runs that cover them.

## 5. Status

The converter converts on the extracted slice at every corner with no missing code and calibrates in 33 cycles. The slice is drawn and passes DRC and LVS; its layout faults are planted, and the missing contact is caught. Calibration places each slice's coupling capacitors on its own taps through bootstrapped switches, as the specification describes, and the latches reset to a rail-independent level.

The benches that leave slices out load the phases as extracted slices do, 440 to 609 fF a phase in all, from one subcircuit (benches/phase_load.spice). With these loads the clock generator's edges slow, and on the extracted slice the rows residual_offset (8.74 mV, 7 of 20 seeds above 6 mV), residual_offset_cold (11.39 mV), residual_offset_sag (14.19 mV) and slice_decisions (1 miss at ss_cold) are unmet. A clock generator resized for the loads (variant 9g) meets the switch ordering, the 1 mV decision, the reference settling at tt and ss_hot and slice_pair at every corner in the unit decks, but it has not been run on the slice bench or the converter, so it is not in the clock generator yet (doc/notes, converter transitions at the slow corners, section 9). The converter's transitions at ss_hot, ss_cold and ff_cold stand outside the ramp's fine windows, which also sets model_agreement (0.150 LSB at tt, 0.545 to 0.575 LSB at the other corners). make mc found no missing code in 18 converter runs, nominal and 8 seeds at ss_hot and ss_cold. The bootstrap's pass device still sees 2.67 V at ff_cold in the frontend deck. The real-number model meets the yield row at every corner (99.0% at ss_hot), but its SNDR is 22.66 dB at ss_hot and 22.91 dB at ss_cold, as a sample 0.2 V above the last raises a threshold by about 12 mV there (doc/notes, model SNDR). Both planted faults of the macro are caught (trim polarity by the yield row, the encoder's bubble term by encoder_bubble). The logic bench, its reset test and the stock flow meet their rows; the logic bench still runs against a behavioural comparator array. CI took 272.8 CPU-minutes, over its 240. Each of these is listed in signoff/pending with its reason.
