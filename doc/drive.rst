The drive step
==============

The drive step runs inverter drivers on a wire in ngspice and measures the
far-end delay and slew. Each driver is an inverter of one n-type and one
p-type ``sky130_fd_pr`` device of one voltage class. It drives a segmented RC
line, whose far end carries a load inverter, and a coupled pair of such lines.
The lines take their values at the stack's nominal and held-out points, once
from the direct solves and once from each order of the fit's polynomials, so
the step is where the variation model is played back against transistor-level
drivers. Neither OpenSTA nor Yosys reads that model. Every run
uses the continuous models of ``libs.tech/combined/sky130.lib.spice`` at the
corner's process section (``tt``, ``ss`` or ``ff``), because the binned models
have no bin for the ``g5`` sizes. That library sets ``scale=1u``, so the decks
give W and L in microns.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 22 10 20

   * - Driver
     - n device
     - p device
     - Fingers × W n/p (um)
     - L (um)
     - Load inverter n/p (um)
   * - ``hd``
     - nfet_01v8
     - pfet_01v8_hvt
     - 4 × 0.65 / 4 × 1.0
     - 0.15
     - 0.65 / 1.0
   * - ``std``
     - nfet_01v8
     - pfet_01v8
     - 4 × 0.65 / 4 × 1.0
     - 0.15
     - 0.65 / 1.0
   * - ``lvt``
     - nfet_01v8_lvt
     - pfet_01v8
     - 4 × 0.65 / 4 × 1.0
     - 0.15
     - 0.65 / 1.0
   * - ``lvt_hvt``
     - nfet_01v8_lvt
     - pfet_01v8_hvt
     - 4 × 0.65 / 4 × 1.0
     - 0.15
     - 0.65 / 1.0
   * - ``g5``
     - nfet_g5v0d10v5
     - pfet_g5v0d10v5
     - 1 × 4 / 1 × 8
     - 0.5
     - 1.0 / 2.0

The sizes live in ``[[drive.driver]]`` of ``suvira.toml``. The ``hd`` driver
is the kit's ``sky130_fd_sc_hd__inv_4`` (four fingers of each device, no
junction areas) and its load is ``inv_1``. A test reads both cells from the
kit's cell netlist and holds the configured sizes equal to them.

Corners and supplies
--------------------

The corners are the four sign-off corners, held equal to the specification's
table by a test.

.. list-table::
   :header-rows: 1
   :widths: 25 15 20 20

   * - Corner
     - Process
     - vdd (V)
     - Temperature (°C)
   * - ``tt_025C_1v80``
     - tt
     - 1.8
     - 25
   * - ``tt_025C_1v20``
     - tt
     - 1.2
     - 25
   * - ``ss_125C_1v20``
     - ss
     - 1.2
     - 125
   * - ``ff_n40C_1v80``
     - ff
     - 1.8
     - −40

A device's own supply is the voltage in its name (``01v8`` is 1.8 V,
``g5v0`` is 5.0 V). The team's low supply is ``[drive.supply] low_v``
(1.2 V). A corner whose vdd equals it runs every driver at 1.2 V, the ``g5``
driver too. Any other corner runs the 1.8 V drivers at the corner's vdd and
``g5`` at 5.0 V. A configuration with no corner at the low supply is refused,
and a run whose ``--corner`` list leaves the low supply out says so in its
report.

The wires
---------

The single line has ``[drive] sections`` (20) π-sections. Its R and C per
length are R and Cg of the minimum-width single of the named layer. The
coupled line is the layer's minimum pair at minimum spacing: two lines of 20
sections, each with R of the single of the same width and its own Cg of the
pair, joined node by node through Cp, which is split over the section ends as
the ground capacitance is. The victim is driven from the input. The
neighbour's own driver, of the same kind, holds it quiet, because its input is
tied to 0 V, and the neighbour's far end carries a load inverter too. A layer
that the stack or the fit left out is refused with its reason.

R is the stack's value at the electrical width, which the kit's r+c model file
gives at its ``tnom`` of 30 °C, so R at a corner's temperature T is

.. math::

   R(T) = R_\mathrm{nom} \left(1 + tc_1 (T - 30) + tc_2 (T - 30)^2\right)

with the layer's ``tc1`` and ``tc2`` from the same file (met2: 3.161e−3 /K
and −7.272e−7 /K², so R is 1.294 times nominal at 125 °C and 0.775 times at
−40 °C). Every point's R carries this factor, whether it was solved or comes
from a polynomial. C does not depend on temperature. ``--temps`` adds
temperatures at typical process and the 1.8 V supply. A temperature outside
−40 to 125 °C is run and marked *extrapolated* in every table that shows it.

Points
~~~~~~

Each deck sweeps 39 points of both lines: the nominal point and the 12
held-out points of the stack, which the fit never saw, each three times.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Source
     - Values of R, single Cg, pair Cg and Cp
   * - ``direct``
     - the direct solves in ``samples.csv`` of the stack folder
   * - ``order1``, ``order2``
     - the polynomials of ``model.json`` of the fit folder, as written, at
       the same (dw, dtm, dtox)

A point is named after its place and source (``held3_order2``). The fit must
have been made from the stack given: ``model.json`` records the command and
commit of the stack it read, and both must equal those in ``stack.json``. A
missing or garbled ``model.json``, a model without the wire's single or pair,
or without one of R, Cg and Cp or one of the two orders, a coefficient that
is not a number and a polynomial value that is not positive are errors, and
nothing is written.

Measurements
------------

The input is a ramp whose time between the slew thresholds is
``[drive] input_slew_ps`` (100 ps). Delay runs from the input's 50 % point to
the far end's, and slew is the far end's time between the slew thresholds
over ``slew_derate_from_library`` (1.0 in the kit), as Liberty states a
transition.
Every threshold comes from the header of the kit's
``sky130_fd_sc_hd__tt_025C_1v80.lib`` (the text before its first ``cell``
group, read with liberty-parser), and a header without one of them is an
error. A fall is the far end falling, which is the input rising.

Each far-end edge runs in a transient of its own, which starts from a settled
operating point, so the deck sweeps every point with the far end falling and
then every point with it rising. Each edge has a hand estimate of its delay at
every point and line. The estimate is an Elmore sum of the driver, the line and
the load inverter's gate (2 fF per um of gate width), with the coupled line's
Cg + Cp as if its neighbour were at ground. It takes the driver's resistance as
the usual 0.75 times its supply over the on-current measured at the same
corner. The report's column *estimate / delay* gives, for each deck, the least
of the nominal point's estimates over their measured delays.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Setting
     - Value
   * - largest step of an edge
     - 1/50 of the edge's least estimate over the points and lines, or 1/20
       of the input ramp (0 to 100 %) where that is less, given to ngspice as
       the maximum step
   * - window of an edge
     - three of the edge's greatest estimates after the input's ramp

Both edges once ran in one transient, with a window of ten estimates for the
first edge so that the far end settled before the input turned. The coupled
line settles only when its neighbour has been restored by the other side of
its driver. With ten fall estimates the ``hd`` coupled rise delay at
``tt_025C_1v80`` read 0.27 % short of a run with twice the windows, and the
78 points of a deck took about 42 s. A transient per edge needs no settling
time, and the same deck takes about 20 s.

The window must reach past the edge's last threshold crossing, and the step
check below, whose rerun has twice the windows, shows a window that is too
short. The step must resolve the input edge as well as the far end. With 1/50
of the estimate alone, the ``g5`` driver at 1.2 V, whose estimates reach 1 to
2 ns, took about nine steps over the 167 ps input ramp, and its fall delay
moved 0.066 % at a tenth of the step (0.025 % with a ramp three times slower).
ngspice must be given the maximum step, because without one it caps the step
at the span over 50 and its measurements interpolate between few points.

The step is held by measurement. After the sweep, each deck runs its nominal
point again in the same session at a tenth of the step and twice the windows,
and ``step_error_pct`` is the greatest change of a far-end delay or slew,
|value − fine value| / fine value, over decks, lines, edges and the two
quantities. It must stay at or below ``[drive] step_error_max_pct`` (0.05 %).
A fine run that lacks a measurement fails its deck.

The drive gate
--------------

At each held-out point, the far-end delay and slew of the polynomial's lines
are set against those of the directly solved lines. The error is

.. math::

   e = \frac{|t_\mathrm{poly} - t_\mathrm{direct}|}{\max(t_\mathrm{direct}, 40\ \mathrm{ps})} \times 100\ \%

so below 40 ps the 5 % bound is one of 2 ps, which is the specification's
"5 % or 2 ps, whichever is larger". ``delay_error_pct`` and
``slew_error_pct`` are the worst order-2 errors over the drivers, the corners
run, both edges, both lines and the 12 points, each printed with the point,
driver, line and edge that gave it. Both must stay at or below
``[drive] delay_error_max_pct`` and ``slew_error_max_pct`` (5 %). Order 1 is
run and printed beside them (``delay_error_order1_pct``,
``slew_error_order1_pct``) and gates nothing.

A driver and line at a corner whose figure misses is left out of the gate
only when ``suvira.toml`` names it in a ``[[drive.left_out]]`` record with its
measured errors and reason, and ``signoff/pending`` lists it as
``plan:drive_DRIVER_LINE_CORNER``. Its rows are then left out of
``results.csv``. A record whose combination now passes, or whose recorded
errors differ from the run by more than 0.05 points, counts in
``left_out_stale_records``, which must be 0. A combination that misses and is
not named fails the gate. There are no records today.

The report names each driver's slowest and fastest corner with the
worst-corner picker, by the greater of the two edges' delays on the single line
at the nominal point. The picker takes (corner, figure) pairs and returns the
greatest and the least, each with its corner. Of equal figures the corner given
first is taken, for the greatest and the least alike. It refuses an empty list,
a corner given twice and a figure that is not a finite number.

Running the step
----------------

.. code-block:: bash

   suvira drive --devices nfet_01v8,nfet_01v8_lvt,pfet_01v8,pfet_01v8_hvt,nfet_g5v0d10v5,pfet_g5v0d10v5 \
       --wire met2:1500um --stack build/stack --fit build/fit --out drive

The step builds every configured inverter whose n and p devices are both
named. A device that the kit's ``models_fet.spice`` does not define, a voltage
class with only one device named, and a named device that no configured driver
uses are errors before anything runs.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Option
     - Meaning
   * - ``--wire LAYER:LENGTH``
     - layer and length in um or mm, for the line and wire parts
   * - ``--corner NAME``
     - a corner to run, repeatable (default: every configured corner)
   * - ``--temps T1,T2``
     - extra temperatures in °C at typical process and the 1.8 V supply
   * - ``--part line|current|wire``
     - one part of the step (default: all three)
   * - ``--stack``
     - the stack folder (default ``stack``)
   * - ``--fit``
     - the fit folder made from that stack (default ``fit``), for the wire
       part
   * - ``--cache``
     - the ngspice result cache (default ``build/cache/ngspice``)
   * - ``--workers``
     - ngspice sessions at once (default one per core)
   * - ``--expect PROCESS,VDD,TEMP``
     - fail unless the one corner run has exactly these values (the benches
       pass signoff's corner with it)

The output folder holds ``report.md``, ``results.csv`` (one row per corner,
driver, line and point, with the point's values and far end in seconds; the
point ``fine`` is the step check's rerun), ``figures.txt``, ``runs/`` with
every deck and ngspice log, and ``plots/``. For each driver, ``plots/`` holds
``delay_DRIVER.png``, the far-end delays over the held-out points, direct
against order 1 and order 2 for each corner and line, and ``errors_DRIVER.png``,
the histogram of its order-2 errors. The folder appears only when every deck
ran and every result was read.

Decks, runner and cache
-----------------------

The deck templates are in ``suvira/spice/``: ``drive.sp`` (drivers, lines,
loads and the sweep), ``line.sp`` (the line alone) and ``current.sp`` (the
on-currents). Loading the sky130A models costs several seconds per ngspice
session, while a point costs a fraction of a second, so a deck holds one
driver at one corner and sweeps every point of both lines. Within each edge's
sweep the first point takes the deck's parameters, and each later point alters
the lines' resistors and capacitors (``alter``). The input's direction is a
parameter, so the turn to the other edge and the step check's reruns need
``alterparam`` and a ``reset``, which also drops the alters and brings the
lines back to the first point. A ``reset`` costs about 0.1 s in these decks
and the alters of a point about half as much, so the deck resets only at those
four places.

Each deck runs in its own ngspice session in a run folder of its own, with one
thread, and a local process pool runs one session per core. The run folder
gets the kit's ``libs.tech/ngspice/spinit`` as ``.spiceinit``, because CI runs
with an empty HOME. The runner reads every ``name = value`` line that a deck
prints. An ngspice error, a non-zero exit, a failed or missing measurement and
a result line that can't be read fail the run, naming the deck and its log.

Results are cached under ``--cache`` by the SHA-256 of the rendered deck, the
``.spiceinit``, the output of ``ngspice -v``, and every file that the deck
reaches through ``.lib`` and ``.include``, followed down the chain. A changed
model file is therefore never read from the cache. Entries are written to a
temporary name and renamed, and a failed run leaves no entry. A run holds a
lock file of its key (under ``locks/`` in the cache) while it checks the cache
and runs, so two runs of one deck at once start ngspice once.

Checks
------

Two one-point checks guard the deck writers.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Figure
     - Check
     - Catches
   * - ``hand_error_pct``
     - the nominal line alone, driven by an ideal step, against the
       distributed-line delay 0.3787·R·C; max 1 %
     - capacitance written in pF where fF was meant
   * - ``on_current_error_pct``
     - each driver's n and p on-current at Vgs = Vds = supply, as the driver
       writer draws it, against the sum of bare devices of its fingers written
       from the configured sizes; worst over drivers, sides and corners;
       max 1 %
     - a driver transistor's length doubled

The line check sets its stop time (four hand values) and step from the hand
value, never from the deck, and a far end that does not reach 50 % in that
window counts as a mismatch of 100 %. The twenty-section π line reads about
0.01 % above 0.3787·R·C.

Three tests in ``tests/test_drive.py`` hold the coupled line and the gate in
real ngspice runs. With Cp set to zero and the pair's Cg equal to the single's,
the victim's delays equal the single line's within 0.1 %. With the neighbour's
nodes tied to ground, they equal a single line of Cg + Cp within 0.5 %. A stack
whose direct values are the case fit's order-2 polynomial at every point gives
a ``delay_error_pct`` and ``slew_error_pct`` of exactly 0. In
``tests/test_faults.py`` the flipped dR_tm of the fit's fault patch, fitted in
a copy of the package, puts the ``hd`` driver's ``delay_error_pct`` on met2 at
``tt_025C_1v80`` above 5 %.

The far-end figures themselves are held to second decks that
``tests/test_drive.py`` writes out on its own
(``test_far_end_equals_a_second_deck_of_the_kit_inverters``): the kit's own
``sky130_fd_sc_hd__inv_4`` and ``inv_1``, included from the cell netlist,
around a line written section by section without the project's deck writers,
at the deck's steps and windows. The project's deck of the ``hd`` driver at
``tt_025C_1v80`` sweeps the nominal single line and a second line with R 20 %
higher and C 15 % lower, which it reaches by altering the line's elements.
Both delays and both slews of both points, and of the step check's rerun, must
agree with the second decks within 0.05 %.

Kit reference
-------------

The kit reference ties the drivers to an independent source. The ``hd``
driver, built from devices as ``sky130_fd_sc_hd__inv_4``'s netlist draws it,
drives a lumped capacitor at every index point of inv_4's ``cell_rise``,
``cell_fall``, ``rise_transition`` and ``fall_transition`` tables in the kit's
``sky130_fd_sc_hd__tt_025C_1v80.lib`` (7 input transitions × 7 loads). Run it
with

.. code-block:: bash

   suvira kit --out build/kit

``[drive.reference]`` of ``suvira.toml`` names the driver, the cell, the
corner and the bound. The tables and their templates are read with
liberty-parser from the file's header and the one cell group, because the whole
file takes about 15 s to parse. The load and time units come from the header
(``capacitive_load_unit``, ``time_unit``), and the Liberty file's
``nom_voltage`` and ``nom_temperature`` must be the corner's. A missing cell,
table or index, a template that does not index input transition and output
capacitance, a table whose size does not match its indices and a unit the
reader does not know are errors, and nothing is written.

The input is a ramp whose time between the slew thresholds is the index
transition. ``slew_derate_from_library`` is 1.0 and the thresholds are 20 and
80 %, so the full ramp is the transition over 0.6. Delay runs from the input's
50 % point to the output's, and transition is the output's 20 to 80 % time,
at the header's thresholds. One deck runs every point of both output edges.
Each point has its own stop time and step from a hand estimate: the driver's
resistance (0.75 of supply over the on-current measured at the corner) times
the load and the driver's own output capacitance (0.6 fF per um of device
width), plus a thirtieth of the input ramp, because a slow ramp sets the
output's edge through the inverter's gain. The step is a fiftieth of that, at
most a twentieth of the ramp, and the window after the ramp five times it.
The grid's four corners and middle run again at a tenth of the step and
twice the window, and ``step_error_pct`` is the greatest change, over the
larger of the rerun's value and 40 ps (max 0.05 %).

The figure ``median_error_pct`` is the median of |ngspice − table| / |table|
over the 196 values, and must stay at or below 25 %, the specification's
bound for a plain netlist: the driver is simulated without the cell's
parasitics, which the kit's characterisation includes. Only grid points are
compared, so nothing is interpolated. The magnitude of the table value is the
denominator, because ``cell_fall`` reads below zero at the slowest ramp into
the smallest loads (−53.7 ps), where the output moves before the input's
50 % point. The report prints each table's median and worst point and the four
tables beside ngspice at every point.

Sign-off benches
----------------

Four benches of ``signoff/suvira.toml`` run one part each, so that a fault in
a deck writer fails its own row rather than ending the drive bench in an error.

.. list-table::
   :header-rows: 1
   :widths: 15 35 50

   * - Bench
     - Runs
     - Row
   * - ``drive``
     - ``--part wire`` once per corner, held to signoff's process, supply and
       temperature
     - ``drive_step``, max 0.05 %; ``drive_delay`` and ``drive_slew``, max 5 %;
       ``drive_left_out_current``, max 0; a missing crossing is an error
   * - ``line``
     - ``--part line``, once (``no_corners``)
     - ``drive_line_hand``, max 1 %
   * - ``current``
     - ``--part current`` once per corner
     - ``drive_on_current``, max 1 %
   * - ``kit``
     - ``suvira kit``, once (``no_corners``), at ``tt_025C_1v80``, the one
       corner whose tables the kit ships at 1.8 V
     - ``kit_reference``, max 25 %; ``kit_step``, max 0.05 %

The ``drive`` bench makes ``build/stack`` and ``build/fit`` once per run, and
the ``line`` bench ``build/stack``, as the other benches do. Their planted
faults are ``tests/faults/pf_for_ff.patch`` (the RC-line writer writes pF for
fF, which must fail ``drive_line_hand``), ``tests/faults/g5_length.patch`` (the
driver writer doubles the ``g5`` n device's length, which must fail
``drive_on_current``) and the fit's ``tests/faults/flip_dR_tm.patch`` in the
entry ``flip_dR_tm_drive``, whose build makes the fit again in the copy and
which must fail ``drive_delay``.
