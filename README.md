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

The following table gives the figures measured so far. "Extracted" figures come from the compact slice drawn by layout/slice.tcl and extracted by signoff, with the ladder, bias and clock generator as schematics; "schematic" figures come from the transistor schematics with junction areas. The converter, converter400, slice, slice_sag, model, logic and flow figures come from `signoff run signoff/laiflash.toml` on commit d676459 (build/signoff/laiflash), the slice_pair, drawn-slice and fault figures from `signoff run signoff/slice.toml` on commit bf6e37f, which has the same drawing (build/signoff/slice). The transistor sine comes from `make sine` on bf6e37f and ba86999 (doc/results/sine.md), and the start-up figures from `make startup` on b1b6171 (doc/results/startup.md). The decision and clock generator figures come from `signoff sim signoff/laiflash.toml decision` at each corner and crossing and `clkgen` at each corner on adaac98, and the frontend figures from the unit decks named in doc/notes (phase buffers, bootstrap oxide); the preamplifier, latch-trim and ladder rows are older `make units` runs at tt on the first drawing's schematic (doc/results/units.md) and were not rerun. "Model" figures come from the real-number model over 1000 dies, with its values taken by the model bench from its own single-slice decks on the extracted slice at the same corner (doc/model.md). Logic figures come from the RTL in Icarus, and flow figures from the logic routed by the stock OpenROAD flow.

| Figure | Value | Limit | Corner | Source | Bench |
|---|---|---|---|---|---|
| Missing codes at 250 MS/s | 0 | 0 | tt, ss_hot, ss_cold, ff_cold | extracted | converter |
| Calibration cycles from reset release | 33 | 64 | every corner | extracted | converter |
| Calibration after power-up (1 ns supply ramp, rst_n released 400 ns later): trims against a settled calibration, missing codes | 0 units, 0 (vlatch within 0.1% after 180 ns) | 0, 0 | ss_cold | extracted | make startup |
| Power while converting | 8.96 mW (7.17 to 10.74 over corners) | 13 mW at tt | tt | extracted | converter |
| Largest transition error against the ideal taps, INL, DNL | 0.134 (INL 0.134, DNL 0.110) LSB at tt; 0.094 LSB at ff_cold | | tt, ff_cold | extracted | converter |
| Transitions outside the ramp's 0.1 LSB windows (unmet, listed) | at ss_hot and ss_cold, INL 0.53 LSB by coarse bracketing | | ss_hot, ss_cold | extracted | converter |
| Input-change margin of the benches, smallest | 445 ps (converter at ss_cold), 91 ps (converter400 at tt) | above 0 | every corner | extracted | every stepping bench |
| Missing codes at 400 MS/s (stretch), power | 0, 12.73 mW | 0 | tt | extracted | converter400 |
| Residual offset after trim, 20 seeds | 2.10 to 5.16 mV | 6 mV | ss_hot | extracted | slice |
| Offset before trim, worst of 20 seeds (reported) | 25.56 mV | | ss_hot | extracted | slice |
| Residual offset after trim, 10 seeds (own row) | 3.43 to 5.53 mV | 6 mV | ss_cold | extracted | slice |
| Residual offset at 1.62 V after a trim at 1.98 V, 10 seeds (own row) | 2.62 to 6.81 (unmet: 2 above) mV | 6 mV | ss_hot | extracted | slice_sag |
| Trim step referred to the input, range of the seeds with a trim of 3 units or more | 1.92 to 2.53 mV, 19 of 20 seeds (1.81 to 2.55 mV at ss_cold, 10 seeds) | 2 mV at the smallest | ss_hot | extracted | slice |
| Decisions missed by two slices at zero trim, 0.25 LSB from T1 to T3 (unmet at ff_cold) | 0, 0, 0, 4 of 45 | 0 | tt, ss_hot, ss_cold, ff_cold | extracted | slice_pair |
| Slice DRC errors, LVS | 0, match | 0, match | | drawn | signoff/slice.toml |
| Slice area | 6,282 um2 (39.9 x 157.4 um) | reported | | drawn | signoff/slice.toml |
| Integration nodes, preamplifier outputs, local phases (wiring; unmet, listed) | 10.78, 7.96, 19.2 to 25.8 fF | 8, 8, 25 fF | | drawn | layout/wiring.py |
| Latch decision of 1 mV before ph2r falls (margin) | 58 ps (58 to 153 ps over corners, 29 ps at the crossing ff_hot_162) | above 0 | tt | schematic | decision |
| Phase edges at the slice's own gates, 10 to 90% (unmet, listed) | 129 ps (99 to 170 ps over corners) | 120 ps | tt | extracted | clkgen |
| Tracking delay, spread over 0.6 to 1.0 V a side | 26.1 ps, 0.16 ps (38.5 ps, 0.86 ps at ss_hot) | 40 ps, 15 ps | tt | schematic | frontend |
| Bootstrap devices, largest voltage of any terminal pair (input, calibration switches; unmet at ff_cold, listed) | 1.937, 2.018 V (2.121, 2.230 V at ff_cold) | 1.98 V | tt | schematic | make voltages |
| Reference settling at the end of ph2 (unmet, listed) | 4.63 mV | 2.5 mV | ss_hot | schematic | frontend |
| Preamplifier gain, time constant (first drawing's schematic) | 3.40, 54 ps | 250 ps | tt | schematic | preamp |
| Dies of 1000 with DNL and INL within 0.5 LSB after trim | 100% (100 at tt, ss_cold and ff_cold) | 99% | ss_hot | model | model |
| SNDR that 99% of dies reach, 122.6 MHz full-scale sine | 24.09 dB (24.15 at ss_cold, 25.07 at tt, 25.11 at ff_cold) | 23 dB | ss_hot | model | model |
| SNDR on the transistors, 121.09 MHz full-scale sine, 64 samples, nominal die and seeds 1 and 2 | 23.79, 23.30, 23.76 dB (25.23 dB at tt, nominal die) | 23 dB | ss_hot | extracted | make sine |
| SNDR of the model's nominal die on the same 64 sampling instants (0.6 dB above the transistors, listed) | 24.39 dB (25.18 dB at tt) | | ss_hot | model | make sine |
| Memory of the last sample: threshold shift per volt of step, and pull of the comparator's own last decision | -0.0145, -1.32 mV (-0.0145, -0.92 mV at ss_cold; -0.0012, -0.21 mV at tt) | | ss_hot | extracted | model |
| Comparator noise, estimated from .noise and kT/C | 0.68 mV rms | | ss_hot | extracted | model |
| Largest difference of the model's ramp transitions from the transistors' (unmet at ss_hot and ss_cold, listed) | 0.100 LSB (0.495 at ss_hot and ss_cold, 0.050 at ff_cold) | 0.2 LSB | tt | model and extracted | converter |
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
| make sine | the whole converter on a full-scale 121.09 MHz sine at ss_hot (`SINE_CORNERS`), the nominal die and `SINE_SEEDS` (2) fixed seeds, three ngspice processes at a time, with the model's nominal die on the same sine; 24 CPU-minutes a run at ss_hot; writes doc/results/sine.md |
| make startup | the whole converter from power-up at `STARTUP_CORNERS` (ss_cold): the supply, references and ibias rise in 1 ns, rst_n is released 400 ns later, then calibration, the ramp and a second calibration with the bias settled; about 75 CPU-minutes; writes doc/results/startup.md |
| make flow | the logic through the stock OpenROAD flow (flow/flow.py, flow/config.mk) into build/flow, about 3 CPU-minutes on one core |

doc/slice_layout.md describes the drawn slice and doc/design_review.rst the review findings with the runs that cover them.

## 5. Status

The slice is drawn compact by a short script that places each device at its coordinate and draws each wire as a segment (6,282 um2; DRC 0, LVS match, eight slices abut). Each slice buffers its own phases, and the input and calibration switches use the Abo and Gray bootstrap. On the extracted compact slice the converter converts at every corner with no missing code and calibrates in 33 cycles, the residual offset after trim stays within 6 mV at ss_hot and ss_cold, and the latch decides a 1 mV input in time at every corner and crossing. The SNDR row is met at every corner by the model, and at ss_hot by the transistors on three dies (23.30 to 23.79 dB on 64 samples), though the model's nominal die reads 0.6 dB above the transistors' on the same sampling instants.

Still unmet, each in signoff/pending with its figures: the residual offset after the rail sags (6.81 mV), slice_decisions at ff_cold (4 misses, the direct latch's inputs coupled to ph2 and ph2b as mirror images), the converter's transitions and the model's agreement at ss_hot and ss_cold, the model's agreement on the sine, the reference settling, the bootstrap's edge overshoot at ff_cold and its cascode's drain junction, the integration nodes' wiring (10.78 fF against 8 fF) and CI's CPU time (410 CPU-minutes for the laiflash configuration alone). The period's budget and the fast ladder of architecture section 9.2 are not built yet, and the phase edges at the slice's gates reach 170 ps against that budget's 120 ps.
