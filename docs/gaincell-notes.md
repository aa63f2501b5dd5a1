# gaincell: design notes, part 1: the transconductor, its compensation and the whole cell on its schematic

The gain cell of "Low Voltage Low Power CMOS AGC Circuit for Wireless Communication" (Elwan and
Ismail), section 3, figure 4: CD1 at d1 into the virtual ground vx, CD2 at d2 = 63 - d1 fed
back from the transconductor's feedback copy, Iout / Iin = d1 / d2 (equation (9)). This page is
the transconductor (cell wl_ota) and its one cap_cmim, sized by the engine's part 2
(`weave-ladder size specs/gaincell.toml`, weave_ladder/ota.py and comp.py). Figures name their
run: **E2** is that command of 2026-12-23 (designs/gaincell/sizes.toml, predictions.csv,
corners.csv); **LB** the loop bench at the five corners (`python3 -m weave_ladder.otabench
all`, the same day). Later runs of the same day: **E3** the engine again, with the copies' gm
mismatch and the step's copies' share as the cell's prediction test showed them (predictions_cell.csv;
the sizes did not change); **S2** `signoff run signoff/gaincell.toml`, whole, on the schematic
(the layout is not drawn yet); **MC200** `python3 -m weave_ladder.montecarlo cell --samples 200`
(data/mc/cell_mc.csv: the gain bench's own deck at tt, seeds 1 to 200). With the offset trim
in the cell (at its mid code, which moves no current; the gain cell's part 2, begun): **E4** the
engine again, **S3** signoff again and **MC200b** the cell's Monte Carlo again, the same day; the
tables below give S3, E4 and MC200b. The trim's runs, the same day: **S4** `signoff run
signoff/gaincell.toml` with the trim bench's first form (codes by alterparam and reset); **T1**
`signoff sim signoff/gaincell.toml trim --schematic`, the trim bench as it stands (codes by
alter); **SC1** `python3 -m weave_ladder.trim scan` (build/trim/scan.csv, judged by `make
check-trim-steps`); **TM1** `weave-ladder trim --samples 200` (data/mc/trim_mc.csv and
trim_drift.csv, docs/trim_mc.png).

## Why the paper's OTA does not fit, and what does

The paper's OTA (its section 3, figure 3, equations (2) to (4)) is two class-AB buffers across a
MOS resistor with mirrored output copies. Each buffer's class-AB loop stacks three gate-source
drops between the rails, V_SG11 + V_GS8 + V_GS7 = V_dd - V_ss (equation (2)). At 1.2 V and
ss -40 C one drop is 0.45 to 0.55 V (the tables: sg13_lv_pmos V_T 0.44 V, sg13_lv_nmos 0.36 V at
L = 1 um), so three need 1.4 to 1.6 V: it does not fit. The paper's single stage also has the
gain of one output node, and the loop here needs more (below).

The chosen transconductor (weave-ladder architecture, section 2.3):

| stage | devices | why it fits at 1.2 V |
|---|---|---|
| input | PMOS pair M1 (vref), M2 (vx) on tail MT | vx and vref sit at 0.45 V: the pair's source is one V_SG above (0.79 to 0.95 V), the tail keeps 98 mV or more above saturation |
| first stage | folded into NMOS sinks M3, M4 with cascodes M5, M6; cascoded PMOS mirror M7 to M10; output n1 | a high-impedance node in mid-rail (0.61 to 0.77 V) with a cascode on both sides |
| second stage | PMOS common source M11 into node a; sink M12 at node b | a and b are the output devices' gates: a = vdd - V_SG, b = V_GS, each one gate drop from its rail |
| class-AB control | floating pair MABN, MABP between a and b (after Monticelli), gates from replica stacks MNA1 to MNA5 and MPA1 to MPA4 | the loop V_GS(out) + V_GS(floating) = V_GS(replica) + V_GS(replica) stacks two drops, not three |
| two copies | MOPF / MONF with cascodes MCPF / MCNF into fb (CD2's input), MOPO / MONO with MCPO / MCNO into out | cascoded on both sides, so fb moving with CD2's input and out held by the load give the same current (the copy ratio, DR-09, DR-14) |
| bias | the ibias pin into an NMOS reference; a PMOS rail; cascode gates each from a diode over a triode device of the same gate | 1 uA in, all mirrors one finger per reference finger |

The gain A that the issue asks for is the first stage (n1) times the second (a, b): |T| at 1 Hz
is 824 to 7523 over codes and corners (E2), so the real part of 1/T, the loop's DC gain error,
is under 0.011 dB; the loop's and copies' whole share of the gain error at 10 kHz is at most
0.019 dB (E2), against the 0.1 dB the plan gives the loop.

### vref moved to 0.45 V

The NMOS output copy and its cascode sit between vref and vss: two saturation voltages of about
0.14 V at 125 C, below CD2's input at its negative peak (vref less 45 mV at ss 125 C). At vref
0.37 V (dac6's first engine run) the pair had 67 to 79 mV in all at the hot corners before any
swing; the dac6 engine's search was set to 0.45 V (specs/dac6.toml) and dac6 re-sized there.

### The bias: ibias, not a bias that tracks the ladders

A beta multiplier whose resistor is a triode NMOS like a ladder unit was tried (its
conductance tracks the ladder's within +-8 % over the corners, from the tables): it makes every
gm follow 1 / R, so the loop gain falls as 1 / R and the hot corners (R highest) lose the most
|T(100 kHz)|, the THD row's. The reference current from the ibias pin keeps gm near I / (n U_T)
and gives the better balance of the hot corners; it is also the current the trim needs.

## Headroom at every corner (E2)

Each node of the signal path with, in brackets, the least margin V_DS - 2 / (gm/ID) of the
devices that meet there (benches/ota_headroom.py on the engine's DC operating point):

| node | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| tail | 0.886 V (+135 mV) | 0.950 V (+98 mV) | 0.873 V (+110 mV) | 0.871 V (+175 mV) | 0.794 V (+190 mV) |
| f1, f2 | 0.181 V (+78 mV) | 0.138 V (+57 mV) | 0.230 V (+91 mV) | 0.153 V (+73 mV) | 0.247 V (+109 mV) |
| n1 | 0.676 V (+48 mV) | 0.614 V (+48 mV) | 0.670 V (+38 mV) | 0.708 V (+55 mV) | 0.769 V (+38 mV) |
| a | 0.832 V (+176 mV) | 0.756 V (+272 mV) | 0.861 V (+108 mV) | 0.838 V (+196 mV) | 0.944 V (+28 mV) |
| b | 0.290 V (+187 mV) | 0.375 V (+272 mV) | 0.266 V (+127 mV) | 0.291 V (+210 mV) | 0.184 V (+47 mV) |
| fb, out | 0.450 V (+65 mV) | 0.450 V (+51 mV) | 0.450 V (+86 mV) | 0.450 V (+51 mV) | 0.450 V (+85 mV) |

Binding: ff 125 C at a (+28 mV, the second stage M11) and ss -40 C at the fold nodes. At the
swing peaks (+-10 uA into CD2's input, the node at vref +-25 to 42 mV) every device of the
feedback copy stays saturated, the least being the NMOS copy MONF at the negative peak:
+12 mV at ss -40 C, +28 mV at tt (corners.csv). The replica cascodes MNA4, MPA4 of the class-AB
stacks leave saturation at ff 125 C by design choice of a shared gate; the engine's DC solve
holds them as they are, so its quiescent current includes it. The stack sink's cascode MNA5 has
+3 mV at ss -40 C.

## Compensation: one cap_cmim from a into the fold node f2

The outputs drive the low-impedance inputs of the dividers (about 2 to 5 kohm), so a capacitor
at an output would split no pole; the paper's output capacitor (section 3) serves its voltage
output. Here the cap is a Miller capacitor around the second stage, fed back into the cascode's
source f2 (M6 carries its current into n1): no right-half-plane zero, a dominant pole at n1.
Its side is the engine's choice: the smallest square whose predicted peaking stays within 0.5 dB
(half the specification's 1 dB for the model's error) at every corner and at the codes
13, 15, 16, 20, 24, 32, 40, 50, then bandwidth and |T| at d1 = 50 are held: **24 x 24 um,
0.868 pF at tt (E2)**.

Tried and rejected while the topology was chosen (plain SPICE decks of the loop, before the
engine; not kept): a resistor in series with the cap, a lead zero for the ladders' lag, raised
the phase margin but flattened |T| above 10 MHz near 1, and the closed loop peaked by several dB
at 30 to 50 MHz.

The ladders are RC lines (design review DR-06): in the engine's model (E2's dividers) the
transimpedance from CD2's input to vx at d1 = 16 lags 16 deg (ss -40 C) to 32 deg (ss 125 C)
at 10 MHz; the largest loop gain is at d1 = 15 to 16 (DR-07). With the bias from ibias the
crossover spreads 4.3 to 4.6 x over the codes and 1.4 x over the corners (LB), so the compensation is set at ff 125 C (crossover and lag both high) and the
bandwidth is checked at ss -40 C.

## The loop, predicted (E2) and simulated (LB)

| corner | |T(10 kHz)| at d1 = 50 | least phase margin (d1) | most peaking (d1) | bandwidth at d1 = 50 | largest crossover (d1) | idd |
|---|---|---|---|---|---|---|
| tt | 148 | 72.7 deg (16) | 0.00 dB | 1.64 MHz | 6.86 MHz (15) | 41.3 uA |
| ss_cold | 123 | 77.8 deg (16) | 0.00 dB | 1.30 MHz | 5.96 MHz (15) | 36.3 uA |
| ss_hot | 151 | 66.6 deg (32) | 0.18 dB (16) | 1.78 MHz | 6.69 MHz (15) | 42.4 uA |
| ff_cold | 155 | 75.9 deg (16) | 0.00 dB | 1.68 MHz | 7.34 MHz (15) | 41.9 uA |
| ff_hot | 191 | 63.8 deg (32) | 0.38 dB (16) | 2.35 MHz | 8.40 MHz (15) | 48.6 uA |

The loop bench (LB: the real wl_dac6 and wl_ota netlists, T by Middlebrook's double injection
at the transconductor's input, every code in one ngspice run a corner; `python3 -m
weave_ladder.otabench all`, 2026-12-23):

| corner | |T(10 kHz)| at d1 = 50 | least phase margin (d1) | most peaking | bandwidth at d1 = 50 | largest crossover (d1) | idd | gain error (loop and copies) | supply: nA per mV at 10 kHz / 1 MHz, d1 = 50 | copy ratio, 1 to 10 uA | input offset |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 151 | 67.7 deg (16) | 0.04 dB | 1.69 MHz | 6.81 MHz (15) | 40.9 uA | 0.009 dB | 0.76 / 64.8 | 0.38 % | 45 uV |
| ss_cold | 127 | 73.2 deg (16) | 0.00 dB | 1.37 MHz | 5.93 MHz (15) | 36.0 uA | 0.004 dB | 1.13 / 85.7 | 0.33 % | 46 uV |
| ss_hot | 154 | 60.3 deg (32) | 0.39 dB | 1.81 MHz | 6.63 MHz (15) | 42.0 uA | 0.019 dB | 0.50 / 42.3 | 0.43 % | 40 uV |
| ff_cold | 158 | 71.4 deg (16) | 0.00 dB | 1.74 MHz | 7.29 MHz (15) | 41.5 uA | 0.004 dB | 1.01 / 85.4 | 0.35 % | 41 uV |
| ff_hot | 191 | 57.3 deg (32) | 0.63 dB | 2.33 MHz | 8.29 MHz (15) | 47.7 uA | 0.019 dB | 1.59 / 32.7 | 0.44 % | 36 uV |

The supply current, the input offset and the copy ratio are the transconductor bench's (ota_dc:
fb into 4.7 kohm, a servo on vx, out held), the rest the loop bench's. The copy ratio is a DC
figure over targets of 1 to 10 uA, where a few nA of quiescent difference between the copies
weigh most at 1 uA; at small signal the copies' share is inside the gain error column
(0.019 dB at most, loop included, against the 0.1 dB the plan gives the loop and the copies). Binding for the
specification's rows that the loop sets: peaking at ff 125 C (0.63 dB of 1 dB), bandwidth at
ss -40 C (1.37 MHz of 1 MHz), |T(10 kHz)| at ss -40 C (127 against the plan's 100).

The prediction test (weave_ladder/checks/loop_predict.py in `make check-predict`) compares E2
with LB at every corner and every code d1 = 13..50: 570 comparisons, none outside its bound;
worst |T(10 kHz)| -3.4 % (ss -40 C, d1 = 15), crossover +2.6 % (ff 125 C, d1 = 42), phase
margin +6.7 deg (ff 125 C, d1 = 15). The engine's phase margin is optimistic at the hot
corners by up to 7 deg, and its peaking (0.38 dB at ff 125 C) by 0.25 dB: its 0.5 dB target
keeps the bench at 0.63 dB.

### The ladders' gates stay on vdd

A divider's on-gates and its series and termination units sit at vdd: a ripple on vdd moves
every unit's conductance alike (the division holds, Bult and Geelen) and couples through their
gate capacitance (about 2 pF a divider) into the ladders' nodes. LB puts the whole cell's
supply rejection at d1 = 50 at 0.5 to 1.6 nA at the output per mV on vdd at 10 kHz and 33 to
86 nA per mV at 1 MHz, 40 dB or more below full output (10 uA) for 1 mV. A quiet gate rail
would need a pin on wl_dac6 and a supply of its own that the user must hold clean; it is not
taken, and the datasheet states the figure.

## Offsets and noise (E2)

- Input offset: mean 45 to 51 uV (systematic), sigma 1.24 to 1.53 mV over the corners. The
  largest shares at tt: the fold sinks M3, M4 (0.58 mV each), the mirror M7, M8 (0.53 mV each),
  the NMOS copies MONF, MONO (0.45 mV each), the pair (0.26 mV each). The output offset per d1
  is the input offset times G_vx(d1) x 64 / d2 plus the copies' mismatch (0.38 to 0.60 uA
  sigma) and the dividers' gate current times 64 / d2 (predictions.csv). The trim is sized
  from these (the gain cell's part 2).
- The transconductor's own output noise at d1 = 50, 1 kHz to 1 MHz: 57 to 93 nA rms (channel
  thermal noise with gamma = 2/3, carried through the closed loop; flicker noise is not in the
  tables). It is the input-referred noise times G_vx x 64 / 13; the stretch noise row (7 nA)
  is out of reach of this architecture at 60 uA (weave-ladder:stretch:gaincell_noise).

## The whole cell on its schematic (S3)

Every binding row holds at every corner and over the 40 samples; docs/gaincell-rows.md gives each
row's worst figure per corner, its code, its margin and the engine's figure beside it. The
binding figures:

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
0.222 %).
The engine under-predicts the peaking at 125 C (0.33 against 0.61 dB at ff_hot, 0.14 against
0.37 at ss_hot): its phase margin there is 6.7 deg above the loop bench's (LB), which the loop
prediction test holds within 10 deg. The faults that the schematic carries are caught (S2):
the MSB units at half width fail gain_err, d2 with its bits reversed fails step.

Noise, the stretch row (S3, the `noise` bench: ngspice's noise analysis of the output current
through a 1 ohm current-controlled source, checked against a resistor's 4kT/R in the tests):
86 (ss_hot) to 131 nA rms (ff_cold) at d1 = 50 against 7 nA; 25 to 37 nA at d1 = 32 and 24 to
36 nA at d1 = 13. The engine's 57 to 93 nA is the transconductor's channel noise alone; the
difference is its flicker noise, which the tables do not hold, and the ladders' 14 nA. The row
is out of reach of this architecture at this current: the transconductor's input noise reaches
the output times G_vx x 64 / 13.

## The whole cell's prediction test (MC200 against E3; MC200b against E4)

The engine predicts, per d1 at tt, the gain (its closed loop times the ladders' own ratio), the
step, and their sigmas; `make check-predict` holds each within 20 % of MC200 (the cell's part
of weave_ladder/checks/predict.py):

- Gain: the mean within 0.20 to 0.23 % at every code (predicted low).
- Gain sigma: measured 0.150 to 0.155 dB at every code (the output copies' mismatch, the same at
  every code: design review DR-02), predicted 0.168 dB. A copy device's gm mismatch at its
  fixed gate voltage is sigma beta and sigma V_T times d ln gm / d V_GS: about half of gm / ID
  in the output devices' moderate inversion. The first engine (E2) took gm / ID, the weight of a
  V_T step in the current, and predicted 0.213 dB (1.41 x).
- Step: the mean within 0.5 % at every code.
- Step sigma: DR-02 takes the ladders' alone. MC200 shows more at the codes where the ladders'
  is small: 0.0072 dB at 48 -> 49 against the ladders' 0.0023 (the pair deck, same seeds). Within a
  sample the copies' ratio (the cell's gain over the pair's) is linear in the output's DC current
  (R^2 0.97 median over the samples): the untrimmed offset's current through the class-AB copies
  shifts their NMOS-PMOS split of the signal, and each sample's NMOS-PMOS mismatch then moves the
  ratio. The offset's current changes from code to code (the input offset times G_vx x 64 / d2),
  so the ratio does too. Three attempts, recorded:
  1. the ladders alone (E2): measured up to 3.1 x the prediction (48 -> 49);
  2. plus the copies' ratio slope per A of DC current (each output device's gm sensitivity at
     +-0.5 uA, its relative gm mismatch held) times the sigma of the offset's change from d1 to
     d1 + 1: predicted up to 1.6 x the measured;
  3. plus the V_T weight d ln gm / d V_GS moving with the current (E3): 1.20 to 1.33 x the
     measured at 8 codes (24, 32, 38, 40, 44, 46, 48, 49), within 20 % at the others.

  With the trim at its mid code (MC200b against E4) the gain sigma is 0.142 to 0.144 dB against
  0.166 predicted, and the step sigma misses at 6 codes (26, 30, 38, 46, 48, 49) by 1.21 to
  1.24 x, the others within 20 %. The codes that miss stay listed
  (weave-ladder:miss:predict_cell_sigma_step_db_dN); the prediction errs
  on the safe side, and the step row is far from binding (least 0.489 dB over 40 samples against
  0.3). The offset change itself is predicted within 5 % (337 against 320 nA sigma at 32 -> 33,
  695 against 660 nA at 48 -> 49). Once the trim holds the offset near zero at a code, the
  copies' share shrinks there (the gain cell's part 2).
- Output offset at zero input: mean -32, -38 and -88 nA, sigma 829, 857 and 2841 nA at d1 = 13,
  32, 50 (MC200); predicted sigma 900, 930 and 3023 nA (E2, predictions.csv). The copies' own
  quiescent mismatch sets about 0.8 uA at every code; the input offset adds times G_vx x 64 / d2.
  The trim is sized from these.

## vref must sink and source

The signal current into vref is iin (1 - d1 / d2) (the second review of the plan, case 3). The
gain cell's `thd` bench (the cell's schematic, 10 uA peak at the output, 100 kHz; `signoff sim
signoff/gaincell.toml thd --schematic` at each corner, 2026-12-23) prints the peak current into
the vref pin, source / sink, in uA:

| corner | d1 = 13 | d1 = 32 | d1 = 50 |
|---|---|---|---|
| tt | 28.43 / 28.50 | 0.30 / 0.37 | 7.30 / 7.48 |
| ss_cold | 28.42 / 28.49 | 0.29 / 0.39 | 7.25 / 7.52 |
| ss_hot | 28.45 / 28.49 | 0.31 / 0.36 | 7.34 / 7.43 |
| ff_cold | 28.41 / 28.52 | 0.29 / 0.39 | 7.28 / 7.50 |
| ff_hot | 28.39 / 28.53 | 0.30 / 0.36 | 7.47 / 7.31 |

vref must sink and source 28.5 uA at d1 = 13 (the case gives 28.5 uA); at d1 = 32 the two dumps
nearly cancel. The same runs give CD2's input between 0.408 and 0.496 V at d1 = 32 (ss 125 C,
design review DR-09) and the thd row's 0.08 to 0.22 % (worst ss -40 C).

## Supply current (E2)

36.3 (ss -40 C) to 48.6 uA (ff 125 C), the 1 uA reference included; the output fingers are the
engine's choice, the most within 60 uA less 5 uA held for the trim and 3 uA margin (6 fingers,
quiescent 5.9 to 10.6 uA a device).

## The offset trim (the gain cell's part 2; E4, T1, SC1, TM1)

The paper (section 3) adds a trim current at the transconductor's inputs. Here a 5-bit PMOS
current divider, wl_trim, does it. It is the project's R-2R ladder of one unit
(0.5 / 10 um sg13_lv_pmos, 2 / 4 / 2 units), on at vss, with two inverters a bit.
- **Feed and outputs.** It is fed from the PMOS rail by MTF (its itrim pin). Its out goes into
  the fold node f1 and its dump into f2. Two NMOS sinks on the ibias gate, MTS1 and MTS2, take half
  its current back out of each fold node, so the first stage's bias does not move.
- **Code.** The code t moves t / 32 of the current into f1. The mid code 16 moves none: that is
  the untrimmed cell, at which every bench above runs.
- **Why monotone.** The switches' drains sit at the fold nodes (about 0.18 V) with their gates at
  0 V, so each switch is saturated for any V_T above 0.18 V. A step then depends on the fold
  nodes' offset only through the output conductance. This answers the second review's case 2:
  a divider in triode between two unequal nodes loads them with a conductance that jumps between
  codes.
- **How big (E4).** The engine sizes the current so that its shorter side, 15 steps, moves:
  - at every d1, |mean| + 4.4 sigma of the predicted untrimmed output offset at tt, over the
    trim's output per A there (design review DR-10);
  - plus the dividers' gate-current offset at ff_hot, over the trim's output per A there.

  The need is 0.248 uA, set at d1 = 15. The current is 0.572 uA at tt (MTF 1.10 / 2 um), and
  0.55 to 0.61 uA over the corners.
- **Predicted steps (E4).** The worst step's sigma is 0.092 steps at tt, against 0.125 allowed.
  predictions.csv gives the trim's step and half range at every code and corner.
- **Saturation.** The divider's least margin is 49 mV at ff_hot.
- **Step against ngspice.** An op of the whole cell at tt, d1 = 32, zero input
  (tests/test_trim_engine.py; a run of 2026-12-23) was compared with E4:
  - t = 16 -> 15 moves the output by +307 nA and 16 -> 17 by -355 nA; E4 predicts 338 nA a step;
  - t = 16 -> 31 moves it by -5.31 uA, against E4's half range of 5.07 uA (15 steps);
  - t = 16 -> 0 moves it by +5.51 uA.

  A step up in t lowers the output.

The routine is the `trim` bench's ngspice control block; signoff sets d1 = 13, 32 and 50 and
runs each at the five corners and over 40 samples at tt. Every code is set by `alter` on the
bit sources, without reset, so the deck holds no nodeset on a gate node: a nodeset there would
hold the old code. A 100 Gohm shunt from every node to ground (ngspice's rshunt) keeps the
direct Newton from failing at ss 125 C; it moves the output by 2 pA and the step by 60 pA at tt,
d1 = 32 (the bench with and without it). The routine:
1. The untrimmed output offset at the mid code, and the outputs at t = 0 and t = 31, which give
   the trim's own sense and its reach on each side.
2. Five successive-approximation steps on the bits of t, MSB first. A bit is kept where the output
   has not yet crossed zero in the trim's sense.
3. The code found and the one above it: the two codes that bracket zero. The one with the smaller
   residual is taken (t_best; the other is t_pair).
4. Not for the rows: t_best and t_pair at vdd 1.1 and 1.3 V (alterparam vdd, reset); the mid
   code again at the first vdd after those resets, which must give the first output (the run
   kept its sample's mismatch: the post fails otherwise); and in the d1 = 32 runs, t_best and
   t_pair at every d1 = 13..50.

benches/gaincell_post.py trim prints residual_steps, the residual over that bracketing gap
(design review DR-16), and offset_over_halfrange; an offset with no bracket fails the bench.
With a bracket, the residual is at most half the gap by construction: the row checks that a
bracket exists and is found.

### The rows (T1)

| row | limit | worst | where |
|---|---|---|---|
| trim_residual | <= 0.5 steps | 0.192 | ff_hot, d1 = 32 |
| trim_residual_mc | <= 0.5 steps | 0.493 | tt, d1 = 50, sample 8 |
| trim_range | mean -/+ 3 sigma within +-1 half range | -0.545 | tt, d1 = 13 (40 samples) |

At every corner the nominal cell trims to the mid code 16:

| corner | residual, d1 = 13 / 32 / 50 (steps) | step, d1 = 13 / 32 / 50 (nA) |
|---|---|---|
| tt | 0.140 / 0.125 / 0.140 | 339 / 354 / 1304 |
| ss_cold | 0.190 / 0.188 / 0.190 | 343 / 359 / 1319 |
| ss_hot | 0.184 / 0.175 / 0.184 | 249 / 260 / 957 |
| ff_cold | 0.112 / 0.088 / 0.112 | 462 / 483 / 1776 |
| ff_hot | 0.035 / 0.192 / 0.035 | 237 / 247 / 909 |

Over signoff's 40 samples at tt the untrimmed offset has a sigma of 921, 954 and 3180 nA at
d1 = 13, 32 and 50, the codes found run from 9 to 23 (10 to 24 at d1 = 50), and the bracketing
gap from 270 to 359, 216 to 373 and 793 to 1374 nA. The trim acts at the input, so its output
step scales with G_vx x 64 / d2.

### The 31 steps (SC1, `make check-trim-steps`)

The scan bench `trimscan` sets every t = 0..31 at every d1 = 13..50 by alter; `python3 -m
weave_ladder.trim scan` runs the nominal cell at the five corners (4 runs a corner, 146 s on
two workers). The own check (weave_ladder/checks/trim_steps.py) holds every gap in the trim's
sense and within 0.5 to 1.5 of the average step at each corner and d1. All 190 scans pass:
the gaps lie between 0.778 (ff_hot, d1 = 50, t = 15 -> 16) and 1.063 (ss_hot, d1 = 50,
t = 30 -> 31) of the average. The pending row of the second review's case 2 leaves the list.

| d1 at tt | 13 | 32 | 50 |
|---|---|---|---|
| average step, measured (nA) | 334.2 | 349.2 | 1285.7 |
| step, E4 (nA) | 323.7 | 338.2 | 1243.8 |
| reach from t = 16 to t = 0 / t = 31 (uA) | +5.28 / -5.08 | +5.51 / -5.31 | +20.28 / -19.58 |

E4's step is 0.967 to 0.969 of the measured one at every d1 = 13..50, inside the check's 20 %.

### One t over every d1 (design review DR-17)

The transconductor's offset reaches the output times G_vx(d1) x 64 / d2, as the trim does; the
gate current reaches it times 64 / d2 and the copies' mismatch times 1. So one t holds where
the transconductor's offset dominates:
- The nominal cell: the code found at d1 = 32 (16 at every corner) holds within 0.19 step at
  every d1 and corner (SC1: 0.143 at tt, 0.190 ss_cold, 0.186 ss_hot, 0.118 ff_cold, 0.192
  ff_hot; T1 prints the same, one_t_residual_steps).
- A mismatch sample does not: over signoff's 40 samples, 0.145 to 1.93 steps at worst over
  d1 (T1); over the tool's 200 samples, up to 2.81 steps, and only 47 of 200 samples hold one t
  within half a step at every d1 (TM1).

The rows trim at their own d1. The datasheet will tell the user to store a t per d1: one t
holds within half a step in about a quarter of the samples. The row
weave-ladder:miss:review2_trim_one_code stays with 2.81 steps (TM1).

### Drift of a trim made once (T1, TM1)

The code found at tt and 1.2 V, held while the supply or the corner moves, in steps of the
bracketing gap there:

| d1 | vdd 1.1 V | vdd 1.3 V | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 13 | 1.07 | 1.01 | 2.22 | 1.35 | 1.23 | 2.05 |
| 32 | 1.43 | 0.98 | 2.24 | 1.33 | 1.23 | 2.16 |
| 50 | 0.80 | 0.60 | 1.66 | 1.68 | 1.02 | 2.36 |

Worst over the 200 samples (supply) and samples 1 to 40 (corners, the same seeds at each). The
nominal cell drifts much less (0.46 step at worst, ff_hot at 1.3 V; T1). A trim set once drifts
by up to 1.4 steps over the supply and 2.4 steps over the corners, so the receiver sets t again
as it tracks the DC level, as the paper's DSP does (section 3).

### `weave-ladder trim` (TM1)

The same bench deck over the tool's own Monte Carlo: the kit's mos_tt_mismatch section with
`.option seed=SEED`, seeds 1 to 200, at d1 = 13, 32 and 50 (1190 s on 6 workers; a first run
of the same command made the same tables, row for row). The tool's
seeds are not signoff's samples: signoff's header also draws the other device libraries'
mismatch, so sample N differs between the two.

| d1 | offset mean (nA) | offset sigma (nA) | mean step (nA) | codes | worst residual (steps) |
|---|---|---|---|---|---|
| 13 | 36.0 | 840 | 333 | 9 to 24 | 0.493 |
| 32 | 33.1 | 870 | 348 | 9 to 23 | 0.500 |
| 50 | 187 | 2917 | 1282 | 10 to 24 | 0.498 |

Mean -/+ 3 sigma of the offset lies within -0.48 to +0.50 of the reach at every d1. At seed 1 a
scan of all 32 codes finds the routine's code at each d1 (the cross-check; the command fails
otherwise). The histogram is docs/trim_mc.png.

![trim Monte Carlo](trim_mc.png)
