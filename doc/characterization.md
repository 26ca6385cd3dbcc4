# Characterization

The sizer reads every device figure from tables that `nial-sizer characterize` sweeps in ngspice, with the same 5 um finger that the layout draws. This note says what the tables hold, how they are made and how the lookup reads them.

## Tables

`make characterize` runs `bin/nial-sizer characterize -j N --out build/lut`, with N the number of cores. One ngspice process runs for each process and temperature pair that a corner or a crossing uses, and each loads the kit's combined library once.

| pair | process | temperature | used by |
|---|---|---|---|
| tt_27 | tt | 27 C | tt, tt_low |
| ss_125 | ss | 125 C | slow_hot_low and the crossings slow_hot_low_passives_low and slow_hot_low_bias_high |
| ff_n40 | ff | -40 C | fast_cold_high and the crossings fast_cold_high_passives_high and fast_cold_high_bias_low |
| sf_n40 | sf | -40 C | sf_cold_low |
| fs_125 | fs | 125 C | fs_hot_high |
| ss_n40 | ss | -40 C | the crossing slow_cold_low |
| ff_125 | ff | 125 C | the crossing fast_hot_low |
| fs_n40 | fs | -40 C | the crossing fs_cold_low |
| sf_125 | sf | 125 C | the crossing sf_hot_high |

Each pair leaves four tab-separated tables in build/lut/PAIR/, and the capacitor runs leave build/lut/mim.tsv.

| file | holds |
|---|---|
| nfet.tsv, pfet.tsv | the saturation grid, about 28 MB and 4 MB |
| nfet_triode.tsv, pfet_triode.tsv | the same columns at VDS 10 mV, for the nulling resistor |
| mim.tsv | the 10 by 10 um cap_mim_m3_1 unit at the low, nominal and high capacitor corners |

Every finger is sky130_fd_pr__nfet_g5v0d10v5 or sky130_fd_pr__pfet_g5v0d10v5 with W 5 um, nf 1, AD and AS 1.5 um² and PD and PS 10.6 um, which is what Magic extracts from the unit cells. A test holds these values to the diffusion drawn in both finger cells.

The grid is the plan's, with two more VDS planes at 25 and 50 mV and three more nfet VSB planes at 0.2, 0.6 and 1.0 V. With the input at the low end of its range, 0.2 V, the sizer found M1 of opamp10 at about 70 mV across at fs_hot_high, which the plan's lowest plane of 0.1 V could not reach. The VSB planes are explained under Accuracy.

| axis | values |
|---|---|
| L | 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4 um, one finger each in the same deck |
| VGS | 0 to 3.7 V in 20 mV steps |
| VDS | 0.025, 0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.8, 1.0, 1.3, 1.6, 2.0, 2.5, 3.0, 3.7 V |
| VSB | 0 to 1.2 V in steps of 0.2 V for the nfet by `alter` in the same process, 0 for the pfet |

The columns are l, vsb, vds, vgs, id, gm, gds, gmbs, vth, cgg, cgs, cgd, cdd, cdg, vdsat, capbd, cgdo and cgso, in SI units but for L in um. id, gm and gds are the values that the terminals see, described below, and every other column is the model's own. The model's cgg, cgs, cgd, cdd and cdg hold the intrinsic charges only. In the tt_27 nfet table at L 1 um, VGS 1 V and VDS 1 V, cdd is 0.008 fF against a drain junction capbd of 1.54 fF and an overlap cgdo of 1.57 fF, so the tables keep the junction and both overlaps as columns of their own and the sizer adds them where a node sees them. For the pfet the voltages are VSG, VSD and VBS, and ngspice itself gives its ID and Vth as positive magnitudes, so both devices read alike. cgs, cgd and cdg are the model's transcapacitances as ngspice reports them, which are negative. cdg, the drain charge's share of a gate step, feeds the gate's signal forward into the drain and gives a zero in the right half-plane, which the sizer's small-signal model keeps.

## Terminal values

The model's id, gm and gds describe the channel alone. The drain also passes the impact-ionisation current isub to the body, and the drain junction passes its own current, which in ngspice includes a gmin of 1 pS. Every device of our blocks has its body on a fixed node, so both currents flow through the drain terminal and load the node that the drain drives. The tables therefore hold

- id as the model's id plus isub less the junction current ibd,
- gm as the model's gm plus the slope of isub along VGS, taken over the neighbouring VGS points,
- gds as the model's gds plus the junction's gbd plus the change of isub between two more sweeps of each plane, 5 mV below and 5 mV above it.

isub grows with VDS. In the check of the CI run of commit f7b75f2, M7 of opamp10 at fast_cold_high, with 2.3 V across it, reads 44.0 uS of terminal gds in its 162 fingers. In an uncommitted run of the check during this change, which still read the model's own values, the same M7 read 27.9 uS. The predicted DC gain in that CI run lies within 0.3 dB of the loop bench at every corner. It matters wherever a device sits at a large VDS, which in opamp10 is M7. The pair, the mirror and M6 sit at 1 V or less, where isub is small.

A unit test sets the 2 um pfet at ss_125 (VSG 1.019 V, VSD 1 V, the finger's junctions) against a one-finger AC run in ngspice. The terminal gds there is 6.71e-8 S against the model's 5.56e-8 S, and the table reads it within 2 %. Where the channel carries less than the junction, some pA to tens of pA, the terminal id is the junction's, so gm/ID falls towards VGS 0 instead of rising.

The tables leave out the model's gate-induced drain leakage, which we read at 1.6 fA in an uncommitted probe of the 0.5 um nfet at ss_125 with VGS 0, VDS 3.7 V and VSB 1 V, and gmbs stays the model's own.

The check reads ID, gm and gds of every device the same way, from one finger set at the VGS, VDS and VBS that the supply bench gave the device's first finger, with an AC run at 1 Hz on its drain and on its gate.

## Runs

Every ngspice run of the tool goes through one runner, which we use for all later steps too.

- Each run has its own folder with deck.sp, ngspice.log and a .spiceinit that holds the kit's spinit lines (`set ngbehavior=hsa`, `set ng_nomodcheck`) and `set num_threads=1`. ngspice also starts with OMP_NUM_THREADS=1.
- A run fails, naming its folder, on any log line with an error, an aborted or non-converged analysis, a singular matrix or a failed stepping, on a non-zero exit, and when the control block stops before its last line. The runner adds an echo as that last line to tell the two apart.
- An output file fails the run when a vector is missing or the row count differs from the sweep.
- Up to `-j` runs go at once, and a progress line follows each finished pair.
- `-j` and `--out` are checked before anything in the output folder is touched, and a bad value fails with the option's name and exit code 2.

After a pair finishes, its sweep files become the four tables. Each is read back with the lookup's own reader before it is written, so a plane that is missing or short fails the characterization there and the pair keeps its old tables. The four tables are then written beside their places and renamed into them, so that a kill leaves each table old or new, never cut. The MIM table replaces the old one only after every run has finished, and serves the Makefile as the mark of a whole run.

A run that fails or is killed leaves mim.tsv as it was. The Makefile's `.DELETE_ON_ERROR` then leaves it too, and the next `make characterize` runs again. The pairs that finished before the failure already hold their new tables. A kill while a table is being written can leave a cut NAME.new beside it, which nothing reads and the next run overwrites.

The library's process sections carry only the nominal MIM capacitor. The three MIM runs therefore include the capacitor parameter file of their corner with the capacitor models, and measure the unit's admittance at 1 MHz.

## Lookup

`nial-sizer lookup DEVICE --corner PAIR --l L --vds V (--gmid G | --vgs V) [--vsb V]` prints gm/ID, VGS, ID/W, gm·ro and fT. The Tcl package gives the same through `lut::point` and `lut::at_gmid`, with every stored column besides.

A lookup never extrapolates and never takes the nearest plane. L must be one of the drawn lengths, and a VGS, VDS or VSB outside the table is an error that names the axis, the value and the table's range. A corner must be a pair name such as tt_27 or ff_n40, and a pair that was not swept fails on its missing table.

Between grid points the lookup interpolates linearly between neighbouring planes, with three refinements that the plain form needed to come near ngspice.

- ID, gm, gds and gmbs change by decades along every axis, so they are interpolated on a log scale. Vth and the capacitances are interpolated as they are.
- Between two VDS planes, ID is the cubic that meets ID and its slope gds at both planes, and gds is that cubic's slope. gds falls tenfold from 0.1 to 0.45 V, which a straight line between planes overstates.
- Each VSB plane is read at the VGS that gives it the same VGS − Vth as the asked bias. The threshold at the asked VSB comes from the three nearest VSB planes, because the body effect bends it like a square root of VSB.

An early form of the lookup that interpolated plainly at fixed VGS read the nfet at L 1 um, VGS 0.91 V, VDS 0.52 V and VSB 0.2 V 61 % high in ID, 25 % in gm and 71 % in gds against the same operating point as the test below. That form was never committed, and the run is not kept as a script.

A table is read in two parts. On loading, the whole file is checked for its header, for cells that hold only the characters of numbers, for whole first and last rows in every plane, and for planes that follow one another and hold the grid that the characterization sweeps, every length, VSB and VDS plane and VGS point of it. A table cut after a length's last plane therefore fails and names the lengths it lacks. The trimmed tables of the unit tests name the part of the grid they keep in a trim.tsv beside them. A plane's numbers are parsed only when a lookup first reads it, and a cell that is no number fails there, with its line. The sizer reads fewer than a third of the planes, and parsing a whole nfet table took about 1.2 s, which a sizing of some seconds cannot spare. A bias that lies on a VSB plane, as every bias of the sizer does, reads that plane at its own VGS, and the sizer's most frequent lookup, ID alone, is written out in its own procedure with the same arithmetic as the general one.

The inverse lookup samples gm/ID over the table's VGS points, takes the longest run in which the curve falls without a break, and halves the step that holds the target twenty times. A gm/ID above or below that run is an error, and a second crossing on the rising side in weak inversion is never taken. Each sampled curve and each point found is kept for the rest of the run, since the sizer asks for the same ones again and again. The longest run, not the run from the greatest value, is searched because at L of 2 um and above the curve rises again after weak inversion. In the tt_27 nfet table at L 2 um and VDS 0.45 V, gm/ID is 6.6 at VGS 0, where the junction's current outweighs the channel's, 17.3 at 0.42 V and 18.6 at 0.74 V, and only then falls through strong inversion. With the model's own id it read 27.5 at VGS 0.

## Accuracy

The unit tests compare the lookup with one finger in ngspice at the same bias, whose terminal ID comes from its operating point and whose gm and gds come from an AC run at 1 Hz. The first two read the trimmed tables of tests/cases/lut, the third the tables of the build.

| device | corner | L | VGS | VDS | VSB | limit |
|---|---|---|---|---|---|---|
| nfet | tt_27 | 1 um | 0.91 V | 0.52 V | 0.2 V | 2 % on ID, gm and gds |
| pfet | tt_27 | 2 um | 1.11 V | 0.7 V | 0 V | 2 % on ID, gm and gds |
| pfet | ss_125 | 2 um | 1.019 V | 1 V | 0 V | 2 % on gm and gds, and the terminal gds 10 % or more above the model's |

All three pass. `tclsh bench/lookup-accuracy.tcl` draws 40 nfet and 20 pfet biases at random (seed 7, L from the grid, VGS 0.55 to 1.75 V, VDS 0.12 to 3.62 V, nfet VSB 0 to 1.2 V) and compares them with the same terminal values, in one ngspice run for each of tt_27, ss_125 and ff_n40. The figures below are from that script at commit f7b75f2, on tables that `make characterize` built from the same sources.

| corner | device | points | worst ID | worst gm | worst gds | points over 1 % | points over 5 % |
|---|---|---|---|---|---|---|---|
| tt_27 | nfet | 40 | 0.87 % | 2.13 % | 1.00 % | 2 | 0 |
| tt_27 | pfet | 20 | 0.20 % | 1.18 % | 0.67 % | 1 | 0 |
| ss_125 | nfet | 40 | 0.59 % | 1.95 % | 1.18 % | 2 | 0 |
| ss_125 | pfet | 20 | 0.10 % | 1.00 % | 0.59 % | 0 | 0 |
| ff_n40 | nfet | 40 | 1.21 % | 2.39 % | 1.19 % | 4 | 0 |
| ff_n40 | pfet | 20 | 0.49 % | 1.46 % | 0.97 % | 1 | 0 |

Every point lies inside the plan's lookup budget of 5 %, and 10 of 180 lie past 1 %.

- With the nfet's VSB planes at 0, 0.4, 0.8 and 1.2 V, the review of 3cefe74 counted 17 of 180 points past 1 % against the model's own values. 14 of them lay in weak inversion between the planes 0 and 0.4 V, where ID read up to 5.3 % high at ff_n40. By our estimate from a square-root body effect, the quadratic through three planes misses the threshold there by about 1 mV, which a gm/ID above 20 turns into several % of ID. With planes every 0.2 V the worst of these points reads 1.21 % high.
- The worst gm, 2.1 to 2.4 % low at every corner, is one strong-inversion nfet bias at VDS 0.25 V, between the planes 0.2 and 0.3 V.
- Every nfet of opamp10 has its body on its source, M3, M4 and M6 on VSS and MR on node 1, so the sizer's own nfet lookups sit on the VSB 0 plane. The planes serve later blocks whose bodies sit off their sources.

The characterization's time is given in our note "Benchmarks".

## MIM unit

The characterization at commit a34c5eb gave these values for the 10 by 10 um unit.

| capacitor corner | capacitance |
|---|---|
| low | 179.96 fF |
| nom | 206.05 fF |
| high | 234.06 fF |

The nominal value is 2 fF/um² over the drawn sides widened by the kit's dw of 0.15 um, (10.15 um)² · 2 fF/um² = 206.045 fF, and a test holds it there within 1 %.
