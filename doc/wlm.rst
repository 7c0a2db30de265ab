The wire-load step
==================

The wire-load step writes the first files that a timer reads. Two small
designs are mapped to sky130_fd_sc_hd, placed, repaired and routed globally on
met1 and met2, and the routed lengths of their nets give a Liberty
``wire_load`` group. With the stack's per-um models, the step writes one
Liberty file and one OpenROAD ``set_layer_rc`` file for every wire corner and
temperature, and reads each of them back with OpenSTA and OpenROAD.

.. code-block:: bash

   suvira wlm designs --stack build/stack --fit build/fit --out build/wlm

The stack must keep met1 and met2, the two routing layers, in both the stack
and the fit. A layer that either left out stops the step with its reason.

The designs
-----------

``designs/`` holds one folder per design, named after its top module, with
one Verilog file and one SDC (``designs/README.md``). The SDC defines one
clock on ``clk``.

.. list-table::
   :header-rows: 1
   :widths: 20 40 20 20

   * - Design
     - Function
     - Cells
     - Nets
   * - ``counter16``
     - 16-bit up/down counter with enable and load
     - 130
     - 151
   * - ``alu8``
     - 8-bit registered ALU with a shifter
     - 217
     - 238

Cells are counted after ``repair_design``, tap cells left out, in the run of
``reports/wlm.md``.

Yosys runs ``suvira/wlm/synth.tcl`` with the kit's
``sky130_fd_sc_hd__tt_025C_1v80.lib``: ``synth -flatten``, ``dfflibmap`` and
``abc -liberty`` with the probe, lpflow, diode and conb cells left out,
``hilomap``, ``setundef -zero``, ``splitnets -ports``, ``insbuf``,
``check -assert`` and ``stat -liberty``. OpenROAD then runs
``suvira/wlm/route.tcl``. It reads the kit's technology and cell LEF, the
Liberty, the netlist and the SDC, floorplans at ``[wlm] utilisation`` (40 %)
on site ``unithd`` with the kit's tracks, inserts taps, places the pins and
the cells, repairs the design to the Liberty's maximum slew, capacitance and
fanout with ``repair_design``, as OpenROAD-flow-scripts does, places in detail
and routes globally with signal and clock routing held to met1 and met2. A
design whose routing overflows is an error that names it, and the step never
routes with ``-allow_congestion``.

Net lengths
-----------

For each net the step records its fanout (the instance input pins and output
ports it drives), whether it is a clock net (``sta::find_all_clk_nets`` on the
SDC's clocks) and its routed length on met1 and on met2. The lengths are the
sums of the router's own segments, written with
``write_global_route_segments``. ``report_wire_length -global_route`` is not
used for them, because it counts every gcell that a net touches.

The per-layer sums over every net, clock nets included, must equal the
router's per-layer totals within 1 % (``length_sum_error_pct``, row
``wlm_lengths``). Clock nets are left out of the wire-load table, because no
clock tree is built.

The wire-load group
-------------------

``fanout_length`` at fanout f is the median routed length of the signal nets
with f sinks over both designs, for every fanout with at least three nets.
``slope`` is the least-squares slope through the tabulated points, and extends
the table past its largest fanout. Global routes are drawn in whole gcells,
so the lengths are multiples of the gcell (6.9 um), and two fanouts can share
a median. The table is not forced to rise, and OpenSTA interpolates between
its rows.

A layer's C per um is its bus total (Cg + 2·Cp of the middle wire), because a
routed wire has neighbours, and its R is the minimum single's. The group's R
and C are the layers' values weighted by each layer's share of the signal
nets' routed length.

Corners and temperatures
------------------------

The wire corners are evaluated on the fit's order-2 models. ``typical`` is
nominal. ``cworst`` and ``cbest`` are the vertices of the box of three sigma
(±12 %) with the greatest and least group C, and ``rcworst`` and ``rcbest``
those with the greatest and least R·C, picked by the drive step's worst-corner
picker. Every corner is written at each of ``[wlm] temperatures`` (25, 125 and
−40 °C), with each layer's R scaled by the kit's tc1 and tc2 about 30 °C. C
does not depend on temperature.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - File
     - Contents
   * - ``suvira_wlm_CORNER_TEMP.lib``
     - a whole Liberty library (units, thresholds, nominal conditions and
       operating conditions of the kit's library) with one ``wire_load``
       group, ``default_wire_load`` and ``default_wire_load_mode : top``; R in
       kΩ/um and C in pF/um, lengths in um
   * - ``suvira_layer_rc_CORNER_TEMP.tcl``
     - ``set_layer_rc -layer L -resistance R -capacitance C`` for met1 and
       met2 in kΩ/um and pF/um
   * - ``report.md``, ``nets.csv``, ``figures.txt``
     - the report, every net with its fanout, clock flag and lengths, and the
       figures
   * - ``runs/``
     - every tool's script and log

TEMP is written as ``025C``, ``125C`` or ``n40C``. You load a group in
OpenSTA with

.. code-block:: tcl

   read_liberty suvira_wlm_typical_025C.lib
   set_wire_load_model -name typical -library suvira_wlm_typical_025C
   set_wire_load_mode top

and the layer values in OpenROAD with ``source
suvira_layer_rc_typical_025C.tcl``. ``set_layer_rc`` reads its values in the
session's current units without a warning, so the file sets the units it is
written in and restores the session's own at its end. Your later
``set_load`` values keep the units you chose.

The written libraries hold no cells, so there is nothing for Yosys to map with
them. They are read beside the kit's cell library.

Read checks
-----------

Every written file is read back, and these checks stand in for the sign-off
tool's Liberty check, which needs at least one cell in a library.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Check
   * - Liberty
     - OpenSTA reads it with the kit's Liberty and the routed netlist of the
       first design by name (``alu8``), sets the group in top mode, and gives each signal net's wire
       capacitance, which must equal the group's length at the net's fanout
       times C. OpenSTA prints no wire-load resistance, so the group's R and
       C are also read with liberty-parser, which is not the timer's own
       reading.
   * - Tcl
     - OpenROAD reads the technology LEF, sets the session to fF, sources the
       file and gives ``est::layer_resistance`` and ``est::layer_capacitance``
       of both layers at full precision. The session must be in fF again
       afterwards. ``report_layer_rc`` is not used, because it prints three
       significant figures.

``read_messages`` counts every error and warning of these reads (max 0, row
``wlm_read``), and ``readback_error_pct`` is the greatest difference of a
value read back from the one written (max 0.1 %, row ``wlm_units``). OpenROAD
holds layer RC as 32-bit floats, so values come back within about 1e-7.

Held-out design
---------------

The wire-load group is judged on a design that the fit never saw:
OpenROAD-flow-scripts' ``gcd``, read where it lies
(``$FLOW_HOME/designs/src/gcd/gcd.v`` with the SDC
``$FLOW_HOME/designs/sky130hd/gcd/constraint.sdc``) and never copied into the
project. ``--heldout DESIGN`` names another design of the flow scripts. A
missing ``FLOW_HOME``, design or SDC is an error, and nothing is written.

The design is mapped, repaired and routed on met1 and met2 by the same
scripts. For each signal net the step takes three wire capacitances.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Value
     - Source
   * - wire load
     - OpenSTA with the ``typical`` group at 25 °C in top mode
   * - platform
     - OpenROAD's ``estimate_parasitics -global_routing`` with the platform's
       own ``setRC.tcl``, which suvira did not write
   * - suvira
     - the same estimate with suvira's typical Tcl file at 25 °C

The suvira column uses suvira's per-um values on the routed segments, so its
error is the length model's alone. The error of a net is (wire load −
estimate) / estimate. Pin capacitance is the same on every side, so it is
printed beside each net and is not part of the error. Clock nets are left out
and counted, because no clock tree is built. The report gives each column's
median error, median absolute error and share of nets within ±25 %, a text
histogram, and every net beyond ±25 % by name with its fanout, length and
three values. ``plots/heldout_errors.png`` holds both columns' histograms and
``plots/heldout_nets.png`` the wire load against each estimate per net on log
axes. ``heldout.csv`` lists every net.

The median absolute error against the platform's estimate is recorded as the
goal figure ``heldout_median_error_pct``, which has no bound. ``signoff`` reads
a goal from the run's rows, so the stretch row ``wlm_heldout_median``, which
gates nothing, carries the figure to the goal ``spec.wlm_heldout_median``. I/O nets miss
most: a net from an input pin runs from wherever the pin was placed on the
die's edge, so its length follows pin placement and not its fanout, and a
wire-load model, which knows only the fanout, can't see it. On gcd their
median error against the platform's estimate is −74 %, against −39 % for the
other nets (``reports/wlm.md``).

Note that the two sides measure length differently. The fanout table comes
from the router's segments, which run from gcell to gcell, while OpenROAD's
estimate also draws the wire from each pin to its gcell. On gcd the estimate
with suvira's own per-um values carries about 1.45 times the segments' length
on the nets longer than 20 um, and a net whose pins share a gcell has no
segment at all but does have an estimated wire. The wire-load group therefore
reads low against the estimate, and the suvira column, which uses the same
per-um values on both sides, shows that the gap is in the length and not in
the per-um values. A net with no sink has no wire on either side and counts
as no error. An estimate of zero against a wire-load value counts as an
infinite error.

Samples and sign-off
--------------------

``lib/suvira_wlm_typical_025C.lib`` and ``lib/suvira_layer_rc_typical_025C.tcl``
are committed samples of the sign-off bench's files, and two ``[[rebuilt]]``
entries hold them equal to the files in ``build/wlm``. The sign-off tool
compares them before any bench runs, so ``scripts/check`` runs the step into
``build/wlm`` first. The bench ``wlm`` (``scripts/bench_wlm``) makes or reuses
``build/stack`` and ``build/fit``, runs the step into ``build/wlm_bench`` and
prints its figures. No corner bears on it,
because the designs are routed once and every corner's files are written from
the same lengths.
