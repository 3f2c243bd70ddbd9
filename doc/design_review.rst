Design review
=============

The review was made on the oswirepath architecture before any design work, and these rows
track its nine findings.

.. list-table::
   :header-rows: 1
   :widths: 8 32 8 29 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A path that misses 10% under a stress scenario needs a pending row, yet the locked
       list allows only narrowing rows and an accuracy gate may never stand on it. CI replays
       only its sample, so a listed miss that starts to pass elsewhere is never judged there.
     - high
     - Nominal (rho4) paths are an accuracy gate with no pending rows. Misses under rho1,
       rho2, rho3 and rho5 are listed as ``stress:SCENARIO/DESIGN/LENGTH``, narrowed from
       the locked ``stress:*``. The full study judges every row and CI the rows of its
       sample.
     - Comes with the stress rows of the resistivity study, held open by ``stress:*``.
   * - 2
     - The kit's grids stop short of the study. BUFx8 starts at 5.76 fF but drives 0.34 to
       2 fF on M1, and a 200 um metals 2-3 net at rho5 gives about 1.7 ns and 33.9 fF
       against 320 ps and 23.04 fF. OpenSTA extrapolates there, and the study would blame
       resistivity for it.
     - high
     - Slews run to 2560 ps and loads from 0.36 to 46.08 fF (BUFx8 from 0.36 fF), with the
       kit's points kept as a subset. A stage outside its table is flagged and kept out of
       gated results.
     - The grid extension is built in ``oswirepath/tables.py`` and tested in
       ``tests/test_tables.py``. The flag on stages comes with the resistivity study
       (``stress:*``).
   * - 3
     - With no input transition OpenSTA times the launch stage at slew 0 while
       ``write_path_spice`` ramps it over the first index point, about 4% of a short path.
     - medium
     - Every input port gets ``set_input_transition 20``.
     - Comes with path correlation, held open by ``paths:correlation``.
   * - 4
     - ``report_dcalc`` prints one block per arc of a pin pair, the default arc first with
       no ``when`` label (37.17 ps against the 30.23 ps that the path used for AOI22xp33 A1
       with A2 high, B1 and B2 low). It prints nothing for a net.
     - high
     - The stage's gate delay is its arrival increment, the listed block is the one within
       0.01 ps of it, and the stage fails if none is. Wire delays come from the arrivals.
     - Comes with path correlation, held open by ``paths:correlation``.
   * - 5
     - ``write_path_spice`` writes ``.tran 1e-13``, so ngspice never steps above 0.1 ps. A
       12-stage 200 um rho5 path with 400 sections per wire took about 200 s against a 20 s
       budget.
     - high
     - The deck's ``.tran`` is rewritten to a 1 ps step with a 2 ps limit, wires use 4 to 20
       pi sections, and the design count follows the longest case.
     - Comes with path correlation, held open by ``paths:correlation``.
   * - 6
     - Weak drivers at nominal resistance never cross within 200 um (NAND2xp33 into
       NAND2xp33 on metals 2-3 gives 350 ps gate against 152 ps wire delay), and on M1 the
       wire delay depends on the receiver. Interpolation has no bracket.
     - medium
     - The boundary is measured on single-stage benches out to 1 mm, keyed by driver,
       receiving pin, layer group and scenario. No crossing gives "above 1000 um" with both
       end values.
     - Comes with the boundary study, held open by ``boundary:model``.
   * - 7
     - An AC check of pin capacitance measures something else. For INVx1 the charge over
       swing is 0.615 fF, while AC gives 0.476 fF at a rail and 5.68 fF at mid-rail.
     - medium
     - A second run drives the pin through a series resistor and converts its 50% charging
       time into a capacitance.
     - The charge method is built. The series-resistor run comes later, held open by
       ``pincap:hand_check``.
   * - 8
     - The interval check would refine every cell (INVx1 misses by 2.9% in the centre of
       160 to 320 ps by 2.88 to 5.76 fF), and whole-cell reruns make FAx1 alone 31 to 46
       minutes.
     - high
     - The starting slew axis holds 60, 120 and 240 ps. Interval errors are predicted from
       second differences and only the worst centres are simulated. A miss adds a point to
       that table alone in at most two rounds, and a count cap bounds each cell.
     - The interval check comes with the next cells. The starting slew axis already holds
       60, 120 and 240 ps, and ``make bench`` logs transients and rounds against the cap.
   * - 9
     - The FAx1 fault rebuilds FAx1 with its interval check and then re-simulates all 21
       cells, which puts CI at 43 to 57 minutes on two cores.
     - high
     - The fault rebuilds FAx1 in R on its committed grid with no interval check and names
       FAx1 in ``fails``, so sign-off re-simulates that cell alone.
     - Comes with the FAx1 fault, held open by ``faults:fax1_length_doubled``.

Where the part is not built yet, the last column names the later part that brings the test
and the row of ``signoff/pending`` that holds it open.
