# opamp10

opamp10 is a PMOS-input two-stage Miller op-amp for 2.5 V, a 10 pF load and 10 MHz, sized by nial-sizer from designs/opamp10.tcl and tiled from its sizes by layout/tile.tcl. The rows below come from `signoff run signoff/opamp10.toml` in the CI run of commit f7b75f2 on a clean clone, on the netlist that the sign-off extracts from the layout, at the six corners of the specification and in 30 mismatch samples at tt_low. The schematic column comes from `signoff sim` of the three benches with `--schematic` in that clone.

| Row | Limit | After extraction | Where | On the schematic | Where | Status |
|---|---|---|---|---|---|---|
| unity-gain frequency of the loop gain | at least 10 MHz | 11.320 | slow_hot_low | 12.084 | slow_hot_low | met |
| phase margin from the loop-gain probe | at least 60 deg | 69.621 | fs_hot_high | 71.336 | fs_hot_high | met |
| slower of the rising and falling edges | at least 10 V/us | 9.9234 | slow_hot_low | 11.456 | slow_hot_low | missed |
| total supply current, reference branch included | at most 800 uA | 768.71 | fs_hot_high | 768.71 | fs_hot_high | met |
| open-loop DC gain | at least 80 dB | 56.965 | fs_hot_high | 56.965 | fs_hot_high | missed (stretch) |
| gbw_mismatch | at least 10 MHz | 17.173 | tt_low sample 2 | 18.207 | tt_low sample 15 | met |
| phase_margin_mismatch | at least 60 deg | 74.826 | tt_low sample 13 | 76.533 | tt_low sample 21 | met |
| slew_mismatch | at least 10 V/us | 13.216 | tt_low sample 25 | 15.281 | tt_low sample 15 | met |
| current_mismatch | at most 800 uA | 641.95 | tt_low sample 6 | 635.95 | tt_low sample 23 | met |

Extraction takes 6 % off GBW and 1.7 degrees off the phase margin at their worst corners, and 13 % off the rising edge at slow_hot_low. That edge misses the slew row, at slow_hot_low and at sf_cold_low (9.98 V/us). Our note "Sizing method" in doc/ gives the wiring that the extraction finds on each node and what the sizer asks for when it is told of it. The miss stands in signoff/pending, and so does the stretch DC gain row, 23.0 dB short at fs_hot_high where the sizer had to shorten M6 to hold the current row.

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
| M1, M2 | input pair, own well on the tail | pfet | 1.5 | 20 each |
| M3, M4 | mirror load | nfet | 1 | 2 each |
| M5 | tail source | pfet | 1.5 | 14 |
| M6 | second stage | nfet | 0.6 | 30 |
| M7 | output source | pfet | 1.5 | 162 |
| M8 | bias diode on IBIAS | pfet | 1.5 | 6 |
| MR | nulling resistor, gate on VDD, body on node 1 | nfet | 0.8 | 4 |
| CC | Miller capacitor | MIM | | 10 units |

Every row of fingers ends on a dummy at both sides, and the netlist holds the same dummies, on the potential of the well or substrate that holds them. Our note "Sizing method" in doc/ gives the sizer's predictions for these sizes and how they compare with ngspice.

## Layout

The block measures 244.1 by 94.8 um, 23148 um² by the sign-off's area figure, in the CI run of commit f7b75f2. DRC in the kit's KLayout deck and in Magic's full rules, whose LU.2 and LU.3 hold every diffusion within 15 um of a tap, finds no violation, and LVS matches 286 devices and 6 ports, with the dummies in.

![opamp10 as built, drawn by layout/render.py from build/opamp10/opamp10.gds](opamp10.png)

From the bottom up the column holds the PMOS sources (M5, M7 and M8 in three rows on VDD), the input pair in its own n-well on TAIL, the mirror load, M6, and MR in its isolated p-well over a deep n-well. The routing channel runs up their right sides, and the ten MIM units of CC stand in two rows beside it at the top, next to MR. The README's section "Layout" describes the tiler, the rings and the wire widths.

## Guard rings and Cc halved

`make check-rings` passes on the block with 5 device groups, 2 wells and 7 rings checked. The sign-off's faults check plants the three faults of the README's section "Planted faults" and finds each one.

With half the MIM units the extracted block misses the phase margin row at four corners, in the faults check of `signoff run` at commit 73ff98f. The sizer's prediction, made on the schematic with the wiring allowance of node 1 only, stands 0.8 to 2.0 degrees above the fault run.

| corner | predicted by report.md (deg) | fault run, extracted (deg) |
|---|---|---|
| tt | 58.2 | 56.7 |
| tt_low | 60.5 | 58.6 |
| slow_hot_low | 62.1 | 60.5 |
| fast_cold_high | 54.3 | 53.0 |
| sf_cold_low | 63.7 | 61.7 |
| fs_hot_high | 52.9 | 52.1 |

## Yield at 2.25 V

`make yield RUNS=1000` at commit 67c9dbd ran seeds 1 to 1000 on the sized netlist at tt_low, 2.25 V and 27 C, with the kit's mismatch on. All 1000 samples meet every mismatch row, and the awk count agrees at 1000/1000. The run took 17 min on 8 jobs while other work shared the machine.

| row | figure | mean | sigma | worst |
|---|---|---|---|---|
| gbw_mismatch | GBW | 18.91 MHz | 0.289 MHz | 18.04 MHz |
| phase_margin_mismatch | phase margin | 77.03 deg | 0.194 deg | 76.43 deg |
| slew_mismatch | slower edge | 16.30 V/us | 0.476 V/us | 14.96 V/us |
| current_mismatch | supply current | 628.0 uA | 9.57 uA | 660.2 uA |

These are schematic figures. The sign-off's 30 samples at tt_low run on the extracted netlist and stand in the table at the top. Seed 1 gave the same four figures as the sign-off's first schematic sample at tt_low, to the printed digits, although our run holds the three benches in one circuit.

## Not yet measured

- The operating points of reviews R10 and R11 on the block, at fast_cold_high and at sf_cold_low with OUT held at 0.2 V.
