# weave-ladder

weave-ladder sizes, draws and signs off MOS-only current-division DACs (R-2R ladders of one MOS
unit, after Bult and Geelen) in IHP SG13G2 at 1.2 V, and proves itself on a trimmed dB-linear
current-mode gain cell whose gain is d1/d2, d2 the bitwise complement of the 6-bit word d1
(Elwan and Ismail, "Low Voltage Low Power CMOS AGC Circuit for Wireless Communication",
section 3). The release is the Python tool plus two signed-off blocks: the 6-bit DAC `dac6`
(top cell `wl_dac6`) and the gain cell `gaincell` (top cell `wl_gaincell`: its schematic, with
its 5-bit offset trim and the trim's routine, is built and its rows hold on it; its layout is not
built yet, so it is not signed off).

## Install

In a clone, with Python 3.11 or newer:

    python3 -m pip install -e .        # the weave_ladder package and what it imports
    export PDK_ROOT=/opt/pdk           # the folder that holds the ihp-sg13g2 kit

The tools of the table below must be on PATH. The project is for the ihp-sg13g2 kit only: the
Makefile and the project's xschemrc set `PDK=ihp-sg13g2` themselves, whatever the shell says
(this machine's shell names another kit); a `PDK=...` of another kit on make's command line,
an unset `PDK_ROOT`, or a `PDK_ROOT` without the kit stops make with one line naming the cause.

## The two commands

    make          # builds every netlist, layout and view from source (build/)
    make test     # tests, the project's own checks and signoff: what .ci/run calls

`make` generates the xschem cell, symbol and bench from `designs/dac6/sizes.toml`, netlists
them with xschem into `build/netlist/` (each netlist is checked for missing symbols and
subcircuits before it replaces the old one), and draws `build/gds/wl_dac6.gds` on the kit's
PCells. `make test` then runs pytest, the pending-list history check (`make check-pending`),
the layout checks that read the GDS (`make check-placement`, `make check-layout-rules`), the
prediction test (`make check-predict`), the trim's own step check (`make check-trim-steps`),
`signoff run signoff/dac6.toml` and `signoff run
signoff/gaincell.toml` (`make signoff`). `make update-views` copies the generated xschem views
into `xschem/`, where they are committed.

signoff is the project's sign-off. The last line of each run is its verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every check that failed stands on the pending list
(signoff/pending, which CI prints); the gain cell reads OPEN until its layout exists.

How long: the whole `.ci/run` took 63.1 minutes on two cores at run W6 of the CI budget
(docs/ci-budget.md, 2026-12-24), over its 60 minutes; the budget gives each stage and the change
made after it.
Most of it is signoff: for dac6 its spec stage runs the dc and lin benches at 5 corners and the
dc bench over 40 mismatch samples on the extracted netlist, then its faults stage builds and
judges six fault copies; then the gain cell's benches on its schematic and its two faults.
Signoff prints a stage only when the stage ends, so for several minutes it prints nothing of its
own; the Makefile prints, once a minute, how many of signoff's bench runs have finished and how
many fault copies have started.

## Where the results are

- `build/signoff/dac6/report.json`: the verdict, every check with its items and figures.
- `build/signoff/dac6/spec/table.md` and `values.csv`: the specification table (each row's
  limit, worst figure and where) and every figure of every run.
- `build/signoff/dac6/spec/dc/CORNER/`: each run's deck, log and data.

The `lock` check compares the project's locked files with the shared lock folder beside the
project (`../shared/lock`); in a clone without that folder beside it, signoff reports `lock` as
N/A, and the rest of the run is the same.

## A bench of your own

The committed cell views in `xschem/` (`wl_dac6.sch`, `wl_dac6.sym`) can be placed in a bench
drawn in any folder. Netlist it with the project's xschemrc, which loads the kit's and adds the
project's `xschem/` folder to the symbol path:

    xschem -n -s -q -x --rcfile /path/to/weave-ladder/xschem/xschemrc -o . my_bench.sch

The netlist holds `.subckt wl_dac6` (check it with `python3 -m weave_ladder.checks.netlist
my_bench.spice`, which fails on a missing symbol or subcircuit; xschem itself exits 0 then).
For ngspice, load the models as the kit's own benches do: a `.lib cornerMOSlv.lib mos_tt` line
in the bench, the kit's `.spiceinit` copied beside the deck, and `PDK=ihp-sg13g2` in the
environment (the kit's `.spiceinit` reads `$PDK_ROOT/$PDK`):

    cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
    PDK=ihp-sg13g2 ngspice -b my_bench.spice

`tests/cases/user_bench/dac6_user.sch` is such a bench; `tests/test_netlist_check.py` netlists
and simulates it from a temporary folder (code 41, 8 uA in: 5.131 uA out against 5.125 uA, the
rest being the gate-leakage offset; ngspice run of that test at tt, 2026-12-24, unit 2.225 /
2.8 um).

## The tool's data

`weave-ladder` reads its characterisation tables from `data/char` of the project root it is run
in: the current folder, or the one named by `--root` or `WEAVE_LADDER_ROOT`; it never follows the
installed package, and it names the folder it read on stderr. A root without `data/char` stops
with one line naming the folder.

## Results

dac6 at the sizing engine's sizes (unit 2.225 / 2.8 um, vref 0.45 V, R_2R 3.36 kohm at tt:
the input window held down to the supply range's 1.08 V, the gain cell's operating ranges),
from `signoff run signoff/dac6.toml` on the extracted layout (wire resistance and
capacitance), five corners and 40 mismatch samples at tt; the signoff run of 2026-12-24 on this
machine (SIGNOFF PASS):

| row | limit | figure | where |
|---|---|---|---|
| ratio_err | <= 0.1 dB | 0.0083 dB | ff_cold |
| dnl (40 samples) | <= 0.35 LSB | 0.240 LSB | tt sample 12 |
| inl (40 samples) | <= 0.5 LSB | 0.172 LSB | tt sample 10 |
| lin_thd (stretch) | <= 0.1 % | 0.0015 % | ss_hot |
| area (stretch) | <= 3000 um2 | 7943 um2 | missed; printed only |

At the earlier unit (1.95 / 3.65 um, R_2R 4.92 kohm; signoff run of 2026-12-23) dnl was 0.192,
inl 0.143 LSB and the area 9408 um2: the shorter unit matches less well. The zero-input offset
at out (printed by the dc bench, no row) is 5.7 nA at tt and 46.3 nA at ff_hot at worst over the
codes (same run; signoff/dac6.toml puts a 100 Gohm shunt on every node, about 0.5 nA of it). vref is 0.45 V because the gain cell's
transconductor needs it there for its cascoded NMOS output copies at ss 125 C.

Sizing: `weave-ladder size specs/dac6.toml` (`make size`) sizes the ladder unit from the
design input specs/dac6.toml and the project's own data, and writes designs/dac6/sizes.toml
(the one source of sizes) with predictions.csv (per code) and predictions_pair.csv (the gain
cell's two ladders in an ideal loop, per d1), naming each bound that decided; 5.4 s on one core
(`python3 benches/size_benchmark.py`, 2026-12-23, one vref). `make mc-long` (outside CI, about
4 minutes on 4 workers: 242 s on 2026-12-23) makes the 200-sample Monte Carlo of the schematic
under data/mc; `make check-predict` (in `make test`) holds the predictions to it.
docs/design-notes.md gives the choices and the first estimate beside them.

Characterisation: `weave-ladder char` (`make char`) writes the gm/ID and current-factor tables
of `sg13_lv_nmos` and `sg13_lv_pmos` at tt, ss, ff, sf and fs, -40, 27 and 125 C into
`data/char/` (committed; 240 ngspice runs, 126 s on 8 workers on 2026-12-24, the fs corners
swept up from 0 V where the others sweep down); `weave_ladder.lookup` reads them for the
sizing engine; docs/char.md gives the methods, cross-checks and plots.
`weave-ladder mismatch` (`make mismatch`) runs the fixed-seed mismatch Monte Carlo of device
pairs (200 samples of 40 geometries at tt 27 C, and at ss -40 C and ff 125 C; 600 ngspice runs,
about 90 s on 8 cores) and fits the mismatch law; the samples, per-geometry sigmas and the fit
(data/char/mismatch*) are committed, and docs/char.md, section Mismatch, gives the
coefficients with their intervals and cross-checks.

The gain cell's transconductor (wl_ota, engine part 2): `weave-ladder size
specs/gaincell.toml` (the second step of `make size`, 4 minutes on 8 cores with its ranges
study on 4 workers, 2026-12-24) sizes every device of the class-AB transconductor from the
gm/ID tables, takes the output copies' length from the gain row's spread (|systematic| + 3
sigma within 0.3 dB), the most output fingers the 60 uA budget allows (less 5 uA held for the
trim) and the smallest cap_cmim whose predicted peaking holds, then predicts window, headroom,
|T|, phase margin, bandwidth, peaking, idd and the trim's reach over every combination of the
operating ranges (supply 1.08 to 1.32 V, ibias +-20 %, the cap's corner crossings, sf and fs):
it moves the cap toward the ranges' worst peaking as far as the locked corners allow, names
each figure's binding case and the cap interval of each opposing pair in sizes.toml, and
writes predictions.csv (T, phase margin, bandwidth, peaking, offsets per code and corner),
ranges.csv (every case) and corners.csv. `make netlists`
builds `build/netlist/wl_ota.spice`; `python3 -m weave_ladder.otabench all` runs its two
benches at the five corners (the transconductor alone, and the loop with two wl_dac6 and T
by double injection, every code in one ngspice run; about 40 s on 8 cores), and
`make check-predict` holds the engine's loop predictions to the loop bench (570 comparisons at
the operating-range sizes, worst phase margin +7.25 deg at ff 125 C, 2026-12-24).

The gain cell's schematic (`make netlists` builds `build/netlist/wl_gaincell.spice` and its
benches gain, ac, idd, thd, noise, trim, trimscan and startup from designs/gaincell/sizes.toml
and the divider's sizes):
`make gaincell-spec` runs its spec rows alone (about 3 minutes on 8 cores), `make signoff` the
whole configuration with its faults msb_half_width and d2_reversed. On the schematic, `signoff
run signoff/gaincell.toml` of 2026-12-24 at the operating-range sizes: gain_err 0.009 dB (ss
125 C), step 0.550 dB (ff 125 C) and 0.500 dB over 40 samples, idd 49.6 uA (ff 125 C), bw
1.30 MHz (ss -40 C), peaking 0.34 dB (ff 125 C), thd 0.215 % (ss -40 C), the gain row over 40
samples (stretch gain_err_mc) 0.195 dB. `make mc-long` also runs the gain bench's deck over
200 seeds at tt (data/mc/cell_mc.csv, about 15 minutes on 3 workers), which the prediction
test holds the engine's per-code gain, step and sigmas to: the gain's sigma there is 0.080 to
0.086 dB a code and no sample passes 0.3 dB (2026-12-24).

`make crossings` (outside CI; benches/crossings.py through `signoff sim`) runs each block's
short benches at the cases outside the specification's corners (the cap at its other
extreme, every corner at 1.08 and 1.32 V, sf and fs, ibias 0.8 and 1.2 uA) and the gain
cell's start-up bench (vdd from 0 in 10 us, no nodesets) at the five corners, and writes
data/crossings/ (gaincell.csv, dac6.csv, table.md). `python3 benches/gate_drive.py` compares
the dividers' gates at vdd with a 1.0 V gate rail (engine and one ngspice run each). Both are
in the gain cell's design notes, section The operating ranges.

The offset trim (wl_trim, pins t[4:0]): the `trim` bench runs the binary-search routine as its
ngspice control block at d1 = 13, 32 and 50 (signoff's rows trim_residual, trim_residual_mc,
trim_range) and prints, for information, the code found at vdd 1.1 and 1.3 V and, at d1 = 32,
that code at every d1. `make check-trim-steps` (in `make test`) scans every trim code at every
d1 and corner (`python3 -m weave_ladder.trim scan`, about 2.5 minutes on two workers) and holds
all 31 steps monotone, each within 0.5 to 1.5 average steps, and the engine's step to them.
`weave-ladder trim` (`make trim-mc`, outside CI, about 21 minutes on 6 workers) runs the routine
over the tool's own 200 fixed seeds, the drift of the code found at the extreme corners and an
exhaustive 32-code cross-check at seed 1: data/mc/trim_mc.csv, trim_drift.csv and
docs/trim_mc.png. The figures are in the gain cell's design notes, section The offset trim.

docs/design-notes.md gives the derivation of the sizes and the layout, docs/gaincell-notes.md
the transconductor's and the gain cell's; docs/review.md the state of each design-review finding; docs/ci-budget.md the time of each CI stage.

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

`.ci/run` installs the Python packages (`pip install -e .`) and needs `PDK_ROOT` set; it runs
with an empty HOME (the Makefile makes the `.xschem` folder that xschem wants).
`weave-ladder schematic --help` and `layout --help` explain DESIGN (a folder under `designs/`)
and `--out`.

## Layout of the repository

    specs/dac6.toml           the design input of the sizing engine (a user edits it)
    specs/gaincell.toml       the gain cell's design input (its transconductor and cap)
    designs/dac6/             sizes.toml, the one source of sizes, and the predictions
                              (generated by `weave-ladder size specs/dac6.toml`)
    designs/gaincell/         the transconductor's sizes and the cell's predictions
                              (generated by `weave-ladder size specs/gaincell.toml`)
    data/mc/                  the 200-sample Monte Carlo of the prediction test (`make mc-long`)
                              and of the trim routine (`make trim-mc`)
    data/crossings/           the crossings' figures and table (`make crossings`)
    data/char/                characterisation tables (generated by `weave-ladder char`) and
                              the mismatch data and fit (by `weave-ladder mismatch`)
    weave_ladder/             the tool: sizes, ladder topology, xschem and layout generators,
                              router, checks
    xschem/                   the project's xschemrc and the committed cell, symbol and bench
    benches/dac6_dc.py        the dc bench's post script (figures from the deck's data)
    benches/char_*.py         the characterisation's plots and benchmark
    benches/mismatch_*.py     the mismatch fit's plot and figures, and its benchmark
    benches/thd.py            coherent FFT of a bench's record (the lin bench; the gain cell's thd)
    benches/gaincell_post.py  the gain cell's benches' post script (gain, ac, idd, thd, noise, trim,
                              startup)
    benches/crossings.py      the operating-range crossings of both blocks (`make crossings`)
    benches/gate_drive.py     the dividers' gate drive: gates at vdd against a 1.0 V rail
    benches/gaincell_table.py the gain cell's rows per corner beside the engine (docs/gaincell-rows.md)
    benches/size_benchmark.py the sizing engine on one core
    signoff/                  dac6.toml, gaincell.toml, the locked limits, pending
    tests/                    pytest; tests/faults/*.patch are the planted faults
    docs/                     design notes, review table, CI budget
