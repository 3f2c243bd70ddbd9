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

So far INVx1, NAND2xp33, AOI22xp33, MAJIxp5, XOR2xp5 and BUFx8 are built in the R, L and SL
flavours, 18 cells in all, each grown from the kit's grid by an interval check until its
tables hold between grid points. FAx1 comes next. Path correlation, the resistivity study
and the boundary study follow. Sign-off holds the parts not built yet open through the rows
of ``signoff/pending`` (see `Sign-off`_).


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

The Liberty writer checks the measured states against the function before it writes a pin
pair. Each ``when`` must parse as a product of the other inputs, must sensitise the pin with
the sense that was measured, and must carry the matching ``sdf_cond``. A state of the
function that has no measurements stops the writer too.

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
   * - AOI22xp33
     - ``(!A1 * !B1) + (!A1 * !B2) + (!A2 * !B1) + (!A2 * !B2)``
     - 12 (three side states for each input, all negative unate)
     - 4
   * - MAJIxp5
     - ``(!A * !B) + (!A * !C) + (!B * !C)``
     - 6 (the other two inputs differ, all negative unate)
     - 3
   * - XOR2xp5
     - ``(A * !B) + (!A * B)``
     - 4 (positive unate with the side input low, negative with it high)
     - 2, ``non_unate``
   * - BUFx8
     - ``A``
     - 1 (positive unate)
     - none

That makes 26 arc states per flavour. For AOI22xp33 the arc from A1 in the state A2 high,
B1 and B2 low is written with ``when : "(A2 * !B1 * !B2)"`` and
``sdf_cond : "(A2 & ~B1 & ~B2)"``.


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

Every transient runs four steps past the end of its second window, where the settled level is
measured. The last time point of a transient can fall just short of its stop time, and a
``find ... at=`` on the stop itself then fails as out of interval (``find v(y) at=5654.68p
failed`` on XOR2xp5 R at 10 ps and 5.76 fF). Such a point used to be run again with a
doubled window that ended the same way, which made the cell fail. With the margin, most
cells run their grids without a doubling. The few points that still run again are ones where
ngspice stops with "timestep too small" because a source breakpoint falls on a whole
picosecond (MAJIxp5 R, B->Y at 2560 ps and 46.08 fF), and the doubled window moves that
breakpoint.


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
of a switching output.

The second simulation drives the pin from a 1 ps step through a 15 kohm resistor, with the
side inputs at their state and the smallest load on the output (``templates/pincap_series.sp``,
``oswirepath.pincap``). The run gives two figures. A linear
capacitor reaches 50% after R C ln 2, so the 50% charging time gives C = t50 / (R ln 2), and a
zero-volt source in series with the resistor carries the current whose integral over the
swing, divided by the swing, gives C as well. A plain 0.6 fF capacitor in place of the cell
comes back as 0.6 fF within 0.5% by both figures and on both edges (t50 is 6.24 ps), which is
the hand check of the method.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - INVx1 R, pin A, 0.36 fF on Y
     - charge method (Liberty)
     - charge through 15 kohm
     - 50% charging time
   * - rise
     - 0.616 fF
     - 0.615 fF
     - 0.438 fF (-29%)
   * - fall
     - 0.615 fF
     - 0.615 fF
     - 0.447 fF (-27%)

The charge through the resistor agrees within 0.2%. The 50% time, which the plan names as
the figure, misses by more than the plan's 10%. The inverter switches when its input is near
mid-rail, so most of its Miller charge flows after the pin has passed 50%, and the 50% time
never sees it. A larger resistor narrows the gap but does not close it (0.589 fF and 0.526 fF
at 1 Mohm). ``pincap:hand_check`` therefore stays in ``signoff/pending`` with these figures
until the plan chooses its figure. Its test holds the charge figure to 10% always, and holds
the 50% figure as a listed miss: it fails as soon as that figure agrees while the row stands.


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

Every cell but BUFx8 thus starts on 13 by 8 points, 104 per arc state, and BUFx8 on 13 by 11.
A kit slew off our axis, a kit load below 0.36 fF or a load axis that does not double onto
46.08 fF stops the run. The same module holds the bilinear lookup that the study will share.
It never extrapolates, and a point outside the table raises ``TableError``.


Interval check
--------------

Sign-off compares every table with ngspice at a grid point and between points, within 5% or
2 ps, whichever is larger. A fresh characterisation therefore checks each table between its
points before the cell is written, and adds points where it misses
(``oswirepath.interval``).

Linear interpolation over an interval of width h misses a smooth curve at its centre by
h\ :sup:`2`/8 times the second derivative. Bilinear interpolation is exact in the cross term,
so the slew part and the load part of the miss add. The second derivative at each grid point
comes from the second differences of the table, taken on the uneven axis. An end point takes
the value of its inner neighbour, and each interval takes the larger of its two ends. The
predicted miss over the bound at the interpolated value ranks the intervals.

For each of the four tables of an arc state, and of the pin pair's default arc, we simulate
three centres: the worst predicted interval, the worst in the last slew interval and the worst
in the last load interval. The last intervals are always simulated because their curvature is
borrowed from inside. Every centre runs in every state of the pin pair. One transient gives all
four quantities, so each centre judges the four tables of each state, and the default arc
against the largest state there. The default arc needs its own judgement because where two
states cross inside an interval, its bilinear value overshoots the larger state. A centre that
misses by more than 0.8 of the bound adds the midpoint of its interval on each axis that
carries at least a quarter of the predicted miss, or on both where the prediction is flat.

The new index belongs to the pin pair, not to the single table. The default arc takes the
largest state value at each point, so every state of the pin pair must be measured there, and
all states and the default arc share one index. Only the new points are simulated, for every
state of the pin pair. There are at most two such rounds and at most 20 points on an axis, and
after the last round the check runs once more. A table that still misses the bound itself at a
checked point keeps its cell out of the library. ``oswirepath liberty`` then writes
``build/cells/CELL.miss`` instead of the cell, holding the row for ``signoff/pending`` with the
measured error in this form::

   oswirepath:liberty:CELL/tt/present   TABLE PIN->OUTPUT when STATE at slew S ps load L fF: table T ps, ngspice N ps, R times the bound

``make cells`` then runs ``oswirepath install``, which copies every written cell into
``lib/cells``, removes the committed file of a missed cell, and fails until each missed cell's
row stands in ``signoff/pending`` (and until the row of a cell that passes again is dropped).

The results go to ``interval.csv`` in the cell's build folder (every judged point, its
round, table value, ngspice value and ratio to the bound) and the grids to ``stats.json``.
The second line of the cell's Liberty file records the check, as in NAND2xp33 SL::

   /* interval check: worst 0.916 of the bound over 96 judged values, check rounds 3 */

A cell that is rebuilt keeps its committed grid. ``make`` passes ``lib/cells/CELL.lib`` to the
characteriser, which reads the index of every pin pair from it and simulates those points with
no interval check, so the ``rebuilt`` check compares the same points. The rebuilt file carries
the committed check line, and a committed file without one is refused, so a grid that was
never checked cannot come back through a rebuild. ``make fresh-CELL`` removes the committed
file and the build folder, and the next ``make cells`` characterises the cell afresh.

Each cell has a count cap on transients, probes, doublings and checks included: 1,500, or
3,000 for AOI22xp33 and FAx1. A refinement round is taken only if its new points and the
largest check it can need still fit under the cap. Otherwise the last judgement stands, so a
cell that runs out of room is still written or listed with its error. A check or doubling
round that would pass the cap stops the run, and ``make bench`` fails a cell above it.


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
     - the CI sample (``INVx1_ASAP7_75t_R``, ``BUFx8_ASAP7_75t_R``, ``XOR2xp5_ASAP7_75t_L``,
       ``AOI22xp33_ASAP7_75t_SL``) rebuilt on its committed grids into ``build/cells`` only
   * - ``make bench``
     - transients, table points, rounds and CPU seconds per cell, failing above the count cap
   * - ``make recell-CELL``
     - one committed cell written again from ``build/char/CELL`` and merged, the build of a
       fault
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
signed off. The configuration lists all 21 path cells and the three merged libraries. Its four
``[[rebuilt]]`` entries compare the committed CI sample with the cells that ``make sample``
builds afresh on their committed grids, and its two ``[[fault]]`` entries plant a fault in a
copy of the project.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Check
     - Claim
   * - ``lock``
     - the locked limits file is included unchanged, and every pending row is on the
       locked list
   * - ``spec``
     - our own figures against the locked ``[[spec]]`` rows (paths, SPEF, boundary), open
       until their benches exist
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

.. list-table::
   :header-rows: 1
   :widths: 22 38 20 20

   * - Fault
     - Patch (``tests/faults/``)
     - Build
     - Caught by
   * - ``xor2_rise_fall_swap``
     - the Liberty writer swaps the rise and fall tables of XOR2xp5 A->Y with B high
     - ``make recell-XOR2xp5_ASAP7_75t_L``
     - ``arcs``, A-Y@B fall delay
   * - ``bufx8_negative_unate``
     - the Liberty writer gives BUFx8 ``negative_unate``
     - ``make recell-BUFx8_ASAP7_75t_R``
     - ``liberty``, BUFx8 R senses

We chose the XOR2xp5 arc with B high because its rise and fall delays differ by more than the
bound at every one of its grid points, so the swap is caught wherever ``arcs`` samples it.
Each build writes the one cell again from the CI sample's characterisation and merges, so a
fault costs no ngspice run of ours.

``signoff/pending`` names the items that may stay open, each with its reason. It holds a
``liberty`` row for each FAx1 cell, ``arcs:*`` for arcs that a library leaves out because their
model misses, one ``faults:`` row for each fault not yet planted, ``pincap:hand_check`` with the
measured miss of the 50% charging time (see `Pin capacitance`_), and one row for each later
part (``report:histograms``, the four ``oswirepath:spec:`` rows, ``stress:*``,
``rank:worst_path``, ``formats:spef_read``, ``formats:sdf`` and ``formats:yosys_map``).
When a part is built its rows leave the list.


Measured so far
---------------

The characterisation figures come from one fresh run of all 18 cells with the interval check,
eight cells at a time on the development machine
(``oswirepath characterize CELL --out build/char/CELL`` with no committed grid). Transients
count probes, doublings and checks, and points are the table points written.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 10 12 15 15

   * - Cell
     - Transients
     - Points
     - Rounds
     - CPU s
     - Worst check
     - Count cap
   * - INVx1 R / L / SL
     - 107 / 136 / 161
     - 104 / 126 / 150
     - 3 / 5 / 7
     - 8 / 13 / 13
     - 0.64 / 0.75 / 0.62
     - 1,500
   * - NAND2xp33 R / L / SL
     - 278 / 401 / 410
     - 252 / 372 / 375
     - 5 / 7 / 7
     - 66 / 83 / 88
     - 0.76 / 0.69 / 0.92
     - 1,500
   * - AOI22xp33 R / L / SL
     - 1,305 / 1,797 / 1,833
     - 1,248 / 1,650 / 1,689
     - 3 / 8 / 7
     - 576 / 700 / 684
     - 0.64 / 0.68 / 0.73
     - 3,000
   * - MAJIxp5 R / L / SL
     - 652 / 916 / 1,078
     - 624 / 834 / 990
     - 4 / 7 / 7
     - 355 / 469 / 555
     - 0.63 / 0.69 / 0.65
     - 1,500
   * - XOR2xp5 R / L / SL
     - 444 / 536 / 684
     - 416 / 488 / 612
     - 3 / 5 / 6
     - 247 / 287 / 344
     - 0.60 / 0.63 / 0.51
     - 1,500
   * - BUFx8 R / L / SL
     - 150 / 149 / 151
     - 143 / 143 / 143
     - 3 / 3 / 3
     - 173 / 166 / 167
     - 0.37 / 0.47 / 0.72
     - 1,500

The worst check is the largest final ratio to the bound over the judged values of the cell's
tables and default arcs. No cell missed, and no refinement round was cut by the cap. The six
cells of one flavour take 1,424 CPU s in R, 1,718 in L and 1,851 in SL. Per transient
BUFx8 costs about 1.15 s, because its 5 ps rows keep a 0.3125 ps step through windows long
enough for 368.64 fF, MAJIxp5 and XOR2xp5 about 0.5 s and AOI22xp33 about 0.4 s. This is
already more than the plan's 30 CPU minutes for a whole flavour before FAx1, so the budgets
are restated with FAx1.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Figure
     - Value
     - Run
   * - sign-off verdict
     - SIGNOFF OPEN
     - ``signoff run signoff/oswirepath.toml`` on the 18 committed cells
   * - checks that pass
     - ``lock``, ``rebuilt`` (4 of 4), ``logic`` (18 of 18), ``arcs`` (879 of 879),
       ``reference`` and ``faults`` (2 of 2)
     - the same run
   * - checks that are open
     - ``liberty`` for the three FAx1 cells, ``spec`` for its four rows without a bench
     - the same run
   * - kit median error (``kit_median_error_tt_plain_pct``)
     - 2.18% against a bound of 25%
     - the same run
   * - closest ``arcs`` item
     - 0.86 of the bound, NAND2xp33 SL B->Y fall at 1920 ps and 4.32 fF (23.37 ps against
       21.65 ps, where the delay crosses zero)
     - the same run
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

A step limit that grew with the ramp (a twentieth of the ramp time, up to 10 ps) saved a
quarter of the CPU time on the step study's points but moved transitions by up to 10% at
160 ps into 0.36 fF, so we keep the 2 ps limit.
