# Sizing method

`bin/nial-sizer size designs/opamp10.tcl` sizes opamp10 from the device tables, the specification, the design file, the wiring file and the point that the search kept, and writes these files into build/opamp10/. The folder and the netlist take their names from the design's block.

| file | holds |
|---|---|
| sizes.tcl | a Tcl dict of every device with its type, length, finger count and nets, the layout groups with their dummies, and the Cc units, for the layout and the netlist writer |
| report.md | every predicted figure at every corner, the rows met and missed, the headroom of every device, Rz and its overdrive, the gain step, the trade of L6 and the search that chose the point |
| opamp10.spice | the block as a subcircuit of kit devices, one instance per finger and per MIM unit |
| predictions.tcl | every corner's predicted figures and device values, which the check reads |
| design.spice, benches/ | the parameters and the benches of the block, which the check and the sign-off run |
| front.dat | the search's front and both kept points, which plot/front.gp draws into front.png, written only where the point came from a search |

netlist/opamp10.spice is the committed copy of the netlist. `make netlist` refreshes it, and the sign-off's rebuilt check fails CI when it differs from the one just built.

We follow the plan's sizing method, which follows the reference write-up on gm/ID design of a 10 MHz two-stage op-amp, sections 2.1 to 3. The sections below say how each step is built and where we went beyond the plan's words.

The method's code is in lib/nialsizer/method/, one file for each part, so that each part can be read beside its steps here and in the plan. Every part works in the namespace ::nialsizer::method. devices.tcl holds the variables that several parts share and is sourced first, and a variable that one part alone uses is set at the top of that part's file.

| part | steps | file |
|---|---|---|
| devices of the block, whole fingers and table lookups | the rounding of 7 and the lookups of every step | devices.tcl |
| DC points at vcm and at the ends of the input range | 11 and 13 | operating_point.tcl |
| capacitances and the small-signal loop | 2, 4 and 11 | loop.tcl |
| slew integration of both edges | 3, 5 and 12 | slew.tcl |
| nulling resistor MR | 9 | resistor.tcl |
| predictions of one corner | 11 | figures.tcl |
| gain step | 6 | gain_step.tcl |
| the two currents, each solved to its rule, and the steps and trade of L6 | 1 to 5, 7, 8 and 10 | sizing.tcl |
| saturation and MR's overdrive | 13 and the floor of 9 | checks.tcl |

## Inputs

The specification is signoff/opamp10.limits.toml, read by the sizer's own TOML reader, so every limit and corner is written once. Rows with samples are held by the mismatch runs and are not predicted. The design file is a Tcl script of set commands, read in a safe interpreter under a limit of 10000 commands. Its paths resolve against its own folder.

| key | opamp10 | meaning |
|---|---|---|
| block | opamp10 | name of the subcircuit and of its folder in build/ |
| spec | ../signoff/opamp10.limits.toml | rows and corners |
| input | pmos | input pair polarity, pmos or nmos |
| vcm | 0.45 V | input common mode of the benches |
| input_range | 0.2 and 0.65 V | the slew bench's levels, where step 13 checks headroom |
| ibias | 20 uA | reference current at ibias_scale 1 |
| finger_um | 5 | unit finger, which must be the tables' finger |
| search | a list of Cc units, of the gm/ID of each role and of the longest length of each role | the grid of the search, below |
| objective | current | which candidate the search keeps |
| point | opamp10.point.tcl | the point file that the search writes, which gives gmid, longest and cc_units |
| gmid | from the point file | operating points by role, the tail's equal to the sources' |
| longest | from the point file | the longest length the gain step may take, which must have cells |
| cc_ratio | not set | Cc over CL, for a design file without a point |
| cc_units | from the point file | Cc in whole MIM units, even, in place of cc_ratio |
| wiring | opamp10.wiring.tcl | the wiring file, each net's wiring and coupling from the last extraction |
| spec_margin | 0.1 | how far predicted GBW and slew are held beyond their rows, and in the search every binding row |
| study | not set | 1 where the block may miss binding rows, so that size still ends with exit status 0 |

## Steps

Every condition is checked at every corner of the specification with that corner's table, capacitor corner, supply and ibias_scale. Widths are set at the first corner, tt.

1. Cc is cc_ratio times the greatest CL in whole 10 by 10 um MIM units, rounded to an even count, so that the half_cc fault halves it exactly. One cap_mim_m3_1 instance is written per unit with its top plate on nz.
2. The tail current is the least whole count of M5 fingers at which GBW meets its row with the margin at every corner. gm1 = 2π · GBW · Cc at the pair's gm/ID gives the first count.
3. It is also the least at which both edges of step 12 meet the slew row with the margin at every corner. The rising edge follows the tail, not I7, so the tail is the largest of the three needs.
4. The output current is the least whole count of M7 fingers at which p2 = gm6 · Cc / (C1·CL + C1·Cc + CL·Cc) holds 2.3 times gm1/Cc at every corner. The corner where it is closest is the fastest.
5. Nothing else raises it. More I7 does not speed the rising edge, since it enlarges M6 and C1, and M6 and M7 keep their VDSAT as their widths follow the current, so their headroom does not call for it either.
6. The gain step picks the lengths, below.
7. Fingers are whole. M5, M7 and M8 are mirrored from IBIAS by finger count, the pair takes a multiple of four per side, and every other device but MR an even count. MR takes any count that step 9 picks.
8. M6 is sized at its gm/ID, and the load takes the even finger count that carries ID1 nearest to VGS6, so node 1 sits near the mirror node. report.md gives the difference at each corner.
9. MR is an nfet in triode with its gate on VDD and its body on node 1. We take the smallest MR by gate area whose gm6·Rz stays within 5 % of the best centring in the window of 1.2 to 6, with the pole of Rz and C1 beyond 4 GBW at every corner. The sizer fails when MR's overdrive falls under 0.15 V at vcm or either end of the input range, at every corner and at every crossing that the design file's crossings key names. At a crossing MR's overdrive is the only rule, and the other figures are predicted for `make crossings` to set beside its runs.
10. M8 is the diode on IBIAS at the source gm/ID. M5 shares its gate and length, so the design's tail gm/ID must equal its source gm/ID.
11. Every figure is predicted at every corner, as report.md shows, with the phase margin with Cc halved.
12. Both edges of the slew bench are integrated over node 1, OUT and the bias node (below).
13. Every device must be saturated at vcm and M5 also at both ends of the input range, with the headroom taken as VDS less the model's VDSAT. The other devices' headroom at the ends is reported. At the ends OUT is not taken equal to the input. The sizer finds it where M2 gives node 1 what M4 takes, because there the pair can lose so much gain that the buffer no longer follows.

## Solving the currents

Each current is solved down as well as up with the other held, and the two take turns, the output current first, until neither moves. A round costs a few sizings of the block at every corner.

Neither edge rises steadily with M7, since M6 and C1 grow with it, so the rounds can settle on a pair of counts above a smaller pair that also holds every rule. Once the rounds settle, the sizer tries the tail one step smaller with its own least M7. Where that pair meets GBW and both edges, the rounds go on from it, and otherwise the settled pair is kept. Each such descent takes two fingers off M5, so it ends by count.

- A probe sizes the block at one finger count and gives the worst corner's ratio of need to reach, with the corner and rule that bind. The next probe jumps to where that ratio would reach one, the ratio taken to fall as a power of the count fitted to the last two probes, and lands 1 % past it when it goes up.
- The search ends when the least count known to meet the rule is one step of two fingers above the greatest known to miss it. report.md gives both with their figures.
- A probe that raises a count by 10 % or more and brings its ratio less than 1 % closer has met a ceiling. For p2 this is C1 growing with M6 as fast as gm6, so p2 cannot be held at that L6.
- While the output current is being solved, a block that no MR fits gets the MR that misses the window least, so that its C1 can be counted, and counts as just short. Only the settled block must hold the window.

The sizer stops, each time with its own message, on these refusals.

| refusal | message names |
|---|---|
| p2 at its ceiling at every L6 that layout/cells can draw | p2, the corner, each L6 tried and the ratio it reached |
| MR's window at every such L6 | the window and the pole's rule |
| GBW or an edge at a ceiling of the tail | the rule, the corner, the figure against its need and the count |
| a device out of saturation, MR's overdrive | the corner, the device and its figures |
| a lookup off the grid, a current past the table's VGS | the table, the axis or device and the value |

Where p2 or MR's window cannot be held at the gain step's L6, L6 steps down to the next length that layout/cells can draw and the method starts again below it, before the sizer fails.

## Gain step

The DC gain row is split evenly, half its dB to each stage and half of each stage's conductance to each of its two devices. A role needs a gm·ro of twice the stage gain at its design gm/ID and its VDS at the worst corner, scaled by the ratio of gm/ID where the device is not the stage's transconductor. For 80 dB that asks 200 of the pair and of M6. Each role takes the shortest drawn length that meets its share, up to the design's longest, and otherwise the longest. The lengths are found again at the sized operating points until they hold.

The row is stretch for opamp10, so the shortfall is reported and does not stop the sizer. Where L6 could not meet its share and a binding row is missed, L6 then steps down one length at a time, which trades gain for a smaller C1 and so for less output current. Where no shorter L6 meets every binding row, the sizing that misses fewest rows, then draws least current, is kept.

The gain step, the trade and MR take only lengths for which layout/cells holds both a finger and a dummy cell of the device, so that the tiler can draw what the sizer keeps (review R24). layout/cells holds both cells of both devices at every length of the tables, and `size` refuses a design whose longest length of a role has no such cells, naming the rule.

## Small-signal model

The loop gain is the open-loop gain of a four-node circuit (mirror node, node 1, nz and OUT) solved at each frequency. It carries the devices' gm and gds from the tables, C1 with M6's gate, the drains of M2 and M4 with their junctions and overlaps and MR's share of its gate, M6's gate-to-drain overlap, Cc with the wiring from nz to OUT through Rz, and the load on OUT, each node with its wiring. Each transconductance carries its device's cdg, the drain charge that follows the gate, which gives a zero in the right half-plane. GBW is the loop's unity-gain frequency and the phase margin is read there.

## Slew model

Step 12 integrates node 1, OUT and the bias node on IBIAS with Heun steps of one size, 40 of which span the 10 to 50 % window at the slower of the hand rates I5/Cc and I7/(Cout + Cc). The pair is fully steered. On the rising edge M4 sinks the mirrored tail current from node 1 while M6 still conducts, and the tail node follows OUT, so the current that charges it is lost to M1 and M4. On the falling edge M2 pushes the tail current into node 1. OUT pulls the bias node through M7's gate-drain overlap, and M8 restores it only slowly, so VSG of M5 and M7 moves during each edge. Currents of M4 to M8 come from the tables at each step.

- Without the bias node the predicted rising edge at tt stood 4.6 % above ngspice. An uncommitted rerun of the check's slew deck with 1 uF from IBIAS to VDD read the edge 9 % faster, which is how we found it.
- With the bias node in, a short rising edge is not mended by more output current, because node 1 falls and lets M6 go only as fast as the tail current takes up what Cc feeds back. The sizer therefore gives the edge to the tail alone.
- tests/edge.test sets this against ngspice at slow_hot_low, with M5 raised by 4 fingers and M7 by 40 from opamp10 as sized. In the CI run of commit cd5892e on a clean clone it printed the edges below. Per finger of M5 the prediction rises 0.673 V/us against 0.693 V/us in ngspice, and per finger of M7 it falls 0.0031 V/us against 0.0046 V/us, so more M7 slows the edge in both.

| sizes at slow_hot_low | predicted | ngspice |
|---|---|---|
| M5 14, M7 162, as sized | 11.08 V/us | 11.47 V/us |
| M5 18, M7 162 | 13.77 V/us | 14.25 V/us |
| M5 14, M7 202 | 10.95 V/us | 11.29 V/us |

- The pair is not fully steered on the falling edge at fs_hot_high. In `make test` at commit 554d97b the check reads that edge 9.8 % slower than predicted, inside its 10 % tolerance, and the sign-off's extracted block 10.4 % slower, which stands in signoff/pending.

## Wiring after layout

The sizer counts the wiring of the layout on every net of the block but INP, which the bench's source drives. The wiring file holds each net's capacitance to the rails and each coupling between two nets of 10 fF or more, summed from the sign-off's extracted netlist by lib/nialsizer/wiring.tcl. A coupling under 10 fF is counted as ground on both of its nets, unless the file already holds it, and pieces NET__n of an rc extraction are folded onto NET first. The method adds each figure to its node.

| wiring | joins |
|---|---|
| node 1 | C1 |
| the tail with the pair's n-well | the tail node of the slew edges |
| OUT and INN | Cout, since every bench joins INN to OUT |
| the bias node | the bias node of the edges |
| nz | nz, beside MR's junctions |
| the mirror node | the mirror node |
| node 1 to OUT | M6's gate-drain overlap |
| nz to OUT | Cc, in parallel with the MIM array |
| the bias node to OUT | M7's gate-drain overlap |
| any other coupling | the ground of both nets |

So GBW, p2, the zero and both edges use Cc with the coupling from nz to OUT, and the half_cc prediction halves the MIM array only. The check adds the same capacitors to the sized netlist before it runs the benches, so the check and the prediction see the same circuit.

`make wiring-loop` holds the search's point, sizes, lays out, extracts, and compares the extraction with the file. The first round within 10 % of the file in every figure has converged and keeps the file's wiring, so the sizes in the build are the ones that the file's wiring gave. Otherwise the file takes the extraction and the next round starts. report.md prints each round with its wiring and the fingers of M5, M6 and M7.

At commit 707ad82, with the point that the search kept at f0ca48d, the loop took three rounds from the wiring of the previous point. The first round moved the coupling from nz to OUT from 122 to 81 fF, since the new point has 8 MIM units against 12. The second moved node 1 by 10.1 % and nz by 13.3 %, as M6 went from 28 to 30 fingers and MR from 2 to 3. The third round was within 10 % in every figure.

| net or coupling | wiring at commit 707ad82 |
|---|---|
| node 1 | 79.0 fF |
| tail, with the pair's n-well | 101.9 fF |
| OUT | 173.6 fF |
| INN | 24.3 fF |
| bias node on IBIAS | 86.3 fF |
| nz to OUT | 81.4 fF |
| bias node to OUT | 30.7 fF |
| other couplings, each | 11.3 to 18.6 fF |

- With this wiring counted, the check on the schematic with the wiring file reads every figure inside its tolerance at every corner, 503 of 503. The sign-off's figures on the extracted block stand within 0.9 % of the check's for GBW and both edges and within 0.3 degrees for the phase margin at every corner, so the wiring is counted as the extraction sees it. Both runs are those of `make test` at commit 554d97b.
- The prediction stands 2.3 to 3.4 % above GBW on both, and 9.8 % above the falling edge at fs_hot_high on the schematic. These gaps lie in the method's model and stand in signoff/pending.
- At 3cefe74 the sizer counted 50 fF on node 1 alone, and the extraction found 125 fF on node 1, 368 fF on the tail, 532 fF on OUT, 339 fF on the bias node and 80 fF from the bias node to OUT. The rising edge fell 13 % from 11.47 to 9.93 V/us at slow_hot_low. The compact floorplan and the counted wiring bring the slower edge to 12.49 V/us there after extraction.

## Search

The steps fix how a candidate is sized, and leave Cc, the gm/ID of each role and the longest length of each role to the designer. `bin/nial-sizer search` sizes every point of the design file's grid by steps 1 to 13, with p2 held at 2.3 times gm1/Cc at every corner as before, and keeps one of those that hold every binding row by spec_margin at every corner. For opamp10 that asks at least 11 MHz, 66 degrees and 11 V/us and at most 720 uA at every corner. opamp10 takes objective current, as the plan's section "Specification and design files" gives it, so its point is the least worst-corner current. The best point by DC gain is reported beside it.

- Worker processes share the cores, each with its own run folder and log, and keep the tables loaded from one candidate to the next.
- Points of the same Cc and gm/ID whose gain step at the first estimate of VDS gives the same lengths are sized once, as the first of them. With rising lists that one has the least longest length of each role.
- A candidate that the method refuses is counted by the rule that stopped it, from the error code of its step. A sized candidate that misses a row by the margin is counted by that row.
- The point file designs/opamp10.point.tcl holds the kept choices and the search's record, and `size` sizes that point alone (review R22).

The search of opamp10 ran at commit 3009b28 on 5 workers, with MR's overdrive held at the eight crossings of the design file and counting the wiring of the compact floorplan that `make wiring-loop` had converged on at this point. Its grid is the design file's.

| choice | values |
|---|---|
| Cc | 8, 10, 12, 14 and 16 MIM units |
| gm/ID of the pair | 6, 8 and 10 |
| gm/ID of the load | 9 |
| gm/ID of M6 | 12, 13, 14 and 15 |
| gm/ID of the sources and the tail | 6, 8 and 10 |
| longest L of the pair | 1 and 1.5 um |
| longest L of the load | 2 um |
| longest L of M6 | 0.5, 0.8 and 1 um |
| longest L of the sources | 1.5 um |

| candidates | count |
|---|---|
| visited | 1080 |
| sized | 990 |
| met every row by the margin | 122 |
| refused, step 6, no length reaches the gm/ID at every corner | 360 |
| refused, step 9, MR's overdrive under 0.15 V | 275 |
| refused, step 3, an edge or GBW that the tail cannot reach | 234 |
| refused, the current row short of the margin | 51 |
| refused, a bias outside the tables | 29 |
| refused, step 13, a device out of saturation | 7 |
| refused, steps 2 to 5, currents that do not settle | 2 |

All 360 refusals of step 6 are of M6. At gm/ID 15 no drawn length up to 1 um reaches it at every corner, and at 14 none up to 0.5 um does. 179 of the 234 refusals of step 3 have Cc of 14 or 16 units. The refusals of step 9 are new with the crossings. We sized every 25th of them again, 11 in all, and each stopped at fs_cold_low, fs at -40 C and 2.25 V with ibias_scale 1.2, with 0.112 to 0.149 V of overdrive. The search before the crossings, at commit f0ca48d, kept the same point, and 265 candidates met every row there. A rule that only refuses cannot move the point of least current off a candidate that still meets it. The picture shows the front of current against DC gain, from the point file, drawn by plot/front.gp in `make size` at commit 5110159.

![front of the search](search_front.png)

The search of commit 413a016 counted 50 fF of wiring on node 1 alone and kept Cc 12 units with the pair at gm/ID 8 and 1 um, at 489.4 uA. With the wiring counted that point needs about 541 uA, and the search keeps 8 units with the pair at gm/ID 8 and 1.5 um. A first grid at commit 76b1aa7 held 2592 points, with the load at gm/ID 6, 9 and 12, Cc up to 12 units and M6 up to gm/ID 16. It kept the point of 413a016. The load's gm/ID changed no result, since step 8 sizes the load to hold node 1 at VGS6, no length reached gm/ID 16 for M6 at every corner, and the kept Cc sat on the grid's edge. The grid above follows from that.

### Points compared

| point | under the method | worst current (uA) | worst DC gain (dB) | worst phase margin (deg) | worst GBW (MHz) | worst slew (V/us) | from |
|---|---|---|---|---|---|---|---|
| opamp10 at 3cefe74 | yes | 777 | 56.8 | | | | the review of 3cefe74 |
| opamp10 at f7b75f2, the last design file by hand | yes | 768.7 | 56.7 | 71.2 | 12.64 | 11.05 | predicted, `make size` at f7b75f2 |
| the review's choice by hand, pair at gm/ID 8, M6 at 13, L6 0.5 um | yes | 580.5 | 57.2 | 71.5 | 12.29 | 13.65 | ngspice, the plan's section "Budgets" |
| search at 413a016, 50 fF of wiring on node 1 alone | yes | 489.3 | 53.2 | 73.7 | 10.91 | 11.58 | ngspice, `make check` at 9886d5e |
| search, objective current, opamp10 now, with the wiring file | yes | 541.9 | 56.8 | 70.1 | 11.04 | 12.48 | ngspice, `make check` at 8210b9f |
| search, objective gain | yes | 715.6 | 72.0 | 70.5 | 11.47 | 12.58 | ngspice, `nial-sizer check` at 9886d5e |
| free study, least current, sources at 4 um | no | 346 | 76.4 | 69.6 | | | the plan's section "Budgets" |
| free study, highest DC gain | no | 410 | 80.8 | 63.0 | 11.6 | 14.4 | the plan's section "Budgets" |

- The plan's budget of at most 500 uA for the least-current point under the method is not met once the wiring is counted. The search at f0ca48d kept 515.9 uA with the wiring of the point before, and with its own converged wiring, as the search at 3009b28 counts it, the point draws 542.0 uA predicted and 541.9 uA in the check at fs_hot_high. It stands in signoff/pending.
- The gain point has Cc 16 units, the pair at gm/ID 10 and 1.5 um, M6 at 13 and 1 um, the sources at 6. Its Cc is the grid's largest, and it draws 715.6 uA against the 720 uA that the margin leaves, so the current row bounds it.
- The gain point's check.md at 9886d5e held 503 of 503 comparisons inside their tolerances, and opamp10's at 8210b9f holds 503 of 503.
- The plan's section "Search" names the p2 rule as what separates the method from the free study's points. At opamp10's point p2 binds at fs_hot_high with 1.015 of its need.

Each worst figure of the search point is a prediction of the sizer, and the sign-off does not simulate the point file. The point file records the wiring that the search counted, and tests/search.test asks that a sizing of the committed point with that wiring predicts the worst current, DC gain and phase margin that the point file records (search-opamp10-reproduced). The check compares the sizing with the present wiring file against ngspice at every corner, 542.0 against 541.9 uA, 56.68 against 56.75 dB and 71.68 against 70.14 degrees at their worst corners.

## opamp10 as sized

The sizes and figures below come from `make size` at commit 8210b9f, the search's point of least current with the wiring file that `make wiring-loop` converged on.

| device | type | L (um) | fingers |
|---|---|---|---|
| M1, M2 | pfet | 1.5 | 8 each |
| M3, M4 | nfet | 1 | 6 each |
| M5 | pfet | 1 | 10 |
| M6 | nfet | 0.5 | 30 |
| M7 | pfet | 1 | 70 |
| M8 | pfet | 1 | 4 |
| MR | nfet | 0.8 | 3 |
| CC | 10 by 10 um MIM | | 8 units |

| row | limit | predicted worst | corner |
|---|---|---|---|
| gbw | at least 10 MHz | 11.32 MHz | slow_hot_low |
| phase_margin | at least 60 deg | 71.7 deg | fs_hot_high |
| slew | at least 10 V/us | 12.64 V/us | slow_hot_low |
| current | at most 800 uA | 542.0 uA | fs_hot_high |
| dc_gain, stretch | at least 80 dB | 56.7 dB | fs_hot_high |

- M5 binds on GBW at slow_hot_low, 1.029 of its need with 10 fingers, and 8 fingers would give 0.906. M7 binds on p2 at fs_hot_high, 1.015 of its need with 70 fingers, and 68 would give 0.985.
- The DC gain row is missed by 23.3 dB.
- With Cc halved the predicted phase margin is 55.2 to 63.7 degrees, under the row at tt, fast_cold_high and fs_hot_high, which the half_cc fault needs.
- With the input at 0.2 V at fs_hot_high, M2 is predicted 0.025 V out of saturation. The method holds only M5 at the ends, so this stands in signoff/pending as a weakness of the design.

## Worked figures of the write-ups

`bin/nial-sizer worked` recomputes every worked figure of both reference write-ups from their own inputs, typed into designs/references.tcl with the section that each comes from. Each figure is recomputed from the printed values that its section uses, so a step that does not follow is found where it is taken. It agrees within 0.5 %, or is flagged with its reason. Each formula is evaluated in a safe interpreter of its own, which reaches no file or program, and a formula that runs past 10000 commands fails with its write-up and figure named.

- gmid_10mhz is "Cadence 617 in practice: designing a 10 MHz two-stage op-amp with the gm/ID method", sections 1 to 3.
- miller_50mhz is "Two-stage op-amp design from scratch, from the five-transistor OTA to Miller compensation", sections 2.2 to 4.
- The 10 MHz write-up's slew figure is a target, so its slew (the tail's 120 uA over the 12 pF it designs for) and its total current are held against the limits of section 1.

The tables below are build/worked.md of `make worked` at commit 4069263.

| write-up | figure | section | unit | printed | recomputed | verdict |
| --- | --- | --- | --- | --- | --- | --- |
| gmid_10mhz | cl_design | 2.1 | pF | 12 | 12 | agrees |
| gmid_10mhz | cc | 2.1 | pF | 3.6 | 3.6 | agrees |
| gmid_10mhz | gm1 | 2.2 | uS | 226.2 | 226.2 | agrees |
| gmid_10mhz | id1 | 2.2 | uA | 60 | 18.85 | flagged, follows from the table's gm1 of 720 uS in section 3, not from the 226.2 uS of section 2.2 |
| gmid_10mhz | w1 | 2.2 | um | 10.9 | 10.91 | agrees |
| gmid_10mhz | gm8 | 2.3 | mS | 7.2 | 2.262 | flagged, is ten times the table's gm1 of 720 uS, not ten times the 226.2 uS of section 2.2 |
| gmid_10mhz | id8 | 2.3 | uA | 600 | 600 | agrees |
| gmid_10mhz | w8 | 2.3 | um | 155.8 | 155.8 | agrees |
| gmid_10mhz | table_gm1 | 3 | uS | 720 | 720 | agrees |
| gmid_10mhz | gm3 | 3 | uS | 600 | 600 | agrees |
| gmid_10mhz | w3 | 3 | um | 65.64 | 65.79 | agrees |
| gmid_10mhz | gm5 | 3 | uS | 1200 | 1200 | agrees |
| gmid_10mhz | w5 | 3 | um | 32.43 | 32.43 | agrees |
| gmid_10mhz | gm7 | 3 | uS | 6000 | 6000 | agrees |
| gmid_10mhz | w7 | 3 | um | 162.1 | 162.2 | agrees |
| gmid_10mhz | slew | 2.1 | V/us | min 10 | 10 | meets its min |
| gmid_10mhz | total | 3 | uA | max 800 | 720 | meets its max |
| miller_50mhz | gain | 2.2 |  | 1e+04 | 1e+04 | agrees |
| miller_50mhz | gm1 | 3.1 | mS | 1.885 | 1.885 | agrees |
| miller_50mhz | id1 | 3.1 | mA | 0.157 | 0.1571 | agrees |
| miller_50mhz | w1 | 3.1 | um | 26.14 | 26.17 | agrees |
| miller_50mhz | w3 | 3.2 | um | 9.74 | 9.812 | flagged, carries 155.8 uA at 16 uA/um, not the 0.157 mA of section 3.1 |
| miller_50mhz | gm6 | 4.1 | mS | 18.85 | 18.85 | agrees |
| miller_50mhz | id6 | 4.1 | mA | 2.356 | 2.356 | agrees |
| miller_50mhz | w6 | 4.1 | um | 36.31 | 36.3 | agrees |
| miller_50mhz | cc | 4.2 | pF | 3.3 | 3.333 | flagged, is CL/3 rounded down to two figures |

Four figures do not follow from their inputs. The 10 MHz write-up computes gm1 of 226.2 uS in section 2.2 but carries on with the 720 uS of its table, so its ID1 of 60 uA and gm8 of 7.2 mS are three times what its own gm1 gives. The 50 MHz write-up's W3 of 9.74 um carries 155.8 uA at its 16 uA/um, not its 0.157 mA, and its Cc of 3.3 pF is CL/3 rounded down.

## opamp10 beside the 10 MHz write-up

The same command sets each worked figure with a counterpart in opamp10 beside the sizer's value from predictions.tcl and the ngspice value from check.md, at tt. The table below is build/worked.md of `make worked` at commit 8210b9f in the work tree. The write-up's M8 and M7 are our M6 and M7, and its M5 is our M5. Widths are sizes, so each comes with its current density, which the check measures. Cc's ngspice value is eight MIM units of the characterization's 206.05 fF. p2 is not simulated alone, and the check holds it through the phase margin.

| figure | in opamp10 | write-up | sizer | ngspice | unit |
| --- | --- | --- | --- | --- | --- |
| gm1 | gm of M1 | 226.2 | 210.6 | 210.2 | uS |
| id1 | id of M1 | 60 | 24.2 | 24.16 | uA |
| gm8 | gm of M6 | 7.2 | 4.811 | 4.796 | mS |
| id8 | id of M6 | 600 | 369.6 | 368.6 | uA |
| w1 | W of M1, 8 fingers | 10.9 | 40 |  | um |
|  | ID/W of M1 |  | 0.605 | 0.604 | uA/um |
| w3 | W of M3, 6 fingers | 65.64 | 30 |  | um |
|  | ID/W of M3 |  | 0.8067 | 0.8057 | uA/um |
| w5 | W of M5, 10 fingers | 32.43 | 50 |  | um |
|  | ID/W of M5 |  | 0.968 | 0.9656 | uA/um |
| w8 | W of M6, 30 fingers | 155.8 | 150 |  | um |
|  | ID/W of M6 |  | 2.464 | 2.457 | uA/um |
| w7 | W of M7, 70 fingers | 162.1 | 350 |  | um |
|  | ID/W of M7 |  | 1.056 | 1.053 | uA/um |
| cc | Cc, 8 MIM units | 3.6 | 1.648 | 1.648 | pF |
|  | p2 over gm1/Cc | 2.3 | 3.05 |  |  |
|  | phase margin that p2 gives | 60 | 74.72 | 73.14 | deg |
| slew | slew rate, the rising edge | min 10 | 17.67 | 17.79 | V/us |
| total | supply current | max 800 | 438.1 | 438 | uA |

opamp10's pair is wider and its currents lower than the write-up's, since its gm1 follows from its own 1.65 pF of Cc and GBW, and its second stage runs at gm/ID 13 with p2 at 3.05 times gm1/Cc at tt. Here gm, ID and their densities stand within 0.3 % of ngspice, the phase margin within 1.6 degrees, and the slew rate and supply current within 0.7 %.

## NMOS-input variant

designs/opamp10_nmos.tcl sizes the same topology with an NMOS input pair, for its netlist only. The sizer works on the mirror image of the pmos-input block. Every lookup swaps nfet and pfet, and every input level is taken down from VDD, so the equations of the steps hold unchanged. MR is the exception. A pfet with its gate on VSS would be off at sf_cold_low, where node 1 sits only 0.90 V above VSS with M6 at gm/ID 10, below such a pfet's threshold, so MR stays an nfet with its gate on VDD and its body on node 1, and its VGS is M6's VSG.

- That VGS is small and spreads widely over the corners with M6 at gm/ID 10, and no MR held gm6·Rz inside its window at every corner. The design file takes M6 at gm/ID 6 with L at most 0.5 um.
- The input sits between 1.4 and 1.75 V, where M1 and M2 keep their VDS above node 1 and the tail sink stays saturated at 2.25 V. Scratch sizings with the common mode at 1.8 to 1.95 V ran off the tables' VDS grid at sf_cold_low or tt_low, and with M6 at gm/ID 4 or 5 the tail or mirror node found no balance at sf_cold_low.
- `bin/nial-sizer size designs/opamp10_nmos.tcl` at commit bcfd42e predicts every corner and writes the netlist. At fast_cold_high it misses the current row with 2944 uA and the phase margin row with 56.6 degrees. It misses the stretch DC gain with 49.5 dB at sf_cold_low, and meets GBW and slew in its prediction. Its design file sets study 1, so size names the two binding misses on its last line and ends with exit status 0.

## Against ngspice

`make check` runs the three benches on the sized netlist at every corner of the specification and writes build/opamp10/check.md. It compares gm, ID, gds, VDS and VDSAT of every device, node 1, the mirror node, the tail, Rz, node 1 at the rising edge's 50 % point, GBW, phase margin, DC gain, both edges and the supply current with the sizer's prediction, and VDS and VDSAT of every device with the input at both ends of its range. At tt it also reads the phase margin again from an open-loop AC run and with half the MIM units, and sets the falling edge, the supply current and GBW against hand figures from ngspice's own operating point. The tables below are from build/opamp10/check.md of `make check` in `make test` at commit 554d97b in the work tree, on the sizes of the search's point with the wiring file's capacitors added to the netlist, and all 503 comparisons are inside their tolerances. ID, gm and gds of ngspice are the values that each device's terminals see, read from one finger at the bias that the supply bench gave it (our note "Characterization", section "Terminal values"). Before commit f7b75f2 the tables and the check both read the model's own values. At fs_hot_high at that commit M7's own gds was 23.3 uS against 37.3 uS at its terminals, but beside M6's 296 uS that moved the predicted DC gain by only 0.4 dB.

| figure | tolerance | worst error | corner |
|---|---|---|---|
| ID, gm | 3 % | +0.5 % (gm of M7) | fast_cold_high |
| gds | 10 % | +0.7 % (M6) | fs_hot_high |
| VDS | 10 mV | 2 mV (M7) | fs_hot_high |
| VDSAT | 10 % | +0.3 % (M3) | sf_cold_low |
| node 1, mirror node, tail | 10 mV | 1 mV | fs_hot_high |
| Rz | 5 % | +1.7 % | tt_low |
| node 1 at the rising edge's 50 % point | 20 mV | -12 mV | fs_hot_high |
| GBW | 10 % | +3.2 % | fs_hot_high |
| phase margin | 5 deg | +1.8 deg | slow_hot_low |
| DC gain | 3 dB | -0.1 dB | fs_hot_high |
| rising edge | 10 % | +4.1 % | fs_hot_high |
| falling edge | 10 % | +9.8 % | fs_hot_high |
| supply current | 3 % | 0.0 % | tt |
| VDS and VDSAT at the ends of the input range | 10 mV and 10 % | 1 mV, +0.3 % | tt, sf_cold_low |

| second reading at tt | tolerance | error |
|---|---|---|
| phase margin, loop probe against the open-loop run | 2 deg | +0.1 deg |
| phase margin with half the MIM units, predicted against the loop probe | 5 deg | +0.9 deg |
| falling edge against Itail/Cc | 15 % | -13.1 % |
| supply current against the currents of M8, M5 and M7 | 1 % | +0.3 % |
| GBW against gm1/(2π Cc) | 25 % | -18.5 % |

These come from the same run. p1, the zero, C1 and the load on OUT are compared only through the loop figures.

The comparison at both ends of the input range came after commit 4f63549. Its first run took OUT equal to the input at the ends, and at fs_hot_high with the input at 0.2 V five VDS readings missed, since the buffer in ngspice stopped 27 mV above its input. With OUT solved as in step 13 every reading at the ends is inside its tolerance.
