# laiflash

laiflash is a 4-bit, 250 MS/s flash ADC hard macro for SKY130 that trims its own comparator offsets at power-up. It digitizes the echo of a short-range radar sensor chip that runs from a sagging 1.62 to 1.98 V rail at -20 to 85 C. Full scale is 800 mV differential, so 1 LSB is 50 mV.

## 1. Design

Eight comparator slices share one res_high_po reference ladder, one bias and one clock generator. Each slice holds a switched sampling-capacitor front end, one resistively loaded NMOS preamplifier and two StrongARM latches. The latch-side coupling capacitors interpolate between neighbouring preamplifiers, so eight preamplifiers give fifteen thresholds. Each latch carries a five-bit signed trim of binary-weighted nfet_01v8 MOS capacitors on its integration nodes. At reset release the logic runs fifteen binary searches in parallel while every comparator sees zero input, then encodes the thermometer code through Gray to binary.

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
 clk - clkgen - ph1sb ph1cb ph1e ph2r lclk clk_dig     ibias - bias - vbn vlatch
          +------ logic (trim search, encoder) -- trim bits, cal, cal_done, code[3:0]
```

The circuits are hand-written SPICE in analog/, one block a file. The logic is synthesisable SystemVerilog in rtl/. The measurements are a Python package in measure/, and the benches are in benches/.

## 2. Results

The following table gives the figures measured so far. Every figure comes from the schematic (transistor level, no layout yet). The converter, slice and slice_sag figures come from the `signoff run signoff/laiflash.toml` that CI makes; the unit-deck figures come from `signoff sim signoff/laiflash.toml BENCH --corner CORNER` (`make units`).

| Figure | Value | Limit | Corner | Bench |
|---|---|---|---|---|
| Missing codes at 250 MS/s | 0 | 0 | tt, ss_hot, ss_cold, ff_cold | converter |
| Calibration cycles from reset release | 33 | 64 | every corner | converter |
| Power while converting | 4.21 mW (3.56 to 4.81 over corners) | 13 mW at tt | tt | converter |
| Largest transition error against ideal 50 mV steps | 0.062 LSB | | tt | converter |
| DNL, INL (ideal reference) | 0.040, 0.062 LSB | | tt | converter |
| Missing codes at 400 MS/s (stretch) | 0 | 0 | tt | converter400 |
| Residual offset after trim, worst of 20 seeds (1.996 to 4.398 mV) | 4.40 mV | 6 mV | ss_hot | slice |
| Offset before trim, worst of 20 seeds (reported) | 28.5 mV | | ss_hot | slice |
| Residual offset at 1.62 V after a trim at 1.98 V, worst of 10 seeds (own row, unmet: 5 of 10 above) | 11.5 mV | 6 mV | ss_hot | slice_sag |
| Tracking delay, spread over 0.6 to 1.0 V a side | 20 ps, 0.08 ps (25 ps, 0.32 ps at ss_hot) | 40 ps, 15 ps | ss_cold | frontend |
| Reset memory after a 0.2 V step | 0.84 mV (0.91 mV at ss_hot) | | ss_cold | frontend |
| Reference settling at the end of ph2 | 1.6 mV | 2.5 mV | ss_cold | frontend |
| Non-overlap gaps (110 and 138 ps miss the plan's 150 ps at ff_cold) | 110 to 284 ps | 150 to 400 ps | ff_cold to ss_cold | clkgen |
| Reset width (ph1e) | 1.43 to 1.75 ns | | ss_hot to ff_cold | clkgen |
| Clock generator power with estimated array loads | 0.95 mW | | tt | clkgen |
| Latch decision window (lclk to ph2r falling) | 187 to 409 ps | | ff_cold to ss_cold | clkgen |
| Preamplifier gain, time constant | 2.79, 53 ps | 250 ps | tt | preamp |
| Preamplifier input noise, estimated from .noise | 0.57 mV rms | | tt | preamp |
| Tail current, vbn | 152 uA, 0.76 V | | tt | bias |
| Latch trim step and range at the latch input | 5.3 mV, 66 mV | | ss_cold | strongarm |
| Latch core decision time, to out | 250 ps, 445 ps | | ss_cold | strongarm |
| Ladder resistance, settling after the sampling kick | 3.97 kohm, under 0.01 mV | 4 kohm, 2.5 mV | tt | ladder |

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figure is an estimate from .noise at the preamplifier's bias point.

## 3. Tools

The project needs the sign-off command `signoff`, which is installed on the machine with ngspice 45 (with d_cosim and Icarus), Icarus Verilog, Yosys with read_slang and the sky130A kit under $PDK_ROOT. `signoff` is the project's sign-off, and its last line is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in signoff/pending, which `make check` prints.

## 4. Use

On a fresh machine, two commands cover the design:

```
make typ        # the whole converter at typical, with the logic, in ngspice
make check      # the test command: logic, pytest, signoff run, pending list
```

`.ci/run` installs what the checks use (make from Debian, numpy and pytest from PyPI), checks that the machine's EDA tools are there, and calls `make check`. `make check` builds the logic, runs its Icarus testbench and Yosys, runs pytest on the measurements, runs `signoff run` on each configuration in signoff/, and prints signoff/pending. Other targets are `make corners` (the converter at every corner), `make mc` (the slice bench over its 20 fixed seeds at ss_hot, or at `MC_CORNER`), and `make units` (every unit deck at `CORNER`, tt by default). `make layout` draws the comparator slice into build/layout/slice.gds, `make core` draws it and runs `signoff run signoff/slice.toml`, `make layout-abutment` checks eight stacked slices with the kit's KLayout deck, and `make layout-picture` renders doc/slice_layout.png; doc/slice_layout.md describes the drawn slice. The targets yield and datasheet are not built yet and fail.

## 5. Status

The first cut converts at every corner with no missing code, calibrates in 33 cycles and holds the residual offset within 4.4 mV at ss_hot over 20 seeds. One of the project's own rows is unmet: a trim found at 1.98 V leaves up to 11.5 mV at 1.62 V, as the design note on the rail sag in doc/notes explains. The slice is drawn and passes DRC and LVS (doc/slice_layout.md), but its critical nets carry more wiring than their budgets, and two extracted slices at zero trim miss 9, 12 and 1 of 45 decisions at ss_hot, ss_cold and ff_cold (slice_pair bench). The real-number model, the logic's own bench and flow, and three of the planted faults are not built yet. Each of these is listed in signoff/pending with its reason.
