# Benchmarks

We keep here the figures of the benchmark scripts in bench/, with the command and commit that made each. CI runs none of them. `make bench` installs strace and GNU time, which only these scripts use, and runs both.

## Library loads of a characterization

The plan asks for one library load per process and temperature pair, and the issue that built the characterization asks for at least eight times fewer loads than a sweep that starts one process per length, as the techsweep scripts of the gm/ID method do. `tclsh bench/characterize-loads.tcl` runs the tt_27 pair both ways, one process at a time, in build/bench/loads/. The baseline holds both devices at one length in each of its eight processes, with the same sweeps.

- Library loads are the opens of the combined library that strace sees.
- Wall time and peak memory come from GNU time in a second run of each process without strace. The baseline's wall time is the sum over its processes, and its peak is the largest of them.
- Only ngspice is measured. The tables are written the same way after either run.

The figures below are from that script at commit 9a5a773, on a machine with 8 cores and nothing else running.

| run | processes | library loads | wall | peak memory |
|---|---|---|---|---|
| as built, one process | 1 | 1 | 3.8 s | 77 MB |
| one process per L | 8 | 8 | 25.8 s | 77 MB |

The baseline loads the library 8 times as often and takes 6.75 times the wall time, at the same peak memory. Loading the library takes most of each process's time, and the 56 sweeps of all 16 fingers add less than a second to one load.

A whole `make characterize` of the seven pairs and the three MIM corners with `-j 2` took 36.5 s at commit ab29cc9, by the progress lines of the command, which include writing and reading back every table.
