# opamp10

opamp10 is a PMOS-input two-stage Miller op-amp for 2.5 V, a 10 pF load and 10 MHz, sized by nial-sizer at the point of designs/opamp10.point.tcl, which its search kept as the point of least current, with the wiring of designs/opamp10.wiring.tcl counted, and tiled from its sizes by layout/tile.tcl. It is signed off. The sign-off run of `make test` in the work tree at commit 554d97b, with the lock compared, ends SIGNOFF PASS.

The rows below after extraction come from that run, on the netlist that the sign-off extracts from the layout, at the six corners of the specification and in 30 mismatch samples at tt_low. The schematic column comes from `signoff sim` of the three benches with `--schematic` at commit 8210b9f, on the sized netlist without wiring. The predicted column is report.md of `make size` at commit 8210b9f, the prediction of the extracted block with the wiring file counted. The sizes of the two commits are the same.

| Row | Limit | After extraction | Where | On the schematic | Where | Predicted | Status |
|---|---|---|---|---|---|---|---|
| unity-gain frequency of the loop gain | at least 10 MHz | 11.012 | slow_hot_low | 11.654 | slow_hot_low | 11.32 | met |
| phase margin from the loop-gain probe | at least 60 deg | 70.300 | fs_hot_high | 71.241 | fs_hot_high | 71.68 | met |
| slower of the rising and falling edges | at least 10 V/us | 12.490 | slow_hot_low | 13.759 | slow_hot_low | 12.64 | met |
| total supply current, reference branch included | at most 800 uA | 541.94 | fs_hot_high | 541.94 | fs_hot_high | 542.0 | met |
| open-loop DC gain | at least 80 dB | 56.751 | fs_hot_high | 56.751 | fs_hot_high | 56.68 | missed (stretch) |
| gbw_mismatch | at least 10 MHz | 15.933 | tt_low sample 30 | 16.871 | tt_low sample 2 | | met |
| phase_margin_mismatch | at least 60 deg | 74.785 | tt_low sample 6 | 76.001 | tt_low sample 9 | | met |
| slew_mismatch | at least 10 V/us | 16.723 | tt_low sample 21 | 18.600 | tt_low sample 2 | | met |
| current_mismatch | at most 800 uA | 479.82 | tt_low sample 23 | 451.64 | tt_low sample 21 | | met |

Extraction takes 5.5 % off GBW, 0.9 degrees off the phase margin and 9.2 % off the slower edge at their worst corners, against the schematic. The sizer counts that wiring, so its prediction stands 2.8 % above the extracted GBW and 1.2 % above the extracted edge there. The plan's budgets after extraction hold, at least 11 MHz of GBW and at least 11 V/us of slew at every corner at vcm, and at most 12000 um² of area. The stretch DC gain row is 23.2 dB short at fs_hot_high, since the search kept the point of least current.

## Prediction against extraction

`bin/nial-sizer extracted` in the same `make test` sets the prediction beside the sign-off's figures after extraction at every corner, with the check's tolerances, and build/opamp10/extracted.md holds the errors. The middle figure of each cell is `make check` of the same run, the sized netlist with the wiring file's capacitors added. GBW is in MHz, the phase margin in degrees, the edges in V/us and the current in uA.

| corner | GBW | phase margin | rising edge | falling edge | current |
|---|---|---|---|---|---|
| tt | 16.99 / 16.53 / 16.49 | 74.72 / 73.14 / 73.28 | 17.67 / 17.79 / 17.81 | 25.38 / 25.45 / 25.25 | 438.1 / 438 / 438 |
| tt_low | 16.76 / 16.32 / 16.27 | 76.97 / 75.23 / 75.33 | 17.2 / 17.35 / 17.37 | 24.61 / 24.96 / 24.76 | 431.5 / 431.5 / 431.5 |
| slow_hot_low | 11.32 / 11.04 / 11.01 | 76.54 / 74.79 / 74.91 | 12.64 / 12.48 / 12.49 | 17.67 / 17.18 / 17.06 | 348.8 / 348.8 / 348.8 |
| fast_cold_high | 24.88 / 24.15 / 24.08 | 72.6 / 71.18 / 71.35 | 23.67 / 24.15 / 24.19 | 35.24 / 36.41 / 36.09 | 530.7 / 530.7 / 530.7 |
| sf_cold_low | 14.84 / 14.51 / 14.47 | 77.22 / 75.64 / 75.76 | 12.64 / 13.01 / 13.03 | 17.68 / 18.58 / 18.42 | 340.4 / 340.4 / 340.4 |
| fs_hot_high | 18.26 / 17.7 / 17.66 | 71.68 / 70.14 / 70.3 | 22.7 / 21.8 / 21.83 | 33.33 / 30.37 / 30.2 | 542 / 541.9 / 541.9 |

Each cell reads predicted, then the check, then after extraction. The check and the extraction agree within 0.9 % for GBW and both edges and within 0.3 degrees for the phase margin, so the wiring file holds the layout's wiring. Six comparisons miss, and each stands in signoff/pending with its figures.

- The falling edge at fs_hot_high is predicted 10.4 % fast against the extraction, past the check's 10 % tolerance. Against the check on the schematic with the wiring it is 9.8 % fast, so the method's model of that edge, where the pair is not fully steered, holds most of the gap.
- GBW is predicted 3.0 to 3.4 % high at tt, tt_low, fast_cold_high and fs_hot_high, against the plan's budget of 3 %. The check reads 2.3 to 3.2 % with gm of M1 within 0.3 %, so the gap lies in the loop model.

## Ports

| port | direction | meaning |
|---|---|---|
| VDD | supply | 2.25 to 2.75 V |
| VSS | supply | ground |
| INP, INN | input | non-inverting and inverting inputs |
| OUT | output | drives 10 pF |
| IBIAS | input | reference current sink, 20 uA nominal |

## Devices

Every transistor is sky130_fd_pr__nfet_g5v0d10v5 or sky130_fd_pr__pfet_g5v0d10v5 in 5 um fingers, each finger its own instance. Cc is an array of 10 by 10 um cap_mim_m3_1 units with the top plate on nz.

| device | role | type | L (um) | fingers |
|---|---|---|---|---|
| M1, M2 | input pair, own well on the tail | pfet | 1.5 | 8 each |
| M3, M4 | mirror load | nfet | 1 | 6 each |
| M5 | tail source | pfet | 1 | 10 |
| M6 | second stage | nfet | 0.5 | 30 |
| M7 | output source | pfet | 1 | 70 |
| M8 | bias diode on IBIAS | pfet | 1 | 4 |
| MR | nulling resistor, gate on VDD, body on node 1 | nfet | 0.8 | 3 |
| CC | Miller capacitor | MIM | | 8 units |

Every row of fingers ends on a dummy at both sides, and the netlist holds the same dummies, on the potential of the well or substrate that holds them. Our note "Sizing method" in doc/ gives the sizer's predictions for these sizes and how they compare with ngspice.

## Layout

The tiler's box measures 119.5 by 66.8 um with its sides 1.79 to 1, and the sign-off's area figure is 8022 um², in the sign-off run above. DRC in the kit's KLayout deck and in Magic's full rules, whose LU.2 and LU.3 hold every diffusion within 15 um of a tap, finds no violation, and LVS matches 169 devices and 6 ports, with the dummies in.

![opamp10 as built, drawn by layout/render.py from build/opamp10/opamp10.gds of commit 554d97b](opamp10.png)

The groups stand on both sides of one routing channel. On the left, the input side holds the pair in its own n-well on TAIL at the top, the mirror load below it, and MR in its isolated p-well over a deep n-well at the bottom, level with the Cc array. On the right, the output side holds the sources (M5, M7 and M8 in three rows on VDD) at the top, the eight MIM units of CC in two rows, and M6 at the bottom, so OUT's trunk runs straight from M6 past the array to M7. The README's section "Layout" describes the tiler, the fold of the widest group, the rings and the wire widths.

## Guard rings and Cc halved

`make check-rings` passes on the block with 5 device groups, 2 wells and 7 rings checked, in `make test` at commit 554d97b. The sign-off's faults check of the same run plants the three faults of the README's section "Planted faults" and finds each one.

With half the MIM units the extracted block misses the phase margin row at five corners, in the faults check of the sign-off run above, with 53.62 degrees at fs_hot_high and 6 values from 53.62 to 61.79. The sign-off reports the worst corner and the spread only. The sizer's prediction at fs_hot_high, made with the wiring file and half the MIM units, stands 1.6 degrees above the fault run.

| corner | predicted by report.md (deg) |
|---|---|
| tt | 59.6 |
| tt_low | 61.5 |
| slow_hot_low | 61.2 |
| fast_cold_high | 57.3 |
| sf_cold_low | 63.7 |
| fs_hot_high | 55.2 |

## Yield at 2.25 V

`make yield RUNS=1000 JOBS=6`, started at commit 8210b9f, ran seeds 1 to 1000 on the sized netlist at tt_low, 2.25 V and 27 C, with the kit's mismatch on. All 1000 samples meet every mismatch row, and the awk count agrees at 1000/1000. The run took 13 min on 6 jobs while a CI run of ours shared the machine.

| row | figure | mean | sigma | worst |
|---|---|---|---|---|
| gbw_mismatch | GBW | 17.31 MHz | 0.321 MHz | 16.26 MHz |
| phase_margin_mismatch | phase margin | 76.32 deg | 0.249 deg | 75.48 deg |
| slew_mismatch | slower edge | 19.27 V/us | 0.53 V/us | 17.51 V/us |
| current_mismatch | supply current | 431.5 uA | 10.7 uA | 466.7 uA |

These are schematic figures, without the wiring file. The sign-off's 30 samples at tt_low run on the extracted netlist and stand in the table at the top.

## Operating points of R10 and R11

`make operating` in `make test` at commit 554d97b ran the extracted block at the two operating points of review findings R10 and R11, with the devices found from their nets in build/extracted/opamp10.spice. Both pass, far inside the limits that lib/nialsizer/operating.tcl sets.

- At fast_cold_high the buffer sits at vcm with the tail at 1.724 V and 58.8 uA in the pair. The four pair dummies have drain, gate and source on TAIL, and none carries more than 4.4e-28 A in its channel or either junction.
- At sf_cold_low with INP and OUT held at 0.2 V, the three MR fingers run from node 1 to nz with their body on node 1. Their body current is at most 8.2e-27 A and their body lies at most 8.1e-15 V above either diffusion.

| finding | corner | devices | largest current | largest forward bias |
|---|---|---|---|---|
| R10 | fast_cold_high | 4 dummies | 4.4e-28 A | not judged |
| R11 | sf_cold_low, OUT at 0.2 V | 3 MR fingers | 8.2e-27 A | 8.1e-15 V |

The same runs on the fault copies in tests/cases/operating, made by the unit tests of that run, show what the checks catch. With one dummy on VDD in the tail well, its drain and source junctions each conduct 11.1 uA. With MR between CC and OUT, each finger's body is 0.653 V above both diffusions and draws 57 nA.
