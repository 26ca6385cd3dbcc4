Design review table
===================

The findings are those of "Design review of the architecture". Its first round, made on the first plan before any design work, gave R1 to R9 in the table just below, and the later rounds gave R10 to R25 in the sections that follow. The plan in "nial-sizer architecture" carries every fix. For each finding we keep the failing case, its severity, the fix and the test or run that covers it. A finding stands in signoff/pending under review:R1 to review:R25 until all of its tests run in CI.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R1
     - A replica stack biasing MR needs about 2.45 V at sf and ss -40 C with 2.25 V, so Rz rises to 0.5 MOhm and the phase margin falls near zero.
     - high
     - MR in an isolated p-well with its body on node 1 and its gate on VDD, and the sizer fails when MR's overdrive is under 0.15 V at any corner or crossing.
     - Written, with one run outside CI. tests/size.test holds MR's overdrive check just under and just over 0.15 V (size-overdrive-under, size-overdrive-over), and report.md gives the overdrive at every corner and at each crossing of signoff/opamp10.crossings.toml, at vcm and at both ends of the input range. tests/crossings.test sizes opamp10 with a crossing at fs -40 C and 2.2 V and asks that it fails on MR's overdrive (crossings-size-overdrive). ``make crossings`` runs the loop and slew benches at ss and fs -40 C with 2.25 V (slow_cold_low and fs_cold_low) on the extracted block, outside CI as the plan places it.
   * - R2
     - With the zero placed on p2, halving the built Cc still leaves 58 to 70 degrees, so the half_cc fault is not caught.
     - high
     - The reference method, with p2 at 2.3 GBW or beyond at the fastest corner, Rz only keeping gm6·Rz between 1.2 and 6, and a patch that halves the emitted Cc after sizing.
     - Written. report.md predicts the phase margin with Cc halved at every corner, and tests/size.test asks for it at all six. The half_cc fault halves the MIM units in the sizes that the netlist and the layout are written from, and the sign-off's faults check asks that it fails spec:phase_margin on the extracted block.
   * - R3
     - The lookup grid stops short of M7's VSD, of the VSB of MR and M11, and falls between planes for M6, so the sizer stops or snaps to a plane with a 20 to 70 % Rz error.
     - high
     - VDS planes to 3.7 V with 0.45 V among them, nfet VSB to 1.2 V, linear interpolation in VGS, VDS and VSB, and an error only outside the grid.
     - Written. In tests/lut.test a point just outside the grid fails on each of L, VGS, VDS and VSB, and tests/characterize.test checks that every deck sweeps VDS to 3.7 V with 0.45 V among its planes and nfet VSB to 1.2 V. tests/size.test sizes opamp10 from the characterized tables and predicts every figure at all six corners without a lookup off the grid (size-opamp10-corners).
   * - R4
     - A 20 to 80 % slew window on a 0.4 V step reads about 0.86 of Itail/Cc, since the pair stops slewing below Itail/gm1.
     - high
     - The slew bench steps between 0.2 and 0.65 V and measures 10 to 50 % of each edge, and the sizer predicts the bench's figure.
     - Written. The slew bench steps between 0.2 and 0.65 V and measures 10 to 50 % of each edge. check.md compares both edges with the sizer at all six corners, and the falling edge at tt with Itail/Cc within 15 %. tests/check.test reads both edges of a current-limited stand-in (check-slew-rise-slower, check-slew-fall-slower).
   * - R5
     - The library's process sections carry only the nominal MIM, so GBW and slew at slow_hot_low were predicted 12 % high with check at tt only.
     - medium
     - MIM density from the kit's capacitor parameter files at each corner, each specification corner with its own capacitor corner, and check at tt, slowest and fastest.
     - Written. tests/characterize.test runs the MIM unit at the low, nominal and high capacitor corners, asks for high above nominal above low, and holds the nominal unit within 1 % of 2 fF/um² over the drawn area widened by the kit's dw. check.md compares every predicted figure with ngspice at all six corners, each corner with its own capacitor corner.
   * - R6
     - The p2 expression dropped the C1·CL/Cc term, leaving gm6 6 to 10 % short and p2 at 2.1 rather than 2.3 GBW.
     - medium
     - The full expression gm6·Cc/(C1·CL + C1·Cc + CL·Cc).
     - Written. tests/size.test holds step 4's p2 to the hand-worked 1.5385e8 rad/s for gm6 2 mS, C1 0.5 pF, CL 10 pF and Cc 2 pF, where a missing C1·CL term reads 24 % high, and to within 2 % of the exact root of the same two-node circuit (size-p2-hand, size-p2-two-node).
   * - R7
     - The ring check asked only for a ring of each device's own type, so a missing p-tap ring outside the input pair's well passes it, LVS and DRC.
     - medium
     - Rings derived from the devices and wells in the GDS, including the outer ring of every well not on VDD and of the deep n-well.
     - Written. layout/rings.py derives the rings from the transistors and wells in the GDS and finds each well's net from the labels. The no_outer_ring and no_pair_ring faults each fail ``make check-rings`` with "guard ring missing" in the sign-off's faults check, and tests/rings.test holds the check to small cases that it draws, an open ring, a side without contacts or metal1, a well not on VDD without its outer ring and a deep n-well without one among them.
   * - R8
     - opamp10 reaches about 60 dB with the first lengths, and opamp50's binding 80 dB conflicts with 2.5 mA at L6 of 1 um, where fT limits p2.
     - high for opamp50
     - A gain step picks L from gm·ro at the worst corner, and opamp50's budget is run early at L6 of 0.5 to 0.8 um, with three recorded attempts if no point fits.
     - Half written. The gain step picks each length from gm·ro at the worst corner, report.md gives the predicted DC gain at every corner with its shortfall against the row, and check.md holds it within 3 dB of the loop bench at all six corners. The opamp50 budget note is not written.
   * - R9
     - CI time closes only just once opamp50 lands, and the yield pass loaded the library three times per sample.
     - medium
     - The yield runner measures loop, slew and supply in one process per sample, and characterization sweeps only the seven process and temperature pairs in use.
     - Written. ``.ci/run`` prints the CI time, and tests/characterize.test asserts seven characterization decks with one library load each. ``nial-sizer yield`` runs loop, slew and supply in one ngspice process per sample, one deck in one folder each, which tests/yield.test asserts (yield-deck, yield-seeds). CI runs its 30 samples, and ``make yield RUNS=1000`` at commit 67c9dbd ran 1000 in 17 min on 8 jobs.

Second review
-------------

R10 and R11 come from section "Second review" of "Design review of the architecture", a second reading of the plan against the specification made after the first arrays were laid out. Nothing was simulated for them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R10
     - The input pair's dummies, with gate, source and drain on the rail, sit in the tail-node well. At fast_cold_high with 2.75 V the tail is near 1.74 V, so each dummy's p+ drain is about 1 V above its well. The junction conducts around M5 and the vertical PNP injects into the substrate, which the MOS model does not show.
     - high
     - Every dummy sits on the potential of the well or substrate that holds it, so the pair's dummies are on TAIL in both layout and netlist.
     - Written. The LVS of the opamp10 block in the sign-off run matches the pair's dummies on TAIL, where the tiler and the netlist both put them. ``make operating`` runs the extracted block at fast_cold_high from tests/cases/operating/dummies.sp and finds no current in any pfet of the tail well with drain, gate and source on one net. In tests/operating.test a copy with one dummy on VDD fails it (operating-run-dummy-on-vdd).
   * - R11
     - With CC's top plate and MR's body both on node 1, MR sits between CC and OUT. At sf_cold_low with OUT at 0.2 V and node 1 near 1.06 V, MR's body is 0.86 V above its diffusion, so node 1 leaks into OUT and the n+, p-well and deep n-well NPN draws from VDD. LVS passes when netlist and layout share the wrong order, and the slew window misses the settled low level.
     - high
     - The branch runs node 1, MR, nz, CC, OUT. CC's top plate is on nz and its bottom plate on OUT, and MR's body stays on node 1.
     - Written. The LVS of the opamp10 block in the sign-off run matches nz as its own net, between MR's source and CC's top plate. ``make operating`` runs the extracted block at sf_cold_low with OUT held at 0.2 V from tests/cases/operating/resistor.sp and finds no body current and no forward-biased junction in any nfet gated by VDD. In tests/operating.test a copy with MR between CC and OUT fails it (operating-run-resistor-after-cc).

Changed parts
-------------

R12 and R13 come from section "Review of the changed parts" of the same document. One reviewer read the requirements and the plan after the fixes above and the opamp50 budget were added, and ran one operating point at slow_hot_low.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R12
     - The opamp50 budget point lies outside the method that the sizer applies. At slow_hot_low gm6·Rz is 11.1 against the window of 1.2 to 6, the Rz·C1 pole is at 70 MHz against the rule of 4·GBW (217 MHz), p2 is 1.6 to 1.7 GBW against 2.3, and VGS3 − VGS6 is 0.21 V. With Rz inside the window a three-node model gives 41 to 43 MHz, short of the 50 MHz row. Under the method the current at fs_hot_high is about 2.5 mA with Cc of 6 pF and 3.4 to 3.6 mA with 3 pF. The budget also left AD, AS, PD and PS at zero.
     - high
     - The plan keeps the method (p2 at 2.3 GBW, the Rz window, step 8) and treats the free point as a comparison outside it. opamp50's current row is named the likeliest to stay unmet, with Cc of 3, 4.5 and 6 pF as the first attempts. Every finger carries the unit cell's AD, AS, PD and PS.
     - Not written yet. The sizer's report.md for opamp50 at every corner with each rule's figure, beside the loop bench.
   * - R13
     - The top plate of cap_mim_m3_1 is reached only through via3 from met4, but routing stopped at met3. nz would be open and CC floating, and LVS would fail for every block.
     - medium
     - Routing stays on met1 to met3 with met4 for nz only. One met4 strap runs over the MIM array down to MR at its edge, and met3 keeps clear of the bottom plate on OUT.
     - Written. The tiler drops nz from MR's bus through via2 and via3 to one metal4 strap over each row of MIM units, and the LVS of the opamp10 block in the sign-off run matches nz as its own net.

Study of opamp10
----------------

R14 to R16 come from section "Study of opamp10" of the same document, a free ngspice study of the opamp10 topology over its six corners with 397 design points, ideal IBIAS and no extraction or mismatch.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R14
     - The study point, with 5 um fingers written as nf above 1, gave 84.2 dB and 75.9 degrees at tt with the kit's spinit lines (ngbehavior=hsa) and 82.5 dB and 77.2 degrees without. At fs_hot_high it gave 76.9 against 75.3 dB. A table, check or sign-off run that differs from the others in this one setting disagrees by 1.6 dB and 1.3 degrees on the same circuit.
     - medium
     - Every ngspice run of ours has the kit's spinit lines in its run folder, and signoff/NAME.toml sets them under [spice] init.
     - Written. Every ngspice run of the tool's runner writes ``set ngbehavior=hsa`` and ``set ng_nomodcheck`` into a .spiceinit in its run folder, and signoff/opamp10.toml sets the same two lines under [spice] init. In tests/characterize.test, test runner-good checks the run folder's .spiceinit and test runner-signoff-init compares the runner's lines with the sign-off's. The check runs the benches through the same runner, and the yield runs take the runner's run folders, whose .spiceinit tests/yield.test compares with the runner's lines (yield-seeds).
   * - R15
     - At slow_hot_low the rising edge of the slew bench read 13.0 V/us against 15.9 V/us from I7/(CL + Cc). Before the step node 1 sits at VGS6 (0.80 V) and M6 carries all of I7 (177 uA). Node 1 falls slowly, to 0.72 V 40 ns after the step, so M6 still conducts through the window. A sizer that predicts I7/(CL + Cc) is 22 % high and leaves I7 short of the row.
     - high
     - Step 12 predicts the rising edge with M6's remaining current over the 10 to 50 % window, taken from the tables. The check keeps its tolerance.
     - Written. check.md compares the predicted rising edge with the slew bench at all six corners, slow_hot_low among them.
   * - R16
     - With the input at 0.65 V and 2.25 V, M5 sat 0.13 to 0.22 V below its saturation voltage at every 2.25 V corner, and the tail current at sf_cold_low fell from 31 to 21 uA. A headroom check at vcm alone misses this.
     - medium
     - Step 13 holds M5 saturated at both ends of the bench range at every corner and reports the margin.
     - Written. report.md gives the headroom of every device at vcm, 0.2 and 0.65 V at every corner, and the sizer fails when M5 leaves saturation at either end (size-saturation-under, size-saturation-over). check.md compares VDS and VDSAT of every device at both ends with an operating point of the netlist at every corner, sf_cold_low among them.

The study's changes
-------------------

R17 to R20 come from section "Review of the study's changes" of the same document. One reviewer read the plan with R14 to R16 in it and ran short ngspice decks.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R17
     - With the spinit lines set, an nfet of W 300, nf 60, L 1 carries the same current as 60 single 5 um fingers at tt, but 6.2 % more at fs (VGS 0.95 V, VDS 1 V), 2.3 % more at ss and 3.2 % less at sf. The kit's subcircuit scales its corner Vth shift with the total width. A check at tt, slowest and fastest misses the fs error, which breaks the 5 % lookup budget.
     - high
     - Every netlist, bench and yield deck writes each finger as its own instance with nf = 1, as the layout extracts, and the check runs at every corner of the specification.
     - Written. tests/size.test fails unless every MOS instance of netlist/opamp10.spice has W 5, nf 1 and the unit cell's junctions (size-netlist-fingers). The benches and the yield decks instantiate that netlist, and check.md covers all six corners.
   * - R18
     - Step 12 as first written began the rising edge with node 1 near VDD, which gives a negative slew rate from the tables, and any DC point has I6 equal to I7. Rebuilt at slow_hot_low, node 1 went from 0.80 V before the step to 0.685 V at 10 % and 0.614 V at 50 %, M6 carried 40 and 15 uA, and the edge read 13.2 V/us. Step 5 still sized I7 from SR·(CL + Cc), 18 % above the bench.
     - medium
     - Step 12 integrates node 1 and OUT in small time steps with currents and capacitances from the tables, and step 5 sizes I7 from the same prediction.
     - Written. The sizer integrates node 1, OUT and the bias node with the table currents of M4, M5, M6, M7 and M8, and step 5 raises the currents by that prediction. tests/size.test holds the integration to hand-worked cases with constant currents, with the bias node, and to an RC charge (size-edge-two-node, size-edge-bias-node, size-edge-charging), and check.md compares the rising edge with the bench at all six corners.
   * - R19
     - The check compared the slew figure with Itail/Cc, but sr_vus is the slower edge. Here that is the rising one, set by M7, at 13.2 V/us against an Itail/Cc of 25.6 V/us. A tolerance wide enough to pass this catches neither a factor of 2 nor a swapped edge.
     - medium
     - The falling edge is compared with Itail/Cc and the rising edge with a hand integration of step 12, and check.md says which edge sets sr_vus.
     - Written. check.md compares the falling edge with Itail/Cc at tt and both edges with the sizer at every corner, and says which edge sets sr_vus at each corner. In tests/check.test the two edges swapped fail every slew comparison (check-swapped-edges).
   * - R20
     - The study points break more of the method than the plan said. The input pair runs at gm/ID 5 to 7, gm6·Rz is near 20, and M5 is in triode at vcm at sf_cold_low (VSD 0.326 V against VDSAT 0.386 V), so the 80 dB and half_cc conclusions say nothing certain about our design. The 0.71 V input limit was also up to 60 mV optimistic, with VSG1 at 1.30 to 1.35 V at gm/ID 12.
     - low
     - The plan names every rule that each study point breaks, takes the half_cc margin from the sizer's prediction and the fault run, and gives the input limit as 0.65 to 0.69 V, held by step 13.
     - Written. report.md gives the headroom at 0.65 V at all six corners, and the half_cc margin comes from its prediction and the fault run, which the sign-off's faults check asks to fail spec:phase_margin.

The same round found that cap_mim_m3_1 ignores ``mult=``, so four units written with mult=4 read 206 fF, as one. Step 1 of the sizing method therefore writes one instance per drawn MIM unit. tests/size.test fails on any ``m=`` or ``mult=`` in netlist/opamp10.spice and asks for one cap_mim_m3_1 instance per unit (size-netlist-mult, size-netlist-mim).

Search and wiring
-----------------

R21 to R25 come from section "Third review: the search and the wiring loop" of the same document. Before it the sizer of 3cefe74 was measured in scratch clones, and one reviewer read the changed plan, ran one sizer script on the landed tables and one ngspice deck at slow_hot_low. R21 to R25 are built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R21
     - The method gave the rising edge to I7, and the passes raised both currents when the edge was short. In ngspice at slow_hot_low the 3cefe74 block read 11.47 V/us, 11.17 V/us with M7 at 222 fingers and 14.25 V/us with M5 at 18, so the edge follows the tail. The 1036 uA sizing with the extracted wiring was spent on M7.
     - high
     - Step 3 sizes the tail as the largest of the GBW need and both edges, step 5 sizes I7 from p2 alone, and each current is solved down as well as up to the least count that meets its own rule.
     - Written. tests/size.test solves stand-in rules from above and from below with the binding corner in both orders (size-count-overshoot, size-count-short), asks that M5 and M7 of opamp10 each end one step above a count that misses its rule (size-opamp10-least-counts), and sizes the hand-chosen design of tests/cases/size with the wiring of the 3cefe74 extraction, where M5 grows and M7 stays the least count that holds p2 (size-wiring-tail). tests/edge.test sets the change of the rising edge per finger of M5 and of M7 in ngspice at slow_hot_low beside the sizer's.
   * - R22
     - A search key in the design file puts the search inside ``nial-sizer size``, which ``make``, every fault build and CI run, and a grid of a few thousand points takes hours.
     - high
     - ``nial-sizer search`` writes a committed point file with its grid, sample, seed, commit and counts, and ``size`` sizes that one point. CI runs the search only on small grids in the unit tests.
     - Written. tests/search.test runs ``nial-sizer size`` on opamp10 and fails unless it sizes exactly one candidate, the point of its point file (search-size-one-candidate), and asks that the sizing of that point predicts the worst current, DC gain and phase margin that the search recorded (search-opamp10-reproduced). The search itself runs on a four-point grid with two workers (search-run-case). ``make test`` prints the time of each stage, which ``.ci/run`` shows.
   * - R23
     - A wiring loop that searches again in each round can jump to other discrete choices, take its wiring from another layout, and cycle.
     - medium
     - The discrete choices stay fixed after the search, each round re-solves the currents only, and the loop converges within 10 % of the committed wiring or fails after three rounds.
     - Written. ``make wiring-loop`` sizes with the point file held, lays out, extracts, and records each round in the wiring file, which report.md prints. tests/wiring.test takes an extraction just inside and just past 10 % of the file on both sides (wiring-compare-inside, wiring-compare-past), a file just past 10 % below the extraction and one just inside (wiring-compare-file-low), a converged round that keeps the file's wiring (wiring-next-keeps) and a round out of order (wiring-next-order). The ``wiring`` stage of ``make test`` compares the fresh extraction with the committed file and fails beyond 10 %.
   * - R24
     - The search ranges over every drawn length, but layout/cells holds cells for a few lengths only, so a kept point could stop the tiler.
     - medium
     - The grid takes only lengths with both a finger and a dummy cell, and layout/cells holds both cells of both devices at all eight lengths of the tables.
     - Written. tests/size.test refuses a longest length without cells and names the rule (size-refuses-no-cells), finds cells only where both exist (size-cells) and gives the gain step only those lengths (size-drawable, size-gain-step-longest). tests/tile.test fails unless every type and length in build/opamp10/sizes.tcl and in the tile cases has both cells (tile-cells-drawn), has the tiler refuse a length without cells (tile-no-unit-cell), and tiles every new cell in three small blocks that pass Magic's full rules and the ring check (tile-short-drc, tile-medium-drc and tile-long-drc, each with its -builds and -rings test). tests/characterize.test ties the diffusion of all 32 cells to the tables' AD, AS, PD and PS (finger-junctions).
   * - R25
     - With an odd Cc count the half_cc patch halves by integer division (5 units to 2), while step 11 predicts at exactly Cc/2.
     - low
     - Step 1 rounds Cc to an even number of units.
     - Written. tests/size.test rounds 7.28 and 6.79 units to 8 and 6 (size-cc-even), refuses an odd count given by hand in the design file (size-cc-odd-by-hand) and asks for an even count in opamp10 (size-opamp10-cc-units). tests/search.test refuses a grid with an odd count (search-grid-odd-units). report.md states the unit count of the half_cc run.
