# A test case of the sizing engine (tests/test_engine.py), written for the project's own tests.
# Design input of dac6, the 6-bit MOS current-division DAC (the gain cell's divider), for
# `weave-ladder size specs/dac6.toml` (make size), which writes designs/dac6/sizes.toml and
# designs/dac6/predictions.csv. A user edits this file; the limits of the specification's rows
# are the locked ones (the dac6 and gain cell specification tables) and are repeated here only
# as the engine's targets.

[cell]
name = "wl_dac8"
kit = "ihp-sg13g2"
bits = 8
first_code = 52            # the code range: d1 and d2 = 2^bits - 1 - d1 inside it
last_code = 203

[rows]                     # the matching rows: limits and sample count (dac6 specification)
dnl_max_lsb = 0.7
inl_max_lsb = 1.0
samples = 40
margin = 1.2               # the engine's design margin on the matching rows (20 %)
fail_probability = 0.05    # the rows hold with this chance of a miss, over all samples and steps

[supply]
vdd_v = 1.2
corners = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]   # the specification's five

[ranges]                   # the gain cell's operating ranges, as specs/dac6.toml
vdd_v = [1.08, 1.32]
mixed_corners = ["sf_cold", "sf_hot", "fs_cold", "fs_hot"]

[input]                    # the input node at every corner
i_max_ua = 38.5            # the gain cell's CD1 at d1 = 13 for 10 uA peak at the output
window_v = [0.15, 0.70]
margin_v = 0.04    # low: the transconductor's NMOS output copy and vref's driver keep
                           # about 0.15 V; high: its PMOS copy and cascode keep 0.5 V below vdd

[phase]                    # the ladder as RC lines (design review DR-06)
f_mhz = 1.5                # the loop's crossover at d2 = 13 (weave-ladder architecture, section 3)
max_lag_deg = 5.0          # at f_mhz, at every code of the range and every corner

[noise]                    # the ladders' share of the gain cell's noise row (stretch)
band_hz = [1e3, 1e6]
share_na_rms = 5.0         # both ladders at the output, d1 = 50 (of the 7 nA row)

[search]                   # the engine's search (kept small: one core, seconds)
vref_v = [0.30, 0.40, 0.05]     # from, to, step
l_step_um = 0.05

[driver]                   # two own CMOS inverters a bit (not sized by the engine)
nmos_w_um = 1.0
nmos_l_um = 0.13
pmos_w_um = 2.0
pmos_l_um = 0.13

[layout]
rows = 2
