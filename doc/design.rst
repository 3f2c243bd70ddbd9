Cell characterisation
=====================

We characterise our own NLDM tables for the ASAP7 path cells in ngspice, so that the
timing models and the reference simulator of the later path study share one device model.
The kit gives us the facts and the circuits. Its TT Liberty headers give the units,
thresholds and operating point, its cell groups give each cell's pins, function and index
grid, and its extracted netlists give the transistors and parasitics. For each cell we write
a flat ngspice subcircuit, find the arcs and side states from the function, run one ngspice
process over every arc state and grid point, and write the cell's Liberty group to a file of
its own. Make then joins the cells of one flavour behind a header into one library.

So far INVx1 and NAND2xp33 are built in the R, L and SL flavours. AOI22xp33, MAJIxp5,
XOR2xp5, FAx1 and BUFx8 come next, together with the interval check of the tables. Path
correlation, the resistivity study and the boundary study follow them. Sign-off holds the
parts not built yet open through the rows of ``signoff/pending`` (see `Sign-off`_).


Kit facts
---------

``oswirepath.kit`` finds the kit from ``FLOW_HOME`` and ``PDK_ROOT`` and checks that every
file below exists before a run starts. The Liberty pattern must match exactly one file for
each cell, and a missing variable or file stops the run with its name.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - What
     - Where
     - Used for
   * - TT Liberty
     - ``$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_{INVBUF,SIMPLE,AO}_{RVT,LVT,SLVT}_TT_nldm_*.lib.gz``
     - header facts, functions, index grids, the reference comparison
   * - Cell netlists
     - ``$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_{R,L,SL}.sp``
     - flat subcircuits
   * - Device models
     - ``$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm`` and ``$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi``
     - every transient
   * - Cell LEF
     - ``$FLOW_HOME/platforms/asap7/lef/asap7sc7p5t_28_{R,L,SL}_1x_220121a.lef``
     - ``area`` of each cell
   * - Wire RC
     - ``$FLOW_HOME/platforms/asap7/setRC.tcl``
     - checked now, read by the later SPEF writer

``oswirepath.header`` reads the library header with liberty-parser and keeps these facts.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Attribute
     - ASAP7 TT value
   * - ``time_unit``, ``capacitive_load_unit``, ``voltage_unit``
     - 1ps, 1ff, 1V
   * - ``current_unit``, ``pulling_resistance_unit``, ``leakage_power_unit``
     - 1mA, 1kohm, 1pW
   * - ``input_threshold_pct_{rise,fall}``, ``output_threshold_pct_{rise,fall}``
     - 50
   * - ``slew_lower_threshold_pct_{rise,fall}``, ``slew_upper_threshold_pct_{rise,fall}``
     - 10, 90
   * - ``slew_derate_from_library``
     - 1
   * - ``nom_process``, ``nom_temperature``, ``nom_voltage``
     - 1, 25, 0.7
   * - ``default_operating_conditions`` and its group
     - ``PVT_0P7V_25C`` (process 1, temperature 25, voltage 0.7)
   * - ``voltage_map``
     - VDD 0.7, VSS 0

A header that lacks one of these, gives one twice or holds a value we cannot parse stops the
run with the file and attribute named. A threshold must lie between 0 and 100, and the lower
slew threshold must lie below the upper one. From the cell group we keep the pin directions,
the output functions and the index grid, which every delay and transition table of the cell
must share. The deck takes its supply and temperature from the default operating conditions
and its measurement levels from the thresholds, so no kit number is typed into a deck.


Flat netlist
------------

The kit netlist holds each cell as a subcircuit of transistors and coupling capacitors that
calls one extracted parasitic subcircuit per net (``PM_CELL%NET``). Two things in it break
our tools:

* ngspice loads BSIM-CMG through OSDI and needs those devices to be named with an N prefix.
  It also rejects ``W=``, which BSIM-CMG does not have (the fin count is ``nfin``).
* The ``write_path_spice`` command of our OpenSTA build takes the last word of each
  subcircuit call as the cell name. Continuation lines and trailing ``$X=`` comments
  therefore make it report missing subcircuits.

``oswirepath.netlist`` writes one flat subcircuit per cell instead. Every parasitic
subcircuit is inlined, each transistor is renamed with an N in front (``M0`` becomes
``NM0``) and loses ``W=``, comments are stripped and each element sits on one line. The same
file feeds the characteriser, which keeps it as ``cell.sp`` in the cell's build folder, and
later ``write_path_spice`` (``oswirepath netlist FLAVOUR`` writes all seven path cells of a
flavour into one file).

Inlined names need care, because ngspice ignores case and the cell already uses names such
as ``cc_1`` for its own coupling capacitors. We name an inlined element by its kind, the net
tag and its number, joined by underscores, so capacitor ``c1`` of the parasitic subcircuit
of net C becomes ``c_C_1``. Without the first separator it would be ``cC_1``, which ngspice
takes for the coupling capacitor ``cc_1`` (MAJIxp5 has an input pin C). Internal nodes of a
parasitic subcircuit become ``pTAG_NODE``. A name that still occurs twice after flattening
stops the run.

The netlist tests show that the flat subcircuit is the kit's circuit. For all 21 path cells
the device, fin, resistor and capacitor counts and the total resistance and capacitance match
the kit, and one NAND2xp33 R transient of the flat netlist agrees with the hierarchical one
within 0.1% in both delays and both transitions.


Arcs and side states
--------------------

``oswirepath.arcs`` parses each output's Liberty function. For every input it tries every
level of the other inputs, and a state in which toggling the input toggles the output
becomes an arc state with the sense of that toggle. Each arc state is written as its own
timing group with a ``when`` condition in Liberty form and the same condition as
``sdf_cond`` in SDF form. For the AOI22xp33 arc from A1 with A2 high and B1, B2 low these
are ``(A2 * !B1 * !B2)`` and ``(A2 & ~B1 & ~B2)``.

Where a pin pair has more than one state we also write a default arc without ``when``. Each
of its entries is the largest of the states at that point, and its sense is the states'
common sense or ``non_unate`` where they differ. A missing or non-finite entry stops the
default arc, because a failed measurement must never pass as the worst value. An input that
controls its output in no state stops the run, because it would leave the pin with no arc.

.. list-table::
   :header-rows: 1
   :widths: 18 22 40 20

   * - Cell
     - Function
     - Arc states
     - Default arcs
   * - INVx1
     - ``!A``
     - 1 (A, no side input)
     - none
   * - NAND2xp33
     - ``(!A) + (!B)``
     - 2 (A with B high, B with A high)
     - none

Both built cells have one state per pin pair, so their first default arcs come with
AOI22xp33, MAJIxp5, XOR2xp5 and FAx1.


Deck and measurement
--------------------

One ngspice process per cell loads the models and the flat netlist once and then loops over
runs with ``alterparam`` and ``reset`` in the control block of ``templates/characterize.sp``.
Each input has its own PWL source whose low and high levels are parameters. The switching
input runs from 0 to VDD and back, and a side input gets equal low and high levels at its
state's rail, so one deck serves every arc of the cell. Each output has its own load
capacitor, and only the output of the arc is loaded. The process runs on one thread
(``set num_threads=1``) in its own folder, ``build/char/CELL/run``.

Each transient drives the switching input with a straight ramp up and then a straight ramp
down, which gives both output edges in one run. A ramp runs from 0 to 100% of the swing in
slew/0.8, because the slew is measured between 10% and 90%. We write no
``normalized_driver_waveform``, so OpenSTA, ``write_path_spice`` and the sign-off tool see the
same ramp. The first ramp starts at 10 ps. In a negative unate arc it gives ``cell_fall`` and
``fall_transition`` and the second ramp gives ``cell_rise`` and ``rise_transition``. A
positive unate arc gives them the other way round.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Quantity
     - From
     - To
   * - ``cell_rise``, ``cell_fall``
     - input at ``input_threshold_pct`` (50%)
     - output at ``output_threshold_pct`` (50%)
   * - ``rise_transition``
     - output at ``slew_lower_threshold_pct_rise`` (10%)
     - output at ``slew_upper_threshold_pct_rise`` (90%)
   * - ``fall_transition``
     - output at ``slew_upper_threshold_pct_fall`` (90%)
     - output at ``slew_lower_threshold_pct_fall`` (10%)

Window
~~~~~~

After each ramp the input holds for a window that must let the output settle. Before the
grid run a probe simulates every arc state at the largest load and the smallest slew with a
generous window (200 ps plus 100 ps per fF of load). The state's rate is three times the
larger of the probe's two output transitions, divided by the largest load. The window of a
grid point is then 50 ps plus a quarter of the ramp time plus that rate times the point's
load.

A measurement that ngspice cannot find counts as missing. So does a point whose output is
further than 2% of the swing from its rail at the start of the second ramp or at the end of
the transient, because a second edge that starts from a half settled output gives a wrong
delay. Every missing point is run again with its window doubled, at most three times, and
then the run fails with the cell, arc, state and point named, as in::

   NAND2xp33_ASAP7_75t_R arc A->Y state B point slew 2560 ps load 46.08 fF

The probe doubles its window in the same way.

Time step
~~~~~~~~~

Each transient sets both its step and its step limit to slew/0.8/20, capped at 2 ps
and floored at 0.2 ps. Ramps of 32 ps or slower therefore run at 2 ps, and faster ramps get
twenty steps over the ramp (0.3125 ps for the 5 ps point). The floor acts only on slews
below 3.2 ps, which lie off the grid. A study at a 0.05 ps step (see `Measured so far`_)
supports these steps.


Pin capacitance
---------------

The grid run also measures pin capacitance at the point with a 20 ps slew and the cell's
smallest load, in every side state of the pin, so it costs no extra transient. ngspice
integrates the current of the pin's source over each ramp and its window, and the charge
over the swing gives ``rise_capacitance`` from the rising ramp and ``fall_capacitance`` from
the falling one. Note that the source current flows into its positive node, so the charge
delivered on the rising ramp is the negated integral. Each pin takes the largest rise and
the largest fall value over its side states, and ``capacitance`` is the larger of the two.
A missing or non-positive value stops the Liberty writer, and a slew axis without 20 ps
stops the characteriser.

We use charge rather than a small-signal AC value, because AC leaves out the Miller charge
of a switching output. The second simulation that checks the charge method drives the pin
through a series resistor and converts its 50% charging time into a capacitance. It comes
later and is held open by ``pincap:hand_check``.


Starting grid
-------------

Each cell starts from the kit's grid of the same cell, which stays a subset of ours so that
the kit comparison needs no interpolation on our side. ``oswirepath.tables`` extends it to
reach the slews and loads of the later study, and adds 60, 120 and 240 ps to shorten the
slew intervals in which bilinear interpolation misses most.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Axis
     - Kit points
     - Our points
   * - slew (ps), every cell
     - 5 to 320, 7 points
     - 5, 10, 20, 40, 60, 80, 120, 160, 240, 320, 640, 1280, 2560
   * - load (fF), INVx1
     - 0.72 to 46.08, 7 points
     - 0.36 and the kit's points, 8 points
   * - load (fF), NAND2xp33
     - 0.36 to 23.04, 7 points
     - the kit's points and 46.08, 8 points
   * - load (fF), BUFx8 (later)
     - 5.76 to 368.64, 7 points
     - 0.36, 0.72, 1.44 and 2.88 and the kit's points, 11 points

Both built cells thus run 13 by 8 points, 104 per arc state. A kit slew off our axis, a kit
load below 0.36 fF or a load axis that does not double onto 46.08 fF stops the run. The same
module holds the bilinear lookup that the study will share. It never extrapolates, and a
point outside the table raises ``TableError``. The interval check, which estimates the error
between points and adds a midpoint to a table that misses, comes with the next cells.


Liberty files
-------------

``oswirepath liberty CELL`` writes ``build/cells/CELL.lib``, which holds only the cell group
and starts with a comment that names its generator. A cell carries ``area`` from the kit LEF,
``pg_pin`` groups for VDD and VSS, and on each pin ``direction``, ``related_power_pin``,
``related_ground_pin`` and the three capacitances. An output pin adds its ``function`` and a
``max_capacitance`` equal to its largest load. Each timing group carries ``related_pin``,
``timing_sense``, ``timing_type : combinational``, ``when`` and ``sdf_cond`` (except on the
default arc), and ``cell_rise``, ``rise_transition``, ``cell_fall`` and ``fall_transition``
with their own ``index_1`` and ``index_2``. We write no power or leakage tables yet.

``oswirepath header FLAVOUR`` writes the library header of a flavour. It carries the kit
facts above, ``voltage_map`` for VDD and VSS, the operating conditions and our lookup
template ``oswirepath_delay`` over ``input_net_transition`` and
``total_output_net_capacitance``. Make merges the header, the committed cells of the
flavour in name order and a closing brace into ``build/lib/oswirepath_{R,L,SL}_tt.lib``, so
a merge never runs ngspice.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Target
     - Result
   * - ``make cells``
     - characterises every built cell into ``build/char/CELL``, writes ``build/cells/CELL.lib``
       and copies the cells to ``lib/cells/`` for commit
   * - ``make merge``
     - the three flavour libraries from the committed cells
   * - ``make`` (``lib``)
     - ``cells`` and then ``merge``
   * - ``make sample``
     - the CI sample (``INVx1_ASAP7_75t_R``, ``NAND2xp33_ASAP7_75t_SL``) rebuilt into
       ``build/cells`` only
   * - ``make bench``
     - transients, rounds and CPU seconds per cell, failing above the count cap (1,500 per
       cell, 3,000 for FAx1)
   * - ``make signoff``
     - ``merge`` and ``sample``, then sign-off
   * - ``make test``
     - the unit tests

Each ngspice job is one make target in its own folder, so ``make -j`` is the only job
control. The ``RUN`` variable prefixes every characterisation, which lets a cluster
scheduler take the jobs (``make -j RUN="srun -n1 -c1"``).


Example
-------

NAND2xp33 has the function ``(!A) + (!B)``. With B high the output follows the inverse of A,
so the arc from A to Y is negative unate in the state ``when : "B"`` with
``sdf_cond : "B"``. B low holds Y high, so A has no other state and the cell has no default
arc. In the deck both levels of B are 0.7 V, A ramps from 0 to 0.7 V and back, and only
``load_Y`` takes the point's load. The first ramp raises A and Y falls, which gives
``cell_fall`` and ``fall_transition``. The second ramp lowers A and gives ``cell_rise`` and
``rise_transition``. The figures below are for ``NAND2xp33_ASAP7_75t_R`` at 20 ps and
0.72 fF from the ``make -j6 cells`` run.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Item
     - Value
   * - ramp time (20 ps / 0.8)
     - 25 ps
   * - time step and step limit
     - 1.25 ps
   * - window after each ramp
     - 113.8 ps
   * - ``cell_fall``, ``fall_transition``
     - 15.15 ps, 18.39 ps
   * - ``cell_rise``, ``rise_transition``
     - 20.49 ps, 26.77 ps
   * - pin A charge over swing at 20 ps and 0.36 fF, rise and fall
     - 0.333 fF, 0.323 fF

Pin A has only this side state, so its ``capacitance`` is the rise value, 0.333 fF.


Sign-off
--------

The project's sign-off is ``signoff run signoff/oswirepath.toml``, of kind ``models`` for the
kit ``asap7`` at the TT corner (0.7 V, 25 C). Only a last line of SIGNOFF PASS counts as
signed off. The configuration lists all 21 path cells and the three merged libraries, and
its two ``[[rebuilt]]`` entries compare the committed CI sample with the cells that
``make sample`` builds afresh.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Check
     - Claim
   * - ``lock``
     - the locked limits file is included unchanged, and every pending row is on the
       locked list
   * - ``liberty``
     - OpenSTA and Yosys read every library without warning, and pins, PVT and senses agree
       with the function
   * - ``logic``
     - the transistors do what the function says
   * - ``arcs``
     - delay and slew within 5% or 2 ps of ngspice on and between grid points, and the pin
       capacitances
   * - ``reference``
     - median error against the kit's TT tables at most 25%
   * - ``rebuilt``
     - the committed per-cell files equal a fresh run of the CI sample
   * - ``faults``
     - each named fault fails a check

``signoff/pending`` names the items that may stay open, each with its reason. It holds a
``liberty`` row for each of the 15 cells not yet characterised, ``arcs:*`` for arcs that a
library leaves out because their model misses, one ``faults:`` row for each fault not yet
planted, and one row for each later part (``pincap:hand_check``, ``report:histograms``,
``paths:correlation``, ``stress:*``, ``boundary:model``, ``rank:worst_path``,
``formats:spef_read``, ``formats:sdf`` and ``formats:yosys_map``). When a part is built its
rows leave the list.


Measured so far
---------------

The figures below come from runs on the development machine.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Figure
     - Value
     - Run
   * - INVx1, per flavour
     - 106 to 119 transients in 3 to 4 rounds, about 13 to 15 CPU s
     - ``make -j6 cells`` on 8 cores
   * - NAND2xp33, per flavour
     - 215 to 218 transients in 3 to 5 rounds, 64 to 73 CPU s
     - ``make -j6 cells`` on 8 cores
   * - sign-off verdict
     - SIGNOFF OPEN
     - ``signoff run signoff/oswirepath.toml``
   * - checks that pass
     - ``lock``, ``rebuilt``, ``logic``, ``arcs`` (81 of 81 items) and ``reference``
     - ``signoff run signoff/oswirepath.toml``
   * - checks that are open
     - ``liberty``, only for the 15 cells not yet built
     - ``signoff run signoff/oswirepath.toml``
   * - kit median error (``kit_median_error_tt_plain_pct``)
     - 2.52% against a bound of 25%
     - ``signoff run signoff/oswirepath.toml``
   * - largest delay change
     - 0.03 ps
     - step study at 0.05 ps against the flow's step, 13 points of INVx1 R and 26 of
       NAND2xp33 SL
   * - largest transition change
     - 0.2 ps
     - the same step study
   * - one INVx1 R transient, 20 ps or 160 ps ramp, light load
     - 37 ms
     - ten repeats of one point of the grid deck, ``ngspice -b`` under ``/usr/bin/time``
   * - one INVx1 R transient, 2560 ps ramp, 46.08 fF
     - 0.34 s
     - the same, at the slowest grid corner
   * - ``.ci/run`` on a fresh clone, empty HOME
     - 2 min 43 s, SIGNOFF OPEN
     - ``taskset -c 0,1 bash .ci/run`` on 2 cores

The slowest ramps set the cost. A step limit that grew with the ramp (a twentieth of the ramp
time, up to 10 ps) saved a quarter of the CPU time on the step study's points but moved
transitions by up to 10% at 160 ps into 0.36 fF, so we keep the 2 ps limit.

A cell's least count is one probe per arc state plus 104 grid points per state, 105
transients for INVx1 and 210 for NAND2xp33. The rest are probes and points run again with a
doubled window, and each round beyond the first probe round and the first grid round is one
such doubling.
