Sign-off benches
================

``signoff run signoff/suvira.toml`` starts every bench at once. The stack
step is the costly part of a run, and the fit reads its folder, so the
benches share the folders under ``build/`` instead of each making its own.
``python -m suvira.upstream TARGET`` makes or reuses them:

==========  ==============================================  ==============================
Target      What it makes or reuses                         Bench script
==========  ==============================================  ==============================
``stack``   ``build/stack``                                 ``scripts/bench_stack``
``fit``     ``build/stack``, then ``build/fit`` from it     ``scripts/bench_fit``,
                                                            ``scripts/bench_mc``,
                                                            ``scripts/bench_drive``,
                                                            ``scripts/bench_wlm``
==========  ==============================================  ==============================

The ``drive`` bench (``scripts/bench_drive``) asks for the fit target and runs
the wire part of ``suvira drive`` on ``build/stack`` and ``build/fit``. The
``line`` bench (``scripts/bench_line``) asks for the stack target and runs the
line part on ``build/stack``. The ``current`` bench
(``scripts/bench_current``) reads no stack. The drive and current benches run
once per corner, each into ``build/drive/PART_CORNER``, and all three share the
ngspice cache ``build/cache/ngspice``. A lock per deck key makes a bench that
asks for a deck another bench is running wait and then read its entry, so the
drive and current benches of one corner run that corner's current deck once.

The ``kit`` bench (``scripts/bench_kit``) reads no stack and runs
``suvira kit`` into ``build/kit``. The ``wlm`` bench (``scripts/bench_wlm``)
asks for the fit target and runs ``suvira wlm`` into ``build/wlm_bench``.
Two ``[[rebuilt]]`` entries hold the committed samples under ``lib/`` equal to
the typical files at 25 C in ``build/wlm``. ``signoff`` compares them before
any bench has run, so ``scripts/check`` makes the stack and the fit and runs
``suvira wlm`` into ``build/wlm`` before it starts ``signoff run``.

The Monte Carlo bench asks for the fit target and then runs ``suvira mc`` on
both folders into ``build/mc``, which no other bench reads and which has no
key. The command holds ``build/upstream.lock`` while it works, so a second bench
waits for the first and then finds the folder made. Each bench script then
prints the ``figures.txt`` of its own folder, and the output of a step that
was made goes to the log (stderr), apart from the bench's figures. Every
figure is written with all the digits the step judged (Python's shortest
exact form, such as ``1.770496873528186``), so a row never reads a rounded
value that the step would have judged differently.

Keys
----

Every folder records a key of what made it: ``key`` in ``stack.json`` for
the stack and in ``model.json`` for the fit. A folder whose key equals the
one the bench expects is reused. Any other is made again, and the log names
the parts of the key that differ.

=============  ==========================================================================
Part           Contents
=============  ==========================================================================
``command``    the arguments of ``python -m suvira``
``config``     the path and SHA-256 of the configuration file
``kit``        the role, path and SHA-256 of every PDK file of ``[kit.files]`` (stack)
``modules``    the SHA-256 of every package module that the step imports, at any depth
               and inside functions, with the command line's own top-level imports
``tools``      the version lines of Magic and OpenROAD (stack)
``stack``      the digest of the stack key that the fit read (fit)
``digest``     the SHA-256 of all the parts above
=============  ==========================================================================

The stack key walks the imports of ``suvira.stack.run`` and the fit key those
of ``suvira.fit.run``. Each module is named by its path in the project (such
as ``suvira/stack/solver.py``), so a module that moves makes the folder again.

The key is made from content and not from the commit, because ``signoff``
plants each fault in a copy of the project whose tree always differs. The
swap fault patches the solver, which the stack step imports, so its copy
makes the stack again. The dR_tm fault patches only the fit, so its copies
reuse the stack and make the fit again, and the drive bench of the second copy
runs every deck again, because the polynomial points in them change.

The fit bench runs ``suvira fit build/stack --out build/fit --stack-key
DIGEST`` with the digest of the stack key it expects, and the fit refuses a
stack whose key differs. After a step has run, a folder that records another
key than the expected one is an error, so no figure is judged on a folder
that no bench asked for. When you run ``suvira fit`` yourself without
``--stack-key``, it fits any stack, and its report names the stack's commit
beside its own.

Planted faults
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Patch
     - Build in the copy
     - Row it must fail
   * - ``tests/faults/swap_ground_coupling.patch``
     - none, because the stack bench makes the stack again
     - ``magic_min_spacing``
   * - ``tests/faults/flip_dR_tm.patch`` (entry ``flip_dR_tm_fit``)
     - ``python -m suvira.upstream fit``
     - ``fit_heldout_order2``
   * - ``tests/faults/flip_dR_tm.patch`` (entry ``flip_dR_tm_drive``)
     - ``python -m suvira.upstream fit``
     - ``drive_delay``
   * - ``tests/faults/pf_for_ff.patch``
     - none; the patch touches only the deck writer, so the copy reuses the
       stack
     - ``drive_line_hand``
   * - ``tests/faults/g5_length.patch``
     - none
     - ``drive_on_current``
