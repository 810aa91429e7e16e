"""Measurement tests."""

import math
import subprocess

import numpy as np
import pytest
from scipy import optimize

from zapnotch import measure
from zapnotch.measure import MeasureError

F0 = 1e6
W0 = 2 * math.pi * F0


def biquad(freq, high, middle, low, q=2.0, f0=F0):
    """(high s^2 + middle w0 s + low w0^2) / (s^2 + w0 s / q + w0^2) at s = j 2 pi freq."""
    s = 2j * np.pi * np.asarray(freq, dtype=float) / (2 * np.pi * f0)
    return (high * s**2 + middle * s + low) / (s**2 + s / q + 1)


def log_sweep(start, stop, per_decade):
    count = int(round(per_decade * math.log10(stop / start))) + 1
    return np.geomspace(start, stop, count)


def uneven_times(stop, count, seed=1):
    """Strictly increasing sample times from 0 to stop with jittered steps."""
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count - 1)
    return np.concatenate(([0.0], np.cumsum(steps) / steps.sum() * stop))


# Notch depth and frequency

def notch_reference(high, middle, low):
    magnitude = lambda f: abs(biquad(f, high, middle, low))
    best = optimize.minimize_scalar(magnitude, bounds=(0.8 * F0, 1.25 * F0), method="bounded",
                                    options={"xatol": 1e-6})
    passband = min(magnitude(50e3), magnitude(4e6))
    return best.x, 20 * math.log10(passband / best.fun)


def notch_sweep(high, middle, low, center):
    coarse = log_sweep(10e3, 10e6, 20)
    fine = center * (1 + 0.0005 * np.arange(-40, 41))
    return measure.merge_sweeps((coarse, biquad(coarse, high, middle, low)),
                                (fine, biquad(fine, high, middle, low)))


@pytest.mark.parametrize("high, low", [(1.0, 1.0), (1.0, 0.8), (0.8, 1.0)])
def test_notch_depth_and_frequency(high, low):
    middle = 0.02
    center, expected = notch_reference(high, middle, low)
    freq, gain = notch_sweep(high, middle, low, center)
    assert measure.notch_depth_db(freq, gain) == pytest.approx(expected, abs=0.05)
    assert measure.notch_depth_db(freq, np.abs(gain)) == pytest.approx(expected, abs=0.05)
    assert measure.notch_frequency(freq, gain) == pytest.approx(center, rel=2e-4)


def test_notch_depth_takes_lower_passband_side():
    # An ideal notch with Q = 2 and Qz = 50 has a gain of Q / Qz at the minimum
    freq, gain = notch_sweep(1.0, 0.02, 1.0, F0)
    passband = min(abs(biquad(50e3, 1, 0.02, 1)), abs(biquad(4e6, 1, 0.02, 1)))
    assert measure.notch_depth_db(freq, gain) == pytest.approx(
        20 * math.log10(passband / 0.04), abs=0.05)
    for high, low in ((1.0, 0.8), (0.8, 1.0)):
        center, expected = notch_reference(high, 0.02, low)
        freq, gain = notch_sweep(high, 0.02, low, center)
        sides = abs(biquad(50e3, high, 0.02, low)), abs(biquad(4e6, high, 0.02, low))
        depth = measure.notch_depth_db(freq, gain)
        assert depth == pytest.approx(expected, abs=0.05)
        assert depth + 20 * math.log10(max(sides) / min(sides)) > expected + 1.0


def test_notch_refinement_between_points():
    center = F0 * 1.0002
    freq = F0 * (1 + 0.0005 * np.arange(-200, 201))
    freq = np.concatenate((log_sweep(10e3, 0.8e6, 20), freq, log_sweep(1.2e6, 10e6, 20)))
    gain = biquad(freq, 1, 0.02, 1, f0=center)
    assert measure.notch_frequency(freq, gain) == pytest.approx(center, rel=5e-5)


def test_notch_without_minimum_in_band_fails():
    freq = log_sweep(10e3, 10e6, 50)
    lowpass = biquad(freq, 0, 0, 1, q=0.5)
    with pytest.raises(MeasureError, match="no minimum"):
        measure.notch_depth_db(freq, lowpass)
    with pytest.raises(MeasureError, match="no minimum"):
        measure.notch_frequency(freq, lowpass)


@pytest.mark.parametrize("function", [measure.notch_depth_db, measure.notch_frequency,
                                      measure.allpass_deviation_db])
def test_frequency_functions_reject_bad_input(function):
    freq = log_sweep(10e3, 10e6, 50)
    gain = biquad(freq, 1, 0.02, 1)
    with pytest.raises(MeasureError):
        function([], [])
    with pytest.raises(MeasureError):
        function(freq, gain[:-1])
    broken = gain.copy()
    broken[40] = np.nan
    with pytest.raises(MeasureError):
        function(freq, broken)
    with pytest.raises(MeasureError):
        function(freq[::-1], gain[::-1])
    with pytest.raises(MeasureError):
        function(freq[freq > 100e3], gain[freq > 100e3])
    with pytest.raises(MeasureError):
        function(freq, gain, low=4e6, high=50e3)
    with pytest.raises(MeasureError):
        function(None, gain)


# All-pass flatness

def test_allpass_deviation_known_rolloff():
    freq = log_sweep(10e3, 10e6, 100)
    allpass = biquad(freq, 1, -0.5, 1)
    assert measure.allpass_deviation_db(freq, allpass) == pytest.approx(0, abs=1e-9)
    rolled = allpass / (1 + 1j * freq / 8e6)
    assert measure.allpass_deviation_db(freq, rolled) == pytest.approx(
        10 * math.log10(1.25), abs=1e-3)
    assert measure.allpass_deviation_db(freq, 1.05 * allpass) == pytest.approx(
        20 * math.log10(1.05), abs=1e-9)


@pytest.mark.parametrize("peak, dip", [(0.5, 1.2), (1.2, 0.5)])
def test_allpass_deviation_takes_larger_of_peak_and_dip(peak, dip):
    freq = log_sweep(10e3, 100e6, 100)
    x = np.log10(freq)
    level = (peak * np.exp(-((x - x[130]) / 0.1) ** 2)
             - dip * np.exp(-((x - x[230]) / 0.1) ** 2)
             + 5.0 * np.exp(-((x - x[350]) / 0.1) ** 2))
    deviation = measure.allpass_deviation_db(freq, 10 ** (level / 20))
    assert deviation == pytest.approx(max(peak, dip), abs=1e-6)


def test_band_edges_interpolate_in_log_frequency():
    freq = [10e3, 100e3, 1e6, 4e6, 10e6]
    level = np.array([4.0, 0.0, 0.1, 0.1, 0.1])
    expected = 4.0 * (1 - math.log10(5))
    assert measure.allpass_deviation_db(freq, 10 ** (level / 20)) == pytest.approx(expected)


# Pole frequency and Q

@pytest.mark.parametrize("q", [2.0, 0.7, 5.0])
def test_pole_frequency_and_q(q):
    freq = log_sweep(10e3, 100e6, 100)
    vx = biquad(freq, 0, 0, 1, q=q)
    pole, found_q = measure.pole_frequency_and_q(freq, vx)
    assert pole == pytest.approx(F0, rel=5e-3)
    assert found_q == pytest.approx(q, rel=5e-3)
    pole, found_q = measure.pole_frequency_and_q(freq, np.abs(vx))
    assert found_q == pytest.approx(q, rel=5e-3)


def test_pole_frequency_shifted():
    freq = log_sweep(10e3, 100e6, 40)
    pole, q = measure.pole_frequency_and_q(freq, 3e-3 * biquad(freq, 0, 0, 1, q=2, f0=1.37e6))
    assert pole == pytest.approx(1.37e6, rel=5e-3)
    assert q == pytest.approx(2, rel=5e-3)


def test_pole_q_fails_when_a_3db_point_is_outside():
    freq = log_sweep(10e3, 100e6, 100)
    vx = biquad(freq, 0, 0, 1, q=2)
    keep = freq < 1.15e6
    with pytest.raises(MeasureError, match="upper"):
        measure.pole_frequency_and_q(freq[keep], vx[keep])
    keep = freq > 0.85e6
    with pytest.raises(MeasureError, match="lower"):
        measure.pole_frequency_and_q(freq[keep], vx[keep])
    keep = freq < 0.9e6
    with pytest.raises(MeasureError, match="edge"):
        measure.pole_frequency_and_q(freq[keep], vx[keep])
    with pytest.raises(MeasureError):
        measure.pole_frequency_and_q(freq[:2], vx[:2])
    with pytest.raises(MeasureError):
        measure.pole_frequency_and_q(freq, np.where(freq > 3e6, np.inf, vx))


# Settling

def first_order(t, t_start, initial, final, tau):
    elapsed = np.clip(t - t_start, 0, None)
    return final + (initial - final) * np.exp(-elapsed / tau)


@pytest.mark.parametrize("initial, final", [(0.0, 2e-6), (5e-6, 2e-6), (-1.0, -3.0)])
def test_settle_time_first_order(initial, final):
    tau = 0.5e-6
    t = uneven_times(40e-6, 8000)
    y = first_order(t, 2e-6, initial, final, tau)
    band = 0.01 * abs(final)
    expected = tau * math.log(abs(initial - final) / band)
    assert measure.settle_time(t, y, 2e-6, band, final=final) == pytest.approx(expected, rel=1e-3)
    assert measure.settle_time(t, y, 2e-6, band, final_window=5e-6) == pytest.approx(
        expected, rel=1e-3)


def test_settle_time_counts_the_last_exit():
    # A bump out of the band at 10 us, on the low side, after the first entry
    t = np.linspace(0, 40e-6, 40001)
    y = first_order(t, 1e-6, 0, 1, 0.2e-6) - 0.03 * np.exp(-((t - 10e-6) / 0.5e-6) ** 2)
    settled = measure.settle_time(t, y, 1e-6, 0.01, final=1.0)
    expected = 10e-6 + 0.5e-6 * math.sqrt(math.log(3)) - 1e-6
    assert settled == pytest.approx(expected, rel=1e-3)


def test_settle_time_zero_when_never_leaving():
    t = np.linspace(0, 10e-6, 101)
    y = np.full(t.size, 1.0) + 0.001 * np.sin(t * 1e6)
    assert measure.settle_time(t, y, 1e-6, 0.01, final=1.0) == 0.0


def test_settle_time_failures():
    t = np.linspace(0, 10e-6, 1001)
    y = first_order(t, 1e-6, 0, 1, 0.5e-6)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.settle_time(t, y, 12e-6, 0.01, final=1.0)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.settle_time(t, y, -1e-6, 0.01, final=1.0)
    with pytest.raises(MeasureError, match="never settles"):
        measure.settle_time(t, t * 2e5, 1e-6, 0.01, final=1.0)
    slow = first_order(t, 1e-6, 0, 1, 1.85e-6)
    with pytest.raises(MeasureError, match="still be moving"):
        measure.settle_time(t, slow, 1e-6, 0.01, final=1.0)
    with pytest.raises(MeasureError, match="longer than the record"):
        measure.settle_time(t, y, 1e-6, 0.01, final_window=20e-6)
    with pytest.raises(MeasureError, match="exactly one"):
        measure.settle_time(t, y, 1e-6, 0.01)
    with pytest.raises(MeasureError):
        measure.settle_time(t, y, 1e-6, 0.0, final=1.0)
    with pytest.raises(MeasureError):
        measure.settle_time([], [], 0, 0.01, final=1.0)
    with pytest.raises(MeasureError):
        measure.settle_time(t, np.where(t > 5e-6, np.nan, y), 1e-6, 0.01, final=1.0)


# Crossings

def pulse(t, start, width, edge, low=0.0, high=3.3):
    rise = np.clip((t - start) / edge, 0, 1)
    fall = np.clip((t - start - width) / edge, 0, 1)
    return low + (high - low) * (rise - fall)


def test_crossing_time_edges():
    t = uneven_times(10e-6, 5000)
    y = pulse(t, 1e-6, 2e-6, 0.1e-6) + pulse(t, 6e-6, 2e-6, 0.1e-6)
    assert measure.crossing_time(t, y, 1.65, edge="rise") == pytest.approx(1.05e-6, rel=1e-6)
    assert measure.crossing_time(t, y, 1.65, edge="fall") == pytest.approx(3.05e-6, rel=1e-6)
    assert measure.crossing_time(t, y, 1.65, edge="rise", after=4e-6) == pytest.approx(
        6.05e-6, rel=1e-6)
    assert measure.crossing_time(t, y, 0.33, edge="fall", after=4e-6) == pytest.approx(
        8.09e-6, rel=1e-6)


def test_crossing_time_failures():
    t = np.linspace(0, 10e-6, 101)
    y = pulse(t, 1e-6, 2e-6, 0.1e-6)
    with pytest.raises(MeasureError, match="no rise"):
        measure.crossing_time(t, y, 1.65, edge="rise", after=4e-6)
    with pytest.raises(MeasureError, match="no fall"):
        measure.crossing_time(t, y, 5.0, edge="fall")
    with pytest.raises(MeasureError, match="edge"):
        measure.crossing_time(t, y, 1.65, edge="up")
    with pytest.raises(MeasureError):
        measure.crossing_time(t, y, 1.65, after=11e-6)
    with pytest.raises(MeasureError):
        measure.crossing_time(t[::-1], y, 1.65)
    with pytest.raises(MeasureError):
        measure.crossing_time([], [], 1.65)


# Tones, rejection and distortion

TONE = 1e6


def tone_record(parts, stop=20e-6, count=8001, seed=3):
    t = uneven_times(stop, count, seed)
    y = np.full(t.size, 2e-6)
    for order, amplitude, phase in parts:
        y = y + amplitude * np.sin(2 * np.pi * order * TONE * t + phase)
    return t, y


def test_tone_amplitude():
    t, y = tone_record([(1, 1.3e-6, 0.4), (3, 0.2e-6, 1.0), (2.5, 0.5e-6, 0.0)])
    assert measure.tone_amplitude(t, y, TONE, 5e-6) == pytest.approx(1.3e-6, rel=1e-3)
    assert measure.tone_amplitude(t, y, 3 * TONE, 5e-6, periods=30) == pytest.approx(
        0.2e-6, rel=1e-3)
    t, y = tone_record([(2, 1e-6, 0.0)])
    assert measure.tone_amplitude(t, y, TONE, 5e-6) < 1e-9


def test_tone_amplitude_failures():
    t, y = tone_record([(1, 1e-6, 0.0)])
    with pytest.raises(MeasureError, match="past the end"):
        measure.tone_amplitude(t, y, TONE, 12e-6)
    with pytest.raises(MeasureError, match="past the end"):
        measure.tone_amplitude(t, y, TONE, 0, periods=25)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.tone_amplitude(t, y, TONE, -1e-6)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t, y, TONE, 5e-6, periods=0)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t, y, -TONE, 5e-6)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(t, np.where(t > 9e-6, np.nan, y), TONE, 5e-6)
    with pytest.raises(MeasureError):
        measure.tone_amplitude([], [], TONE, 0)


def test_rejection_db():
    assert measure.rejection_db(1e-6, 1e-8) == pytest.approx(40.0)
    assert measure.rejection_db(1e-8, 1e-6) == pytest.approx(-40.0)
    for bad in ((0, 1e-6), (1e-6, 0), (-1e-6, 1e-8), (np.nan, 1e-8), (1e-6, None)):
        with pytest.raises(MeasureError):
            measure.rejection_db(*bad)


def test_rejection_from_tones():
    t, reference = tone_record([(1, 1e-6, 0.0)])
    t, notched = tone_record([(1, 0.02e-6, 1.0)])
    rejection = measure.rejection_db(measure.tone_amplitude(t, reference, TONE, 5e-6),
                                     measure.tone_amplitude(t, notched, TONE, 5e-6))
    assert rejection == pytest.approx(20 * math.log10(50), abs=0.01)


def test_thd_db():
    t, y = tone_record([(1, 1e-6, 0.3), (3, 0.05e-6, 0.7)])
    assert measure.thd_db(t, y, TONE, 5e-6) == pytest.approx(20 * math.log10(0.05), abs=0.01)
    t, y = tone_record([(1, 2e-6, 0.3), (2, 0.03e-6, 0.1), (3, 0.04e-6, 2.0), (7, 0.5e-6, 0)])
    assert measure.thd_db(t, y, TONE, 5e-6) == pytest.approx(20 * math.log10(0.025), abs=0.01)
    assert measure.thd_db(t, y, TONE, 5e-6, harmonics=(2,)) == pytest.approx(
        20 * math.log10(0.015), abs=0.01)
    t, y = tone_record([(1, 2e-6, 0.3), (2, 0.03e-6, 0.1), (3, 0.04e-6, 2.0), (7, 0.5e-6, 0)],
                       count=40001)
    assert measure.thd_db(t, y, TONE, 5e-6, harmonics=(2, 3, 7)) == pytest.approx(
        10 * math.log10((0.03**2 + 0.04**2 + 0.5**2) / 4), abs=0.01)


def test_thd_failures():
    t, y = tone_record([(1, 1e-6, 0.3), (3, 0.05e-6, 0.7)])
    for harmonics in ((), (1, 3), (3, 3), (2.5,), "x"):
        with pytest.raises(MeasureError):
            measure.thd_db(t, y, TONE, 5e-6, harmonics=harmonics)
    with pytest.raises(MeasureError, match="past the end"):
        measure.thd_db(t, y, TONE, 15e-6)
    with pytest.raises(MeasureError):
        measure.thd_db(t, np.full(t.size, 1.0), TONE, 5e-6)


# Step overshoot

def second_order_step(t, t_step, initial, final, zeta, f_natural=1e6):
    w = 2 * np.pi * f_natural
    elapsed = np.clip(t - t_step, 0, None)
    if zeta < 1:
        wd = w * math.sqrt(1 - zeta**2)
        shape = 1 - np.exp(-zeta * w * elapsed) * (
            np.cos(wd * elapsed) + zeta / math.sqrt(1 - zeta**2) * np.sin(wd * elapsed))
    else:
        root = math.sqrt(zeta**2 - 1)
        fast, slow = w * (zeta + root), w * (zeta - root)
        decay = fast * np.exp(-slow * elapsed) - slow * np.exp(-fast * elapsed)
        shape = 1 - decay / (fast - slow)
    return initial + (final - initial) * shape


@pytest.mark.parametrize("initial, final", [(1e-6, 1.5e-6), (1.5e-6, 1e-6), (-0.2, -0.7)])
def test_overshoot_known_damping(initial, final):
    zeta = 0.5
    t = np.concatenate((np.linspace(0, 2e-6, 201)[:-1], np.linspace(2e-6, 20e-6, 18001)))
    y = second_order_step(t, 2e-6, initial, final, zeta)
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))
    assert measure.overshoot_pct(t, y, 2e-6, 4e-6) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("initial, final", [(0.0, 1.0), (1.0, 0.0)])
def test_overshoot_zero_without_overshoot(initial, final):
    t = np.linspace(0, 30e-6, 30001)
    y = second_order_step(t, 2e-6, initial, final, 1.5)
    assert measure.overshoot_pct(t, y, 2e-6, 5e-6) == pytest.approx(0.0, abs=1e-6)


def test_overshoot_ignores_undershoot_before_rise():
    t = np.linspace(0, 20e-6, 20001)
    y = second_order_step(t, 2e-6, 0.0, 1.0, 0.7)
    y = y - 0.3 * np.exp(-((t - 2.1e-6) / 0.05e-6) ** 2)
    expected = 100 * math.exp(-math.pi * 0.7 / math.sqrt(1 - 0.49))
    assert measure.overshoot_pct(t, y, 2e-6, 4e-6) == pytest.approx(expected, rel=2e-3)


def test_overshoot_failures():
    t = np.linspace(0, 20e-6, 2001)
    y = second_order_step(t, 2e-6, 0.0, 1.0, 0.5)
    noisy = 0.001 * (t > 2e-6) + 0.01 * np.random.default_rng(5).standard_normal(t.size)
    with pytest.raises(MeasureError, match="too small"):
        measure.overshoot_pct(t, noisy, 2e-6, 4e-6)
    with pytest.raises(MeasureError, match="too small"):
        measure.overshoot_pct(t, np.ones(t.size), 2e-6, 4e-6)
    with pytest.raises(MeasureError, match="too short"):
        measure.overshoot_pct(t, y, 2e-6, 19e-6)
    with pytest.raises(MeasureError, match="too short"):
        measure.overshoot_pct(t, y, 2e-6, 4e-6, initial_window=3e-6)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.overshoot_pct(t, y, 25e-6, 4e-6)
    with pytest.raises(MeasureError):
        measure.overshoot_pct(t, np.where(t > 15e-6, np.inf, y), 2e-6, 4e-6)
    with pytest.raises(MeasureError):
        measure.overshoot_pct(t[:2], y[:2], 1e-6, 1e-6)


# Helpers

def test_db():
    assert measure.db(10) == pytest.approx(20)
    assert measure.db(-0.1) == pytest.approx(-20)
    assert measure.db(3 + 4j) == pytest.approx(20 * math.log10(5))
    assert np.allclose(measure.db([1, 100]), [0, 40])
    for bad in (0, np.nan, np.inf, [], "x", [1, 0]):
        with pytest.raises(MeasureError):
            measure.db(bad)


def test_merge_sweeps_keeps_later_points():
    freq, value = measure.merge_sweeps(([1.0, 2.0, 3.0], [10, 20, 30]),
                                       ([1.5, 2.0, 2.5], [15, 21, 25]))
    assert freq.tolist() == [1.0, 1.5, 2.0, 2.5, 3.0]
    assert value.tolist() == [10, 15, 21, 25, 30]
    with pytest.raises(MeasureError):
        measure.merge_sweeps(([2.0, 1.0], [1, 2]))
    with pytest.raises(MeasureError):
        measure.merge_sweeps(([1.0, 2.0], [1]))
    with pytest.raises(MeasureError):
        measure.merge_sweeps()


# ngspice wrdata files

RC_DECK = """\
* first-order RC for wrdata
V1 in 0 dc 0 ac 1 pulse(0 1 1u 1n 1n 1 2)
R1 in out 1k
C1 out 0 1n
.control
set wr_singlescale
set wr_vecnames
ac dec 20 1k 10meg
wrdata ac.txt v(out) mag(v(out)) i(v1)
tran 10n 8u
wrdata tran.txt v(out) v(in)
unset wr_singlescale
ac dec 5 1k 10meg
wrdata twoscales.txt v(out) v(in)
.endc
.end
"""


@pytest.fixture(scope="module")
def rc_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wrdata")
    (folder / "rc.sp").write_text(RC_DECK)
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, check=True, timeout=60,
                   stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    return folder


def test_read_wrdata_ac(rc_files):
    data = measure.read_wrdata(rc_files / "ac.txt", ["V(OUT)", "mag(v(out))", "i(v1)"])
    freq = data["scale"]
    expected = 1 / (1 + 2j * np.pi * freq * 1e-6)
    assert freq.size == 81 and freq[0] == pytest.approx(1e3) and freq[-1] == pytest.approx(1e7)
    assert np.iscomplexobj(data["V(OUT)"])
    assert np.allclose(data["V(OUT)"], expected, rtol=1e-6, atol=1e-9)
    assert not np.iscomplexobj(data["mag(v(out))"])
    assert np.allclose(data["mag(v(out))"], np.abs(expected), rtol=1e-6)
    assert np.allclose(data["i(v1)"], -(1 - expected) / 1e3, rtol=1e-5, atol=1e-12)


def test_read_wrdata_tran(rc_files):
    data = measure.read_wrdata(rc_files / "tran.txt", ("v(out)", "v(in)"))
    t = data["scale"]
    assert not np.iscomplexobj(data["v(out)"])
    assert t[0] == 0 and t[-1] == pytest.approx(8e-6)
    after = t > 2e-6
    expected = 1 - np.exp(-(t[after] - 1.001e-6) / 1e-6)
    assert np.allclose(data["v(out)"][after], expected, atol=2e-3)
    crossing = measure.crossing_time(t, data["v(out)"], 0.5, edge="rise")
    assert crossing == pytest.approx(1e-6 + 1e-6 * math.log(2), rel=5e-3)


def test_read_wrdata_rejects_other_layouts(rc_files):
    with pytest.raises(MeasureError, match="header column"):
        measure.read_wrdata(rc_files / "twoscales.txt", ["v(out)", "v(in)"])
    with pytest.raises(MeasureError, match="header column"):
        measure.read_wrdata(rc_files / "tran.txt", ["v(in)", "v(out)"])
    with pytest.raises(MeasureError, match="columns"):
        measure.read_wrdata(rc_files / "tran.txt", ["v(out)"])
    with pytest.raises(MeasureError, match="header column"):
        measure.read_wrdata(rc_files / "tran.txt", ["v(out)", "v(in)", "v(x)"])
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_wrdata(rc_files / "missing.txt", ["v(out)"])
    with pytest.raises(MeasureError, match="unique"):
        measure.read_wrdata(rc_files / "tran.txt", ["v(out)", "V(out)"])


def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("lines, message", [
    ([" time v(out)", " 0 1", " 1e-9 1.5 2"], "columns"),
    ([" time v(out)", " 0 1", " 1e-9 1.5x"], "not a row"),
    ([" time v(out)", " 0 1", " 1e-9 nan"], "not a row"),
    ([" time v(out)", " 0 1", "", " 2e-9 1"], "columns"),
    ([" time v(out)", " 0 1", " 1e-9"], "columns"),
    ([" time v(out)"], "no data"),
    ([" 0 1", " 1e-9 1"], "no header"),
    ([" time v(out)", " 0 1", " 2e-9 1", " 1e-9 1"], "monotonic"),
    ([" time v(out)", " 0 1", " 1e-9 1e999"], "inf"),
    ([], "empty"),
])
def test_read_wrdata_garbled(tmp_path, lines, message):
    path = write_lines(tmp_path / "broken.txt", lines)
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(path, ["v(out)"])


def test_read_wrdata_hand_written(tmp_path):
    path = write_lines(tmp_path / "ac.txt", [
        " frequency v(x) v(x) db(v(x))",
        " 1e3 0.5 -0.5 -3.0",
        " 1e4 0.25 0.25 -9.0",
    ])
    data = measure.read_wrdata(path, ["v(x)", "db(v(x))"])
    assert data["scale"].tolist() == [1e3, 1e4]
    assert data["v(x)"].tolist() == [0.5 - 0.5j, 0.25 + 0.25j]
    assert data["db(v(x))"].tolist() == [-3.0, -9.0]
