# Review table

One row per finding of the plan's design review (weave-ladder design review, findings DR-01 to
DR-21): the test or run that covers it, or the later part that will, and its state. Then the
project's own findings, the cases of the second review of the plan, and those of the review of
the gain cell's operating ranges.

| id | finding | covered by | state |
|---|---|---|---|
| DR-01 | xschem cell netlists are plain decks | Makefile netlists cells with `top_is_subckt 1` into build/netlist; tests/test_netlist.py::test_subckt_line_and_pin_order | handled for dac6 |
| DR-02 | prediction test fails a correct cell | the prediction test (weave_ladder/checks/predict.py, `make check-predict`): the gain as the linear ratio, sigmas of gain and step per d1 of two ladders in an ideal loop against data/mc, and of the whole cell (data/mc/cell_mc.csv, the gain bench's deck, 200 samples; the copies' mismatch in the gain sigma at every code) against designs/gaincell/predictions_cell.csv; tests/test_predict.py | handled; the whole cell's step sigma, which the untrimmed offset's current moves through the copies (the gain cell's design notes, the cell's prediction test), is over-predicted by 1.20 to 1.33 x at 8 codes, listed |
| DR-03 | a 1/sqrt(WL) law cannot fit this kit | weave_ladder/mismatch.py: 4 W x 5 L grid, pairs / sqrt 2, sigma_beta^2 = A^2/(WL) + S_W^2/W^2 + S_L^2/L^2 with intervals (characterisation notes, section Mismatch); tests/test_mismatch.py | handled |
| DR-04 | inverted-square-root fault can pass | the prediction test holds the law against the smallest and largest geometries of its range (0.5 / 0.5 and 10 / 10 um, 400 x in area); fault sqrt_inverted (`make check-predict`, signoff/dac6.toml) | handled |
| DR-05 | step as a magnitude misses the reversed-d2 fault | the gaincell `gain` bench prints `step_min_db`, the signed least step (benches/gaincell_post.py); tests/test_gaincell_benches.py::test_the_signed_step_catches_a_reversed_d2_table feeds gains of d2 = bitreverse(63 - d1) and expects a negative figure | handled in the bench; the fault d2_reversed (tests/faults/d2_reversed.patch, CD2's bits wired e[0:5]) fails the step row on the schematic in `signoff run signoff/gaincell.toml` |
| DR-06 | ladder RC breaks the loop's phase margin | the engine models each unit as an RC line and bounds L_u by the lag at f_mhz (specs/dac6.toml); weave_ladder/points.py compares the lag with ngspice .ac (tests/test_engine_points.py); the engine's part 2 puts both dividers into the loop as RC lines (weave_ladder/comp.py) and the loop bench runs the real wl_dac6 netlists (weave_ladder/otabench.py); the prediction test holds the two within 20 % on T(10 kHz) and crossover, 10 deg on phase margin, every code and corner (weave_ladder/checks/loop_predict.py) | handled for the transconductor's loop; the cell's `ac` rows come with its schematic |
| DR-07 | the largest loop gain is at d1 = 15 to 16 | the engine sizes the cap at every code of a set that holds 15 and 16 and predicts every code 13..50 (designs/gaincell/predictions.csv: the largest crossover is at d1 = 15 at every corner); the loop bench loops every code in one ngspice run; the gaincell `ac` bench prints the worst peaking over every code d1 = 13..50 (0.63 dB at ff 125 C on the schematic, `make gaincell-spec`, 2026-12-23) | handled on the schematic; after extraction with the layout |
| DR-08 | common centroid impossible with single-unit elements | tests/test_sizes.py::test_units_per_element_even_and_at_least_two (sizes refuse an element under 2 units); tests/test_layout.py::test_placement_point_symmetric; `make check-placement` (weave_ladder/checks/placement.py reads the GDS: every element's centroid within a tenth of the pitch of the array centre) with the fault swapped_units; `make check-layout-rules` with the faults no_end_dummy and no_guard_ring | handled |
| DR-09 | no headroom budget for 20 uA pp | the engine solves the transconductor at +-10 uA with CD2's input where the ladder puts it (weave_ladder/comp.py swing_check) and refuses a swing that takes a copy out of saturation (tests/test_gaincell_engine.py::test_a_swing_that_saturates_a_copy_is_refused: 10 uA holds, 20 uA is refused); the margins per corner are in designs/gaincell/corners.csv; both copies cascoded; the gain cell's `thd` bench prints CD2's node extremes (0.408 to 0.496 V at ss 125 C on the schematic, `signoff sim signoff/gaincell.toml thd --schematic`, 2026-12-23) | handled in the engine and on the schematic; after extraction with the layout |
| DR-10 | a trim range of 3 sigma_pred fails the 40-sample row half the time | the engine's trim sizing (weave_ladder/comp.py trim_need_a): the shorter side moves \|mean\| + 4.4 sigma of the predicted untrimmed offset at every d1 plus the gate-current offset at ff_hot (specs/gaincell.toml trim.range_sigmas; tests/test_trim_engine.py); gaincell `trim` bench | built: the `trim` bench's trim_range row, mean -/+ 3 sigma at -0.545 half ranges at worst over 40 samples (S4, on the schematic) |
| DR-11 | gate tunnelling current reads as ratio error | dac6 `dc` bench: incremental ratio from 0 and 10 uA, `offset_na` printed (tests/test_dac6_dc.py; `signoff run signoff/dac6.toml`); gate current per gate area in every characterisation table (data/char, docs/char.md) | handled in the dac6 bench and the characterisation; the trim's range holds the gate-current offset at ff 125 C (the engine adds it to the range; the trim bench at ff_hot finds a bracket at every row d1, residual at most 0.192 step, run T1) |
| DR-12 | CI budget was written for 8 cores | docs/ci-budget.md: `make test` stages timed on two cores; the 200-sample Monte Carlo of the mismatch fit (data/char/mismatch*) and of the prediction test (data/mc) committed as data with seeds, CI re-running three seeds of each and re-fitting from the data (tests/test_mismatch.py, tests/test_montecarlo.py, `make check-predict`) | dac6 flow and the ladder's Monte Carlo handled; the gain cell open |
| DR-13 | a met row can come back | weave_ladder/checks/pending_history.py, run by `make check-pending` in `make test`; tests/test_pending_history.py | handled |
| DR-14 | a loop gain of 40 at d1 = 50 misses the gain row | the engine computes the loop's share of the gain error from the complex T of its loop model (designs/gaincell/predictions.csv, loop_err_db: at most 0.019 dB) and holds |T(10 kHz)| >= 100 at d1 = 50 at every corner (loop.t_min; the lowest 123 at ss -40 C); both copies cascoded on both sides for the copy ratio; the loop bench measures T per code and corner | handled in the engine and the loop bench; the cell's gain row comes with its schematic |
| DR-15 | the window, headroom, T, phase margin and bandwidth at every corner | the ladder's input window: the engine checks it at all five corners and names the binding one (designs/dac6/sizes.toml); tests/test_engine_points.py::test_window; the transconductor: the engine's DC solve, swing check, loop gain, phase margin and closed-loop bandwidth at all five corners, the binding ones named (`weave-ladder size specs/gaincell.toml`; the gain cell's design notes, part 1, sections Headroom and The loop); the loop bench at all five corners against them (the prediction test) | handled for the ladder and the transconductor |
| DR-16 | neither definition of the trim step works | benches/gaincell_post.py trim: the residual over the gap of the two codes that bracket zero at that d1, and no bracket fails (tests/test_gaincell_benches.py::test_trim_residual_over_the_bracketing_gap, test_trim_without_a_bracket_fails); the own check of all 31 steps, monotone and each gap within 0.5 to 1.5 average steps at every d1 and corner (weave_ladder/checks/trim_steps.py, `make check-trim-steps`, on the scan of every code; tests/test_trim_steps.py) | handled on the schematic: gaps 0.778 to 1.063 of the average over 5 corners x 38 d1 (run SC1 of the gain cell's design notes) |
| DR-17 | one t cannot null every offset source at every d1 | the rows trim at their own d1; the trim bench's d1 = 32 runs print the residual at every d1 = 13..50 with the code found there (one_t_residual_steps) and every run the code found at vdd 1.1 and 1.3 V (tests/test_gaincell_benches.py::test_one_t_residual_is_the_worst_d1_in_either_order, test_trim_drift_over_the_supply_is_over_the_pair_there); `weave-ladder trim` holds the code found at tt at the four extreme corners (data/mc/trim_drift.csv) | measured: the nominal cell holds one t within 0.19 step at every d1 and corner (runs T1, SC1); a mismatch sample does not (ONE_T_FIGURE): the row `weave-ladder:miss:review2_trim_one_code` stays with that figure, and the datasheet will tell the user to store a t per d1 |
| DR-18 | the trim needs figures and a port that no earlier order builds | wl_ota has the trim port f1, f2 (its fold nodes) and itrim (the trim's feed MTF), all pins of the cell, where wl_trim connects (tests/test_gaincell_schematic.py::test_the_trim_takes_itrim_into_the_fold_nodes_from_the_t_pins); the engine reserves 5 uA of the 60 uA for the trim (budget.trim_reserve_ua) and predicts the input offset (mean, sigma per corner: designs/gaincell/corners.csv), the output offset per d1 and corner from every device's mismatch through the closed loop, the dividers' gate-current offset and the copies' quiescent mismatch (predictions.csv), from which it sizes the trim; its predicted step per d1 against the measured average step at tt, every d1 (`make check-trim-steps`: 0.967 to 0.969 of the measured, run SC1) | handled: the trim, its bench and routine are built (the gain cell's design notes, section The offset trim) |

| DR-19 | the cap can't hold the peaking crossings and the bandwidth row together | the engine's ranges study (weave_ladder/comp.py ranges_study, range_side, cap_interval): every combination of the operating ranges predicted, each figure's binding case and the cap interval of both opposing pairs in designs/gaincell/sizes.toml with the levers; tests/test_gaincell_ranges.py; `make crossings` (benches/crossings.py) in ngspice; benches/gate_drive.py for the gate rail | held as the review said: the intervals are empty (peaking from 26 um, bandwidth up to 21 and 17 um; the gain cell's design notes, section The operating ranges); the engine takes 21 um, the largest that keeps the locked rows, and the peaking crossings at 1.08 V stay listed misses (weave-ladder:miss:crossing_*). The rail near 1.0 V, sized for its own window, lowers R at the worst case instead of raising it (6.72 against 7.54 kohm at ss 125 C) and halves that case's peaking in ngspice; not taken (the notes give why) |
| DR-20 | CI runs over 60 minutes on two cores once the gain cell's rows run on the rc-extracted netlist | the gain cell's layout parts | open: this part adds the ranges study to the engine's fresh-run test (docs/ci-budget.md) |
| DR-21 | the pending-history rule refuses misses the statement of work says to list | weave_ladder/checks/pending_history.py exempts keys under weave-ladder:miss:*; tests/test_pending_history.py (a miss row that comes back passes, any other row that comes back fails); the pending list's header says so | handled: the cell's step-sigma miss at d1 = 40 came back at this part's sizes and is listed again under its old key |

## Findings of this project

| id | finding | failing case | fix | covered by |
|---|---|---|---|---|
| WL-01 | the IR drop of out and dump is a ratio error that a capacitance-only extraction hides | first dac6 layout, 1 um out/dump tracks fed from spines right of the array: 0.141 dB ratio error at ff -40 C and INL 0.19 LSB with wire resistance extracted, 0.008 dB without | 3 um out/dump tracks, Metal4 spines over the array's middle; dac6 signed off with `parasitics = "rc"` | `signoff run signoff/dac6.toml` (0.010 dB, 0.073 LSB) |

## Review of dac6: bad inputs and silent passes (repairs)

The project was tried as a new user would, on a fresh clone, with bad inputs in copies. Each
case below was repaired at its cause; the test named fails on the code before the repair.

| case | seen | repair | covered by |
|---|---|---|---|
| no PDK_ROOT | `make -B` stopped in xschem (exit 10) and .DELETE_ON_ERROR deleted the good netlist; the checks and `weave-ladder layout` printed a traceback | the Makefile's `kit` rule stops with one line; netlists are written to a folder of their own and moved into place only after the netlist check; cli and checks print KitError in one line | tests/test_cli.py (test_make_stops_with_one_line, test_make_without_kit_keeps_the_good_netlist, test_missing_kit_is_one_line_and_writes_nothing, test_checks_without_kit_are_one_line) |
| `make -B PDK=nokit` | exit 0 with `xdut - wl_dac6 IS MISSING` in the bench netlist | the `kit` rule refuses another kit's name; every netlist passes weave_ladder/checks/netlist.py (no 'IS MISSING', every subcircuit defined in the netlist or the kit's models) before the build takes it | tests/test_cli.py::test_failed_netlist_keeps_the_good_one, tests/test_netlist_check.py |
| NWell cleared | `PASS nwell_ring` with no PMOS recognised | a design with PMOS whose layout shows none fails nwell_ring | tests/test_layout_rules.py::test_nwell_cleared_is_no_pass |
| pending key without NAME:CHECK | `gaincell drc ...` was read as a row | such a row is garbled and fails the check | tests/test_pending_history.py::test_garbled_row_fails |
| sizes out of the kit's range | inf gave a traceback, 1e300 ran the layout generator out of memory, 0.005 um passed, a cell name with `../` wrote outside `--out` | W and L held to the kit's nmos/pmos limits read from its technology file; non-finite values, counts past the project's bounds and path characters refused; messages name the file and key; drawn rule values read from the kit by rule name | tests/test_sizes.py, tests/test_rules_table.py, tests/test_cli.py::test_cell_name_with_path_writes_nothing_outside_out |
| command-line errors | `--root . char` gave an AttributeError traceback, `--workers -1` a ValueError traceback | one-line errors (weave_ladder/args.py), char a proper subcommand, workers at least 1 | tests/test_cli.py::test_command_line_errors_are_one_line |
| data folder | a script outside the clone read another clone's data/char | data/char of the project root it is run in (or WEAVE_LADDER_ROOT), named on stderr | tests/test_cli.py::test_lookup_outside_a_project_fails_naming_the_folder, test_lookup_says_which_folder_it_read |
| a user's own bench | with the shell's PDK of another kit, the kit's xschemrc stopped part-way and the cell was `IS MISSING` (exit 0) | the project's xschemrc sets PDK=ihp-sg13g2 itself and stops where PDK_ROOT holds no kit; the README says how a bench finds the cell and models | tests/test_netlist_check.py (test_user_bench_finds_the_cell_under_another_pdk, test_user_bench_simulates_as_the_readme_says) |
| a GDS of another database unit | read without a word, every position 10 times off | read_gds refuses a unit other than 1 nm | tests/test_extract.py::test_database_unit_other_than_1_nm_fails |

## Second review of the plan: cases

Each case was read against the plan and checked with the shortest simulation or model that
shows it; the gain cell, its trim divider and transconductor are not built yet, so the rule
each case sets is written into the gain cell's part of docs/design-notes.md and the case stands
on signoff/pending as a `weave-ladder:miss:` row until the part that it tests is built.

| case | what it says | check made | held? | state |
|---|---|---|---|---|
| 1 | one trim code nulls the offset at one gain only: the transconductor's input offset drives a current through CD1 and CD2, whose out-to-dump conductance changes with the code | ngspice op of the dac6 schematic at tt, out 1 mV above dump, input open: CD1 + CD2 = 1.66 / 2R at d1 = 32 and 2.56 / 2R at d1 = 50 (the case gives 1.64 and 2.52) | yes | not built yet; pending row `weave-ladder:miss:review2_trim_one_code` |
| 2 | the trim ladder's own out-to-dump conductance changes between neighbouring codes by as much as a trim step | nodal model of an ideal 5-bit R-2R with its input open: 1.197, 0.625 and 1.135 / 2R at t = 23, 24, 25 (the case gives 1.20, 0.63, 1.13); the same model gives the dac6 transistor figures of case 1 within 1.3 % | yes | not built yet; pending row `weave-ladder:miss:review2_trim_step` |
| 3 | vref must source current as well as sink it | KCL at vx: the signal current into vref is iin (1 - d1/d2), bipolar; 28.5 uA peak at d1 = 13 for 10 uA peak out | yes | measured: the gain cell's `thd` bench prints the peak current into vref both ways at d1 = 13, 32, 50 at every corner (28.5 uA both ways at d1 = 13); the figure is in the gain cell's design notes, part 1, section vref must sink and source; the datasheet will state it; the pending row left the list |

## Review of the gain cell's operating ranges (2026-12-23): cases

The review ran the project's own benches on the schematic with only the models, temperature,
vdd or ibias changed. Each case below is re-run by `make crossings` (run X1 of 2026-12-24 at the
operating-range sizes; data/crossings/table.md) or by the run named.

| case | seen at review | covered by | now |
|---|---|---|---|
| ss 125 C, cap bcs, 1.2 V: peaking | 0.989 dB | X1 case ss_hot_capbcs | 0.587 dB, met |
| ss 125 C, cap bcs, 1.08 V: peaking | 2.86 dB | X1 case ss_hot_capbcs_1v08; the engine's ranges study (binding case of peaking) | 2.09 dB, missed: weave-ladder:miss:crossing_gaincell_ss_hot_capbcs_1v08 |
| sf / fs / ff 125 C, 1.08 V: peaking | 2.65 / 1.93 / 1.84 dB | X1 cases sf_hot_1v08, fs_hot_1v08, ff_hot_1v08 | 1.30 / 0.78 / 1.23 dB: sf and ff missed (weave-ladder:miss:crossing_gaincell_sf_hot_1v08, _ff_hot_1v08) |
| tt, 1.08 V: peaking | 0.58 dB | X1 case tt_1v08 | 0.34 dB, met |
| ss -40 C, cap wcs, ibias 0.8 uA: bw | 0.984 MHz | X1 case ss_cold_ib0p8 | 0.934 MHz, missed, and thd 0.387 % (weave-ladder:miss:crossing_gaincell_ss_cold_ib0p8) |
| ff 125 C, cap bcs, ibias 1.2 uA: peaking | 1.37 dB | X1 case ff_hot_ib1p2 | 0.898 dB, met |
| ss 125 C, cap bcs, 1.08 V, d1 = 13, 38.5 uA: CD1's input and THD | 0.79 V at 1.14 V; THD 2.99 % | the dac6 engine's window over the ranges (designs/dac6/sizes.toml, binding ss 125 C, 1.08 V); X1's thd bench at d1 = 13 (CD1's input extremes and THD, for information); tests/test_gaincell_ranges.py | 0.689 V at most (ss 125 C, 1.08 V), THD at d1 = 13 0.098 % there; held |
| tt, 200 samples: gain error | 15 of 200 over 0.3 dB, sigma 0.143 dB | the engine's copies choice (specs/gaincell.toml `[ota.copies]`), `make mc-long` (data/mc/cell_mc.csv), `make check-predict`, signoff's stretch row gain_err_mc | 0 of 200, sigma 0.080 to 0.086 dB; 0.195 dB over signoff's 40 samples |
| tt, d1 = 32, input steps: overshoot | 13 / 47 / 99 % | not re-run in this part (no row; the datasheet's part) | not checked |
| start-up from a 10 us ramp, no nodesets | up at every corner | X1's start-up bench (gaincell_startup), 5 corners, d1 = 13, 32, 50 | up at every corner and code |

