oswirepath design
=================

We characterise our own NLDM tables for the ASAP7 path cells in ngspice, so that the
timing models and the reference simulator of the later path study share one device model.
The kit gives us the facts and the circuits. Its TT Liberty headers give the units,
thresholds and operating point, its cell groups give each cell's pins, function and index
grid, and its extracted netlists give the transistors and parasitics. For each cell we write
a flat ngspice subcircuit, find the arcs and side states from the function, run one ngspice
process over every arc state and grid point, and write the cell's Liberty group to a file of
its own. Make then joins the cells of one flavour behind a header into one library.

All seven path cells (INVx1, NAND2xp33, AOI22xp33, MAJIxp5, XOR2xp5, FAx1 and BUFx8) are in
the R, L and SL libraries, 21 cells, each grown from the kit's grid by an interval check until
its tables hold between grid points (see `Measured so far`_). Path designs of these cells are
written with their SPEF and timed in OpenSTA with a table of every stage (see `Path timing`_),
and each worst path is played back in ngspice and compared stage by stage (see `Path
playback`_). Single-stage benches find where the wire delay overtakes the gate delay for each
driver, receiving pin, layer group and resistivity scenario (see `Driver and wire boundary`_). The
resistivity study of whole paths follows. Sign-off holds the parts not built yet open through the rows of ``signoff/pending``
(see `Sign-off`_).


Kit facts
---------

``oswirepath.cells.kit`` finds the kit from ``FLOW_HOME`` and ``PDK_ROOT`` and checks that every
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

``oswirepath.cells.header`` reads the library header with liberty-parser and keeps these facts.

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

``oswirepath.cells.netlist`` writes one flat subcircuit per cell instead. Every parasitic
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

``oswirepath.cells.arcs`` parses each output's Liberty function. For every input it tries every
level of the other inputs, and a state in which toggling the input toggles the output
becomes an arc state with the sense of that toggle. Each arc state is written as its own
timing group with a ``when`` condition in Liberty form and the same condition as
``sdf_cond`` in SDF form. For the AOI22xp33 arc from A1 with A2 high and B1, B2 low these
are ``(A2 * !B1 * !B2)`` and ``(A2&~B1&~B2)``. The SDF form has no blanks because of OpenSTA's
SDF reader (see `SDF`_).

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
   * - FAx1, output CON
     - ``(!A * !B) + (!A * !CI) + (!B * !CI)``
     - 6 (the other two inputs differ, all negative unate)
     - 3
   * - FAx1, output SN
     - ``(A * B * !CI) + (A * !B * CI) + (!A * B * CI) + (!A * !B * !CI)``
     - 12 (four side states for each input, two positive and two negative unate)
     - 3, ``non_unate``
   * - BUFx8
     - ``A``
     - 1 (positive unate)
     - none

That makes 44 arc states per flavour. For AOI22xp33 the arc from A1 in the state A2 high,
B1 and B2 low is written with ``when : "(A2 * !B1 * !B2)"`` and
``sdf_cond : "(A2&~B1&~B2)"``.

FAx1 drives SN through CON inside the cell, so in the states where CON switches too (A->SN when
``(!B * CI)`` or ``(B * !CI)``, and the same for B and CI) the SN edge waits for CON's edge, and its
delay depends on what CON drives. On FAx1 R at 20 ps and 5.76 fF, A->SN rise in the state
``(!B * CI)`` takes 72.8 ps with CON bare, 116.3 ps with CON at 0.7 of that load and 133.8 ps with
CON at the same load, against the kit's 128.3 ps. NLDM has no way to make one output's table depend
on another output's load, so every SN arc, in every state and the default arc, is characterised with
CON carrying a fixed share of SN's load at every grid point, and CON's arcs with SN bare (CON's own
arcs move by 0.4 ps or less with SN's load). The share is 0.7. The grid and the interval check load
the outputs so, and so does a second probe, which sets the time step of SN's states. The first probe
and the pin run keep CON at SN's whole load. The cell group states the rule in one comment line::

   /* SN arcs characterised with CON at 0.7 of SN's load; CON arcs with SN bare */

The kit puts CON at SN's whole load. A path design loads a FAx1's spare output with a copy of the
used output's wire (section Path timing), and ngspice gives SN the delay it has there when CON
carries 0.78 to 0.98 of the copy's capacitance lumped instead (the played decks of eight four-stage
chains through SN over 90.6 and 200 um of metals 2-3, commit 9a13096, with the copy replaced by a
capacitor). OpenSTA, though, reads SN's table at the one effective capacitance it finds from SN's
own pi model, and the more steeply a table rises with load, the weaker the driver its dmp
calculator takes SN for. With CON at SN's whole load, SN's table rises by some 20 ps per fF. The
share of 0.7 makes the slope smaller. It was chosen from the shares 0.5 to 1.0 in steps of 0.1, on
tables interpolated between CON bare and CON at SN's whole load, as the share that timed 24 of the
chains of ``tests/cases/sn_chains`` (section Path playback), those over 200 um of metal 1 and 18.6
to 200 um of metals 2-3, closest to ngspice, while OpenSTA still gave SN the largest slew of its pin
pair (section Path timing). With each stage's output slew now its state's, the tables time those 48
chains, where CON switches, within -6.68% and +5.09%, and the 13 chains of ``tests/cases/sn_hold``,
where CON holds, within +0.66% and +9.87% (sign-off of commit 0c770cf). On ``sn_R_a_m2m3_200`` the
table gives the FAx1 stage as ngspice does (679.8 against 679.1 ps), though the dmp iteration on the
path's arc falls back to the whole wire. The tables are pessimistic where CON drives less than 0.7
of SN's load and optimistic where it drives more, as in a ripple adder whose sum output drives less
than the next adder's CI pin, and in the path designs, whose CON drives a copy of SN's wire: the
chains of ``tests/cases/sn_chains`` time 3.0% to 6.7% fast on metals 2-3 and at 0.162 um.

The kit times SN from CON with ``combinational_rise`` and ``combinational_fall`` arcs, but CON is
an output pin whose load the table of such an arc never sees, so our SN arcs run from A, B and CI
as the function gives them. ``oswirepath.cells.arcs`` holds the rule (``LOADED_WITH`` and
``TABLE_SHARE``), the liberty step checks every table run's commands against it, and
``tests/test_fax1_sn.py`` shows that the deck of A->SN when ``(!B * CI)`` loads CON with 0.7 of
the point's load and that the written table at 20 ps and 5.76 fF agrees with a direct run of our
own deck within 1%.

Deck and measurement
--------------------

One ngspice process per cell reads the circuit of ``templates/characterize.sp`` (models, flat
netlist, sources and loads) once and stays up for the whole cell. The probe, the grid, every
window doubling and every interval-check round are fed to it in pipe mode (``ngspice -p``) as
blocks of ``alterparam``, ``reset``, ``tran`` and ``meas`` commands from
``templates/characterize_runs.sp``, so the models load exactly once per cell. Each block ends
with an echo of its own end marker, and ``oswirepath.cells.session.SpiceSession`` reads the
output up to that marker. The commands go in from a second thread, because ngspice prints
while it reads and both pipes would otherwise fill. Note that piped commands keep their case
while the circuit text is lowered, so every parameter and node name in a block is lower case
(``alterparam load_con=0.18f``). The commands and output of each round are kept as
``NAME.cmd`` and ``NAME.log`` in the cell's folder, ``build/char/CELL/run``. A process that
ends before its marker fails the cell with the round named, and so does an exit other than 0
after ``quit``.

Each input has its own PWL source whose low and high levels are parameters. The switching
input runs from 0 to VDD and back, and a side input gets equal low and high levels at its
state's rail, so one circuit serves every arc of the cell. Each output has its own load
capacitor, and only the output of the arc is loaded. The process runs on one thread
(``set num_threads=1``).

The circuit asks for the KLU solver (``.option klu``). With the default Sparse solver, FAx1
A->SN with B and CI low took 25 Newton iterations per time point at a 0.3125 ps limit and ran
for minutes.

FAx1 carries two stub resistors of 10 micro-ohm (``r_7_16`` and ``r_8_19`` in every flavour),
and the next smallest resistor of the kit is 0.031 ohm. With A and B low and CI high, node
``N_7_1`` of FAx1 R sits near 0.65 V, held there by leakage of about 10 pA. Through the stub's
1e5 S, one rounding step of that node voltage already moves about 10 pA, over ngspice's 1 pA
current tolerance, so Newton never settled the operating point. Gmin and source stepping
failed too, and every point of the four states that start there fell back to a transient
operating point of some 16,500 iterations. Node sets on every node at the exact solution did
not help, and a 1 Tohm shunt on every node (``rshunt``) made FAx1 R stop on "timestep too
small" in 8% of its grid points. Every resistor under 1 mohm, which only FAx1 has, is therefore
simulated as a short. ``simulated_cell`` in ``oswirepath.cells.netlist`` gives the flat cell with
the shorts, and both the characteriser and ``write_flat`` take it from there, so the path decks
of ``write_path_spice`` play back the circuit that was characterised. Since then
every FAx1 state starts from a DC operating point, in at most 367 iterations (L, inputs 010).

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

Each edge is measured back from the first crossing of its far slew threshold (90% for a
rising output, 10% for a falling one). The 50% point of the delay and the near slew threshold
take their last crossing before it (``rise=last`` with ``to=`` at that crossing). A monotonic
edge gives the same figures either way, and all 18 cells of the first library came out equal
to the last digit. FAx1 does not always switch monotonically. With A high and B low a 5 ps
rise on CI couples through the gate capacitances into SN, which bumps to 0.081 V (11.6% of the
swing) at 16 ps, dips to -0.015 V and only then rises. Timed from its first 10% crossing the
edge took 36.5 ps against 21.0 ps for the edge itself, and because the bump clears 10% only
below about 6 ps and 1 fF, the table jumped by 15 ps between neighbouring points (FAx1 R
CI->SN ``rise_transition`` missed by 3.5 times the bound after four refinement rounds).

After each ramp the input holds for a window that must let the output settle. Before the
grid run a probe simulates every arc state at the largest load and the smallest slew with a
generous window (200 ps plus 100 ps per fF of load). The state's rate is three times the
larger of the probe's two output transitions, divided by the largest load. The window of a
grid point is then 50 ps plus a quarter of the ramp time plus that rate times the point's
load.

A measurement that ngspice cannot find counts as missing. So does a point whose output is
further than 2% of the swing from its rail at the start of the second ramp or at the end of
the transient, because a second edge that starts from a half settled output gives a wrong
delay. Every missing point is run again with its window doubled and its step halved, at most
three times, and then the run fails with the cell, arc, state and point named, as in::

   NAND2xp33_ASAP7_75t_R arc A->Y state B point slew 2560 ps load 46.08 fF

The probe doubles its window and halves its step in the same way. A retry also runs on Gear
integration instead of the trapezoidal rule (``option method=gear`` before its ``tran``).
ngspice can stop on "timestep too small" where nothing switches, and a longer window alone
would stop at the same time point again. FAx1 R, B->CON with A low and CI high, stopped at
3.386 ns at a 2 ps limit in every window and passed at 1 ps, and FAx1 L, SN with the other
two inputs low, stopped within the first picosecond at any step under the trapezoidal rule and
passed under Gear. Gear moved delays and transitions by about 0.1% where both pass, and only
points that failed once run on it.

Time step
~~~~~~~~~

The step and the step limit of a transient are the larger of two figures. The first is
slew/0.8/20, between 0.2 and 2 ps, so ramps of 32 ps or slower run at 2 ps and faster ramps get
twenty steps over the ramp (0.3125 ps for the 5 ps point). A study at a 0.05 ps step (see
`Measured so far`_) supports these steps. The second is a twentieth of the fastest the output
edge can be at the point's load, up to 5 ps. The probe gives it: the faster of its two output
transitions at the largest load, scaled down in proportion to the load, is a lower bound on the
output edge at any lighter load, because a transition grows with load from a positive value at
no load. A fast ramp into a heavy load therefore runs at up to 5 ps through its long window,
while a slow ramp into a light load, whose output can switch fast, keeps 2 ps. On INVx1 R at
160 ps and 0.36 fF a 5 ps limit moved the fall transition by 0.35 ps against 0.05 ps, and on
FAx1 R at 5 ps and 46.08 fF it moved no figure by more than 0.05%.

Every ``tran`` has a print step of 0.05 ps, which makes ngspice take its first step at 5 fs.
At its default first step of a tenth of the limit, FAx1 R stopped on "timestep too small"
within the first picosecond, before the input moved, in 34 of the 117 points of A->CON with B
high and CI low. With the small first step none stopped, and the values moved by at most
0.03 ps.

Each ramp is one straight line written as twenty PWL pieces. Their corners are breakpoints, so
ngspice steps finely while the input moves, whatever the limit after it. Without them a 5 ps
ramp under a 2 ps limit stopped FAx1 SL (B->SN with A and CI high) on "timestep too small" at
13 ps, inside the ramp.

Every transient runs four steps past the end of its second window, where the settled level is
measured. The last time point of a transient can fall just short of its stop time, and a
``find ... at=`` on the stop itself then fails as out of interval. The case in
``tests/cases/settle_short.sp`` is an RC circuit whose last time point lands 8e-25 s short of
5641.09 ps, and its test shows that the same measurement passes when the run goes on for the
margin. Such a point used to be run again with a doubled window that ended the same way, as in
NAND2xp33 SL (``find v(y) at=2956.53p failed``) and XOR2xp5 R (``at=5654.68p``).

Pin capacitance
---------------

A receiving pin is not a linear capacitor. Its gate charge flows in two parts: the charge of
the input itself, and the Miller charge that follows the receiver's output once the input has
passed mid-rail. The full-swing charge that the kit and most characterisers write counts both,
but the driver reaches its own 50% point before the second part flows, so a stage into that
figure is too slow. On metal 1 the pin is the whole load, because the flow gives M1 no
capacitance. We therefore measure three figures for every pin and edge and write the one with
which OpenSTA's paths agree best with ngspice.

The pin run is a transient of its own for every arc state, at a 20 ps slew and the smallest
load of the state's pin pair, on the other outputs no load (FAx1's CON carries all of SN's load
in SN's states, where the grid gives it 0.7). It runs after the grid and before
the interval check, so the check's rounds see it under the count cap. ngspice integrates the
current of the pin's source over three windows of each ramp:

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - figure
     - charge taken
     - divided by
   * - ``full``
     - over the whole half of the transient, ramp and settling
     - the swing
   * - ``delay``
     - from the start of the ramp to the delay threshold (50%)
     - half the swing
   * - ``slew``
     - between the slew thresholds (10% and 90%)
     - 0.8 of the swing

The input source is an ideal ramp cut into 20 pieces, so the pin crosses each threshold at a
known time, on a breakpoint. The pin run's step is at most 0.05 ps. The pin current jumps at the
ramp's first corner, and when the pin run shared the grid transient at its 1.25 ps step, the
``delay`` figure came out 0.4% low on INVx1 R and up to 1.1% low elsewhere (BUFx8 R, fall),
against a deck at 0.05 ps, while the ``slew`` figure moved by at most 0.03% and ``full`` by at
most 0.37%. That was enough to decide between figures, because the study's first run put
``full`` and ``delay`` within 0.12% of each other. Note that the source current flows into its
positive node, so the charge delivered on the rising ramp is the negated integral. Each figure and edge is the
largest over the pin's side states. The Liberty writer puts the chosen figure (``WRITTEN_FIGURE``
in ``oswirepath.cells.pincap``) in ``rise_capacitance`` and ``fall_capacitance``, the larger of
the two in ``capacitance``, and ranges from the smallest figure up to the written one in
``rise_capacitance_range`` and ``fall_capacitance_range``. A comment line in each input pin
group lists all six values, which is how the study and its digest read them back.

The ranges stop at the written figure, where the plan asks them to span all three figures
(the deviation was found with ``full`` written, and it holds for any written figure).
OpenSTA 3.1.0 reads a capacitance range as the pin's min and max capacitance and times max
paths at its top, so a range reaching past the written figure replaces it. With ranges over
all three figures, OpenSTA read XOR2xp5 R pin B at 0.895 fF (its ``slew`` figure) against the
0.831 fF written, and the metal 1 ``report_dcalc`` gap of ``path_L_7_m1_200`` moved from 2.021
to 2.374 ps. ``slew`` lies above ``full`` on some pins, so those ranges leave it out, and only
the comment carries it. This is the kit's own convention too, whose INVx1 R range
(0.453, 0.620) ends at its written 0.620 fF. ``test_opensta_times_max_paths_at_the_written_figure``
reads every pin of the merged libraries back from OpenSTA at its written figure. INVx1 R pin A, for example, has full 0.615 and
0.615 fF, delay 0.451 and 0.456 fF, and slew 0.628 and 0.596 fF. A missing or non-positive value
stops the Liberty writer, and a slew axis without 20 ps stops the characteriser.

``make pins`` runs the pin run alone (``characterize --pins-only`` on the committed grid, the
probe first so that the windows are the full run's) and splices the input pin groups into the
committed files (``liberty --pins-only --keep``), keeping every timing group, so the tables are
not characterised again. For all 21 cells it took 71 s on 8 cores.

We use charge rather than a small-signal AC value, because AC leaves out the same Miller
charge.

Single-stage bench
~~~~~~~~~~~~~~~~~~

``oswirepath.cells.stage`` runs one driving arc into a wire and, at the wire's end, either the
receiving cell's real pin or a linear capacitor (``templates/stage.sp``). In the capacitor case
a copy of the receiving cell follows the capacitor node through a unity-gain voltage source, so
both cases end at the same receiving output and the capacitor alone loads the wire. The input
is a straight ramp up and then down, which gives both edges in one transient. The bench
measures the driver's gate delay, the slew at the driver pin, the wire delay (driver pin 50% to
receiving pin 50%), the slew at the receiving pin and the delay from the driver's input to the
receiving output, each edge measured back from its far slew threshold as in the
characteriser.

Every metal piece is a ladder of 20 pi sections at every length, with element values set by
parameters, so one ngspice process per key (driver arc, receiving pin, layer group, scenario)
sweeps slews, lengths and capacitor values with ``alterparam``. The process holds one circuit
at a time and swaps the real pin for the capacitor once per key with ``remcirc`` and
``source``. We do not switch with ``setcirc``, because in ngspice 45 ``alterparam`` on a
circuit that was reset and then left prints "No internal deck available" and ``reset`` then
reloads the other circuit. Each reset's title is checked against the circuit intended. The
window of each edge is sized from the wire and a drive resistance of 18 kohm, the weakest
driver's, and must leave the receiving pin within 0.25% of its rail, because charge left on
the wire shifts the second edge (1.2% on the wire delay with the pin 1.5% short). A run that
misses doubles its window at most three times and then fails with the key and case named.

``tests/test_stage.py`` holds the bench to hand figures. The bench ladder has the SPEF writer's
total resistance and capacitance for both groups at 0.162, 18.6 and 200 um at rho4 and rho5,
in Python and read back from ngspice, and at 0.162 um the delay through the two ladders agrees
to the printed precision. With an ideal ramp at the driver pin and 0.44 fF at the end of
200 um of M1 at rho5 (57,407.8 ohm, the ladder's own capacitance being 2e-8 fF), the wire delay
and the 10 to 90% slew match the analytic ramp response of one RC pole within 0.01% at 10 and
160 ps (17.765 against 17.766 ps and 56.282 against 56.283 ps at 10 ps), against a bound of 1%.
Every capacitor of the deck is read back with ``print @c[capacitance]`` after its
``alterparam``, and a deck with the capacitor written 1.3 times too small fails.

Study
~~~~~

``make pincap-study`` runs one make target per key, 768 in all: the four drivers INVx1,
NAND2xp33, BUFx8 and AOI22xp33 of a flavour, each on its first input in its first side state,
into every input pin of the seven cell kinds of the same flavour, on metal 1 and on metals 2-3,
at rho4 and rho5. Each key sweeps slews of 10, 40 and 160 ps, 0.162, 18.6 and 200 um of M1 or
18.6 and 200 um of metals 2-3, and the real pin and a capacitor of every distinct figure value.

Each figure and edge is judged on the real pin in the side state where the pin run found it
largest, because that state's value is the one the library writes, and at the pin run's loads:
the state's output at the smallest load of its pin pair (0.18 fF), the other outputs bare but
for FAx1's CON in an SN state, which carries the same load as in the pin run. A key
whose figures peak in different states runs one bench per state. The error is the capacitor's
delay minus the real pin's, over the real pin's, from the driver's input to the receiving
output, which decides, and is also given at the receiving pin (in ps, because a fast driver on a
slow ramp over 0.162 um crosses 50% before its input does, so the stage delay there is near zero
or negative) and for the pin slew. The figure with the smallest worst error at the receiving
output over every case is chosen.

Before a key runs, the pin run in ``build/pins`` must give the library's figures to one unit of
the sixth digit, so the study always judges the figures that the library holds. The results page
carries a digest of every pin figure in the library. CI runs ``make pincap-sample``: 24 of the
study's cases (INVx1 R and NAND2xp33 R into INVx1 R pin A and NAND2xp33 R pin B over 200 um of M1
at rho4 and rho5, at three slews) on the bench again, which must match the committed rows within
0.01 ps, and it fails when the digest differs from the library's. The pin runs and results depend on the package sources and decks, so a change
to the bench runs them again.

By the plan's rule the study picks ``full``, the charge over the full swing. In run 90b2746
(``doc/results/pin_capacitance.rst``) its worst error at the receiving output was +13.77%, against
+13.79% for ``slew`` and -18.57% for ``delay``. The margin of 0.02 points is far below what the
figures can resolve: moving the pin run off the grid's step changed ``delay`` figures by up to
1.1%, and the first two runs of the study, with the real pin in one state and at 1.44 fF, chose
``full`` by 0.12 points over ``delay``. On every other measure ``slew`` fits better. On metal 1 its
median error is 1.16% against 3.42% for ``full``, 22 of its 11,520 judged edges (all on metal 1)
miss by more than 10% against 100 for ``full``, and its worst case is a 1.4 ps error on a 10 ps
stage (NAND2xp33 SL into INVx1 SL over 0.162 um at 160 ps), where the worst of ``full`` is 4.1 ps
(INVx1 R into NAND2xp33 R pin B over 200 um at rho5, 10 ps). On metals 2-3 the wire's own
capacitance hides the pin, and every figure stays within 3.8%. Run 7b7240a repeated the study
after FAx1's pin run took CON at SN's load, which moved FAx1's written ``delay`` figures by at
most 0.11% and its ``slew`` figures by up to 1.5% (SL pin B rise, 2.091 to 2.059 fF). Every
worst error at the receiving output stayed as it was, and the medians moved by at most 0.03
points.

The study judges each figure as a capacitor in ngspice, not as OpenSTA uses it, and the played-back
paths decided differently. With ``full`` written, OpenSTA was slow on every metal 1 path of the CI
sample, by up to +15.6% (``path_SL_3_m1_200``) at rho4, past the 10% gate, and by 8.1% and 7.6% on
the R and SL paths with almost no wire. The table's own stages into the real pin show why: over
0.162 um an AOI22xp33 R stage into XOR2xp5 R pin B took 15.43 ps in STA and 14.38 ps in ngspice,
with an output slew of 31.96 against 24.82 ps, so the extra charge slows both the stage and the next
one. ``make pin-figures`` therefore times the designs of the nine chains of the design set that the
CI sample does not use (180 designs) with each figure written and plays back every worst path. Run
16025c7 gave a worst error of +19.34% for ``full``, +23.56% for ``slew`` and +9.03% for ``delay`` on
metal 1, and +10.18%, +13.81% and +4.73% on metals 2-3. Run 242db43
(``doc/results/pin_figure_paths.rst``), with FAx1's SN tables at 0.7 of SN's load, the spare
outputs loaded and the arcs that case analysis holds off disabled, gave +17.76%, +21.92% and
+7.28% on metal 1 and +7.38%, +10.86% and -5.99% on metals 2-3, so the library writes ``delay``,
the charge up to the delay threshold over half the swing, which is the figure the driver's 50%
crossing sees. The sample's three chains took no part in the choice, so the ``paths`` bench judges
the figure on 60 paths it was not chosen on, where its worst error is -3.78% in the nominal run
242db43 (``path_L_7_m1_0p162``). A first comparison on the 24 sample paths themselves chose ``delay`` as well,
but ranked ``full`` and ``slew`` the other way round (+15.60% and +13.39%), which is why the choice
moved off the sample. The comparison's page carries a digest of every pin figure and lists its
chains, and the ``paths`` bench fails when the digest or the choice differs from the library's or
when a chain is the sample's. Because ``delay`` is not the charge over the full swing, the sign-off
configuration declares ``differs = {capacitance = ...}``, and our own second simulations hold the
figure instead.

The price is the slew. OpenSTA also takes the pin capacitance for the slew at the receiving pin,
and with ``delay`` its slews there fall short of ngspice's: in the nominal run 242db43 the median
error at the receiving pins is -12.6% to -17.3% on metal 1 and -4.8% to -5.8% on metals 2-3, and
the worst -44.1%. The arrivals hold because a stage's delay follows the charge that its driver sees
up to its 50% point, while the charge after it, which sets the tail of the pin's edge and so its
10 to 90% slew, is left out. A stage's slew, and with it the split of its delay between gate and
wire, is therefore less trustworthy than the path arrival. No figure meets the path gate and the
slews together: with ``full`` the tenth review round measured a median slew error of -2.1% on
metal 1, but its paths miss the gate by up to 9.3 points. CCS receiver capacitances, which keep
the two apart, are not in our libraries.

Each capacitance range runs from the smallest figure up to the written one, so it collapses to
the written value on every pin but one edge, XOR2xp5 SL pin B rise, where ``delay`` (0.9018 fF)
lies just above ``full`` (0.8990 fF).

Second simulations
~~~~~~~~~~~~~~~~~~

Two runs of ``oswirepath.cells.pincap`` hold the written figure. The first drives the pin from
an ideal step through 15 kohm (``templates/pincap_series.sp``) and integrates the resistor
current between the pin's crossings of the figure's start and end shares. For the first input
pin of each of the seven cell kinds in R, the figure, taken as the largest over the pin's side
states, must agree with the written one within 10%. The second repeats the pin run's 20 ps ramp
through a 1 ohm sense resistor (``templates/pincap_sense.sp``, 0.05 ps step) at the pin whose
written rise and fall differ most, and each edge must lie within half their difference of its
own written value, so that swapped edges fail. A plain 0.6 fF capacitor comes back within
0.05% in both runs for every figure and edge, which is the hand check of the method.

On the committed library (``delay`` written, commit 0113ad3) the series run agrees within 0.6% on
XOR2xp5 and BUFx8, within 4.3% on INVx1, NAND2xp33 and AOI22xp33, and misses most on MAJIxp5 R pin
A rise, 0.3842 against 0.4075 fF (-5.7%), because the step through 15 kohm reaches mid-rail
later than the pin run's 20 ps ramp and the Miller charge has started by then. FAx1 R pin A reads
+2.5%. The widest split is NAND2xp33 R pin A (0.2386 and 0.2810 fF, 15.1%), and the sense deck
gives both within 0.01% against a bound of 0.0212 fF. With ``full`` written (commit 0695c7d) the
series run agreed within 0.07% on INVx1, NAND2xp33, MAJIxp5 and BUFx8 and missed most on FAx1 R
pin A fall (+5.5%), the edge-order effect below.

The series run was first planned with the 50% charging time, C = t50 / (R ln 2). It missed the
full-swing charge by 29% and 27% on INVx1 R (0.436 and 0.447 fF), because most of the Miller
charge flows after the pin passes mid-rail, and that miss led to the three figures.

Two effects showed up in these runs. FAx1's rise and fall figures depend on the order of its
edges: started from DC the series run gives nearly equal edges (FAx1 R pin A, 1.792 and
1.786 fF), while the pin run, whose fall follows a rise 63 ps later, writes 1.774 and 1.693 fF,
and its full figure keeps growing with the hold (1.999, 2.011 and 2.024 fF at 63, 200 and
1000 ps on FAx1 SL). The sense deck therefore holds the pin run's 60 ps. And the pin run's
``delay`` figure, integrated at the grid point's 1.25 ps step, lies about 0.4% below the sense
deck at 0.05 ps (INVx1 R 0.4489 against 0.4506 fF on the rise), which moved the pin run to a
transient of its own at that step. It now gives 0.4506 fF.


Starting grid
-------------

Each cell starts from the kit's grid of the same cell, which stays a subset of ours so that
the kit comparison needs no interpolation on our side. ``oswirepath.cells.tables`` extends it to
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
     - 5, 10, 20, 40, 60, 80, 120, 160, 240, 320, 640, 1280, 1920, 2560
   * - load (fF), INVx1
     - 0.72 to 46.08, 7 points
     - 0.18, 0.36 and the kit's points, 9 points
   * - load (fF), NAND2xp33
     - 0.36 to 23.04, 7 points
     - 0.18, the kit's points and 46.08, 9 points
   * - load (fF), FAx1
     - 0.72 to 46.08, 7 points
     - 0.18, 0.36 and the kit's points, 9 points
   * - load (fF), BUFx8
     - 5.76 to 368.64, 7 points
     - 0.18, 0.36, 0.72, 1.44 and 2.88 and the kit's points, 12 points

Every load axis starts at 0.18 fF, below the smallest input pin (NAND2xp33, 0.33 fF), because a
driver into that pin over metal 1 sees little more than the pin, and its effective capacitance
behind a resistive wire is smaller still. The slew axis holds 1920 ps as well, because the
first checks of FAx1 L and SL, AOI22xp33 L and SL and MAJIxp5 SL missed in the 1280 to 2560 ps
interval (FAx1 SL by up to 2.44 times the bound), and FAx1 has no room under its count cap for
a refinement round. Every cell but BUFx8 thus starts on 14 by 9 points, 126 per arc state, and
BUFx8 on 14 by 12. A kit slew off our axis, a kit load below 0.36 fF or
a load axis that does not double onto 46.08 fF stops the run. The same module holds the
bilinear lookup that the study will share. It never extrapolates, and a point outside the table raises ``TableError``.


Interval check
--------------

Sign-off compares every table with ngspice at a grid point and between points, within 5% or
2 ps, whichever is larger. A fresh characterisation therefore checks each table between its
points before the cell is written, and adds points where it misses
(``oswirepath.cells.interval``).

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
state of the pin pair. There are at most four such rounds and at most 20 points on an axis, and
after the last round the check runs once more, so a cell sees at most five checks. The cell's
count cap (1,500 transients, AOI22xp33 3,000 and FAx1 4,000) bounds every round. A round takes
the pin pairs with the worst misses first, each only if its new points and the reserve of its
own check (12 centres per table set and state) still fit under the cap. A pair left out keeps
its grid and its last judgement and tries again in the next round. In the fresh FAx1 SL run
the first round wanted 1,104 new points and a reserve of 864 for five pin pairs at 2,510
transients, past the cap of 4,000 as one round, while the checks that followed each round
took far less than their reserve, so rounds of fewer pairs use the cap better. A table that still misses the bound itself at a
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

Each cell has a count cap on transients, probes, doublings and checks included: 1,500, 3,000
for AOI22xp33 and 4,000 for FAx1. A refinement round takes only the pin pairs whose new points
and own check still fit under the cap. Otherwise the last judgement stands, so a
cell that runs out of room is still written or listed with its error. A check or doubling
round that would pass the cap stops the run, and ``make bench`` fails a cell above it.


Liberty files
-------------

``oswirepath liberty CELL`` writes ``build/cells/CELL.lib``, which holds only the cell group
and starts with a comment that names its generator. A cell carries ``area`` from the kit LEF,
``pg_pin`` groups for VDD and VSS, and on each pin ``direction``, ``related_power_pin``,
``related_ground_pin``, the three capacitances and the two capacitance ranges. An output pin adds its ``function`` and a
``max_capacitance`` equal to its largest load. Each timing group carries ``related_pin``,
``timing_sense``, ``timing_type : combinational``, ``when`` and ``sdf_cond`` (except on the
default arc, which follows the states of its pin pair), and ``cell_rise``, ``rise_transition``, ``cell_fall`` and ``fall_transition``
with their own ``index_1`` and ``index_2``. We write no power or leakage tables yet.

``oswirepath header FLAVOUR CELL_FILES`` writes the library header of a flavour. It carries the
kit facts above, ``voltage_map`` for VDD and VSS, the operating conditions and one lookup
template over ``input_net_transition`` and ``total_output_net_capacitance`` for each table
shape that the flavour's cells use (``oswirepath_delay_13x9`` for 13 slews by 9 loads). Each
table names the template of its own shape, because ``abc -liberty`` in Yosys stops on an
assertion (``Scl_LibertyScanTable``) when a table's own index differs in length from its
template's, while OpenSTA reads either. Make merges the header, the committed cells of the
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
     - transients, table points, their ratio, processes, CPU seconds and CPU seconds per
       transient for each cell, failing above the count cap
   * - ``make recell-CELL``
     - one committed cell written again from ``build/char/CELL`` and merged, the build of a
       Liberty fault
   * - ``make rechar-CELL``
     - one committed cell characterised again on its committed grid, written and merged, the
       build of a netlist fault. For FAx1 R only the CI->CON pin pair runs again, and its
       timing groups are spliced into the committed file (see `Sign-off`_)
   * - ``make recheck-CELL``
     - the pin pairs that ``RECHECK_PAIRS_`` names for the cell kind (FAx1's SN pairs)
       characterised again on their committed grids with the interval check
       (``characterize --grid --pairs --check``), which may refine them, spliced into the
       committed file and installed. The check line then gives the new check on those pairs
       and keeps the first check on every pair. A pair that still misses leaves the cell out
       of ``lib/cells`` with its row, as ``make cells`` does
   * - ``make report``
     - the kit error tables and histograms of ``doc/results`` from the last sign-off run
   * - ``make signoff``
     - ``merge`` and ``sample``, then sign-off
   * - ``make test``
     - the unit tests

Each ngspice job is one make target in its own folder, so ``make -j`` is the only job
control. The ``RUN`` variable prefixes every characterisation, which lets a cluster
scheduler take the jobs (``make -j RUN="srun -n1 -c1"``).

The code is split by side. ``oswirepath/cells`` holds the cell side: ``kit``, ``header``,
``netlist``, ``arcs``, ``tables``, ``interval``, ``liberty``, ``pincap``, ``mapping``,
``report``, the single-stage bench ``stage`` with the pin study ``pinstudy``, and the characteriser, which is ``session`` (the ngspice process and its CPU
accounting), ``measure`` (the deck figures of a transient and the reading of its
measurements), ``rounds`` (the interval-check rounds) and ``characterize`` (probe, grid and
window doublings). ``oswirepath/paths`` holds ``wires``, ``spef``, ``spefcheck``, ``designs``,
``sta`` and ``timing``, the timing of one design and the pending rows it must meet.
``oswirepath/tools.py`` renders the templates and runs Yosys and OpenSTA for both sides, and
``oswirepath/cli.py`` holds one short function per command. The path side reads the cell
side's kit, header and arc modules, and the cell side never imports the path side.


Example
-------

NAND2xp33 has the function ``(!A) + (!B)``. With B high the output follows the inverse of A,
so the arc from A to Y is negative unate in the state ``when : "B"`` with
``sdf_cond : "B"``. B low holds Y high, so A has no other state and the cell has no default
arc. In the deck both levels of B are 0.7 V, A ramps from 0 to 0.7 V and back, and only
``load_Y`` takes the point's load. The first ramp raises A and Y falls, which gives
``cell_fall`` and ``fall_transition``. The second ramp lowers A and gives ``cell_rise`` and
``rise_transition``. The figures below are for ``NAND2xp33_ASAP7_75t_R`` at 20 ps and
0.72 fF from the full library run of this release.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Item
     - Value
   * - ramp time (20 ps / 0.8)
     - 25 ps
   * - step limit (the load's edge bound is smaller than the ramp's)
     - 1.25 ps
   * - window after each ramp
     - 113.8 ps
   * - ``cell_fall``, ``fall_transition``
     - 15.15 ps, 18.35 ps
   * - ``cell_rise``, ``rise_transition``
     - 20.49 ps, 26.74 ps
   * - pin A charge over swing at 20 ps and 0.18 fF, rise and fall
     - 0.332 fF, 0.324 fF

Pin A has only this side state, so its ``capacitance`` is the rise value, 0.332 fF.


Kit error report
----------------

``make report`` runs ``oswirepath.cells.report`` on the last sign-off run. It reads the sign-off's
comparison of our tables with the kit's (``models/reference.tt.csv``, one row per table entry) and
the ``table_ps`` and ``ngspice_ps`` of the ``arcs`` items in ``report.json``, and writes
``doc/results/kit_error.rst`` with one histogram image per flavour beside it. The error against the
kit is (ours - kit) / \|kit\|, so its sign says whether our delay is larger also where the kit's
delay is negative. Medians and 95th percentiles are of the absolute error, the worst keeps its sign,
and every figure is given in percent and in ps. The percent error alone misleads near zero:
NAND2xp33 SL ``cell_fall`` reached about 1200% on a kit delay near zero while the median over all
points was 2.5%. The histograms therefore show both, and the percent panel is clipped at the 99th
percentile with the points beyond counted in its end bins. A default arc's ``ngspice_ps`` is a range
over its states, and the table, which holds the largest state, is compared with the top of it. An SN
item of FAx1 has a range over CON's load from bare to SN's whole load, so it is left out of the
errors and its table value is placed in that range instead (0 at CON bare, 1 at SN's whole load)
where the range is wider than 1 ps. The generated file names its generator, the sign-off run (tool
version, verdict and a digest of ``report.json``) and the commit given to ``--run``. A missing or
garbled file, a report without an ``arcs`` section or a flavour with no rows stops the report.

FAx1's SN tables lie below the kit's where CON switches too, because the kit takes CON at SN's
whole load and our tables take 0.7 of it. In the sign-off of commit 6431851 the medians and
95th percentiles of FAx1 per table kind are:

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - FAx1 table
     - R median / 95th
     - L median / 95th
     - SL median / 95th
   * - ``cell_rise``
     - 2.59% / 98.41 ps
     - 2.24% / 43.94 ps
     - 2.44% / 37.60 ps
   * - ``cell_fall``
     - 5.73% / 125.95 ps
     - 6.30% / 54.65 ps
     - 6.46% / 42.21 ps
   * - ``rise_transition``
     - 2.05% / 19.41 ps
     - 1.74% / 14.97 ps
     - 2.27% / 10.50 ps
   * - ``fall_transition``
     - 3.21% / 26.35 ps
     - 2.79% / 20.40 ps
     - 2.26% / 12.82 ps

The SN states where CON switches lie 7.7% to 12.5% from the kit in median delay, and every other
SN state within 6.0%, as the results page gives state by state. The 95th percentiles of the
delay tables come from those states at the kit's largest loads. The flavour medians are 2.70%,
2.30% and 2.29% against the reference bound of 25%, and ``arcs`` holds our tables to our own
ngspice runs at 1,416 items. Of the SN delay items whose range over CON's load is wider than
1 ps, our tables sit at 0.68 to 1.00 of the way from CON bare to SN's whole load, with medians
of 0.73 to 0.75 per flavour.


Mapping with Yosys
------------------

``tests/test_yosys_map.py`` proves that Yosys maps a design with each written library. A 4-bit
ripple-carry adder with a carry-out in behavioural Verilog (``tests/cases/adder4.v``) is mapped
with each whole flavour library (``read_liberty -lib``, ``synth``, ``abc -liberty``), because
ABC needs an inverter and at least three cell classes in the library. The mapped netlist must
hold only our cells. A miter of the RTL and the netlist, with each cell built from its Liberty
function (``read_liberty`` without ``-lib``), must pass ``sat -prove``, and OpenSTA must read the
netlist with the library and report its worst path with no warning. In R the adder maps onto
4 INVx1, 4 MAJIxp5 and 8 XOR2xp5.

A copy of the library whose XOR2xp5 function reads as XNOR must fail the proof. The adder
cannot show it, because ABC builds each sum bit from two XOR2xp5 in series and the two
inversions cancel. The test therefore maps a half adder (``tests/cases/half_adder.v``), whose
sum is one XOR2xp5, with the true library and proves it against the changed copy.


Path timing
-----------

The second use case times small designs of our own cells in OpenSTA with wires of known
length. A design is a chain of 4 to 12 stages from the cells of one flavour library, drawn by
``oswirepath.paths.designs`` from a seed. It starts at input port ``in`` through an INVx1 launch
stage and ends at an INVx1 receiver that drives output port ``out``. Each stage between them
takes a cell, one output and one arc state of that output, all drawn by the seed, so the same
seed gives the same chain in every flavour. A seed fixes a chain only for the cells a library
holds, so a library with another set of cells draws other chains, and a test that compares every
committed description with a fresh draw shows it. The committed description, not the seed, is the
design.

A side input of a stage comes from its own input port (``s3_B1`` for pin B1 of instance ``s3``)
held at the state's level with ``set_case_analysis``. Case analysis leaves out of the path search
every arc that the held levels switch off: the arcs from a held pin, the ``when`` arcs of the other
states and the pin pair's default arc. OpenSTA 3.1.0 still sets the slew at a gate output over all
of them, so the stage script (``templates/sta_stages.tcl``) disables each arc that
``is_disabled_constant`` marks with ``set_disable_timing`` before it asks for the worst path. Each
stage then takes its delay and its output slew from the ``when`` arc of its state. On
``tests/cases/sn_hold/hold_R_ci_4_m2m3_200.toml`` (FAx1 R CI->SN when ``(!A * !B)`` over 200 um of
metals 2-3) the falling slew at SN is 561.6 ps, the driver slew that ``report_dcalc`` prints for
the state's arc, and without the step it is 1067.4 ps, the default arc's for CI rising (commit
242db43). ``tests/test_sta.py`` holds the slew at SN to the state's arc.

An output that the chain does not use (FAx1's other output) is its spare output, and it is loaded
like the used one, because FAx1's SN delay depends on what CON drives: it drives a copy of the used
output's wire (same layer group and length, net ``s2_CON`` for instance ``s2``) into a receiving
INVx1 of the flavour (``s2_CON_load``), whose output is left unconnected. The description lists
each copy in a ``[[spare]]`` table, and reading it fails when a spare output has no copy, or one of
another group or length. The Verilog, the wire plan, the SPEF and our own deck carry the copy.
``write_path_spice`` writes only the path's nets, so the playback adds each copy to the deck it
wrote, in the stage of the gate that drives it, with the SPEF's ladder and the INVx1 (section Path
playback). A design without FAx1 has no spare output.

Each design is one small TOML description that names its cells, arcs, side levels, wires and
output load, and the first line names the command that drew it, for example
``oswirepath design SL --seed 3 --group m2m3 --length 200 --stages 12``. Reading a description
checks it against the flavour library: 4 to 12 stages, INVx1 at both ends, cells of the
description's flavour that the library holds, an input and output of the cell, side levels of
0 or 1 for exactly the other inputs in a state that sensitises the arc, and one wire per net
between stages. A description that breaks any of these stops with the stage or wire named.
From it ``oswirepath timing`` writes the Verilog, the SDC and the wire plan (a CSV of net,
driver pin, receiver pin, layer group and length). The SDC sets a virtual clock,
``set_input_transition 20`` on every input port, the case analysis of each side port and
``set_load`` of the description's output load (0.72 fF) on ``out``.

The CI sample holds one chain per flavour (R seed 8 with 7 stages, L seed 7 with 9 stages, SL
seed 3 with 12 stages) in both layer groups at 0.162, 18.6, 90.6 and 200 um, 24 descriptions
in ``tests/cases/designs``. ``make designs`` draws them again. The ten study lengths are the
log points from 0.162 to 200 um cut to three digits (0.162, 0.357, 0.787, 1.73, 3.83, 8.45,
18.6, 41.1, 90.6 and 200 um).

Wires and SPEF
~~~~~~~~~~~~~~

``oswirepath.paths.wires`` reads the resistance and capacitance of M1, M2 and M3 and the resistance
of the V1 and V2 vias from ``$FLOW_HOME/platforms/asap7/setRC.tcl``, in kohm and fF per micron
as the kit's Liberty units give them. A missing layer line, a value that is not a positive
number or a line it cannot read stops with the file and line named.

.. list-table::
   :header-rows: 1

   * - Layer
     - R (ohm/um)
     - C (fF/um)
   * - M1
     - 70.4175
     - 1e-10
   * - M2
     - 46.2311
     - 0.184542
   * - M3
     - 36.3251
     - 0.153955
   * - V1, V2
     - 17.2 per cut
     -

The resistivity scenarios are the 7 nm columns of Table II of "Impact of Size Effects in Local
Interconnects for Future Technology Nodes: A Study Based on Full-Chip Layouts", normalised to
the optimistic column rho4. A scenario multiplies wire resistance only, never capacitance or
vias. An unknown scenario name stops the run.

.. list-table::
   :header-rows: 1

   * - Scenario
     - Size-effect case
     - M1
     - M2, M3
   * - rho1
     - p = 0, R = 0.43
     - 2.933
     - 2.955
   * - rho2
     - p = 0.2, R = 0.3
     - 2.065
     - 2.077
   * - rho3
     - p = 0.25, R = 0.13
     - 1.455
     - 1.455
   * - rho4
     - p = 0.72, R = 0
     - 1
     - 1
   * - rho5
     - p = 0, R = 0.43, thick barrier
     - 4.076
     - 4.107

``oswirepath.paths.spef`` writes one ``*D_NET`` for each wire in ohms and femtofarads
(``*R_UNIT 1 OHM``, ``*C_UNIT 1 FF``) with a ``*CONN`` entry for the driver and receiver pins.
An M1 wire is one M1 segment. A metals 2-3 wire runs from the driver pin through a V1 via, half
its length on M2, a V2 via, half on M3 and a V1 via into the receiver pin, as the plan gives it.
Each metal segment is a ladder of pi sections, one per 0.5 um, at least 4 and at most 20, with
half of each section's capacitance at either end. The port nets (``in`` to the launch stage,
the side ports and the receiver to ``out``) carry no wire and are left out of the SPEF, so
OpenSTA sees only pin capacitance there, and the 0.162 um M1 wires are the shortest in a path.

The ``spef`` bench (``oswirepath spef-bench``, a ``[[bench]]`` with ``command`` in
``signoff/oswirepath.toml``) writes nine fixed nets, M1 at rho4 and metals 2-3 at rho4 and
rho5, each at 0.162, 5 and 200 um (4, 10 and 20 sections). It reads every ``*RES`` and
``*CAP`` value back from the written file by the file's own units and compares each net's
totals with a hand figure from ``oswirepath.paths.spefcheck``, which uses no writer code: length times
the per-micron value times the multiplier, plus two V1 and one V2 via on metals 2-3. It prints
``hand_error_pct``, the worst error over nets and over R and C, which the locked
``spef_hand`` row holds to 0.5%. The hand figure of the 200 um metals 2-3 net at rho5 is
100 x (46.2311 + 36.3251) x 4.107 + 3 x 17.2 = 33,958.6 ohm and 100 x (0.184542 + 0.153955)
= 33.85 fF. The bench measured 3.6e-8% on commit f569aa7.

OpenSTA stage table
~~~~~~~~~~~~~~~~~~~

OpenSTA runs as ``sta`` on ``templates/sta_stages.tcl`` in the design's own folder under
``build/timing/SCENARIO/DESIGN``. It reads the flavour library, the Verilog, the SDC and the
SPEF, finds the worst path from ``in`` to ``out`` with ``find_timing_paths`` and prints the
pin, edge, arrival and slew of every point of the path from the Tcl path API. Note that
``Path start_path`` gives the start of the whole path, not the previous point, and ``Path pins``
gives only pins. The script therefore takes, at each pin of the worst path, the one path of the
vertex whose own pins are the rest of the worst path and whose start has the worst path's
start edge. A pin with no such path, or two, stops the run.

For each pin of the path the script also prints every timing arc into it from the timing
graph: its from and to pins, its role (combinational or wire), whether case analysis disabled
it, its edges, the delay the graph holds for it at full precision, and its condition (OpenSTA
spells ``(A2 * !B1 * !B2)`` as ``(A2*!B1)*!B2``). Each gate and wire of the path must have
exactly one enabled arc of the path's edges, and its delay must equal the arrival increment
within 0.01 ps. The enabled gate arc names the state OpenSTA used, and a state other than the
design's stops the run. The graph's arc delays of the input net, every gate and every wire,
added up, must equal the data arrival of the path end within 0.01 ps, and so must the arrival
at ``out``. This sum is not the arrivals added up again, which would always agree, but the
delays the graph stored against the arrivals that the search propagated.

For each gate the script then runs ``report_dcalc -from`` the input pin ``-to`` the output pin.
OpenSTA prints one block for each arc of the pin pair, in an order of its own and with no
``when`` label. A block is known by its tables: for the delay and for the slew it prints the
two slew and two load indices around the lookup and the four entries there, and both are matched
with the timing groups of the cell's Liberty. The delay table alone is not enough. For AOI22xp33
R A1 falling the fixture ``tests/fixtures/timing/path_R_aoi22_a1.stages.log`` holds four blocks at
the same edges and input slew (59.89, 58.51, 59.89 and 48.16 ps), and the default arc's delay table
equals that of its worst state while its slew table can come from another state. That slew table
moves the effective capacitance, so the default block of MAJIxp5 L C->Y falling on
``path_L_7_m2m3_90p6`` prints 112.28 ps against 111.71 ps for its state (run 242db43). The block
listed for a stage is therefore the one whose two tables are those of the design's state. Its edges
must be the stage's and its printed input transition must equal the path's slew at the input pin
within 0.01 ps, or the design fails.

The stage's STA gate delay is the delay that the timing graph holds for the enabled arc, and
its wire delay the graph's delay of the wire arc. The table lists the ``report_dcalc`` delay
beside the gate delay. Where the driver's reduced pi model has C2 > 0, or the stage has no
parasitics, the two must agree within 0.01 ps, and a stage that misses fails the design.

The stage table then holds, for each stage, the cell, the arc and its ``when``, the output
edge, the input slew from the path API, the load that the block looked up (OpenSTA's effective
capacitance), the STA gate delay, the listed ``report_dcalc`` delay, the STA wire delay of the
net the stage drives (driver pin to receiver pin) and an off-table flag when the block's input
transition or load lies outside the index range of that pin pair in ``lib/cells``. Every sta
run fails on any line that starts with Warning or Error, so every SPEF we write has been read
with no warning when a design passes. ``report_parasitic_annotation`` must name exactly the
input ports and the receiver's output as drivers without parasitics, so a wire-plan net
missing from the SPEF fails the design. Each run empties the design's folder first, so no
table of an earlier run is left beside new files.

Metal 1 is the exception. M1 carries no capacitance in the flow's RC settings, so the driver's
pi model has C2 = 0 and all the load sits behind the wire resistance. Below C2 = 1e-3 C1
OpenSTA's dmp calculator uses its zero-C2 model, whose delay is the 50% crossing at the driver
pin with Rpi shielding C1, but ``report_dcalc`` prints the plain table value at Ceff = C1. The
graph's figure is the one that reaches the arrival, so the gap is a reporting fault of the tool
and not of our tables. ``test_metal1_report_dcalc_prints_our_table_at_c1`` shows it on the
committed log ``tests/fixtures/timing/path_R_m1_200_nand2.stages.log`` of an R chain over 200 um of
metal 1 (drawn before FAx1 joined the R library): for NAND2xp33 R B->Y rising, the bilinear value of our
own table at the printed slew (22.61 ps) and C1 (0.8314 fF), worked by hand, equals the
printed 21.70 ps within 0.01 ps, while the graph holds 19.50 ps. In the CI sample, with the
``delay`` pin figure written, the gap is 0.15 to 0.27 ps at 18.6 um and grows to 1.97 ps at
200 um. A stage where the printed C2 is 0
and the two figures differ keeps its row and is reported with its gap, and each design with
such a stage stands in ``signoff/pending`` as ``stages:SCENARIO/DESIGN`` with its worst gap in
that scenario, so a drift in one scenario is not hidden by a larger gap in another.
``oswirepath timing`` fails on such a design with no row, on a gap past the listed one and on
a listed design whose blocks all agree. The nine metal 1 designs of the sample at 18.6, 90.6 and
200 um stand there for rho4.

SDF
~~~

Each timed design also writes ``write_sdf -digits 4``. The IOPATH of the launch stage (an
INVx1 with no ``COND``), for the path's output edge, must equal the STA gate delay within 0.01 ps,
or the design fails. A second ``sta`` run (``templates/sta_sdf.tcl``) reads the Verilog, the
SDC and the SDF with no SPEF, and its path arrival must equal the first run's within 0.01 ps
with no warning. Two details of OpenSTA 3.1.0 shaped our Liberty for this. Its SDF lexer drops
the last plain literal of a ``COND`` that follows a blank, so ``(A2 & ~B1 & B2)`` reads as
``(A2&~B1&`` and matches no arc (warning 191), which is why ``sdf_cond`` is written with no
blanks, ``(A2&~B1&B2)``. And a plain IOPATH with no ``COND`` sets every arc of its pin pair,
while ``write_sdf`` prints the arcs of a pin pair in reverse order. With the default timing
group first the plain line came last and overwrote every state with the worst one, which made
the arrival read back 8.2 ps longer on ``path_R_8_m1_0p162`` (122.39 ps against 114.22 ps), so
the default group is written after its states. A design whose SDF round trip misses must stand
in ``signoff/pending`` under ``formats:sdf``, and ``oswirepath timing`` fails otherwise. With
both changes every sample design reads back with no warning and its arrival within 0.01 ps.

``make timing`` times the whole CI sample at rho4 and prints each stage table, and ``.ci/run``
runs it. On commit c1fe219, with FAx1 in all three libraries, it timed all 24 designs with every
SDF read back clean, and nine metal 1 designs stood in ``signoff/pending`` with their gaps. The
12-stage 200 um metals 2-3 design of SL from that run, whose second stage is FAx1 SL from CI to
SN with CON left unconnected (slew at the stage's input pin, load as OpenSTA looked it up, wire
delay of the net the stage drives)::

   path_SL_3_m2m3_200: arrival 3880.891 ps at out
   stage cell                     arc      when                   edge   slew ps  load fF   gate ps  dcalc ps   wire ps  off-table
       1 INVx1_ASAP7_75t_SL       A->Y     default                fall    20.000   11.882    35.555    35.554   139.642  -
       2 FAx1_ASAP7_75t_SL        CI->SN   (A * !B)               fall   457.076   19.813   144.792   144.792   137.796  -
       3 MAJIxp5_ASAP7_75t_SL     C->Y     (!A * B)               rise   720.157   26.364   246.290   246.290   134.354  -
       4 AOI22xp33_ASAP7_75t_SL   A2->Y    (A1 * !B1 * B2)        fall   706.534   27.112   296.588   296.588   137.362  -
       5 MAJIxp5_ASAP7_75t_SL     A->Y     (B * !C)               rise   786.599   26.742   303.496   303.496   135.023  -
       6 NAND2xp33_ASAP7_75t_SL   B->Y     A                      fall   741.688   27.075   287.950   287.950   137.446  -
       7 INVx1_ASAP7_75t_SL       A->Y     default                rise   801.593   24.152   209.495   209.495   128.855  -
       8 NAND2xp33_ASAP7_75t_SL   B->Y     A                      fall   590.335   26.392   266.811   266.811   134.069  -
       9 NAND2xp33_ASAP7_75t_SL   A->Y     B                      rise   753.523   28.703   434.820   434.820   142.348  -
      10 BUFx8_ASAP7_75t_SL       A->Y     default                rise   945.419   11.312    46.964    46.964   110.261  -
      11 XOR2xp5_ASAP7_75t_SL     B->Y     !A                     rise   350.504   22.599   138.283   138.283   133.779  -
      12 INVx1_ASAP7_75t_SL       A->Y     default                fall   641.230    0.720    -1.088    -1.088     0.000  -
   designs off report_dcalc, worst gap in ps: path_R_8_m1_18p6 (0.159), path_R_8_m1_90p6 (0.926), path_R_8_m1_200 (1.938), path_L_7_m1_18p6 (0.175), path_L_7_m1_90

At 200 um every wire adds 110 to 142 ps, from a third of the delay of the gate that drives it
(NAND2xp33) to nearly four times it (the INVx1 launch stage), and the slowest slews reach
945 ps, well inside the 2560 ps axis. The receiver's negative delay is the table's own: a
641 ps ramp into 0.72 fF lets the output cross 50% before the input does. An output that the design leaves unconnected,
such as CON in that run and the output of each spare output's receiving INVx1 now, still counts as
a driver in OpenSTA's annotation report, so the expected drivers without parasitics are the input
ports, the receiver and every such output.


Path playback
-------------

``oswirepath playback`` times a design as ``oswirepath timing`` does and, in the same OpenSTA
run, writes its worst path with ``write_path_spice`` against the flavour's flat subcircuits
(``build/flat/FLAVOUR.sp``, made by ``oswirepath netlist``) and ``7nm_TT.pm``. OpenSTA 3.1.0
writes ``path_1.sp`` and ``path_1.subckt``. ``oswirepath.paths.pathsim`` then rewrites the deck
and runs it in a folder of its own whose ``.spiceinit`` loads ``bsimcmg.osdi`` with one thread.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Rewrite
     - Reason
   * - ``.tran 1p STOP 0 2p`` with STOP at twice the STA arrival plus 200 ps
     - ``write_path_spice`` writes ``.tran 1e-13`` with the STA arrival as stop time, which holds
       ngspice to 0.1 ps and can stop before the last pin has switched
   * - ``.temp`` of the library (25 C) and ``.option klu``
     - the deck sets no temperature, so ngspice would run at 27 C, and FAx1 stalls on the default
       Sparse solver
   * - a capacitor of the design's output load on ``out``
     - ``write_path_spice`` leaves port loads out
   * - one ``.meas`` per path pin at half the supply, in the edge STA reported, and no ``.print``
     - the arrivals, measured from the input port's own crossing
   * - checks of the input source and of every side input
     - the source must be one ramp over the input transition over 0.8 in the start edge's sense,
       and every tied input of a gate must sit at its stage's state, which guards against
       OpenSTA issue 474 (side inputs of XOR-like gates tied without regard to the arc)
   * - each spare output's copy of the used output's wire, as the SPEF gives it, and its
       receiving INVx1 with its own supplies, inside the stage of the gate that drives it
     - ``write_path_spice`` writes the path's nets only and leaves FAx1's spare output floating,
       while SN's delay depends on what CON drives; the rewritten deck is kept
       beside the written one as ``path_1_spares.sp``, and a gate without that stage or node,
       or subcircuits without INVx1, fail

A run that stops on "timestep too small" runs once more with Gear integration and a 1 ps limit,
and the retry is logged. Some decks stop exactly at their stop time on metals 2-3 (for example
``path_L_7_m2m3_200`` with the ``full`` figure, at 5,322 ps), and there the retry moved the arrival we compared by 0.002 ps. An
ngspice error, a measurement that never crosses, a repeated or garbled one fails the path with
the design and pin named. ``oswirepath.paths.correlate`` then puts the SPICE gate delay (input
pin to output pin) and wire delay (driver pin to receiver pin) beside the STA figures of the stage
table, with each error in ps, and the whole stage from its input pin to the next input pin in
percent, because on long resistive wires OpenSTA moves delay between gate and wire. A slow ramp
into a light load can cross 50% at the output first, so a stage delay may be negative and its
error is taken over its size. The path error is STA minus SPICE over SPICE, from ``in`` to ``out``.

Our own deck of a design (``oswirepath.paths.owndeck``, ``templates/path.sp``) writes the same
circuit from the description: the flat subcircuits, every SPEF ladder as R and C elements, the
same ramp, load and transient, and each spare output's copy with its INVx1 from the description,
where the playback adds it from the SPEF. The ``paths`` bench plays ``path_SL_3_m2m3_18p6`` (12
stages over metals 2-3, with FAx1's spare output driving its copy) through both decks and prints
their difference as ``deck_crosscheck_pct``. In the sign-off of commit 0c770cf it was 0.0017%
(415.939 against 415.946 ps), against the bound of 1%. With the spare output bare it had been
0.0039% (384.326 against 384.341 ps, commit 1b8dc5f), so the copy adds some 31.6 ps to the path,
in both decks alike. Our deck runs with the method and step limit that its playback needed.

The design set (``designs/set.toml``) holds four chains per flavour, the CI sample's and the lowest
seeds that put every cell kind of the flavour in the set (R 8, 1, 2, 3; L 7, 1, 2, 3; SL 3 with 12
stages, 1, 2, 4), each at the ten study lengths in both layer groups, 240 designs. ``make -j8 paths``
plays every one back at rho4, one make target and folder per design, printing after each how
many are done and left, and writes ``doc/results/paths_nominal.rst``, ``paths_nominal.csv`` (with
a digest of the three libraries) and ``paths_nominal.png``. It fails when a path without an
off-table stage misses the bound of the locked ``path_error`` row, which the report reads from the
limits file. Each row says whether its playback needed the Gear retry, and the page gives the
slew error at the receiving pins beside the path error. Run 16025c7 took 2 min 12 s on 8 cores and
974 CPU s. Run 242db43, with FAx1's SN tables at 0.7 of SN's load, every FAx1 design carrying its
spare output's copy and the arcs that case analysis holds off disabled (section Path timing), ran
on seven cores beside other runs, so its time is not given. One playback of it needed the retry
(``path_L_7_m2m3_200``). The figures of run 242db43, with run 6431851's in parentheses where they
differ:

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 20 18 20

   * - Flavour
     - Group
     - Paths
     - Worst error
     - Median size
     - Median slew error
   * - R
     - m1 / m2m3
     - 40 / 40
     - -6.13% (+5.77%) / -5.99% (+4.73%)
     - 3.15% (1.83%) / 1.92% (2.18%)
     - -15.0% (-13.1%) / -5.2% (-3.2%)
   * - L
     - m1 / m2m3
     - 40 / 40
     - +5.92% (+7.46%) / -4.03% (+4.52%)
     - 2.40% (2.26%) / 1.78% (2.36%)
     - -12.6% (-10.8%) / -5.8% (-4.3%)
   * - SL
     - m1 / m2m3
     - 40 / 40
     - +7.28% (+9.03%) / -4.00% (+4.44%)
     - 1.77% (1.39%) / 1.63% (1.16%)
     - -17.3% (-9.6%) / -4.8% (-3.0%)

No stage was off its table. The worst path, ``path_SL_1_m1_200`` at +7.28%, holds no FAx1 and
loses most on two stages that drive 200 um of metal 1 (an INVx1 at +13.43% and an AOI22xp33 A1->Y
rise at +16.83%), where OpenSTA gives both the gate and the wire more than ngspice. Its stage
table is on the results page. The 100 designs with FAx1 lie between -4.00% and +1.89%. Short
paths (0.162 and 0.357 um) lie between -6.13% and +1.69%, and in every chain the metal 1 error is
larger at 200 um than at 0.162 um, by 2.2 to 6.1 points, which is the resistive-wire behaviour
that the resistivity study will follow.

The copy shows where one table per output falls short. In ``path_SL_3_m2m3_90p6`` the FAx1 SL
stage (CI->SN fall when ``(A * !B)``) drives 90.6 um of metals 2-3 while CON drives the same
wire. OpenSTA reads the SN table, which holds CON at 0.7 of SN's load, at SN's effective
capacitance and gives the gate 163.5 ps against ngspice's 213.3 ps (stage -18.8%). It also gives
the next pin a slew of 312.9 ps against 239.3 ps (+30.8%), and the path lands at -0.67% (run
242db43). The worst receiving-pin slew error on metals 2-3 in that run is -35.7%, in
``path_R_3_m2m3_0p162``, which ``slews:rho4/m2m3`` carries.

The ``paths`` bench of the sign-off (``oswirepath paths-bench``) plays back the 24 sample designs
and the 48 written chains of ``tests/cases/sn_chains`` at rho4 in its own folder. Each chain is
INVx1, FAx1 (A->SN when ``(!B * CI)`` or CI->SN when ``(A * !B)``), INVx1 and INVx1 of one flavour
over three equal nets of 0.162, 18.6, 90.6 or 200 um in one layer group, with CON's copy. The bench
also plays back the 13 chains of ``tests/cases/sn_hold`` (written by ``write_chains.py`` there),
where CON holds: INVx1, then FAx1 and the cell after it one to five times, then INVx1, every net
and every copy 200 um of one layer group. Nine run FAx1 CI->SN when ``(!A * !B)`` (in R also A->SN
when ``(!B * !CI)``) and NAND2xp33 A (B high) over metals 2-3 in R, L and SL with 4 to 12 stages.
The other four have 12 stages: R B->SN when ``(!A * !CI)``, SL CI->SN when ``(A * B)``, SL with
INVx1 after each FAx1, and SL A->SN when ``(B * CI)`` over metal 1. The two sets hold FAx1's SN
arcs over long wires, where its tables and OpenSTA part most, and no drawn sample chain does. The
bench fails on a failed or off-table sample path, reads the committed nominal results and fails when
their library digest is not that of ``build/lib`` or when they do not hold exactly the designs of
``designs/set.toml``, checks the committed pin figure choice, and prints ``paths_judged``,
``path_error_worst_pct`` (the largest size of error over the sample, the committed run and both sets
of chains) and ``deck_crosscheck_pct``, which the locked rows ``path_error`` and ``path_deck`` hold.
In the sign-off of commit 0c770cf the bench printed 9.86816% (``hold_SL_a_bci_12_m1_200``) over 325
paths and 0.00168%, and the ``spec`` check took 184 s on eight cores. ``make bench-paths`` plays
back the plan's longest case, ``path_SL_3_m2m3_200`` at rho5, and prints its CPU time against the 60
s budget. On commit 1b8dc5f it took one transient and 22.4 to 27.1 CPU s in three runs, 0.37 to 0.45
of the budget, while CI ran on two other cores.


Driver and wire boundary
------------------------

Short nets are dominated by their driver and long ones by their wire, and the resistivity study
asks where one ends and the other begins. We look for that length on the single-stage bench
(see `Single-stage bench`_) and not on paths, because a weak driver does not reach it within the
design set's 200 um and because on metal 1 the wire delay is the wire's resistance times the
receiving pin, so it depends on the receiver. For each key the bench puts a 20 ps ramp on one
arc of the driving cell and runs the wire of the layer group and scenario into the real
receiving pin at 16 lengths from 0.162 to 1000 um on a log scale, all in one ngspice process. The
gate delay runs from the driver's input at 50% to its output pin at 50%, and the wire delay from
the output pin to the receiving pin at 50%, each the mean of the two driver edges. The boundary
is the first length at which the wire delay reaches the gate delay.

A key is a flavour, a driving cell, a receiving pin, a layer group and a scenario, 420 in all.
Each cell kind drives on one named arc:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Driver
     - Arc
   * - INVx1, BUFx8
     - A->Y
   * - NAND2xp33
     - A->Y when B
   * - AOI22xp33
     - A1->Y when (A2 * !B1 * !B2)
   * - MAJIxp5
     - A->Y when (B * !C)
   * - XOR2xp5
     - A->Y when !B
   * - FAx1
     - A->CON when (B * !CI), with SN bare as in its characterisation

The receiving pins are the smallest and the largest written input capacitance of the flavour,
NAND2xp33 B (0.266, 0.281 and 0.298 fF in R, L and SL) and FAx1 B (1.677, 1.777 and 1.880 fF).
Each is held in the side state in which the pin run measured its written figure (the larger of
its two edges), with that output at the smallest load of its table and the other output bare:
NAND2xp33 B with A high, and FAx1 B with A low and CI high, on CON in all three flavours (run e7f4af8
held SL on SN, whose pin run then left CON bare).
``oswirepath.study.boundary`` gives the keys, the states and the bench run, and
``oswirepath.study.crossing`` reads the bench rows back and finds the crossing. A result file
must hold exactly the 16 lengths, each with one rise and one fall, or it fails.

The crossing is interpolated between the two bench lengths that bracket it, on the log of the ratio
of wire to gate delay against log length. That line is exact for a wire delay that grows as a power
of length against a steady gate delay, whereas a straight line through the difference put the
crossing up to 9.9% short (median 3.2%) at our length step of 1.79. In the eleventh review round,
INVx1 R into NAND2xp33 R over metals 2-3 at rho4 crossed at 117.0 um in a run at nine lengths around
it, where the ratio gives 115.8 um and the difference gave 108.1 um. Where the wire delay at the
lower length is not positive the difference is taken. Where no crossing lies inside the range the
result is "above 1000 um" (or "below 0.162 um") with the gate and wire delay at both ends, never a
number.

``make -j8 boundary`` runs one make target and folder per key, slowest first (metals 2-3,
rho5, the FAx1 pin, the FAx1 driver), and prints after each key how many are done and left. A key
depends on the bench sources, its receiving cell's file and that cell's pin run. The report
(``oswirepath boundary-report``) then writes ``doc/results/boundary.rst``, ``boundary.csv`` (one
row per key with its library digest) and two plots.

Prediction
~~~~~~~~~~

The plan asks for a prediction from the Elmore delay with the driver's resistance taken from the
slope of our own delay table, which neither OpenSTA nor Yosys reads, so it is compared with the
ngspice boundary for every key. The plain split, the table at the whole lumped load against the
Elmore delay of the wire into the pin, misses badly. Behind a resistive wire the driver sees only
part of the capacitance, so on metals 2-3 its gate delay lies well below the table at the whole
load, and the boundary comes out 65.7% long in the median. Taking the gate delay at the
effective capacitance mends that, but leaves the wire at its Elmore delay. A fast edge into a
lumped pin (metal 1) crosses well before it (at 0.69 of it for a step), while the slow tail of a
weak driver's pin on metals 2-3 puts the measured wire delay above it. So the Elmore delay has to
be driven by the driver's own waveform.

``oswirepath.study.elmore`` therefore does this, for each edge at each length:

1. The wire (each metal piece as the bench's ladder of 20 pi sections, the vias, ``setRC.tcl``
   and the scenario's multiplier) and the written pin capacitance are reduced to their
   driving-point pi model from three admittance moments.
2. The effective capacitance of that pi model is the capacitance that draws its charge up to the
   middle of the driver's ramp, which is the transition table at the effective capacitance over
   0.8, found by iteration.
3. The gate delay is our delay table at the bench's 20 ps slew and that capacitance. The slope
   of the table there is the driver's resistance.
4. For the wire delay a ramp source behind that resistance drives the pi model, with the ramp
   fitted so that it gives the table's transition into the effective capacitance, and the
   receiving pin follows the driver pin through one pole at the Elmore delay of the wire into the
   pin. The wire delay runs from the driver pin's 50% to the pin's, both solved exactly from the
   modes of that three-node circuit.

The predicted boundary is where the mean wire delay of both edges reaches their mean gate delay,
searched from 0.01 um to 1 m. The table is read as the straight line of the load interval that
holds the load, and past either end the end interval's line goes on, so the slope jumps where the
load crosses an index point. The eleventh review round found a 6% step in the predicted wire
delay of INVx1 R into FAx1 R at 79.25 um of metal 1 at rho4.

This model departs from the plan's simpler one, and it was settled after the bench sample's
figures under the plain split and the effective-capacitance split had been seen. The sample is
therefore not held out from the choice, and the results page gives every key's error beside the
sample's. In run e7f4af8:

.. list-table::
   :header-rows: 1
   :widths: 34 10 14 14 14 14

   * - Model
     - Group
     - Other keys median
     - Other keys worst
     - Sample median
     - Sample worst
   * - prediction
     - m1
     - 7.8%
     - +32.5%
     - 0.5%
     - +7.6%
   * - prediction
     - m2m3
     - 5.7%
     - +13.6%
     - 5.3%
     - -9.5%
   * - Elmore against the gate at Ceff
     - m1
     - 11.7%
     - -24.9%
     - 20.5%
     - -24.4%
   * - Elmore against the gate at Ceff
     - m2m3
     - 4.5%
     - +13.3%
     - 4.5%
     - -9.2%
   * - Elmore against the whole load
     - m1
     - 19.1%
     - +99.3%
     - 5.3%
     - -23.3%
   * - Elmore against the whole load
     - m2m3
     - 65.7%
     - +82.9%
     - 28.8%
     - +62.7%

In run 6431851 the prediction misses 20% on 15 keys, every one FAx1 A->CON into FAx1 B on metal 1
(+20.5% to +31.8%, R lowest and SL highest), where its wire delay is about 20% short of ngspice
while its gate delay holds. Every other key lies within 19.2% on metal 1 and 13.4% on metals 2-3.

``tests/test_elmore.py`` holds the pieces to hand figures: the table line off the grid in both
axes and in the last interval of a table whose corners all differ, the wire's resistance,
capacitance and Elmore sum over 100 um of metals 2-3 at rho5 (150.61 ps into 0.27 fF), the
ladder's moments and pi model against the distributed line's closed forms within 1%, the
effective capacitance and the single pole behind a ramp by hand, and the three-node response
against ngspice on the same linear circuit within 0.1%. At INVx1 R into NAND2xp33 R pin B over
469 um of metal 1 at rho4 the test reads the slope of INVx1's 20 ps rows from the committed file,
the wire from ``setRC.tcl`` and the pin from its written figures, and the prediction must use
exactly those.

Bench and results
~~~~~~~~~~~~~~~~~

The sign-off's ``boundary`` bench (``oswirepath boundary-bench``, ``no_corners``) runs the fixed
sample, R flavour, INVx1 and BUFx8 drivers into the smallest pin, both groups, rho4 and rho5,
and prints ``keys_judged`` and ``prediction_error_worst_pct``, the largest error size over the
keys that cross inside 1 mm, which the locked row ``boundary_prediction`` holds to 20%. It fails
when a key errors or none crosses, when the committed ``boundary.csv`` was made with other
libraries or does not hold exactly the 420 keys, and when a fresh sample key differs from its
committed row (a boundary by more than 0.1%, a prediction by more than 0.001%). ngspice gave the
same bench rows to the last digit in two runs of all 420 keys. In run e7f4af8 it judged 7 keys (BUFx8
on metal 1 at rho4 stays above 1000 um) with a worst of 9.46%.

Run e7f4af8, into the smallest pin of the R flavour, in um:

.. list-table::
   :header-rows: 1
   :widths: 20 20 15 15 15 15

   * - Group
     - Scenario
     - INVx1 ngspice
     - predicted
     - BUFx8 ngspice
     - predicted
   * - m1
     - rho4
     - 483
     - 481
     - above 1000
     - 1920
   * - m1
     - rho5
     - 119
     - 118
     - 439
     - 472
   * - m2m3
     - rho4
     - 116
     - 105
     - 94.1
     - 91.5
   * - m2m3
     - rho5
     - 34.6
     - 31.9
     - 44.9
     - 45.0

On metal 1 the wire delay is the wire's resistance into the pin, so the boundary falls as one over
the multiplier (INVx1 from 483 to 119 um, a factor 4.07 against the multiplier's 4.08), and the
large FAx1 pin brings it in by about its capacitance (87 um at rho4). On metals 2-3 the wire's own
capacitance grows with it, so the boundary falls more slowly (116 to 34.6 um, a factor 3.34).
Seven keys stay below the gate delay out to 1 mm, all on metal 1 into NAND2xp33 B: BUFx8 at rho4
in every flavour and at rho3 in R, XOR2xp5 at rho4 in R and L, and FAx1 at rho4 in R.

``make -j8 boundary`` on a fresh checkout of e7f4af8 took 44 min 11 s of wall time on 8 cores:
1 min 15 s for the virtual environment, the merged libraries and the six pin runs, 38 min 31 s for
the benches of all 420 keys, and 4 min 25 s for the report. The benches took 7,114 transients and
239 CPU minutes, which is 30 minutes on 8 cores even if they could be packed perfectly. That
misses the plan's 30 minutes, so ``budget:boundary`` stands with the measured figure. Make also
started the FAx1 B keys late, behind their receiving cell's pin run, so the slowest keys were
among the last. The slowest keys are the metals 2-3 keys at
rho5 and rho1 with FAx1 as driver or receiver (up to 140 CPU s each), where 1 mm of wire is some
170 kohm and 169 fF and each edge needs some 88 ns of window at the 5 ps step limit. The plan allows
the key list to be trimmed to fit, but the issue asks for every key, so the list is whole.


Sign-off
--------

The project's sign-off is ``signoff run signoff/oswirepath.toml``, of kind ``models`` for the
kit ``asap7`` at the TT corner (0.7 V, 25 C). Only a last line of SIGNOFF PASS counts as
signed off. The configuration lists all 21 path cells and the three merged libraries. Its four
``[[rebuilt]]`` entries compare the committed CI sample with the cells that ``make sample``
builds afresh on their committed grids, its ``spef`` bench prints the SPEF hand check (see
`Wires and SPEF`_), its ``paths`` bench the path error and the deck cross-check (see `Path
playback`_), its ``boundary`` bench the prediction error of the boundary sample (see `Driver and
wire boundary`_), and its ``[[fault]]`` entries plant a fault in a copy of the project. Its
``[models]`` table declares ``differs = {capacitance = ...}``, because the library writes the
``delay`` pin figure rather than the charge over the full swing that the ``arcs`` check compares
(see `Pin capacitance`_).

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Check
     - Claim
   * - ``lock``
     - the locked limits file is included unchanged, and every pending row is on the
       locked list
   * - ``spec``
     - our own figures against the locked ``[[spec]]`` rows: ``path_error`` and ``path_deck``
       from the ``paths`` bench, ``spef_hand`` from the ``spef`` bench, and ``boundary_prediction``
       from the ``boundary`` bench
   * - ``liberty``
     - OpenSTA and Yosys read every library without warning, and pins, PVT and senses agree
       with the function
   * - ``logic``
     - the transistors do what the function says
   * - ``arcs``
     - delay and slew within 5% or 2 ps of ngspice on and between grid points (the pin
       capacitance is declared ``differs``)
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
   * - ``spef_kohm_as_ohm``
     - the SPEF writer leaves wire and via resistance in kohm under ``*R_UNIT 1 OHM``
     - none, the bench runs the patched writer
     - ``spec``, ``spef_hand`` (99.9%)
   * - ``multiplier_on_capacitance``
     - the SPEF writer scales capacitance instead of resistance with the scenario
     - none
     - ``spec``, ``spef_hand`` on metals 2-3 at rho5 (311%)
   * - ``fax1_length_doubled``
     - netlist preparation doubles the length of FAx1's M3, the CI nFET in series between the
       carry pull-down and CON
     - ``make rechar-FAx1_ASAP7_75t_R``
     - ``arcs``, FAx1 R CI-CON@(A&!B) fall delay

We chose the XOR2xp5 arc with B high because its rise and fall delays differ by more than the
bound at every one of its grid points, so the swap is caught wherever ``arcs`` samples it.
The two Liberty faults write the one cell again from the CI sample's characterisation and
merge, so they cost no ngspice run of ours. The FAx1 fault must reach the netlist, and a whole
FAx1 rebuild takes about 25 minutes in one process, more than CI can hold. Its build, ``make
rechar-FAx1_ASAP7_75t_R``, therefore characterises again, in one ngspice process on the
committed grid, only the pin pair that the doubled transistor serves: ``characterize --pairs
'CI->CON'`` runs both side states (254 transients, 124 CPU s), and ``liberty --keep`` splices
their three timing groups into the committed file, keeping every other line, pin capacitances
included. The rebuild works in ``build/rechar/FAx1_ASAP7_75t_R``, so it never touches the
full run in ``build/char``. Without the patch the build gives the committed file back
(``test_fax1_build_reproduces_the_committed_file``, worst gap 0.000 ps), and with it sign-off
re-simulates FAx1 alone and fails ``arcs:FAx1_ASAP7_75t_R/tt/delay/CI-CON@(A&!B)/fall``, the
item named in the ``[[fault]]`` entry. CON falls through M3 whenever CI rises, so every CI->CON
fall delay moves. A run of the patched netlist at 20 and 160 ps and 1.44 and 11.52 fF moved the
CI->CON fall delay with A high and B low by 13.6% to 18.3% (9.8 to 17.2 ps), and the A->CON fall
delay with B low and CI high by 3.1% to 15.3%, while the arcs that do not pass M3 stayed within
0.2%.

``signoff/pending`` names the items that may stay open, each with its reason. It holds
one ``stages:SCENARIO/DESIGN`` row for each sample design whose metal 1 ``report_dcalc`` gap
OpenSTA leaves (see `OpenSTA stage table`_), one ``slews:rho4/GROUP`` row for each layer group
whose receiving-pin slews miss ngspice by more than 10% in the nominal run, one ``budget:NAME`` row
for each budget target not met (see `Measured so far`_), and one row for each part not built yet
(``stress:*``, ``rank:worst_path`` and the later release's ``corners:ff``, ``corners:ss``,
``crosstalk:coupled_wires`` and ``kit:extracted``). When a part is built its rows leave the list.


Measured so far
---------------

The characterisation figures come from one fresh run of all 21 cells with the interval check,
``make -k -j8 cells`` from an empty ``build/`` and ``lib/cells/`` on the development machine
(8 cores), FAx1 first, on commit 6d3499d. Transients count probes, doublings and checks,
points are the table points written, and the ratio is transients over points. The worst check
is the largest final ratio to the bound over the judged values of the cell's tables and default
arcs, and misses are the judged values past the bound.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 10 12 10 10 7 7

   * - Cell, R / L / SL
     - Transients
     - Points
     - Ratio
     - CPU s
     - CPU s per transient
     - Worst check
     - Misses
     - Cap
   * - INVx1
     - 132 / 162 / 159
     - 126 / 150 / 150
     - 1.05 / 1.08 / 1.06
     - 7 / 11 / 9
     - 0.05 / 0.07 / 0.05
     - 0.63 / 0.64 / 0.74
     - 0 / 0 / 0
     - 1,500
   * - NAND2xp33
     - 271 / 371 / 443
     - 252 / 345 / 413
     - 1.08 / 1.08 / 1.07
     - 31 / 38 / 45
     - 0.11 / 0.10 / 0.10
     - 0.80 / 0.72 / 0.77
     - 0 / 0 / 0
     - 1,500
   * - AOI22xp33
     - 1,623 / 1,755 / 2,013
     - 1,512 / 1,629 / 1,854
     - 1.07 / 1.08 / 1.09
     - 310 / 331 / 400
     - 0.19 / 0.19 / 0.20
     - 0.61 / 0.74 / 0.67
     - 0 / 0 / 0
     - 3,000
   * - MAJIxp5
     - 800 / 896 / 1,104
     - 756 / 834 / 1,020
     - 1.06 / 1.07 / 1.08
     - 210 / 230 / 285
     - 0.26 / 0.26 / 0.26
     - 0.59 / 0.70 / 0.65
     - 0 / 0 / 0
     - 1,500
   * - XOR2xp5
     - 556 / 580 / 740
     - 504 / 532 / 670
     - 1.10 / 1.09 / 1.10
     - 139 / 176 / 218
     - 0.25 / 0.30 / 0.29
     - 0.57 / 0.71 / 0.51
     - 0 / 0 / 0
     - 1,500
   * - FAx1
     - 2,476 / 2,992 / 3,634
     - 2,268 / 2,688 / 3,248
     - 1.09 / 1.11 / 1.12
     - 1,654 / 2,022 / 2,475
     - 0.67 / 0.68 / 0.68
     - 0.62 / 0.70 / 0.78
     - 0 / 0 / 0
     - 4,000
   * - BUFx8
     - 176 / 177 / 176
     - 168 / 168 / 168
     - 1.05 / 1.05 / 1.05
     - 89 / 85 / 71
     - 0.51 / 0.48 / 0.40
     - 0.36 / 0.39 / 0.50
     - 0 / 0 / 0
     - 1,500

The run took 41 min 32 s of wall time and 147 CPU minutes for 21,236 transients, bounded by
FAx1 SL, against the plan's 70 minutes. The 18 cells other than FAx1 were done within 16
minutes, and every one of their files equals the committed one apart from the generator's name
in its first line. A flavour takes 2,439 CPU s in R, 2,892 in L and 3,503 in SL.

All three FAx1 cells pass their final check and are in the library. FAx1 R passed its first
check, FAx1 L took one refinement round and FAx1 SL three, in which round 0 left out B->SN and
round 1 left out CI->SN until their points and check fitted under the cap:

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - FAx1
     - Transients per round
   * - R
     - probe 18, grid 2,268, check 190
   * - L
     - probe 18, grid 2,268, check 184, refinement 420, check 102
   * - SL
     - probe 18, grid 2,268, check 220, refinement 708, check 108, refinement 156, check 28,
       refinement 116, check 12

Two changes brought FAx1 in. Its stubs are simulated as shorts (see `Deck and measurement`_),
so every state starts from a DC operating point, and each edge is measured back from its far
slew threshold, so SN's feedthrough bump no longer makes its slew table jump. The run before
the second change, on commit 478ffa9, left FAx1 R out after four rounds with CI->SN
``rise_transition`` at 5.625 ps and 0.45 fF 3.50 times the bound, and FAx1 L with 2.57 times the
bound at the same slew.

The SN pairs of FAx1 were characterised again with CON at 0.7 of SN's load on commit 6431851
(``make -j3 recheck-FAx1_ASAP7_75t_R recheck-FAx1_ASAP7_75t_L recheck-FAx1_ASAP7_75t_SL``, beside
the boundary benches), on the committed grids with the interval check. Each passed its first
check and no pair was refined:

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 18 18 18

   * - FAx1
     - Transients
     - Grid points
     - CPU s
     - CPU s per transient
     - Worst check
   * - R
     - 1,696
     - 1,512
     - 2,289
     - 1.35
     - 0.621
   * - L
     - 2,084
     - 1,884
     - 2,894
     - 1.39
     - 0.695
   * - SL
     - 2,516
     - 2,312
     - 3,369
     - 1.34
     - 0.695

An SN transient with CON loaded costs about twice one of the fresh run, because SN's edge waits
for CON's edge behind CON's load.

FAx1 costs 0.67 to 0.68 CPU s per transient in this run, against the plan's target of 0.6 s,
which is not met. On FAx1 R's starting grid alone (2,268 points, one process, while the
machine was shared), the shorts took the average from 0.920 to 0.631 CPU s per transient, and
the four states that start with A and B low and CI high from 1.23 to 1.95 s down to 0.52 to
0.64 s. Values at the 2,268 shared points moved by at most 0.115 ps or 0.99% (``cell_rise`` of
SN from A with B and CI high, at 5 ps and 0.18 fF, whose earlier value came from a Gear retry),
and pin capacitances by at most 0.23%. The operating point now costs 0.02 to 0.04 s a transient.

The pin capacitance study, ``make -k -j8 pincap-study`` on commit 90b2746 from an empty
``build/pinstudy`` and ``build/pins``, took 51 min 6 s of wall time on 8 cores against the plan's
35 minutes, and 403 CPU minutes of which ngspice spent 362 on 46,490 transients (0.47 CPU s per
transient). The plan's estimate of 19,000 to 33,000 transients for 4,680 cases left out FAx1's
three pins (5,760 cases with them) and the extra runs of pins whose figures peak in different
side states, and the benches with FAx1 as receiver on metals 2-3 at rho5 take 0.81 to 1.99 CPU s
per transient (median 1.31 over 120), because FAx1 costs about 0.2 ms per Newton iteration and such an edge runs for some 3.5 ns.
``make pins`` took 71 s on 8 cores for all 21 cells. ``make -j8 boundary`` took 44 min 11 s on 8
cores against the plan's 30 minutes (see `Driver and wire boundary`_).
The rest is the transient itself, about 70% of it in evaluating the transistor models, and the
ramps of 1280 to 2560 ps, which run at the 2 ps limit over 2,200 to 4,200 time points and take
1 to 2 s each, make up over half of a state's time.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Figure
     - Value
     - Run
   * - sign-off verdict
     - SIGNOFF OPEN, open only in ``spec`` (its three rows without a bench)
     - ``signoff run signoff/oswirepath.toml`` on the 21 cells of the fresh library run, commit
       c1fe219
   * - checks that pass
     - ``lock``, ``rebuilt`` (4 of 4), ``liberty`` (67 of 67), ``logic`` (21 cells, 24 items),
       ``arcs`` (1,464 of 1,464, 585 of them FAx1's), ``reference`` and ``faults`` (5 of 5)
     - the same run
   * - kit median error (``kit_median_error_tt_plain_pct``)
     - 2.60% against a bound of 25%
     - the same run
   * - closest ``arcs`` items, reading ``table_ps`` against the nearer end of ``ngspice_ps``
     - 0.996 of the bound, FAx1 R B->CON default arc, fall slew between points at 100 ps and
       2.16 fF (56.64 ps against 49.13 to 53.95 ps over its states); on a grid point 0.94 of the
       bound, FAx1 R B->CON with A high and CI low, rise slew at 80 ps and 1.44 fF (53.87 ps
       against 51.44 ps)
     - the same run
   * - time of ``arcs`` and ``faults``
     - 39 s and 222 s
     - the same run, on 6 cores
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

At a grid point the table holds our own ngspice figure, so a gap there comes from a difference
between sign-off's deck and ours, not from interpolation. The largest such gap, 2.43 ps on the
FAx1 R item above, has not been traced.

A step limit that grew with the ramp (a twentieth of the ramp time, up to 10 ps) saved a
quarter of the CPU time on the step study's points but moved transitions by up to 10% at
160 ps into 0.36 fF, so we keep the 2 ps limit.
