# dac6: design notes

The 6-bit MOS-only current-division DAC `wl_dac6` (pins `vdd vss in out dump b[5:0]`): an R-2R
ladder of one `sg13_lv_nmos` unit with its own CMOS bit drivers. Its sizes are a hand start
from the budgets of the weave-ladder architecture (section 3) until the sizing engine writes
`designs/dac6/sizes.toml`.

## Sizes

| element | units | each unit | note |
|---|---|---|---|
| 2R leg: switch to out (gate g<k>), switch to dump (gate gb<k>) | 2 + 2 | W_u = 3.125 um, L_u = 4 um | a switch is 6.25 x 4 um, 25 um2 |
| series R, gate at vdd | 4 | same | conductance 2 x the 2R switch |
| termination 2R to dump, gate at vdd | 2 | same | |
| bit drivers, two inverters a bit | | NMOS 1 / 0.13 um, PMOS 2 / 0.13 um | DC levels only |

46 ladder units for 6 bits; every element has at least two units, so that every element can
sit point-symmetric about the array's centre (design review DR-08).

Derivation, with the architecture's hand figures for the installed models (per device
A_VT = 3.9 mV um, 0.5 % um on the current factor, dW = 4 nm and dL = 2 nm that do not shrink
with area); the sizing engine replaces these with its own fitted law:

- A unit of 12.5 um2 has sigma(V_T) = 3.9 / sqrt(12.5) = 1.10 mV. A unit in triode with its
  gate at vdd and its source near vref has g = beta (V_GS - V_T - V_DS/2); with an overdrive
  near 0.45 V, sigma(g)/g from V_T is 1.10 / 450 = 0.245 %; from the current factor
  0.5 / sqrt(12.5) = 0.14 %; from dW 4 nm / 3.125 um = 0.13 %; from dL 2 nm / 4 um = 0.05 %.
  In quadrature 0.31 % a unit, 0.22 % for a 2R switch of two units: inside the architecture's
  0.35 % budget for the 2R element.
- The nodal model of the review gives sigma(DNL) at the MSB step of about 26 x 0.22 % =
  0.058 LSB; 3.5 sigma for 40 samples x 63 steps is 0.20 LSB, inside the 0.35 LSB row.
  Measured (signoff run of 2026-12-22, extracted layout with wire R and C, 40 samples at tt):
  worst DNL 0.106 LSB.
- L_u = 4 um rather than 10 um keeps the unit's RC time short for the gain cell's loop
  (design review DR-06) at the same area and matching.
- Measured input resistance R_in = R_2R / 2 of the schematic with 10 uA in at code 63 (ngspice
  op, one run a corner, 2026-12-22): 1.42 kohm at tt, 1.08 at ss -40 C, 2.45 at ss 125 C,
  0.91 at ff -40 C, 2.09 at ff 125 C; so R_2R is 1.8 to 4.9 kohm and the input node moves by
  at most 25 mV at 10 uA.

### vref = 0.35 V

`out` and `dump` both sit at vref, the source side of every unit. vref is low enough that a
unit with its gate at vdd keeps about 0.35 V of overdrive at ss, -40 C, and high enough that an
off switch (gate at vss) sits at -0.35 V gate-source, and that the gain cell's PMOS-input
transconductor and the ladder's input swing fit above vss. The benches hold out and dump at
vref from ideal sources; in the gain cell vref must both sink and source current (second
review, case 3, in docs/review.md).

## Schematic

`weave-ladder schematic dac6` writes the xschem cell `wl_dac6.sch`, its symbol and the bench
`dac6_dc.sch` from sizes.toml through jinja2 templates; every device pin carries a net label.
The cell netlists with the top level as a subcircuit (DR-01); `tests/test_netlist.py` checks
the `.subckt wl_dac6` line against the symbol's pin order and every device against the device
list that the layout generator also reads.

## Layout

`weave-ladder layout dac6` draws `build/gds/wl_dac6.gds` with klayout.db on the kit's SG13_dev
PCells (nmos, pmos); guard rings, contacts and vias are drawn on the kit's layers.

- Array: 2 rows of 23 units, point-symmetric: slot (r, c) and slot (1 - r, 22 - c) hold units
  of one element. The MSB's out switch takes the centre column; each series element takes two
  mirrored columns (a quad); the other switches and the termination alternate with them from
  the centre outward. Unit pitch 5 um. A dummy unit at both ends of each row, its gate, source
  and drain strapped on Metal1 to the guard ring (LVS drops it as a shorted dummy).

      row 1:  MT  M0o MS1 M1o MS2 M2o MS3 M3o MS4 M4o MS5 M5o MS5 M5d MS4 M4d MS3 M3d MS2 M2d MS1 M1d M0d
      row 0:  M0d M1d MS1 M2d MS2 M3d MS3 M4d MS4 M5d MS5 M5o MS5 M4o MS4 M3o MS3 M2o MS2 M1o MS1 M0o MT

- A closed p+ guard ring tied to vss around the ladder; the drivers' PMOS in one NWell inside
  a closed n+ ring tied to vdd; a p+ tie strip above the drivers' NMOS.
- Router (weave_ladder/layout/router.py): a Metal2 stub from each pin pad into its channel, a
  Metal3 track a net in each channel, spines joining a net's tracks; widths and spacings from
  one table (weave_ladder/layout/rules.py) that reads each drawn rule from the kit's
  technology file by its rule name (as the kit's own PCell code does) and holds the project's
  own widths to those rules. It
  refuses a channel too low for its tracks, an unknown channel, and any two nets closer than
  the rules allow, with the nets and the place.
- out and dump: 3 um tracks, joined by 3 um Metal4 spines over the array's middle, where
  their pins are labelled. The first layout had 1 um tracks fed from Metal2 spines right of
  the array and pins at the bottom edge. With wire resistance extracted, its ratio error was
  0.141 dB at ff -40 C (limit 0.1 dB) and its INL 0.19 LSB (`signoff run signoff/dac6.toml
  --only pex,spec` with `parasitics = "rc"`, 2026-12-22). The IR drop of out and dump between
  the switches and the pins adds the same current to every bit that is on, since the voltage
  over the LSB leg is only R_2R x I_in / 64 (about 0.4 to 1 mV at 10 uA): the LSB's weight was
  10 % high at tt. With capacitance alone that drop is not seen (the same layout gave
  0.008 dB). Fed from the middle and three times wider, the ratio error is 0.010 dB and the
  INL 0.073 LSB (table in README.md). So dac6 is signed off with `parasitics = "rc"`.
- Area: 10265 um2, against the stretch row's 3000 um2 (printed, not binding). The channels
  take most of it: 21 tracks between the rows, and the drivers' 20 tracks.

## Layout checks

Two own checks read the GDS through klayout.db's LayoutToNetlist on the kit's layers
(weave_ladder/checks/extract.py), not the generator's intent; `make test` runs both.

- `make check-placement` (weave_ladder/checks/placement.py): finds each ladder unit (an NMOS
  whose gate, source and drain are not all on one net), matches the layout's nets to the
  schematic netlist's with klayout.db's NetlistComparer, gives each unit to the schematic
  element with its gate, source and drain nets, and requires each element's centroid within a
  tenth of the unit pitch of the array centre. On dac6: 46 units, centre (57.340, 41.472) um,
  pitch 5 um, every offset 0.000 um (run of 2026-12-22).
- `make check-layout-rules` (weave_ladder/checks/rules.py): every ladder row ends in a dummy
  (gate, source and drain on vss) at both ends; a closed p+ ring on vss encloses all ladder
  Activ; a closed n+ ring on vdd encloses the Activ of every PMOS.
- Planted faults (signoff/dac6.toml): swapped_units (two units of M5o and MS5 trade places in
  row 0; LVS still matches), no_end_dummy, no_guard_ring.

## Bench dc

`dac6_dc.sch` netlists to the deck that signoff runs: codes 0 to 63 in one ngspice run, an `op`
at 0 and at 10 uA into `in` for each code, out and dump held at vref by 0 V sources; the bits
are set from v(vdd). `benches/dac6_dc.py` turns the currents into ratio_err_db, dnl_lsb,
inl_lsb and offset_na (the zero-input output current, design review DR-11); its arithmetic is
compared with a calculation written out in tests/test_dac6_dc.py.

## Gain cell: rules set before it is built

The gain cell (`wl_gaincell`) is not built yet. The second review of the plan (docs/review.md)
sets these rules for it; each stands as a row on signoff/pending until its part is built.

1. Trim over all gains (case 1): the offset that a transconductor input offset makes at vx
   depends on the code, since CD1 and CD2 together load vx with 1.66 / 2R at d1 = 32 and
   2.56 / 2R at d1 = 50. The trim acts on the input offset itself (for example by unbalancing
   the transconductor's first stage) or the datasheet tells the user to store a trim code for
   every d1. The trim bench finds one t at one d1 and holds the residual with that same t at
   every d1 = 13..50; it does not trim afresh at each code.
2. Trim step (case 2): a trim made as a 5-bit R-2R divider from vx to vref loads vx with a
   conductance that jumps between neighbouring codes (1.20, 0.63, 1.13 / 2R at t = 23, 24,
   25), so its steps are not monotone under an input offset. The trim is a set of
   binary-weighted high-impedance current sources steered to vx or vref, or another form with
   a monotone step; the bench takes the trim step as the output change from t = 0 to t = 31
   over 31, not the gap around the chosen code.
3. vref (case 3): vref sinks and sources. The signal current into vref is iin (1 - d1/d2),
   bipolar: 28.5 uA peak at d1 = 13 for 10 uA peak out. The datasheet states the peak current
   in both directions over d1 = 13..50 at full output, trim current included.
