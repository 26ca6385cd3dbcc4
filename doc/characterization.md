# Characterization

The sizer reads every device figure from tables that `nial-sizer characterize` sweeps in ngspice, with the same 5 um finger that the layout draws. This note says what the tables hold, how they are made and how the lookup reads them.

## Tables

`make characterize` runs `bin/nial-sizer characterize -j N --out build/lut`, with N the number of cores. One ngspice process runs for each process and temperature pair that a corner or a crossing uses, and each loads the kit's combined library once.

| pair | process | temperature | used by |
|---|---|---|---|
| tt_27 | tt | 27 C | tt, tt_low |
| ss_125 | ss | 125 C | slow_hot_low |
| ff_n40 | ff | -40 C | fast_cold_high |
| sf_n40 | sf | -40 C | sf_cold_low |
| fs_125 | fs | 125 C | fs_hot_high |
| ss_n40 | ss | -40 C | crossing at ss, -40 C |
| ff_125 | ff | 125 C | crossing at ff, 125 C |

Each pair leaves four tab-separated tables in build/lut/PAIR/, and the capacitor runs leave build/lut/mim.tsv.

| file | holds |
|---|---|
| nfet.tsv, pfet.tsv | the saturation grid, about 16 MB and 4 MB |
| nfet_triode.tsv, pfet_triode.tsv | the same columns at VDS 10 mV, for the nulling resistor |
| mim.tsv | the 10 by 10 um cap_mim_m3_1 unit at the low, nominal and high capacitor corners |

Every finger is sky130_fd_pr__nfet_g5v0d10v5 or sky130_fd_pr__pfet_g5v0d10v5 with W 5 um, nf 1, AD and AS 1.5 um² and PD and PS 10.6 um, which is what Magic extracts from the unit cells. A test holds these values to the diffusion drawn in both finger cells.

The grid is the plan's, with two more VDS planes at 25 and 50 mV. With the input at the low end of its range, 0.2 V, the sizer found M1 of opamp10 at about 70 mV across at fs_hot_high, which the plan's lowest plane of 0.1 V could not reach.

| axis | values |
|---|---|
| L | 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4 um, one finger each in the same deck |
| VGS | 0 to 3.7 V in 20 mV steps |
| VDS | 0.025, 0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.8, 1.0, 1.3, 1.6, 2.0, 2.5, 3.0, 3.7 V |
| VSB | 0, 0.4, 0.8, 1.2 V for the nfet by `alter` in the same process, 0 for the pfet |

The columns are l, vsb, vds, vgs, id, gm, gds, gmbs, vth, cgg, cgs, cgd, cdd, cdg, vdsat, capbd, cgdo and cgso, in SI units but for L in um. The model's cgg, cgs, cgd, cdd and cdg hold the intrinsic charges only. In the tt_27 nfet table at L 1 um, VGS 1 V and VDS 1 V, cdd is 0.008 fF against a drain junction capbd of 1.54 fF and an overlap cgdo of 1.57 fF, so the tables keep the junction and both overlaps as columns of their own and the sizer adds them where a node sees them. For the pfet the voltages are VSG, VSD and VBS, and ngspice itself gives its ID and Vth as positive magnitudes, so both devices read alike. cgs, cgd and cdg are the model's transcapacitances as ngspice reports them, which are negative. cdg, the drain charge's share of a gate step, feeds the gate's signal forward into the drain and gives a zero in the right half-plane, which the sizer's small-signal model keeps.

## Runs

Every ngspice run of the tool goes through one runner, which we use for all later steps too.

- Each run has its own folder with deck.sp, ngspice.log and a .spiceinit that holds the kit's spinit lines (`set ngbehavior=hsa`, `set ng_nomodcheck`) and `set num_threads=1`. ngspice also starts with OMP_NUM_THREADS=1.
- A run fails, naming its folder, on any log line with an error, an aborted or non-converged analysis, a singular matrix or a failed stepping, on a non-zero exit, and when the control block stops before its last line. The runner adds an echo as that last line to tell the two apart.
- An output file fails the run when a vector is missing or the row count differs from the sweep.
- Up to `-j` runs go at once, and a progress line follows each finished pair.

After a pair finishes, its sweep files become the four tables, which are then read back with the lookup's own reader. A plane that is missing or short fails the characterization there. The MIM table is written last and serves the Makefile as the mark of a whole run.

The library's process sections carry only the nominal MIM capacitor. The three MIM runs therefore include the capacitor parameter file of their corner with the capacitor models, and measure the unit's admittance at 1 MHz.

## Lookup

`nial-sizer lookup DEVICE --corner PAIR --l L --vds V (--gmid G | --vgs V) [--vsb V]` prints gm/ID, VGS, ID/W, gm·ro and fT. The Tcl package gives the same through `lut::point` and `lut::at_gmid`, with every stored column besides.

A lookup never extrapolates and never takes the nearest plane. L must be one of the drawn lengths, and a VGS, VDS or VSB outside the table is an error that names the axis, the value and the table's range. A corner must be a pair name such as tt_27 or ff_n40, and a pair that was not swept fails on its missing table.

Between grid points the lookup interpolates linearly between neighbouring planes, with three refinements that the plain form needed to come near ngspice.

- ID, gm, gds and gmbs change by decades along every axis, so they are interpolated on a log scale. Vth and the capacitances are interpolated as they are.
- Between two VDS planes, ID is the cubic that meets ID and its slope gds at both planes, and gds is that cubic's slope. gds falls tenfold from 0.1 to 0.45 V, which a straight line between planes overstates.
- Each VSB plane is read at the VGS that gives it the same VGS − Vth as the asked bias. The threshold at the asked VSB comes from the three nearest VSB planes, because the body effect bends it like a square root of VSB.

An early form of the lookup that interpolated plainly at fixed VGS read the nfet at L 1 um, VGS 0.91 V, VDS 0.52 V and VSB 0.2 V 61 % high in ID, 25 % in gm and 71 % in gds against the same operating point as the test below. That form was never committed, and the run is not kept as a script.

A table is read in two parts. On loading, the whole file is checked for its header, for cells that hold only the characters of numbers, for whole first and last rows in every plane, and for planes that follow one another and fill the grid. A plane's numbers are parsed only when a lookup first reads it, and a cell that is no number fails there, with its line. The sizer reads fewer than a third of the planes, and parsing a whole nfet table took about 1.2 s, which a sizing of some seconds cannot spare. A bias that lies on a VSB plane, as every bias of the sizer does, reads that plane at its own VGS, and the sizer's most frequent lookup, ID alone, is written out in its own procedure with the same arithmetic as the general one.

The inverse lookup samples gm/ID over the table's VGS points, takes the longest run in which the curve falls without a break, and halves the step that holds the target twenty times. A gm/ID above or below that run is an error, and a second crossing on the rising side in weak inversion is never taken. Each sampled curve and each point found is kept for the rest of the run, since the sizer asks for the same ones again and again. The longest run, not the run from the greatest value, is searched because at L of 2 um and above leakage lifts gm/ID near VGS 0 above the weak-inversion peak. In the tt_27 nfet table at L 2 um and VDS 0.45 V, gm/ID is 27.5 at VGS 0, falls to 17.3 at 0.42 V, rises to 18.6 at 0.74 V and only then falls through strong inversion.

## Accuracy

The unit tests compare the lookup in the trimmed tables of tests/cases/lut with a single-finger ngspice operating point at the same bias, at tt 27 C.

| device | L | VGS | VDS | VSB | limit on ID, gm and gds |
|---|---|---|---|---|---|
| nfet | 1 um | 0.91 V | 0.52 V | 0.2 V | 2 % |
| pfet | 2 um | 1.11 V | 0.7 V | 0 V | 2 % |

Both pass. `tclsh bench/lookup-accuracy.tcl` draws 40 nfet and 20 pfet biases at random (seed 7, L from the grid, VGS 0.55 to 1.75 V, VDS 0.12 to 3.62 V, nfet VSB 0 to 1.2 V) and compares them in one ngspice run. The figures below are from that script at commit a34c5eb, on tables that `make characterize` built at the same commit.

| device | points | worst ID | worst gm | worst gds | points over 2 % |
|---|---|---|---|---|---|
| nfet | 40 | 3.67 % | 3.32 % | 3.57 % | 5 |
| pfet | 20 | 0.20 % | 0.70 % | 1.71 % | 0 |

Four of the five nfet points over 2 % lie in weak inversion (gm/ID 18) between the VSB planes 0 and 0.4 V. By our estimate from a square-root body effect, the quadratic through three planes misses the threshold there by about 1 mV, which gm/ID of 18 turns into 2 % of ID. The fifth lies at VDS 0.25 V in strong inversion, 2.4 % low in gm. Every figure of the probe stays inside the plan's lookup budget of 5 % for gm and ID. Every nfet of opamp10 has its body on its source, M3, M4 and M6 on VSS and MR on node 1, so the sizer's own nfet lookups sit on the VSB 0 plane.

## MIM unit

The characterization at commit a34c5eb gave these values for the 10 by 10 um unit.

| capacitor corner | capacitance |
|---|---|
| low | 179.96 fF |
| nom | 206.05 fF |
| high | 234.06 fF |

The nominal value is 2 fF/um² over the drawn sides widened by the kit's dw of 0.15 um, (10.15 um)² · 2 fF/um² = 206.045 fF, and a test holds it there within 1 %.
