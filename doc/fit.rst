The fit step
============

The fit step turns the stack's solved samples into variation models, after
Bi, van der Meijs and Schilders, *Effects of Manufacturing Variability on
Integrated Passive Components*, section III. Each model is a polynomial in
the three parameters of the stack step (dw, dtm and dtox, each a fraction of
nominal) around the nominal value Q0:

.. math::

   Q = Q_0 \left(1 + dQ_w\,dw + dQ_{tm}\,dtm + dQ_{tox}\,dtox\right)

Order 2 adds the three squares and the three cross terms. The coefficients
are the least-squares solution on Q/Q0 − 1 over the 27 points of the fit set,
with no intercept, found with scikit-learn's ``PolynomialFeatures`` and
``LinearRegression(fit_intercept=False)``. Q0 is the nominal solve, not a
fitted value.

Models used for timing are order 2. Order 1 is fitted, written and reported
beside it so that its error is seen, and it gates nothing. R of a wire goes
as 1/((1 + dw)(1 + dtm)), so the first-order model is 17.7 % low at the box
corner (+20 %, +20 %, 0), where order 2 is within 0.9 %.

Running the step
----------------

Run the stack step first, then::

   suvira fit build/stack --out build/fit

=============  ===================================  ================
Option         Meaning                              Default
=============  ===================================  ================
``STACK``      folder written by ``suvira stack``   (required)
``--order``    orders to fit: ``1``, ``2`` or both  ``1,2``
``--out``      output folder                        ``fit``
``--config``   team configuration                   ``suvira.toml``
=============  ===================================  ================

The step reads ``samples.csv`` and ``stack.json`` of the stack folder. A
missing or garbled folder, file or row is an error that names the file and
the command that makes it, and nothing is written. The output folder appears
only when every part succeeded. The step prints its report and ends with the
sign-off figures.

Models
------

A model is fitted for each structure and quantity of the stack step.

=========  ==========================  =========
Structure  Quantities                  Unit
=========  ==========================  =========
single     R, Cg                       Ω/um, aF/um
pair       Cg, Cp                      aF/um
bus        C, the middle wire's total  aF/um
           Cg + 2 Cp
=========  ==========================  =========

R is fitted on the single wires only, because a pair or bus wire of the same
width has the same R. R has no dtox term, so its fitted dR_tox is zero to
rounding.

``model.json`` holds one entry per structure and quantity: the layer, the
drawn width, Q0 with its unit, the coefficients of each order by term name
(``dR_w``, ``dR_tm``, ``dR_tox``, ``dR_w_w``, ``dR_w_tm`` and so on), the
fitted box, σ of each parameter from ``[samples] sigma`` and the layer's
state. A term's name lists its parameters, so ``dCp_w_tox`` multiplies
dw·dtox. Every parameter is a fraction, so ``dR_tm = -1.07`` means that R
falls by 1.07 % for each 1 % of extra metal thickness.

On the symmetric fit set the square and cross columns are orthogonal to the
linear ones, so the linear coefficients of order 1 and order 2 are the same.

The held-out deviation
----------------------

For each order, layer and quantity the report gives the worst deviation
\|model − direct\| / direct over the 12 held-out points of the stack step,
with the structure and point that give it. The models are evaluated from
``model.json`` as written, not from the fitter's memory, so a wrong
coefficient in the file shows.

The sign-off row ``fit_heldout_order2`` holds the worst order-2 deviation
over every kept structure and quantity, bus total included, to 5 %, the
specification's bound for points that the fit never saw. The bound is
``[fit] heldout_order2_max_pct`` of ``suvira.toml``, and a test holds it
equal to the row.

Left-out layers
---------------

A layer that the stack step leaves out is still fitted. Its models are
marked ``left out`` in ``model.json`` and reported in their own tables, and
no later step may use them.

A kept layer whose order-2 deviation misses the bound is left out the same
way as a stack miss: a ``[[stack.left_out]]`` record with ``gate = "fit"``,
the measured figure ``heldout_order2_pct`` and a reason, and a
``plan:layer_LAYER`` row in ``signoff/pending``. The fit bench judges only
the records of the fit gate, in both directions. A record whose layer now
passes, or whose figure differs from the run by more than 0.05 points, counts
in the figure ``left_out_stale_layers`` of row ``fit_left_out_current``.

The paper's cases
-----------------

The report reproduces two cases of the paper for comparison. They gate
nothing. The stack step solves both points as its ``paper`` set.

R of each single wire at dtm = −20 % is compared with the tangent expansion
R0 (1 − dtm), whose first-order deviation is 4.0 % in closed form because
R/R0 = 1/(1 + dtm). The paper gives 3.93 % (section IV-D). The least-squares
order-1 residual at that point is printed beside it and labelled as a fit
point, because −20 % is a level of the fit set.

With all three parameters at −10 %, the report gives the zeroth-order
deviation (Q0 alone) and the deviation of each fitted order, worst over the
structures of each kept layer and quantity, beside the paper's Table I
(6.14 % and 2.75 %). Those figures are for an inductance at 30 GHz, not for a
wire's R or C, so only their order of size compares.

The sign-off bench
------------------

The bench ``fit`` runs ``scripts/bench_fit``, which makes ``build/stack``
only when that folder is missing and then runs
``suvira fit build/stack --out build/fit``. signoff runs its benches at the
same time, so both bench scripts hold the lock file ``build/stack.lock``
while they make or read ``build/stack``. When the stack bench takes the lock
first, the fit bench waits for it and fits its result. When the fit bench
takes it first, it makes and fits its own stack, and the stack bench then
runs after it. That is why the stack bench allows 25 minutes, about twice
its run on two cores.

The planted fault ``tests/faults/flip_dR_tm.patch`` flips the sign of dR_tm in
every order where the fit writes it. Its build command reruns the fit in the
patched copy, and the fault must fail ``fit_heldout_order2``.
