# =============================================================================
# test_measure.py  known-answer tests of the waveform measurements
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

def test_read_transient():
    t, vectors = measure.read_wrdata(CASES / "wrdata_tran.txt", ["v(a)", "V(b)"])
    assert t.tolist() == [0, 1e-9, 2e-9, 3e-9]
    assert vectors["v(a)"].tolist() == [0, 1.8, 1.8, 0]
    assert vectors["v(b)"].tolist() == [0.8, 0.9, 1.25, 1.3]


def test_read_complex():
    f, vectors = measure.read_wrdata(CASES / "wrdata_ac.txt", ["v(x)", "i(vlg)"], complex_values=True)
    assert f.tolist() == [1e3, 1e6, 1e9]
    assert vectors["v(x)"][1] == 0.5 - 0.5j
    assert vectors["i(vlg)"][2] == 7e-4 - 1e-4j


@pytest.mark.parametrize("name", [
    "absent.txt", "wrdata_empty.txt", "wrdata_short.txt", "wrdata_truncated.txt",
    "wrdata_garbled.txt", "wrdata_nan.txt", "wrdata_noheader.txt", "wrdata_swapped.txt",
    "wrdata_backwards.txt",
])
def test_read_bad_file(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name, ["v(a)", "v(b)"])


def test_read_real_as_complex():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "wrdata_tran.txt", ["v(a)", "v(b)"], complex_values=True)


# -----------------------------------------------------------------------------
# Clock edges
# -----------------------------------------------------------------------------

def clock():
    # 0.6 to 1.8 V, rising over 0.2 ns at 50 ns and 150 ns, falling over 0.4 ns at 97.5 ns
    corners = np.array([0, 50, 50.2, 97.5, 97.9, 150, 150.2, 200]) * NS
    levels = [0.6, 0.6, 1.8, 1.8, 0.6, 0.6, 1.8, 1.8]
    t = np.arange(0, 200.01, 0.05) * NS
    return t, np.interp(t, corners, levels)


def test_crossing_rise_and_fall():
    t, v = clock()
    assert measure.crossing_time(t, v, "rise") == pytest.approx(50.1 * NS, abs=1e-14)
    assert measure.crossing_time(t, v, "fall") == pytest.approx(97.7 * NS, abs=1e-14)
    assert measure.crossing_time(t, v, "rise", after=60 * NS) == pytest.approx(150.1 * NS, abs=1e-14)


def test_crossing_given_swing():
    t, v = clock()
    time = measure.crossing_time(t, v, "rise", low=0.0, high=1.8)
    assert time == pytest.approx(50.05 * NS, abs=1e-14)


def test_crossing_fails():
    t, v = clock()
    with pytest.raises(MeasureError):
        measure.crossing_time(t, v, "falling")
    with pytest.raises(MeasureError):
        measure.crossing_time(t, v, "fall", after=100 * NS)
    with pytest.raises(MeasureError):
        measure.crossing_time(t, np.full_like(t, 1.8), "rise")


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

TAU = 2 * NS
START = 50.1 * NS


def exponential(v0, v1):
    t = np.arange(0, 150, 0.001) * NS
    rise = np.clip(t - START, 0, None)
    return t, v1 + (v0 - v1) * np.exp(-rise / TAU)


@pytest.mark.parametrize("v0, v1", [(0.8, 1.3), (1.3, 0.8)])
def test_settle_exponential(v0, v1):
    t, v = exponential(v0, v1)
    expected = TAU * math.log(0.5 / 150e-6)
    assert measure.settle_time(t, v, START, v1, 150e-6) == pytest.approx(expected, rel=1e-4)


def test_settle_from_above():
    t = np.arange(0, 150, 0.001) * NS
    v = 1.3 + 0.002 * np.exp(-np.clip(t - START, 0, None) / TAU)
    expected = TAU * math.log(0.002 / 150e-6)
    assert measure.settle_time(t, v, START, 1.3, 150e-6) == pytest.approx(expected, rel=1e-4)


def test_settle_takes_last_exit():
    # in the band at 10 ns, out again from 23.75 ns, back in at 36.25 ns
    t = np.array([0, 10, 20, 30, 40, 50]) * NS
    v = np.array([0.8, 1.3, 1.3, 1.3004, 1.3, 1.3])
    assert measure.settle_time(t, v, 0.0, 1.3, 150e-6) == pytest.approx(36.25 * NS, rel=1e-9)


def test_settle_fails():
    t, v = exponential(0.8, 1.3)
    with pytest.raises(MeasureError):
        measure.settle_time(t, v + 0.01, START, 1.3, 150e-6)
    with pytest.raises(MeasureError):
        measure.settle_time(t, v + np.where(t > 140 * NS, 1e-3, 0), START, 1.3, 150e-6)
    with pytest.raises(MeasureError):
        measure.settle_time(t, v, 100 * NS, 1.3, 150e-6)
    with pytest.raises(MeasureError):
        measure.settle_time(t, np.full_like(t, 1.3), START, 1.3, 150e-6)


# -----------------------------------------------------------------------------
# Peak overshoot
# -----------------------------------------------------------------------------

def test_peak_overshoot_known():
    t = np.array([0, 50, 55, 60, 70, 350]) * NS
    v = np.array([0.8, 0.8, 1.39, 1.35, 1.28, 1.3])
    assert measure.peak_overshoot(t, v, 50 * NS, 1.3, 0.5) == pytest.approx(18.0, rel=1e-9)


def test_peak_overshoot_falling_step():
    t = np.array([0, 50, 55, 60, 350]) * NS
    v = np.array([1.3, 1.3, 0.75, 0.82, 0.8])
    assert measure.peak_overshoot(t, v, 50 * NS, 0.8, -0.5) == pytest.approx(10.0, rel=1e-9)


def test_peak_overshoot_ignores_earlier_samples():
    t = np.array([0, 40, 50, 55, 350]) * NS
    v = np.array([0.8, 1.6, 0.8, 1.31, 1.3])
    assert measure.peak_overshoot(t, v, 50 * NS, 1.3, 0.5) == pytest.approx(2.0, rel=1e-9)


def test_peak_overshoot_fails():
    t = np.array([0, 50, 55, 350]) * NS
    v = np.array([0.8, 0.8, 1.35, 1.3])
    with pytest.raises(MeasureError):
        measure.peak_overshoot(t, v, 50 * NS, 1.3, 0.0)
    with pytest.raises(MeasureError):
        measure.peak_overshoot(t, v, 340 * NS, 1.3, 0.5)


# -----------------------------------------------------------------------------
# Residual overshoot
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("peak, expected", [(1.3010, 0.2), (1.2990, -0.2)])
def test_overshoot_signed(peak, expected):
    t = np.array([0, 50, 80.1, 350]) * NS
    v = np.array([0.8, 0.8, peak, 1.3])
    assert measure.residual_overshoot(t, v, 80.1 * NS, 350 * NS, 0.5) == pytest.approx(expected, rel=1e-9)


def test_overshoot_fails():
    t = np.array([0, 50, 80.1, 350]) * NS
    v = np.array([0.8, 0.8, 1.301, 1.3])
    with pytest.raises(MeasureError):
        measure.residual_overshoot(t, v, 80.1 * NS, 360 * NS, 0.5)
    with pytest.raises(MeasureError):
        measure.residual_overshoot(t, v, 350 * NS, 80.1 * NS, 0.5)
    with pytest.raises(MeasureError):
        measure.residual_overshoot(t, v, 80.1 * NS, 350 * NS, 0.0)


# -----------------------------------------------------------------------------
# Code choice
# -----------------------------------------------------------------------------

def test_choose_by_magnitude():
    assert measure.choose_code({0: -0.5, 1: 0.3, 2: -0.05, 3: 0.2}) == 2
    assert measure.choose_code({0: -0.01, 1: 0.02}) == 0


def test_choose_best_first_and_last():
    values = [0.01, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8]
    assert measure.choose_code(dict(enumerate(values))) == 0
    assert measure.choose_code(dict(enumerate(reversed(values)))) == 7
    assert measure.choose_code(dict(reversed(list(enumerate(values))))) == 0


def test_choose_tie_goes_low():
    assert measure.choose_code({4: 0.02, 3: -0.02}) == 3
    assert measure.choose_code({3: 0.02005, 4: -0.02}) == 3
    assert measure.choose_code({3: 0.0202, 4: -0.02}) == 4
    assert measure.choose_code({4: -0.02, 3: 0.0202}) == 4


def test_choose_fails():
    with pytest.raises(MeasureError):
        measure.choose_code({})
    with pytest.raises(MeasureError):
        measure.choose_code({0: 0.1, 1: float("nan")})


# -----------------------------------------------------------------------------
# Code choice under noise
# -----------------------------------------------------------------------------

# Each code adds two draws of sigma, so the two codes' difference has rms
# 2 sigma, and the nearer code wins in Phi(0.1 / (2 * 0.05)) = 84.13% of trials.
PHI_ONE = 84.134


@pytest.mark.parametrize("overshoot", [
    {0: 1.2, 1: 1.1}, {1: 1.1, 0: 1.2}, {0: 1.1, 1: 1.2}, {0: -1.2, 1: -1.1}, {5: -1.1, 2: -1.2},
])
def test_noise_agreement_known(overshoot):
    assert measure.choice_agreement(overshoot, 0.05, 20000, 7) == pytest.approx(PHI_ONE, abs=1.2)


def test_noisy_choices_codes():
    chosen = measure.noisy_choices({5: 1.1, 2: 1.2}, 0.05, 20000, 7)
    assert chosen.shape == (20000,)
    assert set(chosen.tolist()) == {2, 5}
    assert np.mean(chosen == 5) * 100 == pytest.approx(PHI_ONE, abs=1.2)


def test_noisy_choices_without_noise():
    assert set(measure.noisy_choices({0: -0.5, 1: 0.3, 2: -0.05}, 0.0, 50, 1).tolist()) == {2}
    assert set(measure.noisy_choices({4: 0.02, 3: -0.02}, 0.0, 50, 1).tolist()) == {3}
    assert measure.choice_agreement({0: 0.4, 1: 0.2}, 0.0, 50, 1) == 100.0


def test_noisy_choices_seeded():
    overshoot = {0: 0.3, 1: 0.1, 2: -0.2}
    first = measure.noisy_choices(overshoot, 0.2, 500, 3)
    assert np.array_equal(first, measure.noisy_choices(overshoot, 0.2, 500, 3))
    assert not np.array_equal(first, measure.noisy_choices(overshoot, 0.2, 500, 4))


def test_noisy_choices_fail():
    with pytest.raises(MeasureError):
        measure.noisy_choices({}, 0.1, 10, 1)
    with pytest.raises(MeasureError):
        measure.noisy_choices({0: 0.1, 1: float("nan")}, 0.1, 10, 1)
    with pytest.raises(MeasureError):
        measure.noisy_choices({0: 0.1}, -0.1, 10, 1)
    with pytest.raises(MeasureError):
        measure.noisy_choices({0: 0.1}, float("nan"), 10, 1)
    with pytest.raises(MeasureError):
        measure.noisy_choices({0: 0.1}, 0.1, 0, 1)


# -----------------------------------------------------------------------------
# Set of picked codes, reading margin, worst code
# -----------------------------------------------------------------------------

def test_picked_codes_far_apart():
    assert measure.picked_codes({3: 0.5, 4: 0.002, 5: -0.5}, 0.003, 1000, 1) == {4: 1000}


def test_picked_codes_near_equal():
    picked = measure.picked_codes({2: 1.2, 5: 1.1}, 0.05, 20000, 7)
    assert list(picked) == [2, 5]
    assert sum(picked.values()) == 20000
    assert 100 * picked[5] / 20000 == pytest.approx(PHI_ONE, abs=1.2)


def test_picked_codes_both_orders():
    assert measure.picked_codes({3: 0.01, 4: 0.5}, 0.01, 1000, 1) == {3: 1000}
    assert measure.picked_codes({3: 0.5, 4: 0.01}, 0.01, 1000, 1) == {4: 1000}
    assert measure.picked_codes({4: 0.01, 3: 0.5}, 0.01, 1000, 1) == {4: 1000}


def test_picked_codes_three_apart():
    picked = measure.picked_codes({3: 0.006, 4: 0.0, 5: -0.006}, 0.003, 1000, 1)
    assert list(picked) == [3, 4, 5]
    assert picked[4] > picked[3] and picked[4] > picked[5]


@pytest.mark.parametrize("overshoot, reading_rms, trials", [
    ({}, 0.1, 10), ({0: 0.1, 1: float("nan")}, 0.1, 10), ({"3": 0.1, "4": 0.2}, 0.1, 10),
    ({0.5: 0.1}, 0.1, 10), ({0: 0.1, 1: 0.2}, float("nan"), 10), ({0: 0.1, 1: 0.2}, 0.1, 0),
])
def test_picked_codes_fail(overshoot, reading_rms, trials):
    with pytest.raises(MeasureError):
        measure.picked_codes(overshoot, reading_rms, trials, 1)


def test_reading_margin_known():
    readings = {3: 0.0114, 4: 0.0026, 5: -0.0061}
    assert measure.reading_margin(readings, 4, 0.001) == pytest.approx(8.7, rel=1e-9)
    mirrored = {3: -0.0061, 4: 0.0026, 5: 0.0114}
    assert measure.reading_margin(mirrored, 4, 0.001) == pytest.approx(8.7, rel=1e-9)


def test_reading_margin_neighbours_only():
    readings = {2: 5.0, 3: 0.01, 4: 0.0, 5: -0.02, 6: 9.0}
    assert measure.reading_margin(readings, 4, 0.005) == pytest.approx(2.0, rel=1e-9)
    assert measure.reading_margin({0: 0.03, 1: 0.01, 2: 0.0}, 0, 0.01) == pytest.approx(2.0, rel=1e-9)
    assert measure.reading_margin({5: 0.0, 6: 0.01, 7: 0.04}, 7, 0.01) == pytest.approx(3.0, rel=1e-9)


@pytest.mark.parametrize("readings, code, reading_rms", [
    ({}, 4, 0.001), ({4: 0.0}, 4, 0.001), ({3: 0.01, 5: 0.02}, 3, 0.001), ({3: 0.01, 4: 0.0}, 5, 0.001),
    ({3: float("nan"), 4: 0.0, 5: 0.01}, 4, 0.001), ({3: 0.01, 4: 0.0}, 4, 0.0),
    ({3: 0.01, 4: 0.0}, 4, float("nan")), ({"3": 0.01, "4": 0.0}, "4", 0.001),
])
def test_reading_margin_fails(readings, code, reading_rms):
    with pytest.raises(MeasureError):
        measure.reading_margin(readings, code, reading_rms)


def test_worst_code_both_orders():
    assert measure.worst_code({3: 38.4, 4: 39.5, 5: 40.7}) == 5
    assert measure.worst_code({3: 40.7, 4: 39.5, 5: 38.4}) == 3
    assert measure.worst_code({5: 40.7, 4: 39.5, 3: 38.4}) == 5
    assert measure.worst_code({4: 39.5, 5: 39.5}) == 4
    assert measure.worst_code({5: 39.5, 4: 39.5}) == 4


def test_worst_code_fails():
    with pytest.raises(MeasureError):
        measure.worst_code({})
    with pytest.raises(MeasureError):
        measure.worst_code({4: 39.5, 5: float("nan")})


# -----------------------------------------------------------------------------
# Loop gain
# -----------------------------------------------------------------------------

A0 = 3e4
F1 = 5e3
F2 = 300e6
FREQ = np.logspace(3, 10, 7 * 50 + 1)


def two_pole(f):
    s = 1j * f
    return A0 / ((1 + s / F1) * (1 + s / F2))


def two_pole_answer():
    # |T| = 1 solved as a quadratic in f^2
    a, b, c = 1 / (F1 * F2) ** 2, 1 / F1**2 + 1 / F2**2, 1 - A0**2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / F1) + math.atan(crossover / F2))
    return crossover, margin


def injections(loop, f):
    """Node voltages and currents of both runs for a loop of true gain `loop`.

    The y side is a source -G vx behind Z1 (the capacitor network), the x side
    is Z2 (the amplifier's input), and loop = G Z2/(Z1 + Z2).
    """
    s = 2j * np.pi * f
    z1 = 1 / (s * 1.5e-12) + 200.0
    z2 = 1 / (s * 0.2e-12)
    gain = loop * (z1 + z2) / z2

    vx = 1 / (1 + gain + z1 / z2)
    vy = vx - 1

    node = 1 / (1 / z2 + (1 + gain) / z1)
    ix = node / z2
    iy = -(1 + gain) * node / z1
    return vx, vy, ix, iy


def test_double_injection_recovers_loop():
    loop = two_pole(FREQ)
    recovered = measure.double_injection(*injections(loop, FREQ))
    assert np.allclose(recovered, loop, rtol=1e-9)


def test_phase_margin_two_pole():
    crossover, margin = two_pole_answer()
    loop = measure.double_injection(*injections(two_pole(FREQ), FREQ))
    found_crossover, found_margin = measure.phase_margin(FREQ, loop)
    assert found_crossover == pytest.approx(crossover, rel=2e-3)
    assert found_margin == pytest.approx(margin, abs=0.1)
    assert 60 < margin < 66


def test_voltage_injection_alone_misleads():
    # the switch resistance in Z1 lifts Tv back over 0 dB at high frequency
    vx, vy, ix, iy = injections(two_pole(FREQ), FREQ)
    with pytest.raises(MeasureError):
        measure.phase_margin(FREQ, -vy / vx)


def test_second_crossover_fails():
    s = 1j * FREQ
    f0 = 1e9
    peak = (s**2 + 2 * 0.5 * f0 * s + f0**2) / (s**2 + 2 * 0.01 * f0 * s + f0**2)
    loop = two_pole(FREQ) * peak
    assert len(measure.unity_crossings(FREQ, loop)) == 3
    with pytest.raises(MeasureError):
        measure.phase_margin(FREQ, loop)


def test_loop_gain_fails():
    loop = two_pole(FREQ)
    with pytest.raises(MeasureError):
        measure.phase_margin(FREQ, -loop)
    with pytest.raises(MeasureError):
        measure.phase_margin(FREQ, 1 / loop)
    with pytest.raises(MeasureError):
        measure.phase_margin(FREQ, np.full(FREQ.size, 1e4 + 0j))
    with pytest.raises(MeasureError):
        measure.phase_margin(FREQ[::-1], loop)


# -----------------------------------------------------------------------------
# Residues
# -----------------------------------------------------------------------------

def residue_record():
    t = np.linspace(0, 400 * NS, 4001)
    v = np.select([t < 100 * NS, t < 200 * NS, t < 300 * NS], [0.9, 1.3012, 0.5004], 0.9008)
    return t, v


def test_residue_error_known():
    t, v = residue_record()
    error, mean = measure.residue_error(t, v, [150 * NS, 250 * NS, 350 * NS], [1.3, 0.5, 0.9], 0.8)
    assert mean == pytest.approx(0.8e-3, abs=1e-9)
    assert error == pytest.approx(0.4e-3 / 0.8 * 100, rel=1e-6)


def test_residue_error_both_orders():
    t, v = residue_record()
    forward = measure.residue_error(t, v, [150 * NS, 250 * NS], [1.3, 0.5], 0.8)
    backward = measure.residue_error(t, v, [250 * NS, 150 * NS], [0.5, 1.3], 0.8)
    assert forward == pytest.approx(backward)
    assert forward[0] == pytest.approx(0.4e-3 / 0.8 * 100, rel=1e-6)


def test_residue_error_sign_of_mean():
    t, v = residue_record()
    _, mean = measure.residue_error(t, -v, [150 * NS, 250 * NS], [-1.3, -0.5], 0.8)
    assert mean == pytest.approx(-0.8e-3, abs=1e-9)


@pytest.mark.parametrize("times, ideal, scale", [
    ([150 * NS, 250 * NS], [1.3], 0.8),
    ([150 * NS], [1.3], 0.8),
    ([150 * NS, 450 * NS], [1.3, 0.9], 0.8),
    ([150 * NS, 250 * NS], [1.3, 0.5], 0.0),
])
def test_residue_error_fails(times, ideal, scale):
    t, v = residue_record()
    with pytest.raises(MeasureError):
        measure.residue_error(t, v, times, ideal, scale)
