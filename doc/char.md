# Characterisation of the lv MOS devices

gm/ID and current-factor tables of `sg13_lv_nmos` and `sg13_lv_pmos`, one table a device and
corner under `data/char/`, written by `weave_ladder/char/characterise.py` (weave-ladder
architecture, section 5.1). The tables hold tt, ss, ff, sf and fs at -40, 27 and 125 C. The
sizing engine reads them through the lookup. Section Runs at the end defines the run codes.

## What is swept

| item | values |
|---|---|
| devices | `sg13_lv_nmos`, `sg13_lv_pmos`, W = 5 um, ng = 1, m = 1 |
| corners | tt, ss, ff at -40, 27 and 125 C (names tt_27, ss_m40, ff_125, ...), run C; sf and fs at the same temperatures added in run C2 |
| L | 0.13, 0.25, 0.5, 1, 2, 4, 7, 10 um |
| V_GS | 0 to 1.2 V, step 50 mV |
| V_DS | 0.05 to 0.1 V in 10 mV steps, 0.12 to 0.2 V in 20 mV, 0.23, 0.26, 0.3, 0.35 to 0.6 V in 50 mV, 0.7 to 1.2 V in 100 mV (26 values; see Lookup); 10 mV for V_T and the current factor (not in the main table) |
| V_SB | 0, 0.3, 0.6 V |
| kit files | `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib`, sections `mos_tt`, `mos_ss`, `mos_ff` (and `mos_sf`, `mos_fs` in run C2; each includes `sg13g2_moslv_mod.lib`); the kit's ngspice `.spiceinit`, which loads the PSP 103 OSDI models |
| simulator | ngspice-45, one run a (device, corner, L), one thread, its own folder, seed 1; each sweep from V_GS = 1.2 V down to 0 |
| size | run C's 18 tables of 15600 rows and 18 of 24 (V_T, kp): 19.4 MB, 6.7 MB compressed as git stores them (zlib); before, 4 V_DS values, 3.0 MB |

The PMOS is swept with negative voltages and stored in magnitudes (V_SG, V_SD, V_BS, |I_D|).
Each row of `DEVICE_CORNER.csv` holds L, V_SB, V_DS, V_GS, I_D/W, gm/ID, gm/gds, C_gg/W, the gate
current per gate area and a `suspect` mark. `DEVICE_CORNER_vt.csv` holds V_T and kp per
(L, V_SB). gm, gds, C_gg and the drain and gate currents are the PSP model's operating-point
values along the DC sweep (ide, ige for the currents).

The sources' currents are not used. In sweeps of the long PMOS where ngspice reaches a point
only through its fallbacks (gmin and source stepping, then its transient operating point), the
drain and gate sources' currents came out wrong at single points (I_D a third low, I_G 1e4 times
high), while the model's values there agree with a fresh op. Run C saw this at 6 points
(record.json, `source_current_off`). The earlier tables took the sources' currents. At their
V_DS values I_G differs from them by up to 1.25 pA (ngspice's gmin conductances, which the
sources' currents include), I_D by a few fA (0.12 % at 1 pA) and gm/gds by 4 ppm, and the
suspect marks differ only by the new PMOS limit.

The sweeps run from V_GS = 1.2 V down. Swept up from 0, one such fallback (PMOS ss -40 C,
L = 10 um, V_SD = 0.25 V) ran for more than 20 minutes, and swept down that run takes 0.2 s.

## Methods

- **V_T** is a linear extrapolation at the largest gm of the sweep at V_DS = 10 mV, with gm as
  a central difference of I_D on the 50 mV grid, so V_T = V_GS(gm max) - I_D/gm - V_DS/2.
- **Current factor.** beta = dI_D/dV_DS at V_DS = 10 mV (the model's gds, interpolated) over the
  overdrive, taken at V_GS = V_T + 0.3 V. It is stored per square as kp = beta L/W.
- **Gate current** per gate area is the model's gate terminal current (ige) over W L, at every
  point of the grid (design review DR-11). It includes the overlap tunnelling at the drain and
  source ends.
- **suspect** = 1 where gds <= 0, where gm/gds > 1000 (NMOS) or > 170 (PMOS, section PMOS
  gm/gds), where I_D is below 1e-13 A (ten times the decks' abstol, so that gm/ID and gm/gds
  are the solver's noise), or where gm/ID exceeds 1/U_T, which no MOS reaches. In the committed
  tables (run P, of 15600 rows each) the NMOS has 167 marked rows at ss_m40 and 9 at tt_m40
  (currents at the floor, V_GS near 0) and none elsewhere, and the PMOS 2594 (ff_125) to 4697
  (ss_m40) per corner.

## Figures (run P, from run C's tables, L = 4 um, V_SB = 0)

| device | corner | V_T (V) | kp (uA/V^2) | gate current at V_GS = 1.2 V, V_DS = 0.6 V (pA/um^2) |
|---|---|---|---|---|
| NMOS | tt_27 | 0.231 | 408 | 154 (141 to 376 over V_DS = 0.05 to 1.2 V) |
| NMOS | ss_m40 | 0.314 | 633 | 25 (24 to 58) |
| NMOS | ff_125 | 0.119 | 231 | 1045 (893 to 2650) |
| PMOS | tt_27 | 0.351 | 95 | not read |
| PMOS | ss_m40 | 0.433 | 125 | not read |
| PMOS | ff_125 | 0.233 | 71 | not read |

- kp follows temperature (mobility) more than process. ss at -40 C has the largest, ff at
  125 C the smallest. The NMOS V_T falls with L in this kit (tt_27: 0.51 V at 0.13 um, 0.23 V at
  4 um, 0.21 V at 10 um), so a 4 um unit has a low V_T.
- The gate current spans a factor of 40 over these corners. It is largest at small V_DS, where
  the gate-drain voltage is largest. At the ladder's bias, V_GS near 0.85 V (vdd - vref) and
  V_DS near 0, ff_125 gives 375 pA/um^2 at L = 10 um. For DR-11's probe (23 units of 25 um^2)
  that is about 0.2 uA if every gate were at vdd, the order of the 160 nA the probe saw.

## PMOS gm/gds

The table gives gm/gds at equal gm/ID (run P, from the lookup at tt_27, V_DS = 0.6 V,
V_SB = 0).

| L (um) | 0.13 | 0.25 | 0.5 | 1 | 2 | 4 | 7 | 10 |
|---|---|---|---|---|---|---|---|---|
| NMOS, gm/ID = 10 /V | 19 | 22 | 26 | 32 | 40 | 49 | 58 | 64 |
| PMOS, gm/ID = 10 /V | 17 | 45 | 84 | 138 | 221 | 350 | 504 | 634 |
| NMOS, gm/ID = 20 /V | 18 | 22 | 28 | 34 | 42 | 52 | 61 | 68 |
| PMOS, gm/ID = 20 /V | 22 | 76 | 166 | 284 | 454 | 714 | 1021 | 1278 |

At L = 0.13 um the two devices are of one order. The NMOS's gm/gds then rises 1.2 to 1.3
times for each doubling of L and 1.4 to 1.8 times for each doubling of V_DS (0.3 to 1.2 V). The
PMOS's rises 2.2 to 3.5 times for each doubling of L up to 0.5 um, 1.6 to 1.7 times above, and
twice for each doubling of V_SD (588, 1278, 2642 at 0.3, 0.6, 1.2 V at L = 10 um and
gm/ID = 20 /V, run P). The next table gives the tables' largest values (run P).

| corner | NMOS largest | PMOS largest at L = 0.13 / 0.25 / 0.5 / 10 um | PMOS largest, at (L, V_SD, V_SG) |
|---|---|---|---|
| tt_m40 | 162 | 27 / 175 / 998 / 10942 | 10942 (10 um, 1.2 V, 0.30 V) |
| tt_27 | 133 | 27 / 171 / 934 / 7895 | 7895 (10 um, 1.1 V, 0.25 V) |
| tt_125 | 107 | 27 / 158 / 641 / 1530 | 1530 (10 um, 1.2 V, 0.35 V) |
| ss_m40 | 158 | 27 / 175 / 1019 / 14071 | 14071 (10 um, 1.2 V, 0.35 V) |
| ss_27 | 131 | 27 / 172 / 951 / 11233 | 11233 (10 um, 1.2 V, 0.30 V) |
| ss_125 | 106 | 27 / 158 / 638 / 1549 | 1557 (4 um, 1.2 V, 0.30 V) |
| ff_m40 | 165 | 27 / 173 / 953 / 6884 | 6956 (7 um, 1.1 V, 0.35 V; V_BS = 0.6 V) |
| ff_27 | 135 | 27 / 170 / 880 / 5408 | 5408 (10 um, 1.2 V, 0.25 V) |
| ff_125 | 108 | 27 / 157 / 637 / 1487 | 1487 (10 um, 1.2 V, 0.30 V) |

Public tutorials on this kit report the same. The lecture notes *Analog Circuit Design* (IIC,
JKU Linz), section "PMOS Characterization", show the PMOS self gain reaching non-physical
values, an issue of the PMOS gds model, and size PMOS devices from the NMOS curves. No measured
gds of the kit was at hand, so the tables cannot say at which value the PMOS model stops being
right. What they show is where it leaves everything the NMOS of the same kit does, at any
length, bias and corner. The PMOS limit is set there. A PMOS point is marked where
gm/gds > 170, the NMOS's largest (165) rounded up, which the PMOS passes from L = 0.25 um on
(157 to 175 there at V_SD = 1.2 V). The NMOS keeps its limit of 1000, which it never reaches.
In run C's tables that marks 2594 to 4697 PMOS points per corner (of 15600, with the current
floor), at L = 0.25 um and above, in weak and moderate inversion and, at long L, up into strong
inversion. The lookup (`weave_ladder/char/lookup.py`) marks every value
that rests on such a point (`Point.suspect`) and uses it as it is.

## Cross-checks (run X, nmos tt_27, L = 1 um, V_SB = 0, but for the lookup rows)

Each check is made at one point by `weave_ladder/char/crosscheck.py`. tests/test_char_crosscheck.py
runs the first three and shows each failing when the table or the fresh value is off by a factor
of 2, and tests/test_char_lookup.py runs the lookup rows and shows them failing just past 2 %.

| check | table | second figure | ratio | held to |
|---|---|---|---|---|
| gm/ID in deep weak inversion (V_GS = 50 mV, V_DS = 0.6 V) against 1/(n U_T), n from the same sweep's slope (S = 73.1 mV/dec, n = 1.228, U_T = 25.86 mV) | 31.525 /V | 31.493 /V | 1.0010 | 2 %, and 1 < n < 2 |
| kp at V_GS = V_T + 0.3 V against a two-point difference of I_D at V_DS = 5 and 15 mV (fresh run) | 398.46 uA/V^2 | 398.51 uA/V^2 | 0.99986 | 1 % |
| one table point (V_DS = 0.6 V, V_GS = 0.7 V) against a fresh single op: I_D/W, gm/ID, gm/gds | 35.72 uA/um, 4.2049 /V, 24.610 | same to 6 digits | 1.0000 | 0.1 % |
| lookup in saturation: nmos tt_27, L = 1 um, V_DS = 0.42 V, V_SB = 0, gm/ID = 12 /V (V_GS = 0.3674 V from the lookup) against a fresh op at that V_GS: I_D/W, gm/ID, gm/gds | 3.3342 uA/um, 12 /V, 27.030 | 3.3341 uA/um, 11.997 /V, 27.042 | 1.00005, 1.00024, 0.99955 | 2 % |
| lookup near V_DSsat: pmos tt_27, L = 0.5 um, V_SD = 0.25 V (2/(gm/ID) + 50 mV), V_BS = 0, gm/ID = 10 /V (V_SG = 0.5320 V) | 2.3996 uA/um, 10 /V, 24.683 | 2.3994 uA/um, 9.9985 /V, 24.709 | 1.00008, 1.00015, 0.99896 | 2 % |

With the earlier tables (4 V_DS values, linear between them) the lookup at the same two points
was off by 0.5 %, 0.1 %, 0.2 % (saturation) and 10.1 %, 4.3 %, 3.3 % (near V_DSsat), each
against a fresh op at the V_GS it gave (one-off runs of the same day, not kept).

CI holds the committed tables to a fresh run. tests/test_char.py re-runs nmos tt_27 at L = 0.13,
1 and 10 um, V_SB = 0 and 0.6 V, V_DS = 0.05, 0.23 and 1.2 V (all V_GS) and requires every
committed value there within 0.1 % (or an absolute floor of the solver's abstol for currents
near zero), and equal suspect marks.

## Lookup

`weave_ladder/char/lookup.py` gives, for a device, corner, L, V_DS and V_SB, the point at a target
gm/ID (`at_gm_id`) or at a V_GS (`at_vgs`). The point holds V_GS, I_D/W, gm/ID, gm/gds, C_gg/W
and the gate current per area, and `suspect` if any table point it rests on is marked. Along
V_GS, and across the curves of the four nearest V_DS grid values, it interpolates with PCHIP.
Between L and V_SB grid values it interpolates linearly, in log L and in V_SB, and I_D, C_gg and
gm/gds as logs. A point outside the table is refused, naming the axis (l_um, vds_v, vsb_v,
gm_id_per_v) and its range.

gm/gds turns at V_DSsat, about 2/(gm/ID) (2 n U_T in weak inversion, about the overdrive in
strong), over a span that grows with V_DSsat. At L = 10 um it changes by a factor of 6 within
50 mV there, which sets the V_DS grid. Taken out of a re-run at 10 mV steps, each grid's
left-out points predicted the lookup's way along V_DS (run V, all corners, both devices, all L,
V_SB and V_GS with gm/ID of 3 to 28 /V, unmarked). The table gives the largest errors in %.

| V_DS grid | values | I_D, gm/ID, gm/gds at V_DS >= V_DSsat + 50 mV | the same, V_DSsat to + 50 mV | the same, below V_DSsat |
|---|---|---|---|---|
| before: 0.05, 0.3, 0.6, 1.2 V | 4 | 12.5, 7.5, 77 | 18.2, 10.9, 80 | 25.8, 11.6, 172 |
| 50 mV steps | 24 | 0.20, 0.24, 10.3 | 1.7, 0.7, 36 | 2.6, 1.2, 32 |
| 20 mV steps | 59 | 0.01, 0.04, 0.80 | 0.05, 0.09, 2.8 | 0.29, 0.13, 2.2 |
| committed: 10 mV to 0.1 V, then about a tenth of V_DS | 26 | 0.04, 0.12, 1.23 | 0.05, 0.08, 2.20 | 0.07, 0.19, 2.65 |

The largest gm/gds errors of every grid are at L = 10 um, where the knee is sharpest. 50 mV
steps miss the weak-inversion knee near 0.1 V (10 % in saturation). 20 mV steps hold it, with 59
values, and steps of about a tenth of V_DS do as well with 26 (gm/gds within 1.23 % in
saturation), a table of 1.07 MB.

The whole lookup was compared with a fresh ngspice op at the V_GS it gives, at gm/ID between 4
and 25 /V and V_DS between 0.05 and 1.2 V drawn at random (seed 1). The table gives the largest
errors in % (I_D/W, gm/ID, gm/gds).

| points | run | NMOS, V_DS >= V_DSsat + 50 mV | NMOS, V_DSsat to + 50 mV | PMOS unmarked, >= V_DSsat + 50 mV | PMOS marked suspect, >= V_DSsat + 50 mV |
|---|---|---|---|---|---|
| L and V_SB on grid values (568 points) | V | 0.57, 1.00, 1.37 (247) | 0.31, 0.30, 2.38 (15) | 0.40, 0.51, 0.39 (82) | 0.60, 0.91, 7.4 (160) |
| L from 0.5 to 10 um and V_SB between grid values too (573) | S | 4.3, 1.2, 0.78 (249) | 3.1, 0.83, 2.5 (12) | 0.74, 0.23, 0.32 (13) | 2.8, 0.74, 5.8 (230) |

Between V_DS grid values the lookup therefore holds 2 % in saturation (V_DS at least
V_DSsat + 50 mV) at every unmarked point, and 2.5 % nearer the knee. The PMOS gm/gds errors
above 2 % are at marked points. In run V they are all at 125 C with gm/ID of 18 to 22.6 /V, near
the top of those curves (about 22.5 /V), where V_GS moves much for a small change in gm/ID.
Between L grid values I_D/W is off by up to 4.3 % from 0.5 to 10 um, and much more between 0.13
and 0.25 um (up to 28 % in a one-off scan of the same day, not kept), because the L grid was not
refined.

## gm/ID plots (run P)

![gm/ID of sg13_lv_nmos](char_nmos.png)

![gm/ID of sg13_lv_pmos](char_pmos.png)

gm/ID against I_D/W at L = 0.13, 1 and 4 um, V_DS = 0.6 V, V_SB = 0, five corners. In weak
inversion the curves sit by temperature, not process (L >= 1 um): 31.5 to 32 /V at 27 C
(n = 1.22, and 28 /V at L = 0.13 um), 41 /V at -40 C, 22 to 24 /V at 125 C. They fall to 1.2 to
2.3 /V at V_GS = 1.2 V (triode at V_DS = 0.6 V). At L >= 1 um ss and ff at one temperature
nearly overlap, as the V_T shift cancels against I_D/W. At the lowest currents (V_GS near 0) the
PMOS curves, and the NMOS at ss -40 C, L = 0.13 um, fall, because I_D there reaches a floor that
the gate does not control (a leakage whose path was not traced).

## Benchmark (run B, on the earlier tables)

The benchmark was not re-run with the 26 V_DS values. Run B (2026-12-22), with 4 V_DS values,
ran the whole characterisation (both devices, 9 corners, 144 runs) once on one core (one worker,
the process pinned to one CPU) and once on all cores, one after the other, each into its own
temporary folder.

| cpu_count | affinity CPUs | workers | one core | all cores | speed-up | tables |
|---|---|---|---|---|---|---|
| 8 | 8 | 8 | 30.6 s | 9.9 s | 3.10 | 36 of 36 identical between the two, and equal in numbers to the tables of that day |

The longest single runs hold the speed-up below 8. PMOS at L = 10 um took 7.6 s in ss_125 and
3.7 s in ss_m40, against about 0.12 s for most runs (single-run timings of the same day from a
one-off loop over `weave_ladder.common.spice.run`, not kept). In those runs the initial operating
point of some sweeps needs gmin and source stepping and ends in ngspice's transient operating
point. Six PMOS runs do this, at L = 10 um in tt_m40, tt_27, ss_m40, ss_27 and ss_125, and at
L = 7 um in ff_m40. Run C (26 V_DS values, 4 workers) took 59.0 s.

## Mismatch

Fixed-seed Monte Carlo of device pairs with the kit's mismatch sections, and the law fitted to
it (`weave_ladder/char/mismatch.py`, weave-ladder architecture, section 5.1, design review DR-03 and
DR-04).

### Grid and method

| item | values |
|---|---|
| devices | `sg13_lv_nmos`, `sg13_lv_pmos`, ng = 1, m = 1, a pair (a, b) of each geometry on the same nets |
| W | 0.5, 1, 3.125, 10 um |
| L | 0.13, 0.5, 1, 4, 10 um (the law is fitted on L >= 0.5 um, see below) |
| unit | 3.125 / 4 um, dac6's ladder unit (W / L = 0.78) |
| samples | 200 a geometry; sample k is one run with `setseed k` and `mc_source`, seeds 1..200, written in every row |
| kit files | `cornerMOSlv.lib` sections `mos_tt_mismatch` (tt 27 C), `mos_ss_mismatch` (-40 C), `mos_ff_mismatch` (125 C) |
| runs | one deck a sample holding all 40 pairs; one folder and one ngspice thread a run; all cores |

Each device and sample gives these quantities:

- **delta V_T** by the characterisation's extrapolation (not a constant current), from a triode
  sweep at V_DS = 10 mV, V_GS 0 to 1.2 V in 10 mV steps, V_T = V_GS(gm max) - I_D / gm - V_DS / 2.
- **delta beta / beta**, with beta = gm max / V_DS, the slope of that tangent.
- **delta g / g**, the triode conductance I_D / V_DS at the ladder's own bias (gate at vdd,
  1.2 V, source at the ladder's vref, 0.35 V, bulk at 0, V_DS = 1 mV). The PMOS is taken at the
  mirror bias (V_SG = 0.85 V, V_BS = 0.35 V).
- **delta I / I** in saturation at V_GS = V_DS = 0.6 V (bulk at the source), for the cross-check.

Each delta is a - b of the pair (in % of the pair's mean for beta, g and I). One device's sigma
is the pair's sample sigma over sqrt 2, with its 95 % chi-square interval (0.91 to 1.10 times
the sigma at 199 degrees of freedom). The decks run with `abstol = 1e-13`, `reltol = 1e-6`. With
`abstol = 1e-15` the PMOS sweeps' first points, where the current is at the femtoampere level,
do not converge (W / L = 10 / 4 and 3.125 / 4 um at seed 1 took 11 s and more than 20 s).
1e-13 A is below 1e-4 of the smallest current the extraction reads (about 2 nA, PMOS
0.5 / 10 um at the ladder bias).

### The fit (run M)

The laws are sigma_VT^2 = A_VT^2 / (W L) for V_T, and sigma^2 = A^2 / (W L) + S_W^2 / W^2 +
S_L^2 / L^2 for beta and g. They are fitted by weighted least squares on the variances (each
weighted by its own spread, sqrt(2 / 199) sigma^2), with the coefficients bounded at zero (scipy
`lsq_linear`). The table gives 95 % intervals, in mV um for V_T and % um for the others. The kit
column is the hand calculation from the kit's `sg13g2_moslv_mismatch.lib`. Its subcircuits draw
delvto and factuo as p / sqrt(W L / um^2) and dW = 4 nm, dL = 2 nm as absolute sigmas, so
A_VT = delvto, A_beta = factuo, S_W = dW, S_L = dL (in % um). It is a cross-check, never used for sizing.

| device | quantity | A | S_W | S_L | kit (A, S_W, S_L) | chi^2 / dof | largest residual |
|---|---|---|---|---|---|---|---|
| NMOS | V_T | 3.995 [3.891, 4.096] | | | 3.90 | 1.09 | -12.1 % (3.125 / 0.5) |
| NMOS | beta | 0.522 [0.477, 0.563] | 0.407 [0.380, 0.432] | 0.153 [0.127, 0.175] | 0.50, 0.40, 0.20 | 1.05 | -7.7 % (3.125 / 10) |
| NMOS | g | 0.846 [0.794, 0.895] | 0.389 [0.351, 0.424] | 0.134 [0.075, 0.174] | | 1.26 | -11.6 % (10 / 10) |
| PMOS | V_T | 2.229 [2.164, 2.293] | | | 2.20 | 1.38 | -13.9 % (3.125 / 4) |
| PMOS | beta | 0.319 [0.263, 0.367] | 0.366 [0.343, 0.387] | 0.201 [0.181, 0.219] | 0.33, 0.40, 0.20 | 1.10 | -9.0 % (0.5 / 0.5) |
| PMOS | g | 0.609 [0.563, 0.652] | 0.346 [0.316, 0.374] | 0.168 [0.136, 0.194] | | 1.25 | +10.1 % (0.5 / 10) |

The residual is measured / fitted - 1 over the 16 geometries of the law's range. The largest,
13.9 %, is 2.8 times the 5 % spread of a 200-sample sigma. Every chi-square per degree of
freedom lies between 1.05 and 1.38.

![sigma against 1 / sqrt(W L)](mismatch.png)

- **Edge terms of V_T.** The data don't ask for them. With S_W and S_L added to the V_T law
  (run MP, `vt_edge`) the NMOS gives S_W = 0.378 [0, 0.567], S_L = 0 [0, 0.401] and chi^2 / dof
  1.00 against 1.09, and the PMOS S_W = 0 [0, 0.247], S_L = 0.177 [0, 0.314] and 1.49 against
  1.38. Every interval holds zero, so the law keeps A_VT alone.
- **The law's range, L >= 0.5 um.** At L = 0.13 um the kit's dL of 2 nm moves V_T through the
  short-channel roll-off, a term that falls much faster with L than the law's 1 / L. Fitted on
  all five lengths (run MP, `all_lengths`), NMOS delta g / g gives chi^2 / dof 24.4 and lies
  54 % above the law at 0.5 / 0.13 um, NMOS V_T 5.1 and +36 % at 10 / 0.13 um, and PMOS g 5.4.
  The rows at 0.13 um stay in the tables. Against the law fitted on L >= 0.5 um they lie
  (mismatch.json, `below_range_residuals_pct`) at V_T +1 to +41 % (NMOS) and -7 to +12 % (PMOS),
  beta -18 to -5 % (NMOS) and +24 to +50 % (PMOS), and g -14 to +80 % (NMOS) and +33 to +63 %
  (PMOS). mismatch.json writes the range (`fit_range`, W 0.5..10 um, L 0.5..10 um), and
  `mismatch.in_range` refuses a geometry outside it, so a matched device of the engine is at
  least 0.5 um long.
- **Intervals** (run MT). 5 of the 96 (geometry, quantity) pairs of the law's range have the
  fitted sigma outside the measured 95 % interval, about the 4.8 that chance leaves out. Each
  is a listed miss on the pending list (weave-ladder:miss:mismatch_*), namely NMOS 0.5 / 10 V_T
  (1.96 measured, 1.79 fitted), NMOS 3.125 / 0.5 V_T (2.81, 3.20), NMOS 10 / 10 g (0.083,
  0.094), PMOS 0.5 / 10 g (0.82, 0.74) and PMOS 3.125 / 4 V_T (0.54, 0.63).
- **Smallest and largest** of the range, 0.5 / 0.5 and 10 / 10 um (400 x in area). Every
  quantity of both devices lies within 20 % of its own Monte Carlo sigma (run MT).
- **g is bias-specific.** delta g / g = delta beta / beta - delta V_T / V_ov at the ladder bias,
  so its coefficients hold at vref = 0.35 V and V_GS = vdd only. Its area term (NMOS 0.85 % um)
  is larger than beta's (0.52) by the V_T term, 4 mV um over an effective overdrive near 0.5 V.
  The sizing engine, which chooses vref, composes sigma(g) / g = sqrt(sigma_beta^2 + (gm/ID x
  sigma_VT)^2) from the V_T and beta laws with gm/ID of the tables at its own bias.
  tests/test_engine.py holds that composition within 12 % of this direct fit at 0.5 / 0.5,
  3.125 / 4 and 10 / 10 um (vref 0.35 V).

### Cross-checks (run MT, at one point each)

| check | fitted | second figure | ratio | held to |
|---|---|---|---|---|
| A_VT NMOS against the kit's delvto (a calculation from its parameter) | 3.995 mV um | 3.90 mV um | 1.024 | 15 % |
| A_VT PMOS against the kit's delvto (a calculation from its parameter) | 2.229 mV um | 2.20 mV um | 1.013 | 15 % |
| sigma of delta I / I, NMOS 3.125 / 4 um, V_GS = V_DS = 0.6 V: sqrt(sigma_beta^2 + (gm/ID sigma_VT)^2) with gm/ID from the tt_27 table, against the direct Monte Carlo of the pair's current | 0.595 % | 0.593 % | 1.004 | 0.8 to 1.25 |
| the same, PMOS | 0.486 % | 0.427 % | 1.139 | 0.8 to 1.25 |

A test doubles A_VT and shows the saturation prediction then moves beyond the 1.25 bound.

### Corner (run M, unit geometry, NMOS)

The same seeds and the same deck run at ss -40 C and ff 125 C. Each sample draws the same
mismatch parameters as at tt, so these ratios carry no sampling spread of their own.

| corner | V_T | beta | g | I in saturation |
|---|---|---|---|---|
| ss -40 C / tt 27 C | 0.993 | 1.002 | 1.078 | 1.244 |
| ff 125 C / tt 27 C | 0.995 | 0.996 | 0.943 | 0.799 |

The V_T and beta laws do not move with corner (under 1 %). delta g / g moves by +8 % and -6 %,
as the ladder's overdrive changes with V_T, and delta I / I in saturation by +24 % and -20 %,
with gm/ID. The engine takes the g law at tt and these ratios at the corners.

### CI short form (run MT, in every CI)

A fresh run of the whole deck at seeds 1, 100 and 200 (the whole deck, so that each seed draws
what it drew in run M) gives the committed pair deltas of the smallest geometry (0.5 / 0.13 um)
and the unit within 0.1 % (with a floor of 0.1 % of the geometry's own spread for deltas near
zero). The committed samples fitted again give the committed sigma table and coefficients to
their seven digits. Mismatch is on, since two samples of a 1 / 1 um pair differ by more than 1e-3 in
every delta with the mismatch section and by less than 1e-9 without it.

### Benchmark (run MB)

The whole mismatch Monte Carlo (600 ngspice runs, 200 samples at tt 27 C, ss -40 C and
ff 125 C) ran once on one core (one worker, the process pinned to one CPU) and once on all
cores, one after the other, each into its own temporary folder.

| cpu_count | affinity CPUs | workers | one core | all cores | speed-up | pair deltas |
|---|---|---|---|---|---|---|
| 8 | 8 | 8 | 397.6 s | 50.0 s | 7.95 | identical between the legs, and equal to data/char/mismatch_samples.csv within 0.1 % |

Other work ran on the machine during the one-core leg (a test run of about 2.5 minutes), so
that leg's time is an upper figure. The benchmark ran once, with no repeat.

### Not done (mismatch)

- No sf / fs corner and no other temperature at tt were run. The corner ratios are of one
  geometry.
- The g law holds at the ladder's bias only (vref = 0.35 V, V_GS = vdd). No other vref was run.
- The kit's mismatch model is all there is. No measured silicon data was compared.
- benches/mismatch_plots.py and benches/mismatch_benchmark.py have no tests of their own. The
  figures they print come from functions that tests/test_mismatch.py tests.

## What spicelib does, what is the project's own

spicelib (1.6.4) reads the binary ngspice raw files (`RawRead` in `weave_ladder/common/spice.py`).
The project's own code writes the decks, runs ngspice (folder, copy of the kit's `.spiceinit`,
one thread, error scan of the log), checks the vectors and their lengths, extracts V_T and kp,
sets the suspect mark, and writes the tables.

## Not done

- The benchmark was not re-run with the 26 V_DS values. Its figures are run B's, on the
  earlier tables. It ran once, with no repeat and no spread, and the one-core leg ran first.
- No test files for `benches/char_benchmark.py`, `benches/char_plots.py` or
  `benches/char_lookup_accuracy.py`. The plot script's failure paths were run once each after
  its move to pandas (a folder without tables, a row that is not all numbers, a grid point
  missing). Each stops with exit status 1 and writes no PNG.
- The L grid was not refined. Between L grid values I_D/W is off by up to 4.3 % from 0.5 to
  10 um and much more between 0.13 and 0.25 um (see Lookup). V_SB between grid values was
  scanned only together with L (run S).
- No PMOS gm/gds was compared with measured data of the kit. The PMOS limit (170) rests on the
  NMOS of the same kit, not on a measurement.
- Some points of the long PMOS still reach their operating point only through ngspice's
  transient operating point, within a sweep as well as at its start. That these runs end is
  seen, not ensured. Swept up from V_GS = 0, one did not end within 20 minutes.
- C_gg is the only capacitance in the tables. V_T picks its largest-gm point on the 50 mV grid.

## Runs

| run | date | command | what it made |
|---|---|---|---|
| C | 2026-12-23 | `python3 -m weave_ladder.cli char --workers 4` (`weave-ladder char`, `make char`) | the 36 tables of tt, ss and ff, from 144 ngspice runs on 4 workers in 59.0 s |
| C2 | 2026-12-24 | `weave-ladder char --workers 8` | the 60 committed tables, with sf and fs added for the operating ranges, from 240 ngspice runs on 8 workers in 126 s (data/char/record.json). The 36 tables of run C came out byte for byte the same. fs 27 and 125 C are swept up from V_GS = 0, because one fs 125 C point of the 10 um PMOS, swept down, did not finish in 25 minutes. Every other corner is swept down from 1.2 V, as before |
| P | 2026-12-23 | `python3 benches/char_plots.py` | the figures marked run P and the two gm/ID plots, read from the committed tables of run C |
| V | 2026-12-23 | `python3 benches/char_lookup_accuracy.py --grid --scan 600 --workers 4` | the V_DS grid study (a re-run at 10 mV V_DS steps, into a temporary folder) and 568 lookups against fresh ngspice ops, L and V_SB on the grid |
| S | 2026-12-23 | `python3 benches/char_lookup_accuracy.py --scan 600 --all-axes --workers 4` | 573 lookups against fresh ops, L and V_SB between grid values too |
| X | 2026-12-23 | `python3 -m weave_ladder.char.crosscheck` | the five cross-checks of section Cross-checks, with fresh ngspice runs |
| B | 2026-12-22 | `python3 benches/char_benchmark.py` | the benchmark on the earlier tables (4 V_DS values), the whole characterisation twice into a temporary folder |
| M | 2026-12-23 | `weave-ladder mismatch` (`make mismatch`) | data/char/mismatch_samples.csv, mismatch_sigma.csv, mismatch_corners.csv and mismatch.json, from 600 ngspice runs (200 samples at each of three corners) in 90.0 s on 8 workers |
| MP | 2026-12-23 | `python3 benches/mismatch_plots.py` (`make mismatch-plots`) | the figures marked run MP and doc/mismatch.png, from run M's tables |
| MT | 2026-12-23 | `python3 -m pytest tests/test_mismatch.py` | the checks and cross-checks marked run MT in section Mismatch (35 tests, a fresh ngspice run of three seeds) |
| MB | 2026-12-23 | `python3 benches/mismatch_benchmark.py` (`make mismatch-benchmark`) | the benchmark, the whole Monte Carlo twice into a temporary folder |
| C3 | 2026-12-24 | `make char` and `make mismatch` (`weave-ladder char --out data/char`, `weave-ladder mismatch --out data/char`), 265 s and 102 s on 8 workers beside other runs | every table of data/char made again by the moved generators: every value the same, the header lines name the generator's new path and cite these notes by title |
