# CI budget

`.ci/run` (`make test`) is timed on two cores (design review DR-12), in a clean clone beside the
project with an empty HOME, under `taskset -c 0,1`. The budget is the architecture's (section 3),
in core-minutes for two cores (60 minutes = 120 core-minutes). The table gives each stage of
each run, and section Runs at the end gives each run's date, commit and result.

| stage | command | minutes (wall, 2 cores) | core-minutes | budget (core-min) | run |
|---|---|---|---|---|---|
| install | `python3 -m pip install -e .` (packages already in this machine's pip cache) | 0.24 | 0.5 | 3 | S |
| build | `make all` (xschem cell, symbol, bench, netlists, GDS) | 0.02 | 0.04 | 3 | S |
| unit tests | `python3 -m pytest -q` (272 tests, the characterisation's short re-run among them) | 0.18 | 0.37 | 5 + 10 | W |
| own checks | `make check-pending check-placement check-layout-rules` | about 0.05 | 0.1 | (in unit tests) | W |
| signoff dac6 | `signoff run signoff/dac6.toml` | 5.8 | 11.6 | 15 | W |
| total | `.ci/run` | 6.09 | 12.2 | 120 | W |
| unit tests | `python3 -m pytest -q` (715 tests: the mismatch, Monte Carlo and char short re-runs, the engine's cases and its ngspice point checks) | 4.6 | 9.2 | 5 + 10 | W2 |
| prediction test | `make check-predict` (not timed on its own in W2; a few seconds in runs on this machine) | | | (in the 10) | W2 |
| signoff dac6 | `signoff run signoff/dac6.toml`: spec 653 s (dc and lin at 5 corners, dc over 40 samples), faults 101 s (six) | about 12.7 | 25.4 | 15 | W2 |
| total | `.ci/run` | 17.5 | 35 | 120 | W2 |
| unit tests | `python3 -m pytest -q` (892 tests: W2's and the engine's part 2, its refusals and fresh run (about 60 s), the transconductor's netlist, dc and loop benches at tt) | 5.8 | 11.6 | 5 + 10 | W3 |
| prediction test and own checks | `make check-predict` (the ladders' 280 comparisons and the loop's 570: the loop bench at 5 corners, every code), `check-pending`, `check-placement`, `check-layout-rules`, with install and build | under 1.5 (what the whole leaves after pytest and signoff) | under 3 | (in the 10) | W3 |
| signoff dac6 | `signoff run signoff/dac6.toml`: spec 721 s, faults 130 s (six) | about 14.5 | 29 | 15 | W3 |
| total | `.ci/run` | 21.6 | 43 | 120 | W3 |
| unit tests | `python3 -m pytest -q` (1039 tests: W3's, the gain cell's benches' post scripts, the noise method's hand check, the whole cell's Monte Carlo nominal run and short form, the cell's prediction test and the rows table) | 6.3 | 12.5 | 5 + 10 | W4 |
| prediction test and own checks | `make check-predict` (the ladders' and the whole cell's 430 comparisons, the loop's 570), `check-pending`, `check-placement`, `check-layout-rules`, with install and build | under 2 (what the whole leaves) | under 4 | (in the 10) | W4 |
| signoff dac6 | `signoff run signoff/dac6.toml`: spec 635 s, faults 117 s (six) | about 13.5 | 27 | 15 | W4 |
| signoff gaincell | `signoff run signoff/gaincell.toml` on the schematic: spec 521 s (gain, ac, idd, thd, noise at 5 corners, gain over 40 samples), faults 98 s (two) | about 10.5 | 21 | 60 | W4 |
| total | `.ci/run` | 30.5 | 61 | 120 | W4 |
| unit tests | `python3 -m pytest -q` (1142 tests: W4's, the trim bench's post, the trim scan's reader, the scan against the routine at tt, d1 = 13, and the trim Monte Carlo's short form at seed 1) | 8.2 | 16.4 | 5 + 10 | W5 |
| trim step check | `make check-trim-steps`: the scan of every code, d1 and corner (103 s) and its check | 1.8 | 3.5 | (in the 10) | W5 |
| prediction test and own checks | `make check-predict`, `check-pending`, `check-placement`, `check-layout-rules`, with install and build | under 2 (what the whole leaves) | under 4 | (in the 10) | W5 |
| signoff dac6 | `signoff run signoff/dac6.toml`: spec 654 s, faults 137 s (six) | about 13.5 | 27 | 15 | W5 |
| signoff gaincell | `signoff run signoff/gaincell.toml` on the schematic: spec 1223 s (W4's benches and the trim bench at 5 corners and d1 = 13, 32, 50, over 40 samples), faults 128 s (two) | about 22.5 | 45 | 60 | W5 |
| total | `.ci/run` | 47.5 | 95 | 120 | W5 |
| unit tests | `python3 -m pytest -q` (1266 tests: W5's, the engine's fresh run with its two ranges studies on two workers, the ranges', crossings' and gate-drive scripts' tests, a short fs run of the characterisation) | 12.3 | 24.6 | 5 + 10 | W6 |
| signoff dac6 | `signoff run signoff/dac6.toml`: spec 1044 s, faults 389 s (six), with itl1 = 1000 | about 24 | 48 | 15 | W6 |
| signoff gaincell | `signoff run signoff/gaincell.toml` on the schematic: spec 1272 s, faults 127 s | about 23.5 | 47 | 60 | W6 |
| total | `.ci/run` | 63.1 | 126 | 120 | W6 |
| unit tests | `python3 -m pytest -q` (W6's tests) | 11.9 | 23.8 | 5 + 10 | W7 |
| signoff dac6 | `signoff run signoff/dac6.toml`: spec 606 s, faults 143 s (six), with the shunt | about 12.5 | 25 | 15 | W7 |
| signoff gaincell | `signoff run signoff/gaincell.toml` on the schematic: spec 1577 s, faults 170 s | about 29 | 58 | 60 | W7 |
| total | `.ci/run` | 56.6 | 113 | 120 | W7 |
| unit tests | `python3 -m pytest -q` (1339 tests: W7's, the import-circle check's, the command line's bad inputs with Ctrl-C, the benches' tt block and one bench in plain ngspice) | 13.4 | 26.7 | 5 + 10 | W8 |
| signoff dac6 | `signoff run signoff/dac6.toml`: spec 662 s, faults 127 s (six) | about 13.5 | 27 | 15 | W8 |
| signoff gaincell | `signoff run signoff/gaincell.toml` on the schematic: spec 1294 s, faults 130 s | about 24 | 48 | 60 | W8 |
| total | `.ci/run` | 54.8 | 110 | 120 | W8 |

Inside signoff dac6 (its report, run W) the stages took drc 8 s, lvs 1 s, pex 5 s, spec 280 s
(the dc bench at 5 corners and 40 mismatch samples on the netlist with wire R and C) and faults
66 s (metal1_link, msb_half_width, swapped_units, no_end_dummy, no_guard_ring). The spec stage
is the largest. The extraction with wire resistance (`parasitics = "rc"`) makes each run about
three times slower than capacitance alone.

In run W2 signoff dac6 takes 25 core-minutes against its 15. The new lin bench (a transient at
5 corners) is part of that, and the rest of the growth from run W's 11.6 was not broken down.
The total of 35 of 120 core-minutes kept the margin that the gain cell's 60 needs. The
200-sample Monte Carlo runs (mismatch fit, prediction test) run outside CI (`make mismatch`,
`make mc-long`), and CI re-runs three seeds of each. The gain cell's signoff (budgeted at 60
core-minutes) was not in the run yet. A fresh machine would also download the Python packages in
the install stage (not timed here).

In run W3 the total is 43 of 120 core-minutes. signoff dac6 (29) is still over its 15, and the
gain cell's signoff (60) was not in the run yet, so 43 + 60 left 17 core-minutes.

In run W4 the total is 61 of 120 core-minutes. The gain cell's signoff on its schematic takes 21
of its 60. Its layout (extraction with wire resistance, about three times slower a run) and the
trim's benches were still to come on top of that.

After run W4 the gain cell gained its offset trim and the `trim` bench (its routine at d1 = 13,
32 and 50, at 5 corners and over 40 samples, 135 runs of about 12 ops each). On 8 cores the gain
cell's spec stage went from 158 s to 264 s (`signoff run signoff/gaincell.toml`, 2026-12-23).
Run W5 was the first to time it on two cores.

In run W5 the trim bench takes about 700 s of signoff gaincell's spec stage on two cores. It has
123 runs, of which the 41 at d1 = 32 sweep one code over every d1 (76 ops each), and some
mismatch samples fall back to gmin stepping there when d1 moves (the gain cell's design notes,
section The offset trim). The total leaves 12.5 minutes of the 60. The gain cell's layout (drc,
lvs, extraction and its rows on the extracted netlist) must fit in it, or the benches be cut.

Run W6 went over the 60 minutes. Most of the growth is dac6's. itl1 = 1000 (more Newton steps
for every op, which mended one op at the crossing ss -40 C, 1.08 V) doubled the dc deck's time
(24 s against 12 s at tt on one core, 2026-12-24), taking dac6's spec stage from 654 to 1044 s
and its faults from 137 to 389 s. The commit after W6 mends that op with a 100 Gohm shunt on
every node (rshunt) instead, at about the old time. With the shunt the dc deck at ss -40 C took
15 s, and 18 s without it, on one core, and the whole dac6 run took 241 s spec and 108 s faults
on six cores (2026-12-24). Of the rest, pytest grew by 4.1 minutes, most of it the gain cell
engine's fresh-run test, whose ranges study predicts 117 cases twice, and the gain cell's
signoff by 0.8 minutes.

Run W7, with the shunt, came back under the 60 minutes with 3.4 to spare. dac6's stages are back at
W5's, and the gain cell's spec stage took 1577 s against W6's 1272 s on the same configuration,
so part of the spread between runs is the machine's own.

## Runs

| run | date | command | what it made |
|---|---|---|---|
| S | 2026-12-22 | each stage of `.ci/run` timed on its own (`/usr/bin/time` around each command) | the stage times at the commit that added dac6 |
| W | 2026-12-22 | `.ci/run`, whole | 6.09 minutes wall at the commit that added the characterisation, exit 0, `SIGNOFF PASS dac6` |
| W2 | 2026-12-23 | `.ci/run`, whole | 17.5 minutes wall (1051 s) at commit 5ab18fc (the mismatch fit, the sizing engine, dac6 at the engine's sizes with its lin bench and the fault sqrt_inverted), exit 0, `SIGNOFF PASS dac6` |
| W3 | 2026-12-23 | `.ci/run`, whole | 21.6 minutes wall (1296 s) at commit 4775845 (the engine's part 2 with the gain cell's transconductor, its benches and the loop's prediction test, dac6 at vref 0.45 V), exit 0, `SIGNOFF PASS dac6`. pytest and signoff's stages are timed by their own output, and the rest is what the whole leaves |
| W4 | 2026-12-23 | `.ci/run`, whole | 30.5 minutes wall (1831 s) at commit db10065 (the gain cell's schematic with its five benches, its faults msb_half_width and d2_reversed, `signoff run signoff/gaincell.toml` whole, the whole cell's Monte Carlo short form and prediction test), exit 0, `SIGNOFF PASS dac6`, `SIGNOFF OPEN gaincell` (open on its spec rows, for the trim and the layout). pytest and signoff's stages are timed by their own output |
| W5 | 2026-12-23 | `.ci/run`, whole | 47.5 minutes wall (2851 s, 82.7 core-minutes of user time) at commit a1d27bd (the gain cell's offset trim whole, with the trim bench's one-t sweep and supply drift, the scan and `make check-trim-steps`, and the trim's Monte Carlo short form), exit 0, `SIGNOFF PASS dac6`, `SIGNOFF OPEN gaincell` (open on its spec rows, for the layout and the Verilog-A model). pytest and signoff's stages are timed by their own output |
| W6 | 2026-12-24 | `.ci/run`, whole | 63.1 minutes wall (3784 s, 108.5 core-minutes of user time) at commit f92e5a8 (the gain cell's operating ranges, with the engine's 117-case ranges study in its fresh-run test, dac6 at its new unit, the thd bench's second record, the sf and fs tables' short run, and signoff/dac6.toml with itl1 = 1000), exit 0, `SIGNOFF PASS dac6`, `SIGNOFF OPEN gaincell`, over the 60 minutes |
| W7 | 2026-12-24 | `.ci/run`, whole | 56.6 minutes wall at commit 1b360d9 (W6's with the dc bench's shunt in place of itl1), exit 0, `SIGNOFF PASS dac6`, `SIGNOFF OPEN gaincell` |
| W8 | 2026-12-24 | `.ci/run`, whole | 54.8 minutes wall (3289 s) at commit 8013ea3 (the package per block, the import-circle check, the tt block in every bench, the command line's repairs), exit 0, `SIGNOFF PASS dac6`, `SIGNOFF OPEN gaincell` |
