The stack step
==============

The stack step derives a dielectric stack for the solver from the sky130A
rules, draws a fixed set of test wires on each layer and solves them at every
sample point of the variation. It also extracts the same wires with Magic and
OpenRCX, and it gates the solver's nominal values against Magic, layer by
layer. Later steps read its output folder.

Running the step
----------------

Set ``PDK_ROOT`` and run, from the project's root::

   suvira stack --pdk sky130A --layers li1,met1,met2,met3 --vary w,tm,tox=-20%..+20% --out build/stack

This is the command of the sign-off bench ``stack``, which makes the folder
once per sign-off run as :doc:`benches` describes. An option that you leave
out takes the default in the table.

=============  ================================================  ===================
Option         Meaning                                           Default
=============  ================================================  ===================
``--pdk``      PDK name under ``$PDK_ROOT``                      ``[kit] pdk``
``--layers``   layers to model, from li1, met1, met2 and met3    ``[stack] layers``
``--vary``     varied parameters (w, tm, tox) and their range    ``[stack] vary``
``--out``      output folder                                     ``stack``
``--config``   team configuration                                ``suvira.toml``
``--workers``  worker processes, 0 for one per core              ``[run] workers``
=============  ================================================  ===================

``--lateral-form`` (``band`` or ``liner``) overrides ``[solver] lateral_form``,
as described under the lateral model.

Extractions and solves run in a pool of worker processes, one per core that
the process may use unless ``--workers`` or ``[run] workers`` sets a count. A
negative count is an error. The step reports its progress as it runs, and
it ends with one line per layer and the sign-off figures.

PDK files
---------

The files are named by role under ``[kit.files]`` in ``suvira.toml``, relative
to ``$PDK_ROOT/sky130A``. The report lists each one with its SHA-256.

=================  ==============================================================  ==================================================
Role               File                                                            Read for
=================  ==============================================================  ==================================================
``magic_tech``     ``libs.tech/magic/sky130A.tech``                                heights, area and overlap caps, sheet resistance
``magicrc``        ``libs.tech/magic/sky130A.magicrc``                             Magic's start-up file
``tech_lef``       ``libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef``  minimum width and spacing, preferred direction
``tracks``         ``libs.tech/openlane/sky130_fd_sc_hd/tracks.info``              routing pitch
``openrcx_rules``  ``libs.tech/openlane/rules.openrcx.sky130A.nom.calibre``        OpenRCX's nominal rules
``rc_models``      ``libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice``      electrical width of each metal (``li_dw``, ``m1_dw`` and so on)
=================  ==============================================================  ==================================================

Dielectric stack
----------------

The PDK ships no permittivity table for sky130A, so the stack is derived from
the Magic capacitance rules. It is a pile of horizontal slabs across the whole
domain. Each conductor has a band at its own height, and a gap slab lies
between one conductor's top and the next one's bottom. A plate of area cap C
across a height d gives ε = C·d/ε0.

============================  ==================================================================
Slab                          Value
============================  ==================================================================
substrate (``sub_li1``)       li1 area cap to substrate over the li1 bottom height
gap (``met1_met2``)           overlap cap of the upper conductor over the lower, across the gap
band, vertical (``eps_z``)    area cap to substrate of the next conductor up, less the series
                              terms of every other slab below that conductor
band, lateral (``eps_x``)     fitted to OpenRCX, as described below
``met5_band``                 the ``met4_met5`` value, kept up to the top of the domain
============================  ==================================================================

When the series terms already reach the area cap, the band's remainder is zero
or negative and the step stops with an error that names the band.

The band's lateral value and the sidewall liner of its wires are fitted to
OpenRCX, as described next. Every slab, with its value and the rule it came
from, is printed in ``report.md`` and written to ``stack.json``. The solver's
box and grid steps are set under ``[solver]``.

The solver draws each wire at its electrical width, the drawn width plus the
difference that the r+c models give for the layer (``li_dw``, ``m1_dw``,
``m2_dw``, ``m3_dw``: li1 is 0.017 um wider than drawn, met1 and met2 are
0.039 um narrower and met3 0.025 um narrower). The width is scaled by dw first
and the difference is added after. A layer whose difference the r+c model
file does not give is an error, not a difference of zero. The Magic layouts
and the OpenRCX DEF keep the drawn widths, because both tools apply their own
rules to drawn shapes.

Resistance per unit length is the sheet resistance from Magic's ``resist``
lines over the electrical cross-section::

   R = Rs / ((w·(1 + dw) + Δw)·(1 + dtm))

where Δw is the layer's width difference above. It has no dtox term. Two PDK
files back the electrical width. The r+c resistor models in
``rc_models`` apply the same difference to the drawn width, and the OpenRCX
nominal rules (``openrcx_rules``, the ``RESOVER`` tables) give a minimum wire
exactly Rs over its electrical width:

=====  ==============  ==================  ================  =================
Layer  Rs (ohm/sq)     electrical width    R (ohm/um)        drawn width alone
=====  ==============  ==================  ================  =================
li1    12.8            0.17 + 0.017 um     68.45             75.29
met1   0.125           0.14 − 0.039 um     1.2376            0.8929
met3   0.047           0.30 − 0.025 um     0.1709            0.1567
=====  ==============  ==================  ================  =================

The unit test ``test_resistance_at_electrical_width_matches_openrcx_rules``
reads those three rule values from the PDK and holds the step's R to them.
Magic applies its ``resist`` value to the drawn shape, which would give a
minimum met1 wire 28 % less R than the step gives (the last column).

Lateral model
-------------

A band's vertical value alone gives too little coupling between wires, and
one lateral value per band gives a coupling that falls off with spacing faster
than the kit's. Each band is therefore modelled with a lateral permittivity
``eps_x`` and a sidewall liner. The liner is a strip 0.04 um wide (four finest
grid steps) on both sides of every wire of the layer, as tall as the wire,
with one permittivity in both directions. A thin liner acts on the coupling
only through its thickness over its permittivity, so the thickness is stated
and only the permittivity is fitted. With a 0.02 um liner the met3 fit
reached the lower end of its range (a trial run of the step made while the
liner was chosen), so the liner is 0.04 um wide. The solver's grid holds a
line 0.04 um off every conductor side whether or not there is a liner, so a
liner of its band's own permittivity gives the same matrix as no liner.

For each layer asked for, OpenRCX extracts three calibration patterns with
the nominal rules. Each is three minimum-width wires at 1, 2 or 4 times
minimum spacing (``LAYER_pattern_s1``, ``_s2``, ``_s4``). The two values of
the band are the least-squares fit of the middle wire's coupling to one
neighbour against OpenRCX's, over the three patterns. Every pattern weighs
the same as a relative mismatch, because the gate weighs every pair's Cp by
its relative error and the three spacings already span the bus pitch of
every layer (1.3 to 2.3 times minimum spacing). The coupling and its
derivatives by both values come from the Maxwell matrix of one solve, and the
fit takes Gauss-Newton steps on the logarithms of the two values until a step
changes neither by more than 1e-6. One band's values move the coupling of the
other layers' patterns a little, so every band is fitted in each sweep and
the sweep is repeated ``[solver] lateral_sweeps`` times, each from the last
one's values. The metal4 and metal5 bands, and the band of a layer that
``--layers`` does not ask for, keep their vertical value and have no liner.

The fit stops the step with an error in these cases.

==============================================  =================================================
Case                                            Reason
==============================================  =================================================
a value within 0.1 % of an end of its range     the form cannot reach the kit inside the range
1 to 40
a pattern further from OpenRCX than             the form does not follow the kit; 25 % is the
``[solver] lateral_mismatch_max_pct`` (25 %)    widest of the Magic limits
fewer patterns than fitted values               the values are not determined
no settled step in 40 steps                     the fit does not converge
==============================================  =================================================

``[solver] lateral_form`` (or ``--lateral-form``) selects the form. ``band``
fits ``eps_x`` alone over the same three patterns, and ``liner`` fits both
values. The liner form is the configured one. Both forms were run once by
``scripts/report_stack``, and ``reports/stack.md`` gives the per-layer figures
of each. Both keep li1, met1 and met2 and leave met3 out, so neither passes
more layers. The liner form is kept because it gives the lower worst figure
over the kept layers on each sign-off row (median 8.48 against 8.95 %,
minimum pair 4.61 against 14.64 %, bus 5.23 against 8.46 %), and because it
meets OpenRCX's three couplings within 3.5 % on every layer where the band
form leaves up to 18 %. The band form gives the lower gated median on met1
and met3 and the lower bus error on li1.

Compared with the earlier fit of ``eps_x`` at twice minimum spacing alone
(``reports/stack.md`` at commit 9c177ce), the liner form lowers the gated
median, the minimum-pair error and the bus error of met2, and the gated
median and minimum-pair error of li1. Three figures of the two layers that
were kept rise: li1's bus total from 3.79 to 5.23 %, and the Cg medians of
li1 (2.50 to 5.00 %) and met2 (3.85 to 4.84 %). All stay inside their
limits. Magic is never a fitting target, so the pairs and buses that the gate
compares are not the patterns that the fit reads.

OpenRCX and Magic differ by themselves, so a solver that met OpenRCX exactly
would still differ from Magic by as much. The report gives this floor first,
per layer, at each pattern spacing and at the bus pitch. OpenRCX is 2 to 7 %
below Magic on li1 and met1, 7 to 12 % below on met2 and 4 to 15 % above on
met3.

Variation and samples
---------------------

A sample point is (dw, dtm, dtox), each a fraction of nominal.

- dw scales each wire's width about its own centre. The centres stay where
  they are, so a pair or bus keeps its pitch and its spacing shrinks as the
  width grows.
- dtm scales the wire's thickness with its bottom fixed. The wire's own band
  is scaled with it, and every slab above moves.
- dtox scales every slab below the wire's bottom, so the wire and everything
  above it move up or down.

Every structure is solved at every point of four sets.

================  ===============================  ============================================
Set               Points                           Rule
================  ===============================  ============================================
``nominal``       1                                (0, 0, 0)
``fit``           27                               full factorial on the low end, 0 and the
                                                   high end of ``--vary`` (3 to the power of
                                                   the number of varied parameters)
``held_out``      ``[samples] held_out_points``    Latin hypercube in the box, seeded from
                                                   ``[samples] held_out_seed``
``paper``         2                                dtm −20 % alone, and all three at −10 %,
                                                   for the paper's cases in :doc:`fit`
================  ===============================  ============================================

A held-out plan is accepted only when every point lies at least
``held_out_clearance`` (0.01) from every fit point in the largest of its
coordinate differences. A point is therefore rejected only when it is within
1 % of one fit point in every varied coordinate. When the plan drawn from the
seed fails, the next seed is tried, and after 50 draws the step stops with an
error. The plan depends only on ``suvira.toml`` and ``--vary``, so every run
draws the same points.

Test structures
---------------

Minimum width and spacing come from the technology LEF, and the pitch from
``tracks.info`` in the layer's preferred direction. Every structure lies over
bare substrate with no metal below.

==========================  =====  ===========  ===========  ======================================
Name                        Wires  Width        Spacing      Compared
==========================  =====  ===========  ===========  ======================================
``LAYER_single_wN``         1      N × minimum               Cg
``LAYER_pair_wN_sM``        2      N × minimum  M × minimum  Cg and Cp of the left wire
``LAYER_bus``               3      minimum      pitch less   total C of the middle wire
                                                minimum      (Cg + 2 Cp)
                                                width
``LAYER_pattern_sM``        3      minimum      M × minimum  OpenRCX only, for the lateral fit
==========================  =====  ===========  ===========  ======================================

N is 1, 2 or 4 for singles and 1 or 2 for pairs, and M is 1, 2 or 4.

Each structure is drawn at 100 um and 200 um. The per-unit-length value is the
difference of the two extractions over 100 um, which cancels the end caps, and
a ground value that does not grow with length fails the step. Magic runs in
batch, one layout per run folder, with ``extract all`` and
``ext2spice cthresh 0``. A netlist line that cannot be read, a missing wire or
a run of more than 120 s fails the step. OpenRCX reads one DEF per layer that
holds every structure of the layer as routed nets with no pins. Warning
RCX-0114 (a net with no terminal) is expected on every net, and any other
warning fails the step.

Output folder
-------------

The step writes into ``OUT.partial`` and renames it to ``OUT`` only when every
extraction, solve and table has succeeded. A failed run removes
``OUT.partial`` and leaves an earlier ``OUT`` as it was.

=================================  ===================================================================
Entry                              Contents
=================================  ===================================================================
``layouts/``                       the Magic layouts that were extracted
``runs/``                          one run folder per Magic structure and per OpenRCX layer, with logs
``samples.csv``                    R, Cg, Cp and total C of every structure, with its drawn width, at
                                   every sample point
``magic.csv``, ``openrcx.csv``     per-unit-length values of each structure from each extractor
``items.csv``                      every value compared with Magic, with its error
``stack.json``                     the command and commit, slabs, liners, heights, sheet resistance,
                                   geometry, PDK files, the lateral fit with each pattern's
                                   OpenRCX coupling, OpenRCX against Magic per spacing, the
                                   varied box, the held-out plan and each layer's state
``verdicts.csv``                   each layer's gated figures, state and misses
``figures.txt``                    the sign-off figures as ``name = value`` lines
``report.md``                      the command, commit and seed, the gate, every item and the stack
=================================  ===================================================================

Magic gate
----------

The gate is held per layer, because each layer is a class of model. The error
of a value is \|solver − Magic\| / Magic at nominal. The step prints the
figures in the table last and writes them to ``figures.txt``. The first
three are the worst over the layers that are kept. Every row is judged at
``tt_025C_1v80`` only, because the stack is solved at nominal process.

===============================  =====================  =====  ==========================================
Figure                           Sign-off row           Limit  Per layer
===============================  =====================  =====  ==========================================
``magic_median_error_pct``       ``magic_median``       10 %   the worse of the Cg median and the Cp
                                                               median over singles and pairs
``magic_min_spacing_error_pct``  ``magic_min_spacing``  25 %   the worse of Cg and Cp of
                                                               ``LAYER_pair_w1_s1``
``magic_bus_error_pct``          ``magic_bus``          10 %   the bus total Cg + 2 Cp of the middle wire
``left_out_stale_layers``        ``left_out_current``   0      count of left-out layers whose record is
                                                               no longer true (see below)
===============================  =====================  =====  ==========================================

The Cg and Cp medians are taken apart because a layer has nine Cg values and
six Cp values, so a pooled median can pass with every coupling value wrong.
The step's limits are set under ``[gate]`` in ``suvira.toml``, so the step
runs in any folder with a configuration. A unit test holds each one equal to
its locked row in ``signoff/suvira.limits.toml``, and a missing entry is an
error that names it. The planted
fault ``swap_ground_coupling`` exchanges Cg and Cp in the solver and must fail
``magic_min_spacing``.

A layer that misses any figure can be left out. You name it under
``[[stack.left_out]]`` in ``suvira.toml`` with ``gate = "stack"``, its
measured figures (``median_pct``, ``min_spacing_pct``, ``bus_pct``, as the
step prints them) and a reason, and you list it in ``signoff/pending`` as
``plan:layer_LAYER``. For example::

   [[stack.left_out]]
   layer = "met3"
   gate = "stack"
   median_pct = 22.03
   min_spacing_pct = 13.13
   bus_pct = 10.01
   reason = "..."

The ``gate`` field names the step that left the layer out. The fit and Monte Carlo
steps have records of their own (see :doc:`fit` and :doc:`mc`), and each
step judges only its records. The step does not read
``signoff/pending``, so you must keep the two lists in step. A left-out layer
is still extracted, solved and reported, but it counts toward no figure and
no later step may write a model for it.

A layer that misses and is not named stays in the figures, so its row fails.
A record is no longer true when its layer now passes every figure, or when
one of its recorded figures differs from the run by more than 0.05
percentage points. The solver is deterministic, so a correct record matches
to the printed digits. Each such layer counts once toward
``left_out_stale_layers`` and fails ``left_out_current``, and the step prints
and reports the field with both values, so you can correct or remove the
record. A named layer that ``--layers`` does not ask for
is not measured, and the step prints a warning. When every layer asked for is left out,
the step stops with an error, because no model remains to gate.

With ``suvira.toml`` as it stands, li1, met1 and met2 are kept and met3 is
left out. In the run of ``reports/stack.md`` its Cp median is 22.03 % above
Magic and its bus total 10.01 %. The fit meets OpenRCX's patterns on met3
within 1 %, but OpenRCX is 4.3 to 14.9 % above Magic there (section OpenRCX
against Magic). The solver's minimum pairs couple 8.4 to 9.0 % more than its
three-wire patterns at the same spacing (sections Items and Lateral
permittivity), and its pair couplings rise with wire width where Magic's do
not, to +34.0 % on ``met3_pair_w2_s4``. Its figures and reason are in
``suvira.toml`` and ``signoff/pending``.

OpenRCX column
--------------

OpenRCX values for every structure are printed beside Magic's in
``report.md``, with the solver's error against them. They gate nothing. Note
that OpenRCX's rule file tabulates capacitance against spacing for one width
per layer, so its Cg and Cp do not change with the drawn width. The three
singles of a layer read the same value.

Layouts and solver speed
------------------------

``suvira layouts`` writes the Magic layouts of every structure of the layers
in ``suvira.toml`` into ``tests/cases/stack/``, two files per structure and a
README. A unit test compares the committed files with fresh ones, so run it
after any change to the structures or to ``[stack] layers``.

``suvira speed`` solves every structure at nominal in one process, three times
each, with the old and the new solver, and reports the grid sizes, the
unknowns and the best time of each per structure. It writes
``build/speed/speed.md``. Both commands take ``--out`` and ``--config``.

The solver factors its matrix with CHOLMOD (simplicial, AMD ordering,
through scikit-sparse), because the matrix is symmetric positive definite.
Its grid is graded from the conductor edges: the first step is 1.25 nm at
every conductor edge and sidewall line, it grows by 1.12, and no step is
larger than ``[solver] coarsest_um`` (2 um). A dielectric interface is a
grid line but starts at the step the grading has reached there. The old
solver (SuperLU on a grid graded from every interface, 0.5 um at most) is
kept for comparison as ``Domain(grading="interfaces", factor="superlu")``.
A test holds every Maxwell term of CHOLMOD within 1e-9 of SuperLU's on every
structure and pattern at nominal and at one varied point.
``scripts/report_grid`` compares every structure with the same grid bisected,
and ``reports/grid.md`` holds its last run (every Cg and Cp within 0.1 %).
The speed table of ``reports/stack.md`` gives the old and the new solver
side by side.
