Design review findings
======================

This table follows each finding of the design review of the Qualtick plan, and each case of the second review, to the change it caused and the test or run that covers it. A finding whose part is not built yet names the step that will cover it, and that part stands on ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 1
     - DHLx1 ``setup_falling``: Q follows D while CLK is high, so a clock-to-output pushout from the closing edge has no event, and no latch constraint is found.
     - high
     - Each constraint table in ``qualtick/cells/*.toml`` names its decision event (``event``), and a description whose event does not fit its logic is refused. DHLx1's setup decides on the D-to-Q delay against a reference of its own D slew, with Q holding the new value 240 ps past the closing edge. Its hold decides on the glitch bound alone.
     - ``tests/test_latch_gate.py::test_latch_setup_against_plain_transients`` and ``test_latch_hold_against_plain_transients``: at 5 and 320 ps on D, a transient from a DC point passes at the found value and fails 1 ps short (figures in ``reports/engine.md``, Latch, clock gate and x4 flop). ``tests/test_search.py::test_event_that_does_not_fit_the_logic_fails``. ``signoff`` at 7ab48b3 found DHLx1 working 2 ps beyond each setup and hold it chose and disturbed 30 % short.
   * - 2
     - ICGx2 ENA setup and hold, and removal on DFFASRHQNx1: a correct result leaves the output still, so there is no delay to measure; an end-of-window check misses a runt pulse.
     - high
     - The capture rule judges the output over the whole window from the latest allowed settling time to the clock's next edge (``qualtick/search.py``), so a runt fails. Where the correct result leaves the output still, the trial passes when it stays within 10 % of its rail over the whole clock-high phase, stepped at most 1 ps (ICGx2 setup fall and hold rise, DHLx1 hold).
     - ``tests/test_search.py::test_runt_pulse_fails_the_capture_rule`` (ideal flop) and ``test_glitch_bound_finds_the_hand_value`` (ideal gate whose pulse height falls linearly with the skew: 10.25 ps by bisection and predicted). ``tests/test_latch_gate.py::test_gate_setup_with_a_disabled_result`` and ``test_gate_hold_with_an_enabled_result`` against plain transients, and ``test_runt_gclk_pulse_fails_the_trial`` (a 0.18 V GCLK runt of the real cell fails the deck's own trial). Removal on DFFASRHQNx1 is a later step of its cell (``plan:recovery/DFFASRHQNx1``); its clear and preset delay arcs are built and judged by ``signoff`` arcs.
   * - 3
     - A reference delay taken at a seeded safe end is itself pushed out, so the limit grows and setup is optimistic.
     - high
     - The reference is measured at a far skew that no seed or prediction moves, confirmed within 1 % at twice that skew, and held fixed through the search. It is measured once per table and clock slew in a deck of its own and shared by the table's rows.
     - ``tests/test_search.py::test_seeded_inside_pushout_agrees_with_unseeded``: a search seeded 1 ps above the answer agrees with an unseeded one within 0.25 ps, and both with the hand value of the ideal flop. ``test_wrong_prediction_agrees_with_bisection``: predictions 10 ps and 0.5 ps too high and too low end within 0.25 ps of plain bisection.
   * - 4
     - A 3 x 3 constraint table read by bilinear lookup misses the kit's own values by up to 9.3 ps, and growing the grid after labelling voids every row.
     - high
     - Direct libraries are measured on the kit's 7 x 7 index, every feature point is labelled on the same index, and nothing is expanded. A 3 x 3 grid expanded to the index by a quadratic per axis missed at tt (worst 15.2 ps on delay). Label grids grown on the tt tables to 25 delay, 25 setup and 12 hold points passed at tt. At the review of the constraint history, however, DHLx1, ICGx2 and DFFHQx4 characterised at ``tt_0p50v_125c_dvth50_direct`` by ``python -m qualtick characterise`` missed on those grids, with worst errors of 1.21 times the bound (the larger of 5 % and 2 ps) on delay, 1.63 times on setup and 4.64 times on hold. DFFHQx4 alone reached 1.56 times on setup and 3.27 times on hold. The smallest grid on which DHLx1's hold passed held 30 of its 49 points. Linear or square-root slew axes did no better, and neither did expanding the difference from the tt table or the ratio to it. A label file on any other grid is refused, and ``qualtick/table.py`` keeps only the bilinear and linear lookup.
     - ``tests/test_dataset.py::test_label_file_on_a_sparse_grid_is_refused``. ``tests/test_table.py::test_bilinear_against_hand`` and ``test_linear_against_hand`` (off the grid in both axes, in the last interval, outside, on a table whose corners all differ).
   * - 5
     - CI on a fresh clone would take 52 to 113 minutes on 2 cores.
     - high
     - Libraries are written from committed labels, CI replays a fixed sample of five labels without the cache, and each fault's build remakes only the library or runs one test file. ``.ci/run`` prints the time of each step.
     - ``.ci/run`` step times; the closing note of each issue gives the time on all cores and on two.
   * - 6
     - One feature point needs about 615 searches, and SDFHx2 runs take 2 to 4 times as long as DFFHQNx1.
     - high
     - Costs are measured per deck kind and per cell before the study is sized. SDFHx2 and DFFASRHQNx1 are characterised in full at tt, with SDFHx2's 1176 searches (six side-state pairs of two tables) at 3.74 transients per value.
     - ``python -m qualtick.cost DFFHQNx1 tt_0p70v_25c`` and whole characterisations at ``tt_0p70v_25c``, ``tt_0p50v_125c_dvth50_direct`` and ``tt_0p50v_m40c_dvth50_direct``, with ``--label-grid`` for one feature point on the label grid then in use (the option is now ``--feature-point`` and costs the written 7 x 7 index). ``python -m qualtick.cost C K --survey`` at 7ab48b3 for all six cells at tt and for five at 0.50 V, 125 C, and ``--label-grid`` for the four characterised cells at tt, in ``reports/engine.md``, Cost of the six cells. The six cells at ``tt_0p55v_125c_dvth40_direct`` and ``tt_0p50v_125c_dvth50_direct``, SDFHx2 included once its leakage walk was bounded, are characterised in full, with core-minutes and transients per value per cell and corner in ``reports/engine.md``, Hot direct libraries.
   * - 7
     - At -40 C ``signoff``'s runs do not converge, and a replay through the same decks and cache cannot fail.
     - high
     - The replay runs without the cache (``qualtick/replay.py``). ``signoff``'s own keys were tried at the cold corner and none passed (``python -m qualtick.keytrial``, ``reports/keytrial.md``), so the project's cold replay stands in (``qualtick/coldreplay.py``): it takes no DC point and reaches each state by its own walk and two 10 ms idles.
     - ``python -m qualtick replay`` in CI, the cold points by the cold route; the cold library stands on ``signoff/pending`` as ``qualtick:liberty:tt_0p50v_m40c_dvth50_direct/present`` with a ``tool:`` reason.
   * - 8
     - DFFHQNx1 internal power has negative entries and VSS leakage is zero, so a logarithmic fit gives NaN or flips a sign.
     - medium
     - Not built: regression comes with the dataset step. Energy is stored signed as measured.
     - Pending as ``plan:dataset``.
   * - 9
     - kNN misses 5 % over the supply range, and degree-2 and degree-3 fits are underdetermined at small budgets.
     - medium
     - Not built: regression comes with the study.
     - Pending as ``plan:study``.
   * - 10
     - A search that doubles its bracket four times cannot reach 0.25 ps within 16 trials.
     - medium
     - The trial limit is 2 + 4 + ceil(log2(16 W / 0.25 ps)) for a first width W, and 4 more for a search that starts from a prediction (the predicted, second, secant and confirming trials). The first width scales with the corner's speed.
     - ``tests/test_search.py::test_trial_limit_reached_fails`` (a limit one short of the trials used fails with code 5, for bisection and for a predicted search) and ``test_trial_limit_formula``.
   * - 11
     - Committed labels at every point on every grid would reach 17 to 24 MB.
     - medium
     - Full 7 x 7 tables are stored only for direct libraries; one cell at one corner is 560 rows (about 25 kB).
     - Size check not written yet; it comes with the dataset step (``plan:dataset``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Change
     - Test or run, status
   * - 1
     - Leakage, internal power and capacitance are written with no accuracy check, and a replay through the same deck misses a method error such as load energy left in internal power.
     - Internal energy excludes the load's CV² for a rising output and the leakage over the window. Pin capacitance and leakage are each compared with a second simulation. Classes of unseen-point error for these figures need the regression step.
     - ``tests/test_decks.py::test_capacitance_against_rc_charging`` and ``test_leakage_against_a_long_transient``; ``signoff``'s arcs check compares capacitance, three leakage states and energy within a factor of 1.35. ``tests/test_async.py::test_reset_delay_against_a_plain_transient`` compares the internal energy of DFFASRHQNx1's RESETN-to-QN edge with a plain transient (1.2108 against 1.1971 fJ at 40 ps and 5.76 fF, ``reports/engine.md``, Scan flop and set-reset flop); the clock-to-output energy has no such check yet. Those classes are pending as ``plan:dataset``.
   * - 2
     - The worst side state is chosen at one index point but written for the whole table, so a state whose constraint grows faster with slew is optimistic elsewhere.
     - Each constraint arc lists its side states (``sides``), and every state is searched at every table point. The writer takes the largest value of each entry over the states, or one ``when`` table per state where some entry differs by more than 5 % or 2 ps (``qualtick/arcs.py``). ICGx2's ENA and SE each have one state that leaves them in control (the other pin low), so its tables carry no ``when``.
     - ``tests/test_arcs.py::test_both_orders_give_the_same_table``, ``test_crossing_states_give_the_larger_at_both_points`` and ``test_bound_between_states``; ``tests/test_liberty.py::test_delay_side_states_merge_to_the_larger_entry`` (both orders, crossing states) for delay arcs. SDFHx2's D, SE and SI were searched in both of their states at all 49 points (characterisation at e12ae07, ``reports/engine.md``, Scan flop and set-reset flop): D hold merges, and the other five arcs keep one table per state. ``signoff`` at d32d4b3 found the cell working 2 ps beyond the setup and hold it chose in each state and disturbed 30 % short, and ``tests/test_kitcompare.py`` compares each state's table with the kit's table of the same ``when``.
   * - 3
     - The unseen points that gate the production model are also the only set that chooses it.
     - Not built: the study will choose sampler, regressor and budget by cross-validation on the pool, and use the unseen points only to gate the frozen choice.
     - Pending as ``plan:study``.

Review of the settled start and the predict-and-confirm search
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 12
     - DHLx1 ``setup_falling`` decides on the D-to-Q delay, which grows from 21 to 52 ps over the D index, so a reference shared across D slews fails every search or allows 166 % of pushout.
     - high
     - References are kept per table and per slew of the pin whose edge starts the pushout measurement (``qualtick/decks/constraint.py``, ``References``). For a flop or clock gate that pin is the clock, so the rows of a table (D slews) share one reference deck. The latch's data-to-output key adds the D slew, and its reference is shared by the CLK slews of the row.
     - ``tests/test_decks.py::test_reference_holds_across_data_slews`` probes the sharing on DFFHQNx1 per table: the reference at 40 ps on CLK moves by at most 0.010 ps between 5 and 320 ps on D (bound 0.1 %). ``tests/test_latch_gate.py::test_latch_setup_against_plain_transients`` searches the latch at 5 and 320 ps on D, whose references are 22.87 and 60.02 ps at 40 ps on CLK, each against a plain transient.
   * - 13
     - At ``tt_0p50v_m40c_dvth50_direct`` no DC point exists, and a settling transient with CLK held low lets the power-up choose the stored value, so one setup table starts with its new value already stored and fails.
     - high
     - Every deck starts from a settled state of its own input levels and stored value (``qualtick/decks/start.py``). The settling transient starts from the nets of the leakage walk in the wanted state, a DC point is solved from its end where one exists, and the output level is checked against the wanted value in the start and again in every deck.
     - ``tests/test_start.py::test_start_in_the_other_stored_value_fails`` and ``test_deck_started_in_the_other_stored_value_fails``. At the cold corner both setup tables and the D rise hold table of DFFHQNx1 were searched in full, from DC points with ``reltol=1e-2`` (characterisation at 87d688a in ``reports/engine.md``). The D fall hold state has no DC point there, and its rows at 160 and 320 ps on D do not settle within 4 doublings, so they are pending as ``plan:cold/DFFHQNx1/hold_fall``.
   * - 14
     - Two DC start methods gave 174.4 and 165.5 pW for one leakage state of DFFHQNx1 at tt, so labels of one state from two methods would miss or hide a 5 % error.
     - medium
     - Every characterisation records the start method of each leakage state in the run line of its label file. One method per state over the whole feature box, the one that converges at the coldest and lowest supply, belongs to the dataset step.
     - Not built: the dataset test that refuses a state labelled by two methods is pending as ``plan:dataset``.
   * - 15
     - Leave-one-out at budget 40 fits folds of 39 points, which the point-count rule makes quadratic, while the chosen 40-point fit is cubic.
     - medium
     - Not built: the degree will be set by the budget and used in every fold and the final fit, and written to ``production.toml``.
     - Pending as ``plan:study``, with the test that fold and final degrees agree.
   * - 16
     - Random and greedy alone pick about 53 distinct pool points of 60, and held-out points carry 13 table points each, so the study costs more than first thought.
     - medium
     - The whole pool and the held-out midpoints are costed from the transients per search and seconds per search transient measured after the search rework.
     - Cost of a feature point in ``reports/engine.md``: ``python -m qualtick.cost DFFHQNx1 K --label-grid`` (on the label grid then in use; the option is now ``--feature-point``) at the three corners at 7e19b20 puts the 60 pool points and 40 unseen points at about 102 core-hours without model predictions and 57 with exact ones, on this day's machine.

Review of the constraint history and the whole written index
------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 17
     - DFFHQNx1 D fall setup at tt, 80 ps on D and 20 ps on CLK, was 10.25 ps from the settled start where a bench that first clocks in the old value found 12.56 ps and the kit has 12.70 ps; at 20 and 40 ps it was -7.50 against -5.56 ps, and D rise hold at 20 and 40 ps -3.0 against -2.1 ps.
     - high
     - Every constraint entry is searched from the settled start and from a conditioned start (one clock cycle ahead of the measured edge, ``constraint.conditioning``), and the library writes the larger value (``dataset.larger_of_starts``). The label file keeps both, naming the start. The half period is 550 ps times the corner's speed factor.
     - ``tests/test_history.py::test_written_value_against_a_plain_transient_with_a_conditioning_cycle`` (D fall setup at 80/20 and 20/40 ps and D rise hold at 20/40 ps: a transient from its own DC point with a clock cycle passes at the written value and fails 1 ps short; since the three starts the cycle has the short start's half period H, rows 32 to 35, and the half-period doubling test gave way to the history sweep). ``tests/test_dataset.py::test_larger_of_two_starts`` (unequal values in both orders, negative values, a tie). All six cells were relabelled at tt with both starts (``reports/engine.md``, Two starts): D fall setup at 80/20 ps went from 10.25 to 12.5 ps (bench 12.56 ps, kit 12.70 ps), at 20/40 ps from -7.5 to -5.5 ps, and D rise hold at 20/40 ps from -3.0 to -2.25 ps. The plain transient at 80/20 ps crossed about 0.02 ps above the written value at a 0.5 ps step. With the short start's history and the labels of 6eae1cd it crosses about 0.12 ps above it there and 0.04 ps above it at 20/40 ps (60.259 and 66.751 ps of delay against limits of 60.103 and 66.691 ps), and both stay in the test as listed misses (``plan:history/DFFHQNx1/setup_fall``).
   * - 18
     - Label grids grown on the tt tables missed at 0.50 V, 125 C by up to 4.64 times the bound on hold, so an expanded library would miss.
     - high
     - Every feature point is labelled on the kit's 7 x 7 index (row 4). The grown grids, their growth and the expansion gate are gone, and ``python -m qualtick.cost C K --feature-point`` costs one whole feature point.
     - ``tests/test_dataset.py::test_label_file_on_a_sparse_grid_is_refused`` and ``test_row_off_the_header_index_is_refused``; ``tests/test_inputs.py`` for the ``--feature-point`` grid.
   * - 19
     - A trial passes only if its output reaches the 10 % band by a settling deadline that the README did not state; DHLx1 D fall setup at 40 and 40 ps came out 16.19 ps on a bench without it and 17.875 ps with it.
     - medium
     - The README's Measurement section states the deadline for the clock-to-output and D-to-Q events. A deadline past the trial's window now fails the trial, and a rail measure that fails leaves a failing level, where before a falling output passed both (``qualtick/search.py``).
     - ``tests/test_deadline.py::test_verdict_follows_the_settling_deadline`` (an output that reaches the band 2 ps after the deadline fails, 2 ps inside passes) and ``test_deadline_past_the_window_fails``, on a test flop with a slow output tail.
   * - 20
     - A conditioning cycle that captures the old value for DFFHQNx1 hold leaves QN without an edge, and one that ends with DHLx1 closed leaves its setup without an event.
     - high
     - The cycle is defined by its result, the value opposite to the one the measured edge must deliver, and ``constraint.conditioning`` refuses a cycle whose logic leaves another value. The conditioned state's output is checked against the wanted value, and every deck checks it again.
     - ``tests/test_history.py::test_conditioning_cycle`` (flop setup and hold, latch setup and hold), ``test_clock_gate_cycle_makes_the_opposite_pulse``, ``test_cycle_that_leaves_the_wrong_value_fails``, ``test_short_start_safe_end_has_its_event`` (DFFHQNx1 hold and DHLx1 setup and hold, both tables each) and ``test_conditioned_start_holding_the_other_value_fails``.
   * - 21
     - ``signoff`` at eight corners of six cells would take about 33 to 40 minutes on 2 cores, past the 30-minute row.
     - high
     - The ``signoff`` row is 40 minutes, and each issue that adds a corner or cell measures ``signoff run`` on two cores.
     - ``signoff run`` time under ``taskset -c 0,1`` in the closing note of each such issue.
   * - 22
     - A conditioning cycle simulated in every trial would double the cost of a conditioned trial.
     - medium
     - The cycle is simulated once per table and side state, and its end is pinned as ``.ic`` on every net (``start.Starts.conditioned``).
     - Transients and core-minutes per value with both starts at tt in ``reports/engine.md``, Two starts. DFFHQNx1 took 3.77 transients per value from the settled start and 4.54 from the conditioned start, and each conditioning cycle is one transient per table and side state. At 0.50 V, -40 C the figures are in ``reports/engine.md``, Cold corner.
   * - 23
     - At 0.50 V, -40 C a settle criterion on one trial's verdict cannot see the 1.23 ps drift of D fall setup.
     - medium
     - The engine settles a constraint deck on its first entry's searched value, bracketed to 0.25 ps (README, Measurement).
     - The deck's first entry is now searched to 0.02 ps from the 1 ms and 10 ms states (finding 28). ``tests/test_cold.py::test_cold_setup_does_not_depend_on_idle_time`` and ``test_history_sweep_at_the_cold_corner`` run at 0.50 V, -40 C on D fall setup at 80 ps on D and 20 ps on CLK.
   * - 24
     - With both starts kept, a feature point of six cells holds about 7,200 values, so the 10 MB limit fails at a second process.
     - medium
     - The TT study's label files stay under 6 MB, and studies of other processes get their own budget.
     - Size check of the study's label files with the dataset step, on ``signoff/pending`` as ``plan:dataset/size``.

Review of the second start decided by one trial
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 30
     - The one-trial rule saves about a quarter of the transients, not a third, so the two-cell study is about 53 core-hours and a feature point cannot fall below about 28 core-minutes.
     - medium
     - Budgets restated from transient counts; the first start of each entry is searched in full and every other start gets one trial at its passing value (``characterise.search_rows``, ``search.search`` with a checked first trial).
     - DFFHQNx1 and DHLx1 labelled with three starts at the three direct corners at ce9362f: DFFHQNx1 took 6.31 to 6.69 transients per entry where the two full starts took 7.48 to 8.30, DHLx1 7.02 to 8.64 where they took 7.43 to 8.35; DFFHQx4, ICGx2 and DFFASRHQNx1, labelled again at fa5874d, 6.11 to 6.96 where they took 7.44 to 8.90. Run side by side at 0.50 V, DHLx1 took 33.2 core-minutes with the two starts and 34.1 with the three (``reports/engine.md``, Three starts). The core-minutes of one two-cell feature point are the dataset issue's (``plan:dataset``).
   * - 31
     - A replay sample that names a start fails correct labels where that start is a bound, and a cold sample of settled-start points would replay no state that sets the library.
     - medium
     - A replay point names an entry. The start that holds the written value is replayed within 1 % or 0.5 ps, and each start stored as ``<=`` must come out at most the entry's smallest searched value plus that tolerance (``replay.entry_jobs``, ``replay.within_bound``). The cold sample comes with the cold-corner issue.
     - ``tests/test_replay.py::test_bounded_start_just_past_its_bound_plus_tolerance`` (just inside and just past, positive and negative bounds), ``test_entry_replays_its_holder_and_its_bounds`` (a later start above the first holds the value and the bound is the first start's) and ``test_constraint_point_naming_a_start_fails``; CI's replay of the fixed sample, whose cold points replay the holder and every bounded start from two idles (finding 33).

Review of the clock history range
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 32
     - DFFHQNx1 D fall setup at 0.50 V, 125 C, 80 and 160 ps: the long start searched above the short start's value and the settled start bounded by it made a correct file that the dataset refused.
     - high
     - A start that passes its one trial is stored as a bare ``<=``; the dataset takes the largest searched value of an entry, and accepts ``<=`` only on constraint rows in an entry with a searched value (``dataset.constraint_entries``, ``dataset.holder``).
     - ``tests/test_dataset.py::test_bound_beside_three_starts`` (both orders and tied), ``test_later_start_searched_above_the_first_holds_the_value``, ``test_bound_round_trip``, ``test_bound_on_a_delay_row_is_garbled``, ``test_entry_of_bounds_only_is_garbled`` and ``test_bound_beside_the_earlier_two_starts_is_garbled``; ``tests/test_search.py::test_one_trial_at_the_first_start_value`` on the ideal flop (first start above, tied, and 1 and 6 ps below).
   * - 33
     - At the cold corner the short start holds the hold values, so a cold sample of settled-start entries leaves the hold tables unchecked.
     - high
     - The cold sample takes, per cell of the cold library and table kind, the first entry in index order of the kind's first table, replays the start that holds it and every start stored as ``<=`` at that entry, and per cell the first entry held by the settled start (``coldreplay.pick``).
     - ``tests/test_coldreplay.py::test_committed_cold_points_are_the_rules_pick`` and ``test_pick_takes_the_first_entry_in_index_order_whatever_the_row_order`` (rows in both orders). With the cold labels measured again without ``reltol=1e-2`` points, no entry of DFFHQNx1 is held by the settled start, so its settled start is replayed as a bound at each constraint point (D rise hold at 5 and 5 ps: bound -13 ps, -15.75 and -15.25 ps from the two idles); DHLx1's first settled entry is its D fall setup at 5 and 5 ps, already the sample's setup point (2.75 ps written, 2.5 ps from both idles).
   * - 34
     - At tt the entry at 320 ps on both pins needs a longer history than 550 ps, and an H per entry would multiply the cycles.
     - medium
     - One H per corner, the larger of 550 ps times the speed and the room that the largest entry needs after the cycle's last clock edge (``constraint.history_half``), stated in each library's ``comment``; one cycle per table, side state, start and clock slew, read at one point per row. The room is counted from the last clock edge, so that the latch's D edges lie in its measured high phase, and it sets H at every corner written: 1706, 2012.5 and 2276 ps, where the review's reckoning gave 1856 ps at 0.50 V, 125 C.
     - ``tests/test_history.py::test_measured_edge_lies_h_or_4h_after_the_last_clock_edge`` (a setup and a hold deck of DFFHQNx1 and a latch deck, short and long, at three entries, read from the rendered decks), ``test_h_of_each_corner`` and ``test_h_takes_the_larger_just_past_the_limit``. 56 cycles per flop and corner in the label runs (``reports/engine.md``, Three starts).
   * - 35
     - The history sweep is 1,200 to 3,700 transients with no room in CI.
     - medium
     - ``python -m qualtick.history sweep`` runs with the labelling of its cells, its crossings are committed in ``data/history/``, and CI compares them with the written values without simulating (``python -m qualtick.history check``).
     - ``tests/test_history_sweep.py``: a written value 0.26 ps below the largest crossing fails and 0.24 ps passes, the largest taken at either end and at the settled start, a miss listed with its figures passes, missing and garbled sweep files fail, and one committed entry of DFFHQNx1 at tt (D fall setup at H, 4H and settled) is searched again without the cache. The sweeps of DFFHQNx1, DHLx1 and ICGx2 at both corners (at 6eae1cd) found every written value covered once ICGx2 was labelled with the three starts; from its earlier two starts its ENA and SE fall holds at 0.50 V lay 0.6 ps below their largest crossings (``reports/engine.md``, Three starts).
   * - 36
     - With a third start and numeric bounds the 100-point TT study takes 6.6 MB.
     - medium
     - Bounds are stored as a bare ``<=``.
     - ``tests/test_dataset.py::test_bound_round_trip``; the size test comes with the dataset issue (``plan:dataset/size``).

Review of the cold operating point
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 25
     - At 0.50 V, -40 C the 10 ms settling run's own supply current jumps between 10.0 and 28.7 pA from point to point on a state that leaks about 21.7 pA, so leakage from it fails a 1 % test at random.
     - high
     - Leakage of a ``continuation`` state is the average of two windows of a 2 ms continuation from the 10 ms nets at ``abstol`` 1 % of the idle's current, each window of at least 50 points, the two within 0.5 % (``decks.leakage.continuation``, ``continuation_current``). Settling is judged by the timing check, not by the current.
     - ``tests/test_leakage.py`` (windows 0.4 % and 0.6 % apart in both orders, 49 points, a stopped run, a missing figure) and ``test_continuation_against_newton_dc_at_tt``. The comparison of every state of the six cells at tt is ``data/leakage_check.toml`` (``python -m qualtick.leakage compare --write``); the states that miss by more than 1 % or have no DC point to be compared with (41 of 69) are left out of every label file and library and stand on ``signoff/pending`` by cell, ``plan:leakage/DFFHQNx1`` to ``plan:leakage/DFFASRHQNx1``, with their figures.
   * - 26
     - A ``reltol=1e-2`` point gave 165.5 to 176.4 pW for one state of DFFHQNx1 at tt, against 173.8 pW from Newton, and two methods kept on a miss would undo finding 14.
     - high
     - Leakage is never labelled from a ``reltol=1e-2`` point. ``python -m qualtick.leakage decide`` writes one method per state of the six cells at the coldest corner (``data/leakage_methods.toml``), and a state is labelled at every corner by that method only where its continuation agreed with Newton DC at tt.
     - ``tests/test_dataset.py::test_state_labelled_by_another_or_a_second_method_is_refused`` (two methods in both orders, another method, an undecided state), ``test_leakage_from_a_relaxed_point_is_refused``, ``test_leakage_without_a_methods_file_is_refused``, ``test_garbled_methods_file_is_refused``; ``tests/test_leakage.py::test_state_whose_check_missed_is_not_labelled``.
   * - 27
     - A replay that repeats the whole history as one plain transient cannot run a 10 ms idle at a picosecond step, and a ``signoff`` key proven only at 25 C can add 35 to 47 % of the cold leakage.
     - high
     - Twelve ``signoff`` keys were tried at the cold corner, each in a configuration of its own (``python -m qualtick.keytrial``); a key is accepted only when ``signoff``'s logic run converges for every cell of the cold library, its arcs run gives DFFHQNx1's clock-to-output delay within 0.5 % of the library's, the project's leakage deck with the key gives each labelled state within 5 %, and any shunt carries less than 1 % of the smallest cold leakage state. None passed, so the cold library stands on ``signoff/pending`` with a ``tool:`` reason and the project's cold replay stands in: a fresh walk, a 10 ms idle from its end, and a second 10 ms idle with the slow nets at the other rail, each cold point measured from both without the cache, and one off-grid point per delay arc against the library's bilinear lookup (``qualtick/coldreplay.py``, a part of CI's replay step).
     - ``reports/keytrial.md`` (each key's figures); ``tests/test_keytrial.py`` (added current just past 1 % of the smallest state fails, delay and leakage just past their bounds, worst edge and state and smallest state in both orders, missing and garbled ``signoff`` reports); ``tests/test_coldreplay.py`` (a label moved by 0.6 ps fails and the label as stored passes, two idles 0.6 ps apart fail, a bounded start past its bound from either idle, off-grid lookup just inside and past 5 % and 2 ps, slow nets, a garbled point and one off the grid). The cold replay in CI: see ``reports/engine.md``, Cold replay.
   * - 28
     - The settle check compared values on the 0.25 ps grid, so two crossings 0.03 ps apart could straddle a grid point and leave rows out at random.
     - medium
     - The deck's first entry is searched from the 1 ms and the 10 ms states of the long idle to a 0.02 ps bracket and the crossings must differ by less than 0.25 ps (``start.Starts.state``, ``constraint.probe``); the doubling rule is gone.
     - ``tests/test_start.py::test_settle_rule_just_inside_and_past`` (0.24 and 0.26 ps apart in both orders, 0.1 % for a capacitance), ``test_settle_check_runs_once_per_deck_kind``, ``test_netlist_that_keeps_moving_fails`` (a node of 5 ms time constant, a deck error naming the deck).
   * - 29
     - The unit tests take 617 to 745 s and ``signoff`` 883 to 1198 s for three corners, so eight corners project past the hour before the cold rows are added.
     - medium
     - The unit tests run in parallel under pytest-xdist, one worker a core and one ngspice run a worker, each test file on one worker (``make test``, ``QUALTICK_SPICE_SLOTS``); each process runs its decks in its own folders and writes the deck cache whole. The cold tests share one settled start per state (``tests/conftest.py::cold_dff``) and failed DC attempts are kept as failures within a run (``start.Starts.dc``). The second simulation of cold leakage moved from the unit tests into the cold replay, and the cold history sweep stops at its first failing condition, since no written value exists for it to cover. The two faults caught by ``arcs`` rerun only the item that catches them (``fails = "arcs:ITEM"``).
     - ``tests/test_start.py::test_failed_continuation_is_not_run_again``; ``.ci/run`` on a clean clone under ``taskset -c 0,1`` at 5e63ee5: 2216 s in all, unit tests 478 s, replay 818 s, ``signoff run`` 895 s (faults 401 s); on 8 cores at 3a2d15b: 1061 s, unit tests 244 s, replay 397 s, ``signoff run`` 398 s (faults 284 s, against 760 s at db4beda, whose whole run took 2567 s). Projected to the eight corners with the two cold ones by the project's replay: about 56 minutes on 2 cores and 25 on 8, and about 61 minutes on 2 cores with all eight in ``signoff`` (``reports/engine.md``, CI time).

Cases measured for the cold corner
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Case
     - Change
     - Test or run, status
   * - Five ICGx2 ENA and SE hold rows at 0.50 V, -40 C failed because the search's first widening step went to -702.5 ps, past the deck's skew range.
     - A widening step that would leave the skew range stops at the range's last grid point; a crossing outside the range still fails with no value (``search.search``).
     - ``tests/test_search.py::test_step_past_the_skew_range_stops_at_its_end``, ``test_crossing_outside_the_skew_range_fails`` and ``test_step_that_ends_at_the_range_end``. No ICGx2 hold row at the cold corner failed on its skew range.
   * - ``characterise --out /proc/nope/x.csv`` ran every deck and failed only when it wrote.
     - Every command that takes an output path refuses one that cannot be written before any deck runs (``dataset.check_writable``).
     - ``tests/test_inputs.py`` (``characterise``, ``dvth --plot`` and ``history sweep``, with a fake ``ngspice`` that must never run).
   * - The kit's model card sets ``version``, ``coremod``, ``nseg`` and ``capmod``, which the OSDI model ignores.
     - The README states what the model uses instead and the measured effect of the one that differs (``capmod``).
     - ``tests/test_model_card.py``: the four are absent from ``showmod``; a card with the accumulation charge scaled away gives the same clock-to-output delay to six digits, and doubled overlap capacitance moves it by 20 %.
   * - One state of ICGx2 at 0.50 V, -40 C (CLK low, ENA low, SE high) ran a 10 ms idle for 40 minutes of one core without ending, and every deck that needed it ran it again.
     - A long idle may take 20000 time points, and its failure is kept for the rest of the run.
     - ``tests/test_start.py::test_long_idle_that_uses_up_its_time_points_fails`` and ``test_failed_long_idle_is_not_run_again``; the ICGx2 SE tables that rest on that state are deck errors, and ICGx2 stands out of the cold library as ``plan:cold/ICGx2``.
   * - Two ICGx2 entries at the cold corner looked suspicious: ENA fall setup at 320 ps on CLK, and the ENA fall hold with the largest positive value.
     - None: both held at the labels of that issue. With the cold labels measured again without ``reltol=1e-2`` points, ICGx2's ENA fall tables are not written at the cold corner, so the two checks have no entry to take.
     - ``tests/test_cold.py::test_gate_setup_fall_at_320_ps_on_clk_against_a_plain_transient`` and ``test_gate_hold_fall_with_the_largest_value_against_a_plain_transient`` passed at the written value and failed 1 ps short at db4beda (``reports/engine.md``, Cold corner); now listed misses (strict) under ``plan:cold/ICGx2``.
   * - The cold replay's first run (at 88c84b6) missed DFFHQNx1's D rise setup at 5 ps on D and 80 ps on CLK, held by the settled start: 14.0 ps written against 17.25 ps from both idles, whose slow nets started at opposite rails; the short start at 5 and 5 ps came out 50.75 and 50.25 ps against 49.75 ps. Both starts rested on a ``reltol=1e-2`` DC point of CLK low, D low, 0 stored.
     - A ``reltol=1e-2`` point is no longer taken as a settled state (``common.DC_METHODS``); a state with no Newton or gmin point goes to the continuation and then the long idle with its settle rule. The four cold cells were measured again: DFFHQNx1's D rise setup short start moved by +0.75 to +5.0 ps at 31 entries, DHLx1's D fall setup settled start by -0.25 ps at 29; DFFHQx4 lost all four constraint tables and its capacitance and ICGx2 its CLK to GCLK arc to starts that do not settle or idles that stop, so both are left out of the cold library.
     - ``tests/test_start.py::test_failed_continuation_is_not_run_again`` (the DC methods tried: Newton, gmin, then the shunt); the cold replay in CI; ``plan:cold/DFFHQx4``, ``plan:cold/ICGx2``, ``plan:cold/mapping`` and the idle-time test at the cold corner, now a listed miss under ``plan:history/tt_0p50v_m40c_dvth50_direct``.

Cases measured for the constraint history
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Case
     - Change
     - Test or run, status
   * - ``characterise --pushout -0.1`` and ``--pushout 7`` ran searches of 42 trials.
     - The pushout must lie from 0.01 to 0.50 of the reference delay, checked before anything runs (``search.check_pushout``).
     - ``tests/test_inputs.py``: 0.01 and 0.50 accepted, 0.0099 and 0.5001 refused, -0.1, 7 and ``nan`` refused by the command with nothing written.
   * - A label file whose header names ``ff_0p77v_0c``, placed in the tt folder, was written into the tt library.
     - Every reader of a label file names the cell and corner it wants, and a header that names another fails (``dataset.read``).
     - ``tests/test_dataset.py::test_header_of_another_cell_or_corner_is_refused`` and ``test_library_from_a_label_file_of_another_corner_is_not_written``.
   * - ``python -m qualtick.cost nokit tt_0p70v_25c`` ended in a ``KitError`` traceback.
     - Every command that takes a cell or corner refuses an unknown one in one line and writes nothing.
     - ``tests/test_inputs.py``, for ``characterise``, ``liberty``, ``netlist``, ``cost``, ``settling``, ``kitcompare``, ``replay`` and ``starts``.
   * - Row 6 of this table named a pending row that ``signoff/pending`` did not hold.
     - The row named the pending row of SDFHx2's leakage walk at 0.50 V, 125 C. That row left the list when the walk was bounded and SDFHx2 was characterised at both hot corners, and row 6 now names the cost runs of those corners.
     - ``tests/test_pending.py`` checks that every pending row named in this file stands on ``signoff/pending``, and that a made-up name is caught.
   * - SDFHx2's D fall hold at 0.50 V, 125 C was 3.5 to 7 ps short when D returned to 1 late in the clock-low phase.
     - Holds at a rising clock edge take a late start.
     - ``tests/test_late_edge.py``; ``reports/late.md``.
   * - Clock rises that moved the output were charged the pin's energy and the arc's, so DFFHQNx1's cycle summed 14.9 % high.
     - Pin energy split by ``when``, 0 where the edge moves the output.
     - ``tests/test_cycle_energy.py``; ``reports/cycle_energy.md``.
   * - SDFHx2's scan shift summed 18.4 % short: its SI and SE energies came from functional mode.
     - SE, D, SI and CLK energies measured per state of the mux pins (CLK also QN), split by ``when``.
     - ``tests/test_pin_energy.py``; ``tests/test_cycle_energy.py``; ``reports/cycle_energy.md``.

Cases measured for the threshold shift and the hot corners
----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Case
     - Change
     - Test or run, status
   * - SDFHx2's leakage walk at 0.55 V and at 0.50 V, 125 C advanced in femtosecond steps from about 0.6 ns on at ngspice's default tolerances. At 0.55 V its first 3000 time points took 69 s of CPU and reached 0.806 ns of the 18.3 ns walk, so no deck of the cell could start at either hot corner.
     - The walk may take 10000 time points (``stop after``), and a walk that uses them up is run again at the timing decks' ``abstol=1e-11`` (``start.Starts.walk``). The characterise run line names the walk's tolerance. At default tolerances every other walk of the six cells took 937 to 6654 points at the three corners (tt, 0.55 V and 0.50 V, 125 C), so no committed label of those cells depends on the change.
     - ``tests/test_walk_limit.py`` on DHLx1 at tt: at its own count (937 points) the walk ends at the default tolerance, one point short it is run again at ``abstol=1e-11`` (934 points), short at both it fails with code 9, and a walk that fails otherwise is not run again. SDFHx2 at both hot corners was characterised with the second walk.
   * - An ngspice control command that does not exist printed ``no such command available in ngspice``, and the deck passed.
     - The runner takes that line as an ngspice error (``qualtick/spice.py``).
     - ``tests/test_spice.py::test_bad_output_fails``.
   * - Yosys 0.69 prints its warnings on a Liberty expression without the ``Warning:`` prefix, so a mapping check that matched only such lines passed a library whose ``next_state`` lacked a parenthesis.
     - ``qualtick.mapcheck`` also reads Yosys's closing count of warnings and the text of those messages.
     - ``tests/test_mapcheck.py`` with ``tests/cases/mapcheck_warn.lib``.
   * - On a library whose only flop has QN alone, ``dfflibmap`` maps the shift register's flops and leaves four ``$_NOT_`` cells, with no warning and exit status 0.
     - Any internal cell left after ``dfflibmap`` fails the mapping check, not only flops.
     - ``tests/test_mapcheck.py`` with ``tests/cases/mapcheck_qn.lib``.
   * - ``signoff`` refuses ``unlike_kit`` on a corner of the locked specification (lib, extra_lib and rcx may be added to it, but not unlike_kit).
     - None is set. Its reference check compares nothing at the hot corners by itself, noting that the kit ships none of its cells at tt, 0.55 V, 125 C, and the delays and slews there are judged by its arcs check.
     - The reference notes of the ``signoff`` runs of this issue.
   * - In the BSIM-CMG source of the kit, ``DELVTRAND`` is added to the core's gate drive and to the reported threshold, while gate tunnelling, GIDL and the overlap charges see the terminal voltages, so the knob is not exactly a gate-voltage offset.
     - None. The knob is checked on the devices and on a cell delay against gate sources in series.
     - ``tests/test_dvth.py``: the threshold at 50 mV must equal that of a 50 mV gate source within 1 mV, and the two were equal to the printed 0.001 mV on both devices at 25 C (293.805 and 284.557 mV). ``tests/test_dvth_route.py``: DFFHQNx1 CLK to QN rise at 20 ps and 0.72 fF, 0.55 V, 125 C, is 104.045 ps by both routes, against 82.572 ps at 0 mV and 136.281 ps at 80 mV, with a bound of 2.147 ps.

Cases measured for the settled start
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Case
     - Change
     - Test or run, status
   * - DFFHQNx1 D rise setup at 80 ps on D and 40 ps on CLK came out 14.25 ps from a ``uic`` power-up and 15.06 ps from a DC point (kit 15.1 ps), because a stack node of the D stage was still moving before the measured edge.
     - Every timing and capacitance deck starts from a settled state pinned as ``.ic`` on every net of the cell, and the deck's idle time no longer sets the state.
     - ``tests/test_decks.py::test_setup_does_not_depend_on_idle_time`` (edge at twice the time after the start, within 0.25 ps) and ``test_setup_confirmed_by_plain_transients`` (a plain transient from its own DC point passes at the value and fails 1 ps short). The value is now 15.0 ps.
   * - The capacitance deck at ``tt_0p50v_m40c_dvth50_direct`` did not finish at ngspice's default tolerance.
     - The capacitance deck runs at the timing decks' ``abstol=1e-11``.
     - ``tests/test_decks.py::test_capacitance_at_default_tolerances`` (within 0.5 %), and the cold-corner run in ``reports/engine.md``.
   * - At 0.50 V and -40 C no DC start (plain, gmin, ``reltol=1e-2``) solved any leakage state of DFFHQNx1 from the walk's nets.
     - The start solves the DC point from the end of a short settling transient, then tries the shunt continuation, and where neither holds the value takes the 10 ms long idle, settled by the deck's first entry from the 1 ms and 10 ms states (review finding 28). Leakage of every state comes from one method (findings 25 and 26).
     - ``tests/test_start.py`` (the long idle accepted and within 0.5 ps of the DC start, the settle rule just inside and past in both orders, a netlist that keeps moving fails by 10 ms). ``python -m qualtick.settling`` at the cold corner showed a reference delay that holds while the setup still moves, so constraint decks settle on their first constraint value (``reports/engine.md``).
   * - ``characterise --corner tt_9v`` ended in a ``KeyError`` traceback, and a label of ``nan`` was written into the library.
     - An unknown corner stops with the names of the known ones, and a label that is not a finite number is refused when written and when read.
     - ``tests/test_dataset.py::test_unknown_corner_names_the_known_ones``, ``test_value_that_is_not_finite_fails_to_load``, ``test_value_that_is_not_finite_is_not_written`` and ``test_library_from_labels_that_are_not_finite_is_not_written`` (``nan`` and ``inf``).

Cases measured for the predict-and-confirm search
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Case
     - Change
     - Test or run, status
   * - Bisection spent 10.2, 12.0 and 13.1 transients per constraint value of DFFHQNx1 at ``tt_0p70v_25c``, ``tt_0p50v_125c_dvth50_direct`` and ``tt_0p50v_m40c_dvth50_direct``, too many to label the study.
     - Each search starts from a predicted value, takes a second trial 0.5 ps away and a secant step on the transformed delay, and confirms a passing and a failing trial 0.25 ps apart (``qualtick/search.py``). A contradicting trial turns it into bisection inside the known bracket. The far-skew reference is measured once per table and clock slew and shared by the table's rows.
     - ``tests/test_search.py`` on the ideal flop: an exact prediction ends in 3 trials, predictions 10 ps and 0.5 ps too high and too low agree with bisection within 0.25 ps, a prediction where nothing is captured recovers, a runt just above the capture point fails, a limit one trial short fails with code 5, a shared reference just past 1 % fails every search that uses it and one just inside passes, a missing or garbled reference fails, and the trials reported equal the transients in ngspice's log. ``characterise`` at 7e19b20 with an empty cache: 3.77, 4.08 and 4.91 transients per value, and 195 of 196 tt values equal to the committed ones, one 0.25 ps higher (``reports/engine.md``).
   * - One reference shared by the setup and hold tables that capture the same value moved the D fall hold at tt by 0.25 to 1.0 ps at 35 of 49 points, because the hold deck's own reference (59.770 ps at 40 ps on CLK) differs from the setup deck's (60.139 ps).
     - Each table keeps its own reference deck, shared only along the table's rows (D slews).
     - ``tests/test_decks.py::test_reference_holds_across_data_slews`` prints the references of the four tables and bounds their spread over D slews by 0.1 %. The first version's run was not kept.
   * - With values on the 0.25 ps grid, three more D fall hold rows at the cold corner (10, 20 and 80 ps on D) move by exactly one grid step per doubling of the settling transient and no longer settle.
     - None; the settle rule is unchanged.
     - ``characterise`` at 7e19b20 at ``tt_0p50v_m40c_dvth50_direct``; pending as ``plan:cold/DFFHQNx1/hold_fall`` with the values.
