# Benchmarks

We keep here the figures of the benchmark scripts in bench/, with the command and commit that made each. CI runs none of them. `make bench` installs strace and GNU time, which only these scripts use, and runs all of them.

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

At commit f7b75f2 each plane is swept three times, at its VDS and 5 mV below and above it, for the terminal gds, and the nfet has seven VSB planes in place of four. We ran the script again at that commit, on cores 2 to 7 of the same machine while the CI run of the same commit held cores 0 and 1.

| run | processes | library loads | wall | peak memory |
|---|---|---|---|---|
| as built, one process | 1 | 1 | 15.1 s | 78 MB |
| one process per L | 8 | 8 | 41.4 s | 78 MB |

The library is still loaded once per pair. The sweeps now take most of the process's time, so the baseline with eight loads takes only 2.75 times as long. In that CI run, on a clean clone held to 2 cores, `make characterize` took 106.5 s by its last progress line, and the whole CI run 548 s. Writing a pair's tables from its sweep files takes some 10 s of one core, and the pairs are written one after another as they finish.

## Yield samples per minute

`tclsh bench/yield-rate.tcl` runs the same 8 samples from seed 1 twice in one call, with -j 1 and then -j 4, each in its own copy of the sized netlist under build/bench/yield/. A sample is one ngspice process with the loop, slew and supply benches.

The figures below are from that script at commit 67c9dbd, on a machine with 8 cores and no other run of ours.

| jobs | samples | wall | samples per minute |
|---|---|---|---|
| 1 | 8 | 52.7 s | 9.1 |
| 4 | 8 | 14.5 s | 33.2 |

Four jobs run 3.6 times as fast as one, close to the four processes, since the samples share nothing but the disk.

## One sizing of opamp10

At commit 3cefe74 one sizing of opamp10 took about 130 s, and the plan asks for a sizing at least ten times faster. `tclsh bench/size-speed.tcl` sizes opamp10 with the sizer of 3cefe74 and with that of the working tree in one call, one after the other and the old one first. `tclsh bench/size-speed.tcl N` sizes N times with each and reports every run and the least time of each.

- The old sizer runs from a git worktree of 3cefe74 in build/bench/size/3cefe74. The script adds it on its first call and reuses it after. Each sizer reads its own design file and limits.
- Both read the tables of the working tree, since the table format did not change. The script first copies build/lut into build/bench/size/tables, because a characterization that starts during the bench rewrites build/lut under a running sizer.
- Each sizing is its own process, held by taskset to the last core that the script may use, the same core for both. Each writes into its own folder, build/bench/size/sized-3cefe74 and build/bench/size/sized-working.
- Wall time is the script's clock around the process. User time comes from GNU time where it is installed.
- The script prints the fingers of every device and the units of Cc from both sizes.tcl files side by side, and names any device whose length differs.
- It exits with 1 if either sizing fails or writes no sizes.tcl.

The figures below are from `tclsh bench/size-speed.tcl 2` with the working tree at commit f62df3c, whose one uncommitted change renamed a variable in tests/block.test, on a machine with 8 cores, both sizers on core 7. No other run of ours was started during it. The load average over one minute was 1.09 before and 1.02 after.

| run | sizer | wall | user |
|---|---|---|---|
| 1 | 3cefe74 | 101.1 s | 79.9 s |
| 1 | working tree | 5.1 s | 4.6 s |
| 2 | 3cefe74 | 114.9 s | 90.2 s |
| 2 | working tree | 5.2 s | 4.8 s |

By the least time of each, the working tree sizes opamp10 20.0 times as fast by the wall clock and 17.2 times as fast by user time.

Both sizings give the same lengths, the same fingers on every device but M7, and 10 units of Cc. 3cefe74 raised M7 to 164 fingers for a short rising edge, while the working tree solves M7 to its p2 bound alone and gives it 162.

## The search of opamp10

The plan asks that a candidate cost seconds, so that `make search` can size a grid of a few thousand points outside CI. The figures below are the wall times that GNU time gave for `bin/nial-sizer search designs/opamp10.tcl -j 8` on a clean clone at each commit, on a machine with 8 cores, with the tables of build/lut. During the run at 76b1aa7 we ran tests/search.test four times beside it, each with two workers of its own for some seconds. No other run of ours used the machine during the run at 413a016.

| commit | grid points | sized | workers | wall | wall a sized candidate on one worker |
|---|---|---|---|---|---|
| 76b1aa7 | 2592 | 2592 | 8 | 11 min 45 s | 2.2 s |
| 413a016 | 1080 | 990 | 8 | 2 min 31 s | 1.2 s |

A `bin/nial-sizer size designs/opamp10.tcl` took 10.5 s of wall time at 79de5a0 on the same machine. A worker costs less a candidate, since it loads the tables once and writes no files for a candidate. We did not measure how the cost of a candidate spreads between refusals and whole sizings.
