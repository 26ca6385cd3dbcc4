# opamp10

opamp10 is a PMOS-input two-stage Miller op-amp for 2.5 V, a 10 pF load and 10 MHz. nial-sizer sizes it at the point of designs/opamp10.point.tcl, which the search at commit 3009b28 kept as the point of least current, with the wiring of designs/opamp10.wiring.tcl counted, and layout/tile.tcl tiles it from its sizes. It is signed off. The sign-off run of `make test` in the work tree at commit f618fe4, with the lock compared, ends SIGNOFF PASS, and every figure below that names no other run comes from it.

## Ports

| port | direction | meaning |
|---|---|---|
| VDD | supply | 2.25 to 2.75 V |
| VSS | supply | ground |
| INP, INN | input | non-inverting and inverting inputs |
| OUT | output | drives 10 pF |
| IBIAS | input | reference current sink, 20 uA nominal |

The rows hold with INP driven from a low-impedance source, as the ideal voltage source of our testbenches is. A resistance in series with INP lies inside the buffer's loop and can take the phase margin under its row, so a high-impedance node needs a buffer of its own before INP.

xschem/opamp10.sym and xschem/opamp10.sch place the block in an xschem testbench. The README's section "xschem views" says how, and the unit tests hold xschem's netlist of the schematic to the sized netlist by netgen LVS.

## Rows of the specification

The rows after extraction run on the netlist that the sign-off extracts from the layout, at the six corners of the specification and in 30 mismatch samples at tt_low. The schematic column is `signoff sim` of the three benches with `--schematic` at commit d577e4b, on the sized netlist without wiring, with 30 samples at tt_low for the mismatch rows. The predicted column is report.md of the same `make test`, the prediction of the extracted block with the wiring file counted.

| row | limit | after extraction | where | on the schematic | where | predicted | status |
|---|---|---|---|---|---|---|---|
| GBW of the loop gain | at least 10 MHz | 11.01 | slow_hot_low | 11.65 | slow_hot_low | 11.32 | met |
| phase margin | at least 60 deg | 70.3 | fs_hot_high | 71.2 | fs_hot_high | 71.7 | met |
| slower edge | at least 10 V/us | 12.49 | slow_hot_low | 13.76 | slow_hot_low | 12.64 | met |
| supply current | at most 800 uA | 541.9 | fs_hot_high | 541.9 | fs_hot_high | 542.0 | met |
| DC gain | at least 80 dB | 56.8 | fs_hot_high | 56.8 | fs_hot_high | 56.7 | missed (stretch) |
| gbw_mismatch | at least 10 MHz | 15.93 | tt_low sample 30 | 16.87 | tt_low sample 2 | | met |
| phase_margin_mismatch | at least 60 deg | 74.8 | tt_low sample 6 | 76.0 | tt_low sample 9 | | met |
| slew_mismatch | at least 10 V/us | 16.72 | tt_low sample 21 | 18.60 | tt_low sample 2 | | met |
| current_mismatch | at most 800 uA | 479.8 | tt_low sample 23 | 451.6 | tt_low sample 21 | | met |

Each cell below reads after extraction, then on the schematic, then predicted.

| corner | GBW (MHz) | phase margin (deg) | slew (V/us) | current (uA) | DC gain (dB) |
|---|---|---|---|---|---|
| tt | 16.49 / 17.54 / 16.99 | 73.3 / 74.2 / 74.7 | 17.81 / 19.74 / 17.67 | 438.0 / 438.0 / 438.1 | 63.3 / 63.3 / 63.2 |
| tt_low | 16.27 / 17.31 / 16.76 | 75.3 / 76.3 / 77.0 | 17.37 / 19.28 / 17.20 | 431.5 / 431.5 / 431.5 | 63.3 / 63.3 / 63.3 |
| slow_hot_low | 11.01 / 11.65 / 11.32 | 74.9 / 76.0 / 76.5 | 12.49 / 13.76 / 12.64 | 348.8 / 348.8 / 348.8 | 61.6 / 61.6 / 61.5 |
| fast_cold_high | 24.08 / 25.80 / 24.88 | 71.4 / 72.2 / 72.6 | 24.19 / 26.91 / 23.67 | 530.7 / 530.7 / 530.7 | 64.3 / 64.3 / 64.2 |
| sf_cold_low | 14.47 / 15.28 / 14.84 | 75.8 / 76.7 / 77.2 | 13.03 / 14.50 / 12.64 | 340.4 / 340.4 / 340.4 | 66.8 / 66.8 / 66.8 |
| fs_hot_high | 17.66 / 18.96 / 18.26 | 70.3 / 71.2 / 71.7 | 21.83 / 24.10 / 22.70 | 541.9 / 541.9 / 542.0 | 56.8 / 56.8 / 56.7 |

Extraction takes 5.5 % off GBW, 0.9 degrees off the phase margin and 9.2 % off the slower edge at their worst corners, against the schematic. The sizer counts that wiring, so its prediction stands 2.8 % above the extracted GBW and 1.2 % above the extracted edge there. The plan's budgets after extraction hold, at least 11 MHz of GBW and at least 11 V/us of slew at every corner with the input at vcm, and at most 12000 um² of area. The stretch DC gain row is 23.2 dB short at fs_hot_high, since the search kept the point of least current.

## Prediction against extraction

`bin/nial-sizer extracted` in the same `make test` sets the prediction beside the sign-off's figures after extraction at every corner, with the check's tolerances, and build/opamp10/extracted.md holds the errors beside the figures of `make check`, the sized netlist with the wiring file's capacitors added. 42 of 48 comparisons lie inside their tolerances. The check and the extraction agree within 0.9 % for GBW and both edges and within 0.3 degrees for the phase margin, so the wiring file holds the layout's wiring. Six comparisons miss, and each stands in signoff/pending with its figures.

- The falling edge at fs_hot_high is predicted at 33.33 V/us against 30.20 V/us after extraction, 10.4 % fast and past the check's 10 % tolerance. The check reads 30.37 V/us on the schematic with the wiring, so the method's model of that edge, where the pair is not fully steered, holds most of the gap.
- GBW is predicted 3.0 to 3.4 % high at tt, tt_low, fast_cold_high and fs_hot_high, against the plan's budget of 3 %. The check reads 2.3 to 3.2 % with gm of M1 within 0.3 %, so the gap lies in the loop model.

## Crossings

`make crossings` at commit 5110159 ran the loop and slew benches at the eight crossings of signoff/opamp10.crossings.toml, through `signoff sim` on the block extracted from the layout of the sign-off run. Each crossing takes the corner of its process from the specification and changes only what its name says. Each cell reads after extraction, then predicted. MR's overdrive is the sizer's, the least of vcm and both ends of the input range, against the method's floor of 0.15 V.

| crossing | process | T (C) | VDD (V) | passives | ibias_scale | GBW (MHz) | phase margin (deg) | slew (V/us) | DC gain (dB) | MR overdrive (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold_low | ss | -40 | 2.25 | high | 0.8 | 14.67 / 15.03 | 79.65 / 81.47 | 13.16 / 12.87 | 66.99 / 66.96 | 0.289 |
| fast_hot_low | ff | 125 | 2.25 | low | 1.2 | 17.40 / 18.05 | 71.44 / 72.95 | 21.26 / 21.66 | 58.36 / 58.35 | 0.774 |
| fs_cold_low | fs | -40 | 2.25 | low | 1.2 | 24.76 / 25.90 | 85.53 / 88.69 | 23.80 / 22.81 | 63.80 / 63.78 | 0.152 |
| sf_hot_high | sf | 125 | 2.75 | high | 0.8 | 11.27 / 11.61 | 71.63 / 73.05 | 12.93 / 13.03 | 61.44 / 61.42 | 1.425 |
| slow_hot_low_passives_low | ss | 125 | 2.25 | low | 0.8 | 13.60 / 14.08 | 69.95 / 71.42 | 14.50 / 14.59 | 61.57 / 61.53 | 0.634 |
| fast_cold_high_passives_high | ff | -40 | 2.75 | high | 1.2 | 19.36 / 19.87 | 75.57 / 76.91 | 20.68 / 20.31 | 64.26 / 64.23 | 0.941 |
| fast_cold_high_bias_low | ff | -40 | 2.75 | low | 0.8 | 19.21 / 19.87 | 69.66 / 70.92 | 16.28 / 15.91 | 65.60 / 65.57 | 0.967 |
| slow_hot_low_bias_high | ss | 125 | 2.25 | high | 1.2 | 13.73 / 14.10 | 78.16 / 79.89 | 17.91 / 18.53 | 59.50 / 59.47 | 0.590 |

Every crossing meets every binding row after extraction. The least GBW and slew lie at sf_hot_high, 11.27 MHz and 12.93 V/us, and the least phase margin at fast_cold_high_bias_low, 69.66 degrees. None is lower than the specification's own worst corner except the phase margin, 0.6 degrees under fs_hot_high's 70.3.

MR's overdrive comes closest to its floor at fs_cold_low, fs at -40 C and 2.25 V with ibias_scale 1.2. The sizer predicts 0.152 V with the input at 0.2 V and 0.169 V at vcm. The same operating points in ngspice on the sized netlist, run at commit 5110159, read 0.153 and 0.169 V, with node 1 at 1.111 V against a supply of 2.25 V and MR's threshold at 0.986 V at 0.2 V. The test crossings-overdrive-ngspice holds both within 10 mV of the prediction. The kept point holds the floor by 2 mV there. The search at 3009b28 refused 275 candidates by this rule, and each of the 11 that we sized again stopped at fs_cold_low.

## Input range

The same `make crossings` ran the loop bench at every corner of the specification with the input from 0.05 to 1.0 V in steps of 50 mV, through `signoff sim` with the sign-off's `at` on vcm, on the extracted block. The input range rows of the plan, with `at` in signoff/opamp10.toml, are not built yet and stand in signoff/pending.

Every binding row holds at every corner with the input from 0.25 to 0.85 V. The design's input range, which the slew bench steps across, is 0.2 to 0.65 V.

- At 0.2 V GBW falls to 9.98 MHz at slow_hot_low, 0.2 % under its row, and this stands in signoff/pending as input_range:opamp10:slow_hot_low:0.2:gbw. The method's step 2 meets GBW at vcm only so far. At the same end report.md predicts M2 0.025 V out of saturation at fs_hot_high, which signoff/pending also holds.
- At 0.65 V report.md predicts every device saturated at every corner, M5 closest with 0.102 V at sf_cold_low. The method checks saturation at the two ends only, so between 0.65 and 0.85 V the rows hold with M5 nearing or past the edge of saturation at sf_cold_low.

We therefore give the input range as 0.25 to 0.65 V, over which every binding row holds at every corner and every device is saturated at the upper end. Saturation at 0.25 V itself is not checked by the method or by a bench of ours.

| input (V) | least GBW (MHz) | least phase margin (deg) | least DC gain (dB) | every binding row |
|---|---|---|---|---|
| 0.15 | 8.82 at slow_hot_low | 73.9 at fast_cold_high | 19.3 at fs_hot_high | missed |
| 0.2 | 9.98 at slow_hot_low | 72.6 at fast_cold_high | 29.6 at fs_hot_high | missed |
| 0.25 | 10.49 at slow_hot_low | 72.0 at fast_cold_high | 40.1 at fs_hot_high | met |
| 0.3 | 10.75 at slow_hot_low | 71.5 at fs_hot_high | 47.5 at fs_hot_high | met |
| 0.45 | 11.01 at slow_hot_low | 70.3 at fs_hot_high | 56.8 at fs_hot_high | met |
| 0.65 | 11.03 at slow_hot_low | 69.9 at fs_hot_high | 61.5 at fs_hot_high | met |
| 0.85 | 10.85 at slow_hot_low | 69.6 at fs_hot_high | 64.1 at fs_hot_high | met |
| 0.9 | 9.33 at sf_cold_low | 69.6 at fs_hot_high | 64.6 at fs_hot_high | missed |

build/opamp10/crossings.md of that run gives every level. The DC gain, a stretch row, falls fast below 0.3 V, to 29.6 dB at 0.2 V at fs_hot_high, where report.md predicts M2 out of saturation.

## Loop gain and slew at the worst corner

`make plots` at commit d577e4b drew both pictures with bin/plot-bench from the vectors that the sign-off run's benches wrote at slow_hot_low, the corner of least GBW and of least slew. The script reads 11.01 MHz, 74.9 degrees, 12.49 V/us rising and 17.06 V/us falling from the vectors, and each agrees with the sign-off's own figure of the run within 0.01 %.

![loop gain of the unity-gain buffer at slow_hot_low, drawn by bin/plot-bench from the sign-off run of commit f618fe4](opamp10_loop.png)

![both edges of the slew bench at slow_hot_low, drawn by bin/plot-bench from the sign-off run of commit f618fe4](opamp10_slew.png)

## Yield at 2.25 V

`make yield RUNS=1000 JOBS=6`, started at commit 8210b9f, ran seeds 1 to 1000 on the sized netlist at tt_low, 2.25 V and 27 C, with the kit's mismatch on. All 1000 samples meet every mismatch row, and the awk count agrees at 1000/1000. The run took 13 min on 6 jobs while a CI run of ours shared the machine.

| row | figure | mean | sigma | worst |
|---|---|---|---|---|
| gbw_mismatch | GBW | 17.31 MHz | 0.321 MHz | 16.26 MHz |
| phase_margin_mismatch | phase margin | 76.32 deg | 0.249 deg | 75.48 deg |
| slew_mismatch | slower edge | 19.27 V/us | 0.53 V/us | 17.51 V/us |
| current_mismatch | supply current | 431.5 uA | 10.7 uA | 466.7 uA |

These are schematic figures, without the wiring file, and the sizes of 8210b9f are those of the sign-off run above. The sign-off's 30 samples at tt_low run on the extracted netlist and stand in the table of rows at the top.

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

The tiler's box measures 119.5 by 66.8 um with its sides 1.79 to 1, and the sign-off's area figure is 8021.6 um², in the sign-off run above. DRC in the kit's KLayout deck and in Magic's full rules, whose LU.2 and LU.3 hold every diffusion within 15 um of a tap, finds no violation, and LVS matches 169 devices and 6 ports, with the dummies in.

![opamp10 as built, drawn by layout/render.py from build/opamp10/opamp10.gds of commit 554d97b, whose sizes and tiler are those of the sign-off run above](opamp10.png)

The groups stand on both sides of one routing channel. On the left, the input side holds the pair in its own n-well on TAIL at the top, the mirror load below it, and MR in its isolated p-well over a deep n-well at the bottom, level with the Cc array. On the right, the output side holds the sources (M5, M7 and M8 in three rows on VDD) at the top, the eight MIM units of CC in two rows, and M6 at the bottom, so OUT's trunk runs straight from M6 past the array to M7. The README's section "Layout" describes the tiler, the fold of the widest group, the rings and the wire widths.

## Guard rings and Cc halved

`make check-rings` passes on the block with 5 device groups, 2 wells and 7 rings checked, in the `make test` run above. The sign-off's faults check of the same run plants the three faults of the README's section "Planted faults" and finds each one.

With half the MIM units the extracted block misses the phase margin row at five corners, in the faults check of the sign-off run above, with 53.62 degrees at fs_hot_high and 6 values from 53.62 to 61.79. The sign-off reports the worst corner and the spread only. The sizer's prediction at fs_hot_high, made with the wiring file and half the MIM units, stands 1.6 degrees above the fault run.

| corner | predicted by report.md (deg) |
|---|---|
| tt | 59.6 |
| tt_low | 61.5 |
| slow_hot_low | 61.2 |
| fast_cold_high | 57.3 |
| sf_cold_low | 63.7 |
| fs_hot_high | 55.2 |

## Operating points of R10 and R11

`make operating` in the `make test` run above ran the extracted block at the two operating points of review findings R10 and R11, with the devices found from their nets in build/extracted/opamp10.spice. Both pass, far inside the limits that lib/nialsizer/operating.tcl sets.

- At fast_cold_high the buffer sits at vcm with the tail at 1.724 V and 58.8 uA in the pair. The four pair dummies have drain, gate and source on TAIL, and none carries more than 4.4e-28 A in its channel or either junction.
- At sf_cold_low with INP and OUT held at 0.2 V, the three MR fingers run from node 1 to nz with their body on node 1. Their body current is at most 8.2e-27 A and their body lies at most 8.1e-15 V above either diffusion.

| finding | corner | devices | largest current | largest forward bias |
|---|---|---|---|---|
| R10 | fast_cold_high | 4 dummies | 4.4e-28 A | not judged |
| R11 | sf_cold_low, OUT at 0.2 V | 3 MR fingers | 8.2e-27 A | 8.1e-15 V |

The same runs on the fault copies in tests/cases/operating, made by the unit tests of that run, show what the checks catch. With one dummy on VDD in the tail well, its drain and source junctions each conduct 11.1 uA. With MR between CC and OUT, each finger's body is 0.653 V above both diffusions and draws 57 nA.
