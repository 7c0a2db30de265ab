Design review findings
======================

The table lists every finding of the design review of the architecture (its
sections Serious, Minor, Second review, turn 2, Third review, turn 3, and
Fourth review, turn 4), and the three cases of the issue "Cases from a
second review of the plan", with the case that failed, the fix, and whether
that fix is built or planned. For a built fix you can run the test or bench
named in the last column. For a planned one the column names its row in
``signoff/pending`` (``plan:PART``), which stays there until the part is
built.

.. list-table::
   :header-rows: 1
   :widths: 9 27 7 27 8 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - State
     - Covered by
   * - R1 band permittivity divides by zero
     - Taking the li1 band from li1's own area cap leaves a series remainder
       of zero, and the error carries into the metal1 band (ε ≈ 13.6, trial
       figure of the design review).
     - serious
     - The vertical band value comes from the next conductor's area cap, and
       a remainder of zero or less is an error.
     - built
     - ``tests/test_dielectric.py``: ``test_li1_band_hand_value``,
       ``test_band_values_of_every_layer``, ``test_zero_remainder_fails``,
       ``test_negative_remainder_fails``
   * - R2 upstream steps never rerun
     - With dR_tm flipped in the fit, drive read the clean model, hit its
       cache and passed.
     - serious
     - Each bench builds the folders it needs under ``build/``, and a fault
       that patches an upstream step has a build command that reruns it.
     - built
     - A bench reuses ``build/stack`` or ``build/fit`` only when its
       content key, which holds every module the step imports, equals the
       bench's own (finding T1 below), so a patched copy makes again every
       step whose code the patch touches.
       ``tests/test_faults.py::test_swap_patch_changes_the_solve`` shows that
       a patched copy solves afresh. The dR_tm fault has a build command
       that reruns the fit in the patched copy, and the sign-off fault run
       checks that ``spec:fit_heldout_order2`` fails there.
       ``tests/test_faults.py::test_dR_tm_patch_changes_dR_tm_only`` shows
       that the patched fit's ``model.json`` differs from the clean one in
       dR_tm alone. A second fault entry, ``flip_dR_tm_drive``, plants the
       same patch, reruns the fit in the copy and must fail
       ``spec:drive_delay``.
       ``tests/test_faults.py::test_dR_tm_patch_fails_the_drive_gate`` fits
       the case stack in a clean and a patched copy and runs ``hd`` on met2
       at ``tt_025C_1v80`` in each: ``delay_error_pct`` was 0.67 % clean and
       14.8 % patched when it was written.
   * - R3 drive has no direct values
     - ``fit/`` holds coefficients only, so drive has no solved lines to
       compare with.
     - serious
     - drive reads the held-out solves from ``stack/``.
     - built
     - ``suvira/drive/points.py`` reads the nominal and held-out rows of the
       minimum single and minimum pair from ``samples.csv`` and the two
       orders from ``model.json``, refusing a fit of another stack;
       ``tests/test_drive.py::test_bad_input_fails_and_writes_nothing`` (the
       fit's cases) and ``test_exact_model_gives_no_error``
   * - R4 wire-load comparison blind to C
     - Both sides of the comparison used suvira's own Tcl file, so a wrong
       per-length C moved both alike. An isolated met2 wire (about 66 aF/um)
       is far from a routed one (136 aF/um in the platform's ``setRC.tcl``),
       trial figures of the design review.
     - serious
     - Per-length C is the bus total Cg + 2 Cp at the routing pitch, gated
       against Magic. The comparison uses the platform's ``setRC.tcl``.
     - built
     - Stack bench row ``magic_bus``, with
       ``tests/test_gate.py::test_min_pair_and_bus_limits`` and
       ``tests/test_gate.py::test_layer_without_bus_fails``. The run of
       ``reports/stack.md`` gives bus errors of 5.24 % (li1), 0.91 % (met1)
       and 1.89 % (met2) on the kept layers. The order-2 bus C of each kept layer is held within
       5 % of the direct solves at the held-out points by the fit row
       ``fit_heldout_order2``, which takes the worst over every kept structure
       and quantity, bus total included (``reports/fit.md``). The held-out
       comparison on gcd sets the typical group against OpenROAD's estimate
       with the platform's ``setRC.tcl`` and, as a second column, with
       suvira's own Tcl file (``tests/test_wlm_heldout.py``,
       ``reports/wlm.md``).
   * - R5 doubled length not caught
     - Doubling L on one finger of inv_4 moves the median of
       ``kit_reference`` by too little, and other drivers are not seen at
       all.
     - serious
     - Each driver's on-current is checked against its bare fingers within
       1 %, and the fault doubles the whole g5 n device.
     - built
     - current bench row ``drive_on_current`` and the planted fault
       ``tests/faults/g5_length.patch``, which the sign-off fault run must
       see fail that row; ``tests/test_faults.py`` applies the patch to a copy
       and runs its current part (:doc:`drive`)
   * - R6 order 1 misses at the box corners
     - First-order R is 17.7 % low at (+20 %, +20 %), which costs 4 to 7 % of
       far-end delay (trial figures of the design review).
     - serious
     - Timing models are order 2. Order 1 is run and printed beside them and
       gates nothing.
     - built
     - ``tests/test_fit.py::test_order_2_holds_the_box_corner_where_order_1_misses``
       (order 1 −17.7 %, order 2 within 0.9 % at (+20 %, +20 %, 0) for
       a = 1), ``test_corner_table_gives_a_and_the_signed_error``. In
       ``reports/fit.md`` minimum met1 and met2 R (a = 1.386) are 27.7 % low
       at that corner in order 1 and 1.4 % high in order 2, order 1 is
       13.6 % off at a held-out point, and order 2 is 1.77 %. The drive
       bench prints ``delay_error_order1_pct`` and ``slew_error_order1_pct``
       beside the gated order-2 figures (:doc:`drive`).
   * - R7 vertical permittivity misses Magic
     - With vertical values only, the medians against Magic were 16.3 % on
       li1 and 11.3 % on met2, and li1 coupling was about 35 % low (trial
       figures of the design review). A pooled median of Cg and Cp hides a
       coupling miss, because Cg values outnumber Cp values.
     - serious
     - The lateral model of each band is fitted to OpenRCX on three-wire
       patterns at 1, 2 and 4 times minimum spacing. The gate is held per
       layer on the Cg and Cp medians apart, and a layer that misses is left
       out only when ``suvira.toml`` records it with its figures.
     - built
     - ``tests/test_lateral.py``: ``test_fitted_li1_meets_its_patterns_within_the_bound``,
       ``test_fitted_li1_passes_magic``;
       ``tests/test_gate.py::test_coupling_median_is_gated_on_its_own``;
       ``tests/test_pending.py::test_left_out_layers_stand_on_the_pending_list``;
       stack bench rows ``magic_median`` and ``left_out_current``. In the
       run of ``reports/stack.md`` met1 is kept (gated median 8.51 %), and
       met3 misses on the Cp median (22.03 %) where its pooled median
       (2.96 %) passes. It stands as ``plan:layer_met3``.
   * - m1 no model above met3
     - Routing on met4 and met5 has no layer model.
     - minor
     - Signal routing is held to met1 to met3. The wire-load step routes
       signal and clock nets on met1 and met2 alone, the layers the stack
       keeps (met3 is left out, ``plan:layer_met3``).
     - built
     - ``suvira/wlm/route.tcl`` (``set_routing_layers -signal met1-met2
       -clock met1-met2``); ``tests/test_wlm_flow.py`` routes both designs
       with no overflow and every net's length on met1 and met2 only
   * - m2 hand value of dR_tm
     - The hand value of dR_tm was −1, not the least-squares slope (−1.0706,
       trial figure of the design review).
     - minor
     - The check uses the least-squares slope of each wire, computed from its
       width ratio, within 0.1 %.
     - built
     - ``tests/test_fit.py``: ``test_hand_value_of_dR_w_and_dR_tm`` (−1.0706
       on synthetic data), ``test_every_single_wire_meets_its_own_slopes``
       (the 12 single wires of a real stack run, ``tests/cases/fit``)
   * - m3 paper case on a fit point
     - The paper's dtm = −20 % case lies on a fit point.
     - minor
     - It is compared with the tangent expansion, and the residual is
       printed as a fit point.
     - built
     - ``tests/test_fit.py::test_paper_cases``; ``reports/fit.md`` (section
       The paper's cases)
   * - m4 low supply unused
     - The low supply could match no corner, so no driver ran at it.
     - minor
     - The drive step refuses a configuration in which no corner's vdd
       equals ``supply.low_v``, and a run that leaves the low corner out says
       so in its report.
     - built
     - ``tests/test_drive.py`` (the supply rule); the drive bench runs
       ``tt_025C_1v20`` and ``ss_125C_1v20`` at 1.2 V
   * - m5 σ too wide
     - σ read as 8 % puts the 3σ corners outside the fitted box.
     - minor
     - σ is 4 % (``[samples] sigma``), and the Monte Carlo step refuses a σ
       whose 5σ reaches past the fitted box.
     - built
     - ``tests/test_montecarlo.py``: ``test_five_sigma_must_lie_inside_the_box``
       (4.01 % refused and 4.00 % accepted with the ±20 % box),
       ``test_bad_sigma_fails``; the mc bench draws with σ 4 % (``reports/mc.md``).
   * - m6 slow and mixed decks
     - A deck takes about 20 s (trial figure of the design review), and mixed
       decks lose the cache after a fit change.
     - minor
     - Direct and polynomial lines go in separate decks, and ``minutes``
       comes from a timed deck. The architecture later chose one deck per
       driver and corner that holds every point of both lines, because a
       model load costs more than the points it would save from the cache.
     - built as the architecture now has it
     - ``reports/drive.md`` times every deck; each far-end edge runs in a
       transient of its own, which took a deck of 78 points from about 42 s
       to about 20 s (:doc:`drive`)
   * - m7 pF-for-fF window
     - The pF-for-fF check sized its window from the faulty deck.
     - minor
     - The window comes from the hand value, and a missing crossing is a
       mismatch.
     - built
     - line bench row ``drive_line_hand`` and the planted fault
       ``tests/faults/pf_for_ff.patch``; ``tests/test_faults.py`` applies the
       patch to a copy and reads 100 % from its line part
   * - m8 no bin for g5
     - The binned models have no bin for the g5 sizes.
     - minor
     - Every run uses ``libs.tech/combined``.
     - built
     - ``[drive.files] spice_lib`` of ``suvira.toml``; every deck of the
       drive bench runs the ``g5`` driver from it
   * - S1 no left-out record for fit or mc
     - A layer that misses a fit or Monte Carlo figure needs a ``left_out``
       record, but the record held only Magic figures, so the stack bench
       called it stale, and without it the row failed.
     - serious
     - Each ``left_out`` record names its gate (``stack``, ``fit`` or
       ``mc``) and holds that gate's figures. Each bench judges only its own
       records.
     - built
     - ``tests/test_config.py::test_left_out_record_needs_its_gate``,
       ``test_fit_record_holds_its_own_figure``, ``test_bad_fit_record_fails``;
       ``tests/test_gate.py``: ``test_records_of_other_gates_are_not_judged``,
       ``test_left_out_record_drift``;
       ``tests/test_fit.py::test_fit_records_are_judged_both_ways``;
       ``tests/test_montecarlo.py``: ``test_record_of_a_passing_layer_is_stale``,
       ``test_record_drift_just_past_and_under``,
       ``test_record_of_an_unmeasured_layer_is_stale``; stack bench row
       ``left_out_current``, fit bench row ``fit_left_out_current`` and mc
       bench row ``mc_left_out_current``. An mc record holds the four class
       figures of its layer.
   * - S2 R at the drawn width
     - The kit's r+c models and OpenRCX use the electrical width, which moves
       dR_tm of minimum met1 from −1.0706 to −1.0995 and σ of R by 1.7 times
       (trial figures of the design review).
     - serious
     - R per unit length is Rs / (w_drawn (1 + dw) + bias) / (1 + dtm), with
       the bias of the kit's r+c models. The fit's hand value of dR_tm is
       computed per wire, and σ of R is restated.
     - built
     - ``tests/test_dielectric.py``: ``test_resistance_hand_value``,
       ``test_resistance_at_electrical_width_matches_openrcx_rules`` (68.45,
       1.2376 and 0.1709 Ω/um for minimum li1, met1 and met3, from the
       OpenRCX nominal rule file).
       ``tests/test_fit.py::test_every_single_wire_meets_its_own_slopes``
       holds each single wire's dR_w and dR_tm to the least-squares slopes
       of 1/((1 + a dw)(1 + dtm)) with its own a, within 0.1 %. σ of R at
       the electrical width is in ``reports/mc.md`` (direct 82.61 mΩ/um on
       minimum met1 and met2, 3518.8 mΩ/um on minimum li1).
   * - S3 σ of R overstated
     - A least-squares order-2 fit over the ±5σ box overstates σ of R by 6.4
       to 9.8 % of σ, 8.4 mΩ/um on met1 against the planned 4.5 (trial
       figures of the design review, 10\ :sup:`6` samples).
     - serious
     - Each class's figure is about 1 % of its nominal value (met1 R
       12.4 mΩ/um), and the report prints σ_poly / σ_direct per class.
     - built
     - rows ``mc_sigma_R_LAYER`` of the mc bench; ``reports/mc.md`` (200
       samples, seed 7): σ_poly / σ_direct of R is 1.0574 on li1 and 1.0976
       on met1 and met2, and sigma_error of R 8.06 mΩ/um on met1 and met2
       against 12.4, and 202 mΩ/um on li1 against 685.
   * - S4 OpenRCX floor on met3
     - OpenRCX's couplings differ from Magic's sidewall rule by +4, +7 and
       +15 % on met3 at 1, 2 and 4 times minimum spacing, and by −8 to −12 %
       on met2 (trial figures of the design review), so a fit to OpenRCX
       alone misses the gate on met3.
     - serious
     - The report states OpenRCX's floor against Magic per layer, at each
       pattern spacing and at the bus pitch, before any fit result. Every
       spacing weighs the same in the fit, for the reason given in the user
       guide. met3 stays out, with the floor in its reason.
     - built
     - ``reports/stack.md`` (section OpenRCX against Magic: li1 −6.9 to
       −1.7 %, met1 −6.5 to −1.7 %, met2 −11.7 to −7.1 %, met3 +4.3 to
       +14.9 %); ``tests/test_stack.py::test_floor_pairs_each_pattern_with_the_magic_pair_at_its_spacing``;
       ``tests/test_openrcx.py::test_met2_pattern_coupling_matches_the_rule_file``
       at each of the three spacings; ``plan:layer_met3``
   * - S5 lateral forms that cannot be fitted
     - A thin liner's thickness and permittivity act only through one series
       term, so they cannot both be fitted. A sloped wall reaches zero top
       width at 8° on minimum met1.
     - serious
     - The liner is 0.04 um wide (four finest grid steps) and only its
       permittivity is fitted, with the band's ``eps_x``, by least squares
       over the three spacings. The sloped form is not tried. Both the band
       form and the liner form were run. The liner form is kept and brings
       back met1.
     - built
     - ``reports/stack.md`` (sections Lateral forms and Lateral
       permittivity); ``tests/test_lateral.py``:
       ``test_fit_recovers_known_parameters``,
       ``test_fewer_spacings_than_parameters_fail``,
       ``test_liner_of_the_band_permittivity_is_the_plain_band``,
       ``test_fit_mismatch_just_under_and_past_the_bound``,
       ``test_lateral_range_just_inside_and_past``;
       ``tests/test_solver.py``: ``test_liner_with_slab_permittivity_changes_nothing``,
       ``test_derivative_matches_central_difference``,
       ``test_permittivities_times_derivatives_sum_to_the_matrix``,
       ``test_bad_liners_fail``
   * - Limits outside the repository
     - The stack step read its limits from ``signoff/`` and failed outside
       the repository.
     - minor
     - The limits stay in ``[gate]`` of ``suvira.toml``, held equal to the
       locked rows ``magic_median``, ``magic_min_spacing`` and
       ``magic_bus``. A missing entry is an error that names it.
     - built
     - ``tests/test_config.py``: ``test_gate_limits_equal_locked_rows``,
       ``test_missing_gate_limit_is_named``
   * - dR_tm fault in every order
     - On the symmetric fit set, order 1 and order 2 share their linear
       terms, so a patch of one order leaves the other unchanged.
     - minor
     - The dR_tm patch flips every order, and a test holds that the linear
       terms are shared.
     - built
     - ``tests/test_fit.py::test_linear_terms_are_shared_by_both_orders``
       (within 1e-9 on a real stack run);
       ``tests/test_faults.py::test_dR_tm_patch_changes_dR_tm_only``
   * - Calibration and the swap fault
     - The swap fault patches the split of the Maxwell matrix into ground
       and coupling caps. A calibration read through that split would see
       swapped values in the patched copy and could stop with an error
       before the copy reaches the gate.
     - minor
     - The calibration reads coupling as the negated off-diagonal term of
       the Maxwell matrix.
     - built
     - ``tests/test_lateral.py::test_pattern_coupling_is_the_negated_maxwell_term``;
       the sign-off fault run, where ``swap_ground_coupling`` is caught by
       ``spec:magic_min_spacing``
   * - Paper point at −10 %
     - The paper's case with all three parameters at −10 % is in none of the
       stack's sample sets.
     - minor
     - The point is added to the stack's sample sets.
     - built
     - ``tests/test_samples.py::test_paper_set_holds_the_two_cases``;
       ``tests/test_fit.py::test_stack_without_the_paper_set_fails``
   * - Wire R at temperature
     - The written wire resistance ignores temperature, so at 125 C it would
       be about 30 % low (case 1 of the issue "Cases from a second review of
       the plan"). Cases 2 and 3 of that issue are the bus row under R4 and
       the separate Cg and Cp medians under R7.
     - minor
     - Each file is written per sign-off temperature, with R scaled by the
       PDK's tc1 and tc2 and the temperature in its name and header.
     - built
     - ``tests/test_wlm_fit.py`` (R at 125 and −40 °C against the closed
       form), ``tests/test_wlm.py`` (group R at 125 °C between the layers'
       factors, C unchanged); files ``suvira_wlm_CORNER_TEMP.lib`` at 025C,
       125C and n40C in ``reports/wlm.md``
   * - T1 every fault copy makes the stack again
     - ``signoff`` plants each fault in a copy whose tree always differs, so
       a rule that reuses ``build/stack`` at a matching commit on a clean
       tree makes the stack in every copy.
     - serious
     - Each folder records a key made from content: the command, the
       configuration, the PDK files, the SHA-256 of every module the step
       imports, and the tool versions. A bench reuses a folder whose key
       equals its own and makes any other again, under one lock.
     - built for the stack and the fit
     - ``tests/test_upstream.py``: ``test_two_benches_at_once_make_the_folder_once``,
       ``test_a_folder_whose_key_differs_is_made_again`` (command,
       configuration, PDK file, tool version, module),
       ``test_a_stack_module_change_changes_the_stack_key_and_a_fit_change_does_not``;
       the logs of the sign-off fault run, where the swap copy makes the
       stack and the dR_tm copy reuses it (:doc:`benches`).
   * - T2 the fit could judge a stack that no gate judged
     - The fit bench used any ``build/stack`` it found, and the stack was
       made twice in one run when the fit bench took the lock first.
     - serious
     - One shared step, ``python -m suvira.upstream``, makes the stack at
       most once per run. The fit bench passes the stack key it expects
       (``--stack-key``), and the fit refuses any other.
     - built
     - ``tests/test_upstream.py::test_a_made_folder_with_another_key_is_refused``;
       ``tests/test_fit.py``: ``test_other_stack_digest_is_refused``,
       ``test_matching_stack_digest_fits``, ``test_report_names_both_commits``
   * - T3 pF and length faults end as errors
     - A command bench that loses its crossings exits non-zero, and
       ``signoff`` counts only a pass that turns into a fail.
     - serious
     - The line and on-current checks run in benches of their own.
     - built
     - benches ``line`` and ``current`` of ``signoff/suvira.toml``, each
       with its fault entry (:doc:`benches`)
   * - T4 ngspice cache key misses the model cards
     - ``sky130.lib.spice`` holds only switches and includes.
     - serious
     - The key follows the whole ``.lib`` and ``.include`` chain and adds
       the run folder's ``.spiceinit``.
     - built
     - ``tests/test_ngspice.py`` (a model file changed two includes down,
       a changed ``.spiceinit``, deck and ``ngspice -v`` each miss)
   * - T5 fit record of an unsolved layer passes
     - A fit ``left_out`` record for a layer the stack did not solve was left
       out of ``left_out_stale_layers``.
     - serious
     - Such a record counts toward the figure, with its reason printed.
     - built
     - ``tests/test_fit.py::test_record_of_a_layer_the_stack_did_not_solve_is_stale``
   * - Figures printed to three decimals
     - A 5.0004 % deviation printed as 5.000 and passed a row that the step
       judged a miss.
     - minor
     - Every figure line carries all the digits the step judged.
     - built
     - ``tests/test_fit.py::test_figure_just_past_the_bound_prints_above_it``;
       ``tests/test_stack.py::test_figures_carry_their_own_values``
   * - R's order-2 dtox term
     - R has no dtox dependence, but the fit gave it dR_tox_tox = −0.0165 on
       met1_single_w1.
     - minor
     - R is fitted on the dw and dtm terms alone, and its dtox terms are
       written as exactly zero.
     - built
     - ``tests/test_fit.py``: ``test_R_is_fitted_without_dtox_terms``,
       ``test_real_R_has_no_dtox_terms_and_C_keeps_them``
   * - Fit guide quotes the a = 1 figures for every wire
     - Minimum met1 has a = 1.386, and order 1 is 27.7 % low at the corner,
       not 17.7 %.
     - minor
     - :doc:`fit` gives R as 1/((1 + a·dw)(1 + dtm)), the 17.7 % and 0.9 %
       of a = 1, and the minimum met1 figures of ``reports/fit.md``, whose
       section R at the box corner gives every single wire.
     - built
     - ``tests/test_fit.py::test_corner_table_gives_a_and_the_signed_error``
   * - Cut-offs without a case just past them
     - The lateral range end, the box tolerance and the speed pick had no
       case just inside and just past their own cut-off.
     - minor
     - Each has one, and the speed pick is tested in both orders.
     - built
     - ``tests/test_lateral.py::test_lateral_range_just_inside_and_past``
       (1.0015 and 1.0005, 39.95 and 39.97 against the 0.1 % range end);
       ``tests/test_fit.py::test_box_tolerance_just_inside_and_just_past``;
       ``tests/test_solver_speed.py``: ``test_slowest_in_both_orders``,
       ``test_best_time_in_both_orders``
   * - Lateral table after the last sweep
     - Each sweep held its own fit to ``lateral_mismatch_max_pct``, but a
       later sweep moves the other bands, and the final table was not held.
     - minor
     - The final table is held to the bound too.
     - built
     - ``tests/test_lateral.py::test_final_lateral_table_is_held_to_the_bound``
   * - Solver speed
     - The solve sets the CI budget: the minimum met2 pair took 0.58 s on one
       core, 0.49 s of it in SuperLU's factorisation.
     - serious
     - CHOLMOD factors the symmetric positive definite matrix, and the grid
       is graded from conductor edges. The target of three times was not
       reached: the stack step took 276 s on two workers in the run of
       ``reports/stack.md`` (the bench 279 s), against 603 s in the report
       it replaced (commit 910afdc), 2.2 times faster, and the 40 solves of
       ``suvira speed`` in that run were 2.47 times faster.
     - built, short of the target
     - ``tests/test_solver_speed.py``: ``test_cholmod_matches_superlu_on_every_structure``
       (every Maxwell term within 1e-9 of its own value, nominal and one
       varied point), ``test_new_grid_is_within_the_limit_of_the_bisected_grid``;
       ``reports/grid.md`` (every structure and pattern within 0.1 % of the
       bisected grid, worst 0.0915 %)
   * - U1 ``wlm_lengths`` fails on the clock net
     - The router counts ``clk`` in its per-layer totals, but the recorded
       lengths left clock nets out. On gcd ``clk`` is 5.9 % of met1 and 7.2 %
       of met2, and on the counter 13.8 and 14.8 %, against a limit of 1 %
       (trial figures of the fourth review).
     - serious
     - Every routed net is recorded with a clock flag, and the sums run over
       all of them. Clock nets are left out of the medians and the held-out
       histogram only.
     - built
     - ``tests/test_wlm_flow.py`` (the per-layer sums with ``clk`` equal the
       router's totals on both designs), ``tests/test_wlm_fit.py`` (the clock
       net counted in the sums and left out of the medians); wlm bench row
       ``wlm_lengths``. In the run of ``reports/wlm.md`` the sums equal the
       totals to rounding, with ``clk`` 4.3 and 6.3 % of met1 and met2 on the
       counter. The held-out comparison leaves gcd's ``clk`` out and counts
       it (``tests/test_wlm.py::test_held_out_comparison_is_reported``)
   * - U2 ``wlm_units`` through ``report_layer_rc``
     - ``report_layer_rc`` prints three significant figures, so rounding
       alone moves 1.2376e-3 kΩ/um by +0.19 % and 1.23456e-4 pF/um by
       −0.37 %, past the 0.1 % limit. OpenSTA prints no wire-load
       resistance at all.
     - serious
     - OpenROAD's values are read back at full precision in SI units with
       ``est::layer_resistance`` and ``est::layer_capacitance``. The
       wire-load group's C is read through a net's wire capacitance in
       OpenSTA and its R with liberty-parser, and the report says so.
     - built
     - ``tests/test_wlm_writers.py`` (OpenSTA's wire capacitance of nets of
       fanout 1, 2, 3 and 5 within 1.3e-7 of fanout length × C, the slope's
       extension included; ``est::layer_*`` within float precision; 0.099 and
       0.101 % around the limit); wlm bench rows ``wlm_read`` and
       ``wlm_units``
   * - U3 ``paths_delay`` blind to suvira's models
     - Both sides took their nets from the same estimate of suvira's file, so
       doubling met2's C moved both alike and left the figure unchanged. A
       lasting miss of the kit's own tables would still fail CI.
     - serious
     - OpenSTA times with suvira's file of each wire corner. The ngspice side
       builds each net from its routed segments with per-um values from
       direct solves at that corner's point, so an error of the writer or of
       the polynomial shows. A column timed with the wire-load group is
       printed and gates nothing.
     - planned
     - ``plan:timed_paths``
   * - U4 non-controlling side inputs on gcd's worst paths
     - All ten worst gcd paths pass ``maj3_1`` from C to X, where no single
       value of A or B is non-controlling and only A ≠ B lets C through, and
       end in ``a221o_1``, where B1 and B2 tied to 1 hold X at 1. The deck
       would have no edge, and the bench would end in an error.
     - serious
     - Side inputs come from enumerating the cell's Liberty function. The
       settings that give OpenSTA's output edge are kept, and of those the
       arc's ``when`` condition is used, or else the slowest. The tests cover
       ``maj3_1``, ``a221o_1``, ``xor2_1`` and ``mux2_1`` through S.
     - planned
     - ``plan:timed_paths``
   * - U5 timed paths outside the kit's tables
     - The ten worst gcd paths all pass a ``nor3_1`` of fanout 16 that drives
       82 fF at 2.26 ns of slew, against last indices of 52.2 fF
       (``max_capacitance`` 0.05 pF) and 1.5 ns (also ``max_transition``).
       That stage is 30 % of each path (trial figures of the fourth review).
     - serious
     - The shared OpenROAD script runs ``repair_design`` before global
       routing, as OpenROAD-flow-scripts does. A path with a stage outside
       its tables is left out and listed by name.
     - repair built, paths planned
     - ``suvira/wlm/route.tcl`` runs ``repair_design`` after global
       placement; on the two fitting designs it changed nothing and left no
       slew, capacitance or fanout violation. The paths are
       ``plan:timed_paths``
   * - gcd's SDC
     - gcd's constraints are not beside its Verilog.
     - minor
     - The SDC is read from ``designs/sky130hd/gcd/constraint.sdc`` of
       OpenROAD-flow-scripts.
     - built
     - ``suvira/wlm/run.py`` ``heldout_sources``; ``tests/test_wlm.py``
       (a missing ``FLOW_HOME``, Verilog file, SDC or ``setRC.tcl`` is an
       error that names it)
   * - ``paths_delay`` corner
     - Of the sign-off corners, the kit ships hd tables at ``tt_025C_1v80``
       only.
     - minor
     - ``paths_delay`` holds at ``tt_025C_1v80`` only.
     - planned
     - ``plan:timed_paths``
   * - Units of the Tcl file
     - The Tcl file sets its own units, which would stay in force for
       whatever the session reads after it.
     - minor
     - The file restores the session's units after setting its own.
     - built
     - ``tests/test_wlm_writers.py`` sources a written file in a session set
       to fF and reads fF back; every read of the wlm bench does the same and
       counts a unit left changed as a message in ``wlm_read``
   * - Left-out routing layers and congestion
     - ``wlm`` could run with met1 or met2 left out of the models, and could
       route with ``-allow_congestion``.
     - minor
     - ``wlm`` refuses a left-out met1 or met2 with its reason, and never
       routes with ``-allow_congestion``.
     - built
     - ``tests/test_wlm.py`` (a stack that left out met2 and a fit whose met1
       bus is left out each stop the step with the reason), and
       ``tests/test_wlm_flow.py`` (a die too small to route fails, naming the
       design)
   * - SPEF read back
     - A SPEF file that the project writes was not read by any timer.
     - minor
     - OpenSTA reads back every SPEF file the project writes, and its
       errors and warnings count in ``wlm_read``.
     - built
     - The held-out comparison writes a SPEF with each of its two estimates,
       and OpenSTA reads both back into ``wlm_read``
       (``tests/test_wlm_heldout.py``; ``tests/test_wlm_writers.py`` counts
       the warning of a renamed net)
   * - Kit bench and fault budget
     - The budget left out the kit bench's model load, which makes that
       bench 1 to 2 minutes, and the second dR_tm fault entry, which runs
       the 20 drive decks again.
     - minor
     - Both are counted, and the fault runs come to about 10 minutes.
     - built
     - bench ``kit`` (``minutes = 10``, one current deck and one reference
       deck of 98 points and 10 step-check reruns; :doc:`drive`); fault
       entry ``flip_dR_tm_drive``
   * - Drive transient step and windows
     - The rule of a step at most 1/500 of the delay came from a trial with
       no maximum step. At 0.80 s per point it would make the drive gate's
       78 points per deck cost about 17 minutes of two cores, and as much
       again in its fault copy (trial figures of the fourth review).
     - serious
     - The maximum step is 1/50 of the smaller edge's hand estimate, with
       windows of ten hand estimates after the first edge and three after
       the second. The step is held by measurement. Each deck's nominal
       point runs again in the same ngspice session at a tenth of the step
       and twice the windows, and row ``drive_step`` holds the change
       (``drive.step_error_pct``, max 0.05 %). The sweep alters the line's
       elements instead of resetting the parameters. Two changes came from
       this project's runs. The hand estimate takes the usual 0.75 of supply
       over on-current, because with 0.35 the slow rises at 1.2 V lost their
       slew measurement after three estimates. The step is also at most 1/20
       of the input ramp, because with 1/50 of the estimate alone ``g5`` at
       1.2 V moved 0.066 % (:doc:`drive`).
     - built
     - ``tests/test_drive.py``: ``test_step_error_limit`` (0.049 % passes
       and 0.051 % fails, either sign, on each delay and slew),
       ``test_step_error_picks_the_worst_over_decks_and_edges``,
       ``test_fine_run_without_a_measurement_fails_the_deck``,
       ``test_fine_step_and_windows_are_a_tenth_and_twice_the_decks``,
       ``test_far_end_equals_a_second_deck_of_the_kit_inverters`` (a second
       deck of the kit's inv_4 and inv_1 at ``tt_025C_1v80`` agrees within
       0.05 % for a point reached by altering the line's elements and for
       the step check's rerun), ``test_step_bound_equals_its_row``; drive
       bench row ``drive_step``
   * - Monte Carlo C limits too loose
     - The limits on C, Cp and the bus total (0.8, 1.1 and 2.0 aF/um) were
       too loose for the σ they judge. C's limit was more than half of its
       σ, which is 1.08 to 1.29 aF/um on the kept layers in the
       Monte Carlo report at 2dc8294 (200 samples, seed 7), so a σ of C
       off by half would pass.
     - serious
     - Each limit is 0.1 aF/um in ``[mc]`` of ``suvira.toml``, under a tenth
       of every kept class's σ. The largest of these errors in that run is
       0.0381 aF/um (Cp on li1). Note that the locked rows ``mc_sigma_C_*``,
       ``mc_sigma_Cp_*`` and ``mc_sigma_bus_*`` of
       ``signoff/suvira.limits.toml`` still hold 0.8, 1.1 and 2.0 aF/um.
       Until they move into the locked file, rows
       ``mc_sigma_C_LAYER_tenth``, ``mc_sigma_Cp_LAYER_tenth`` and
       ``mc_sigma_bus_LAYER_tenth`` at 0.1 aF/um stand beside them in
       ``signoff/suvira.toml``.
     - built, beside the locked rows
     - ``tests/test_montecarlo.py``: ``test_mc_bounds_equal_the_rows``,
       ``test_capacitance_bounds_are_a_tenth_of_an_af_per_um`` (0.099 passes
       and 0.101 fails on li1, met1 and met2),
       ``test_rows_stand_for_the_kept_layers_alone``; mc bench rows
       ``mc_sigma_C_LAYER_tenth``, ``mc_sigma_Cp_LAYER_tenth`` and
       ``mc_sigma_bus_LAYER_tenth``
   * - Speed target on R
     - The speed target of 10\ :sup:`5` cannot apply to R, whose direct value
       is the closed form Rs/(w_e t) and costs about as much per sample as the
       polynomial. In the Monte Carlo report at 2dc8294 R's
       speed-up was 9.37 to 15.8 and was marked not met.
     - minor
     - The target applies to the solved classes (C, Cp and the bus total),
       and ``suvira mc-speed`` prints R's ratio for information.
     - built
     - ``tests/test_montecarlo.py``: ``test_solved_classes_carry_the_speed_target``
       (0.99e5 is not met and 1.01e5 is met),
       ``test_R_is_printed_without_a_target_in_either_order``
   * - Modules that import each other
     - Three pairs of modules imported each other: the drive step and its
       report, the Monte Carlo step and its report, and the command line and
       the upstream step.
     - minor
     - Each step has a folder of its own (``suvira/stack/``, ``suvira/fit/``,
       ``suvira/mc/``, ``suvira/spice/``, ``suvira/drive/``). The drive and
       Monte Carlo reports now hold the figure lines and messages that they
       took from their steps, and the argument parser moved to
       ``suvira/arguments.py``. The grid review now runs as
       ``python -m suvira.stack.grid_review``.
     - built
     - ``tests/test_imports.py::test_no_module_of_the_package_imports_one_that_imports_it_back``
       (any import cycle, relative imports and imports inside functions
       included), with the checker's own cases
       ``test_a_pair_that_imports_each_other_is_found``,
       ``test_a_relative_import_counts`` and ``test_a_longer_cycle_is_found``,
       which plant a pair, a relative pair and a three-module cycle in a
       small package; ``test_every_step_has_a_folder_of_its_own``
   * - No pending row for the timed paths
     - ``signoff/pending`` had no row for the timed paths, which the
       specification asks for and which are not built.
     - minor
     - ``plan:timed_paths`` stands in ``signoff/pending`` until they are
       built.
     - row built, part planned
     - ``plan:timed_paths``
