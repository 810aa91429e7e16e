"""Output compliance window."""

import math

import numpy as np
import pytest

from zapnotch.measure import MeasureError, compliance_window

CURRENT = 25e-6


def output_curve(v, low_knee=0.2, high_knee=2.8, width=0.05):
    """A current source that leaves saturation below low_knee and runs out of headroom above high_knee."""
    rise = 1 - np.exp(-np.clip(v - low_knee, 0, None) / width)
    fall = 1 - np.exp(np.clip(v - high_knee, None, 0) / width)
    return CURRENT * rise * fall


def diode_curve(v, threshold=0.6, level=0.9):
    """A square-law diode that draws CURRENT at level."""
    return CURRENT * (np.clip(v - threshold, 0, None) / (level - threshold)) ** 2


def test_known_window():
    print("compliance: knees of 50 mV width, 1 % band")
    v = np.linspace(0, 3.3, 3301)
    v0, i0, low, high = compliance_window(v, output_curve(v), diode_curve(v))
    edge = 0.05 * math.log(100)
    assert v0 == pytest.approx(0.9, abs=1e-3)
    assert i0 == pytest.approx(CURRENT, rel=1e-4)
    assert low == pytest.approx(0.2 + edge, abs=2e-3)
    assert high == pytest.approx(2.8 - edge, abs=2e-3)


def test_tolerance_moves_both_edges():
    print("compliance: a 2 % band widens the window by 50 mV ln 2 at each end")
    v = np.linspace(0, 3.3, 3301)
    _, _, low, high = compliance_window(v, output_curve(v), diode_curve(v), tolerance=0.02)
    assert low == pytest.approx(0.2 + 0.05 * math.log(50), abs=2e-3)
    assert high == pytest.approx(2.8 - 0.05 * math.log(50), abs=2e-3)


def test_unequal_knees_in_either_order():
    print("compliance: a soft knee at one end and a sharp one at the other, in both orders")
    v = np.linspace(0, 3.3, 3301)
    soft, sharp = 0.1 * math.log(100), 0.05 * math.log(100)
    rise = {width: 1 - np.exp(-np.clip(v - 0.2, 0, None) / width) for width in (0.05, 0.1)}
    fall = {width: 1 - np.exp(np.clip(v - 2.8, None, 0) / width) for width in (0.05, 0.1)}
    soft_low = CURRENT * rise[0.1] * fall[0.05]
    soft_high = CURRENT * rise[0.05] * fall[0.1]
    low_a, high_a = compliance_window(v, soft_low, diode_curve(v))[2:]
    low_b, high_b = compliance_window(v, soft_high, diode_curve(v))[2:]
    assert low_a == pytest.approx(0.2 + soft, abs=0.012) and high_a == pytest.approx(2.8 - sharp, abs=0.012)
    assert low_b == pytest.approx(0.2 + sharp, abs=0.012) and high_b == pytest.approx(2.8 - soft, abs=0.012)


def test_operating_point_follows_the_diode():
    print("compliance: a diode at 1.2 V moves the operating point there")
    v = np.linspace(0, 3.3, 3301)
    v0, _, low, _ = compliance_window(v, output_curve(v), diode_curve(v, threshold=0.9, level=1.2))
    assert v0 == pytest.approx(1.2, abs=1e-3)
    assert low == pytest.approx(0.2 + 0.05 * math.log(100), abs=2e-3)


def test_swapped_currents_raise():
    print("compliance: output and load swapped raises")
    v = np.linspace(0, 3.3, 3301)
    with pytest.raises(MeasureError):
        compliance_window(v, diode_curve(v), output_curve(v))


def test_window_reaching_the_sweep_end_raises():
    print("compliance: a sweep that stops inside the window raises")
    v = np.linspace(0.5, 2.0, 1501)
    with pytest.raises(MeasureError):
        compliance_window(v, output_curve(v), diode_curve(v))
    v = np.linspace(0, 2.0, 2001)
    with pytest.raises(MeasureError):
        compliance_window(v, output_curve(v), diode_curve(v))


def test_garbled_input_raises():
    print("compliance: garbled input raises")
    v = np.linspace(0, 3.3, 3301)
    good_out, good_load = output_curve(v), diode_curve(v)
    bad = good_out.copy()
    bad[100] = np.nan
    cases = [
        (v, bad, good_load),
        (v[:-1], good_out, good_load),
        (v[::-1], good_out, good_load),
        (v, good_out[:-1], good_load),
        (v, ["x"] * v.size, good_load),
        (v, -good_out, good_load),
        ([], [], []),
    ]
    for case in cases:
        with pytest.raises(MeasureError):
            compliance_window(*case)
    with pytest.raises(MeasureError):
        compliance_window(v, good_out, good_load, tolerance=0)


def write_record(folder, sweeps):
    """A compliance.txt as ngspice writes it: time, then the swept voltage and both currents."""
    rows = []
    time = 0.0
    for knee in sweeps:
        for v in np.linspace(0, 3.3, 1101):
            rows.append((time, v, float(output_curve(v, high_knee=knee)), float(diode_curve(v))))
            time += 1e-8
        time += 1e-6
    text = "time vsweep iout iload\n" + "".join(f"{row[0]:.9e} {row[1]:.9e} {row[2]:.9e} {row[3]:.9e}\n"
                                                for row in rows)
    (folder / "compliance.txt").write_text(text)
    return [(start * (11.01e-6 + 1e-6), start * (11.01e-6 + 1e-6) + 11.0e-6) for start in range(len(sweeps))]


def test_post_takes_the_narrower_window(tmp_path):
    print("compliance post: two sweeps, the lower high edge of the two is reported")
    from zapnotch.post import compliance
    edge = 0.05 * math.log(100)
    for knees in ((2.8, 2.5), (2.5, 2.8)):
        windows = write_record(tmp_path, knees)
        figures = compliance(tmp_path, windows)
        assert figures["out_high_v"] == pytest.approx(2.5 - edge, abs=5e-3)
        assert figures["out_low_v"] == pytest.approx(0.2 + edge, abs=5e-3)
        assert figures["v_diode"] == pytest.approx(0.9, abs=5e-3)
        assert figures["i_diode_ua"] == pytest.approx(25.0, rel=1e-3)


def test_post_needs_its_record_and_windows(tmp_path):
    print("compliance post: a missing record, no window or an empty window raises")
    from zapnotch.post import compliance
    with pytest.raises(MeasureError):
        compliance(tmp_path, [(0, 1e-6)])
    write_record(tmp_path, (2.8,))
    with pytest.raises(MeasureError):
        compliance(tmp_path, [])
    with pytest.raises(MeasureError):
        compliance(tmp_path, [(1.0, 2.0)])
