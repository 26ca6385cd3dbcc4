# Trimmed tables

The tables in tt_27/ are generated, not written by hand. trim.tcl cut them from a whole characterization of tt at 27 C (`make characterize`), keeping L 1 and 2 um, VSB 0, 0.4 and 0.8 V (every other plane of the nfet's seven), VDS 0.45, 0.6 and 0.8 V, and VGS from 0.3 to 2 V, with every column as characterized. The command that made them is

```
tclsh tests/cases/lut/trim.tcl build/lut/tt_27 tests/cases/lut/tt_27
```

The unit tests read them in place of a characterization, so that the lookup is tested without ngspice. They were cut again when the tables gained the columns vdsat, capbd, cgdo and cgso, and again when id, gm and gds became the values that the terminals see.
