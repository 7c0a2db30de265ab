# Kit reference cases

`hand_inv.lib` is a Liberty file written for `tests/test_kit_reference.py`. Its header carries the units, thresholds and nominal corner of the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`, and its one cell (`hand_inv`) has a single timing arc from A to Y with the four tables that `suvira kit` reads. Each table is 2 × 3 and every entry differs from the others, so that a swapped row, column or table shows up in the tests. The `rise_transition` table has no index of its own and takes the index of its template, `del_2_3`.

The tests read the expected values from their own source, not from this file. If you change a number here, you must change it in the test too.

The bad-input tests do not keep their broken files in this folder. They write an altered copy of `hand_inv.lib` to a temporary folder for each case.
