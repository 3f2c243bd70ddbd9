Design review
=============

The first two rounds below are carried over from the architecture's own design review, which
was held before any design work and again when our gates moved into the locked sign-off. For
the multi-state cells one fresh reviewer read the plan, the changed code (``interval.py``, the
interval check in ``characterize.py``, ``read_grids``, the ``liberty`` command, ``pincap.py``
and both deck templates) and the run folders of the 18 cells, and hunted faults in three passes
(ordinary operation, limits and errors, budgets). It reproduced findings 2 to 6, 8 and 9 with
Python or ngspice, findings 1 and 10 in part, and reasoned finding 7. The rows below track every
finding.
Where a part is not built yet, the last column names the row of ``signoff/pending`` that holds
it open.


First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 29 23

   * - #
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
       the locked ``stress:*``.
     - Comes with the resistivity study (``stress:*``).
   * - 2
     - The kit's grids stop short of the study. BUFx8 starts at 5.76 fF but drives 0.34 to
       2 fF on M1, and a 200 um metals 2-3 net at rho5 gives about 1.7 ns and 33.9 fF
       against 320 ps and 23.04 fF.
     - high
     - Slews run to 2560 ps and loads from 0.36 to 46.08 fF (BUFx8 from 0.36 fF), with the
       kit's points kept as a subset. A stage outside its table is flagged.
     - ``tests/test_tables.py`` for the grids, and BUFx8 is built on 0.36 to 368.64 fF. The
       stage flag comes with the study (``stress:*``).
   * - 3
     - With no input transition OpenSTA times the launch stage at slew 0 while
       ``write_path_spice`` ramps it over the first index point, about 4% of a short path.
     - medium
     - ``set_input_transition 20`` on every input port.
     - Comes with path correlation (``oswirepath:spec:path_error``).
   * - 4
     - ``report_dcalc`` prints one block per arc of a pin pair, the default arc first with
       no ``when`` label (37.17 ps against the 30.23 ps that the path used for AOI22xp33 A1).
     - high
     - The stage's gate delay is its arrival increment, and the listed block is the one
       within 0.01 ps of it.
     - Comes with path correlation (``oswirepath:spec:path_error``).
   * - 5
     - ``write_path_spice`` writes ``.tran 1e-13``. A 12-stage 200 um rho5 path took about
       200 s against a 20 s budget.
     - high
     - The deck's ``.tran`` is rewritten to a 1 ps step with a 2 ps limit, and wires use 4
       to 20 pi sections.
     - Comes with path correlation (``oswirepath:spec:path_deck``).
   * - 6
     - Weak drivers at nominal resistance never cross within 200 um, and on M1 the wire delay
       depends on the receiver, so interpolation has no bracket.
     - medium
     - Single-stage benches out to 1 mm. No crossing gives "above 1000 um" with both end
       values.
     - Comes with the boundary study (``oswirepath:spec:boundary_prediction``).
   * - 7
     - An AC check of pin capacitance measures something else (0.615 fF by charge, 0.476 fF
       by AC at a rail and 5.68 fF at mid-rail for INVx1).
     - medium
     - A second run drives the pin through a series resistor. Its 50% charging time was the
       planned figure, but it misses too (third round, finding 8).
     - ``tests/test_pincap.py``
   * - 8
     - The interval check would refine every cell, and whole-cell reruns make FAx1 alone 31 to
       46 minutes.
     - high
     - The starting slew axis holds 60, 120 and 240 ps, errors are predicted from second
       differences, and only the new points of a refined table are simulated.
     - ``tests/test_interval.py`` and the interval-check tests of
       ``tests/test_characterize.py``. ``make bench`` holds the count cap.
   * - 9
     - The FAx1 fault would rebuild FAx1 with its check and re-simulate all 21 cells, 43 to
       57 minutes of CI on two cores.
     - high
     - The fault rebuilds FAx1 in R on its committed grid and names FAx1 in ``fails``.
     - Comes with FAx1 (``faults:fax1_length_doubled``).


Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 29 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - NAND2xp33's input pin (0.33 fF) lies under the first load point of 0.36 fF, so a
       driver into it over metal 1 is off-table in 79% of 12-stage chains.
     - high
     - Every load axis starts at 0.18 fF.
     - Comes with FAx1 and the full library (``oswirepath:liberty:FAx1_*``).
   * - 2
     - The lock changed before the multi-state cells landed, so ``signoff lock`` failed on the
       older copy.
     - high
     - The changed lock was copied, its spec rows carried into ``signoff/pending`` and the
       rows it no longer lists dropped.
     - ``signoff lock`` and ``.ci/run`` of the multi-state cells.
   * - 3
     - A spec row dropped from ``signoff/pending`` can be listed again while the lock still
       passes.
     - high
     - A project test fails when ``signoff/pending`` names a spec row whose bench is
       configured.
     - Comes with the first bench (``oswirepath:spec:spef_hand``).
   * - 4
     - The rho4 gate saw only 0.162 and 200 um, while the wire matches a BUFx8 driver near
       18 um and an INVx1 driver near 140 um.
     - high
     - The CI sample adds 18.6 and 90.6 um, and the ``paths`` bench reads the full nominal
       results with their library digest.
     - Comes with path correlation (``oswirepath:spec:path_error``).
   * - 5
     - Shards by input pin would load the models three or four times per cell.
     - medium
     - No shards. One piped ngspice process per cell.
     - Comes with FAx1, which moves the characteriser to pipe mode.


Third round: interval check and multi-state cells
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 29 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The INVx1 and NAND2xp33 files of the first cells predate the check, and a rebuild
       keeps a committed grid without checking it. On those grids the first check missed by
       up to 3.1 times the bound (NAND2xp33 SL cell_fall A->Y at 1920 ps, 8.64 fF).
     - medium
     - All 18 cells were characterised afresh. Each cell file carries an interval-check line,
       and a rebuild refuses a committed file without one.
     - ``tests/test_install.py`` (check line), ``make sample`` in ``.ci/run``
   * - 2
     - A round past the count cap raised an error, so nothing was written and no row
       appeared.
     - high
     - A refinement round is taken only if its points and its own check fit under the cap,
       and otherwise the last judgement stands and the results are written.
     - ``test_round_past_the_cap_is_not_taken`` and ``test_round_just_inside_the_cap_is_taken``
   * - 3
     - The default arc was never judged. Where states cross inside an interval its bilinear
       value overshoots the largest state, by 1.10 and 1.15 times the bound on XOR2xp5 SL.
     - medium
     - Every centre is simulated in every state of the pin pair, and the default arc is
       judged against the largest state there.
     - ``test_default_arc_is_judged_where_states_cross``
   * - 4
     - Six cells per flavour already take 1,395 to 1,830 CPU s, and BUFx8 spends 1.2 s per
       transient because its 5 ps rows keep a 0.3125 ps step through the whole window.
     - high
     - None here. The step limit and the budgets are restated with FAx1, whose issue moves
       the characteriser to one piped process per cell.
     - ``make bench``, figures in `Cell characterisation` of ``doc/design.rst``
   * - 5
     - ngspice stops with "timestep too small" where a breakpoint falls on a whole
       picosecond (MAJIxp5 R, B->Y at 2560 ps and 46.08 fF). The point is run again with a
       doubled window, which moves the breakpoint.
     - medium
     - None yet. The doubling recovers every such point, and a retry tied to the run comes
       with pipe mode, where each run's output can be read on its own.
     - the rounds figure of ``make bench``
   * - 6
     - Removing a committed cell file to refine the cell afresh did nothing while its build
       folder remained.
     - medium
     - ``make fresh-CELL`` removes the build folder and the committed file together.
     - Makefile target
   * - 7
     - A cell left out of the library stopped ``make cells``, so no cell was copied and the
       older file of the missed cell stayed in.
     - medium
     - ``liberty`` writes ``CELL.miss`` with the pending row. ``oswirepath install`` copies
       the written cells, removes the file of a missed one and fails until its row stands
       in ``signoff/pending``.
     - ``tests/test_install.py``
   * - 8
     - The 50% charging time through a series resistor misses the charge method by 29% and
       27% on INVx1 R (0.438 and 0.447 fF against 0.616 and 0.615 fF), because the Miller
       charge flows after the pin passes mid-rail.
     - medium
     - The same run also integrates the charge through the resistor, which agrees within
       0.2%. The 50% figure stays a listed miss in ``pincap:hand_check`` until the plan
       chooses its figure.
     - ``test_inverter_against_charge_method``, ``test_linear_capacitor_by_hand``
   * - 9
     - Each round starts a new ngspice process, three to eight per cell, where the plan asks
       for one piped process. Loading the models takes 0.04 s.
     - low
     - Comes with pipe mode in the FAx1 issue.
     - ``processes`` in ``stats.json``
   * - 10
     - A miss was reported as a share of the ngspice value, which means nothing near zero
       (NAND2xp33 tables reach -54.9 ps), and a value of 0 divided by zero.
     - low
     - The row gives the table and ngspice values and the ratio to the bound.
     - ``test_interval_miss_near_zero_delay``
