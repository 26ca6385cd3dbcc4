# nial-sizer

nial-sizer sizes two-stage Miller op-amps on SKY130 from gm/ID tables and proves its method on blocks that it sizes, lays out and signs off. The first proof block is opamp10, a PMOS-input op-amp for 2.5 V, 10 pF and 10 MHz. We follow the plan in the nial-sizer architecture, and our review table in doc/ keeps the findings that the plan was fixed for.

So far the project holds the device tables, the sizer and its search with opamp10's design file, point file, wiring file and netlist, the benches and the check against ngspice, the hand-drawn unit cells, and the layout of opamp10 tiled from its sizes with its sign-off after extraction, the loop that brings the extracted wiring back into the sizing, the operating points of two review findings on the extracted block, and the runs at the crossings and over the input. Everything else of the plan is listed in signoff/pending with its reason.

## Commands

On a fresh machine these two commands do all the set-up and the work.

```
make         # the main job, opamp10: the device tables, its sizing and netlist, and its layout
make test    # the device tables, the sizing, the xschem views held to the sized netlist, the check against ngspice, the worked figures, the unit tests, the wiring against the fresh extraction, the operating points of the extracted block, the ring check, 30 yield samples, the whole sign-off run of opamp10 and the prediction against its extracted figures
```

Both first run the Makefile's set-up, which installs the Debian packages tcl, tcllib, make, parallel and gnuplot-nox when any of them is missing. make itself has to be there to start, so `.ci/run` installs the same packages before it calls make. It then checks the tools below, runs `make test`, prints signoff/pending and ends with a line of passed and failed counts. `make test` runs its stages one after another, goes on past a stage that fails, and prints each stage's time.

## Tools

We use ngspice 45, Magic, netgen, KLayout and xschem as they are installed, with the sky130A kit under `$PDK_ROOT`. `$PYTHON_EXE` names the Python that holds KLayout's module, which the ring check and the layout picture use. gnuplot draws the search's front and the datasheet's plots. The project also needs `signoff`, the sign-off command, which judges what the build leaves. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Device tables

`make characterize` sweeps both devices at the nine process and temperature pairs of the corners and crossings into build/lut/, one ngspice process per pair, and the MIM unit at its three capacitor corners. `bin/nial-sizer lookup` reads the tables.

```
bin/nial-sizer lookup nfet --corner tt_27 --l 1 --vds 0.6 --gmid 12
```

Our note "Characterization" in doc/ describes the grid, the runner, the lookup and its accuracy against ngspice. `make bench` runs the two benchmark scripts in bench/, which CI does not run, and the note "Benchmarks" in doc/ keeps their figures.

## Sizing

`make size` sizes opamp10 from the tables, its specification in signoff/opamp10.limits.toml, its design file designs/opamp10.tcl and the point file that the design file names.

```
bin/nial-sizer size designs/opamp10.tcl
```

It writes sizes.tcl, report.md, predictions.tcl, design.spice, the benches and opamp10.spice into build/opamp10/, with front.dat and its picture front.png where the point came from a search, and prints a line for each sizing of the block that it tries, so that a user sees it work. The tail current is the least that meets GBW and both slew edges at every corner, and the output current the least that holds p2 at 2.3 times gm1/Cc, each solved down as well as up with the other held. Once neither moves, a tail one step smaller is tried with its own least output current, and the rounds go on from there if that pair holds every rule. Where p2 or MR's window cannot be held at a long L6, L6 steps down before the sizer fails, and each refusal names its rule, corner and figure. report.md holds every predicted figure at every corner and the rows that the prediction meets or misses. netlist/opamp10.spice is the committed netlist, which `make netlist` copies from the build after a change, and the sign-off fails when the two differ. Our note "Sizing method" in doc/ describes the steps, the models behind the predictions and how they compare with ngspice.

size ends with exit status 1 and the missed rows on its last line when the prediction misses a binding row, a row that is neither a stretch nor a mismatch row, unless the design file marks the block as a study. It still writes its outputs then, so that report.md shows the misses. It fails early, naming the row, where the first pass already draws more than ten times a current row's max.

Every option is checked before the sizing starts. The outputs are written beside their places and renamed in once all of them are whole, the netlist last, so a size that fails or is stopped while it writes leaves the earlier set. The renames themselves take a few system calls one after another, and a size stopped among them would leave a newer sizes.tcl beside an older netlist. make then sizes again, since the netlist is its target, and the yield refuses such a set by name.

`bin/nial-sizer help` lists the commands, and `bin/nial-sizer COMMAND --help` gives one command's options with their defaults. `make help` lists the targets and says which of them CI runs.

## Design and limits files

A design file is a Tcl script of set commands. The sizer reads it in a safe interpreter, which has no file or process commands and stops the script after 10000 commands, so a script caught in a loop fails at once. A path in the file resolves against the file's own folder. A default folder of the tool, such as build/lut, lies in the project's root whatever the current folder.

| key | value |
|---|---|
| block | name of the subcircuit and of its folder in build/, a letter followed by letters, digits and underscores |
| spec | the limits file |
| input | pmos or nmos, the input pair's device |
| vcm | input level of the loop and supply benches in V |
| input_range | low and high input levels in V, the slew bench's step, with vcm between them |
| ibias | reference current in A |
| finger_um | finger width in um, which must be that of the tables and unit cells |
| wiring | the wiring file, which holds the capacitance that the layout adds to each net |
| spec_margin | share by which the predicted GBW and slew exceed their rows |
| gmid | gm/ID of each role, input, load, cs, source and tail, with tail equal to source |
| longest | longest length in um that the gain step may give input, load, cs and source |
| cc_ratio or cc_units | Cc as a share of the load, or as an even count of MIM units |
| point | the search's point file, which then holds gmid, longest and cc_units in their place |
| search and objective | the search's grid and whether it keeps least current or most gain |
| study | 1 where the block may miss binding rows, as the NMOS-input variant does, 0 where not given |
| crossings | a sign-off configuration of our own that adds the crossings as corners, where the sizer holds MR's overdrive and predicts the figures (section "Crossings and the input range") |

A limits file is TOML. Its kit is sky130. Each `[[corner]]` holds a name, a process of tt, ss, ff, sf and fs, vdd in V, temp in degrees C, res and cap corners of low, nom or high (nom where not given), and params with cload and ibias_scale. Each `[[spec]]` row holds a name, a figure of the benches such as loop.gbw_mhz, a unit, and a min, a max or both. A row may be a stretch, may have samples for the mismatch runs, and may name the corners it holds at. The reader refuses two corners or two rows of one name, and a row whose min lies above its max. signoff/opamp10.limits.toml is the example to start from.

## Search

The method leaves Cc, the gm/ID of each role and the longest length of each role to the designer. The design file's search key gives a list of each, and `bin/nial-sizer search` sizes every point of that grid by the whole method. `make search` runs it for opamp10 on all cores. CI never runs it, and `make` and `make test` size the committed point alone.

```
bin/nial-sizer search designs/opamp10.tcl -j 8
bin/nial-sizer search designs/opamp10.tcl -j 8 --sample 500 --seed 3
```

- Each worker process sizes one candidate at a time and keeps its log in build/opamp10/search/worker_N. The tables stay loaded from one candidate to the next.
- Candidates of the same Cc and gm/ID whose gain step at the first VDS estimate gives the same lengths are sized once.
- A progress line gives the candidates done, sized and meeting every row.
- A candidate meets the search's condition when every binding row holds by the design's spec_margin at every corner. For opamp10 that is 11 MHz, 66 degrees, 11 V/us and 720 uA.
- `objective current` keeps the least worst-corner current of those, and `objective gain` the highest worst-corner DC gain. Ties go to the other figure, then to the lower grid index.

The search writes every candidate into build/opamp10/search/candidates.tsv and the kept point into the point file, designs/opamp10.point.tcl. That file is generated and committed. It holds the kept choices, then the grid, sample, seed, commit, counts, refusals by rule, the best point by the other objective and the front of current against DC gain. `size` reads it, and report.md gains a section on the search from it. plot/front.gp draws the front with gnuplot.

## Worked figures

`make worked` runs `bin/nial-sizer worked`, which recomputes every worked figure of the two reference write-ups from designs/references.tcl and sets opamp10's counterparts beside them, from the sizer's predictions and the check's ngspice readings. It writes build/worked.md, and our note "Sizing method" in doc/ carries its tables.

## NMOS-input variant

designs/opamp10_nmos.tcl sizes the same topology with an NMOS input pair, for its netlist only. It is not laid out, checked or signed off. It misses the current and phase margin rows, and its key study lets size end with exit status 0 all the same.

```
bin/nial-sizer size designs/opamp10_nmos.tcl
```

## xschem views

xschem/opamp10.sym and xschem/opamp10.sch are opamp10's symbol and schematic for xschem, so that a designer can place the block in a testbench of their own. xschem/draw.tcl writes both from a sizes file, and the first lines of each file say so. They are not drawn by hand. After a new sizing we draw them again and commit them.

```
tclsh xschem/draw.tcl build/opamp10/sizes.tcl xschem
```

- The symbol is an op-amp triangle whose pins stand in the order of the sizes' ports, which is the order of the subcircuit's pins.
- The schematic holds the ports as pins, then one of the kit's symbols for each device, one for each group's dummies and one for Cc, in a grid of four columns. A short wire ends on a label of its net at every terminal.
- Each of those symbols is an instance array such as M6[29:0]. xschem writes it as one instance for each finger, with W 5, nf 1 and the unit cell's AD, AS, PD and PS, as the sizer's netlist holds them. The dummies have all four terminals on their group's dummy net.
- draw.tcl reads the sizes file as data, line by line. A missing file, a line that is not one key and its value, or a device without a whole count of fingers stops it with exit status 1 and the fault, before it writes anything.

| port | pin | place on the symbol |
|---|---|---|
| VDD | iopin | top |
| VSS | iopin | bottom |
| INP | ipin | left, marked + |
| INN | ipin | left, marked - |
| OUT | opin | tip |
| IBIAS | ipin | left, below the inputs |

To place the symbol, a testbench's own xschemrc adds the project's xschem folder to the kit's library path. xschem then finds opamp10.sch beside the symbol and writes `.subckt opamp10` with the ports in the symbol's order.

```
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :/path/to/nial-sizer/xschem
```

tests/cases/xschem/buffer.sch is such a testbench, a unity-gain buffer on 10 pF that the unit tests netlist.

`make xschem` draws the views again from build/opamp10/sizes.tcl into build/opamp10/xschem, and xschem/lvs.tcl netlists the schematic with xschem and compares it with build/opamp10/opamp10.spice by netgen LVS with the kit's setup. netgen ends with exit status 0 whatever it finds, so the verdict comes from its report alone. The top cell's final result must be "Circuits match uniquely." with no property or port errors. The target takes well under a second, so it runs in `make test` after size.

xschem exits 1 without a netlist where HOME has no .xschem folder, as in CI. lvs.tcl therefore runs it with a HOME of its own in the build folder, which also keeps a user's own xschemrc out of the netlist. xschem is among the tools that `.ci/check-tools` asks for.

We chose the arrays over mult so that xschem's netlist holds every finger as its own instance, as the sizer's does. netgen's setup merges parallel devices, and it matched a form of the schematic with mult in place of each array as well.

tests/xschem.test holds the views to the sizes.

| test | shows |
|---|---|
| views current | the committed views are what draw.tcl writes from build/opamp10/sizes.tcl |
| note kept | xschem reads the committed schematic and keeps the note when it saves it |
| LVS match | xschem's netlist of the committed schematic matches the sized netlist, one instance for each finger |
| M6 one finger fewer, one more | netgen finds a property error on M6's W, and the match fails |
| testbench | buffer.sch netlists the block with its ports in order and every finger of M6 |
| netgen reports | a report without a final result, a missing report, failed pins and altered pin lists all fail |
| bad sizes | a missing file, a line that does not parse, a device without fingers and one of zero fingers all fail, naming the fault |

## Benches and check

The three benches in benches/ are plain ngspice decks of the unity-gain buffer, each fed from {vdd}, loaded with {cload} and biased with {ibias * ibias_scale}. vcm, ibias and the step's levels come from the design file through build/opamp10/design.spice, which the sizer writes and the sign-off includes.

The benches are written per block. Each template in benches/ instantiates the subcircuit BLOCK, and `nial-sizer size` writes it into build/BLOCK/benches with the block's own name on its xdut line, since the sign-off finds a cell in a deck only under its own name and refuses a wrapper subcircuit. The check, the yield and signoff/opamp10.toml run these written benches.

| bench | prints |
|---|---|
| loop.sp | gain_db, gbw_mhz and pm_deg of the loop gain, from a probe at INN with one voltage and one current injection |
| slew.sp | sr_rise_vus, sr_fall_vus and sr_vus, the slower, each edge read from 10 to 50 % of the step between vlow and vhigh |
| supply.sp | idd_ua, the whole current from VDD with the reference branch |

The sign-off holds the rows on the netlist that it extracts from the layout. `make check` runs the benches on the same netlist at every corner and writes build/opamp10/check.md, the sizer's predictions against ngspice. A comparison outside its tolerance fails the check unless signoff/pending names it as check:opamp10:CORNER:FIGURE. A failed check keeps its check.md for reading, and make runs the check again the next time, since only the stamp check.passed marks a check that passed.

```
bin/nial-sizer check build/opamp10 -j 2 --pending signoff/pending
```

## Operating points of the extracted block

Two findings of the design review are judged at an operating point of the block that the sign-off extracts, build/extracted/opamp10.spice. `make operating` runs both and writes build/opamp10/operating.md.

```
bin/nial-sizer operating build/extracted/opamp10.spice
```

| finding | deck in tests/cases/operating | corner | held to the limit |
|---|---|---|---|
| R10 | dummies.sp, the buffer at vcm | fast_cold_high | channel and junction currents of each of the input pair's dummies |
| R11 | resistor.sp, INP and OUT held at vlow | sf_cold_low | body current of each MR finger and its body's forward bias to either diffusion |

The tool finds the devices from their nets on every run, since Magic names the instances afresh with each layout. The tail is the well of the pfets gated by INP and INN. The pair's dummies are the pfets in that well with drain, gate and source on one net, which need not be the tail, so a dummy tied to the wrong rail is still judged. MR's fingers are the nfets gated by VDD. The currents are the BSIM4 operating values of the kit's model, read as @m.xdut.NAME.MODEL[id], [ibd], [ibs] and the like.

The limits and the reasons for them are in lib/nialsizer/operating.tcl. A finding whose netlist, deck or log cannot be read fails, and so does one with no device to judge. tests/operating.test runs the committed netlist, which passes, and two fault copies in tests/cases/operating, one with a pair dummy on VDD and one with MR between CC and OUT, which fail R10 and R11 in turn.

## Crossings and the input range

The crossings are the corners that the ranges allow beyond the specification's six. signoff/opamp10.crossings.toml adds them to the block's sign-off configuration as corners of its own, and is no part of the sign-off run. Each takes the specification's corner of its process and changes only what its name says.

| crossing | what changes |
|---|---|
| slow_cold_low | slow_hot_low at -40 C |
| fast_hot_low | fast_cold_high at 125 C and 2.25 V |
| fs_cold_low | fs_hot_high at -40 C and 2.25 V |
| sf_hot_high | sf_cold_low at 125 C and 2.75 V |
| slow_hot_low_passives_low | slow_hot_low with low passives |
| fast_cold_high_passives_high | fast_cold_high with high passives |
| fast_cold_high_bias_low | fast_cold_high with ibias_scale 0.8 |
| slow_hot_low_bias_high | slow_hot_low with ibias_scale 1.2 |

The design file names this file under its key crossings. The sizer then fails where MR's overdrive falls under 0.15 V at a crossing, at vcm or at either end of the input range, as at the corners, and report.md gives the overdrive and the predicted figures at each crossing.

`make crossings`, which CI does not run, extracts the layout and runs `nial-sizer crossings`. It runs the loop and slew benches at each crossing, and the loop bench at every corner of the specification with the input from 0.05 to 1.0 V in steps of 50 mV, through `signoff sim` on the extracted block. build/opamp10/crossings.md sets the predictions beside the simulated figures and gives the input range over which every binding row holds at every corner.

```
bin/nial-sizer crossings build/opamp10 -j 8 --pending signoff/pending
```

A binding row missed at a crossing, or at an input level inside the design's input_range, fails unless signoff/pending names it as crossing:BLOCK:CROSSING:ROW or input_range:BLOCK:CORNER:LEVEL:ROW. A level outside input_range only bounds the range that crossings.md states. A run that gives no value fails, and so do a run in which no row of its benches is judged and a pending row whose place now meets its row or that no run judges. Each crossing and each corner has its own `signoff sim` run, since a run that fails leaves no value of its row anywhere in that run.

## Datasheet plots

The loop and slew benches write their vectors beside each run with ngspice's wrdata, loop.data with the frequency, loop gain and phase, and slew.data with the time, input and output. `make plots`, which CI does not run, draws doc/opamp10_loop.png and doc/opamp10_slew.png with bin/plot-bench and gnuplot from the sign-off run's folders in build/signoff/opamp10/spec, at the corner of least GBW and the corner of least slew that the run's values.csv gives.

```
bin/plot-bench worst build/signoff/opamp10/spec/values.csv gbw
bin/plot-bench loop build/signoff/opamp10/spec/loop/slow_hot_low/loop.data build/plots/opamp10_loop.png
```

The script reads GBW and the phase margin, or both edges from 10 to 50 % of the step, from the vectors themselves, and a picture goes into doc/ only where that reading agrees with the sign-off's own figure within 1 %. A missing, empty or garbled vector file, one without the header that wrdata writes, one of fewer than ten points and a loop gain that never crosses 0 dB fail before gnuplot runs. tests/plot.test holds these cases and the pick of the worst corner in both orders.

## Yield

`make yield` runs `nial-sizer yield` with 30 samples from seed 1, the count that CI runs, and `make yield RUNS=1000` runs more, with SEED to start elsewhere. Each sample is one ngspice process that holds the loop, slew and supply benches at tt_low with the kit's mismatch on, in its own folder build/opamp10/yield/run_SEED with its deck, netlist, log and exit status. One circuit carries the three benches, its input at vcm for the operating point and the AC runs and stepped for the transient, so the sample's mismatch is drawn once.

The yield sizes the design again in memory, from the tables of --tables (build/lut by default), and runs only on that sizing. Where build/opamp10 holds a sizes.tcl, netlist, design.spice or bench that differs from it in more than the line naming its generator, the yield stops before any run and names the file, which `nial-sizer size DESIGN` writes again. A design that cannot be sized stops with the sizer's own error.

GNU parallel runs the folders, locally with -j.

```
bin/nial-sizer yield designs/opamp10.tcl --runs 1000 --seed 1 -j 8
bin/nial-sizer yield designs/opamp10.tcl --runs 1000 --seed 1 -j 8 --sshloginfile machines.txt
```

With an ssh login file, parallel copies each folder to the machine that takes it and brings it back, and each machine needs ngspice 45 and the kit under the same PDK_ROOT. We have not run this form. The tool prints a line as each run ends, and writes yield.csv with the seed, every figure and a pass or fail for each mismatch row, and count.txt with the passing samples. A run that fails, or prints a figure wrongly, counts as a failed sample and is named. bin/yield-count, an awk script that shares no code with the tool, counts the passing samples again from the raw logs, the exit status beside each and the limits file, and `make yield` fails unless the two counts agree.

Every option is checked before anything is written. The runs go into build/opamp10/yield.new, and only once yield.csv and count.txt are written there does it take the place of build/opamp10/yield. A yield that is stopped or fails leaves the earlier set as it was, and the next yield clears the unfinished yield.new. The swap is two renames, and a yield stopped between them leaves the earlier set whole in yield.old and the new one in yield.new.

## Unit cells

The cells in layout/cells/ are hand-written Magic files. A finger cell holds one gate finger 5 um wide with 0.3 um of source and drain, their contacts on metal1 and a gate contact pad above the diffusion. Its dummy joins gate, source and drain on metal1. Magic draws the thick-oxide marker from the medium-voltage device types when it writes GDS.

Both devices have a finger and a dummy at each of the eight lengths of the device tables, so the tiler can draw every length that the sizer picks. For one device the cells differ only in the gate's length. The tiler's tests place every pair in a small block that passes Magic's full rules and the ring check. `nial-sizer size` refuses a design whose longest length of a role has no finger and dummy cell of the role's device.

| cells | device | L | used in opamp10 by |
|---|---|---|---|
| pfet_finger_w5_l0p5, pfet_dummy_w5_l0p5 | pfet_g5v0d10v5 | 0.5 um | none |
| pfet_finger_w5_l0p6, pfet_dummy_w5_l0p6 | pfet_g5v0d10v5 | 0.6 um | none |
| pfet_finger_w5_l0p8, pfet_dummy_w5_l0p8 | pfet_g5v0d10v5 | 0.8 um | none |
| pfet_finger_w5_l1, pfet_dummy_w5_l1 | pfet_g5v0d10v5 | 1 um | M1, M2, M5, M7, M8 |
| pfet_finger_w5_l1p5, pfet_dummy_w5_l1p5 | pfet_g5v0d10v5 | 1.5 um | none |
| pfet_finger_w5_l2, pfet_dummy_w5_l2 | pfet_g5v0d10v5 | 2 um | none |
| pfet_finger_w5_l3, pfet_dummy_w5_l3 | pfet_g5v0d10v5 | 3 um | none |
| pfet_finger_w5_l4, pfet_dummy_w5_l4 | pfet_g5v0d10v5 | 4 um | none |
| nfet_finger_w5_l0p5, nfet_dummy_w5_l0p5 | nfet_g5v0d10v5 | 0.5 um | M6 |
| nfet_finger_w5_l0p6, nfet_dummy_w5_l0p6 | nfet_g5v0d10v5 | 0.6 um | MR |
| nfet_finger_w5_l0p8, nfet_dummy_w5_l0p8 | nfet_g5v0d10v5 | 0.8 um | none |
| nfet_finger_w5_l1, nfet_dummy_w5_l1 | nfet_g5v0d10v5 | 1 um | M3, M4 |
| nfet_finger_w5_l1p5, nfet_dummy_w5_l1p5 | nfet_g5v0d10v5 | 1.5 um | none |
| nfet_finger_w5_l2, nfet_dummy_w5_l2 | nfet_g5v0d10v5 | 2 um | none |
| nfet_finger_w5_l3, nfet_dummy_w5_l3 | nfet_g5v0d10v5 | 3 um | none |
| nfet_finger_w5_l4, nfet_dummy_w5_l4 | nfet_g5v0d10v5 | 4 um | none |
| mim_w10_l10 | cap_mim_m3_1 | 10 um | CC, bottom plate on metal3, top plate through via3 to metal4 |

## Layout

`make layout` runs the Magic tiler layout/tile.tcl on build/opamp10/sizes.tcl and writes opamp10.mag and opamp10.gds into build/opamp10/. Finger counts, lengths, rows and dummies all come from the sizes, so a new sizing gives a new layout without a hand edit. The tiler stops with the device's name when a key is missing, the pair's sides are no multiple of four or differ, a length has no unit cell, or the dummies in the sizes differ from the rows it draws.

The groups stand on both sides of one routing channel that runs up the middle of the block. On the output side cs stands below the Cc array and the sources above it, so OUT's trunk runs straight from M6 past the array's bottom plates to M7. The input side begins level with the array. MR stands beside the array alone, because its VDD and nz wires pass the lane of TAIL, and the load and the pair stand above it. The lanes hold the nets that only the input side reaches first and TAIL last of those that both sides reach, so no metal2 wire of one side crosses a wire of the other. The tiler checks this and stops, naming both nets, wherever a floorplan would break it.

| group | side | devices | pattern | rings, from the inside out |
|---|---|---|---|---|
| resistor | input, beside the Cc array | MR | one row | p-tap on NODE1 in the isolated p-well, n-tap on VDD over the deep n-well's edge, p-tap on VSS |
| load | input | M3, M4 | D ABBA D | p-tap on VSS |
| pair | input | M1, M2 | ABBA over BAAB | n-tap on TAIL in the pair's own n-well, p-tap on VSS |
| cs | output, below the Cc array | M6 | rows as the sizes give them | p-tap on VSS |
| sources | output, above the Cc array | M5, M7, M8 | rows as the sizes give them, M5 and M8 spread among M7's fingers | n-tap on VDD |

Every row ends on a dummy at both sides, tied to the potential of its well or substrate (TAIL in the pair, NODE1 in MR's p-well). Source, drain and gate buses run on metal2 along the rows and on across the channel to one metal3 trunk per net, and each ring joins its trunk from the end of its bottom side nearest the channel. The port labels sit on the trunks. CC's units stand in as many columns as the output side's widest group holds. Their bottom plates join the OUT trunk on metal3, and one metal4 strap over each row of units drops to MR's nz bus at the edge of the channel.

The widest group is folded into more rows until the block is at most twice as wide as it is high. The netlist carries two dummies for each row and LVS compares it with the layout, so lib/nialsizer/netlist.tcl fixes the rows of every group for both. It starts from rows of at most 64 fingers and estimates the block from the unit cells' pitch, l + 1 um a finger and 7.6 um a row, placed as the tiler places them. The pair and the load keep the rows of their patterns. The tiler writes the block's size into build/opamp10/tile.log, and a unit test holds the sized block within 2 to 1.

In the build of commit 554d97b the sources' 84 fingers take three rows, and the tiler's box measures 119.5 by 66.8 um with its sides 1.79 to 1, 8022 um² by the sign-off's area figure. In two rows the fold rule estimates the sides at 2.24 to 1. OUT carries 174 fF of wiring to the rails in the sign-off's extraction, against 532 fF in the single column of commit 3cefe74.

A group of more than three rows has a strip of its innermost ring's tap, contacts, li and metal1 across its whole width after every third row, joined to the ring at both ends. So every diffusion lies within 15 um of a tap, as the latch-up rules LU.2 and LU.3 of Magic's full DRC style ask.

We set the widths for the currents with the kit's average limits of 2.8 mA per um on metal2 and 6.8 mA per um on metal3. The buses are 0.6 um wide and the VDD, VSS and OUT trunks 2 um, so the heaviest buses, M6's drain and source on its one row with 0.39 mA at fs_hot_high in the sizer's prediction of commit 9886d5e, run at 0.65 mA per um. Each bus meets its trunk through a row of via2 cuts across the trunk's width.

`layout/render.py`, run with $PYTHON_EXE, draws a picture of the built GDS with the kit's KLayout layer colours. doc/opamp10.png is its picture of the build of commit 554d97b, drawn with the command below.

```
$PYTHON_EXE layout/render.py build/opamp10/opamp10.gds doc/opamp10.png
```

## Guard rings

`make check-rings` runs layout/rings.py with $PYTHON_EXE on the built GDS. It finds the transistors, and from each one's type and well the rings that it must have, without reading the tiler.

- Every NMOS gate lies in a hole of a closed p-tap ring, and every PMOS gate in one of a closed n-tap ring. Gates that share their innermost ring form a group.
- Every n-well not on VDD, and every deep n-well, lies in the hole of a closed p-tap ring. KLayout's netlist extraction finds each well's net from the labels that Magic writes on the metals.
- Each of these rings, with any strip across it, has a licon cut within 0.5 um of every point of its tap, and li and metal1 over its whole width.

Each open or missing ring is printed with its place in um and the words "guard ring missing", and the check exits non-zero. On opamp10 it checks 5 device groups, 2 wells and 7 rings. The n-tap ring over the deep n-well's edge is not among the rings it asks for, since it ties MR's n-well rather than guarding a device.

## Planted faults

signoff/opamp10.toml lists three faults, each a patch in tests/faults/ that the sign-off applies to a copy of the project before `make layout`.

| fault | what the patch does | must fail |
|---|---|---|
| half_cc | the sizes that the netlist and the layout are written from carry half the MIM units | spec:phase_margin |
| no_outer_ring | the tiler drops the p-tap ring outside the input pair's well | `make check-rings`, saying "guard ring missing" |
| no_pair_ring | the tiler drops the input pair's n-tap ring | `make check-rings`, saying "guard ring missing" |

## Wiring after layout

The sizer counts the wiring of the layout on every net where the extraction finds it. designs/opamp10.wiring.tcl holds each net's capacitance to the rails and each coupling between two nets above 10 fF, summed from the sign-off's extracted netlist, with the run, round and commit that it came from. The design file names it under its key wiring. The file is generated by `bin/nial-sizer wiring write` (lib/nialsizer/wiring.tcl) and committed. The method adds each figure to its node. The coupling from nz to OUT lies in parallel with Cc, so GBW, p2, the zero and both edges use Cc with it, and the check simulates the netlist with the same capacitors added.

`make wiring-loop` closes the loop. With the search's point held, each round sizes, lays out, extracts, and records the round in the file. A round whose extraction lies within 10 % of the file in every figure has converged and leaves the file's wiring as it was. Otherwise the file takes the new extraction and the next round starts. After three rounds without convergence the target fails. report.md prints the file's wiring and each round with its sizes.

```
make wiring-loop
bin/nial-sizer wiring compare designs/opamp10.tcl
```

The wiring stage of `make test` runs the compare on the extraction just built and fails beyond 10 %, so the committed file always belongs to the layout. After the sign-off run, `bin/nial-sizer extracted` sets the sizer's predictions beside the sign-off's figures on the extracted block at every corner, GBW, phase margin, both edges and current, with the check's tolerances. It also holds GBW within 3 % and each edge within 5 %, the plan's budget. It writes build/opamp10/extracted.md, and a miss fails unless signoff/pending names it as extracted:opamp10:CORNER:FIGURE.

```
bin/nial-sizer extracted build/opamp10 --runs build/signoff/opamp10/spec --pending signoff/pending
```

## Results

The sign-off run of `make test` on the block that `make layout` builds ends SIGNOFF PASS in the work tree at commit f618fe4, with the lock compared. It passes DRC, LVS and extraction, and holds every binding row on the extracted netlist at every corner and in 30 mismatch samples.

| cell | DRC | LVS | extraction | area | wiring |
|---|---|---|---|---|---|
| opamp10 | no violation | 169 devices and 6 ports match | passed | 8021.6 um² | 901.5 fF |

The stretch DC gain row is missed, 56.8 dB at fs_hot_high against 80 dB, and stands in signoff/pending with the other open items. Our datasheet "opamp10" in doc/ gives the rows of that run at every corner beside the schematic's and the prediction, the crossings, the input range, the yield, the plots and the layout.
