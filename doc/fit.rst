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
as 1/((1 + a·dw)(1 + dtm)), where a is the drawn width over the electrical
width (dw scales the drawn width, and the kit's bias is added to it). For
a = 1 the first-order model is 17.7 % low at the box corner (+20 %, +20 %,
0), where order 2 is within 0.9 %. Minimum met1 and met2 have a = 0.14/0.101
= 1.386, so the miss is larger there. At that corner their order-1 R is
27.7 % low and their order-2 R 1.4 % high, in the run of ``reports/fit.md``
(section R at the box corner, which gives every single wire).

Running the step
----------------

Run the stack step first, then::

   suvira fit build/stack --out build/fit

===============  =====================================  ================
Option           Meaning                                Default
===============  =====================================  ================
``STACK``        folder written by ``suvira stack``     (required)
``--order``      orders to fit: ``1``, ``2`` or both    ``1,2``
``--out``        output folder                          ``fit``
``--config``     team configuration                     ``suvira.toml``
``--stack-key``  refuse a stack whose key digest        (any stack)
                 differs from this one
===============  =====================================  ================

The step reads ``samples.csv`` and ``stack.json`` of the stack folder. A
missing or garbled folder, file or row is an error that names the file and
the command that makes it, and nothing is written. So is a structure with
more or fewer held-out rows than ``stack.json`` plans, and a layer of
``stack.json`` with no samples. The report names the commit of the stack
beside its own, and says so when they differ. The output folder appears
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
width has the same R. R does not depend on oxide thickness, so it is fitted
on the dw and dtm terms alone, and every term of R that holds dtox is
written as exactly zero.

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
passes, whose figure differs from the run by more than 0.05 points, or whose
layer the stack did not solve, counts in the figure ``left_out_stale_layers``
of row ``fit_left_out_current``.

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

The bench ``fit`` runs ``scripts/bench_fit``, which makes or reuses
``build/stack`` and ``build/fit`` by their keys (:doc:`benches`) and prints
the fit's figures.

The planted fault ``tests/faults/flip_dR_tm.patch`` flips the sign of dR_tm in
every order where the fit writes it. Its build command makes the fit again in the
patched copy, which reuses the stack, and the fault must fail
``fit_heldout_order2``.
