suvira
======

suvira models the wires of the sky130A back-end stack for early timing
estimates. For each routing layer it gives the resistance R, the ground
capacitance Cg and the coupling capacitance Cp per unit length, with
expansions in drawn width (dw), metal thickness (dtm) and oxide thickness
(dtox). The values come from the project's own 2-D Laplace solver on a
dielectric stack derived from the PDK's rules. Each layer's nominal
capacitances are gated against Magic's extraction of the same test wires.
OpenRCX also extracts them with the PDK's nominal rules, and its values are
printed beside Magic's and gate nothing. The wlm step writes the models for a
timer, as Liberty ``wire_load`` groups and OpenROAD ``set_layer_rc`` files.

The work is split into steps. Each step is a command that reads the folders
written by earlier steps and writes a folder of its own, so you can rerun any
step alone.

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - Step
     - Result
     - State
   * - stack
     - derived stack, test wires, solves at every sample point, Magic gate
     - built (:doc:`stack`)
   * - fit
     - order-1 and order-2 variation coefficients, held-out deviations
     - built (:doc:`fit`)
   * - mc
     - Monte Carlo spread of the polynomial against direct solves
     - built (:doc:`mc`)
   * - drive
     - delay and slew of driven single and coupled RC lines in ngspice, and
       the polynomial's far ends against the direct solves
     - built (:doc:`drive`), with the kit reference against inv_4's tables
   * - wlm
     - wire-load models and ``set_layer_rc`` files per corner and temperature
     - built (:doc:`wlm`), with the held-out comparison on gcd

Every part that is not built yet stands as a row in ``signoff/pending``, with
what it must do when it is built.

Each step has a folder of its own in the package. A step calls its report
writer, and a report never imports its step, so no two modules import each
other (``tests/test_imports.py`` holds this).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Path
     - Contents
   * - ``suvira/cli.py``, ``suvira/arguments.py``
     - the commands and their arguments
   * - ``suvira/config.py``, ``suvira/upstream.py``, ``suvira/folders.py``
     - the team configuration, the upstream folders made once per run, staged
       output folders and report tables
   * - ``suvira/kit/``
     - readers of the PDK's files
   * - ``suvira/stack/``
     - the stack step (``run``), test-wire layouts, Magic and OpenRCX runs,
       the dielectric stack, the solver, sample sets, the Magic gate, the
       report, the lateral forms, the grid review and the solver's speed
   * - ``suvira/fit/``
     - the fit step and its report
   * - ``suvira/mc/``
     - the Monte Carlo step, its report and its speed
   * - ``suvira/spice/``
     - the ngspice runner and its cache, and the deck templates (``*.sp``)
   * - ``suvira/drive/``
     - the drive step, its drivers and corners, the deck writers, the wire
       points from the stack and the fit, the drive gate, the worst-corner
       picker, the kit reference, the reports, the plots and the deck speed
   * - ``suvira/wlm/``
     - the wire-load step: the Yosys and OpenROAD scripts, net lengths, the
       wire-load fit and corners, the Liberty and Tcl writers, the read
       checks and the report
   * - ``designs/``
     - the two fitting designs, each a Verilog file and an SDC
   * - ``lib/``
     - committed samples of the written Liberty and Tcl files

Tools
-----

The tools must be on your ``PATH``, and ``PDK_ROOT`` must point at the folder
that holds ``sky130A``.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Tool
     - Used for
   * - Magic
     - extraction of the test wires, with the PDK's ``.magicrc``
   * - OpenROAD
     - OpenRCX extraction (``extract_parasitics``) with the PDK's nominal
       rules, and placement and global routing of the wire-load designs
   * - Yosys
     - mapping of the wire-load designs
   * - OpenSTA (``sta``)
     - reading back the written Liberty files
   * - ngspice
     - the drive step
   * - signoff
     - the project's sign-off
   * - Python 3.11
     - the package and its dependencies from ``pyproject.toml`` (numpy,
       scipy, scikit-learn, pandas, matplotlib, liberty-parser and
       scikit-sparse), and pytest for the tests
   * - libsuitesparse-dev
     - the Debian package that scikit-sparse's CHOLMOD binding is built
       against

You need not install anything by hand. ``scripts/stack`` and
``scripts/check`` create the project's virtual environment ``.venv`` with the
package and its test extras when it is missing, and renew it when
``pyproject.toml`` changes. ``scripts/stack`` runs the stack step on the
default configuration and passes on any option you add.

Checking your work
------------------

``scripts/check`` runs the unit tests and then
``signoff run signoff/suvira.toml``, and it fails when an accuracy row of the
specification stands in ``signoff/pending``. Tests marked ``tools`` run Magic,
OpenROAD or ngspice and are run by default, so a missing tool fails them. The project is
signed off only when the last line of the signoff output reads
``SIGNOFF PASS``. ``SIGNOFF OPEN`` means that every failure stands in
``signoff/pending``, and it is not a sign-off.

.. toctree::
   :maxdepth: 2

   stack
   fit
   mc
   drive
   wlm
   benches
   design_review
