===========================
weave-ladder: design review
===========================

The plan had three reviews, by reading and small numeric models. DR-01 to DR-13 came before any
work, DR-14 to DR-18 with the gain cell's work orders, and DR-19 to DR-23 with the work orders
for the operating ranges, layout, extraction and views. The blocks were reviewed as they were
built. WL-01 is the project's own finding on dac6's layout and DAC-01 to DAC-19 are the review
of dac6 (the tool run on bad inputs as a new user would, the characterisation read, the
extracted cell measured in ngspice). R2-1 to R2-3 are the cases of a second reading of the plan
for the gain cell, GC-01 to GC-10 the review of the gain cell's schematic just outside its locked
corners, and TL-01 to TL-06 the review of the tool's structure and its bad inputs (both
2026-12-23). Each row gives the case as the review found it, the fix or why there is none, and
what covers it today. A row of signoff/pending named there is a case that still fails or a part
not built yet.

Severity is judged from the failing case:

blocking
    Left alone, it makes a locked row, a planted fault, sign-off or CI come out wrong (a good
    design fails or a bad one passes).
major
    A wrong or lost result outside the locked rows (an operating range, an own check, a user's
    run), or a deliverable that can't be built as planned.
minor
    It costs margin, time or clarity, and no result is wrong.
none
    The case was checked and held.

.. list-table::
   :header-rows: 1
   :widths: 7 30 8 30 25

   * - id
     - failing case
     - severity
     - fix (or the reason for none)
     - covered by
   * - DR-01
     - With the kit's xschemrc, xschem writes a cell's netlist as a plain deck with no
       ``.subckt`` line, into ``simulations/``. LVS and the benches then find no cell.
     - blocking
     - Cells are netlisted with the top level as a subcircuit, into a build folder the
       project names. A test checks the ``.subckt`` line against the symbol's pin order.
     - ``tests/test_netlist.py::test_subckt_line_and_pin_order``;
       ``tests/test_ota_netlist.py::test_subckt_line_and_pin_order``;
       ``tests/test_gaincell_schematic.py::test_subckt_line_and_pin_order``
   * - DR-02
     - The ladders alone give a gain sigma of 0.02 dB, but the two output copies add 0.09 to
       0.21 dB at every code. Near 0 dB, 20 % of the gain allows only 0.055 dB, so the
       prediction test fails a correct cell.
     - blocking
     - The copies' mismatch is added in quadrature to the gain sigma, the gain is judged as a
       linear ratio, and the step sigma stays ladder-only. This did not fully hold: the whole
       cell's step sigma is over-predicted by 1.21 to 1.38 x at 7 codes, and those codes are
       listed as misses.
     - ``make check-predict``;
       ``tests/test_predict.py::test_passes_on_the_committed_design_and_monte_carlo``;
       ``tests/test_predict.py::test_a_listed_cell_miss_fails_nothing_and_a_holding_one_is_reported``;
       pending ``weave-ladder:predict:step`` and
       ``weave-ladder:miss:predict_cell_sigma_step_db_dN`` for N = 26, 30, 38, 40, 46, 48, 49
   * - DR-03
     - The kit adds a dW of 4 nm and a dL of 2 nm to every device, and these don't scale with
       area. At W = 2.5 um the width term alone is 42 % of the variance, so a 1/sqrt(WL) fit
       predicts 13 to 44 % low.
     - blocking
     - sigma_beta^2 = A^2/(WL) + S_W^2/W^2 + S_L^2/L^2 is fitted on a 4 W x 5 L grid, with a
       device's sigma taken as the pair's over sqrt 2. 5 of the 96 geometry and quantity pairs
       fall outside their 95 % interval, about what chance gives, and are listed.
     - ``tests/test_mismatch.py::test_committed_data_fit_again_to_the_committed_record``;
       ``tests/test_mismatch.py::test_every_geometry_in_its_interval_or_listed_as_a_miss``;
       pending ``weave-ladder:miss:mismatch_*`` (5 rows)
   * - DR-04
     - With the square root inverted in both the fit and the prediction, the fit crosses the
       true law at the grid's mean area. A 25 um2 unit is then only 9 % off, which passes the
       20 % test.
     - blocking
     - The prediction test also holds the law against the Monte Carlo of the smallest and the
       largest grid geometry (0.5 / 0.5 and 10 / 10 um, 400 x apart in area).
     - ``dac6:faults:sqrt_inverted`` (``make check-predict`` must fail);
       ``tests/test_predict.py::test_law_picks_smallest_and_largest_in_either_order``;
       ``tests/test_predict.py::test_law_refuses_a_range_under_100x``;
       ``tests/test_mismatch.py::test_smallest_and_largest_geometries_within_20_percent``
   * - DR-05
     - With d2 = bitreverse(63 - d1), the signed steps fall to -35.6 dB but the smallest
       absolute step is 3.3 dB. A step row read as a magnitude therefore passes the reversed-d2
       fault.
     - blocking
     - ``step_min_db`` is the signed least step G(d1+1) - G(d1), and a unit test feeds in a
       reversed-d2 table and expects a negative figure. The fault in the layout's wiring waits
       for the gain cell's layout.
     - ``tests/test_gaincell_benches.py::test_the_signed_step_catches_a_reversed_d2_table``;
       ``gaincell:faults:d2_reversed`` (fails ``gaincell:spec:step`` on the schematic);
       pending ``weave-ladder:cell:gaincell``
   * - DR-06
     - A 2.5 x 10 um unit has a tau of about 8 ns. With the three ladders as RC lines, the
       phase margin at d1 = 32 is 29 deg (18 at ss_cold) and the peaking 2.8 to 7 dB, so bw,
       peaking and thd can't all pass.
     - blocking
     - The engine models each unit as an RC line, bounds L_u by its lag at 1.5 MHz and puts
       both dividers into its loop model as RC lines; the loop bench on the real netlists is
       held to it within 20 % and 10 deg at every code and corner. Checked on the schematic
       only until the layout is extracted.
     - ``tests/test_engine.py::test_rc_line_against_lumped_sections``;
       ``tests/test_engine_points.py::test_lag_at_the_engines_worst_point``;
       ``make check-predict`` (the loop's comparisons); ``gaincell:spec:peaking``,
       ``gaincell:spec:bw`` (met on the schematic)
   * - DR-07
     - The loop gain is largest at d1 = 15 to 16, not 13 (feedback transimpedance 8.66 kohm at
       d1 = 15 against 6.98 at 13): peaking reaches 1.35 dB at d1 = 16 while 13, 32, 50 pass.
     - blocking
     - The ac bench runs all 38 codes and reports the worst peaking. The engine sizes the cap
       over a set of codes that includes 15 and 16.
     - ``tests/test_gaincell_benches.py::test_peaking_is_the_worst_code_in_either_order``;
       ``gaincell:spec:peaking``
   * - DR-08
     - In the first sketch, 13 of the 23 elements were single units, and only one of them can
       sit at the centre. The symmetry check then fails the clean design and can't catch a
       swap.
     - blocking
     - Every element has at least two units, placed point-symmetric (46 units in dac6), and the
       check's element is one schematic device. The gain cell's layout and its layout faults
       are still to come.
     - ``tests/test_sizes.py::test_units_per_element_even_and_at_least_two``;
       ``tests/test_layout.py::test_placement_point_symmetric``;
       ``make check-placement`` with ``dac6:faults:swapped_units``;
       ``make check-layout-rules`` with ``dac6:faults:no_end_dummy`` and
       ``dac6:faults:no_guard_ring``; pending ``weave-ladder:cell:gaincell``
   * - DR-09
     - At 27 kohm a unit and 20 uA pp, CD2's input moves by +0.16 / -0.12 V. The ladder's
       inflow saturates near 10 uA, and a copy without a cascode is 1.4 % (0.12 dB) off in
       ratio.
     - blocking
     - The engine solves the transconductor at +-10 uA and refuses a swing that takes a copy
       out of saturation; both copies are cascoded and the thd bench reports CD2's node
       extremes. Over the operating ranges the engine still predicts a negative margin for MNA5
       in 18 cases that the crossings don't show (not investigated).
     - ``tests/test_gaincell_engine.py::test_a_swing_that_saturates_a_copy_is_refused``;
       ``tests/test_gaincell_benches.py::test_fb_is_read_at_d1_32_in_either_order``;
       ``gaincell:spec:thd``
   * - DR-10
     - The row judges the sigma of 40 samples. A trim range of exactly 3 predicted sigmas
       therefore fails about half the time (P = 0.47), and about 0.9 of the time if the
       prediction is 15 % low.
     - blocking
     - The trim's shorter side covers abs(mean) + 4.4 predicted sigmas at every d1, plus the
       gate-current offset at ff_hot. This did not fully hold: at 1.08 V the trim's feed
       current falls with the supply, and the engine puts its reach at 0.64 of that need.
     - ``tests/test_trim_engine.py::test_the_trims_current_for_a_need_by_hand``;
       ``tests/test_trim_engine.py::test_the_committed_trim_holds_its_limits``;
       ``gaincell:spec:trim_range``
   * - DR-11
     - In ngspice at ff 125 C, out plus dump carried 10.16 uA for 10 uA in. The absolute ratio
       at d = 13 was 0.35 dB off (the incremental one 0.04 dB), and the output with no input
       was 30 to 84 nA.
     - blocking
     - dac6's ratios are incremental (two input currents) and the output current with no input
       is reported as ``offset_na``. The characterisation stores gate current, and the trim's
       range includes the gate-current offset.
     - ``tests/test_dac6_dc.py::test_one_point_by_hand``;
       ``tests/test_dac6_dc.py::test_offset_largest_magnitude_signed_either_order``;
       ``tests/test_engine_points.py::test_offset``; ``dac6:spec:ratio_err``
   * - DR-12
     - On two cores, the gain cell's signoff alone could take up to 120 minutes. The
       200-sample prediction Monte Carlo would add about 25 minutes more.
     - major
     - The budget is in core-minutes on two cores; long Monte Carlo runs are committed as
       seeded data, and CI re-runs three seeds and fits again. Did not fully hold: the two-core
       run W6 took 63.1 minutes, over the 60 (56.6 minutes in the run after it, with a shunt in
       place of itl1).
     - CI budget, runs W to W6;
       ``tests/test_montecarlo.py::test_short_form_passes_on_the_committed_data``;
       ``tests/test_mismatch.py::test_fresh_run_gives_the_committed_samples``
   * - DR-13
     - Signoff's lock accepts any row on the locked list. ``gaincell:spec:bw`` could be dropped
       when met and added back when it slips, and would then read OPEN, not FAIL.
     - blocking
     - A check of the project's own fails CI when signoff/pending holds a row not marked
       'tool:' that an earlier commit removed. It also fails where the history can't be read.
     - ``make check-pending``;
       ``tests/test_pending_history.py::test_row_removed_then_readded_fails``;
       ``tests/test_pending_history.py::test_shallow_clone_fails``
   * - DR-14
     - A loop gain of 40 at d1 = 50 costs 0.21 dB. With both dividers at their 0.1 dB limits in
       opposite senses, the gain error is 0.41 dB against 0.3.
     - blocking
     - The engine holds the loop gain at 10 kHz to 100 or more at d1 = 50 at every corner,
       computes the loop error from the complex T, and cascodes both copies. Not fully held:
       the copies' DC ratio is 0.33 to 0.44 % against the 0.15 % asked (their small-signal
       share stays within 0.019 dB), and outside the locked corners the engine predicts a loop
       gain down to 73.6 while the crossings keep the gain error within 0.012 dB.
     - ``gaincell:spec:gain_err``; ``make check-predict`` (the loop's comparisons);
       ``make crossings``
   * - DR-15
     - R_in runs from 1.08 kohm at ss_cold to 2.45 kohm at ss_hot, so ss_hot has 2.27 x the
       node swing and the largest V_dsat in the copies, yet nothing checked it. T spreads 5.1 x
       over the codes.
     - blocking
     - The engine evaluates the input window, headroom, loop gain, phase margin and bandwidth
       at all five corners, and now over the operating ranges too. It names the binding case
       of each, and ngspice and the loop bench check these.
     - ``tests/test_engine_points.py::test_window``;
       ``tests/test_gaincell_ranges.py::test_the_binding_case_of_unequal_values_in_either_order``;
       ``make check-predict``
   * - DR-16
     - If the step is read around the chosen code, a trim with a 3-step gap passes. If the
       average step is used instead, a good trim fails whenever the offset lands in a wide gap
       (37 % of 40-sample x 3-code runs at 0.5 % unit sigma).
     - blocking
     - The residual is taken over the gap of the two codes that bracket the untrimmed offset
       at that d1, and a missing bracket fails. A check of the project's own holds all 31
       steps monotone, with every gap within 0.5 to 1.5 average steps at every d1 and corner.
     - ``tests/test_gaincell_benches.py::test_trim_residual_over_the_bracketing_gap``;
       ``tests/test_gaincell_benches.py::test_trim_without_a_bracket_fails``;
       ``tests/test_trim_steps.py::test_a_gap_just_past_either_limit_fails``;
       ``make check-trim-steps``; ``gaincell:spec:trim_residual``
   * - DR-17
     - Each offset source reaches the output with a different gain: the transconductor's
       times G_vx(d1) x 64/d2, gate leakage times 64/d2, the copies' mismatch times 1. So a
       trim set at d1 = 32 leaves about 450 nA (0.25 step) at d1 = 50 at ff 125 C, and two
       plan documents disagreed on whether the rows use one t.
     - major
     - The rows trim at their own d1, the trim bench reports the residual of one t over every
       d1, and the datasheet is to tell the user to store a t for each d1. Does not hold on
       mismatch samples: worst 1.13 steps over 200 samples (119 within half a step), 0.88 over
       signoff's 40.
     - pending ``weave-ladder:miss:review2_trim_one_code``;
       ``tests/test_gaincell_benches.py::test_one_t_residual_is_the_worst_d1_in_either_order``;
       ``make trim-mc``; pending ``weave-ladder:view:gaincell_datasheet``
   * - DR-18
     - The trim acts where the offset arises, which changes the transconductor's budget and
       headroom after its rows are signed. No work order predicted the transconductor's offset
       or the copies' mismatch.
     - major
     - The engine predicts the input offset for each corner and the output offset for each d1,
       and reserves 5 of the 60 uA and the trim's port (fold nodes f1 and f2, and itrim). The
       trim, its bench and its routine are built.
     - ``tests/test_gaincell_schematic.py::test_the_trim_takes_itrim_into_the_fold_nodes_from_the_t_pins``;
       ``tests/test_trim_engine.py::test_the_trims_step_against_ngspice_at_one_code``;
       ``make check-trim-steps``
   * - DR-19
     - A two-pole estimate of the peaking at ss 125 C, cap bcs, 1.08 V (2.86 dB): bringing it
       to 1 dB needs C_c x 1.79, which takes the bandwidth at ss -40 C from 1.37 to 0.77 MHz.
       The +-20 % ibias tolerance opens a second gap of the same kind.
     - major
     - The engine prints the cap interval of each opposing pair with the levers that could
       close it, and the gate rail was judged on peaking. As the review expected, both
       intervals are empty, the cap takes the largest side the locked rows allow (21 um) and
       the 1.08 V peaking crossings stay listed; a 1.0 V rail sized for its own window came out
       with a lower R at the worst case (not 1.7 x higher), still gave 1.09 dB there and was
       not taken.
     - ``make crossings``;
       ``tests/test_gaincell_ranges.py::test_an_interval_with_no_side_says_so``;
       pending ``weave-ladder:miss:crossing_gaincell_ss_hot_capbcs_1v08``,
       ``weave-ladder:miss:crossing_gaincell_sf_hot_1v08``,
       ``weave-ladder:miss:crossing_gaincell_ff_hot_1v08``
   * - DR-20
     - With the gain cell's rows on the rc-extracted netlist, CI was projected at about
       73 minutes on two cores. The estimate took a 3.3 x slowdown from eight cores to two and
       about 3 x for extraction.
     - major
     - Planned: time one rc run of each bench at the layout's second part and move the
       project's own re-runs to a long tier, dropping no row, corner, sample or fault
       (ngspice's KLU solver was timed and rejected, 299 s against 13.6 s). Not done yet: the
       gain cell is not laid out.
     - CI budget; pending ``weave-ladder:cell:gaincell``
   * - DR-21
     - One commit removed the step-sigma miss rows at d1 = 24, 32, 40 and 44, while d40 and
       d44 stood at 1.150 and 1.159 against the 1.2 bar. A re-run that puts one back over the
       bar would then fail the history check.
     - blocking
     - The history check exempts keys under ``weave-ladder:miss:*``. The d40 miss did come
       back at the operating-range sizes, and it is listed again under its old key.
     - ``make check-pending``;
       ``tests/test_pending_history.py::test_miss_row_removed_then_readded_passes``;
       ``tests/test_pending_history.py::test_non_miss_row_back_beside_miss_row_fails``;
       ``tests/test_pending_history.py::test_look_alike_of_miss_key_back_fails``
   * - DR-22
     - Signoff's lef check covers Metal1 to TopMetal2, and the kit's cmim draws on Metal5 and
       TopMetal1. OBS on the router's layers alone would leave the cap's plates bare, and the
       cover check would fail.
     - blocking
     - Planned: OBS over every metal drawn in the GDS by the kit's LEF layer names, with a test
       whose GDS holds a cmim. Not built yet.
     - pending ``weave-ladder:view:gaincell_lef``, ``weave-ladder:view:dac6_lef``
   * - DR-23
     - A deck gets only .temp, vdd and the corner's parameters, and ss_cold and ff_cold share
       -40 C. A tt model would then pass va_match_corners (under 0.02 dB at 10 kHz), and the
       1 MHz and bandwidth differences would be checked against the wrong corner.
     - major
     - Planned: the va bench as a command bench that writes the corner into its deck from
       SIGNOFF_PROCESS and SIGNOFF_TEMP, with a test that two corners give different figures.
       Not built yet.
     - pending ``gaincell:spec:va_match``, ``weave-ladder:view:gaincell_veriloga``,
       ``weave-ladder:stretch:va_match_corners``
   * - WL-01
     - The first dac6 layout had 1 um out and dump tracks fed from spines right of the array.
       With wire resistance extracted, it showed a 0.141 dB ratio error at ff -40 C (limit
       0.1) and 0.19 LSB of INL; capacitance alone showed only 0.008 dB.
     - blocking
     - The out and dump tracks are 3 um wide, joined by Metal4 spines over the middle of the
       array, and dac6 is signed off with ``parasitics = "rc"``.
     - ``dac6:spec:ratio_err`` and ``dac6:spec:inl`` on the rc-extracted layout;
       ``dac6:pex:wl_dac6``; dac6's design notes, section Layout
   * - DAC-01
     - With no PDK_ROOT, ``make -B`` stopped in xschem (exit 10), and .DELETE_ON_ERROR
       deleted the good netlist. The checks and ``weave-ladder layout`` printed tracebacks.
     - major
     - The Makefile's kit rule stops with one line, and netlists move into place only after
       the netlist check passes. The cli and the checks report a missing kit in one line.
     - ``tests/test_cli.py::test_make_stops_with_one_line``;
       ``tests/test_cli.py::test_make_without_kit_keeps_the_good_netlist``;
       ``tests/test_cli.py::test_missing_kit_is_one_line_and_writes_nothing``;
       ``tests/test_cli.py::test_checks_without_kit_are_one_line``
   * - DAC-02
     - ``make -B PDK=nokit`` exited 0, with ``xdut - wl_dac6 IS MISSING`` in the bench
       netlist.
     - major
     - The kit rule refuses another kit's name. Every netlist passes a netlist check (no IS
       MISSING, every subcircuit defined) before the build takes it.
     - ``tests/test_cli.py::test_failed_netlist_keeps_the_good_one``;
       ``tests/test_netlist_check.py::test_missing_symbol_fails``;
       ``tests/test_netlist_check.py::test_instance_without_subcircuit_fails``
   * - DAC-03
     - With the NWell layer cleared, the layout-rules check printed ``PASS nwell_ring``
       although it had recognised no PMOS.
     - major
     - A design with PMOS whose layout shows none now fails nwell_ring.
     - ``tests/test_layout_rules.py::test_nwell_cleared_is_no_pass``
   * - DAC-04
     - The pending-history check read a key without the NAME:CHECK shape
       (``gaincell drc ...``) as a row.
     - major
     - Such a row is garbled, and the check fails on it.
     - ``tests/test_pending_history.py::test_garbled_row_fails``
   * - DAC-05
     - The sizes file took values the generator can't use. inf gave a traceback, 1e300 ran the
       layout generator out of memory, 0.005 um passed, and a cell name with ``../`` wrote
       outside ``--out``.
     - major
     - W and L are held to the device limits in the kit's technology file. Non-finite values,
       counts out of bounds and path characters are refused with the file and key named, and
       drawn rule values are read from the kit by rule name.
     - ``tests/test_sizes.py::test_kit_device_limits``;
       ``tests/test_sizes.py::test_non_finite_or_absurd_width_fails``;
       ``tests/test_rules_table.py::test_values_are_the_kits_own``;
       ``tests/test_cli.py::test_cell_name_with_path_writes_nothing_outside_out``
   * - DAC-06
     - ``--root . char`` gave an AttributeError traceback, and ``--workers -1`` a ValueError
       traceback.
     - minor
     - Command-line errors are one line, char is a proper subcommand, and there must be at
       least one worker.
     - ``tests/test_cli.py::test_command_line_errors_are_one_line``;
       ``tests/test_cli.py::test_root_before_char_is_taken``
   * - DAC-07
     - A script run outside the clone read another clone's data/char without saying so.
     - major
     - The tool reads data/char of the project root it runs in (or WEAVE_LADDER_ROOT), and
       names the folder on stderr.
     - ``tests/test_cli.py::test_lookup_outside_a_project_fails_naming_the_folder``;
       ``tests/test_cli.py::test_lookup_says_which_folder_it_read``
   * - DAC-08
     - A user's own bench was netlisted while the shell's PDK named another kit. The kit's
       xschemrc stopped part-way, and the cell came out IS MISSING with exit 0.
     - major
     - The project's xschemrc sets PDK=ihp-sg13g2 itself and stops where PDK_ROOT holds no
       kit. The README says how a bench finds the cell and its models.
     - ``tests/test_netlist_check.py::test_user_bench_finds_the_cell_under_another_pdk``;
       ``tests/test_netlist_check.py::test_user_bench_simulates_as_the_readme_says``;
       ``tests/test_cli.py::test_shell_pdk_of_another_kit_is_overridden``
   * - DAC-09
     - A GDS with another database unit was read without a word, with every position 10 times
       off.
     - major
     - The GDS reader refuses any unit other than 1 nm.
     - ``tests/test_extract.py::test_database_unit_other_than_1_nm_fails``
   * - DAC-10
     - The placement, layout-rules, extraction and dc-post helpers lacked cases just past each
       limit, cases in both orders where a worst is picked, and cases with missing or garbled
       input. The extraction had no tests of its own.
     - minor
     - A short test now covers each named gap, and the extraction has a test file of its own.
     - ``tests/test_placement.py::test_two_nets_named_alike_fail``;
       ``tests/test_placement.py::test_pitch_skips_a_zero_step``;
       ``tests/test_layout_rules.py::test_ladder_units_l_tolerance``;
       ``tests/test_extract.py::test_gds_cut_part_way_fails``;
       ``tests/test_dac6_dc.py::test_record_before_the_first_code_fails``
   * - DAC-11
     - The README had no install step, said about 3 minutes where a loaded run took 5 min
       49 s, and did not say where the results land. The schematic and layout help explained
       neither design nor ``--out``.
     - minor
     - The README gained install steps, timings and where the results land, and the help now
       explains both.
     - ``tests/test_cli.py::test_help_explains_design_and_out`` (no test reads the README)
   * - DAC-12
     - The gm/ID tables had V_DS only at 0.05, 0.3, 0.6 and 1.2 V. Lookups between those
       points were off by up to 10 % in I_D and 30 % in gm/gds, where the transconductor is
       sized at any V_DS.
     - major
     - The tables now have 26 V_DS values, interpolated with PCHIP, and the lookup is within
       0.1 % of a fresh op at two points off the grid. This did not fully hold: the L grid was
       not refined, and I_D/W is up to 4.3 % off between L values.
     - ``tests/test_char_lookup.py::test_lookup_off_the_grid_agrees_with_a_fresh_op``;
       ``tests/test_char_lookup.py::test_lookup_comparison_limit``
   * - DAC-13
     - PMOS gm/gds values between the NMOS's largest (about 165) and 1000 were not marked
       suspect.
     - minor
     - PMOS gm/gds is marked suspect above 170, the NMOS's largest at any corner.
     - ``tests/test_char.py::test_suspect_limit_per_device``;
       ``tests/test_char.py::test_lookup_marks_suspect_points``
   * - DAC-14
     - The tables were parsed by hand, although pandas is a dependency.
     - minor
     - The tables are read and written with pandas.
     - ``tests/test_char.py::test_lookup_refuses_a_garbled_table``;
       ``tests/test_char.py::test_short_form_committed_tables_match_a_fresh_run``
   * - DAC-15
     - Matching was oversized: the worst DNL was 0.106 LSB over 40 samples (0.144 over 300)
       against 0.35, with 575 um2 of gate in a 10265 um2 cell.
     - minor
     - The engine takes L_u as short as the matching rows allow, with a 20 % margin. At
       today's unit (2.225 / 2.8 um) the gate area is 287 um2 and the worst DNL 0.240 LSB.
     - ``tests/test_engine.py::test_matching_ok_just_inside_and_just_past_the_limit``;
       ``dac6:spec:dnl``; ``make check-predict``
   * - DAC-16
     - The ladder's impedance was too low for the gain cell. Its noise would reach about 19 nA
       rms at the gain cell's output at d1 = 50, against the 7 nA noise row, before the
       transconductor's own, and the same low R_in sets the loop gain the transconductor must
       make up.
     - major
     - The engine takes R_2R as high as the input window allows at every corner. For noise
       this did not hold: the window at 1.08 V brought R_2R down to 3.36 kohm, and the cell
       gives 190 nA rms (mostly the transconductor's), a stretch row out of reach.
     - ``tests/test_engine_points.py::test_noise``;
       ``tests/test_engine_points.py::test_window``;
       pending ``weave-ladder:stretch:gaincell_noise``
   * - DAC-17
     - Gate tunnelling puts an offset at out of about 3.8 nA for each bit that is on: 23 nA at
       code 63 at tt, 171 nA at ff 125 C. It scales with gate area.
     - major
     - Gate area is kept as small as matching allows. The offset is predicted for each corner
       and printed by the dc bench, and the trim's range is sized to include it at ff_hot
       (today 5.7 nA at tt, 46.3 nA at ff 125 C).
     - ``tests/test_engine_points.py::test_offset``;
       ``tests/test_dac6_dc.py::test_offset_largest_magnitude_signed_either_order``;
       ``gaincell:spec:trim_range``
   * - DAC-18
     - Linearity and RC were not the limit: THD was 0.003 % or less at +-38.5 uA (codes 13,
       32, 50 at three corners), and the phase -1.1 deg at 1 MHz at code 13.
     - none
     - No fix was needed. The lin bench keeps the stretch row lin_thd, and the engine bounds
       the lag.
     - dac6's ``lin`` bench (stretch row lin_thd);
       ``tests/test_thd.py::test_against_ngspice_fourier``;
       ``tests/test_engine_points.py::test_lag_at_the_engines_worst_point``
   * - DAC-19
     - vdd reaches out through the gates tied to vdd (about 2.2 pF; 14 uA/V at 1 MHz at code
       13).
     - minor
     - No fix: on vdd, a ripple moves every unit alike, while a quiet rail would need a pin
       and a clean supply of its own. The loop bench measures the cell's supply rejection, and
       the datasheet is to state it.
     - ``make ota-all`` (the loop bench);
       ``tests/test_ota_loop.py::test_synthetic_data_give_their_figures``;
       pending ``weave-ladder:view:gaincell_datasheet``
   * - R2-1
     - The trim leaves the transconductor's input offset, which drives current through CD1 and
       CD2 (1.66 and 2.56 / 2R at d1 = 32 and 50 in ngspice). A 2 mV offset trimmed at d1 = 32
       gives about 2 uA at the output at d1 = 50, and the bench hides this by trimming again
       at each d1.
     - major
     - The trim acts at the fold nodes and the rows trim at their own d1, as the locked rows
       say; the bench reports the residual of one t, and the datasheet is to say to store a t
       for each d1. Still fails on mismatch samples: 1.13 steps at worst over 200.
     - pending ``weave-ladder:miss:review2_trim_one_code``;
       ``tests/test_gaincell_benches.py::test_one_t_counts_the_codes_just_past_half_a_step``;
       ``make trim-mc``
   * - R2-2
     - A trim ladder in triode from vx to vref loads vx with 1.20, 0.63 and 1.13 / 2R at
       t = 23, 24 and 25. With a 2 mV offset its steps open a gap of 2.2 steps and then
       reverse (best residual 0.73 step), and a bench that reads the gap around the chosen
       code passes this.
     - blocking
     - wl_trim's switches are saturated into the fold nodes, so a step depends on the offset
       only through the output conductance. The residual is read over the bracketing gap
       (DR-16) rather than the suggested average step, and the pending row left the list.
     - ``make check-trim-steps``;
       ``tests/test_trim_steps.py::test_a_step_against_the_sense_fails``;
       ``tests/test_gaincell_schematic.py::test_the_trim_divider_is_pmos_on_at_vss``
   * - R2-3
     - The signal current into vref is iin (1 - d1/d2), and it flows both ways: +-28.5 uA at
       d1 = 13 for 10 uA peak out. A reference that can only sink loses vref on every negative
       half cycle, and the benches' ideal source hides this.
     - major
     - vref is specified to sink and source. The thd bench reports vref's peak current both
       ways at d1 = 13, 32 and 50 (28.5 uA at d1 = 13 at every corner), and the datasheet is to
       state both peaks.
     - ``tests/test_gaincell_benches.py::test_thd_peaks_give_fb_at_32_and_the_vref_currents_per_code``;
       ``tests/test_gaincell_benches.py::test_a_vref_current_of_one_sign_gives_a_negative_sink``;
       pending ``weave-ladder:view:gaincell_datasheet``
   * - GC-01
     - At ss 125 C with cap_cmim at bcs and 1.2 V, peaking was 0.989 dB at d1 = 32, against
       1 dB.
     - minor
     - The cap is now sized over the operating ranges: 0.587 dB.
     - ``make crossings``, case ss_hot_capbcs;
       ``tests/test_crossings.py::test_the_case_list``
   * - GC-02
     - At ss 125 C, cap bcs, 1.08 V, peaking was 2.86 dB at d1 = 32. With their gates at vdd,
       the ladders' resistance rises by about a third from 1.2 to 1.08 V.
     - major
     - The dividers were re-sized for the window at 1.08 V, and the cap set at the largest
       side the locked rows allow. This still fails at 2.09 dB: no cap closes the gap to the
       locked bandwidth, and the 1.0 V rail (1.09 dB) was not taken.
     - pending ``weave-ladder:miss:crossing_gaincell_ss_hot_capbcs_1v08``;
       ``make crossings``
   * - GC-03
     - At 125 C and 1.08 V, peaking was 2.65 dB at sf, 1.93 dB at fs and 1.84 dB at ff.
     - major
     - Fixed as in GC-02. fs now holds (0.78 dB), but sf and ff still fail (1.30 and
       1.23 dB).
     - pending ``weave-ladder:miss:crossing_gaincell_sf_hot_1v08``,
       ``weave-ladder:miss:crossing_gaincell_ff_hot_1v08``;
       ``make crossings``, case fs_hot_1v08
   * - GC-04
     - At tt and 1.08 V, peaking was 0.58 dB (0.03 dB at 1.2 V).
     - minor
     - Fixed as in GC-02: 0.34 dB now.
     - ``make crossings``, case tt_1v08
   * - GC-05
     - At ss -40 C, cap wcs, ibias 0.8 uA, the bandwidth was 0.984 MHz at d1 = 50, against
       1 MHz.
     - major
     - No fix found: less bias means less gm and loop gain, and the cap interval of the ibias
       pair is empty. It is now worse: bw 0.934 MHz, and THD 0.387 % at d1 = 32 against
       0.3 %.
     - pending ``weave-ladder:miss:crossing_gaincell_ss_cold_ib0p8``; ``make crossings``
   * - GC-06
     - At ff 125 C, cap bcs, ibias 1.2 uA, peaking was 1.37 dB at d1 = 32.
     - major
     - The cap is now sized over the ibias tolerance: 0.898 dB.
     - ``make crossings``, case ff_hot_ib1p2
   * - GC-07
     - At ss 125 C, cap bcs, 1.08 V, d1 = 13 and 38.5 uA in, CD1's input left its 0.15 to
       0.70 V window (0.79 V already at 1.14 V). out reached 9.04 of 10 uA, and THD was
       2.99 %.
     - major
     - dac6's engine holds the window at every corner of the ranges and at both ends of the
       supply (new unit 2.225 / 2.8 um). There, CD1's input is at most 0.689 V and THD at
       d1 = 13 is 0.098 %.
     - ``make crossings`` (the thd bench at d1 = 13);
       ``tests/test_crossings.py::test_cd1s_input_is_read_against_its_window``;
       ``tests/test_engine.py::test_committed_dac6_sizes_equal_a_fresh_run``
   * - GC-08
     - At tt over 200 mismatch samples, the gain error was over 0.3 dB in 15 samples (worst
       0.475 dB), with a sigma of 0.143 dB almost entirely from the output copies.
     - major
     - The engine picks the copy lengths of least area whose 3 sigma plus 0.03 dB stays within
       0.3 dB (1.0 / 1.0 um). Now none of the 200 samples is over 0.3 dB, and the worst over
       signoff's 40 is 0.195 dB.
     - ``make mc-long``; ``make check-predict``;
       ``tests/test_gaincell_ranges.py::test_the_copies_are_tried_least_area_first``;
       pending ``weave-ladder:stretch:gaincell_gain_err_mc`` (met on the schematic)
   * - GC-09
     - At tt and d1 = 32, input steps to 1, 2 and 5 x full output overshot by 13, 47 and 99 %
       on the positive step.
     - minor
     - No fix yet, since no row holds overshoot: it is left to the datasheet and was not run
       again.
     - no test; pending ``weave-ladder:view:gaincell_datasheet``
   * - GC-10
     - Start-up from a 10 us supply ramp with no nodesets.
     - none
     - It held: the cell comes up at every corner and at d1 = 13, 32 and 50, with the output
       within 0.001 nA of its op.
     - ``make crossings`` (the start-up bench);
       ``tests/test_gaincell_benches.py::test_a_dead_cell_whose_output_lies_near_the_offset_is_not_up``
   * - TL-01
     - The gain cell's engine and the divider's engine imported each other (the sizing of the
       cell dispatched from the divider's main), and the transconductor's sizing was split
       between two modules, so a reader could not find a block's code in one place.
     - minor
     - One package per block (divider, ota, gaincell) and one common package, with the cell's
       dispatch in the command line and one corner table. An own check fails on any import
       circle.
     - ``make check-imports``; ``tests/test_imports.py::test_the_project_has_no_circle``
   * - TL-02
     - ``size``, ``schematic`` or ``layout`` with ``--out`` naming a file or an unwritable
       folder ended in a traceback, for the gain cell only after its whole run.
     - major
     - ``--out`` is checked before the work starts, one line and exit 2.
     - ``tests/test_cli_inputs.py::test_bad_out_is_one_line_before_the_work``;
       ``tests/test_cli_inputs.py::test_the_engines_own_mains_refuse_an_out_that_is_a_file``
   * - TL-03
     - ``weave-ladder mismatch --samples 3`` overwrote the committed fit, after which the engine
       sized another unit, and a 3-sample Monte Carlo overwrote data/mc, after which the
       prediction test blamed the predictions.
     - major
     - The runs write under ``build/`` unless ``--out`` is given, and the engine and the
       prediction test refuse a table of fewer than 200 samples, naming the count.
     - ``tests/test_cli_inputs.py::test_mismatch_writes_under_build_unless_told``;
       ``tests/test_cli_inputs.py::test_engine_refuses_a_fit_of_too_few_samples``;
       ``tests/test_cli_inputs.py::test_prediction_test_refuses_a_monte_carlo_of_too_few_samples``
   * - TL-04
     - Ctrl-C on ``char`` let the remaining ngspice runs finish (107 s) before a traceback, and
       ``size``, ``montecarlo`` and ``schematic gaincell`` ended in a traceback.
     - minor
     - Pending runs are cancelled and running ones stopped, one line names what was
       interrupted (exit 130), and the files are written all or none.
     - ``tests/test_cli_inputs.py::test_ctrl_c_on_char_stops_the_runs_and_writes_nothing``;
       ``tests/test_cli_inputs.py::test_ctrl_c_on_size_is_one_line``;
       ``tests/test_cli_inputs.py::test_write_all_holds_ctrl_c_until_every_file_is_in_place``
   * - TL-05
     - With no command the tool named its internal ``cmd``, ``size --help`` described dac6's
       outputs only, ``--samples`` accepted 1 where the run needs 2, and the Monte Carlo, trim
       and transconductor bench runners were modules, not commands.
     - minor
     - The messages and help were mended, the parser refuses fewer than 2 samples, and
       ``montecarlo``, ``trim scan`` and ``ota-bench`` are commands.
     - ``tests/test_cli_inputs.py::test_no_command_names_the_commands``;
       ``tests/test_cli_inputs.py::test_samples_below_two_are_refused_by_the_parser``;
       ``tests/test_cli_inputs.py::test_runners_are_commands``
   * - TL-06
     - The benches got their models only from signoff, so a bench opened from xschem/ could not
       be simulated.
     - minor
     - Every committed bench carries the kit's tt block, which signoff drops and the project's
       runners remove, so signoff's figures are the same.
     - ``tests/test_gaincell_schematic.py::test_every_bench_carries_the_kits_tt_block``;
       ``tests/test_gaincell_schematic.py::test_a_bench_runs_in_plain_ngspice``;
       ``tests/test_dac6_dc.py::test_bench_carries_the_kits_tt_block_and_no_other_supply``
