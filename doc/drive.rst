The drive step
==============

The drive step runs inverter drivers on a wire in ngspice and measures the
far-end delay and slew. Each driver is an inverter of one n-type and one
p-type ``sky130_fd_pr`` device of one voltage class. It drives a segmented RC
line of the nominal wire, whose far end carries a load inverter. Every run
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

The wire
--------

The line has ``[drive] sections`` (20) π-sections. Its R and C per length are
the stack's nominal R and Cg of the minimum-width single of the named layer,
read from ``samples.csv`` of the stack folder. A layer that the stack left out
is refused with the stack's reason. R is the stack's value at the electrical
width, which the kit's r+c model file gives at its ``tnom`` of 30 °C, so R at a
corner's temperature T is

.. math::

   R(T) = R_\mathrm{nom} \left(1 + tc_1 (T - 30) + tc_2 (T - 30)^2\right)

with the layer's ``tc1`` and ``tc2`` from the same file (met2: 3.161e−3 /K
and −7.272e−7 /K², so R is 1.294 times nominal at 125 °C and 0.775 times at
−40 °C). C does not depend on temperature. ``--temps`` adds temperatures at
typical process and the 1.8 V supply. A temperature outside −40 to 125 °C is
run and marked *extrapolated* in every table that shows it.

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

Both edges run in one transient, and each edge has a hand estimate of its
delay. The estimate is an Elmore sum of the driver, the line and the load
inverter's gate (2 fF per um of gate width). It takes the driver's resistance
as the usual 0.75 times its supply over the on-current measured at the same
corner. The report's column *estimate / delay* gives, for each deck, the lesser
of the two edges' estimates over their measured delays.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Setting
     - Value
   * - largest step
     - 1/50 of the smaller edge's estimate, or 1/20 of the input ramp (0 to
       100 %) where that is less, given to ngspice as the maximum step
   * - window after the input rises (far end falls)
     - ten estimates of the fall
   * - window after the input falls (far end rises)
     - three estimates of the rise

The first window is long because the far end must settle before the input
turns. The second window must reach past the second edge's last threshold
crossing, and the step check below, whose rerun has twice the windows, shows
a window that is too short. The step must resolve the input edge as well as
the far end. With 1/50 of the estimate alone, the ``g5`` driver at 1.2 V,
whose estimates reach 1 to 2 ns, took about nine steps over the 167 ps input
ramp, and its fall delay moved 0.066 % at a tenth of the step (0.025 % with a
ramp three times slower). ngspice must be given the maximum step,
because without one it caps the step at the span over 50 and its measurements
interpolate between few points.

The step is held by measurement. After the sweep, each deck runs its nominal
point again in the same session at a tenth of the step and twice both windows,
and ``step_error_pct`` is the greatest change of a far-end delay or slew,
|value − fine value| / fine value, over decks, edges and the two quantities.
It must stay at or below ``[drive] step_error_max_pct`` (0.05 %). A fine run
that lacks a measurement fails its deck.

Running the step
----------------

.. code-block:: bash

   suvira drive --devices nfet_01v8,nfet_01v8_lvt,pfet_01v8,pfet_01v8_hvt,nfet_g5v0d10v5,pfet_g5v0d10v5 \
       --wire met2:1500um --stack build/stack --out drive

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
   * - ``--cache``
     - the ngspice result cache (default ``build/cache/ngspice``)
   * - ``--workers``
     - ngspice sessions at once (default one per core)
   * - ``--expect PROCESS,VDD,TEMP``
     - fail unless the one corner run has exactly these values (the benches
       pass signoff's corner with it)

The output folder holds ``report.md``, ``results.csv`` (one row per driver and
corner, in seconds), ``figures.txt`` and ``runs/`` with every deck and ngspice
log. The folder appears only when every deck ran and every result was read.

Decks, runner and cache
-----------------------

The deck templates are in ``suvira/spice/``: ``drive.sp`` (driver, line, load
and the sweep), ``line.sp`` (the line alone) and ``current.sp`` (the
on-currents). Loading the sky130A models costs several seconds per ngspice
session, while a line point costs a fraction of a second, so a deck holds one
driver at one corner and sweeps its line points. The first point takes the
deck's parameters, and each later point alters the line's resistors and
capacitors (``alter``), which gives the same far-end values as ``alterparam``
and ``reset`` without re-reading the netlist. The step check moves the second
input edge, which only a ``reset`` of the parameters can do. The reset also
drops the sweep's alters, so the rerun sees the first point's line again, and
a test whose sweep ends on another line holds the rerun to a second deck of
the nominal one.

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

The far-end figures themselves are held to second decks that
``tests/test_drive.py`` writes out on its own
(``test_far_end_equals_a_second_deck_of_the_kit_inverters``): the kit's own
``sky130_fd_sc_hd__inv_4`` and ``inv_1``, included from the cell netlist,
around a line written section by section without the project's deck writers,
at the deck's step and windows. The project's deck of the ``hd`` driver at
``tt_025C_1v80`` sweeps the nominal line and a second line with R 20 % higher
and C 15 % lower, which it reaches by altering the line's elements. Both delays
and both slews of both points, and of the step check's rerun, must agree with
the second decks within 0.05 %.

Sign-off benches
----------------

Three benches of ``signoff/suvira.toml`` run one part each, so that a fault in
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
     - ``drive_step``, max 0.05 %; a missing crossing is an error
   * - ``line``
     - ``--part line``, once (``no_corners``)
     - ``drive_line_hand``, max 1 %
   * - ``current``
     - ``--part current`` once per corner
     - ``drive_on_current``, max 1 %

The ``drive`` and ``line`` benches make ``build/stack`` once per run, as the
other benches do. Their planted faults are ``tests/faults/pf_for_ff.patch``
(the RC-line writer writes pF for fF, which must fail ``drive_line_hand``) and
``tests/faults/g5_length.patch`` (the driver writer doubles the ``g5`` n
device's length, which must fail ``drive_on_current``).
