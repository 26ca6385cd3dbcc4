# opamp10

opamp10 is a PMOS-input two-stage Miller op-amp for 2.5 V, a 10 pF load and 10 MHz, sized by nial-sizer at the point of designs/opamp10.point.tcl, which its search kept as the point of least current, and tiled from its sizes by layout/tile.tcl. It is signed off. `signoff run signoff/opamp10.toml` in the work tree at commit 6999844, with the lock compared, ends SIGNOFF PASS.

The rows below come from that run, on the netlist that the sign-off extracts from the layout, at the six corners of the specification and in 30 mismatch samples at tt_low. The schematic column comes from `signoff sim` of the three benches with `--schematic` at the same commit, and the predicted column from report.md of `make size` at that commit.

| Row | Limit | After extraction | Where | On the schematic | Where | Predicted | Status |
|---|---|---|---|---|---|---|---|
| unity-gain frequency of the loop gain | at least 10 MHz | 10.364 | slow_hot_low | 10.910 | slow_hot_low | 11.04 | met |
| phase margin from the loop-gain probe | at least 60 deg | 73.067 | fast_cold_high | 73.704 | fast_cold_high | 74.15 | met |
| slower of the rising and falling edges | at least 10 V/us | 10.673 | slow_hot_low | 11.575 | slow_hot_low | 11.78 | met |
| total supply current, reference branch included | at most 800 uA | 489.34 | fs_hot_high | 489.34 | fs_hot_high | 489.4 | met |
| open-loop DC gain | at least 80 dB | 53.183 | fs_hot_high | 53.183 | fs_hot_high | 53.08 | missed (stretch) |
| gbw_mismatch | at least 10 MHz | 15.288 | tt_low sample 24 | 16.410 | tt_low sample 4 | | met |
| phase_margin_mismatch | at least 60 deg | 77.843 | tt_low sample 17 | 78.804 | tt_low sample 4 | | met |
| slew_mismatch | at least 10 V/us | 14.019 | tt_low sample 24 | 15.640 | tt_low sample 4 | | met |
| current_mismatch | at most 800 uA | 399.76 | tt_low sample 25 | 409.17 | tt_low sample 28 | | met |

Extraction takes 5.0 % off GBW, 0.6 degrees off the phase margin and 7.8 % off the slower edge at their worst corners. The sizer counts 50 fF of wiring on node 1 and none elsewhere, while the extraction finds 883 fF of wiring in all, so the plan's budget of at least 11 V/us after extraction is not met, and stands in signoff/pending with the wiring loop. The stretch DC gain row is 26.8 dB short at fs_hot_high, since the search kept the point of least current.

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
| M1, M2 | input pair, own well on the tail | pfet | 1 | 8 each |
| M3, M4 | mirror load | nfet | 1 | 6 each |
| M5 | tail source | pfet | 1 | 12 |
| M6 | second stage | nfet | 0.5 | 26 |
| M7 | output source | pfet | 1 | 60 |
| M8 | bias diode on IBIAS | pfet | 1 | 4 |
| MR | nulling resistor, gate on VDD, body on node 1 | nfet | 0.6 | 2 |
| CC | Miller capacitor | MIM | | 12 units |

Every row of fingers ends on a dummy at both sides, and the netlist holds the same dummies, on the potential of the well or substrate that holds them. Our note "Sizing method" in doc/ gives the sizer's predictions for these sizes and how they compare with ngspice.

## Layout

The block measures 178.1 by 87.2 um, 15535 um² by the sign-off's area figure, in the sign-off run above. DRC in the kit's KLayout deck and in Magic's full rules, whose LU.2 and LU.3 hold every diffusion within 15 um of a tap, finds no violation, and LVS matches 158 devices and 6 ports, with the dummies in.

![opamp10 as built, drawn by layout/render.py from build/opamp10/opamp10.gds](opamp10.png)

From the bottom up the column holds the PMOS sources (M5, M7 and M8 in two rows on VDD), the input pair in its own n-well on TAIL, the mirror load, M6, and MR in its isolated p-well over a deep n-well. The routing channel runs up their right sides, and the twelve MIM units of CC stand in two rows beside it at the top, next to MR. The README's section "Layout" describes the tiler, the rings and the wire widths.

## Guard rings and Cc halved

`make check-rings` passes on the block with 5 device groups, 2 wells and 7 rings checked, in `.ci/run` on a clean clone of commit 9886d5e. The sign-off's faults check plants the three faults of the README's section "Planted faults" and finds each one.

With half the MIM units the extracted block misses the phase margin row at two corners, in the faults check of the sign-off run above, with 57.42 degrees at fs_hot_high and 6 values from 57.42 to 63.92. The sign-off reports the worst corner and the spread only. The sizer's prediction at fs_hot_high, made on the schematic with the wiring allowance of node 1 only, stands 0.8 degrees above the fault run.

| corner | predicted by report.md (deg) |
|---|---|
| tt | 61.5 |
| tt_low | 64.4 |
| slow_hot_low | 64.7 |
| fast_cold_high | 58.7 |
| sf_cold_low | 65.3 |
| fs_hot_high | 58.2 |

## Yield at 2.25 V

`make yield RUNS=1000 JOBS=5` at commit 6999844 ran seeds 1 to 1000 on the sized netlist at tt_low, 2.25 V and 27 C, with the kit's mismatch on. All 1000 samples meet every mismatch row, and the awk count agrees at 1000/1000. The run took 12 min on 5 jobs while other work shared the machine.

| row | figure | mean | sigma | worst |
|---|---|---|---|---|
| gbw_mismatch | GBW | 16.89 MHz | 0.307 MHz | 15.80 MHz |
| phase_margin_mismatch | phase margin | 79.37 deg | 0.299 deg | 78.56 deg |
| slew_mismatch | slower edge | 16.26 V/us | 0.427 V/us | 14.97 V/us |
| current_mismatch | supply current | 389.8 uA | 9.44 uA | 419.3 uA |

These are schematic figures. The sign-off's 30 samples at tt_low run on the extracted netlist and stand in the table at the top.

## Operating points of R10 and R11

`make operating` at commit 4c55c08 ran the extracted block at the two operating points of review findings R10 and R11, with the devices found from their nets in build/extracted/opamp10.spice. Both pass, far inside the limits that lib/nialsizer/operating.tcl sets.

- At fast_cold_high the buffer sits at vcm with the tail at 1.683 V and 70.8 uA in the pair. The four pair dummies have drain, gate and source on TAIL, and none carries more than 3.0e-28 A in its channel or either junction.
- At sf_cold_low with INP and OUT held at 0.2 V, the two MR fingers run from node 1 to nz with their body on node 1. Their body current is at most 2.4e-26 A and their body lies at most 2.4e-14 V above either diffusion.

| finding | corner | devices | largest current | largest forward bias |
|---|---|---|---|---|
| R10 | fast_cold_high | 4 dummies | 3.0e-28 A | not judged |
| R11 | sf_cold_low, OUT at 0.2 V | 2 MR fingers | 2.4e-26 A | 2.4e-14 V |

The same runs on the fault copies in tests/cases/operating show what the checks catch. With one dummy on VDD in the tail well, its drain and source junctions each conduct 11.1 uA. With MR between CC and OUT, each finger's body is 0.653 V above both diffusions and draws 57 nA.
