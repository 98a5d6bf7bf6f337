Design review
=============

The plan was checked for faults in ordinary operation, in limits, errors and mode changes, and in its budgets. Every finding was accepted and the plan was changed. The first table gives each finding with the part of this project that covers it. Where that part is not built yet, its row in signoff/pending is named instead.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - #
     - Finding
     - Severity
     - Fix in the plan
     - Covered by
   * - 1
     - ABC cannot map an adder with the first sample cells.
     - high
     - Sample cells are inv_2, nand2_1 and buf_8. A library must hold an inverter, a two-input NAND and a buffer before it goes to ABC.
     - The sample cells are fixed in the locked sample limits. Before Yosys runs, the paths stage checks each written library for an inverter, a two-input NAND and a buffer, each timed from every input (``check_mappable``, tests in tests/mapping.rs). A library without them is not mapped and needs a row ``ebcor:FLOW:adder:POINT``. CI maps the adder to the sample libraries at verify_1p15V_35C and flight_1p00V_m55C.
   * - 2
     - DEIM predictions are too coarse to place the inversion supply.
     - high
     - DEIM only seeds the search. Paired direct runs that differ only in ``.temp`` bisect to 10 mV.
     - The inversion stage (``ebcor inversion``). Pairs differ only in ``.temp`` and run at the same attempt (``Pool::run_pair``). The test ``inv_2_middle_crossing_lies_inside_its_bracket`` brackets inv_2 cell_fall at 329.4 ps and 129.6 fF at 1.2813 V to 1.2875 V, and ten runs at each temperature, 10 mV apart, cross at 1.2858 V by linear interpolation. CI brackets the same entry in the sample flow.
   * - 3
     - One inversion supply per arc picks the wrong worst corner over much of a table.
     - high
     - The worst corner is decided for every entry from direct tables at the flight points.
     - The worst-corner step of the inversion stage decides every entry of every table kind from direct full tables at -55 C and 125 C at each flight supply. Tests ``worst_corner_in_both_orders``, ``worst_corner_at_and_past_the_share`` and ``corners_are_counted_against_the_direct_tables``. The sample runs it at 1.00 V in CI, and the flight flow at 1.00 V and 1.20 V (reports/inversion.md).
   * - 4
     - Refinement splits both axes of every failing grid cell, so grids grow far past the budget.
     - high
     - Each axis is split only at its own failing intervals, with a 13 by 13 entry budget and a final cell-centre check.
     - The refinement stage of ``ebcor grid``, whose grid sizes and cell-centre errors are given in reports/sample.md. A grid that misses the share at its cell centres is listed by the flow and must stand in signoff/pending (rows ``ebcor:FLOW:grid:CELL``).
   * - 5
     - The sample training grid, the order rule and the error shares do not close.
     - high
     - Training at 0.90, 1.05, 1.25 V by -55, 0, 70 C, leave-one-out over interior columns only, and a budget of 40%, 40% and 20%.
     - The sample training grid and the leave-one-out order in ``ebcor train``, and the gate on and off the grid in ``ebcor verify``.
   * - 6
     - The CI budget left out most stages.
     - high
     - The budget is rebuilt with every stage, and the baseline and full inversion run only in the flight flow.
     - .ci/run prints the time of each step. Its time on 2 cores (``taskset -c 0,1``) and on 8 cores is given in the closing note of the sample flow.
   * - 7
     - The temperature-sign fault is not caught at the sample's flight point.
     - high
     - The fault's test reads the ``.temp`` line back and runs a pair at 0.90 V.
     - The fault ``temperature_sign_flipped`` (tests/faults.rs). Its ngspice pair gave 185.7 ps at -55 C against 165.4 ps at +55 C for inv_2 cell_fall at 96.6 ps and 46.8 fF, a ratio of 1.12.
   * - 8
     - The first DEIM index ignores the sign of u1.
     - medium
     - The first index is the argmax of \|u1\|.
     - A test in the POD module that negates U and expects the same indices and amplification.
   * - 9
     - The cache key does not cover the kit's content.
     - medium
     - Every deck carries a digest of the files that the run reads and of the ngspice version.
     - A test that changes one byte of a copied model file and expects a new digest and a cache miss.
   * - 10
     - The cache-key fault test can pass on the faulted copy when its pair runs in parallel.
     - medium
     - The pair runs in sequence, and the second lookup must miss.
     - The fault ``cache_key_drops_temp`` (tests/faults.rs). Its pair runs in one worker, and the 125 C lookup must miss before the deck runs. inv_2 cell_fall at 1.0 V, 2507 ps and 1 fF gave 300.2 ps at -55 C and 163.9 ps at 125 C.
   * - 11
     - The linear-scaling baseline has no temperature spread.
     - medium
     - k-factors are fitted on the project's own tt runs at 1.2 and 1.5 V and at -40, 25 and 125 C.
     - The linear-scaling baseline of the inversion stage. Tests ``fit_returns_the_slopes_of_a_scaled_table``, ``fit_of_one_linear_entry_is_its_slope_over_its_base`` and ``missing_or_garbled_reference_values_fail`` in tests/scaling.rs, and the worst-corner counts in both orders in tests/inversion.rs.

Cases from a second review
--------------------------

A second review of the plan, made by reading the plan and the specification without simulating, gave four cases. Each was held against the plan and the code, and the shortest simulation that bears on it was run where the part is built.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 62

   * - #
     - Case
     - Severity
     - Status and the run that covers it
   * - 12
     - Off-grid accuracy is checked on one stimulus per cell, so other arcs can be wrong between grid points and still pass.
     - high
     - Fixed in the sample flow. ``ebcor verify`` simulates the centre of every grid cell of every stimulus, both edges, and holds each to max(5%, 2 ps) against bilinear lookup in the DEIM tables. At verify_1p15V_35C this was 402 centres, worst 0.66 of the bound (reports/sample.md). The flight flow's centres are not built yet (pending row ``ebcor:stage:flight_cell_centres``).
   * - 13
     - The time-step study leaves out the small-load entries that a coarse step harms most.
     - high
     - Fixed for the sample. The study runs the smallest load at every slew of every stimulus, and each stimulus's slowest entry, at both refinement points. Its worst change at 40 steps per edge was 0.25%, at inv_2 with 2507 ps and 1 fF (reports/sample.md). The named nand3_1 entry joins the study with that cell (pending row ``ebcor:cell:sg13g2_nand3_1``).
   * - 14
     - Settling is checked only at the end of the run, so the second edge can start from a partly switched output.
     - high
     - Already handled in the arc deck, and now shown by ngspice. The output is measured just before the second input edge and near the end, and a miss doubles the pulse width and the stop time, at most three times. The test ``unsettled_first_edge_is_run_again`` in the deck module runs nand3_1 (A, with B and C high) at 18.6 ps and 0.6 pF, 0.90 V and -55 C. The first attempt leaves the output at 63.7 mV (limit 18 mV) at the second edge, and its second delay reads 2.761 ns. The retry settles to 0.15 mV and reads 3.175 ns, so the unsettled delay was 13% short.
   * - 15
     - The adder's worst OpenSTA path can be false.
     - medium
     - Built as planned. OpenSTA's adder paths are taken in falling arrival order (up to 50). A path is true when a vector of the other primary inputs switches every net of the path in its reported direction and keeps every side input of its cells steady. Each false path is listed with its enumeration result, the first five true paths are simulated, and fewer than five fails. On the sample libraries, which map the adder to 20 inv_2 and 28 nand2_1, OpenSTA's slowest path is false at both points, and six of the first eleven paths at verify_1p15V_35C and four of the first nine at flight_1p00V_m55C are false in exactly this way (256 vectors tried, none switches the path). Tests ``xor_path_through_both_inputs_of_a_nand_is_false`` and ``side_path_needs_b_high_c_high_and_d_low`` in tests/netlist.rs.

Rules settled while building the sample flow
--------------------------------------------

Three rules were settled in the code where the plan left a detail open. None loosens a limit. They were given to a reviewer with the issue and the plan, who hunted faults with failing cases on the cached runs of the sample flow and with 25 short ngspice runs. Every finding below was accepted.

.. list-table::
   :header-rows: 1
   :widths: 20 30 8 42

   * - Rule
     - Finding and failing case
     - Severity
     - Fix and the run or test that covers it
   * - A failing interval is split at the geometric mean of its ends.
     - The geometric split is worse on the slew axis and where a table curves up. On buf_8's slew interval from 18.6 ps to 96.6 ps the midpoint error after a geometric split was 0.34 of the bound, against 0.19 after a midpoint split.
     - medium
     - Load axes keep the geometric split, because under a slow input ramp the delay grows roughly with the square root of the load (inv_2's first load interval, 1 fF to 46.8 fF, reached 0.61 of the bound after three geometric splits and 1.33 after three midpoint splits). Slew axes are split at the midpoint. Tests ``slews_split_at_the_midpoint_and_loads_at_the_geometric_mean`` and ``split_point_is_geometric_mean_for_positive_ends``.
   * - (same rule)
     - A geometric split never lands on a column that was already simulated as a midpoint, so the grid stage ran 26% to 42% more decks than with midpoint splits.
     - low
     - Accepted as the cost of the load rule. The grid stage is part of the timed CI run.
   * - (plan) Each axis is tested against the full interpolation share.
     - The two axis errors add at the cell centre, so a grid can pass every axis test and still miss at its centres. nand2_1: load 0.36 and slew 0.38 of the bound give 0.66 at slew 0.9519 ns and 17 fF.
     - medium
     - Not changed here, because testing each axis at half the share does not fit the 13 by 13 budget (inv_2's slew axis already has 13 points). Each such grid stands in signoff/pending as ``ebcor:FLOW:grid:CELL`` with its measured centre error, and the unseen-point gate at the full bound still runs on every cell centre.
   * - A grid or family that misses its share must stand in signoff/pending.
     - The flow checked only that each miss had a row. A row whose miss was gone, or that quoted a figure the run did not measure, passed.
     - medium
     - ``ebcor flow`` writes every miss to build/NAME/misses.txt and fails when a miss has no row, when its row does not quote the measured figure to three decimals, or when an ``ebcor:FLOW:grid:`` or ``ebcor:FLOW:family:`` row stands for no miss of the run. Tests ``pending_list_in_step_with_the_misses`` and ``pending_list_out_of_step_fails``.
   * - (same rule)
     - Figures printed to two decimals let 0.4046 read as 0.40 against a share of 0.40.
     - low
     - Figures in misses.txt and the report carry three decimals.
   * - (same rule)
     - The run name held the commit but not whether the work tree differed from it, so two runs of different code could carry one name.
     - low
     - The run name adds "with local changes" when a tracked file differs from the commit.
   * - Every deck runs ngspice on one thread (``.options num_threads=1``), and the pool sets PDK_ROOT for each run.
     - ngspice 45 starts two OpenMP threads by default, whatever OMP_NUM_THREADS says. Two workers on two cores then spin against each other: six runs took 94.2 s without the line and 0.73 s with it, with the same measured values.
     - (fix)
     - The line is in every deck template. Test ``every_deck_runs_one_thread``.
   * - (same rule)
     - PDK_ROOT taken from a relative kit path points nowhere from inside a worker folder, so every run fails to load the OSDI models (seen with PDK_ROOT=pdk).
     - low
     - The kit root is made absolute when the kit is opened. Test ``relative_root_is_made_absolute``, and ``changed_model_byte_misses_the_cache``, which runs ngspice on a copy of the kit.

Review of the seven-cell flight flow
------------------------------------

Before the flight flow was built, its plan (ten decisions on the flow file, the ss and ff corners, the time-step study, the off-grid check, the uniform subsample, the histograms, the per-cell study, the leaving out of missed parts, the flight sign-off configuration and the default arcs) was given with the issue and the design to a reviewer who had no part in it. The reviewer read the design, the plan and the kit's typ Liberty and netlists, ran about 150 short ngspice decks of its own, and reported seven faults with failing cases. The reviewer did not read the project's code. The figures in the second column are the reviewer's runs, not the project's deck writer's.

.. list-table::
   :header-rows: 1
   :widths: 22 38 8 32

   * - Decision
     - Failing case
     - Severity
     - What was done
   * - Default arcs take the slowest side state at every grid entry, and only stimuli were checked.
     - sg13g2_xnor2_1 A non_unate default, fall_transition, at 1.15 V and 35 C: in the cell from 329.4 ps to 640.8 ps and 1 fF to 23.4 fF, three corners take B=1 and one takes B=0. At the centre the direct default is 96.4 ps (B=1), and bilinear lookup in the default table gives 116.6 ps, 4.2 times the bound.
     - high
     - Accepted. Every written arc is now scored on and off the grid, defaults included. A default's direct value is the slowest member of the direct runs at that entry or cell centre, with that member's transition. Test ``default_arc_is_scored_against_the_slowest_state_at_the_centre``. Default arcs do not take part in grid refinement (pending row ``ebcor:rule:default_arcs_in_refinement``).
   * - The flight flow keeps the sample's step rule.
     - sg13g2_nand3_1 A at 1.05 V, 60 C, 174 ps, 1 fF: the rise transition moves 0.86% on one halving, past the study's 0.3%.
     - medium
     - Accepted. The flight flow runs the whole study before training (all 22 stimuli at 0.90 V and -55 C and at 1.65 V and 150 C, the slowest entry of each stimulus and the named nand3_1 entry) and fails when it does not converge. The study was then found to need 320 steps per edge with trtol 0.15 (0.230% on mux2_1 S at 1.65 V, 150 C, 2.5 ns, 1 fF), two to six times the CPU time of the sample's rule on four decks that were timed (inv_2, xnor2_1, mux2_1 and buf_8). The flight rule therefore sets trtol to 0.005, at which the study converged at 80 steps per edge and reltol 5e-5 (0.105%). The sample keeps trtol 0.15, so its decks are unchanged.
   * - A cell that misses at any verified point is left out of every library.
     - The xnor2_1 default above would take out all of xnor2_1, its passing when arcs and its B arcs with it, and rows at the kit corners would quote an error that was measured at 1.15 V.
     - medium
     - Accepted. An arc, not a cell, is left out, of every library of the run, and its row ``ebcor:FLOW:arc:CELL/PIN/WHEN`` names the verified point and the figure where it missed. A cell whose every arc misses is still written (pending row ``ebcor:rule:omit_cells_without_arcs``).
   * - The run is named by its commit, and a run with a kept cache is timed.
     - A flow run from changed sources and then committed names the parent commit. A restarted run prints only the time of its uncached remainder.
     - medium
     - The run name already adds "with local changes" for a changed tree, and the committed flight libraries and report come from a run on a clean commit. The report gives the time of its own start with the decks run and taken from the cache. Time summed over restarts is not recorded (pending row ``ebcor:report:time_over_restarts``).
   * - The uniform subsample was scored over other entries than DEIM.
     - With equal k in two families, uniform simulates 12 rows where DEIM may simulate up to 48, and each side's extra rows count as exact.
     - low
     - Accepted. Both histograms count the same entries, those that neither selection simulated, and the report gives the rows that each simulated.
   * - Histogram edges and the gate.
     - A prediction exactly 5% off (0.315 ns against 0.300 ns) gives a ratio of 1.0000000000000009.
     - low
     - The gate and the histograms use one ratio, ``error_in_bounds``. Bins are closed at their upper edge. The histogram test feeds exact ratios, one on an edge and one just past it. The rounding of the ratio itself is left as it is, because it errs toward a miss.
   * - The plan left out the issue's tests and the report's contents.
     - A row ``flight:liberty:slow_1p08V_125C/present`` with the reason "TODO" passed the planned check.
     - low
     - Accepted. The corner rows must say "no ss training" or "no ff training". The four tests of the issue are in tests/arcs.rs, src/score.rs and src/histogram.rs, with the three states of a21oi_1 B1.

One more fault was found while the flight flow first ran. Two flows started in one build folder shared the worker folders build/runs/wN, so one run's .spiceinit was rewritten under the other's ngspice and a nand3_1 deck failed with "Could not find library file cornerMOSlv.lib". Each process now runs in folders of its own (build/runs/pPID-wN).

The flight flow run at commit aa01323 bore out the first finding. Every one of the 22 stimulus arcs met the bound at all seven verified points, and all six default arcs (a21oi_1 B1, xnor2_1 A and B, mux2_1 A0, A1 and S) missed, on the grid as well as off it. On the grid the cause is the choice itself. Where two side states have almost the same delay but different transitions, a DEIM error far inside the bound can change which state is the slower, and the written transition then comes from the other state (a21oi_1 B1 default fall_transition at 2.5074 ns and 1 fF, 4.581 of the bound at verify_1p15V_35C). The same flip on the grid gave the largest figure, xnor2_1 B default rise_transition at 0.3294 ns and 7.174 fF, 35.425 of the bound at flight_1p20V_m55C. Off the grid the table cannot follow the jump of the transition between states (the same arc, 28.029 of the bound at a cell centre at that point). No grid refinement removes a jump, so the six arcs are left out of every flight library and stand in signoff/pending by name, and each such pin keeps its `when` arcs.

Faults found while building the paths stage
-------------------------------------------

Two faults were found while the paths stage first ran on the flight libraries, before it was committed. No reviewer took part.

OpenSTA 3.1.0 lists an edge whose ``when`` condition is false under a tied input as disabled by constant and does not time paths through it, but it still takes the slew at the edge's output from it. In the chain of sg13g2_xnor2_1 through A with B tied high, each rising output therefore took the rise transition of the arc with B low (74.5 ps instead of 36.5 ps at flight_1p20V_m55C), and the rising chain read +10.8% to +12.4% against ngspice at six of the seven flight points. tcl/time_paths.tcl now disables every edge that report_disabled_edges lists with a false condition, so that the slew comes from the arc that can switch. The same chain then reads -1.19% at flight_1p20V_m55C. The test ``tied_side_input_gives_the_slew_of_its_own_arc`` times a hand-made xnor chain whose two arcs have different transitions. Paths whose side inputs are not tied, such as those of the adder, keep OpenSTA's merged slew, so the adder's figures include that pessimism.

The path decks first took the step rule of the flow file rather than the rule that the time-step study settled on. For the flight flow that is 40 steps per edge and reltol 1e-4 instead of 80 and 5e-5. They now take the studied rule. The sample's rule is the same either way.


The built stage was then probed by a reviewer who had no part in it. The reviewer read the stage's code and the saved decks, netlists and logs of the sample and flight runs, and made short OpenSTA and ngspice runs of its own. Two faults were shown with failing cases, and both were accepted.

- The chains ran only through each cell's first pin, with both senses of xnor2_1 A and mux2_1 S, and the flight adder maps to inv_2, nand2_1 and xnor2_1 only. Ten of the 22 timing groups of a flight library therefore lay on no simulated path. With every cell_rise and cell_fall row of a21oi_1 B1 and nand3_1 A doubled, all 20 chain and 51 adder arrivals were unchanged. The stage now builds a chain for every stimulus (22 chains and 44 chain paths at each flight point).
- ``ebcor paths`` printed a missing adder row and still passed. It now checks the adder rows of signoff/pending as the flow does.

The reviewer also found the cause of the largest chain error. An inv_2 stage at verify_1p55V_110C takes 31.79 ps into a lumped 6.87 fF, the Liberty pin capacitance, but 28.10 ps into a real inv_2 input, which matches a lumped 5.0 fF. The first stage of the inv_2 chain is therefore 13% slow in OpenSTA, and the chain reads +6.02%. The capacitance is charge over swing and holds the Miller charge that the receiver draws late in its own switching. A capacitance for delay is not built (pending row ``ebcor:rule:input_capacitance_for_delay``).

The reviewer checked and found sound the thresholds, edges and time origin of the measurements, the ramp against set_input_transition, the loads, the chain wiring and tied inputs, the crossing order of the nets in all 121 saved decks, single switching in the waveforms of all 20 adder decks, the falseness of all 62 listed false paths, and the SDF round trip (an SDF with every IOPATH doubled doubles the read-back arrival). Path decks run at half the maximum step moved by at most 0.005%.

A mutant probe of the stage's code (45 hand-made mutants in src/paths.rs, src/sta.rs, src/netlist.rs, src/mapping.rs and the path deck writer) left 22 survivors and one equivalent mutant. Nineteen tests were added from hand calculations, and they kill every survivor. The probe also pointed at five weaknesses in the code, which were fixed: a path error that is not a number could hide behind a finite one, the nets of a chain's second edge were not checked, a level source could take the name of another source, a net named with the word "error" would have failed a log, and the deck writer drove both edges with the rise slew span and no derate. The kit's header must now give one slew span for both edges and a slew derate of 1.

Review of the inversion stage plan
----------------------------------

Before the inversion stage was built, its plan (twelve decisions on the unit of an arc, the DEIM sweep, the entries that get brackets, the direct search, paths, the worst-corner rule, the linear baseline, the flow file, the flags, the CI budget, failures and the report) was given with the issue and the design to a reviewer who had no part in it. The reviewer ran 122 inv_2 arc decks of its own with the sample's step rule, and reported twelve faults with failing cases. Every finding was accepted. The figures in the second column are the reviewer's runs or hand calculations.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 58

   * - #
     - Finding and failing case
     - Severity
     - Fix and the test or run that covers it
   * - 1
     - The reference entries of the baseline were left to the flow file, and one entry can decide the headline. inv_2 cell_fall fitted on single entries gives k_temp from -2.4e-3 /C (2507 ps, 1 fF) to +8.3e-4 /C (18.6 ps, 600 fF), and at 1.00 V the baseline is wrong at 4 of 4 entries or 0 of 4 depending on that choice.
     - high
     - The reference set is a rule of the flow file, the first, middle and last slew and load of the kit grid of every stimulus (nine entries a stimulus, 36 in the sample and 198 in the flight flow). The report gives beside each fitted k_temp the least and the most that one reference entry alone would give, with the entry. Tests ``references_are_taken_at_kit_grid_indices_of_every_stimulus`` and ``garbled_references_fail_with_their_name``.
   * - 2
     - A baseline that answers "both" can never be wrong. With the middle entry alone as reference, 180 C times k_temp is 0.35%, under the 1% share, so every pick would be a tie.
     - high
     - A model (linear scaling or Ebcor's DEIM tables) always names its larger corner, and only the direct tables use the measurement share. Tests ``a_model_names_its_larger_corner_in_both_orders`` and ``corners_are_counted_against_the_direct_tables``.
   * - 3
     - The sample trains up to 70 C, so its DEIM values at 125 C extrapolate the basis, and no flag said so.
     - medium
     - Every row of the inversion report, and the stage's first lines, bracket lines and worst-corner lines on the terminal, flag a temperature outside the training temperatures as basis extrapolation, beside the model-extrapolation flag of -55 C. A 125 C training column was not added to the sample, because it changes the sample's model and its figures at the verification point; the gap stands as ``ebcor:sample:deim_beyond_training``.
   * - 4
     - The one CI bracket never starts from a DEIM estimate, because the middle entry's crossing (1.2853 V) lies above the sample's sweep (up to 1.25 V).
     - medium
     - The sample also brackets inv_2 cell_fall at its lowest estimated crossing (18.6 ps, 600 fF), which starts from a DEIM estimate inside the sweep.
   * - 5
     - At a DEIM estimate the DEIM difference is zero by construction, so its sign cannot set the first direction, and searching one side to the span's end before the other does not find the crossing nearest the start (crossings at 1.10 V and 1.40 V, start at 1.30 V and a wrong slope give 1.10 V).
     - medium
     - The direction comes from the direct difference at the start and the DEIM slope, and the search steps both sides in turn, the nearer first, with the last step clamped to 0.90 V or 1.65 V. Tests ``the_nearer_of_two_crossings_wins_whatever_the_slope``, ``a_wrong_slope_sign_costs_one_step`` and ``steps_stop_exactly_at_the_span_ends``.
   * - 6
     - Two searches of one entry can meet the same direct crossing and report it twice, and a direct second crossing of an entry with one estimate is never found.
     - medium
     - Overlapping brackets are merged (test ``searches_that_meet_one_crossing_count_it_once``). The second gap is a property of seeding by DEIM and stands as ``ebcor:rule:direct_second_crossing``.
   * - 7
     - A path seed from the straight line between the direct differences at 0.90 V and 1.65 V is biased high, because the difference is convex in the supply (1.543 V against 1.285 V for the inv_2 middle entry).
     - medium
     - Each path is seeded by a direct sweep in 150 mV steps at both temperatures, whose sign changes also show a path's second crossing 150 mV or more apart. A DEIM seed for paths stands as ``ebcor:rule:path_inversion_seed``.
   * - 8
     - The plan added about 1,950 decks to CI with no time figure.
     - medium
     - The timed CI run on 2 cores is given in the inversion issue's closing note.
   * - 9
     - 0.90 + 12 x 0.025 is 1.2000000000000002 in floating point, so a lookup of the 1.20 V sweep point by value fails.
     - low
     - Every supply of a sweep or a search is rounded to 0.1 mV, and Ebcor's pick at a flight supply runs DEIM at that supply itself. Test ``sweep_supplies_keep_both_ends``.
   * - 10
     - The boundary of the share depends on floating point (10.0 ps against 10.4 ps in ns lies just under 0.4 ps).
     - low
     - The test at exactly the share uses 25 ns against 24.75 ns, which are exact in binary (``worst_corner_at_and_past_the_share``).
   * - 11
     - A pair can differ beyond ``.temp`` when only one of its decks retries with a doubled window.
     - low
     - Both decks of a pair run at the same attempt. Test ``a_pair_runs_both_decks_at_the_longer_window``: nand3_1 A at 18.6 ps, 0.6 pF and 0.95 V leaves 19.8 mV cold and 17.9 mV hot after the first attempt (limit 19 mV), and both results come from the second.
   * - 12
     - An exactly linear table in supply and temperature does not return its slopes under a fit of ratios unless the slopes are taken relative to the base.
     - low
     - The tests build a table scaled by (1 + k_volt dV)(1 + k_temp dT), which returns its factors, and one linear entry, which returns its slopes over its base value.

A mutant probe of the built stage (46 hand-made mutants in src/crossing.rs, src/scaling.rs, src/inversion.rs and the paired runs of src/pool.rs, drawn by a helper on a copy at commit a079b69) left 22 survivors and one equivalent mutant (``sorted[n / 2]`` against ``sorted[(n - 1) / 2]`` for an odd count). Tests from hand calculations were added for every survivor. The probe also showed three faults, each fixed with a test that fails without the fix:

- An exact zero anywhere among a search's samples ended the search, so a path sweep of -2, 0, +2, +1, -1 and -2 ps from 0.90 V to 1.65 V lost its crossing at 1.425 V to the zero at 1.05 V. A search now bisects the sign change nearest its start, and a zero counts only between samples of opposite signs (``a_zero_far_away_does_not_hide_a_nearer_crossing``).
- A difference that only touches zero (cold slower everywhere, equal at 1.2 V) was given a bracket, although the sweep's own rule gives it none (``a_touch_of_zero_is_no_crossing``).
- A pair that did not settle kept the first job's deck even where the second one was open. It now keeps the deck of each job that did not settle (``an_open_pair_keeps_the_deck_that_did_not_settle``).

The probe also pointed out that ``a_pair_runs_both_decks_at_the_longer_window`` rests on 19.8 mV cold and 17.9 mV hot around a 19 mV limit. The same pairing is now also tested on cached results with wide margins (``a_pair_retries_both_when_only_the_second_is_open``), and the ngspice case stays as the shown run.


Review of the default-arc repair plan
-------------------------------------

Before the default arcs were changed to the entrywise largest value, the plan (one rule for writing, scoring, histograms and the uniform subsample, default arcs in grid refinement, cells with no arc left out, and the basis-extrapolation flag) was given with the issue and the design to a reviewer who had no part in it. The reviewer read neither the code nor any run, and reported 17 findings with hand-made cases. The figures in the second column are the reviewer's hand numbers, not measured values.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 54

   * - #
     - Finding and failing case
     - Severity
     - What was done
   * - 1
     - The plan named none of the issue's tests. A rule that compared cell_rise only and copied the winning member's transition would pass every planned test.
     - high
     - Each test of the issue is built from hand numbers. ``largest_takes_delay_and_transition_each_on_its_own`` and ``default_table_of_crossing_delays_keeps_the_larger_transition`` (src/logic.rs) give a state that is faster in delay and larger in transition, in both orders. ``default_error_is_no_more_than_its_worst_member_where_delays_nearly_tie`` (tests/arcs.rs) has delays 0.1% apart and transitions fourfold, where the old rule reads 59 times the bound. ``a_supply_at_or_below_zero_is_refused_before_any_deck`` (tests/predict.rs) checks that the folder stays empty.
   * - 2
     - A midpoint test that only finds some miss does not kill a mutant that takes the wrong neighbouring row.
     - medium
     - The midpoint check is now the function ``midpoint_errors``, and ``midpoints_are_compared_with_the_mean_of_their_own_rows`` asserts the error of every slew and load interval of a 3 by 2 table whose rows all differ.
   * - 3
     - The plan left out the closing steps of the issue (a clean commit, signoff's arcs check, the pending rows, CI).
     - high
     - Done as listed in the issue's closing note.
   * - 4
     - A NaN member must never read as met, in either order.
     - high
     - ``largest`` gives NaN when any member is NaN, in either order (``largest_keeps_a_nan_in_either_order``). Every worst and gate in the scoring already takes NaN as a miss. A failed deck never gives a value, because a batch with a failed deck fails.
   * - 5
     - The axis midpoints and cell centres see only part of the bend where two states cross. In one dimension a 2.48% peak reads 1.28% at the midpoint.
     - medium
     - Not built. The flight flow run at commit afe6819 (reports/flight-tt.md) shows the case: xnor2_1 B default reads 1.137 of the bound at a cell centre at flight_1p20V_125C, where its two states read at most 0.289 there. The arc was left out (pending rows ``ebcor:flight:arc:sg13g2_xnor2_1/B/default`` and ``ebcor:rule:default_bend_between_checks``) until the bend check was built; both rows are removed, see the section on default-arc bends below.
   * - 6
     - The crossing of two states moves with supply and temperature, and refinement looks at two points only.
     - low
     - The same pending row. The xnor2_1 slew axis is at its budget of 13, so no split is left for it in any case.
   * - 7
     - The histograms and the gate counted different default entries.
     - medium
     - One predicate is used. A default entry is unseen by a selection unless every member row was simulated by it, and the histograms count the entries that both selections left unseen. The uniform subsample is scored with its own simulated rows. The linear-scaling baseline works on stimuli only and has no default arcs.
   * - 8
     - The mapping check would count a NAND2 that lost one input's arc.
     - medium
     - Already met. A cell plays a role only if every input has a timing arc to the output (src/mapping.rs).
   * - 9
     - Chains of a cell that is not written cannot be linked by OpenSTA.
     - medium
     - The flow builds chains only of the cells that the libraries hold.
   * - 10
     - Stale rows would linger.
     - low
     - Already met for arc rows. The flow now owns the ``NAME:liberty:CELL/`` rows of its cells too, and fails on one that stands for no miss.
   * - 11
     - A temperature that is no number, infinite or -0 was accepted.
     - medium
     - Refused before any deck, with a temperature below -273.15 C. A temperature of -0 is written as 0.
   * - 12
     - The ends of the span, a single training temperature and an empty training set.
     - low
     - The span is taken from the training points as parsed, ends inside. An empty set flags both axes. A flow needs at least three training supplies and temperatures.
   * - 13
     - A miss at one process would take an arc out at every process.
     - low
     - No other process is trained yet. It belongs to the ss and ff issue (pending row ``ebcor:rule:omission_per_process``).
   * - 14
     - Which output edge keys a non_unate default.
     - low
     - Every entry is keyed by output edge (cell_rise and rise_transition are the output's rising edge), and ``non_unate_default_takes_each_quantity_from_its_largest_state`` has one positive and one negative member.
   * - 15
     - Omission must count the cell-centre error too.
     - medium
     - Already met. An arc is left out on the worse of its on-grid and cell-centre errors.
   * - 16
     - The on-grid claim holds, and off the grid a default of two exact crossing states can read 20 ps against 15 ps.
     - low
     - ``a_default_that_bends_where_its_states_cross_fails_its_midpoint`` (tests/refinement.rs) has that case, 10 times the bound at the midpoint while both states are exact.
   * - 17
     - A split caused by a default arc changes the cell's grid and its decks.
     - low
     - In the flight flow run at commit afe6819 one grid changed. xnor2_1 keeps 13 by 12 points, with the slew 38.1 ps replaced by 407.25 ps.

Two faults were found when the flight flow first ran with the default arcs written, in runs on the change before it was committed (the same model code as commit afe6819, with the older tcl/time_paths.tcl and SDF check). No reviewer took part.

- The chains tie their side inputs, but OpenSTA still timed each stage with the default arc beside the `when` arc that holds, so a chain took the slowest side state. The a21oi_1 B1 chain with A1 and A2 low read +15.74% at verify_1p55V_110C, and the xnor2_1 A chain with B high read +11.78% at verify_0p95V_m30C. tcl/time_paths.tcl now disables, in the chains, each edge without a condition between two pins that also have conditional edges. OpenSTA's own switch ``sta_cond_default_arcs_enabled`` was tried first, but it also dropped the plain arcs of a21oi_1 A1 and A2, whose chains then found no path. Test ``a_chain_with_tied_side_inputs_leaves_the_default_arc_out`` times a hand-made xnor chain whose default arc is 0.1 ns slower, and a chain through a pin that has only a plain arc. The adder keeps OpenSTA's default settings, so its figures hold the spread between xnor2_1 side states. Each adder path is now also timed under its own vector, and the pending row ``ebcor:rule:path_side_states`` is removed (section on default-arc bends below).
- OpenSTA's write_sdf gives a non_unate arc one delay for each output edge, taken from one of the two input edges, so the adder's SDF round trip at flight_1p00V_m55C read 1.08894 ns against 1.08816 ns, with the other edge at the start pin. A difference on a path through a non_unate pin is now a miss that must stand in signoff/pending with its figure in ps (``ebcor:flight:sdf:POINT``), and a difference elsewhere still fails the flow. Tests ``sdf_difference_through_a_non_unate_pin_is_a_listed_miss`` and ``sdf_miss_is_found_on_either_path_and_is_unsigned``.

A mutant probe of the new code (67 hand-made mutants in src/cells.rs, src/stages.rs, src/flow.rs, src/paths.rs and src/main.rs, drawn by a helper on a copy) left 24 survivors. Four were judged equivalent, for example taking the largest over all members rather than over the members after the first. The helper's list of the four was lost when the machine stopped, and three were found again by reading the code: ``largest`` now folds over every member, ``unseen_by_both`` no longer tests for an empty row list that ``all`` already covers, and ``stimulus_entries_count_one_row_entries_only`` kills a count that takes entries with no rows too. The fourth is not known again (pending row ``ebcor:review:default_arc_mutants``). Tests from hand calculations were added for the others: the order of the midpoint requests, the length checks of ``largest_each`` and ``default_table`` in both orders, the label of a stimulus arc, the full extrapolation flag, the own ``sdf`` and cell keys, a cell left out beside a kept one, an infinite supply, the SDF figure on either path and under a hierarchy, and -0 C on the command line, which is now written as 0 C by ``command_point``. The histogram predicate was lifted out of the verification into ``unseen_by_both`` and is tested on its own. The probe also pointed at an empty grid axis, which now fails with an error, and at an empty training set, whose flag now says so in words.

Review of the slow and fast corners
-----------------------------------

Rows 17 and 18 of the design's own review are why ss and ff are trained from the start and why all 17 libraries are to be committed.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - Finding
     - The part that covers it, and the run
   * - 17
     - The ff kit corner lies outside every tt snapshot. inv_2 at ff, 1.65 V, -40 C pulls down 1,360 uA at half supply against 1,197 uA at the fastest tt column (1.65 V, -55 C).
     - ``ebcor train`` trains ss and ff at the 20 points of the flow's own grid and joins their snapshots to the tt ones in one joint basis, which serves every ss and ff target (tests ``the_joint_training_takes_each_process_at_its_own_rule_and_block`` and ``the_joint_basis_rebuilds_either_process_and_the_own_basis_does_not`` in tests/corners.rs). The verification at the eight ss and ff points and the tt-basis comparison are built, but no flight run with ss and ff has finished yet, so no figure of the joint basis is measured (pending rows ``flight:liberty:CORNER/present`` of the eight ss and ff corners).
   * - 18
     - Only the nine tt libraries were to be committed, so OpenSTA never reads the ss and ff files in CI.
     - signoff/flight.toml is to list all 17 corners with their files. Until the ss and ff files are committed, their corners stand in signoff/pending and CI accepts a flight verdict of SIGNOFF OPEN only on those eight rows.

A review of the plan, made before the corners were built by a reviewer with the issue and the design, reported four findings. Its record was lost when the machine stopped before they were written here, and they are not known again. The built code was therefore given to a second reviewer, below.

The time-step study of the flight flow, in the run "flight flow c574aad19d1d commit 3c6712fbdcea", settled on a rule for each process at its own extreme training points. tt settled on 80 steps per edge (reltol 5e-5), where halving the step moved the worst entry by 0.105%. ss and ff each needed 160 steps per edge (reltol 2.5e-5). At ss, going from 80 to 160 steps moved a21oi_1 B1 (A1 high, A2 low) by 0.367% at 1.65 V, 150 C, 2.5074 ns and 1 fF, and going from 160 to 320 steps moved it by 0.142%. At ff the move from 80 to 160 steps was 0.314% at nand3_1 B (A and C high), 1.65 V, 150 C, 1.263 ns and 1 fF, and from 160 to 320 steps it was 0.096%. Each limit is 0.3%. Every ss and ff deck therefore runs at twice the steps of a tt deck.

Review of the built process corners
-----------------------------------

The built code at commit 3c6712f was given, with the issue and the design, to a reviewer who had no part in it. The reviewer read the model, training, prediction, verification, time-step, flow, pipeline, report, deck and Liberty code, the flight flow file, the sign-off configuration, the pending list and tests/corners.rs. It ran 7 short ngspice decks of its own and the ``signoff validate`` and ``signoff run --only liberty`` commands on a copy. It did not build or test the code. The figures in the second column are the reviewer's runs or hand calculations.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 54

   * - #
     - Finding and failing case
     - Severity
     - What was done
   * - 1
     - signoff/flight.toml named eight ss and ff files that lib/flight does not hold, and the eight ``flight:liberty:CORNER/present`` rows had been removed before the files existed. ``signoff run signoff/flight.toml --only liberty`` printed "there is no file lib/flight/ebcor_slow_1p08V_125C.lib" and ended in SIGNOFF FAIL.
     - high
     - Accepted. The eight corners carry no file in signoff/flight.toml and stand in signoff/pending again, and CI accepts SIGNOFF OPEN for the flight libraries only while no other flight row stands. The rows and the files change together in the commit that adds the files.
   * - 2
     - The worst corner at ff 1.20 V took the larger value, as for setup, while ff and the highest supply are where hold is signed off, and hold is worst at the faster corner. inv_2 cell_fall at 96.6 ps and 23.4 fF, ff 1.20 V, read 68.89 ps at -55 C and 66.04 ps at 125 C, so the report named cold where hold needs hot.
     - medium
     - Accepted. Each ``[inversion] corners`` entry names its check (``setup`` or ``hold``), ff 1.20 V is a hold check in flows/flight.toml, and a hold check takes the smaller value as worst for the direct tables, linear scaling and Ebcor's pick alike. The flow's own flight supplies stay setup checks. Test ``a_hold_check_takes_the_faster_corner_as_worst`` (tests/inversion.rs) uses the reviewer's two values in both orders, and a missing or unknown check fails to load.
   * - 3
     - The joint basis scales every row by the tt tolerances, so one scaled unit is 0.46 of the bound at ss (0.90 V, -55 C) and 1.63 of the bound at ff (1.65 V, -55 C) for the same inv_2 entry, and the SVD weighs an ff error about 12.6 times less than an ss one. No failure was shown.
     - low
     - Not changed. The verification at the eight ss and ff points measures each process against its own bound, and an arc that misses there is left out of that process's libraries. A weighting of each process's block is not built (pending row ``ebcor:rule:joint_process_weighting``).
   * - 4
     - A stale joint basis was accepted. Training saved model.json before the ss and ff training and the joint files only at the end, so a training stopped in between left a new own basis beside old joint ones, which the stage commands then used. A basis file whose step rule differed from the study was also accepted.
     - medium
     - Accepted. Training removes every basis file of the flow before it starts. ``Run::models`` requires each joint basis to come from the same training run, kit digest, stimuli and grids as the own basis, and the stage commands check each basis's rule against step.json. Tests ``a_stopped_training_leaves_no_old_joint_basis``, ``the_run_loads_only_bases_of_one_training`` and ``a_basis_at_another_step_rule_fails`` (tests/corners.rs).
   * - 5
     - No test went through ``Run::models``, so deleting its ``check_basis`` call left every test green.
     - low
     - Accepted. ``the_run_loads_only_bases_of_one_training`` writes a model_ss.json that serves ff into a run folder and expects the load to fail and name the file.
   * - 6
     - Capacitance decks take the flow file's step rule (40 steps per edge, reltol 1e-4) at every process, while arc decks take the studied rule of their process. No error was shown.
     - low
     - Not changed, because the tt capacitance decks would change with it and the tt libraries are to stay as they are. Pending row ``ebcor:rule:capacitance_step_rule``.
   * - 7
     - The report gave no DEIM indices of the joint basis, and the xnor2_1 B default row said "left out of every library", which per-process omission has made untrue.
     - low
     - Accepted. The family table lists each family's DEIM entries by stimulus, slew and load, in the order of their choice (test ``the_family_table_names_each_deim_entry``). The row now says that the arc is left out of the tt libraries.

The reviewer also checked and found sound the selection of a basis and of the deck corner by the target's process, the order of the snapshot columns and the interior offsets of the joint basis, the tt-basis comparison, the omission of arcs and cells for each process, the operating_conditions and nom_process of the Liberty header (process 1, as in all six of the kit's libraries), the worst corner at ss 1.00 V, and the time-step rule of every stage. Its runs of the flow's nand3_1 check entry at ff, 1.05 V, 60 C moved by at most 0.019% between 40 and 80 steps per edge.

A mutant probe of the change at commit 6d9db55, drawn by a helper on a copy, gave the tests of commit 3c6712f: the joint training on a one-inverter flow, the tt-basis comparison at a joint target only, the step study of each process at its own extreme points, the step rule of a paths point, and the ss worst corner scaled from its base with the joint basis. One survivor was judged equivalent. The helper's list of mutants was lost when the machine stopped, so their number and the equivalent one are not known again.

Default-arc bends and adder paths under their own vector
--------------------------------------------------------

Row 23 of the design's own review is why every default table is checked for bends in every written library, at the library's own point.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - Finding
     - The part that covers it, and the run
   * - 23
     - A bend check at the refinement points misses the bend that motivated it. xnor2_1 B default at 1.6 fF: its two states cross between 38 and 97 ps of slew at 1.65 V, 150 C, between 135 and 174 ps at 1.20 V, 125 C, and not below 329 ps at 0.90 V, -55 C.
     - The bend check of src/bend.rs, which the Liberty writer applies to every default table that it writes, at the point of the library, verification points included, and which the unseen-point score applies to every default arc whose values are all numbers (a subsample rebuild with a singular basis leaves values that are no number, and is scored on the plain grid) (tests in src/bend.rs, and ``the_default_arc_is_scored_at_cell_centres_on_its_written_bend_points`` in src/score.rs). In the run "flight flow ce32460bb7c7 commit dae246e32bd5" of flows/flight-tt.toml (reports/flight-tt.md), 3 to 5 of the 24 default tables of each of the nine tt libraries gained index points, 3 to 7 points a library, and the worst bend written is 0.995 of the share (xnor2_1 B default fall_transition at typ_1p20V_25C), where it was up to 3.162 before. xnor2_1 B default reads at most 0.668 of the bound at a cell centre over the seven verified tt points, against 1.137 at flight_1p20V_125C in the run at commit afe6819, all 28 arcs are written at every tt point, and signoff's arcs check of the nine libraries passes 2151 items, 72 more than with the libraries before. The eight ss and ff libraries wait for a flight run with ss and ff (pending rows ``flight:liberty:CORNER/present``).

The check compares the lookups on the eighths of each grid interval, edges included, and adds the crossings of the side states along the axis that leaves the smaller bend, at most 8 points on each axis. A crossing on a diagonal of a grid cell is followed by no axis line, and fills the sub-grid with 7 points on each axis (pending row ``ebcor:rule:bend_between_sub_grid_points``). The grid stage is unchanged: it still checks each default arc at the midpoints and cell centres of the refinement points, so that the grids, and with them every cached deck, stay as they were.

A table that gains points is written with a template of its own size, which is the writer's rule for every table. A probe on this machine also gave a committed flight library's xnor2_1 A default cell_fall a 14-point index_1 under its 13 by 12 template, with a script that inserted one interpolated row; OpenSTA 3.1.0 and Yosys 0.69 read that file with no warning.

One fault was found while the timing under each vector was built, before it was committed, and no reviewer took part. Under ``set_case_analysis``, OpenSTA 3.1.0 lists as disabled by a constant the default arc of a pin whose side inputs are constant and the arcs of a constant input, each with no ``when``, and it still takes the slew at their output from them. In a hand-made inv_2, xnor2_1 A and inv_2 path with B high, the last stage took the slew of B's arc from its own 0.1 ns ramp, and the path read 0.15 ns where the tables give 0.129375 ns. tcl/time_paths.tcl now disables, in this mode, every edge that report_disabled_edges lists as constant, as it already did for the edges with a false ``when``. The test ``under_its_vector_a_path_takes_its_when_arc_and_by_default_the_larger_state`` (tests/paths.rs) holds both hand values and the default timing of 0.16 ns.

The random mutant draw of the review after issues 9, 14 and 15 (seed 20261224, 30 mutants) left six survivors, each now handled:

- ``runs + hits`` in the deck count of a prediction: ``a_prediction_counts_each_deck_it_asks_for_from_an_empty_and_a_warm_cache`` (tests/corners.rs) predicts inv_2 three times and expects 3 decks each time, run or cached, which kills the mutant on either line.
- ``&&`` to ``||`` in the Liberty comment opener: ``a_slash_or_a_star_outside_a_comment_stays_in_its_word``.
- ``==`` to ``!=`` in the arc order: the sort is ``in_input_order``, tested by ``arcs_follow_the_cells_input_order``.
- ``>`` to ``>=`` in the singular-value limit of the sampled basis: ``a_singular_value_at_the_rounding_limit_is_zero_and_one_just_above_it_is_not`` on a diagonal basis at exactly 2 epsilon and at 3 epsilon.
- Inverted bits in the mapping's tabulation: equivalent. The table is a list of input vectors with the function's value, and the role check holds for every pair in any order, so inverting the bits of the loop counter runs the same vectors in another order.
- The 1e-12 tolerance of ``middle_row``: a grid value 0.5e-12 off the kit's middle is the same point and one 2e-12 off is none (``middle_row_is_the_kit_grids_middle``), which kills a tolerance ten times larger or smaller. ``<=`` against ``<`` is judged equivalent, because no grid value lies exactly 1e-12 from the kit's.

A hand draw of 28 mutants of src/bend.rs left 11 survivors at first. Tests from hand calculations were added (the sub-grid of eighths, bends on both outer edges, the tie of the worst bend, the limit of points on an axis, three lines through one point, a one-point axis, points within a billionth), and 4 survive. Three are judged equivalent: a bend is never negative, because bilinear weights inside a cell are not negative, so dropping ``abs`` changes nothing; two lines that touch at an end give a break at a point that the axis already holds; and no constructed case lands exactly on 1.0 share. The fourth takes the load axis on a tie of the two axes, and gave the same tables in every case constructed, the symmetric anti-diagonal one included (pending row ``mutant:src/bend.rs:184``).

Grouped ngspice runs
--------------------

Rows 26 to 30 of the design's own review concern the groups, in which the decks of one circuit run as entries of one ngspice process.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - Finding
     - The part that covers it, and the test
   * - 26
     - An ``alter`` of a wrong source name keeps the previous ramp.
     - Every entry sets its load and its ramp, naming the source of its own deck (``alter @vA[pwl]``), and measures its own input slew, first-edge and second-edge times and prints its load back. ``an_alter_of_a_missing_source_fails_its_entries`` (tests/groups.rs) alters ``vin`` in a group of two slews. Both entries fail on the error line in their own sections, and with the error lines taken out of the log the second entry still fails on its slew (18.6 ps, not its own 300 ps). ``grouped_entries_equal_their_single_decks_in_both_orders`` holds two slews whose delays differ.
   * - 27
     - An aborted ``tran`` leaves the previous plot for ``meas``.
     - ``destroy all`` before every entry, and a begin marker before it. ``failed_and_unsettled_entries_run_again_alone`` gives one entry a stop time that ngspice refuses (``TSTOP is invalid``). That entry fails alone and gets no value, and the other entries keep values equal to their single decks.
   * - 28
     - The pool cannot tell which entry failed.
     - Every group runs with ``-o`` into one log, read section by section between the markers. Values come from the ``meas`` lines. The tests in src/group.rs read hand-made logs: an error in one section fails that entry alone, a truncated or missing section fails its entries, and an error outside every section, a skipped, nested or stray marker, or a section past the last entry fails the group.
   * - 29
     - Leftover ``.tran`` and ``.meas`` lines, and no ``quit``.
     - The group deck holds no ``.tran`` or ``.meas`` line and ends its block with ``quit`` (``group_deck_sets_each_entry_and_quits``), and a name printed twice in one section fails the entry (``garbled_sections_fail_their_entries``). The equality test runs five inv_2 entries with three loads, two slews, two stop times and two maximum steps as one group in two orders, and every measurement equals that of its single deck.
   * - 30
     - The group deck is never hashed, and no planted fault runs it.
     - Groups are built from the entries' own single decks, whose text apart from the load, pwl source, ``.tran`` and ``.meas`` lines must be byte-identical, and each value is stored under its own single deck's key. ``decks_that_differ_in_temp_are_refused`` names the differing ``.temp`` lines in both orders. ``temperature_pair_runs_as_two_groups`` runs the sign-flip pair at 0.90 V (inv_2 cell_fall at 96.6 ps and 46.8 fF) with a second load, as one group at each temperature. It reads 185.747 ps at -55 C and 165.403 ps at +55 C, equal to the single decks. Both lie 0.13% above the 185.5 ps and 165.2 ps of the design, and the test holds them to the step rule's 0.3%. The sample flow in CI runs grouped, and signoff's planted faults run on its libraries.

A reviewer was given only the issue, the design's section "Deck writer and job pool", one arc deck and the style rules, and probed ngspice 45 on this machine. It found that five entries in two orders, twelve random entries in three orders and an entry after an aborted one all matched their single decks on every printed digit, that ``alter @vA[pwl]`` gave the netlist's numbers for all 409 values tried, and that ``destroy all`` also clears measurement vectors. Its six findings were accepted:

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 48

   * - #
     - Finding
     - Severity
     - What was done
   * - R1
     - With the marker echoed after the alter lines, as the design orders them, an alter error falls in the previous entry's section. That entry then fails, and the entry itself returns the previous entry's values with no error line, caught only by the slew check, which does not see the pulse width.
     - high
     - The begin marker is echoed before ``destroy all`` and an end marker after the printed load, and text between sections counts as outside every entry. Each entry also measures the time of its second input edge (``ramp_and_load_limits_are_relative``, ``a_falling_first_edge_is_checked_falling``).
   * - R2
     - ``alter cload`` reads a number that can lie one bit from the parser's value of the same text. 80 of 201 random loads differed, and 2 of 160 grouped entries changed a printed digit of ``settle_first``. A probe of 300 loads of six decimals in pF gave 215 that differ, 18.374 fF among them, by -3.2e-30 F.
     - medium
     - The group deck holds one reference capacitor for each entry's load (``cref1 0 0 0.018374p``), read by the netlist parser, and the entry sets ``alter cload = @cref1[capacitance]``. Each entry prints the difference of the two, which must be exactly zero. The equality test includes 18.374 fF, and with the load altered from its text it fails.
   * - R3
     - An aborted transient says only ``Timestep too small`` and ``tran simulation(s) aborted``, and the measurements after it read its own partial plot.
     - medium
     - A line with ``Timestep too small`` or ``aborted`` fails the entry (``garbled_sections_fail_their_entries``).
   * - R4
     - An exact comparison of the input slew and load with the index fails entries needlessly (19.3 ps read as 1.930002e-11 s).
     - low
     - The slew, both edge times and the load are compared to 1e-4 of the value, with cases just inside and just past it in both directions.
   * - R5
     - The design does not say what a killed group gives. A killed log ends on a line boundary with no closing line, and the exit status is 137.
     - low
     - A non-zero exit fails the whole group, and every entry runs again alone. A missing or truncated section fails its entry.
   * - R6
     - A warning on stderr lies in the previous entry's section, and the design does not say whether a group failure counts as an attempt.
     - low
     - Single runs and group sections treat warnings alike, as no failure. A group failure is no attempt: the entry runs its first attempt again alone, and an entry that does not settle in its group goes on to its second attempt alone.

The reviewer did not probe capacitance or truth decks, path decks, groups of 32 entries or any timing.

A helper drew 25 mutants of the group code (src/group.rs, ``spice_number`` and the group functions of src/pool.rs, seed 2023) at commit 7b776fa and ran the unit tests and tests/groups.rs on each. 16 were killed and 9 survived. Tests were then added for six of the survivors: a load of 0 F or -10 fF, a ``.meas`` line without a name, a deck with one more shared line than the first entry's (9 against 8), a measurement printed as ``nan`` (``decks_that_cannot_be_entries_are_refused``, ``a_deck_with_one_more_shared_line_is_refused``, ``garbled_sections_fail_their_entries``), and a complete log from a run that exits 1 (tests/group_exit.rs, with a stand-in for ngspice on PATH). The progress rule moved into a function of its own and is tested at 21 groups (lines at 2, 4 ... 20 and 21), and ``split_sizes`` is tested down to groups of one. The mutants were not drawn again after these tests. One survivor is judged equivalent: the log is removed before each run, but ``ngspice -o`` starts its log afresh, which the tests show by running two groups in one folder.

Distinct adder paths
--------------------

OpenSTA lists one pin path once for each arc that it can take through a cell with conditional or default arcs. In reports/paths.md of the run "flight flow ce32460bb7c7 commit dae246e32bd5", the 35 adder rows of the seven flight points held three distinct paths, so each point's five simulated paths were fewer than five. The paths stage now merges OpenSTA's rows by their pins and edges, keeps each path's largest arrival as OpenSTA's default timing with the arrivals of its other rows beside it, and simulates the first five distinct true paths. It asks OpenSTA for the 200 slowest rows. On the committed flight libraries the five distinct true paths and the false paths before them took 32 to 36 rows at each point, of which 22 to 25 repeated an earlier path. The path gate also fails a point whose compared adder paths are not five distinct ones. Tests ``a_pin_path_through_two_arcs_of_one_cell_counts_once_with_its_larger_arrival`` (rows in both orders), ``five_distinct_true_paths_are_taken_past_repeats_and_false_paths``, ``four_distinct_true_paths_fail_with_their_names`` and ``path_gate_needs_five_distinct_adder_paths`` in tests/paths.rs. This is a repair of the paths stage. The design was not changed, so no reviewer was asked.

The survivors of the random mutant draw with seed 20261226 (30 mutants, 25 killed) each have a test that kills it. Each test was run with the mutant applied to a copy of the file and failed:

- ``c * supplies.len() + i`` to ``c / supplies.len() + i`` in the path sweep of the inversion stage. The indexing moved into ``path_sweep`` unchanged, and ``each_swept_path_keeps_its_own_differences`` (tests/inversion.rs) sweeps two paths whose hot-minus-cold differences are +1, +2, +3 ps and -5, -6, -7 ps, in both orders.
- ``a.cell == info.name`` to ``!=`` in the Liberty writer of a prediction: ``each_written_cell_holds_only_its_own_arcs`` (tests/corners.rs) writes inv_2 and buf_8, each with one arc from A, at 0.11 ns and 0.22 ns, and each cell must hold one timing group with its own values only.
- ``chars.get(k + 1)`` to ``chars.get(k - 1)`` in the Liberty tokenizer: ``a_word_ends_where_a_comment_follows_it_directly`` reads ``abc/*x*/ ;`` as the word abc and a semicolon. Under the mutant the tokenizer no longer ends, and the test process is killed.
- The '-' in the decks column of a basis that was not rebuilt at every point: ``a_joint_process_not_rebuilt_from_the_own_basis_at_every_point_says_so`` (tests/corners.rs) requires the row's whole text.
- ``after > 1.0`` to ``>=`` in the bend check, which the bend issue judged equivalent: ``a_bend_of_exactly_the_share_gains_no_point`` builds two side states that cross at 0.5 ns with dyadic values, so that the bend is exactly 1 ns against a share of exactly 1 ns (0.4 times 5% of 50 ns). The table keeps its grid, and one more nanosecond of spread gains the crossing.

Greedy ss and ff snapshots
--------------------------

Rows 31 to 35 of the design's own review (its sixth review) came with the sections on greedy snapshots, runs of one process and the leakage merge. Each row is given here with what covers it in this project.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - #
     - Finding
     - Severity
     - Fix in the plan
     - Covered by
   * - 31
     - The order choice can cut a snapshot's own direction when it is judged at the unchosen candidates only.
     - high
     - The order is judged in every round at every candidate, a snapshot over all its rows, rebuilt from its own DEIM values. At most 8 snapshots, and never fewer than four unchosen candidates.
     - ``a_snapshot_outside_the_span_keeps_its_own_direction`` (tests/greedy.rs): judged at the unchosen candidates alone the order is 2 and cuts the snapshot, judged at the snapshot too it is 3. ``the_count_limit_stops_at_eight_snapshots_and_names_the_worst`` and ``at_least_four_candidates_stay_unchosen``.
   * - 32
     - A family at its floor runs the loop to the cap.
     - medium
     - The loop stops for a family when a snapshot lowers the others' worst check error by less than a fifth, and the tt leave-one-out error is reported beside it as the floor.
     - ``noise_at_every_candidate_stops_after_one_snapshot`` and ``a_snapshot_must_lower_the_others_worst_by_a_fifth`` (0.799 and 0.801 of the earlier worst). In the sample flow the ss training stopped at the floor of cell_rise and rise_transition after three snapshots (report, section Process corners).
   * - 33
     - The ss and ff budgets were counted at the tt rate and without the later rounds.
     - medium
     - Budget rows corrected, a run of one process stated as 2.5 to 3.2 h on 8 cores from an empty cache, and the flight sign-off step timed on 2 cores before the corners land.
     - The sample's ss decks and CI step time in the README. A flight run of one process has not finished here (pending rows ``flight:liberty:CORNER/present``).
   * - 34
     - The grid is accepted at tt only.
     - medium
     - A run of one process starts with the cell-centre acceptance at that process's extreme points. A miss stands in pending as a grid row of that process, and the verification gate decides.
     - ``process_acceptance`` in src/stages/grid.rs, run by ``ebcor train`` before each greedy training. In the sample flow all three cells miss at ss (rows ``ebcor:sample:grid:ss:CELL``), and the unseen-point gate at slow_1p00V_m55C is met on and off the grid.
   * - 35
     - The leakage merge is not idempotent and hides its gaps.
     - medium
     - The merge replaces the leakage groups and the leakage-run line; series at every pair of process and supply of the libraries; a library not covered stands in pending.
     - Not built: the moment expansion and the merge come with issue 34 (pending row ``ebcor:release:moment_expansion``).

No reviewer was asked for this change, because it builds sections of the design that its own sixth review already covered. The hand calculation of a check error (``the_joint_training_takes_each_process_greedily_at_its_own_rule`` in tests/corners.rs) runs on a one-inverter flow with ngspice at ss, orders up to 2, and not on a candidate of the sample flow, because the tests run before the sample flow in CI. It solves the DEIM system by Gaussian elimination written in the test, from the stored basis, the candidate's DEIM values and its direct value, and requires the reported figure within 1e-9. The same row's error with the bound of the tt value at that point differs from it by more than 0.1%.

A helper drew 20 mutants of src/greedy.rs (seed 20261225, from 91 sites that it listed by reading the file) at commit c71ca93 and ran tests/greedy.rs, the unit tests and the ngspice tests of the joint training in tests/corners.rs on each. 17 were killed. Three survived, and none is equivalent, so each now has a test that the helper's input or this project's run showed to fail on it: the count of decks for full tables at every candidate (``the_decks_are_counted_against_full_tables_at_every_candidate``), a check error exactly equal to the share (``a_check_error_equal_to_the_share_meets_it``), and a drop of exactly a fifth in the others' worst check error (``a_drop_of_exactly_a_fifth_is_enough``, whose two values were found by a search over units in the last place and are checked for the equality first). The mutants were not drawn again after these tests.

Design-rule limits
------------------

The flight libraries carry none of the kit's design-rule attributes, and no timed chain has a net of more than one input. The README, section Flight flow, states the kit's limits; pending row ``ebcor:rule:design_rule_attributes``.
