# Trimmed tables

The tables in tt_27/ are generated, not written by hand. trim.tcl cut them from a whole characterization of tt at 27 C (`make characterize`), keeping L 1 and 2 um, VSB 0, 0.4 and 0.8 V (every other plane of the nfet's seven), VDS 0.45, 0.6 and 0.8 V, and VGS from 0.3 to 2 V, with every column as characterized. The command that made them is

```
tclsh tests/cases/lut/trim.tcl build/lut/tt_27 tests/cases/lut/tt_27
```

The unit tests read them in place of a characterization, so that the lookup is tested without ngspice. They were cut again when the tables gained the columns vdsat, capbd, cgdo and cgso, and again when id, gm and gds became the values that the terminals see.

trim.tcl also writes tt_27/trim.tsv, which names what the tables keep of the characterization's grid. The reader holds a table to that part of the grid, and to the whole grid where no trim.tsv lies beside it.

The small tables under grid/ are generated too. grid_cases.tcl cuts them from the trimmed nfet table, keeping L 1 and 2 um, VSB 0, VDS 0.45, 0.6 and 0.8 V and VGS 0.9 to 0.96 V, four rows a plane. The command is

```
tclsh tests/cases/lut/grid_cases.tcl
```

| case | holds |
|---|---|
| intact | every plane of that grid |
| cut_after_length | the planes of L 1 um only |
| cut_in_plane | the file cut after two rows of the plane at L 2 um and VDS 0.6 V |
| cut_in_first_plane | the first two rows of the first plane |
| missing_vds_plane | every plane but those at VDS 0.6 V |
