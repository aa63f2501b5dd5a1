# weave-ladder

weave-ladder sizes, draws and signs off MOS-only current-division DACs (R-2R ladders of one MOS
unit, after Bult and Geelen) in IHP SG13G2 at 1.2 V, and proves itself on a trimmed dB-linear
current-mode gain cell whose gain is d1/d2, d2 the bitwise complement of the 6-bit word d1
(Elwan and Ismail, "Low Voltage Low Power CMOS AGC Circuit for Wireless Communication",
section 3). The release is the Python tool and two signed-off blocks, the 6-bit DAC `dac6` (top
cell `wl_dac6`) and the gain cell `gaincell` (top cell `wl_gaincell`). dac6 is signed off. The
gain cell's schematic, with its 5-bit offset trim and the trim's routine, is built and every
binding row holds on it. Its layout and its Verilog-A model are not built yet, so it is not
signed off.

## Install

In a clone, with Python 3.11 or newer:

    python3 -m pip install -e .        # the weave_ladder package and what it imports
    export PDK_ROOT=/opt/pdk           # the folder that holds the ihp-sg13g2 kit

The tools of the table below must be on PATH. The project is for the ihp-sg13g2 kit only. The
Makefile and the project's xschemrc set `PDK=ihp-sg13g2` themselves, whatever the shell says
(this machine's shell names another kit). A `PDK=...` of another kit on make's command line, an
unset `PDK_ROOT`, or a `PDK_ROOT` without the kit stops make with one line naming the cause.

## The two commands

    make          # builds every netlist, layout and view from source (build/)
    make test     # tests, the project's own checks and signoff: what .ci/run calls

`make` generates the xschem cells, symbols and benches of both blocks from
`designs/dac6/sizes.toml` and `designs/gaincell/sizes.toml` and netlists them with xschem into
`build/netlist/`. Each netlist is checked for missing symbols and subcircuits before it replaces
the old one. `make` then draws `build/gds/wl_dac6.gds` on the kit's PCells.
`make test` runs pytest, the pending-list history check (`make check-pending`), the import-circle
check (`make check-imports`),
the layout checks that read the GDS (`make check-placement`, `make check-layout-rules`), the
prediction test (`make check-predict`), the trim's own step check (`make check-trim-steps`),
`signoff run signoff/dac6.toml` and `signoff run
signoff/gaincell.toml` (`make signoff`). `make update-views` copies the generated xschem views
into `xschem/`, where they are committed.

signoff is the project's sign-off. The last line of each run is its verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every check that failed stands on the pending list
(signoff/pending, which CI prints). The gain cell reads OPEN until its layout and its Verilog-A
model exist.

The whole `.ci/run` took 54.8 minutes on two cores in run W8 of the CI budget (2026-12-24),
within its 60 minutes. The CI budget gives each stage of each run. Most of the
time is signoff. For dac6 its spec stage runs the dc and lin benches at 5 corners and the dc
bench over 40 mismatch samples on the extracted netlist, and its faults stage builds and judges
six fault copies. The gain cell's benches then run on its schematic, followed by its two faults.
Signoff prints a stage only when the stage ends, so for several minutes it prints nothing of its
own. The Makefile prints, once a minute, how many of signoff's bench runs have finished and how
many fault copies have started.

## Where the results are

- `build/signoff/dac6/report.json`: the verdict, every check with its items and figures.
- `build/signoff/dac6/spec/table.md` and `values.csv`: the specification table (each row's
  limit, worst figure and where) and every figure of every run.
- `build/signoff/dac6/spec/dc/CORNER/`: each run's deck, log and data.

The `lock` check compares the project's locked files with the shared lock folder beside the
project (`../shared/lock`). In a clone without that folder beside it, signoff reports `lock` as
N/A, and the rest of the run is the same.

## Running a bench by hand

Every bench in `xschem/` (dac6_dc, dac6_lin, ota_dc and the gain cell's gaincell_*) carries the
kit's tt block in an element named MODEL, written as the kit's own testbenches write it:

```
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd = 1.2
```

The cornerCAP line is there only in the benches that hold the transconductor's cap_cmim (ota_dc
and the gain cell's). With this block a bench runs in plain ngspice at tt, 1.2 V and 27 C
(ngspice's default temperature). signoff drops the deck's `.lib` lines and writes its corner's
vdd again after the deck, so its figures are the same with or without the block.

We run a bench in a folder of its own under `build/`, from the kit's `.spiceinit`. That file loads
the kit's OSDI models (PSP 103, r3_cmc, mosvar) and puts the kit's model folder on ngspice's
source path, so the relative `.lib` lines resolve. ngspice reads it from the folder it runs in
(or from HOME). Without it the run stops with "Could not find library file cornerMOSlv.lib".
The `.spiceinit` that signoff writes under `build/signoff/` loads the same OSDI files but not the
model folder, so it can't serve here.

For example, the gain cell's ac bench, from the project root:

```
export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2
mkdir -p build/hand/gaincell_ac && cd build/hand/gaincell_ac
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
xschem -n -s -q -x --rcfile ../../../xschem/xschemrc -o . ../../../xschem/gaincell_ac.sch
ngspice -b gaincell_ac.spice > run.log
cd ../../..
python3 benches/gaincell_post.py ac build/hand/gaincell_ac/gaincell_ac.txt --log build/hand/gaincell_ac/run.log
```

xschem takes the cells from `xschem/` and writes the bench with wl_gaincell, wl_dac6, wl_ota and
wl_trim after it. The deck writes its data (here gaincell_ac.txt) into the folder ngspice runs
in, and the post script named in the deck's first lines reads that file. benches/ota_dc.py takes
the folder instead, and benches/thd.py takes the file as `--data` with an absolute path. When the
bench is opened in the xschem GUI from the project root, note that the netlist goes to
`build/netlist/` (the netlist_dir of `xschem/xschemrc`), which is the build's own folder.

A run in plain ngspice differs from signoff's in the options only. signoff adds the `[spice]` options of its
configuration (reltol=1e-6 abstol=1e-15 gmin=1e-15, and rshunt=1e11 for dac6), and the plain run
uses ngspice's defaults:

| Figure | plain ngspice | signoff sim, tt |
|---|---|---|
| bw_mhz | 1.54368 | 1.54373 |
| peaking_db | 0.00806621 | 0.00806621 |

The plain run is xschem/gaincell_ac.sch in build/hand/gaincell_ac as above, and signoff's is
`signoff sim signoff/gaincell.toml ac --schematic --corner tt --samples 0` (both 2026-12-24).
With signoff's options added to the deck, the plain run also gives 1.54373 MHz.

The trim bench takes d1 from signoff (`at`), and the trim scan takes d1 and scan_stop from
weave_ladder/gaincell/trim_mc.py. For a plain run, add for example `.param d1 = 32` (and
`.param scan_stop = 32`) to the deck. Other corners are run through signoff, for example
`signoff sim signoff/gaincell.toml ac --schematic --corner ss_hot`.

## A bench of your own

The committed cell views in `xschem/` (`wl_dac6.sch`, `wl_dac6.sym`) can be placed in a bench
drawn in any folder. Netlist it with the project's xschemrc, which loads the kit's and adds the
project's `xschem/` folder to the symbol path:

    xschem -n -s -q -x --rcfile /path/to/weave-ladder/xschem/xschemrc -o . my_bench.sch

The netlist holds `.subckt wl_dac6` (check it with `python3 -m weave_ladder.checks.netlist
my_bench.spice`, which fails on a missing symbol or subcircuit, where xschem itself exits 0).
For ngspice, load the models as the kit's own benches do: a `.lib cornerMOSlv.lib mos_tt` line
in the bench, the kit's `.spiceinit` copied beside the deck, and `PDK=ihp-sg13g2` in the
environment (the kit's `.spiceinit` reads `$PDK_ROOT/$PDK`):

    cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
    PDK=ihp-sg13g2 ngspice -b my_bench.spice

`tests/cases/user_bench/dac6_user.sch` is such a bench, and `tests/test_netlist_check.py`
netlists and simulates it from a temporary folder. At code 41 with 8 uA in it gives 5.131 uA out
against 5.125 uA, the rest being the gate-leakage offset (ngspice run of that test at tt,
2026-12-24, unit 2.225 / 2.8 um).

## The tool's data

The commands `char`, `mismatch`, `montecarlo` and `trim` write under `build/` unless `--out`
names another folder. Only the Makefile's targets (`make char`, `make mismatch`, `make mc-long`,
`make trim-mc`) replace the committed tables in `data/`, and the engine and the prediction test
refuse a table of fewer samples than their rules need (200), naming the count.

`weave-ladder` reads its characterisation tables from `data/char` of the project root it is run
in. That is the current folder, or the one named by `--root` or `WEAVE_LADDER_ROOT`. It never
follows the installed package, and it names the folder it read on stderr. A root without `data/char` stops
with one line naming the folder.

## Results

### dac6

dac6 is at the sizing engine's sizes (unit 2.225 / 2.8 um, vref 0.45 V, R_2R 3.36 kohm at tt),
with the input window held down to 1.08 V, the low end of the gain cell's operating ranges. The
table gives the signoff run of 2026-12-24 on this machine (SIGNOFF PASS), from
`signoff run signoff/dac6.toml` on the extracted layout (wire resistance and capacitance), at
five corners and over 40 mismatch samples at tt.

| row | limit | figure | where |
|---|---|---|---|
| ratio_err | <= 0.1 dB | 0.0083 dB | ff_cold |
| dnl (40 samples) | <= 0.35 LSB | 0.240 LSB | tt sample 12 |
| inl (40 samples) | <= 0.5 LSB | 0.172 LSB | tt sample 10 |
| lin_thd (stretch) | <= 0.1 % | 0.0015 % | ss_hot |
| area (stretch) | <= 3000 um2 | 7943 um2 | missed; printed only |

At the earlier unit (1.95 / 3.65 um, R_2R 4.92 kohm, signoff run of 2026-12-23) dnl was
0.192 LSB, inl 0.143 LSB and the area 9408 um2, so the shorter unit matches less well. The
zero-input offset at out (printed by the dc bench, no row) is 5.7 nA at tt and 46.3 nA at ff_hot
at worst over the codes (same run). About 0.5 nA of it comes from the 100 Gohm shunt that
signoff/dac6.toml puts on every node. vref is 0.45 V because the gain cell's transconductor
needs it there for its cascoded NMOS output copies at ss 125 C.

### Sizing, characterisation and mismatch

`weave-ladder size specs/dac6.toml` (`make size`) sizes the ladder unit from the design input
specs/dac6.toml and the project's own data. It writes designs/dac6/sizes.toml (the one source of
sizes) with predictions.csv (per code) and predictions_pair.csv (the gain cell's two ladders in
an ideal loop, per d1), and names each bound that decided. It takes 5.4 s on one core
(`python3 benches/size_benchmark.py`, 2026-12-23, one vref). `make mc-long` (outside CI, about
4 minutes on 4 workers, 242 s on 2026-12-23) makes the 200-sample Monte Carlo of the schematic
under data/mc, and `make check-predict` (in `make test`) holds the predictions to it. The dac6
design notes give the choices and the first estimate beside them.

`make char` (`weave-ladder char --out data/char`) writes the gm/ID and current-factor tables of
`sg13_lv_nmos` and `sg13_lv_pmos` at tt, ss, ff, sf and fs, -40, 27 and 125 C into `data/char/`,
where they are committed (240 ngspice runs, 126 s on 8 workers on 2026-12-24, the fs corners swept up from 0 V
where the others sweep down). `weave_ladder.char.lookup` reads them for the sizing
engine. The characterisation notes give the methods, cross-checks and plots.
`make mismatch` (`weave-ladder mismatch --out data/char`) runs the fixed-seed mismatch Monte Carlo of device
pairs (200 samples of 40 geometries at tt 27 C, and at ss -40 C and ff 125 C, 600 ngspice runs,
about 90 s on 8 cores) and fits the mismatch law. The samples, per-geometry sigmas and the fit
(data/char/mismatch*) are committed, and the characterisation notes, section Mismatch, give the
coefficients with their intervals and cross-checks.

### The gain cell

`weave-ladder size specs/gaincell.toml` sizes the gain cell's transconductor (wl_ota, the
engine's part 2). It is the second step of `make size` and takes 4 minutes on 8 cores with its
ranges study on 4 workers (2026-12-24). It sizes every device of the class-AB transconductor
from the gm/ID tables. It takes the output copies' length from the gain row's spread
(|systematic| + 3 sigma within 0.3 dB), the most output fingers that the 60 uA budget allows
(less 5 uA held for the trim) and the smallest cap_cmim whose predicted peaking holds. It then
predicts window, headroom, |T|, phase margin, bandwidth, peaking, idd and the trim's reach over
every combination of the operating ranges (supply 1.08 to 1.32 V, ibias +-20 %, the cap's
corner crossings, sf and fs). It moves the cap toward the ranges' worst peaking as far as the
locked corners allow, and names each figure's binding case and the cap interval of each
opposing pair in sizes.toml. It writes predictions.csv (T, phase margin, bandwidth, peaking,
offsets per code and corner), ranges.csv (every case) and corners.csv. `make netlists` builds
`build/netlist/wl_ota.spice`, and `weave-ladder ota-bench all` runs its two
benches at the five corners (the transconductor alone, and the loop with two wl_dac6 and T
by double injection, every code in one ngspice run, about 40 s on 8 cores).
`make check-predict` holds the engine's loop predictions to the loop bench (570 comparisons at
the operating-range sizes, worst phase margin +7.25 deg at ff 125 C, 2026-12-24).

`make netlists` builds the gain cell's schematic `build/netlist/wl_gaincell.spice` and its
benches gain, ac, idd, thd, noise, trim, trimscan and startup from designs/gaincell/sizes.toml
and the divider's sizes. `make gaincell-spec` runs its spec rows alone (about 3 minutes on 8
cores), and `make signoff` runs the whole configuration with its faults msb_half_width and
d2_reversed. The table gives `signoff run signoff/gaincell.toml` of 2026-12-24 on the schematic
at the operating-range sizes.

| row | limit | figure | where |
|---|---|---|---|
| gain_err | <= 0.3 dB | 0.009 dB | ss_hot |
| step | >= 0.3 dB | 0.550 dB | ff_hot |
| step_mc (40 samples) | >= 0.3 dB | 0.500 dB | tt sample 31 |
| idd | <= 60 uA | 49.6 uA | ff_hot |
| bw | >= 1 MHz | 1.30 MHz | ss_cold |
| peaking | <= 1 dB | 0.34 dB | ff_hot |
| thd | <= 0.3 % | 0.215 % | ss_cold |
| gain_err_mc (stretch, 40 samples) | <= 0.3 dB | 0.195 dB | tt sample 12 |

`make mc-long` also runs the gain bench's deck over 200 seeds at tt (data/mc/cell_mc.csv, about
15 minutes on 3 workers), and the prediction test holds the engine's per-code gain, step and
sigmas to it. The gain's sigma there is 0.080 to 0.086 dB a code, and no sample passes 0.3 dB
(2026-12-24).

`make crossings` (outside CI, benches/crossings.py through `signoff sim`) runs each block's
short benches at the cases outside the specification's corners (the cap at its other
extreme, every corner at 1.08 and 1.32 V, sf and fs, ibias 0.8 and 1.2 uA). It also runs the
gain cell's start-up bench (vdd from 0 in 10 us, no nodesets) at the five corners, and writes
data/crossings/ (gaincell.csv, dac6.csv, table.md). `python3 benches/gate_drive.py` compares
the dividers' gates at vdd with a 1.0 V gate rail (engine and one ngspice run each). Both are
in the gain cell's design notes, section The operating ranges.

The `trim` bench runs the offset trim's binary-search routine (wl_trim, pins t[4:0]) as its
ngspice control block at d1 = 13, 32 and 50 (signoff's rows trim_residual, trim_residual_mc,
trim_range). For information it prints the code found at vdd 1.1 and 1.3 V and, at d1 = 32,
that code at every d1. `make check-trim-steps` (in `make test`) scans every trim code at every
d1 and corner (`weave-ladder trim scan`, about 2.5 minutes on two workers) and holds
all 31 steps monotone, each within 0.5 to 1.5 average steps, and the engine's step to them.
`make trim-mc` (`weave-ladder trim` with `--out data/mc`, outside CI, about 21 minutes on 6 workers) runs the routine
over the tool's own 200 fixed seeds, the drift of the code found at the extreme corners and an
exhaustive 32-code cross-check at seed 1, and writes data/mc/trim_mc.csv, trim_drift.csv and
doc/trim_mc.png. The figures are in the gain cell's design notes, section The offset trim.

The documents are in doc/. The dac6 design notes give the derivation of the sizes and the
layout, and the gain cell's design notes those of the transconductor and the gain cell. The
design review gives each review finding with its fix and what covers it, and the CI budget the
time of each CI stage.

## Tools it needs

| tool | version used | for |
|---|---|---|
| signoff | 1.6c | sign-off: DRC, LVS, extraction, benches over corners and mismatch, faults |
| IHP SG13G2 kit, under `$PDK_ROOT/ihp-sg13g2` | as installed (ngspice models, PCells, xschem symbols) | devices |
| xschem | 3.4.7 | schematics, symbol, netlists |
| ngspice | 45 | simulation (through signoff) |
| KLayout | 0.30.8 (binary), Python module klayout 0.30.12 | layout on the kit's PCells |
| Magic, Netgen | 8.3.629, 1.5.321 | LVS and extraction (through signoff) |
| Python | 3.11 with numpy, scipy, pandas, jinja2, spicelib, klayout, matplotlib, pytest | the tool and its tests |

`.ci/run` installs the Python packages (`pip install -e .`) and needs `PDK_ROOT` set. It runs
with an empty HOME (the Makefile makes the `.xschem` folder that xschem wants).
`weave-ladder schematic --help` and `layout --help` explain DESIGN (a folder under `designs/`)
and `--out`.

## Layout of the repository

Each block keeps its sizing, schematic generator and benches side by side in one package, and
what the blocks share sits in `common/`.

| folder | what it holds |
|---|---|
| `specs/` | the design inputs of the sizing engine (`dac6.toml`, `gaincell.toml`), edited by the user |
| `designs/dac6/`, `designs/gaincell/` | `sizes.toml`, the one source of sizes, and the engine's predictions (generated by `weave-ladder size`) |
| `weave_ladder/common/` | kit facts, ngspice runs, the corner table, sizes files, generated tables, the xschem writer and runner, Middlebrook's loop gain, the Monte Carlo runner |
| `weave_ladder/char/` | the kit's lv devices: gm/ID tables, lookup, the fast device model, the mismatch Monte Carlo and its fit, cross-checks |
| `weave_ladder/divider/` | the R-2R divider: topology, the unit's sizing engine, point checks, dac6's schematic and benches, common-centroid placement, dac6's layout |
| `weave_ladder/ota/` | the transconductor wl_ota: topology, sizing and DC model, its xschem cell and dc bench, the bench runner |
| `weave_ladder/gaincell/` | the gain cell: specification, loop model, bias, compensation, offset trim, operating ranges, predictions, the engine's second part, schematic and benches, the trim routine over Monte Carlo |
| `weave_ladder/layout/` | layout primitives on the kit's PCells, guard rings, the router |
| `weave_ladder/checks/` | the project's own checks (netlists, placement, layout rules, predictions, trim steps, pending history, import circles) |
| `weave_ladder/*/templates/` | the jinja2 templates of each block's xschem views and decks |
| `xschem/` | the project's xschemrc and the committed cells, symbols and benches of both blocks |
| `benches/` | post scripts that signoff runs, and the studies (crossings, gate drive, plots, benchmarks) |
| `data/char/` | characterisation tables and the mismatch data and fit |
| `data/mc/` | the 200-sample Monte Carlo of the prediction test and of the trim routine |
| `data/crossings/` | the operating-range crossings' figures and table |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest, its own cases (`tests/cases/`) and the planted faults (`tests/faults/*.patch`) |
| `doc/` | design notes, characterisation notes, the design review, the CI budget |

`make check-imports` (in `make test`) fails where two modules of the package import each other in
a circle.
