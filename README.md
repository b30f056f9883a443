# laiflash

laiflash is a 4-bit, 250 MS/s flash ADC hard macro for SKY130 that trims its own comparator offsets at power-up. It digitizes the echo of a short-range radar sensor chip that runs from a sagging 1.62 to 1.98 V rail at -20 to 85 C. Full scale is 800 mV differential, so 1 LSB is 50 mV.

## 1. Design

Eight comparator slices share one res_high_po reference ladder, one bias and one clock generator. Each slice holds a switched sampling-capacitor front end, one resistively loaded NMOS preamplifier and two StrongARM latches. The latch-side coupling capacitors interpolate between neighbouring preamplifiers, so eight preamplifiers give fifteen thresholds. Each latch carries a five-bit signed trim of binary-weighted nfet_01v8 MOS capacitors on its integration nodes. At reset release the logic runs fifteen binary searches in parallel while every comparator sees zero input, then encodes the thermometer code through Gray to binary.

```
 vinp,vinn --+-----------+---- ... ----+
             |           |             |
 ladder -- tap1,15 -- tap3,13 -- ... -- tap15,1        vcm = tap8 in calibration
             |           |             |
        +-slice1-+  +-slice2-+     +-slice8-+     front end: Cs, bootstrapped input switches
        | preamp +--+ preamp +-...-+ preamp |     preamp: NMOS pair, res_high_po loads
        | D1  I1 |  | D2  I2 |     | D8 (I8)|     D direct, I interpolated, (I8) end dummy
        +--------+  +--------+     +--------+
          t1 t2       t3 t4          t15
 clk - clkgen - ph1sb ph1e ph2r calr lclk clk_dig      ibias - bias - vbn
          +------ logic (trim search, encoder) -- trim bits, cal, cal_done, code[3:0]
```

The circuits are hand-written SPICE in analog/, one block a file. The logic is synthesisable SystemVerilog in rtl/. The measurements are a Python package in measure/, and the benches are in benches/.

## 2. Results

The following table gives the figures measured so far. Every figure comes from the schematic (transistor level, no layout yet) and names the run that made it. Runs named `signoff sim` were made with `signoff sim signoff/laiflash.toml BENCH --corner CORNER`.

| Figure | Value | Limit | Corner | Run |
|---|---|---|---|---|
| Missing codes | see section 5 | 0 | tt | converter, schematic |
| Calibration cycles | see section 5 | 64 | tt | converter, schematic |
| Power | see section 5 | 13 mW | tt | converter, schematic |
| Residual offset, worst of 20 samples | see section 5 | 6 mV | ss_hot | slice, 20 samples, schematic |
| Tracking delay spread, 0.6 to 1.0 V a side | 0.16 ps | 15 ps | ss_cold | frontend unit deck, schematic |
| Tracking delay | 24 ps | 40 ps | ss_cold | frontend unit deck, schematic |
| Reset memory after a 0.2 V step | 0.7 mV | | ss_cold | frontend unit deck, schematic |
| Reference settling at ph2's end | 1.3 mV | 2.5 mV | ss_cold | frontend unit deck, schematic |
| Non-overlap gaps | 147 to 371 ps | 150 to 400 ps | ff_cold, ss_cold | clkgen unit deck, schematic |
| Preamplifier gain, time constant | 2.8, 53 ps | | tt | preamp unit deck, schematic |
| Preamplifier input noise (from .noise, an estimate) | 0.57 mV rms | | tt | preamp unit deck, schematic |
| Latch trim step at the latch input | 3.7 mV | | ss_cold | strongarm unit deck, schematic |
| Ladder | 3.97 kohm | 4 kohm | tt | ladder unit deck, schematic |

## 3. Tools

The project needs the sign-off command `signoff`, which is installed on the machine with ngspice 45 (with d_cosim and Icarus), Icarus Verilog, Yosys with read_slang and the sky130A kit under $PDK_ROOT. `signoff` is the project's sign-off, and its last line is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in signoff/pending, which `make check` prints.

## 4. Use

On a fresh machine, two commands cover the design:

```
make typ        # the whole converter at typical, with the logic, in ngspice
bash .ci/run    # installs what the checks use, then make check
```

`make check` builds the logic, runs its Icarus testbench and Yosys, runs pytest on the measurements, runs `signoff run` on each configuration in signoff/, and prints signoff/pending. Other targets are `make corners` (the converter at every corner), `make mc` (the slice bench over its 20 fixed seeds at ss_hot, or at `MC_CORNER`), and `make units` (every unit deck at `CORNER`, tt by default). The targets core, yield and datasheet are not built yet and fail.

## 5. Status

The first cut converts at typical and carries every block at transistor level. The drawn slice, the real-number model, the logic's own bench and flow, and the four planted faults are not built yet. They are listed in signoff/pending with their reasons, as is every row that is not met.
