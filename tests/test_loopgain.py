"""Loop gain by double injection against a two-pole loop's closed form, and its refusals."""
import cmath
import math

import numpy as np
import pytest

from weave_ladder.common import loopgain, spice
from weave_ladder.common.loopgain import LoopGainError

R1_OHM, C1_F, R2_OHM, C2_F = 1e6, 130e-12, 1e3, 130e-12
F_START_HZ, F_STOP_HZ, POINTS_PER_DECADE = 10.0, 1e8, 20
TOL_MAG = 0.01
TOL_PM_DEG = 0.5

# The loop, cut at the break r | f, has rin to ground at f, a VCCS gm into R1 || C1, a unity
# buffer, R2 into C2, a unity buffer and ro to r. By hand, with k = rin / (rin + ro),
#
#     T(f) = T0 / ((1 + j f/p1)(1 + j f/p2)),  T0 = gm R1 k,
#     p1 = 1 / (2 pi R1 C1),  p2 = 1 / (2 pi R2 C2).
#
# |T(fc)| = 1 gives, with x = fc^2, x^2 / (p1 p2)^2 + x (1/p1^2 + 1/p2^2) + 1 - T0^2 = 0, and
# PM = 180 - atan(fc/p1) - atan(fc/p2) deg. With T0 = 1000 that is p1 = 1.224 kHz,
# p2 = 1.224 MHz, fc = 962.5 kHz and PM = 51.90 deg. Either injection alone reads
# T_v = T/k + ro/rin and T_i = (T/k + 1) rin/ro (see loopgain.parse).
LOOP = f"""\
.subckt loop r f gm=1m ro=10 rin=10meg
* forward side f: rin, then a VCCS into R1 || C1, a buffer, R2 C2, a buffer, ro to r
Rin f 0 {{rin}}
G1 a 0 f 0 {{gm}}
R1 a 0 {R1_OHM:g}
C1 a 0 {C1_F:g}
E1 b 0 a 0 1
R2 b c {R2_OHM:g}
C2 c 0 {C2_F:g}
E2 d 0 c 0 1
Ro d r {{ro}}
.ends loop"""

# (gm_s, ro_ohm, rin_ohm), each with T0 = 1000
CASES = {
    "near_ideal": (1e-3, 10.0, 10e6),      # ro << rin, voltage injection alone is right
    "both_finite": (1.25e-3, 5e3, 20e3),   # ro/rin = 0.25, voltage injection alone is not
}


def closed_t(f_hz, gm_s, ro_ohm, rin_ohm):
    p1 = 1 / (2 * math.pi * R1_OHM * C1_F)
    p2 = 1 / (2 * math.pi * R2_OHM * C2_F)
    t0 = gm_s * R1_OHM * rin_ohm / (rin_ohm + ro_ohm)
    f = np.asarray(f_hz, dtype=float)
    return t0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def closed_crossover(gm_s, ro_ohm, rin_ohm):
    """(fc_hz, pm_deg) from the quadratic above."""
    p1 = 1 / (2 * math.pi * R1_OHM * C1_F)
    p2 = 1 / (2 * math.pi * R2_OHM * C2_F)
    t0 = gm_s * R1_OHM * rin_ohm / (rin_ohm + ro_ohm)
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - t0 ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return fc, 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))


def deck(name, gm_s, ro_ohm, rin_ohm):
    elements, control = loopgain.deck_lines("fv", "rv", "fi", "ri", F_START_HZ, F_STOP_HZ,
                                            POINTS_PER_DECADE)
    params = f"gm={gm_s:g} ro={ro_ohm:g} rin={rin_ohm:g}"
    return "\n".join([
        f"* loop gain T of a two-pole loop ({name}) by double injection: one ac sweep",
        LOOP, f"xv rv fv loop {params}", f"xi ri fi loop {params}",
        *elements, *control, ".end", ""])


@pytest.fixture(scope="module")
def sims(tmp_path_factory):
    """{case: (f_hz, tv, ti)}: one ngspice run (one AC analysis) per case."""
    out = {}
    for name, values in CASES.items():
        folder = tmp_path_factory.mktemp(name)
        spice.run(deck(name, *values), folder, name="loopgain")
        out[name] = loopgain.parse(folder / "loopgain.txt")
    return out


def rel(a, b):
    return abs(a - b) / abs(b)


# ngspice against the closed form

def test_deck_runs_one_ac_analysis():
    elements, control = loopgain.deck_lines("fv", "rv", "fi", "ri", 10, 1e8)
    assert [line.split()[0] for line in control].count("ac") == 1
    assert "Vlg_inj fv rv DC 0 AC 1" in elements        # + side toward the forward input
    assert "Ilg_inj 0 lg_ni DC 0 AC 1" in elements


@pytest.mark.parametrize("name", CASES)
def test_t_matches_closed_form(sims, name):
    f_hz, tv, ti = sims[name]
    t = loopgain.return_ratio(tv, ti)
    values = CASES[name]
    assert f_hz[0] == pytest.approx(F_START_HZ)
    assert len(f_hz) == 141
    t_dc = closed_t(f_hz[0], *values)
    assert rel(t[0], t_dc) < TOL_MAG
    assert t[0].real > 990 and abs(math.degrees(cmath.phase(t[0]))) < 1.0
    assert rel(abs(loopgain.at_hz(f_hz, t, 1e4)), abs(closed_t(1e4, *values))) < TOL_MAG
    assert rel(abs(loopgain.at_hz(f_hz, t, 3.3e5)), abs(closed_t(3.3e5, *values))) < TOL_MAG
    fc_hz, pm_deg = closed_crossover(*values)
    assert 0.9e6 < fc_hz < 1.1e6 and 45 < pm_deg < 60
    assert rel(loopgain.crossover_hz(f_hz, t), fc_hz) < TOL_MAG
    assert loopgain.phase_margin_deg(f_hz, t) == pytest.approx(pm_deg, abs=TOL_PM_DEG)


def test_each_injection_reads_what_the_derivation_says(sims):
    gm_s, ro_ohm, rin_ohm = CASES["both_finite"]
    f_hz, tv, ti = sims["both_finite"]
    k = rin_ohm / (rin_ohm + ro_ohm)
    a = closed_t(f_hz, *CASES["both_finite"]) / k
    assert np.max(np.abs(tv - (a + ro_ohm / rin_ohm)) / np.abs(a + ro_ohm / rin_ohm)) < 1e-6
    assert np.max(np.abs(ti - (a + 1) * rin_ohm / ro_ohm)
                  / np.abs((a + 1) * rin_ohm / ro_ohm)) < 1e-6


def test_voltage_injection_alone_is_right_only_at_a_near_ideal_break(sims):
    fc_hz, pm_deg = closed_crossover(*CASES["near_ideal"])
    f_hz, tv, _ = sims["near_ideal"]
    assert rel(loopgain.crossover_hz(f_hz, tv), fc_hz) < TOL_MAG
    assert loopgain.phase_margin_deg(f_hz, tv) == pytest.approx(pm_deg, abs=TOL_PM_DEG)

    values = CASES["both_finite"]
    fc_hz, pm_deg = closed_crossover(*values)
    f_hz, tv, ti = sims["both_finite"]
    for alone in (tv, ti):
        assert rel(abs(alone[0]), abs(closed_t(f_hz[0], *values))) > TOL_MAG
        assert rel(abs(loopgain.at_hz(f_hz, alone, 1e4)), abs(closed_t(1e4, *values))) > TOL_MAG
    assert rel(loopgain.crossover_hz(f_hz, tv), fc_hz) > TOL_MAG
    assert abs(loopgain.phase_margin_deg(f_hz, tv) - pm_deg) > TOL_PM_DEG
    # T_i alone never falls below rin/ro = 4: it has no crossover at all
    with pytest.raises(LoopGainError, match="never falls through 1"):
        loopgain.crossover_hz(f_hz, ti)


# return ratio

def test_return_ratio_recovers_t_for_any_side_impedances():
    f_hz = np.logspace(1, 8, 71)
    a_loop = 1000 / (1 + 1j * f_hz / 1e3)
    for zo_over_zi in (1e-3, 0.25, 1.0, 4.0, 1e3, 0.5 - 2j):
        tv = a_loop + zo_over_zi
        ti = (a_loop + 1) / zo_over_zi
        t = loopgain.return_ratio(tv, ti)
        assert np.allclose(t, a_loop / (1 + zo_over_zi), rtol=1e-10, atol=0)
        # swapped forward/return in both ratios gives another number
        assert not np.allclose(loopgain.return_ratio(1 / tv, 1 / ti), t, rtol=1e-2)


def test_return_ratio_is_tv_when_ti_is_huge():
    tv = np.array([1000.0, 10 - 5j, 0.1j])
    assert np.allclose(loopgain.return_ratio(tv, np.full(3, 1e15)), tv, rtol=1e-9)


@pytest.mark.parametrize("tv, ti", [
    ([1.0, np.nan], [1.0, 2.0]),
    ([1.0, 2.0], [np.inf, 2.0]),
    ([1.0, 2.0], [1.0]),
    ([-1.0, 3.0], [-1.0, 3.0]),          # T_v + T_i + 2 = 0
    ([], []),
])
def test_return_ratio_refuses(tv, ti):
    with pytest.raises(LoopGainError):
        loopgain.return_ratio(tv, ti)


# phase, crossover, phase margin

def integrator(f_hz, fu_hz):
    return fu_hz / (1j * np.asarray(f_hz))


def test_integrator_crosses_at_its_unity_frequency_with_90_deg():
    f_hz = np.logspace(3, 9, 61)
    t = integrator(f_hz, 2.5e6)
    assert loopgain.crossover_hz(f_hz, t) == pytest.approx(2.5e6, rel=1e-12)
    assert loopgain.phase_margin_deg(f_hz, t) == pytest.approx(90.0, abs=1e-9)
    assert np.allclose(loopgain.phase_deg(t), -90.0)


def test_positive_real_dc_has_phase_zero_and_single_pole_about_90_deg():
    f_hz = np.logspace(0, 8, 161)
    t = 1000 / (1 + 1j * f_hz / 1e3)
    assert loopgain.phase_deg(t)[0] == pytest.approx(0.0, abs=0.1)
    fc_hz = 1e3 * math.sqrt(1000 ** 2 - 1)
    assert loopgain.crossover_hz(f_hz, t) == pytest.approx(fc_hz, rel=1e-4)
    assert loopgain.phase_margin_deg(f_hz, t) == pytest.approx(
        180 - math.degrees(math.atan(fc_hz / 1e3)), abs=0.01)


def test_phase_unwraps_past_minus_180_for_an_unstable_three_pole_loop():
    f_hz = np.logspace(0, 7, 701)
    t = 100 / (1 + 1j * f_hz / 1e3) ** 3
    fc_hz = 1e3 * math.sqrt(100 ** (2 / 3) - 1)
    pm_deg = 180 - 3 * math.degrees(math.atan(fc_hz / 1e3))
    assert pm_deg < 0
    assert loopgain.phase_margin_deg(f_hz, t) == pytest.approx(pm_deg, abs=0.01)
    assert loopgain.phase_deg(t)[-1] == pytest.approx(-270.0, abs=0.1)


@pytest.mark.parametrize("sign", [1, -1])
def test_two_integrators_start_at_minus_180_from_either_side(sign):
    f_hz = np.logspace(2, 8, 601)
    fz_hz = 1e5
    t = integrator(f_hz, 1e6) ** 2 * (1 + 1j * f_hz / fz_hz)
    t[0] = t[0].real + sign * 1e-9j * abs(t[0])    # angle +180 or -180
    assert loopgain.phase_deg(t)[0] == pytest.approx(-180.0, abs=1e-6)
    fc_hz = loopgain.crossover_hz(f_hz, t)
    assert loopgain.phase_margin_deg(f_hz, t) == pytest.approx(
        math.degrees(math.atan(fc_hz / fz_hz)), abs=0.01)


def power_law_sweep(mags, phases_deg=None):
    """Synthetic sweep on 1 kHz .. 10 MHz, one point a decade."""
    f_hz = np.logspace(3, 3 + len(mags) - 1, len(mags))
    phases = np.zeros(len(mags)) if phases_deg is None else np.radians(phases_deg)
    return f_hz, np.asarray(mags, dtype=float) * np.exp(1j * phases)


def log_cross(f0, f1, m0, m1):
    x0, x1 = math.log10(f0), math.log10(f1)
    return 10 ** (x0 - math.log10(m0) * (x1 - x0) / (math.log10(m1) - math.log10(m0)))


def test_crossover_exactly_at_a_point():
    f_hz, t = power_law_sweep([10.0, 1.0, 0.1, 0.01])
    assert loopgain.crossover_hz(f_hz, t) == f_hz[1]


def test_last_point_at_one_is_found_just_above_one_is_refused():
    f_hz, t = power_law_sweep([10.0, 3.0, 1.0])
    assert loopgain.crossover_hz(f_hz, t) == f_hz[-1]
    f_hz, t = power_law_sweep([10.0, 3.0, 1.0001])
    with pytest.raises(LoopGainError, match="never falls through 1"):
        loopgain.crossover_hz(f_hz, t)
    with pytest.raises(LoopGainError, match="never falls through 1"):
        loopgain.phase_margin_deg(f_hz, t)


def test_first_point_must_be_above_one():
    for first in (0.5, 1.0):
        f_hz, t = power_law_sweep([first, 0.1, 0.01])
        with pytest.raises(LoopGainError, match="start above 1"):
            loopgain.crossover_hz(f_hz, t)
    f_hz, t = power_law_sweep([1.0001, 0.1, 0.01])
    assert loopgain.crossover_hz(f_hz, t) == pytest.approx(
        log_cross(f_hz[0], f_hz[1], 1.0001, 0.1), rel=1e-12)


@pytest.mark.parametrize("mags", [[10.0, 0.5, 4.0, 0.25, 0.1],     # deeper dip second
                                  [10.0, 0.1, 4.0, 0.9, 0.5]])     # deeper dip first
def test_crossover_is_the_first_of_two(mags):
    f_hz, t = power_law_sweep(mags)
    assert loopgain.crossover_hz(f_hz, t) == pytest.approx(
        log_cross(f_hz[0], f_hz[1], mags[0], mags[1]), rel=1e-12)


@pytest.mark.parametrize("phases", [[-100, -160, -120, -100, -100],   # first crossing worse
                                    [-100, -110, -150, -175, -175]])  # first crossing better
def test_phase_margin_is_at_the_first_crossing(phases):
    mags = [10.0, 0.5, 4.0, 0.25, 0.1]
    f_hz, t = power_law_sweep(mags, phases)
    fc_hz = log_cross(f_hz[0], f_hz[1], mags[0], mags[1])
    frac = (math.log10(fc_hz) - 3) / 1.0
    expected = 180 + phases[0] + frac * (phases[1] - phases[0])
    assert loopgain.phase_margin_deg(f_hz, t) == pytest.approx(expected, abs=1e-9)


# interpolation

def test_at_hz_interpolates_in_log_f_and_refuses_outside():
    f_hz = np.logspace(1, 7, 121)
    t = 1000 / (1 + 1j * f_hz / 1e3)
    assert loopgain.at_hz(f_hz, t, f_hz[40]) == pytest.approx(t[40], rel=1e-12)
    for f in (1.7e2, 1e3, 2.2e5):
        got, want = loopgain.at_hz(f_hz, t, f), 1000 / (1 + 1j * f / 1e3)
        assert rel(abs(got), abs(want)) < 1e-3
        assert cmath.phase(got) == pytest.approx(cmath.phase(want), abs=1e-3)
    assert loopgain.at_hz(f_hz, t, f_hz[0]) == pytest.approx(t[0], rel=1e-12)
    assert loopgain.at_hz(f_hz, t, f_hz[-1]) == pytest.approx(t[-1], rel=1e-12)
    for f in (f_hz[0] * (1 - 1e-9), f_hz[-1] * (1 + 1e-9), float("nan"), 0.0):
        with pytest.raises(LoopGainError):
            loopgain.at_hz(f_hz, t, f)


def test_at_hz_follows_the_unwrapped_phase():
    f_hz = np.logspace(0, 7, 701)
    t = 100 / (1 + 1j * f_hz / 1e3) ** 3
    want = 100 / (1 + 1j * 2e5 / 1e3) ** 3
    got = loopgain.at_hz(f_hz, t, 2e5)
    assert rel(got, want) < 1e-3


@pytest.mark.parametrize("f_hz, t", [
    ([1e3], [10.0]),                              # a single frequency point
    ([1e3, 1e4], [10.0]),                         # lengths differ
    ([1e4, 1e3], [10.0, 0.1]),                    # frequencies falling
    ([1e3, 1e3], [10.0, 0.1]),                    # a frequency twice
    ([0.0, 1e3], [10.0, 0.1]),
    ([1e3, 1e4], [10.0, np.nan]),
    ([1e3, 1e4], [10.0, 0.0]),
])
def test_sweep_refusals(f_hz, t):
    for func in (loopgain.crossover_hz, loopgain.phase_margin_deg):
        with pytest.raises(LoopGainError):
            func(f_hz, t)
    with pytest.raises(LoopGainError):
        loopgain.at_hz(f_hz, t, 2e3)


# data file

def data_text(f_hz, vr, vf, ir, i_f, header=None, end=True):
    """A data file as deck_lines' wrdata and end line write it."""
    names = header or ["frequency"] + loopgain.columns()
    lines = [" " + "  ".join(names)]
    for row in zip(f_hz, vr, vf, ir, i_f):
        values = [row[0]] + [x for z in row[1:] for x in (z.real, z.imag)]
        lines.append(" " + "  ".join(f"{x:.15e}" for x in values))
    if end:
        lines.append(loopgain.END_LINE.format(len(f_hz)))
    return "\n".join(lines) + "\n"


def good_vectors(n=5):
    f_hz = np.logspace(1, 1 + n - 1, n)
    vf = 1e-3 * (1 + 1j * f_hz / 1e3)
    ir = 2.0 - 0.5j + 0 * f_hz
    return f_hz, -(40 + 1j) * vf, vf, ir * (3 - 1j), ir


def test_parse_reads_tv_and_ti(tmp_path):
    path = tmp_path / "lg.txt"
    path.write_text(data_text(*good_vectors()))
    f_hz, tv, ti = loopgain.parse(path)
    assert np.allclose(f_hz, np.logspace(1, 5, 5), rtol=1e-14)
    assert np.allclose(tv, 40 + 1j, rtol=1e-12)
    assert np.allclose(ti, -(3 - 1j), rtol=1e-12)


def garble(text, kind):
    lines = text.splitlines()
    if kind == "text_line":
        lines.insert(3, " this is not a number line")
    elif kind == "word_in_row":
        lines[2] = lines[2].replace(lines[2].split()[3], "abc")
    elif kind == "nan":
        lines[2] = lines[2].replace(lines[2].split()[3], "nan")
    elif kind == "inf":
        lines[3] = lines[3].replace(lines[3].split()[5], "-inf")
    elif kind == "missing_field":
        lines[2] = " ".join(lines[2].split()[:-1])
    elif kind == "missing_column":
        lines[0] = lines[0].replace("lg_if_im", "")
    elif kind == "no_end_line":
        lines = lines[:-1]
    elif kind == "cut_short":
        lines = lines[:3] + lines[-1:]
    elif kind == "single_point":
        lines = [lines[0], lines[1], loopgain.END_LINE.format(1)]
    elif kind == "empty":
        lines = []
    elif kind == "falling_frequency":
        lines[2], lines[3] = lines[3], lines[2]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("kind", ["text_line", "word_in_row", "nan", "inf", "missing_field",
                                  "missing_column", "no_end_line", "cut_short", "single_point",
                                  "empty", "falling_frequency"])
def test_parse_refuses_garbled(tmp_path, kind):
    path = tmp_path / "lg.txt"
    path.write_text(garble(data_text(*good_vectors()), kind))
    with pytest.raises(LoopGainError):
        loopgain.parse(path)


def test_parse_refuses_a_missing_file(tmp_path):
    with pytest.raises(LoopGainError, match="no loop gain data file"):
        loopgain.parse(tmp_path / "absent.txt")


@pytest.mark.parametrize("which", [2, 4])     # v_forward, i_forward zero at one point
def test_parse_refuses_a_zero_forward_side(tmp_path, which):
    vectors = list(good_vectors())
    vectors[which] = vectors[which].copy()
    vectors[which][2] = 0
    path = tmp_path / "lg.txt"
    path.write_text(data_text(*vectors))
    with pytest.raises(LoopGainError, match="ideal side"):
        loopgain.parse(path)


def test_parse_reads_its_own_prefix_only(tmp_path):
    path = tmp_path / "lg.txt"
    path.write_text(data_text(*good_vectors()))
    with pytest.raises(LoopGainError, match="header"):
        loopgain.parse(path, prefix="lg2")


# deck refusals

@pytest.mark.parametrize("args, kw", [
    (("fv", "fv", "fi", "ri", 10, 1e8), {}),          # a node twice
    (("fv", "rv", "fi", "0", 10, 1e8), {}),           # ground
    (("f v", "rv", "fi", "ri", 10, 1e8), {}),
    (("fv", "rv", "fi", "ri", 1e8, 10), {}),          # stop below start
    (("fv", "rv", "fi", "ri", 0, 1e8), {}),
    (("fv", "rv", "fi", "ri", 10, float("inf")), {}),
    (("fv", "rv", "fi", "ri", 10, 1e8), {"points_per_decade": 0}),
    (("fv", "rv", "fi", "ri", 10, 1e8), {"prefix": "LG"}),
    (("fv", "rv", "fi", "ri", 10, 1e8), {"data_file": "a b.txt"}),
])
def test_deck_lines_refuses(args, kw):
    with pytest.raises(LoopGainError):
        loopgain.deck_lines(*args, **kw)
