Design review table
===================

The findings are those of "Design review of the architecture", made on the first plan before any design work. The plan in "nial-sizer architecture" carries every fix below. For each finding we keep the failing case, its severity, the fix and the test or run that covers it. A finding stands in signoff/pending under review:R1 to review:R9 until all of its tests run in CI.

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
     - Not written yet. A unit test of the overdrive check just past 0.15 V on both sides, and ``make crossings`` at ss and fs -40 C with 2.25 V.
   * - R2
     - With the zero placed on p2, halving the built Cc still leaves 58 to 70 degrees, so the half_cc fault is not caught.
     - high
     - The reference method, with p2 at 2.3 GBW or beyond at the fastest corner, Rz only keeping gm6·Rz between 1.2 and 6, and a patch that halves the emitted Cc after sizing.
     - Not written yet. The half_cc fault failing spec:phase_margin, and the half-Cc margin that report.md predicts.
   * - R3
     - The lookup grid stops short of M7's VSD, of the VSB of MR and M11, and falls between planes for M6, so the sizer stops or snaps to a plane with a 20 to 70 % Rz error.
     - high
     - VDS planes to 3.7 V with 0.45 V among them, nfet VSB to 1.2 V, linear interpolation in VGS, VDS and VSB, and an error only outside the grid.
     - Half written. In tests/lut.test a point just outside the grid fails on each of L, VGS, VDS and VSB, and tests/characterize.test checks that every deck sweeps VDS to 3.7 V with 0.45 V among its planes and nfet VSB to 1.2 V. The test that sizes opamp10 at every corner without an out-of-grid error waits for the sizer.
   * - R4
     - A 20 to 80 % slew window on a 0.4 V step reads about 0.86 of Itail/Cc, since the pair stops slewing below Itail/gm1.
     - high
     - The slew bench steps between 0.2 and 0.65 V and measures 10 to 50 % of each edge, and the sizer predicts the bench's figure.
     - Not written yet. The slew comparison of ``nial-sizer check`` at three corners, and a hand check of the bench against Itail/Cc.
   * - R5
     - The library's process sections carry only the nominal MIM, so GBW and slew at slow_hot_low were predicted 12 % high with check at tt only.
     - medium
     - MIM density from the kit's capacitor parameter files at each corner, each specification corner with its own capacitor corner, and check at tt, slowest and fastest.
     - Half written. tests/characterize.test runs the MIM unit at the low, nominal and high capacitor corners, asks for high above nominal above low, and holds the nominal unit within 1 % of 2 fF/um² over the drawn area widened by the kit's dw. check.md at three corners waits for ``nial-sizer check``.
   * - R6
     - The p2 expression dropped the C1·CL/Cc term, leaving gm6 6 to 10 % short and p2 at 2.1 rather than 2.3 GBW.
     - medium
     - The full expression gm6·Cc/(C1·CL + C1·Cc + CL·Cc).
     - Not written yet. A unit test against a hand-worked two-node case.
   * - R7
     - The ring check asked only for a ring of each device's own type, so a missing p-tap ring outside the input pair's well passes it, LVS and DRC.
     - medium
     - Rings derived from the devices and wells in the GDS, including the outer ring of every well not on VDD and of the deep n-well.
     - Not written yet. The no_outer_ring and no_pair_ring faults, each failing ``make check-rings``.
   * - R8
     - opamp10 reaches about 60 dB with the first lengths, and opamp50's binding 80 dB conflicts with 2.5 mA at L6 of 1 um, where fT limits p2.
     - high for opamp50
     - A gain step picks L from gm·ro at the worst corner, and opamp50's budget is run early at L6 of 0.5 to 0.8 um, with three recorded attempts if no point fits.
     - Not written yet. The gain prediction of report.md against the loop bench, and the opamp50 budget note.
   * - R9
     - CI time closes only just once opamp50 lands, and the yield pass loaded the library three times per sample.
     - medium
     - The yield runner measures loop, slew and supply in one process per sample, and characterization sweeps only the seven process and temperature pairs in use.
     - Partly. ``.ci/run`` prints the CI time, and tests/characterize.test asserts seven characterization decks with one library load each. The yield runner's one process per sample waits for ``nial-sizer yield``.
