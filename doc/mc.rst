The Monte Carlo step
====================

The Monte Carlo step samples the process on the order-2 models of the fit
step and checks the spread they give against direct runs at the same
samples. The process is drawn as independent Gaussians in dw, dtm and dtox,
each with σ from ``[samples] sigma`` of ``suvira.toml`` (4 %). The fit
range of ±20 % then holds the mean ±5σ, after Sathanur and Jandhyala,
*Statistical Study of On-Chip Spiral Inductors*, section 3. The draw depends
only on the seed and the number of samples.

For each layer that the stack and fit steps kept, four classes are judged.

.. list-table::
   :header-rows: 1
   :widths: 10 45 25 20

   * - Class
     - Quantity
     - Structure
     - Unit
   * - ``R``
     - R of the minimum-width single wire
     - ``LAYER_single_w1``
     - mΩ/um
   * - ``C``
     - C of the minimum-width single wire
     - ``LAYER_single_w1``
     - aF/um
   * - ``Cp``
     - coupling of the minimum-width pair at minimum spacing
     - ``LAYER_pair_w1_s1``
     - aF/um
   * - ``bus``
     - total C (Cg + 2 Cp) of the bus's middle wire
     - ``LAYER_bus``
     - aF/um

The polynomial is evaluated on every sample at once. The same samples are
solved directly with the project's solver, in a pool of one worker per core
with one thread each. The direct R is the closed form Rs / (w_e t) of the
stack step, and the direct C, Cp and bus total are solves. Before any sample
is judged, the direct solve of each structure at nominal must equal the
stack's nominal value within 1e-5, so a run on another grid or dielectric
stack than the one the fit was made from is refused.

For each class the step reports the mean and σ of the polynomial values and
of the direct values (sample standard deviations, n − 1), and the figure

.. math::

   \mathrm{sigma\_error} = \lvert \sigma_\mathrm{poly} - \sigma_\mathrm{direct} \rvert

in the class's unit. It also gives the mean error, the ratio
σ_poly / σ_direct, and the worst per-sample error |poly − direct| / direct
with the sample where it occurs.

Running the step
----------------

Run the stack and fit steps first, then::

   suvira mc build/stack --fit build/fit --samples 200 --seed 7 --out build/mc

===============  =====================================  ================
Option           Meaning                                Default
===============  =====================================  ================
``STACK``        folder written by ``suvira stack``     (required)
``--fit``        folder written by ``suvira fit``       ``fit``
``--samples``    number of samples, 2 or more           200
``--seed``       seed of the draw                       7
``--out``        output folder                          ``mc``
``--config``     team configuration                     ``suvira.toml``
``--workers``    worker processes, 0 for one per core   ``[run] workers``
===============  =====================================  ================

Every input is checked before anything is written, and the output folder
appears only when every part succeeded. A missing stack or fit folder, or a
missing ``model.json``, is an error that names the command that makes it. So
is a fit made from another stack than the one given (by the stack digest
that the fit recorded), a model of a structure that the stack lacks, a fit
box other than the stack's, and a σ that is not a positive fraction. A σ
whose 5σ reaches past the fitted box is an error too, so σ = 4.01 % with the
±20 % box is refused and 4.00 % is accepted. A drawn sample outside the box
is redrawn, and the report counts the redraws.

The output folder holds:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - File
     - Contents
   * - ``figures.txt``
     - the sign-off figures, one ``name = value`` line each
   * - ``report.md``
     - the class table, the skipped layers, the mc records and the figures
   * - ``summary.md``
     - the short form of the report, from which ``reports/mc.md`` is made
   * - ``samples.csv``
     - every sample's point with the polynomial and direct value of each class
   * - ``plots/``
     - ``LAYER_CLASS_pdf.png``, the densities of both kinds on one axis, and
       ``LAYER_CLASS_error.png``, the histogram of the per-sample relative
       error poly − direct

Figures and rows
----------------

The bench ``mc`` of ``signoff/suvira.toml`` runs ``scripts/bench_mc``, which
makes or reuses ``build/stack`` and ``build/fit`` (see :doc:`benches`) and
then runs the step with 200 samples and seed 7 into ``build/mc``. Each kept
layer has one row per class in the locked file, and C, Cp and the bus total
have a second row in ``signoff/suvira.toml``. R's figure is about 1 % of its
nominal value, so that a 3σ spread read from the polynomial is off by at most
about 3 % of nominal. C, Cp and the bus total are held to 0.1 aF/um, under a
tenth of every kept class's σ (1.1 to 5.6 aF/um in the run of
``reports/mc.md``), so that a σ off by a tenth fails.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Row
     - Figure
     - Max
   * - ``mc_sigma_R_LAYER``
     - ``mc.sigma_error_R_LAYER``
     - li1 685, met1 and met2 12.4, met3 1.71 mΩ/um
   * - ``mc_sigma_C_LAYER``, ``mc_sigma_C_LAYER_tenth``
     - ``mc.sigma_error_C_LAYER``
     - 0.8 aF/um (locked), 0.1 aF/um
   * - ``mc_sigma_Cp_LAYER``, ``mc_sigma_Cp_LAYER_tenth``
     - ``mc.sigma_error_Cp_LAYER``
     - 1.1 aF/um (locked), 0.1 aF/um
   * - ``mc_sigma_bus_LAYER``, ``mc_sigma_bus_LAYER_tenth``
     - ``mc.sigma_error_bus_LAYER``
     - 2.0 aF/um (locked), 0.1 aF/um
   * - ``mc_left_out_current``
     - ``mc.left_out_stale_layers``
     - 0

The locked rows of C, Cp and the bus total still hold the earlier bounds, so
the rows at 0.1 aF/um stand beside them in ``signoff/suvira.toml`` until they
move into the locked file. ``[mc]`` of ``suvira.toml`` holds the tightest
bound of each figure, and a test holds it equal to the rows and never looser
than the locked one. A least-squares order-2 fit over the ±5σ box overstates
σ of R, because R has cubic terms in dw and dtm. The report prints
σ_poly / σ_direct for every class so that you can see how far. In the run of
``reports/mc.md`` it is 1.057 for li1 and 1.098 for met1 and met2, whose
minimum wires have the larger ratio of drawn to electrical width.

Layers left out
---------------

A layer that the stack or fit gate left out has no model to sample. The step
skips it, and the report says so with the reason of its ``left_out``
record. It has no ``mc_sigma`` rows, and it stands in ``signoff/pending`` by
name (met3 is left out by the stack gate).

A class that misses its bound fails its row, and so fails CI, until it
passes or its layer is left out with a ``left_out`` record of the mc gate:

.. code-block:: toml

   [[stack.left_out]]
   layer = "met1"
   gate = "mc"
   sigma_error_R_mohm_per_um = 13.1
   sigma_error_C_af_per_um = 0.02
   sigma_error_Cp_af_per_um = 0.02
   sigma_error_bus_af_per_um = 0.02
   reason = "why the layer misses"

The step still measures such a layer but prints no row figure for it, and
you must remove its rows from ``signoff/suvira.toml``. The record must hold
the run's four figures within 0.01 in their units, and a record whose
classes all pass now, whose figures differ from the run, or whose layer is
not measured counts toward ``left_out_stale_layers``.

Speed
-----

``suvira mc-speed build/stack --fit build/fit`` times the polynomial on
10\ :sup:`6` samples against one direct value of each class on one core,
best of three runs, and prints the speed-up per sample. Run it with
``taskset -c N`` so that it keeps one core. ``reports/mc.md`` records the
run. For C, Cp and the bus total the direct value is a solve, and in that
run the polynomial is 1.08·10\ :sup:`6` to 3.14·10\ :sup:`6` times faster
per sample, over the target of 10\ :sup:`5`. The target applies to the
classes whose direct value is a field solve. R's direct value is the closed
form Rs/(w_e t), which costs about as much per sample as the polynomial, so
its ratio (12.7 to 16.8 in that run) is printed for information and carries
no target.
