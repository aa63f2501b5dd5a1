# dac6: design notes

`wl_dac6` is a 6-bit current divider made of MOS devices only. It is an R-2R ladder in which
every resistor is built from one `sg13_lv_nmos` unit in triode, after Bult and Geelen. The input
current enters at the MSB node. Each bit k has a 2R leg of two switches, one to `out` (gate
g<k>) and one to `dump` (gate gb<k>), and the bit's own pair of CMOS inverters drives one gate to
vdd and the other to vss. Out and dump sit at one voltage (vref), so a leg carries the same
current whichever way it points, and out receives in x d / 64 at code d while dump takes the
rest. The gain cell uses two of these dividers, CD1 and CD2, at codes 13 to 50.

The sizes are the sizing engine's (`weave-ladder size specs/dac6.toml`, `make size`,
weave_ladder/divider/engine.py). It writes `designs/dac6/sizes.toml` with the per-code predictions beside
it. The present unit is 2.225 / 2.8 um at vref 0.45 V (run E5, sized over the supply range).
Sections that quote the earlier unit of 2026-12-23 (1.95 / 3.65 um) say so and name their runs,
and section Re-sized for the supply range compares the two.

## Pins

| pin | direction | range | what it carries |
|---|---|---|---|
| vdd | supply | 1.2 V nominal, 1.08 to 1.32 V (the input window is held over this range) | the bit drivers' supply, and the gate voltage of every on switch and of the series and termination units |
| vss | supply | 0 V | ground, the units' bulk and the gate voltage of every off switch |
| in | input | -38.5 to +38.5 uA (CD1 at d1 = 13 for 10 uA peak at the gain cell's output); the node stays within 0.15 to 0.70 V at every corner | the current to be divided, into the MSB node |
| out | output | held at vref (0.45 V) by the load | in x d / 64 |
| dump | output | held at vref, at the voltage of out | in x (64 - d) / 64 |
| b[5:0] | input | 0 or vdd, DC levels only; b[5] is the MSB | the code d |

## Sizes

| element | units | each unit | note |
|---|---|---|---|
| 2R leg: switch to out (gate g<k>), switch to dump (gate gb<k>) | 2 + 2 | W_u = 2.225 um, L_u = 2.8 um | the engine's unit at vref 0.45 V (E5) |
| series R, gate at vdd | 4 | same | conductance 2 x the 2R switch |
| termination 2R to dump, gate at vdd | 2 | same | |
| bit drivers, two inverters a bit | | NMOS 1 / 0.13 um, PMOS 2 / 0.13 um | from the specification, DC levels only |

The ladder has 46 units for 6 bits. Every element has at least two units, so that every element
can sit point-symmetric about the array's centre (design review DR-08).

### How the engine chose them (run E)

Run E sized the earlier unit (1.95 / 3.65 um), and the figures below are E's. E5 uses the same
method over the supply range (section Re-sized for the supply range).

- **R_2R as high as the input window allows.** Seen from its input, a ladder of one unit with
  every gate at one voltage is one device of width 2 x switch_units x W_u (Bult and Geelen). The
  input node at +-38.5 uA then follows from the tables at each corner. The window 0.15..0.70 V
  less a 0.04 V margin binds at ss 125 C, +I_max (node at 0.66 V). R_2R = 4.92 kohm at tt
  (R_in 2.46 kohm, 1.93 at ss -40 C, 4.19 at ss 125 C, 1.56 at ff -40 C, 3.49 at ff 125 C).
- **L_u as short as matching allows at the window's W / L.** The sigma(g) / g of an element
  comes from the fitted law (characterisation notes, section Mismatch) as sqrt(sigma_beta^2 +
  (gm/ID x sigma_VT)^2), carried through first-order sensitivities of the nodal model to every
  element. The worst |DNL| over 40 samples x 63 steps is bounded by a union bound at a 5 %
  chance of a miss. It comes to 0.289 LSB, and with the 1.2 margin to 0.346 against 0.35. The dW
  and dL terms do not shrink with the schematic's m, because the kit's mismatch subcircuit draws
  once a device, so W_u can't be small.
- **Phase.** The unit is modelled as an RC line of its gate capacitance (tau ~ L^2). The worst
  lag is 2.41 degrees at 1.5 MHz (ss 125 C, code 15) against 5, so it does not bind.
- **vref = 0.45 V** is set in the specification (search.vref_v, one point). The gain cell's
  transconductor needs vref at 0.45 V for its cascoded NMOS output copies at ss 125 C (the gain
  cell's design notes, section Headroom at every corner, give the headroom per corner). The
  engine picks the unit at that vref. At the earlier search's choice of vref 0.37 V the unit was
  1.625 / 4.65 um, R_2R 6.32 kohm at tt and the cell 11004 um2 (engine run and signoff run of
  2026-12-23 at vref 0.37 V).

| figure | hand start (3.125 / 4 um, vref 0.35 V) | engine (1.95 / 3.65 um, vref 0.45 V) | run |
|---|---|---|---|
| R_2R at tt | 2.84 kohm (H: R_in 1.42) | 4.92 kohm (predicted; R_in 2.57 kohm simulated, PC) | E, PC |
| gate area | 575 um2 | 327 um2 | E |
| cell area | 10265 um2 | 9408 um2 | S |
| worst DNL, 40 samples, extracted | 0.106 LSB | 0.192 LSB (predicted median of the worst, laid out: 0.192) | S, E |
| worst INL, 40 samples, extracted | 0.073 LSB | 0.143 LSB (predicted 0.166) | S, E |
| worst ratio error | 0.010 dB | 0.0055 dB (ff -40 C) | S |
| noise at out, codes 13 / 32 / 50 (nA rms, 1 kHz..1 MHz) | 2.88 / 1.73 / 2.60 simulated, 2.89 / 1.74 / 2.62 predicted | 2.14 / 1.28 / 1.93 simulated, 2.16 / 1.30 / 1.96 predicted | H, PC |
| gate-current offset at out, code 63 (nA) | 23 (tt) / 171 (ff 125 C) simulated; 22.3 / 166.7 predicted | 7.07 / 53.3 simulated; 6.59 / 50.3 predicted | H, PC |
| both ladders' noise at the gain cell's output, d1 = 50 | 19.2 nA rms predicted | 14.4 nA rms predicted (the 5 nA share missed) | E |

The layout's spines and tracks, not the units, set most of the cell's size (the compact
generator is a later part). The shorter unit narrows the pitch to 4.7 um. The 40-sample
schematic Monte Carlo (run MC) gives a worst DNL of 0.235 LSB (0.278 over 200 samples), against
the engine's 0.223 median of the worst. The schematic draws each element once and the extracted
cell each unit, so the signed-off figure (0.192) is lower.

### Re-sized for the supply range (E5, D5)

The on-gates sit at vdd, so the ladder's resistance rises by about a third from 1.2 to 1.08 V.
The specification names the gain cell's operating ranges (`[ranges]`, with vdd 1.08 to 1.32 V
and the mixed corners sf and fs at -40 and 125 C). The engine holds the input window at every
corner of the ranges at both supply ends, and the ladder's lag at the lowest supply. The window
binds at ss 125 C, 1.08 V, +I_max (node at 0.660 V), and matching then sets L_u as before.

| figure | 2026-12-23 (E, S) | 2026-12-24 (E5, D5) |
|---|---|---|
| unit W_u / L_u | 1.95 / 3.65 um | 2.225 / 2.8 um |
| R_2R at tt, 1.2 V | 4.92 kohm | 3.36 kohm (4.50 at 1.08 V, 2.72 at 1.32 V) |
| gate area | 327 um2 | 287 um2 |
| window binds at | ss 125 C, 1.2 V (0.660 V) | ss 125 C, 1.08 V (0.660 V); 0.579 V at 1.2 V |
| ladder lag at 1.5 MHz | 2.41 deg (ss 125 C, 1.2 V) | 1.81 deg (ss 125 C, 1.08 V) |
| ratio_err, extracted | 0.0055 dB | 0.0083 dB (ff -40 C) |
| DNL, 40 samples, extracted | 0.192 LSB | 0.240 LSB (engine's worst bound 0.290) |
| INL, 40 samples, extracted | 0.143 LSB | 0.172 LSB |
| cell area | 9408 um2 | 7943 um2 |
| zero-input offset at out | 7.1 nA tt, 53.2 nA ff 125 C | 5.7 nA tt, 46.3 nA ff 125 C (the shunt's 0.5 nA in it) |
| both ladders' noise at the gain cell's output, d1 = 50 | 14.4 nA rms | 17.4 nA rms |

The shorter unit matches less well. DNL rises by a quarter and is still 0.11 LSB inside its
row. The lower resistance raises the gain cell's noise. The gain cell's design notes, section
The operating ranges, give the gate-drive choice behind this and the crossings of both blocks.

### Predictions against ngspice (runs PT and PC)

The prediction test (`make check-predict`, weave_ladder/checks/predict.py) holds every code's
sigma of F and every step's DNL sigma within 20 % of run MC. It does the same per d1 = 13..50
for the gain, step and their sigmas of two ladders in an ideal loop. It also holds the fitted
law within 20 % of the smallest and largest geometries' own Monte Carlo (design review DR-04).

| data | ratios, predicted over measured | run |
|---|---|---|
| the hand start's | 0.93 to 1.09 | the same test on the hand start's Monte Carlo (not coded) |
| the engine's | 0.92 to 1.11 | PT |
| the planted fault sqrt_inverted | 205 of its 280 comparisons fail | PT with the fault's patch |

The one-point checks of run PC give these ratios.

| check | ratio |
|---|---|
| R_in | 0.955 |
| noise | 1.011 |
| offset | 0.93 to 0.94 |
| phase lag | 0.83 (the engine's capacitance is the gate's only, without the units' junctions) |

Run PC also checks the input window at +-38.5 uA, codes 13 and 50 (design review DR-15). The node
stays inside 0.15..0.70 V at all five corners. The binding corner is ss 125 C at +I_max, at 0.678 V simulated
(22 mV inside) against 0.660 V predicted. The tables' interpolation in V_SB and L puts the node
18 mV low there, which the specification's 0.04 V margin covers.

### vref

`out` and `dump` both sit at vref, the source side of every unit. The benches hold them at vref
from ideal sources. In the gain cell vref must both sink and source current (weave-ladder:
design review, row R2-3). The gain cell's design notes, section vref must sink and source, give
the measured peak.

## Schematic

`weave-ladder schematic dac6` writes the xschem cell `wl_dac6.sch`, its symbol and the bench
`dac6_dc.sch` from sizes.toml through jinja2 templates. Every device pin carries a net label.
The cell netlists with the top level as a subcircuit (DR-01). `tests/test_netlist.py` checks
the `.subckt wl_dac6` line against the symbol's pin order, and every device against the device
list that the layout generator also reads.

## Layout

`weave-ladder layout dac6` draws `build/gds/wl_dac6.gds` with klayout.db on the kit's SG13_dev
PCells (nmos, pmos). Guard rings, contacts and vias are drawn on the kit's layers.

The array has 2 rows of 23 units and is point-symmetric, so slot (r, c) and slot (1 - r, 22 - c)
hold units of one element. The MSB's out switch takes the centre column. Each series element
takes two mirrored columns (a quad), and the other switches and the termination alternate with
them from the centre outward. The unit pitch was 4.7 um at run S's unit (the unit's active
width, L_u with its contacts, plus 0.32 um, rounded up to 0.1 um). A dummy unit sits at both
ends of each row, with its gate, source and drain strapped on Metal1 to the guard ring (LVS drops
it as a shorted dummy).

      row 1:  MT  M0o MS1 M1o MS2 M2o MS3 M3o MS4 M4o MS5 M5o MS5 M5d MS4 M4d MS3 M3d MS2 M2d MS1 M1d M0d
      row 0:  M0d M1d MS1 M2d MS2 M3d MS3 M4d MS4 M5d MS5 M5o MS5 M4o MS4 M3o MS3 M2o MS2 M1o MS1 M0o MT

A closed p+ guard ring tied to vss surrounds the ladder. The drivers' PMOS share one NWell inside
a closed n+ ring tied to vdd, and a p+ tie strip runs above the drivers' NMOS.

The router (weave_ladder/layout/router.py) runs a Metal2 stub from each pin pad into its
channel, a Metal3 track for each net in each channel, and spines that join a net's tracks. Widths
and spacings come from one table (weave_ladder/layout/rules.py), which reads each drawn rule from
the kit's technology file by its rule name (as the kit's own PCell code does) and holds the
project's own widths to those rules. The router refuses a channel too low for its tracks, an
unknown channel, and any two nets closer than the rules allow, naming the nets and the place.

Out and dump run on 3 um tracks, joined by 3 um Metal4 spines over the array's middle, where
their pins are labelled. The first layout had 1 um tracks fed from Metal2 spines right of the
array, with the pins at the bottom edge. With wire resistance extracted its ratio error was
0.141 dB at ff -40 C (limit 0.1 dB) and its INL 0.19 LSB (`signoff run signoff/dac6.toml
--only pex,spec` with `parasitics = "rc"`, 2026-12-22). The IR drop of out and dump between the
switches and the pins adds the same current to every bit that is on, because the voltage over
the LSB leg is only R_2R x I_in / 64 (about 0.4 to 1 mV at 10 uA). The LSB's weight was 10 %
high at tt. Capacitance alone does not show that drop (the same layout gave 0.008 dB). Fed from
the middle and three times wider, the tracks give a ratio error of 0.010 dB and an INL of
0.073 LSB (the hand start's column of the table above). dac6 is therefore signed off with
`parasitics = "rc"`.

The cell is 9408 um2 at run S's unit (10265 um2 at the hand start, 7943 um2 at E5's unit in run
D5), against the stretch row's 3000 um2 (printed, not binding). The channels take most of it, with 21 tracks
between the rows and the drivers' 20 tracks.

## Layout checks

Two own checks read the GDS through klayout.db's LayoutToNetlist on the kit's layers
(weave_ladder/checks/extract.py), not the generator's intent. `make test` runs both.

- `make check-placement` (weave_ladder/checks/placement.py) finds each ladder unit (an NMOS
  whose gate, source and drain are not all on one net). It matches the layout's nets to the
  schematic netlist's with klayout.db's NetlistComparer, gives each unit to the schematic
  element with its gate, source and drain nets, and requires each element's centroid within a
  tenth of the unit pitch of the array centre. On dac6 at the unit 1.95 / 3.65 um it finds 46 units,
  centre (53.865, 40.297) um, pitch 4.7 um, every offset 0.000 um (`make check-placement`,
  2026-12-23, vref 0.45 V).
- `make check-layout-rules` (weave_ladder/checks/rules.py) requires a dummy (gate, source and
  drain on vss) at both ends of every ladder row, a closed p+ ring on vss around all ladder
  Activ, and a closed n+ ring on vdd around the Activ of every PMOS.
- The planted faults (signoff/dac6.toml) are swapped_units (two units of M5o and MS5 trade places
  in row 0, and LVS still matches), no_end_dummy and no_guard_ring.

## Bench dc

`dac6_dc.sch` netlists to the deck that signoff runs. It steps codes 0 to 63 in one ngspice run,
with an `op` at 0 and at 10 uA into `in` for each code, out and dump held at vref by 0 V sources
and the bits set from v(vdd). `benches/dac6_dc.py` turns the currents into ratio_err_db,
dnl_lsb, inl_lsb and offset_na (the zero-input output current, design review DR-11). Its
arithmetic is compared with a calculation written out in tests/test_dac6_dc.py.

At ss -40 C two of the bench's 128 operating points reach their solution only through ngspice's
transient fallback (signoff's note, run S). With `noopiter` added to the options the fallback
came at eight points and the figures were the same (ratio_err 0.004434 dB at ss -40 C both ways),
so the options were left as they are.

## Bench lin (stretch row lin_thd)

`dac6_lin.sch` runs code 32 with a 10 uA-amplitude sine at 100 kHz into `in` and no DC bias, out
and dump held at vref. In the gain cell the ladder's input carries its signal around zero, so
the units' drain and source swap every half period. Two periods settle, four whole periods are
recorded at a 10 ns step (`linearize`), and `benches/thd.py` takes a coherent FFT, THD being
harmonics 2 to 10 over the fundamental. It refuses a record that is not a whole number of
periods or not uniformly sampled. tests/test_thd.py holds it to a synthetic sine with known
harmonics and to ngspice's `fourier` (1.11803 % both). Run S gives 0.0037 % at worst (ss 125 C)
against 0.1 %.

## Rules for the gain cell (second review of the plan)

The second review of the plan (weave-ladder: design review, rows R2-1 to R2-3) set three
rules for the gain cell (`wl_gaincell`) before it was built. The cell, its trim and the trim's
benches now exist on the schematic, and the gain cell's design notes give the figures. Rule 1
stays on signoff/pending as a listed miss, and the rows of rules 2 and 3 have left the list.

1. Trim over all gains (case 1, design review DR-17). The offset that the transconductor's input
   offset makes at the output is that offset times G_vx(d1) x 64 / d2, where CD1 and CD2
   together load vx with 1.66 / 2R at d1 = 32 and 2.56 / 2R at d1 = 50. The dividers' gate
   current reaches the output times 64 / d2, and the output copies' quiescent mismatch times 1.
   The trim acts where the first of these arises, at the transconductor's fold nodes (wl_trim
   into f1, f2), so its step follows G_vx x 64 / d2. The other two sources do not scale with it,
   so one t can't null every source at every d1. The rows trim at their own d1, as the locked
   rows are written. The trim bench prints, not as a row, the residual at every d1 = 13..50 with
   the one t found at d1 = 32 (one_t_residual_steps). The datasheet tells the user to store a t
   per d1 unless one t holds within half a step, and the row
   weave-ladder:miss:review2_trim_one_code stays on signoff/pending with the best figure reached.
2. Trim step (case 2, DR-16). A trim made as a 5-bit R-2R divider in triode from vx to vref
   loads vx with a conductance that jumps between neighbouring codes (1.20, 0.63, 1.13 / 2R at
   t = 23, 24, 25), so its steps are not monotone under an input offset. wl_trim's switches are
   saturated into the fold nodes instead. The rows' step is the gap between the two codes that
   bracket zero at that d1 (the row's "trim step measured at that code"). Neither the gap around
   the chosen code (a trim with a 3-step gap passes) nor the average step from t = 0 to 31 (a
   good trim fails whenever the offset lands in a wide gap) serves. An own check
   (weave_ladder/checks/trim_steps.py, `make check-trim-steps`) holds all 31 steps monotone,
   each gap within 0.5 to 1.5 average steps, at every d1 and corner.
3. vref (case 3). vref sinks and sources. The signal current into vref is iin (1 - d1/d2), which
   is bipolar, with 28.5 uA peak at d1 = 13 for 10 uA peak out. The datasheet states the peak
   current in both directions over d1 = 13..50 at full output, trim current included.

## Runs

Runs E, EB, MC, PT, PC and S were made at vref 0.45 V with the unit 1.95 / 3.65 um, and runs E5,
D5, MC5 and PT5 with the unit 2.225 / 2.8 um.

| run | date | command | what it made |
|---|---|---|---|
| E | 2026-12-23 | `make size` | designs/dac6/sizes.toml, predictions.csv, predictions_pair.csv |
| EB | 2026-12-23 | `python3 benches/size_benchmark.py` | the engine pinned to one CPU, 5.4 s (one vref), its files equal to the committed ones |
| MC | 2026-12-23 | `make mc-long` | data/mc, 200 fixed-seed samples of the schematic, of dac6 and of the pair in an ideal loop (4 workers, 242 s) |
| PT | 2026-12-23 | `make check-predict` | the prediction test, 280 comparisons within 20 % |
| PC | 2026-12-23 | `python3 -m weave_ladder.divider.points` | the engine's R_in, offset, noise, phase and window against ngspice (nominal models) |
| S | 2026-12-23 | `signoff run signoff/dac6.toml` | the rows on the extracted layout (wire R and C), 5 corners, 40 samples |
| H | 2026-12-22 (the hand start's signoff run and R_in ops; the review's figures are not dated) | the review of dac6 (ngspice on the extracted cell) and the engine's predictions for the hand start's sizes | the hand start's figures |
| E5 | 2026-12-24 | `make size` | the unit at the operating ranges of specs/dac6.toml |
| D5 | 2026-12-24 | `signoff run signoff/dac6.toml` | SIGNOFF PASS, with the 100 Gohm shunt on every node that signoff/dac6.toml now sets. A first run without the shunt failed its faults stage only on the prediction test's stale Monte Carlo data and on swapped_units' expected message, which names the pitch. Both were remade at the new unit |
| MC5 | 2026-12-24 | `python3 -m weave_ladder.common.montecarlo dac6` and `pair` | 200 samples each |
| PT5 | 2026-12-24 | `make check-predict` | 423 of 430 comparisons within 20 %, and 7 listed misses of the gain cell's step sigma |
