# Benchmarks

We keep here the figures of the benchmark scripts in bench/, with the command and commit that made each. CI runs none of them. `make bench` installs strace and GNU time, which only these scripts use, and runs both.

## Library loads of a characterization

The plan asks for one library load per process and temperature pair, and the issue that built the characterization asks for at least eight times fewer loads than a sweep that starts one process per length, as the techsweep scripts of the gm/ID method do. `tclsh bench/characterize-loads.tcl` runs the tt_27 pair both ways, one process at a time, in build/bench/loads/. The baseline holds both devices at one length in each of its eight processes, with the same sweeps.

- Library loads are the opens of the combined library that strace sees.
- Wall time and peak memory come from GNU time in a second run of each process without strace. The baseline's wall time is the sum over its processes, and its peak is the largest of them.
- Only ngspice is measured. The tables are written the same way after either run.

The figures below are from that script at commit 6685102, on a machine with 8 cores, where one other short ngspice run of ours overlapped it for a few seconds.

| run | processes | library loads | wall | peak memory |
|---|---|---|---|---|
| as built, one process | 1 | 1 | 3.5 s | 77 MB |
| one process per L | 8 | 8 | 26.7 s | 77 MB |

The baseline loads the library 8 times as often and takes 7.64 times the wall time, at the same peak memory. An earlier run of the same measurement at commit 9a5a773 gave 3.8 s and 25.8 s, so the wall times move by some 10 % from run to run. A process with all 16 fingers takes about as long as one with two, 3.5 s against 3.3 s on average, so loading the library takes most of each process's time.

In the CI run of commit d34b551 on a clean clone held to 2 cores, `make characterize` of the seven pairs and the three MIM corners took 34.4 s by the command's last progress line, which includes writing and reading back every table. The whole CI run took 47 s. The grid has since gained two VDS planes and five columns. In the CI run of commit 04f37dd, also on a clean clone held to 2 cores, the same step took 57.4 s, and the whole CI run, which now sizes opamp10 twice, once in `make size` and once in the unit tests, took 178 s.

## Yield samples per minute

`tclsh bench/yield-rate.tcl` runs the same 8 samples from seed 1 twice in one call, with -j 1 and then -j 4, each in its own copy of the sized netlist under build/bench/yield/. A sample is one ngspice process with the loop, slew and supply benches.

The figures below are from that script at commit 67c9dbd, on a machine with 8 cores and no other run of ours.

| jobs | samples | wall | samples per minute |
|---|---|---|---|
| 1 | 8 | 52.7 s | 9.1 |
| 4 | 8 | 14.5 s | 33.2 |

Four jobs run 3.6 times as fast as one, close to the four processes, since the samples share nothing but the disk.
