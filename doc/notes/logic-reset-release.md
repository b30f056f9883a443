# Logic reset release missed its removal check at the slow corner

## 1. Failure
The first run of the logic through the stock OpenROAD flow (sky130hd, slow and fast libraries, 5% derate, 250 MHz) ended with negative slack at the slow corner (`make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk finish` into build/flow_try, with the same settings as flow/flow.py). The flow's final report on the extracted parasitics gave the following worst slacks, with every input, rst_n included, budgeted to arrive a fifth of the period (0.8 ns) after the clock edge.

| Check | Corner | Slack | Path |
|---|---|---|---|
| Removal | slow | -0.20 ns | rst_n to calibration_unit.sign[10] |
| Setup, register to register | slow | -0.02 ns | calibration_unit.step[1] to magnitude[25] |
| Hold, register to register | fast | +0.19 ns | calibration_unit.magnitude[14] to itself |

## 2. Cause
The logic has no reset synchronizer. rst_n clears all 138 registers asynchronously and is also released asynchronously, so its release is timed against every register's clock like data. Through one buffer driving 64 loads it arrives 1.51 ns after the edge at the slow corner, while the clock reaches the registers after 0.74 ns and the slow library's removal time of sky130_fd_sc_hd__dfrtp_1 is 0.87 ns. The 0.8 ns budget had been chosen for every port alike and stood for no real source. The thermometer budget of 0.8 ns was equally arbitrary: the latches decide when ph2 falls, half a period after clk_dig rises.

The setup miss lies between registers. The search step counter is decoded into the trial bit of all sixty magnitude registers, and at the slow library (1.60 V, 100 C) with the 5% derate that path fills the 4 ns period.

## 3. Fix
The ports are budgeted as the converter drives them. rst_n is released a quarter period before clk_dig rises, as the converter bench releases it, so its input delay is 3.0 ns. The thermometer bits arrive between half a period (2.0 ns) and 1.5 ns before the next edge (2.5 ns). The chip that holds the macro must therefore release rst_n in step with the clock. A reset synchronizer inside the logic would remove that condition but would move cal and cal_done two cycles later, which the converter and slice benches' timing would have to follow; it is not built.

## 4. Results
The following table gives the flow's figures with the fixed budgets, from `signoff sim signoff/laiflash.toml flow --corner tt --out build/flow_sim -j 1` (routed and extracted by the flow, timed by its OpenSTA on the SPEF of its own extraction).

| Figure | slow | fast |
|---|---|---|
| Worst setup or recovery slack | 0.093 ns (calibration_unit.step[1] to sign[1]) | 0.789 ns |
| Worst hold or removal slack | 0.837 ns | 0.183 ns |
| Routing, antenna and KLayout DRC violations | 0 | |

The setup slack of the step counter's path moved from -0.02 to +0.093 ns between the two runs, with the same logic and a different port budget. It is the logic's critical path, and its margin is small.
