# gaincell: design notes

The gain cell is the one of "Low Voltage Low Power CMOS AGC Circuit for Wireless Communication"
(Elwan and Ismail), section 3, figure 4. Its gain is Iout / Iin = d1 / d2 (equation (9)), where
d2 = 63 - d1 is the bitwise complement of the 6-bit word d1. `wl_gaincell` contains two `wl_dac6`
dividers (CD1 and CD2), the class-AB transconductor `wl_ota`, the 5-bit offset trim `wl_trim`
and six inverters (MNE, MPE) that make the bits of d2 from d[5:0].

The input current enters CD1, which passes d1 / 64 of it into the virtual ground vx. The
transconductor senses vx against vref and drives its feedback copy fb into CD2, which passes
d2 / 64 of that current into vx. The loop holds vx at vref, so the two currents into vx cancel
and fb carries Iin x d1 / d2. The transconductor's second copy repeats fb at iout. Both dividers
dump the rest of their input into vref, which must therefore sink and source current (section
vref must sink and source).

The transconductor has a PMOS input pair, a folded cascode, a PMOS second stage, Monticelli
class-AB control and two cascoded output copies, all biased from the ibias pin, and one
cap_cmim compensates it. The trim is a PMOS R-2R current divider fed from the transconductor's
PMOS rail (itrim). It moves t / 32 of its current into the fold node f1 and the rest into f2, and
two sinks take half of it back from each node, so the mid code 16 moves none. The sizing
engine's part 2 (`weave-ladder size specs/gaincell.toml`, weave_ladder/gaincell/ and weave_ladder/ota/topology.py) sizes
the transconductor, its cap and the trim. CD1 and CD2 are dac6 at its own engine's sizes.

The schematic with its trim exists, and so do the benches gain, ac, idd, thd, noise, trim,
trimscan and startup. Every binding row is met on the schematic (run S5). The cell is not laid
out yet and its Verilog-A model (row va_match) is not built, so signoff reads OPEN, and
signoff/pending lists what is open.

The present sizes are those of run E5 (2026-12-24), sized over the operating ranges. Section The
operating ranges gives them and what changed from E4. The sections after it keep the figures of
their runs at the earlier sizes (E2 and E4 of 2026-12-23), and each names its run. Section Runs
at the end defines every run code.

## Pins

### wl_gaincell

| pin | direction | range | what it carries |
|---|---|---|---|
| vdd | supply | 1.2 V nominal, 1.08 to 1.32 V | the supply, and the gate voltage of the dividers' on switches |
| vss | supply | 0 V | ground |
| vref | inout | 0.45 V from an external source that must sink and source 28.5 uA peak (d1 = 13, 10 uA peak out) | the dumps of CD1 and CD2, and the transconductor's reference input |
| ibias | input | 1 uA nominal, +-20 % (0.8 to 1.2 uA), forced from vdd into the pin | the bias reference, counted in idd |
| iin | input | +-38.5 uA peak at d1 = 13 for 10 uA peak out; the node (CD1's input) stays within 0.15 to 0.70 V | the input current, into CD1 |
| iout | output | +-10 uA peak (20 uA pp); held at vref (0.45 V) in the benches, other load voltages not specified | Iout = Iin x d1 / d2, the transconductor's output copy |
| d[5:0] | input | 0 or vdd; d1 = 13 to 50, d[5] the MSB | the gain code d1 |
| t[4:0] | input | 0 or vdd; t = 0 to 31, t[4] the MSB, mid code 16 | the offset trim's code |

### wl_ota

| pin | direction | range | what it carries |
|---|---|---|---|
| vdd | supply | as wl_gaincell | the supply |
| vss | supply | 0 V | ground |
| vref | input | 0.45 V | the input pair's reference side (M1) |
| vx | input | held at vref by the loop | the virtual ground, the pair's other side (M2) |
| fb | output | +-10 uA peak; the node is CD2's input, at vref +-25 to 42 mV at the swing peaks (E2) and 0.408 to 0.496 V at d1 = 32, ss 125 C (run VR) | the feedback copy into CD2 (raising vx makes fb and out sink more) |
| out | output | +-10 uA peak, held at vref in the benches | the output copy, the cell's iout |
| ibias | input | 1 uA nominal, +-20 %, forced from vdd into the pin | the current into the NMOS reference diode MBN2, which every mirror copies one finger per reference finger |
| f1, f2 | inout | the fold nodes, 0.138 to 0.247 V over the five corners (E2) | the trim's out (f1) and dump (f2) currents; CC returns into f2 |
| itrim | output | 0.521 uA at tt (E5) | MTF's drain current from the PMOS rail, the trim's feed |

### wl_trim

| pin | direction | range | what it carries |
|---|---|---|---|
| vdd | supply | as wl_gaincell | the bit drivers' supply and the units' bulk |
| vss | supply | 0 V | ground, the gate voltage of every on switch |
| in | input | 0.521 uA at tt (E5), 0.55 to 0.61 uA over the corners at E4's sizes | the current to be divided, from itrim |
| out | output | at the fold node f1 (0.138 to 0.247 V, E2); the switches stay saturated for any V_T above the node voltage | in x t / 32, into f1 |
| dump | output | at the fold node f2, as out | in x (32 - t) / 32, into f2 |
| b[4:0] | input | 0 or vdd, b[4] the MSB | the trim code t (the cell's t[4:0]) |

## The operating ranges

Part 3 (2026-12-24) sized the cell over the ranges in which a user's chip runs it. These are a
supply of 1.08 to 1.32 V, a bias reference within +-20 % of 1 uA, the mixed corners sf and fs,
and the cap_cmim at either extreme of its spread whatever the MOS corner. The five locked
corners alone had left the cell at 2.86 dB of peaking at ss 125 C, cap bcs, 1.08 V (the review
of 2026-12-23). The figures of this section come from runs E5, E4r, GD, S5, D5, MC200c, PT5 and
X1, all of 2026-12-24.

### What changed

| | E4 (before) | E5 (after) | why |
|---|---|---|---|
| divider unit W_u / L_u | 1.95 / 3.65 um | 2.225 / 2.8 um | the input window at 1.08 V (below) |
| R_2R at tt, 1.2 V | 4.92 kohm | 3.36 kohm | |
| output copies' length (NMOS / PMOS) | 0.5 / 0.5 um | 1.0 / 1.0 um | the gain row's spread (below) |
| NMOS copies MONF, MONO and replica MNA1 (each finger) | 1.50 / 0.5 um | 2.70 / 1.0 um | their gm/ID kept |
| PMOS copies MOPF, MOPO and replica MPA3 (each finger) | 6.75 / 0.5 um | 12.3 / 1.0 um | their gm/ID kept |
| cap_cmim | 24 x 24 um, 0.868 pF | 21 x 21 um, 0.665 pF | the ranges' peaking against the locked bandwidth (below) |
| trim current at tt | 0.572 uA | 0.521 uA | the smaller predicted offset sigma |

The specification's ranges are `[ranges]` in specs/dac6.toml (vdd_v, mixed_corners) and
specs/gaincell.toml (vdd_v, ibias_tolerance, mixed_corners, cap_crossings). The
characterisation tables now hold sf and fs at -40, 27 and 125 C (`weave-ladder char`, 240
runs). The fs tables are swept up from 0 V, since one fs 125 C point swept down did not finish.

### The window at 1.08 V

The on-gates of both dividers sit at vdd, so the ladder's resistance rises as the supply falls.
At E4's unit, CD1's input at d1 = 13 with 38.5 uA in reached 0.731 V at ss 125 C and 1.14 V in
the engine (0.79 V in ngspice, the review). At 1.08 V the ladder could not carry the current
below vdd at ss and sf 125 C (E4r found no solution inside the tables in 12 cases). The dac6
engine now holds the window at every corner of the ranges and at both ends of the supply. It
binds at ss 125 C, 1.08 V, +I_max, with the node at 0.660 V against 0.70 V less its 0.04 V
margin (E5). In the engine CD1's input at 1.08 V and d1 = 13 lies between 0.554 V (tt) and
0.660 V (ss 125 C). The crossings' thd bench at d1 = 13 (38.5 uA peak in) gives the simulated
node in section The crossings.

### The gate drive: gates at vdd, not a rail (GD)

The choice was between the gates at vdd, with R_2R set by the window at the lowest supply, and
a gate rail that does not follow vdd. The engine sized each for its window, taking the rail as
1.0 V at every supply. ngspice ran the ac bench at ss 125 C, cap bcs, 1.08 V with E5's
transconductor and cap, once with the project's cell and once with both dividers' vdd pins on
an ideal 1.0 V source and their units at the rail's sizes. The second run is the best that any
drawn rail could do.

| option | W_u / L_u (um) | gate area | R_2R tt at 1.08 / 1.2 / 1.32 V | R_2R ss 125 C at 1.08 / 1.2 / 1.32 V | ladder lag at 1.5 MHz | ac at ss 125 C, bcs, 1.08 V: peaking, bw |
|---|---|---|---|---|---|---|
| gates at vdd (taken) | 2.225 / 2.8 | 286.6 um2 | 4.50 / 3.36 / 2.72 kohm | 7.54 / 5.72 / 4.65 kohm | 1.81 deg | 2.09 dB, 2.67 MHz |
| 1.0 V rail (rejected) | 2.615 / 2.25 | 270.7 um2 | 4.12 at every supply | 6.72 at every supply | 1.45 deg | 1.09 dB, 2.28 MHz |

The design review (DR-19) expected a rail near 1.0 V to raise R by 1.7 at every supply. That
holds at a fixed unit. Sized for its own window, though, the rail's unit is wider and shorter,
and its R at the worst case is 11 % lower than the vdd option's, constant over the supply. The
rail halves the worst peaking crossing in ngspice and keeps the loop gain from falling at
1.32 V. It is not taken here, for these reasons:

- It does not close the row on its own, since 1.09 dB at that case is still past the 1 dB limit.
- At the locked corners (1.2 V) its R is 23 % higher (4.12 against 3.36 kohm at tt), which
  raises the signed-off peaking there (Q^2 goes with R^2).
- A rail that does not follow vdd needs an absolute reference inside the cell, with every device
  drawn. The project has no reference, and a rail 80 mV below the lowest supply leaves its pass
  device no headroom at ss 125 C. As a pin it would be a second precision supply that the user
  must hold within a few percent, on both blocks, and dac6's signed-off pins would change.

The rail stays the first lever for the 1.08 V peaking, and it is named with the crossings'
misses.

### The output copies

The 200-sample Monte Carlo of E4 (MC200b) put the gain's sigma at 0.143 dB, nearly all of it
from the output copies (0.17 dB predicted), and 15 of 200 samples passed 0.3 dB. The engine now
takes the copies' length from specs/gaincell.toml `[ota.copies]`. It picks the pair of lengths
of least gate area whose predicted gain sigma at tt, times 3, plus 0.03 dB for the nominal
error, is at most 0.3 dB. In E5 1.0 / 1.0 um gives 0.085 dB, against 0.166 at 0.5 / 0.5, 0.112
at 0.75 / 0.75 and 0.057 at 1.5 / 1.5.

| figure | MC200c (E5's copies) | MC200b (E4's copies) |
|---|---|---|
| gain error's sigma, a code | 0.080 to 0.086 dB | 0.143 dB |
| samples past 0.3 dB | none of 200 | 15 of 200 |
| worst sample | 0.245 dB (seed 167) | 0.475 dB |

MC200c ran the gain bench's deck at tt with seeds 1 to 200. Over signoff's 40 samples the
stretch row gain_err_mc reads 0.195 dB (tt sample 12, S5) and is met. The prediction test (PT5)
holds 423 of 430 comparisons. The step's sigma is over-predicted at 7 codes (1.21 to 1.38 x) and
stands on the list as before (section The whole cell's prediction test).

The longer copies put more gate capacitance on the transconductor's outputs a and b, a pole that
the engine carries. With E4's divider and cap the predicted peaking at tt rose from 0.43 dB at
0.75 um to 2.05 dB at 1.5 um (an engine study of 2026-12-23, not kept as a script). That is why
the shortest pair that meets the spread is taken.

### The cap over the ranges (E5)

The engine predicts every combination: each of the nine MOS corners with its own cap corner, the
ss and ff corners with the cap at its other extreme too, each at 1.08, 1.2 and 1.32 V and at
ibias 0.8, 1.0 and 1.2 uA (117 cases, designs/gaincell/ranges.csv). Its targets are its own,
with margin over the rows. They cover peaking 0.5 dB (the engine under-predicts the bench's
peaking by 1.5 to 1.8 x at 125 C), bandwidth 1.15 MHz, |T(10 kHz)| 100, phase margin 45 deg,
saturation, the window, idd 60 uA and the trim's reach over 4.4 sigma of the offset. The table
gives the binding case of each figure before (E4r, at E4's sizes) and after (E5).

| figure | target | E4r worst (cases past) | E5 worst (cases past) |
|---|---|---|---|
| peaking | <= 0.5 dB | 3.02 dB, ss 125 C bcs 1.08 V ibias 1.2 (19) | 2.04 dB, same case (9) |
| bandwidth at d1 = 50 | >= 1.15 MHz | 0.80 MHz, ss -40 C 1.32 V ibias 0.8 (15) | 0.75 MHz, same case (25) |
| |T(10 kHz)| | >= 100 | 78.9, same case (10) | 73.6, same case (17) |
| phase margin | >= 45 deg | 45.9 deg, ss 125 C bcs 1.08 V ibias 1.2 (0) | 50.8 deg, same case (0) |
| CD1's input, highest | <= 0.70 V | beyond the tables at ss 125 C 1.08 V (12) | 0.660 V, ss 125 C 1.08 V (0) |
| CD1's input, lowest | >= 0.15 V | 0.281 V (0) | 0.327 V (0) |
| saturation margin | >= 0 mV | -152 mV, ss -40 C 1.08 V ibias 1.2 (19) | -142 mV, MNA5, same case (18) |
| feedback copy at the swing's peaks | >= 0 mV | -3.6 mV, ss -40 C 1.08 V ibias 0.8 (4) | no solution at ss -40 C 1.32 V ibias 0.8 (6) |
| idd | <= 60 uA | 59.4 uA, ff 125 C 1.32 V ibias 1.2 (0) | 59.8 uA, same case (0) |
| trim reach over its need | >= 1 | 0.59, ss 125 C 1.08 V ibias 0.8 (52) | 0.64, same case (40) |

The locked corners alone would take a 19 um cap, the least whose peaking holds. The ranges'
worst peaking cases need 26 um, and the locked corners' bandwidth and |T| hold up to 21 um. The
engine takes 21 um, the largest that keeps the locked rows, and the peaking crossings stay
misses. It prints the intervals in sizes.toml (`[[ranges.interval]]`).

| pair | peaking holds from | bandwidth holds up to | gap |
|---|---|---|---|
| the worst peaking crossing (ss 125 C, bcs, 1.08 V, ibias 1.2) against the locked bandwidth (ss -40 C) | 26 um (E4r: 32) | 21 um (E4r: 25) | 5 um (E4r: 7) |
| ibias +20 % (the same case) against -20 % (ss -40 C, 1.32 V, ibias 0.8) | 26 um (E4r: 32) | 17 um (E4r: 20) | 9 um (E4r: 12) |

A cap lowers peaking and bandwidth together, so no cap closes either gap. The levers that move
them apart are a lower ladder resistance at the low supply (the window's re-sizing did part of
it, and a gate rail would do more), a faster second stage (more current in the output copies,
inside the 60 uA), and an ibias held tighter than +-20 % (or a bias that follows the ladders'
conductance). The low bandwidth sits at 1.32 V and low ibias, where the ladders' resistance
falls with the rising gate drive and the loop's transimpedance falls with it.

For the trim's reach the engine needs |mean| + 4.4 sigma of the untrimmed offset (design review
DR-10), where the row asks for 3 sigma. At 1.08 V the trim's feed current falls with the supply,
and its reach drops to 0.64 of that need. The crossings' trim bench at d1 = 32 gives the
residual where a sample-free cell is trimmed.

### Noise

Lowering R_2R by 1.46 x raised the output noise by the same factor, because the transconductor's
input noise reaches the output times the ladders' conductance at vx (x 64 / 13). S5 gives 123
(ss 125 C) to 190 nA rms (ff -40 C) at d1 = 50, against 86 to 131 nA at E4's sizes (S3). The
stretch row (7 nA) was out of reach before and is further now.

### The rows at E5's sizes (S5, D5)

| row | limit | S5 / D5 worst | where | S3 / earlier |
|---|---|---|---|---|
| gain_err | <= 0.3 dB | 0.009 dB | ss_hot | 0.019 dB |
| step | >= 0.3 dB | 0.550 dB | ff_hot | 0.551 dB |
| step_mc | >= 0.3 dB | 0.500 dB | tt sample 31 | 0.489 dB |
| idd | <= 60 uA | 49.6 uA | ff_hot | 49.0 uA |
| bw | >= 1 MHz | 1.30 MHz | ss_cold | 1.37 MHz |
| peaking | <= 1 dB | 0.34 dB | ff_hot | 0.61 dB |
| thd | <= 0.3 % | 0.215 % | ss_cold | 0.220 % |
| trim_residual | <= 0.5 steps | 0.192 | ss_cold, d1 = 50 | 0.192 |
| trim_residual_mc | <= 0.5 steps | 0.494 | tt, d1 = 32, sample 38 | 0.493 |
| trim_range | within +-1 | -0.539 half ranges | tt, d1 = 13 | -0.545 |
| gain_err_mc (stretch) | <= 0.3 dB | 0.195 dB, met | tt sample 12 | 0.330 dB |
| noise (stretch) | <= 7 nA | 190 nA | ff_cold | 131 nA |
| dac6 ratio_err (D5) | <= 0.1 dB | 0.0083 dB | ff_cold | 0.0055 dB |
| dac6 dnl (D5, 40 samples) | <= 0.35 LSB | 0.240 LSB | tt sample 12 | 0.192 LSB |
| dac6 inl (D5, 40 samples) | <= 0.5 LSB | 0.172 LSB | tt sample 10 | 0.143 LSB |
| dac6 area (stretch, D5) | <= 3000 um2 | 7943 um2 | | 9408 um2 |

### The crossings (X1)

`make crossings` (benches/crossings.py) runs each block's short benches once at every case
outside the specification's five corners, through `signoff sim` on the schematic (the gain
cell) and on the extracted layout (dac6). The cases are ss and ff with the cap at its other
extreme, every corner at 1.08 and 1.32 V, sf and fs at -40 and 125 C, and for the gain cell
ibias 0.8 and 1.2 uA, with the review's cases among them. It also runs the gain cell's start-up
bench at the five corners. Each case is a corner of a variant configuration that includes the
project's own (build/crossings/*.toml), and each run has its own folder and one ngspice thread.
The gain cell's benches are gain, ac, thd (d1 = 32 for the row, and d1 = 13 for information,
its THD and CD1's input at 38.5 uA peak) and trim at d1 = 32. dac6's bench is dc. Figures past
a locked row's limit are in bold.

X1 is the second run of `make crossings` on 2026-12-24 (data/crossings/table.md, gaincell.csv,
dac6.csv). The first run of that day found dac6 at ss -40 C and 1.08 V at 1.59 dB of ratio
error and 2.18 LSB of DNL. At code 13 and 10 uA in, ngspice's op failed its Newton steps and
ended by the transient fallback with 0.78 uA of the input still moving (out and dump carried
9.22 uA). With ngspice's limit of Newton steps raised (itl1 = 1000) the op converged directly,
and X1 ran so. That doubled the dc deck's time in CI, so signoff/dac6.toml now sets a 100 Gohm
shunt from every node to ground instead (rshunt, as the trim bench has). With the shunt that op
also converges directly (0.0049 dB, 0.0045 and 0.0077 LSB there, one ngspice run of the
crossing's deck). The dc bench's post now fails any code where out and dump do not carry the
input's step (benches/dac6_dc.py, KCL_REL). Every gain cell figure of the two runs is the same.

#### gaincell

| Case | Process | T (C) | vdd (V) | Cap | Ibias (uA) | gain_err (at most 0.3) | step (at least 0.3) | bw (at least 1) | peaking (at most 1) | thd (at most 0.3) | trim_residual (at most 0.5) | trim_range (-1 to 1) | thd at d1 = 13 (at most 0.3; information) | CD1's input, highest at d1 = 13 (at most 0.7; information) | CD1's input, lowest at d1 = 13 (at least 0.15; information) | Nearest its limit | Misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_capbcs | ss | -40 | 1.2 | bcs | 1 | 0.005761 | 0.5511 | 1.63 | 0.00933 | 0.1761 | 0.1908 | 0.01267 | 0.1683 | 0.5099 | 0.3994 | thd | none |
| ss_hot_capbcs | ss | 125 | 1.2 | bcs | 1 | 0.008957 | 0.5507 | 2.034 | 0.5868 | 0.126 | 0.1842 | 0.01246 | 0.1136 | 0.5858 | 0.3478 | peaking | none |
| ff_cold_capwcs | ff | -40 | 1.2 | wcs | 1 | 0.004823 | 0.5511 | 1.298 | 0 | 0.123 | 0.1149 | 0.007651 | 0.1178 | 0.4952 | 0.4091 | bw | none |
| ff_hot_capwcs | ff | 125 | 1.2 | wcs | 1 | 0.007032 | 0.55 | 1.614 | 0.06323 | 0.09469 | 0.03054 | -0.001497 | 0.08763 | 0.5539 | 0.3637 | bw | none |
| tt_1v08 | tt | 27 | 1.08 | typ | 1 | 0.005026 | 0.551 | 1.999 | 0.3408 | 0.1414 | 0.1467 | 0.009768 | 0.1294 | 0.5628 | 0.3698 | thd | none |
| tt_1v32 | tt | 27 | 1.32 | typ | 1 | 0.004461 | 0.551 | 1.311 | 0 | 0.1267 | 0.1218 | 0.008147 | 0.121 | 0.5072 | 0.3982 | bw | none |
| ss_cold_1v08 | ss | -40 | 1.08 | wcs | 1 | 0.004803 | 0.5511 | 1.636 | 0.03672 | 0.2303 | 0.1823 | 0.01207 | 0.2185 | 0.5573 | 0.3802 | thd | none |
| ss_cold_1v32 | ss | -40 | 1.32 | wcs | 1 | 0.006031 | 0.5511 | 1.083 | 0 | 0.1935 | 0.1866 | 0.01243 | 0.1856 | 0.4938 | 0.4099 | bw | none |
| ss_hot_1v08 | ss | 125 | 1.08 | wcs | 1 | 0.01185 | 0.5507 | 2.08 | 0.9529 | 0.1512 | 0.1704 | 0.01149 | 0.1231 | 0.689 | 0.3232 | peaking | none |
| ss_hot_1v32 | ss | 125 | 1.32 | wcs | 1 | 0.007345 | 0.5507 | 1.337 | 0 | 0.1468 | 0.1812 | 0.01229 | 0.1379 | 0.5516 | 0.3643 | bw | none |
| ff_cold_1v08 | ff | -40 | 1.08 | bcs | 1 | 0.004098 | 0.5512 | 2.067 | 0.151 | 0.108 | 0.134 | 0.008896 | 0.1027 | 0.5147 | 0.3972 | thd | none |
| ff_cold_1v32 | ff | -40 | 1.32 | bcs | 1 | 0.00448 | 0.5512 | 1.408 | 0 | 0.09169 | 0.07886 | 0.005259 | 0.088 | 0.486 | 0.4161 | bw | none |
| ff_hot_1v08 | ff | 125 | 1.08 | bcs | 1 | 0.008756 | 0.55 | 2.545 | **1.227 miss** | 0.07974 | 0.06132 | 0.004144 | 0.06795 | 0.5943 | 0.3458 | peaking | peaking |
| ff_hot_1v32 | ff | 125 | 1.32 | bcs | 1 | 0.00691 | 0.55 | 1.754 | 0.08837 | 0.07513 | 0.2424 | -0.01186 | 0.07066 | 0.5335 | 0.376 | trim_residual | none |
| sf_cold | sf | -40 | 1.2 | typ | 1 | 0.004783 | 0.5511 | 1.524 | 0 | 0.1467 | 0.1746 | 0.01161 | 0.1404 | 0.5053 | 0.4022 | thd | none |
| sf_hot | sf | 125 | 1.2 | typ | 1 | 0.008739 | 0.5505 | 1.879 | 0.2789 | 0.1118 | 0.1798 | 0.01219 | 0.1016 | 0.5759 | 0.3522 | thd | none |
| fs_cold | fs | -40 | 1.2 | typ | 1 | 0.005819 | 0.5511 | 1.363 | 0 | 0.1494 | 0.1485 | 0.00988 | 0.1429 | 0.4981 | 0.4071 | bw | none |
| fs_hot | fs | 125 | 1.2 | typ | 1 | 0.007541 | 0.5505 | 1.696 | 0.173 | 0.1104 | 0.06481 | 0.004393 | 0.1017 | 0.5603 | 0.3601 | thd | none |
| tt_ib0p8 | tt | 27 | 1.2 | typ | 0.8 | 0.005112 | 0.5509 | 1.103 | 0 | 0.2519 | 0.1454 | 0.009709 | 0.2399 | 0.524 | 0.3873 | bw | none |
| tt_ib1p2 | tt | 27 | 1.2 | typ | 1.2 | 0.004399 | 0.551 | 2.029 | 0.1591 | 0.08427 | 0.1363 | 0.009107 | 0.07915 | 0.524 | 0.3873 | thd | none |
| ss_cold_ib0p8 | ss | -40 | 1.2 | wcs | 0.8 | 0.00656 | 0.551 | **0.9345 miss** | 0 | **0.387 miss** | 0.1855 | 0.01231 | **0.3703 miss** | 0.5099 | 0.3994 | thd | bw, thd |
| ss_cold_ib1p2 | ss | -40 | 1.2 | wcs | 1.2 | 0.005263 | 0.5511 | 1.693 | 0 | 0.1308 | 0.1929 | 0.01282 | 0.1249 | 0.5099 | 0.3994 | thd | none |
| ss_hot_ib0p8 | ss | 125 | 1.2 | wcs | 0.8 | 0.007395 | 0.5506 | 1.128 | 0 | 0.2696 | 0.2051 | 0.01391 | 0.2516 | 0.5858 | 0.3478 | thd | none |
| ss_hot_ib1p2 | ss | 125 | 1.2 | wcs | 1.2 | 0.01043 | 0.5507 | 2.132 | 0.541 | 0.097 | 0.1658 | 0.01121 | 0.08529 | 0.5858 | 0.3478 | peaking | none |
| ff_cold_ib0p8 | ff | -40 | 1.2 | bcs | 0.8 | 0.005059 | 0.5512 | 1.179 | 0 | 0.1922 | 0.1078 | 0.007171 | 0.184 | 0.4952 | 0.4091 | bw | none |
| ff_cold_ib1p2 | ff | -40 | 1.2 | bcs | 1.2 | 0.004432 | 0.5511 | 2.11 | 0.0593 | 0.05959 | 0.1191 | 0.00793 | 0.05715 | 0.4952 | 0.4091 | trim_residual | none |
| ff_hot_ib0p8 | ff | 125 | 1.2 | bcs | 0.8 | 0.007233 | 0.5499 | 1.464 | 0.04837 | 0.1389 | 0.01948 | -0.0009374 | 0.1303 | 0.5539 | 0.3637 | bw | none |
| ff_hot_ib1p2 | ff | 125 | 1.2 | bcs | 1.2 | 0.008274 | 0.55 | 2.693 | 0.8981 | 0.04971 | 0.03974 | -0.001973 | 0.04445 | 0.5539 | 0.3637 | peaking | none |
| ss_hot_capbcs_1v08 | ss | 125 | 1.08 | bcs | 1 | 0.01185 | 0.5507 | 2.67 | **2.088 miss** | 0.1246 | 0.1704 | 0.01149 | 0.09802 | 0.689 | 0.3232 | peaking | peaking |
| sf_hot_1v08 | sf | 125 | 1.08 | typ | 1 | 0.01153 | 0.5506 | 2.442 | **1.299 miss** | 0.1107 | 0.1815 | 0.01226 | 0.08981 | 0.6509 | 0.3295 | peaking | peaking |
| fs_hot_1v08 | fs | 125 | 1.08 | typ | 1 | 0.00955 | 0.5505 | 2.114 | 0.7809 | 0.1133 | 0.09858 | 0.006661 | 0.09722 | 0.6084 | 0.3408 | peaking | none |
| worst |  |  |  |  |  | 0.01185 (ss_hot_capbcs_1v08) | 0.5499 (ff_hot_ib0p8) | **0.9345 miss** (ss_cold_ib0p8) | **2.088 miss** (ss_hot_capbcs_1v08) | **0.387 miss** (ss_cold_ib0p8) | 0.2424 (ff_hot_1v32) | 0.01391 (ss_hot_ib0p8) | **0.3703 miss** (ss_cold_ib0p8) | 0.689 (ss_hot_1v08) | 0.3232 (ss_hot_1v08) |  |  |

#### dac6

| Case | Process | T (C) | vdd (V) | Cap | ratio_err (at most 0.1) | dnl (at most 0.35) | inl (at most 0.5) | Nearest its limit | Misses |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v08 | tt | 27 | 1.08 | typ | 0.003879 | 0.003651 | 0.006217 | ratio_err | none |
| tt_1v32 | tt | 27 | 1.32 | typ | 0.006449 | 0.006105 | 0.01038 | ratio_err | none |
| ss_cold_1v08 | ss | -40 | 1.08 | wcs | 0.004948 | 0.004453 | 0.007717 | ratio_err | none |
| ss_cold_1v32 | ss | -40 | 1.32 | wcs | 0.008924 | 0.008005 | 0.01411 | ratio_err | none |
| ss_hot_1v08 | ss | 125 | 1.08 | wcs | 0.001529 | 0.003732 | 0.003246 | ratio_err | none |
| ss_hot_1v32 | ss | 125 | 1.32 | wcs | 0.003649 | 0.003577 | 0.006019 | ratio_err | none |
| ff_cold_1v08 | ff | -40 | 1.08 | bcs | 0.006324 | 0.005794 | 0.01005 | ratio_err | none |
| ff_cold_1v32 | ff | -40 | 1.32 | bcs | 0.01003 | 0.009461 | 0.0161 | ratio_err | none |
| ff_hot_1v08 | ff | 125 | 1.08 | bcs | 0.001332 | 0.002563 | 0.01031 | inl | none |
| ff_hot_1v32 | ff | 125 | 1.32 | bcs | 0.002941 | 0.004618 | 0.02336 | inl | none |
| sf_cold | sf | -40 | 1.2 | typ | 0.007363 | 0.006574 | 0.01163 | ratio_err | none |
| sf_hot | sf | 125 | 1.2 | typ | 0.002917 | 0.003024 | 0.005508 | ratio_err | none |
| fs_cold | fs | -40 | 1.2 | typ | 0.008081 | 0.007374 | 0.01283 | ratio_err | none |
| fs_hot | fs | 125 | 1.2 | typ | 0.002276 | 0.003175 | 0.01018 | ratio_err | none |
| sf_hot_1v08 | sf | 125 | 1.08 | typ | 0.001813 | 0.002531 | 0.003787 | ratio_err | none |
| fs_hot_1v08 | fs | 125 | 1.08 | typ | 0.001774 | 0.002503 | 0.006856 | ratio_err | none |
| worst |  |  |  |  | 0.01003 (ff_cold_1v32) | 0.009461 (ff_cold_1v32) | 0.02336 (ff_hot_1v32) |  |  |

#### gaincell start-up

vdd, vref, the bias and the bits rise from 0 in 10 us, with no nodesets. The output and the
supply current are averaged over 30 to 40 us and compared with the op.

| Corner | d1 = 13 | d1 = 32 | d1 = 50 |
|---|---|---|---|
| tt | up: output 1.17e-05 nA from the op, supply 41.93 uA | up: output 5.02e-05 nA from the op, supply 41.93 uA | up: output 5.72e-05 nA from the op, supply 42.18 uA |
| ss_cold | up: output 2.39e-05 nA from the op, supply 37.06 uA | up: output 7.21e-05 nA from the op, supply 37.06 uA | up: output 2.35e-05 nA from the op, supply 37.36 uA |
| ss_hot | up: output 3.13e-07 nA from the op, supply 43.01 uA | up: output 9.63e-06 nA from the op, supply 43.01 uA | up: output 0.000182 nA from the op, supply 43.23 uA |
| ff_cold | up: output 7.73e-06 nA from the op, supply 42.63 uA | up: output 7.59e-06 nA from the op, supply 42.62 uA | up: output 7.57e-06 nA from the op, supply 42.93 uA |
| ff_hot | up: output 2.83e-05 nA from the op, supply 49.55 uA | up: output 4.08e-05 nA from the op, supply 49.47 uA | up: output 7.9e-05 nA from the op, supply 49.63 uA |

The misses, each a `weave-ladder:miss:crossing_*` row on the pending list, are these:

- **Peaking at 125 C and 1.08 V** (ss with cap bcs 2.09 dB, sf 1.30 dB, ff 1.23 dB, against
  2.86, 2.65 and 1.84 dB at the review). The cause is the ladders' resistance at the low supply,
  the cap interval's gap above. fs at 125 C and 1.08 V (0.78 dB, 1.93 at the review) and ss at
  1.08 V with its own cap (0.95 dB) now hold.
- **ss -40 C at ibias 0.8 uA**, with bw 0.934 MHz (0.984 at the review) and THD 0.387 % at
  d1 = 32. Less bias gives less gm and loop gain, the other side of the ibias pair's interval.

Everything else holds at every case:

| figure | X1, every case |
|---|---|
| gain error | at most 0.012 dB |
| step | at least 0.550 dB |
| CD1's input at d1 = 13 and 1.08 V | 0.323 to 0.689 V, inside the window of 0.15 to 0.70 V (the engine's 0.660 V at ss 125 C is 29 mV low, as its interpolation was at 1.2 V) |
| trim residual at d1 = 32, nominal cell | at most 0.242 step |
| trim_range | within +-0.014 half ranges (the crossings run no mismatch samples, so this is the untrimmed offset's mean alone) |
| start-up | up at every corner and code, the output within 0.001 nA of its op |
| dac6 ratio error, extracted layout | at most 0.010 dB |
| dac6 DNL and INL of the nominal cell, extracted layout | at most 0.024 LSB |

## Why the paper's OTA does not fit, and what does

The paper's OTA (its section 3, figure 3, equations (2) to (4)) is two class-AB buffers across a
MOS resistor with mirrored output copies. Each buffer's class-AB loop stacks three gate-source
drops between the rails, V_SG11 + V_GS8 + V_GS7 = V_dd - V_ss (equation (2)). At 1.2 V and
ss -40 C one drop is 0.45 to 0.55 V (the tables give sg13_lv_pmos V_T 0.44 V and sg13_lv_nmos
0.36 V at L = 1 um), so three need 1.4 to 1.6 V and do not fit. The paper's single stage also
has the gain of one output node, and the loop here needs more (below).

The chosen transconductor (weave-ladder architecture, section 2.3) has these stages.

| stage | devices | why it fits at 1.2 V |
|---|---|---|
| input | PMOS pair M1 (vref), M2 (vx) on tail MT | vx and vref sit at 0.45 V: the pair's source is one V_SG above (0.79 to 0.95 V), the tail keeps 98 mV or more above saturation |
| first stage | folded into NMOS sinks M3, M4 with cascodes M5, M6; cascoded PMOS mirror M7 to M10; output n1 | a high-impedance node in mid-rail (0.61 to 0.77 V) with a cascode on both sides |
| second stage | PMOS common source M11 into node a; sink M12 at node b | a and b are the output devices' gates: a = vdd - V_SG, b = V_GS, each one gate drop from its rail |
| class-AB control | floating pair MABN, MABP between a and b (after Monticelli), gates from replica stacks MNA1 to MNA5 and MPA1 to MPA4 | the loop V_GS(out) + V_GS(floating) = V_GS(replica) + V_GS(replica) stacks two drops, not three |
| two copies | MOPF / MONF with cascodes MCPF / MCNF into fb (CD2's input), MOPO / MONO with MCPO / MCNO into out | cascoded on both sides, so fb moving with CD2's input and out held by the load give the same current (the copy ratio, DR-09, DR-14) |
| bias | the ibias pin into an NMOS reference; a PMOS rail; cascode gates each from a diode over a triode device of the same gate | 1 uA in, all mirrors one finger per reference finger |

The gain A that the issue asks for is the first stage (n1) times the second (a, b). |T| at 1 Hz
is 824 to 7523 over codes and corners (E2), so the real part of 1/T, the loop's DC gain error,
is under 0.011 dB. The loop's and copies' whole share of the gain error at 10 kHz is at most
0.019 dB (E2), against the 0.1 dB the plan gives the loop.

### vref moved to 0.45 V

The NMOS output copy and its cascode sit between vref and vss. They need two saturation voltages
of about 0.14 V at 125 C, below CD2's input at its negative peak (vref less 45 mV at ss 125 C).
At vref 0.37 V (dac6's first engine run) the pair had 67 to 79 mV in all at the hot corners
before any swing. The dac6 engine's search was therefore set to 0.45 V (specs/dac6.toml) and
dac6 re-sized there.

### The bias: ibias, not a bias that tracks the ladders

A beta multiplier whose resistor is a triode NMOS like a ladder unit was tried. Its conductance
tracks the ladder's within +-8 % over the corners (from the tables), but it makes every gm
follow 1 / R. The loop gain then falls as 1 / R, and the hot corners (R highest) lose the most
of the THD row's |T(100 kHz)|. The reference current from the ibias pin keeps gm near
I / (n U_T) and gives the better balance of the hot corners. It is also the current the trim
needs.

## Headroom at every corner (E2)

The table gives each node of the signal path with, in brackets, the least margin
V_DS - 2 / (gm/ID) of the devices that meet there (benches/ota_headroom.py on the engine's DC
operating point).

| node | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| tail | 0.886 V (+135 mV) | 0.950 V (+98 mV) | 0.873 V (+110 mV) | 0.871 V (+175 mV) | 0.794 V (+190 mV) |
| f1, f2 | 0.181 V (+78 mV) | 0.138 V (+57 mV) | 0.230 V (+91 mV) | 0.153 V (+73 mV) | 0.247 V (+109 mV) |
| n1 | 0.676 V (+48 mV) | 0.614 V (+48 mV) | 0.670 V (+38 mV) | 0.708 V (+55 mV) | 0.769 V (+38 mV) |
| a | 0.832 V (+176 mV) | 0.756 V (+272 mV) | 0.861 V (+108 mV) | 0.838 V (+196 mV) | 0.944 V (+28 mV) |
| b | 0.290 V (+187 mV) | 0.375 V (+272 mV) | 0.266 V (+127 mV) | 0.291 V (+210 mV) | 0.184 V (+47 mV) |
| fb, out | 0.450 V (+65 mV) | 0.450 V (+51 mV) | 0.450 V (+86 mV) | 0.450 V (+51 mV) | 0.450 V (+85 mV) |

The binding cases are ff 125 C at a (+28 mV, the second stage M11) and ss -40 C at the fold
nodes. At the swing peaks (+-10 uA into CD2's input, the node at vref +-25 to 42 mV) every
device of the feedback copy stays saturated. The least margin is the NMOS copy MONF's at the
negative peak, +12 mV at ss -40 C and +28 mV at tt (corners.csv). The replica cascodes MNA4 and
MPA4 of the class-AB stacks leave saturation at ff 125 C, by the design choice of a shared gate.
The engine's DC solve holds them as they are, so its quiescent current includes this. The stack
sink's cascode MNA5 has +3 mV at ss -40 C.

## Compensation: one cap_cmim from a into the fold node f2

The outputs drive the low-impedance inputs of the dividers (about 2 to 5 kohm), so a capacitor
at an output would split no pole. The paper's output capacitor (section 3) serves its voltage
output. Here the cap is a Miller capacitor around the second stage, fed back into the cascode's
source f2 (M6 carries its current into n1). This gives no right-half-plane zero and a dominant
pole at n1. The engine chooses its side. It takes the smallest square whose predicted peaking
stays within 0.5 dB (half the specification's 1 dB, for the model's error) at every corner and
at the codes 13, 15, 16, 20, 24, 32, 40, 50, and then holds bandwidth and |T| at d1 = 50. E2
chose **24 x 24 um, 0.868 pF at tt**.

A resistor in series with the cap was tried and rejected while the topology was chosen (plain
SPICE decks of the loop, before the engine, not kept). As a lead zero for the ladders' lag it
raised the phase margin, but it flattened |T| above 10 MHz near 1, and the closed loop peaked by
several dB at 30 to 50 MHz.

The ladders are RC lines (design review DR-06). In the engine's model (E2's dividers) the
transimpedance from CD2's input to vx at d1 = 16 lags 16 deg (ss -40 C) to 32 deg (ss 125 C) at
10 MHz, and the largest loop gain is at d1 = 15 to 16 (DR-07). With the bias from ibias the
crossover spreads 4.3 to 4.6 x over the codes and 1.4 x over the corners (LB). The compensation
is therefore set at ff 125 C, where crossover and lag are both high, and the bandwidth is checked
at ss -40 C.

## The loop, predicted (E2) and simulated (LB)

The engine's figures (E2):

| corner | |T(10 kHz)| at d1 = 50 | least phase margin (d1) | most peaking (d1) | bandwidth at d1 = 50 | largest crossover (d1) | idd |
|---|---|---|---|---|---|---|
| tt | 148 | 72.7 deg (16) | 0.00 dB | 1.64 MHz | 6.86 MHz (15) | 41.3 uA |
| ss_cold | 123 | 77.8 deg (16) | 0.00 dB | 1.30 MHz | 5.96 MHz (15) | 36.3 uA |
| ss_hot | 151 | 66.6 deg (32) | 0.18 dB (16) | 1.78 MHz | 6.69 MHz (15) | 42.4 uA |
| ff_cold | 155 | 75.9 deg (16) | 0.00 dB | 1.68 MHz | 7.34 MHz (15) | 41.9 uA |
| ff_hot | 191 | 63.8 deg (32) | 0.38 dB (16) | 2.35 MHz | 8.40 MHz (15) | 48.6 uA |

The loop bench (LB) simulates the real wl_dac6 and wl_ota netlists, with T by Middlebrook's
double injection at the transconductor's input and every code in one ngspice run a corner
(`python3 -m weave_ladder.ota.bench all`, 2026-12-23).

| corner | |T(10 kHz)| at d1 = 50 | least phase margin (d1) | most peaking | bandwidth at d1 = 50 | largest crossover (d1) | idd | gain error (loop and copies) | supply: nA per mV at 10 kHz / 1 MHz, d1 = 50 | copy ratio, 1 to 10 uA | input offset |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 151 | 67.7 deg (16) | 0.04 dB | 1.69 MHz | 6.81 MHz (15) | 40.9 uA | 0.009 dB | 0.76 / 64.8 | 0.38 % | 45 uV |
| ss_cold | 127 | 73.2 deg (16) | 0.00 dB | 1.37 MHz | 5.93 MHz (15) | 36.0 uA | 0.004 dB | 1.13 / 85.7 | 0.33 % | 46 uV |
| ss_hot | 154 | 60.3 deg (32) | 0.39 dB | 1.81 MHz | 6.63 MHz (15) | 42.0 uA | 0.019 dB | 0.50 / 42.3 | 0.43 % | 40 uV |
| ff_cold | 158 | 71.4 deg (16) | 0.00 dB | 1.74 MHz | 7.29 MHz (15) | 41.5 uA | 0.004 dB | 1.01 / 85.4 | 0.35 % | 41 uV |
| ff_hot | 191 | 57.3 deg (32) | 0.63 dB | 2.33 MHz | 8.29 MHz (15) | 47.7 uA | 0.019 dB | 1.59 / 32.7 | 0.44 % | 36 uV |

The supply current, the input offset and the copy ratio come from the transconductor bench
(ota_dc, with fb into 4.7 kohm, a servo on vx and out held), and the rest from the loop bench.
The copy ratio is a DC figure over targets of 1 to 10 uA, where a few nA of quiescent difference
between the copies weigh most at 1 uA. At small signal the copies' share is inside the gain
error column (0.019 dB at most, loop included, against the 0.1 dB the plan gives the loop and
the copies). Of the specification's rows that the loop sets, peaking binds at ff 125 C (0.63 dB
of 1 dB), bandwidth at ss -40 C (1.37 MHz of 1 MHz) and |T(10 kHz)| at ss -40 C (127 against the
plan's 100).

The prediction test (weave_ladder/checks/loop_predict.py in `make check-predict`) compares E2
with LB at every corner and every code d1 = 13..50. None of its 570 comparisons is outside its
bound. The worst are |T(10 kHz)| at -3.4 % (ss -40 C, d1 = 15), crossover at +2.6 % (ff 125 C,
d1 = 42) and phase margin at +6.7 deg (ff 125 C, d1 = 15). The engine's phase margin is
optimistic at the hot corners by up to 7 deg, and its peaking (0.38 dB at ff 125 C) by 0.25 dB.
Its 0.5 dB target keeps the bench at 0.63 dB.

### The ladders' gates stay on vdd

A divider's on-gates and its series and termination units sit at vdd. A ripple on vdd moves
every unit's conductance alike, so the division holds (Bult and Geelen), and it couples through
their gate capacitance (about 2 pF a divider) into the ladders' nodes. LB puts the whole cell's
supply rejection at d1 = 50 at 0.5 to 1.6 nA at the output per mV on vdd at 10 kHz and 33 to
86 nA per mV at 1 MHz, 40 dB or more below full output (10 uA) for 1 mV. A quiet gate rail would
need a pin on wl_dac6 and a supply of its own that the user must hold clean. It is not taken,
and the datasheet states the figure.

## Offsets and noise (E2)

- **Input offset.** The mean is 45 to 51 uV (systematic) and the sigma 1.24 to 1.53 mV over the
  corners. The largest shares at tt are the fold sinks M3, M4 (0.58 mV each), the mirror M7, M8
  (0.53 mV each), the NMOS copies MONF, MONO (0.45 mV each) and the pair (0.26 mV each). The
  output offset per d1 is the input offset times G_vx(d1) x 64 / d2, plus the copies' mismatch
  (0.38 to 0.60 uA sigma) and the dividers' gate current times 64 / d2 (predictions.csv). The
  trim is sized from these (the gain cell's part 2).
- **Noise.** The transconductor's own output noise at d1 = 50, 1 kHz to 1 MHz, is 57 to 93 nA
  rms. It is channel thermal noise with gamma = 2/3, carried through the closed loop, and leaves
  out flicker noise, which the tables do not hold. It is the input-referred noise times
  G_vx x 64 / 13, so the stretch noise row (7 nA) is out of reach of this architecture at 60 uA
  (weave-ladder:stretch:gaincell_noise).

## The whole cell on its schematic (S3)

Every binding row holds at every corner and over the 40 samples. The generated table "gaincell:
every row per corner on the schematic" gives each row's worst figure per corner, its code, its
margin and the engine's figure beside it, now for S5 and E5 (the operating-range sizes). The
binding figures of S3 are these.

| row | limit | worst (S3) | corner, code | engine (E4) |
|---|---|---|---|---|
| gain_err | <= 0.3 dB | 0.019 dB | ss_hot, d1 = 16 | 0.018 dB (d1 = 15) |
| step | >= 0.3 dB | 0.551 dB | ff_hot, 32 -> 33 | 0.551 dB |
| step_mc | >= 0.3 dB | 0.489 dB | tt sample 28, 31 -> 32 | sigma 0.035 dB at 31 -> 32 |
| idd | <= 60 uA | 49.0 uA | ff_hot, d1 = 13 | 49.2 uA |
| bw | >= 1 MHz | 1.37 MHz | ss_cold, d1 = 50 | 1.31 MHz |
| peaking | <= 1 dB | 0.61 dB | ff_hot, d1 = 16 | 0.33 dB |
| thd | <= 0.3 % | 0.220 % | ss_cold, d1 = 32 | not predicted |

Before the trim (S2) the figures were within 0.03 of these (idd 48.3 uA, peaking 0.63 dB, thd
0.222 %). The engine under-predicts the peaking at 125 C (0.33 against 0.61 dB at ff_hot, 0.14
against 0.37 at ss_hot). Its phase margin there is 6.7 deg above the loop bench's (LB), which
the loop prediction test holds within 10 deg. The faults that the schematic carries are caught
(S2). The MSB units at half width fail gain_err, and d2 with its bits reversed fails step.

Noise is a stretch row. S3's `noise` bench runs ngspice's noise analysis of the output current
through a 1 ohm current-controlled source, which the tests check against a resistor's 4kT/R. It
gives 86 (ss_hot) to 131 nA rms (ff_cold) at d1 = 50 against 7 nA, 25 to 37 nA at d1 = 32 and
24 to 36 nA at d1 = 13. The engine's 57 to 93 nA is the transconductor's channel noise alone.
The difference is its flicker noise, which the tables do not hold, and the ladders' 14 nA. The
row is out of reach of this architecture at this current, because the transconductor's input
noise reaches the output times G_vx x 64 / 13.

## The whole cell's prediction test (MC200 against E3, MC200b against E4)

The engine predicts, per d1 at tt, the gain (its closed loop times the ladders' own ratio), the
step, and their sigmas. `make check-predict` holds each within 20 % of MC200 (the cell's part of
weave_ladder/checks/predict.py).

- **Gain.** The mean lies within 0.20 to 0.23 % at every code (predicted low).
- **Gain sigma.** The measured sigma is 0.150 to 0.155 dB at every code. It is the output copies'
  mismatch, the same at every code (design review DR-02), and the prediction is 0.168 dB. A copy
  device's gm mismatch at its fixed gate voltage is sigma beta and sigma V_T times
  d ln gm / d V_GS, about half of gm / ID in the output devices' moderate inversion. The first
  engine (E2) took gm / ID, the weight of a V_T step in the current, and predicted 0.213 dB
  (1.41 x).
- **Step.** The mean lies within 0.5 % at every code.
- **Step sigma.** DR-02 takes the ladders' share alone. MC200 shows more at the codes where the
  ladders' share is small, 0.0072 dB at 48 -> 49 against the ladders' 0.0023 (the pair deck,
  same seeds). Within a sample the copies' ratio (the cell's gain over the pair's) is linear in
  the output's DC current (R^2 0.97 median over the samples). The untrimmed offset's current
  through the class-AB copies shifts their NMOS-PMOS split of the signal, and each sample's
  NMOS-PMOS mismatch then moves the ratio. The offset's current changes from code to code (the
  input offset times G_vx x 64 / d2), so the ratio does too. Three attempts are recorded.
  1. The ladders alone (E2) gave a measured sigma up to 3.1 x the prediction (48 -> 49).
  2. Adding the copies' ratio slope per A of DC current (each output device's gm sensitivity at
     +-0.5 uA, its relative gm mismatch held) times the sigma of the offset's change from d1 to
     d1 + 1 gave a prediction up to 1.6 x the measured.
  3. Adding the V_T weight d ln gm / d V_GS moving with the current (E3) gave 1.20 to 1.33 x the
     measured at 8 codes (24, 32, 38, 40, 44, 46, 48, 49), and within 20 % at the others.

  With the trim at its mid code (MC200b against E4) the gain sigma is 0.142 to 0.144 dB against
  0.166 predicted. The step sigma misses at 6 codes (26, 30, 38, 46, 48, 49) by 1.21 to 1.24 x,
  and the others lie within 20 %. The codes that miss stay listed
  (weave-ladder:miss:predict_cell_sigma_step_db_dN). The prediction errs on the safe side, and
  the step row is far from binding (least 0.489 dB over 40 samples against 0.3). The offset
  change itself is predicted within 5 % (337 against 320 nA sigma at 32 -> 33, 695 against
  660 nA at 48 -> 49). Once the trim holds the offset near zero at a code, the copies' share
  shrinks there (the gain cell's part 2).
- **Output offset at zero input.** The mean is -32, -38 and -88 nA and the sigma 829, 857 and
  2841 nA at d1 = 13, 32, 50 (MC200), against a predicted sigma of 900, 930 and 3023 nA (E2,
  predictions.csv). The copies' own quiescent mismatch sets about 0.8 uA at every code, and the
  input offset adds to it times G_vx x 64 / d2. The trim is sized from these.

## vref must sink and source

The signal current into vref is iin (1 - d1 / d2) (the second review of the plan, case 3). The
gain cell's `thd` bench (the cell's schematic, 10 uA peak at the output, 100 kHz) prints the peak
current into the vref pin. Run VR gives it at each corner, source / sink, in uA.

| corner | d1 = 13 | d1 = 32 | d1 = 50 |
|---|---|---|---|
| tt | 28.43 / 28.50 | 0.30 / 0.37 | 7.30 / 7.48 |
| ss_cold | 28.42 / 28.49 | 0.29 / 0.39 | 7.25 / 7.52 |
| ss_hot | 28.45 / 28.49 | 0.31 / 0.36 | 7.34 / 7.43 |
| ff_cold | 28.41 / 28.52 | 0.29 / 0.39 | 7.28 / 7.50 |
| ff_hot | 28.39 / 28.53 | 0.30 / 0.36 | 7.47 / 7.31 |

vref must sink and source 28.5 uA at d1 = 13 (the case gives 28.5 uA). At d1 = 32 the two dumps
nearly cancel. The same runs give CD2's input between 0.408 and 0.496 V at d1 = 32 (ss 125 C,
design review DR-09) and the thd row's 0.08 to 0.22 % (worst ss -40 C).

## Supply current (E2)

The supply current is 36.3 (ss -40 C) to 48.6 uA (ff 125 C), the 1 uA reference included. The
output fingers are the engine's choice, the most within 60 uA less 5 uA held for the trim and
3 uA margin (6 fingers, quiescent 5.9 to 10.6 uA a device).

## The offset trim (E4, T1, SC1, TM1)

The paper (section 3) adds a trim current at the transconductor's inputs. Here a 5-bit PMOS
current divider, wl_trim, does it. It is the project's R-2R ladder of one unit (0.5 / 10 um
sg13_lv_pmos, 2 / 4 / 2 units), on at vss, with two inverters a bit.

- **Feed and outputs.** MTF feeds it from the PMOS rail (its itrim pin). Its out goes into the
  fold node f1 and its dump into f2. Two NMOS sinks on the ibias gate, MTS1 and MTS2, take half
  its current back out of each fold node, so the first stage's bias does not move.
- **Code.** The code t moves t / 32 of the current into f1. The mid code 16 moves none, which is
  the untrimmed cell at which every bench above runs.
- **Why monotone.** The switches' drains sit at the fold nodes (about 0.18 V) with their gates
  at 0 V, so each switch is saturated for any V_T above 0.18 V. A step then depends on the fold
  nodes' offset only through the output conductance. This answers the second review's case 2,
  in which a divider in triode between two unequal nodes loads them with a conductance that
  jumps between codes.
- **How big (E4).** The engine sizes the current so that its shorter side, 15 steps, moves the
  sum of two parts:
  - at every d1, |mean| + 4.4 sigma of the predicted untrimmed output offset at tt, over the
    trim's output per A there (design review DR-10);
  - the dividers' gate-current offset at ff_hot, over the trim's output per A there.

  The need is 0.248 uA, set at d1 = 15. The current is 0.572 uA at tt (MTF 1.10 / 2 um), and
  0.55 to 0.61 uA over the corners.
- **Predicted steps (E4).** The worst step's sigma is 0.092 steps at tt, against 0.125 allowed.
  predictions.csv gives the trim's step and half range at every code and corner.
- **Saturation.** The divider's least margin is 49 mV at ff_hot.
- **Step against ngspice.** An op of the whole cell at tt, d1 = 32, zero input
  (tests/test_trim_engine.py, a run of 2026-12-23) was compared with E4.

| change of t | output moves by (ngspice) | E4 |
|---|---|---|
| 16 -> 15 | +307 nA | 338 nA a step |
| 16 -> 17 | -355 nA | 338 nA a step |
| 16 -> 31 | -5.31 uA | half range 5.07 uA (15 steps) |
| 16 -> 0 | +5.51 uA | |

A step up in t lowers the output.

The routine is the `trim` bench's ngspice control block. signoff sets d1 = 13, 32 and 50 and
runs each at the five corners and over 40 samples at tt. Every code is set by `alter` on the bit
sources, without reset, so the deck holds no nodeset on a gate node, where a nodeset would hold
the old code. A 100 Gohm shunt from every node to ground (ngspice's rshunt) keeps the direct
Newton from failing at ss 125 C. It moves the output by 2 pA and the step by 60 pA at tt,
d1 = 32 (the bench with and without it). The routine has four steps.

1. The untrimmed output offset at the mid code, and the outputs at t = 0 and t = 31, which give
   the trim's own sense and its reach on each side.
2. Five successive-approximation steps on the bits of t, MSB first. A bit is kept where the
   output has not yet crossed zero in the trim's sense.
3. The code found and the one above it, the two codes that bracket zero. The one with the
   smaller residual is taken (t_best), and the other is t_pair.
4. Outside the rows, t_best and t_pair are set at vdd 1.1 and 1.3 V (alterparam vdd, reset).
   The mid code is then set again at the first vdd after those resets, and it must give the
   first output (the run kept its sample's mismatch, and the post fails otherwise). The d1 = 32
   runs also set t_best and t_pair at every d1 = 13..50.

benches/gaincell_post.py trim prints residual_steps, the residual over that bracketing gap
(design review DR-16), and offset_over_halfrange. An offset with no bracket fails the bench.
With a bracket the residual is at most half the gap by construction, so the row checks that a
bracket exists and is found.

### The rows (T1)

| row | limit | worst | where |
|---|---|---|---|
| trim_residual | <= 0.5 steps | 0.192 | ff_hot, d1 = 32 |
| trim_residual_mc | <= 0.5 steps | 0.493 | tt, d1 = 50, sample 8 |
| trim_range | mean -/+ 3 sigma within +-1 half range | -0.545 | tt, d1 = 13 (40 samples) |

At every corner the nominal cell trims to the mid code 16.

| corner | residual, d1 = 13 / 32 / 50 (steps) | step, d1 = 13 / 32 / 50 (nA) |
|---|---|---|
| tt | 0.140 / 0.125 / 0.140 | 339 / 354 / 1304 |
| ss_cold | 0.190 / 0.188 / 0.190 | 343 / 359 / 1319 |
| ss_hot | 0.184 / 0.175 / 0.184 | 249 / 260 / 957 |
| ff_cold | 0.112 / 0.088 / 0.112 | 462 / 483 / 1776 |
| ff_hot | 0.035 / 0.192 / 0.035 | 237 / 247 / 909 |

Over signoff's 40 samples at tt the untrimmed offset has a sigma of 921, 954 and 3180 nA at
d1 = 13, 32 and 50. The codes found run from 9 to 23 (10 to 24 at d1 = 50), and the bracketing
gap from 270 to 359, 216 to 373 and 793 to 1374 nA. The trim acts at the input, so its output
step scales with G_vx x 64 / d2.

### The 31 steps (SC1, `make check-trim-steps`)

The scan bench `trimscan` sets every t = 0..31 at every d1 = 13..50 by alter. `python3 -m
weave_ladder.gaincell.trim_mc scan` runs the nominal cell at the five corners (4 runs a corner, 146 s on two
workers). The own check (weave_ladder/checks/trim_steps.py) holds every gap in the trim's sense
and within 0.5 to 1.5 of the average step at each corner and d1. All 190 scans pass, with gaps
between 0.778 (ff_hot, d1 = 50, t = 15 -> 16) and 1.063 (ss_hot, d1 = 50, t = 30 -> 31) of the
average. The pending row of the second review's case 2 has left the list.

| d1 at tt | 13 | 32 | 50 |
|---|---|---|---|
| average step, measured (nA) | 334.2 | 349.2 | 1285.7 |
| step, E4 (nA) | 323.7 | 338.2 | 1243.8 |
| reach from t = 16 to t = 0 / t = 31 (uA) | +5.28 / -5.08 | +5.51 / -5.31 | +20.28 / -19.58 |

E4's step is 0.967 to 0.969 of the measured one at every d1 = 13..50, inside the check's 20 %.

### One t over every d1 (design review DR-17)

The transconductor's offset reaches the output times G_vx(d1) x 64 / d2, as the trim does. The
gate current reaches it times 64 / d2 and the copies' mismatch times 1. One t therefore holds
where the transconductor's offset dominates.

- In the nominal cell the code found at d1 = 32 (16 at every corner) holds within 0.19 step at
  every d1 and corner. SC1 gives 0.143 at tt, 0.190 at ss_cold, 0.186 at ss_hot, 0.118 at
  ff_cold and 0.192 at ff_hot, and T1 prints the same (one_t_residual_steps).
- A mismatch sample does not hold one t. Over signoff's 40 samples the worst over d1 is 0.145 to
  1.93 steps (T1). Over the tool's 200 samples it is up to 2.81 steps, and only 47 of 200 samples
  hold one t within half a step at every d1 (TM1).

The rows trim at their own d1. The datasheet will tell the user to store a t per d1, since one t
holds within half a step in about a quarter of the samples (TM1). The row
weave-ladder:miss:review2_trim_one_code stays on the list, with 2.81 steps at TM1 and 1.13 steps
at the operating-range sizes (TM2, section `weave-ladder trim`).

### Drift of a trim made once (T1, TM1)

The code found at tt and 1.2 V is held while the supply or the corner moves. The table gives the
drift in steps of the bracketing gap there.

| d1 | vdd 1.1 V | vdd 1.3 V | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 13 | 1.07 | 1.01 | 2.22 | 1.35 | 1.23 | 2.05 |
| 32 | 1.43 | 0.98 | 2.24 | 1.33 | 1.23 | 2.16 |
| 50 | 0.80 | 0.60 | 1.66 | 1.68 | 1.02 | 2.36 |

The figures are the worst over the 200 samples for the supply, and over samples 1 to 40 for the
corners (the same seeds at each). The nominal cell drifts much less (0.46 step at worst, ff_hot
at 1.3 V, T1). A trim set once drifts by up to 1.4 steps over the supply and 2.4 steps over the
corners, so the receiver sets t again as it tracks the DC level, as the paper's DSP does
(section 3).

### `weave-ladder trim` (TM1)

The same bench deck runs over the tool's own Monte Carlo, the kit's mos_tt_mismatch section with
`.option seed=SEED`, seeds 1 to 200, at d1 = 13, 32 and 50 (1190 s on 6 workers). A first run of
the same command made the same tables, row for row. The tool's seeds are not signoff's samples.
signoff's header also draws the other device libraries' mismatch, so sample N differs between
the two.

| d1 | offset mean (nA) | offset sigma (nA) | mean step (nA) | codes | worst residual (steps) |
|---|---|---|---|---|---|
| 13 | 36.0 | 840 | 333 | 9 to 24 | 0.493 |
| 32 | 33.1 | 870 | 348 | 9 to 23 | 0.500 |
| 50 | 187 | 2917 | 1282 | 10 to 24 | 0.498 |

Mean -/+ 3 sigma of the offset lies within -0.48 to +0.50 of the reach at every d1. At seed 1 a
scan of all 32 codes finds the routine's code at each d1 (the cross-check, and the command fails
otherwise). The histogram below is TM2's.

![trim Monte Carlo](trim_mc.png)

TM2 is the same command at the operating-range sizes (part 3), 2149 s on 3 workers.

| figure | TM2 |
|---|---|
| offset sigma at d1 = 13 / 32 / 50 | 1133 / 1182 / 4286 nA |
| mean step at d1 = 13 / 32 / 50 | 451 / 471 / 1731 nA |
| codes found | 9 to 25 |
| worst residual | 0.499 step |
| code found, held over vdd 1.1 and 1.3 V | at most 0.90 step off |
| code found, held over the extreme corners | at most 2.19 steps (ff 125 C) |
| one t from d1 = 32 over every d1 | at most 1.13 steps, 119 of 200 samples within half a step (TM1: 2.81 steps, 47 of 200) |

At d1 = 32 the offset sigma and the mean step both grew by about 1.36 x from TM1's, so the
offset in steps is unchanged. The one-t figure improved, which follows the longer output
copies, since their mismatch does not scale with the trim.

## Runs

| run | date | command | what it made |
|---|---|---|---|
| E2 | 2026-12-23 | `weave-ladder size specs/gaincell.toml` | designs/gaincell/sizes.toml, predictions.csv, corners.csv (the first sizes of the transconductor) |
| LB | 2026-12-23 | `python3 -m weave_ladder.ota.bench all` | the loop bench and the transconductor bench at the five corners |
| E3 | 2026-12-23 | `weave-ladder size specs/gaincell.toml` | predictions_cell.csv with the copies' gm mismatch and the step's copies' share as the cell's prediction test showed them (the sizes did not change) |
| S2 | 2026-12-23 | `signoff run signoff/gaincell.toml` | every row on the schematic, whole, before the trim (the layout is not drawn yet) |
| MC200 | 2026-12-23 | `python3 -m weave_ladder.common.montecarlo cell --samples 200` | data/mc/cell_mc.csv, the gain bench's own deck at tt, seeds 1 to 200, before the trim |
| VR | 2026-12-23 | `signoff sim signoff/gaincell.toml thd --schematic`, at each corner | the peak currents into vref, CD2's input extremes and the thd figures (the run of commit 274be2a, before the trim) |
| E4 | 2026-12-23 | `weave-ladder size specs/gaincell.toml` | the sizes with the offset trim in the cell at its mid code |
| S3 | 2026-12-23 | `signoff run signoff/gaincell.toml` | every row on the schematic with the trim at its mid code |
| MC200b | 2026-12-23 | `python3 -m weave_ladder.common.montecarlo cell --samples 200` | data/mc/cell_mc.csv with the trim at its mid code |
| S4 | 2026-12-23 | `signoff run signoff/gaincell.toml` | the run of commit 79349a9, with the trim bench's first form (codes by alterparam and reset), giving trim_residual 0.192 steps, trim_residual_mc 0.493 and trim_range -0.545 half ranges (3 sigma) |
| T1 | 2026-12-23 | `signoff sim signoff/gaincell.toml trim --schematic` | the trim bench as it stands (codes by alter) |
| SC1 | 2026-12-23 | `python3 -m weave_ladder.gaincell.trim_mc scan` | build/trim/scan.csv, judged by `make check-trim-steps` |
| TM1 | 2026-12-23 | `weave-ladder trim --samples 200` | data/mc/trim_mc.csv, trim_drift.csv and the histogram at E4's sizes (since replaced by TM2's) |
| E5 | 2026-12-24 | `make size` | designs/dac6 and designs/gaincell at the ranges (sizes.toml, predictions, ranges.csv) |
| E4r | 2026-12-24 | the engine's ranges study (comp.ranges_study) run once on E4's sizes, not kept as a script | the "before" columns of section The operating ranges |
| GD | 2026-12-24 | `python3 benches/gate_drive.py` | the gate-drive comparison, engine and one ngspice run each (data/crossings/gate_drive.md) |
| S5 | 2026-12-24 | `signoff run signoff/gaincell.toml` | every row on the schematic at E5's sizes |
| D5 | 2026-12-24 | `signoff run signoff/dac6.toml` | dac6's rows on its extracted layout at E5's unit, SIGNOFF PASS |
| MC200c | 2026-12-24 | `python3 -m weave_ladder.common.montecarlo cell --samples 200`, and `dac6`, `pair` | data/mc at E5's sizes |
| PT5 | 2026-12-24 | `make check-predict` | the prediction test on MC200c and the loop bench |
| X1 | 2026-12-24 | `make crossings`, the second run of the day | data/crossings, both blocks outside the corners, and the start-up |
| TM2 | 2026-12-24 | `weave-ladder trim --samples 200` | data/mc/trim_mc.csv, trim_drift.csv and the histogram at E5's sizes |
| R20 | 2026-12-24 | `make mc-long` (1392 s) and `make trim-mc` (1971 s), 4 workers each beside other runs | data/mc made again by the moved generators (`weave-ladder montecarlo`, `weave-ladder trim`): every value the same as MC200c's and TM2's, the first line names the new command and generator, and doc/trim_mc.png redrawn |
