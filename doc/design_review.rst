Design review findings
======================

The design review of the architecture raised seven serious findings (R1 to R7)
and eight minor ones (m1 to m8), in its sections Serious and Minor. Every fix
was taken into the design. The table gives the test or run that covers each
one. A key of the form ``plan:PART`` is a row of ``signoff/pending`` and names
a part that is not built yet. Figures in the failing cases are the review's
own trial numbers.

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1 band permittivity divides by zero
     - Taking the li1 band from li1's own area cap leaves a series remainder
       of zero, and the error carried into the metal1 band (ε ≈ 13.6).
     - serious
     - The vertical band value comes from the next conductor's area cap, and
       a remainder of zero or less is an error.
     - ``tests/test_dielectric.py``: ``test_li1_band_hand_value``,
       ``test_zero_remainder_fails``, ``test_negative_remainder_fails``
   * - R2 upstream steps never rerun
     - With dR_tm flipped in the fit, drive read the clean model, hit its
       cache and passed.
     - serious
     - Each bench builds the folders it needs under ``build/``, and a fault
       that patches an upstream step has a build command that reruns it.
     - The stack bench reruns Magic, OpenRCX and every solve on each call,
       with no cache. The fault ``swap_ground_coupling`` reruns the bench in
       its copy, and ``tests/test_faults.py::test_swap_patch_changes_the_solve``
       shows that the patched copy solves differently from the clean tree.
       The fit part is ``plan:fault_dR_tm``.
   * - R3 drive has no direct values
     - ``fit/`` holds coefficients only, so drive had no solved lines to
       compare with.
     - serious
     - drive reads the held-out solves from ``stack/``.
     - ``plan:drive``
   * - R4 wire-load comparison blind to C
     - Both sides of the comparison used suvira's own Tcl file, so a wrong
       per-length C moved both alike. An isolated wire (about 66 aF/um on
       met2) is far from a routed one.
     - serious
     - The comparison uses the platform's ``setRC.tcl``, and per-length C is
       the bus total at the routing pitch.
     - ``plan:wlm``. The bus structure is built, and its total is gated
       against Magic by the row ``magic_bus``.
   * - R5 doubled length not caught
     - Doubling L on one finger of inv_4 moves the median of kit_reference
       by too little, and other drivers are not seen at all.
     - serious
     - Each driver's on-current is checked against its bare fingers within
       1 %, and the fault doubles the whole g5 n device.
     - ``plan:fault_g5_length``, ``plan:drive``
   * - R6 order 1 misses at the box corners
     - First-order R is 17.7 % low at (+20 %, +20 %), which costs 4 to 7 % of
       far-end delay.
     - serious
     - Timing models are order 2. Order 1 is run and printed beside them and
       gates nothing.
     - ``plan:fit``, ``plan:drive``
   * - R7 vertical permittivity misses Magic
     - With vertical values only, the li1 and met2 medians were above 10 %
       and li1 coupling was about 35 % low.
     - serious
     - The lateral band value is fitted to OpenRCX on a three-wire pattern.
       The gate is per layer, and a layer that misses is left out by name.
     - ``tests/test_lateral.py::test_lateral_term_lowers_the_median`` (li1,
       vertical-only against calibrated, on the committed Magic and OpenRCX
       values), and the stack bench's per-layer gate with ``left_out``
   * - m1
     - Routing on met4 and met5 has no layer model.
     - minor
     - Signal routing is held to met1 to met3.
     - ``plan:wlm``
   * - m2
     - The hand value of dR_tm was −1, not the least-squares slope.
     - minor
     - The check uses −1.0706 within 0.1 %.
     - ``plan:fit``
   * - m3
     - The paper's dtm = −20 % case lies on a fit point.
     - minor
     - It is compared with the tangent expansion, and the residual is
       printed as a fit point.
     - ``plan:fit``
   * - m4
     - The low supply could match no corner, so no driver ran at it.
     - minor
     - The drive bench fails when no corner's vdd equals ``supply.low_v``.
     - ``plan:drive``
   * - m5
     - σ read as 8 % puts the 3σ corners outside the fitted box.
     - minor
     - σ is 4 %.
     - ``plan:mc``
   * - m6
     - Decks take about 20 s, and mixed decks lose the cache after a fit.
     - minor
     - Direct and polynomial lines go in separate decks, and ``minutes``
       comes from a timed deck.
     - ``plan:drive``
   * - m7
     - The pF-for-fF check sized its window from the faulty deck.
     - minor
     - The window comes from the hand value, and a missing crossing is a
       mismatch.
     - ``plan:fault_pf_for_ff``
   * - m8
     - The binned models have no bin for the g5 sizes.
     - minor
     - Every run uses ``libs.tech/combined``.
     - ``plan:drive``

Second review of the plan
-------------------------

Three more cases were found by reading the plan, and were raised in the issue
"Cases from a second review of the plan".

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Case
     - Failing case
     - State
   * - 1
     - The plan's written wire resistance ignores temperature, so at 125 C
       it would be about 30 % low.
     - Not built. The rule stands in ``plan:wlm``: a file per sign-off
       temperature, R scaled by the PDK's tc1 and tc2, and the temperature in
       the file name and header.
   * - 2
     - No row judges the bus capacitance that the wire-load files carry.
     - The row ``magic_bus`` (bus total within 10 % of Magic at nominal, per
       kept layer) is built. The order-2 half (within 5 % of direct solves at
       the held-out points) needs the fit and stands as ``plan:bus_order2``.
   * - 3
     - A pooled median of Cg and Cp passes with every coupling value wrong,
       because Cg values outnumber Cp values.
     - Fixed. The gate takes the Cg and Cp medians apart and holds the worse
       to 10 %. This is covered by
       ``tests/test_gate.py::test_coupling_median_is_gated_on_its_own``.
       On the stack run in ``reports/stack.md`` the separate medians showed
       met1 and met3 missing on Cp where the pooled medians passed.
