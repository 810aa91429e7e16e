"""Wake-up excursion of the output."""

import numpy as np
import pytest

from zapnotch.measure import MeasureError, wake_min, wake_peak

FINAL = 20e-6


def wake_record(bumps=(), dips=(), start=1e-6, rise=0.5e-6):
    """An output that is 0 until start, rises linearly to FINAL, with Gaussian bumps and dips of (time, height)."""
    t = np.linspace(0, 20e-6, 20001)
    y = np.clip((t - start) / rise, 0, 1) * FINAL
    for time, height in bumps:
        y = y + height * np.exp(-((t - time) / 0.1e-6) ** 2)
    for time, depth in dips:
        y = y - depth * np.exp(-((t - time) / 0.1e-6) ** 2)
    return t, y


def test_peak_of_one_bump():
    print("wake_peak: a 3 uA bump over 20 uA")
    t, y = wake_record(bumps=[(3e-6, 3e-6)])
    assert wake_peak(t, y, 1e-6, FINAL) == pytest.approx(3e-6, rel=1e-3)


def test_peak_is_zero_when_never_above_final():
    print("wake_peak: a monotonic rise has no excess")
    t, y = wake_record(dips=[(4e-6, 2e-6)])
    assert wake_peak(t, y, 1e-6, FINAL) == 0.0


def test_peak_picks_the_larger_bump_in_either_order():
    print("wake_peak: bumps of 2 and 5 uA, in both orders")
    for first, second in ((2e-6, 5e-6), (5e-6, 2e-6)):
        t, y = wake_record(bumps=[(3e-6, first), (6e-6, second)])
        assert wake_peak(t, y, 1e-6, FINAL) == pytest.approx(5e-6, rel=1e-3)


def test_peak_ignores_what_comes_before_the_start():
    print("wake_peak: a pulse before PD falls does not count")
    t, y = wake_record(bumps=[(0.3e-6, 30e-6), (5e-6, 1e-6)], start=2e-6)
    assert wake_peak(t, y, 1e-6, FINAL) == pytest.approx(1e-6, rel=1e-3)


def test_min_of_one_dip():
    print("wake_min: a 16 uA dip from 20 uA leaves 4 uA")
    t, y = wake_record(dips=[(4e-6, 16e-6)])
    assert wake_min(t, y, 1e-6, FINAL) == pytest.approx(4e-6, rel=1e-3)


def test_min_picks_the_deeper_dip_in_either_order():
    print("wake_min: dips to 12 and 3 uA, in both orders")
    for first, second in ((8e-6, 17e-6), (17e-6, 8e-6)):
        t, y = wake_record(dips=[(4e-6, first), (8e-6, second)])
        assert wake_min(t, y, 1e-6, FINAL) == pytest.approx(3e-6, rel=1e-3)


def test_min_of_a_clean_rise_is_half_of_final():
    print("wake_min: a monotonic rise gives half of final")
    t, y = wake_record()
    assert wake_min(t, y, 1e-6, FINAL) == pytest.approx(FINAL / 2, rel=1e-6)


def test_min_starts_at_the_first_half_crossing():
    print("wake_min: an early pulse above half starts the search, so the gap after it counts")
    t, y = wake_record(bumps=[(1.5e-6, 15e-6)], start=4e-6)
    assert wake_min(t, y, 1e-6, FINAL) == pytest.approx(0.0, abs=1e-9)


def test_min_counts_a_negative_output():
    print("wake_min: a dip below zero is returned with its sign")
    t, y = wake_record(dips=[(4e-6, 21e-6)])
    assert wake_min(t, y, 1e-6, FINAL) == pytest.approx(-1e-6, rel=1e-3)


def test_min_from_a_start_already_above_half():
    print("wake_min: a record that starts above half searches from the start")
    t, y = wake_record(dips=[(4e-6, 6e-6)], start=0.0, rise=1e-9)
    assert wake_min(t, y, 0.5e-6, FINAL) == pytest.approx(14e-6, rel=1e-3)


def test_min_needs_the_output_to_come_up():
    print("wake_min: an output that never reaches half raises")
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError):
        wake_min(t, np.full_like(t, 5e-6), 1e-6, FINAL)


def test_min_needs_a_positive_final():
    print("wake_min: a final value of zero or below raises")
    t, y = wake_record()
    for final in (0.0, -FINAL):
        with pytest.raises(MeasureError):
            wake_min(t, y, 1e-6, final)


@pytest.mark.parametrize("function", [wake_peak, wake_min])
def test_garbled_records_raise(function):
    print(f"{function.__name__}: garbled input raises")
    t, y = wake_record()
    bad = y.copy()
    bad[500] = np.nan
    cases = [
        (t, bad, 1e-6, FINAL),
        (t[:-1], y, 1e-6, FINAL),
        (t[::-1], y, 1e-6, FINAL),
        (t, y, 30e-6, FINAL),
        (t, y, 1e-6, float("nan")),
        (t, ["a"] * t.size, 1e-6, FINAL),
        ([], [], 1e-6, FINAL),
        (t, y, None, FINAL),
    ]
    for case in cases:
        with pytest.raises(MeasureError):
            function(*case)
