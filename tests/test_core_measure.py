"""Zero fit, offsets, worst picks, window levels and the zn_core deck figures."""

import math

import numpy as np
import pytest

from zapnotch import corepost, deck, filterbench, measure
from zapnotch.measure import MeasureError

F0 = 1e6


def notch_response(freq, zero=0.985e6, pole=F0, q=2.0, b=1.0, lag=10e6):
    """-(s^2/wz^2 + s (1 - B)/(wp Q) + 1) / (s^2/wp^2 + s/(wp Q) + 1) behind a real pole at lag."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    wz, wp = 2 * np.pi * zero, 2 * np.pi * pole
    numerator = (s / wz) ** 2 + s * (1 - b) / (wp * q) + 1
    denominator = (s / wp) ** 2 + s / (wp * q) + 1
    return -numerator / denominator / (1 + s / (2 * np.pi * lag))


def band():
    return np.linspace(0.5e6, 2e6, 151)


# Zero and pole fit

@pytest.mark.parametrize("b", [7 / 8, 1.0, 9 / 8])
@pytest.mark.parametrize("zero", [0.985e6, 1.015e6])
def test_zero_and_pole_of_a_notch_behind_a_lag(b, zero):
    freq = band()
    found_zero, found_pole, q = measure.zero_and_pole(freq, notch_response(freq, zero=zero, b=b), 0.5e6, 2e6)
    assert found_zero == pytest.approx(zero, rel=1e-5)
    assert found_pole == pytest.approx(F0, rel=1e-5)
    assert q == pytest.approx(2.0, rel=1e-4)


def test_zero_and_pole_tell_a_zero_above_from_one_below():
    freq = band()
    below, _, _ = measure.zero_and_pole(freq, notch_response(freq, zero=0.997e6), 0.5e6, 2e6)
    above, _, _ = measure.zero_and_pole(freq, notch_response(freq, zero=1.003e6), 0.5e6, 2e6)
    assert measure.offset_pct(below, F0) == pytest.approx(-0.3, abs=1e-4)
    assert measure.offset_pct(above, F0) == pytest.approx(0.3, abs=1e-4)


def test_zero_and_pole_refuse_bad_input():
    freq = band()
    gain = notch_response(freq)
    with pytest.raises(MeasureError, match="complex"):
        measure.zero_and_pole(freq, np.abs(gain), 0.5e6, 2e6)
    with pytest.raises(MeasureError):
        measure.zero_and_pole(freq[:10], gain[:10], 0.5e6, 2e6)
    with pytest.raises(MeasureError):
        measure.zero_and_pole(freq, gain, 0.3e6, 2e6)
    with pytest.raises(MeasureError):
        measure.zero_and_pole(freq, gain[:-1], 0.5e6, 2e6)
    broken = gain.copy()
    broken[20] = np.nan
    with pytest.raises(MeasureError):
        measure.zero_and_pole(freq, broken, 0.5e6, 2e6)


def test_zero_and_pole_refuse_a_response_without_a_zero_pair():
    freq = band()
    s = 2j * np.pi * freq / (2 * np.pi * F0)
    lowpass = 1 / (s**2 + s / 2 + 1)
    with pytest.raises(MeasureError, match="zero"):
        measure.zero_and_pole(freq, lowpass, 0.5e6, 2e6)


def test_zero_and_pole_refuse_a_response_that_is_not_a_biquad():
    freq = band()
    comb = notch_response(freq) * np.exp(-2j * np.pi * freq * 400e-9)
    with pytest.raises(MeasureError, match="misses"):
        measure.zero_and_pole(freq, comb, 0.5e6, 2e6)


# Offset and worst picks

def test_offset_pct_known_values_and_sign():
    assert measure.offset_pct(0.99e6, 1e6) == pytest.approx(-1.0)
    assert measure.offset_pct(1.02e6, 1e6) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        measure.offset_pct(1e6, 0)
    with pytest.raises(MeasureError):
        measure.offset_pct("garbled", 1e6)


@pytest.mark.parametrize("values, expected", [([0.1, -0.25, 0.2], -0.25), ([-0.1, 0.25, -0.2], 0.25),
                                              ([0.2, -0.25, 0.1], -0.25)])
def test_largest_by_magnitude_keeps_the_sign(values, expected):
    assert measure.largest_by_magnitude(values) == expected
    assert measure.largest_by_magnitude(values[::-1]) == expected


def test_largest_by_magnitude_refuses_bad_input():
    for bad in ([], [0.1, float("nan")], None, ["a"]):
        with pytest.raises(MeasureError):
            measure.largest_by_magnitude(bad)


def test_largest_in_both_orders():
    assert measure.largest({"p8": 3.0, "p16": 9.0, "p31": 5.0}) == ("p16", 9.0)
    assert measure.largest({"p31": 5.0, "p16": 9.0, "p8": 3.0}) == ("p16", 9.0)
    assert measure.largest({"a": -2.0, "b": -1.0}) == ("b", -1.0)


def test_largest_refuses_bad_input():
    for bad in ({}, {"a": float("nan")}, {"a": "x"}, [1.0, 2.0]):
        with pytest.raises(MeasureError):
            measure.largest(bad)


# Window levels

def step_record():
    t = np.linspace(0, 200e-6, 2001)
    y = np.where(t < 100e-6, 10e-6, 40e-6)
    return t, y


def test_window_mean_and_ratio_known_levels():
    t, y = step_record()
    assert measure.window_mean(t, y, (20e-6, 80e-6)) == pytest.approx(10e-6)
    assert measure.window_mean(t, y, (120e-6, 180e-6)) == pytest.approx(40e-6)
    assert measure.window_ratio(t, y, (20e-6, 80e-6), (120e-6, 180e-6), 1e-6) == pytest.approx(0.25)
    assert measure.window_ratio(t, y, (120e-6, 180e-6), (20e-6, 80e-6), 1e-6) == pytest.approx(4.0)


def test_window_ratio_refuses_a_dead_reference_and_bad_windows():
    t, y = step_record()
    with pytest.raises(MeasureError, match="not above"):
        measure.window_ratio(t, y * 1e-6, (20e-6, 80e-6), (120e-6, 180e-6), 1e-6)
    with pytest.raises(MeasureError):
        measure.window_ratio(t, y, (20e-6, 80e-6), (150e-6, 250e-6), 1e-6)
    with pytest.raises(MeasureError):
        measure.window_ratio(t, y, (80e-6, 20e-6), (120e-6, 180e-6), 1e-6)
    with pytest.raises(MeasureError):
        measure.window_ratio(t, y, None, (120e-6, 180e-6), 1e-6)


# zn_core deck figures

def write_record(path, names, t, *columns):
    lines = [" ".join(["time", *names])]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(t, *columns)]
    path.write_text("\n".join(lines) + "\n")


def damped_step(t, t_step, height, overshoot):
    """A second-order step whose first peak is overshoot (a fraction) of the step."""
    zeta = -math.log(overshoot) / math.sqrt(math.pi**2 + math.log(overshoot) ** 2)
    omega = 2 * np.pi * 50e6
    x = np.clip(t - t_step, 0, None)
    wd = omega * math.sqrt(1 - zeta**2)
    response = 1 - np.exp(-zeta * omega * x) * (np.cos(wd * x) + zeta / math.sqrt(1 - zeta**2) * np.sin(wd * x))
    return 2.0 + height * response


def test_loop_figures_pick_each_loop_worst(tmp_path):
    t = np.linspace(0, 600e-9, 6001)
    overshoot = {8: (0.05, 0.12), 16: (0.09, 0.04), 31: (0.07, 0.08)}
    for code, (p, n) in overshoot.items():
        write_record(tmp_path / f"loop{code}.txt", [f"gp{code}", f"gn{code}"], t,
                     damped_step(t, 200e-9, 8e-3, p), damped_step(t, 200e-9, -6e-3, n))
    figures = corepost.loop(tmp_path)
    assert figures["p8_pct"] == pytest.approx(5.0, abs=0.1)
    assert figures["n8_pct"] == pytest.approx(12.0, abs=0.1)
    assert figures["p_worst_pct"] == pytest.approx(9.0, abs=0.1)
    assert figures["n_worst_pct"] == pytest.approx(12.0, abs=0.1)


def test_loop_figures_fail_on_a_missing_code(tmp_path, monkeypatch):
    t = np.linspace(0, 600e-9, 6001)
    for code in (8, 16):
        write_record(tmp_path / f"loop{code}.txt", [f"gp{code}", f"gn{code}"], t,
                     damped_step(t, 200e-9, 8e-3, 0.05), damped_step(t, 200e-9, 8e-3, 0.05))
    with pytest.raises(MeasureError, match="no such file"):
        corepost.loop(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert corepost.main(["loop"]) == 1


def test_startup_figures(tmp_path, monkeypatch, capsys):
    t = np.linspace(0, 190e-6, 19001)
    ramped = np.clip(t / 100e-6, 0, 1) * 56e-6
    woken = np.where((t > 140e-6) & (t < 150e-6), 0.0, ramped)
    write_record(tmp_path / "startup.txt", ["icore"], t, woken)
    figures = corepost.startup(tmp_path)
    assert figures["startup_ua"] == pytest.approx(56.0)
    assert figures["ratio"] == pytest.approx(1.0)
    stuck = np.where(t < 150e-6, 0.01e-6, 56e-6)
    write_record(tmp_path / "startup.txt", ["icore"], t, stuck)
    assert corepost.startup(tmp_path)["ratio"] == pytest.approx(0.01 / 56, rel=1e-3)
    dead = np.full(t.size, 1e-9)
    write_record(tmp_path / "startup.txt", ["icore"], t, dead)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert corepost.main(["startup"]) == 1
    (tmp_path / "startup.txt").write_text("garbled\n1 2 3\n")
    assert corepost.main(["startup"]) == 1


# Nominal header of a mismatch sample

LIBRARY = """* made-up nokit library
.LIB mos_tt
.param a = 1
.ENDL mos_tt
.LIB mos_tt_mismatch
.param a = 1
.ENDL mos_tt_mismatch
.LIB cap_odd_mismatch
.ENDL cap_odd_mismatch
"""


def corner_with(tmp_path, header_lines):
    library = tmp_path / "nokit.lib"
    library.write_text(LIBRARY)
    header = tmp_path / "header.spice"
    header.write_text("\n".join(line.format(library=library) for line in header_lines) + "\n")
    return deck.Corner(header, tmp_path / "cells.spice", tmp_path / "run", 3.3, "typical")


def test_plain_header_is_not_a_sample(tmp_path):
    corner = corner_with(tmp_path, ["* typical", ".lib {library} mos_tt", ".temp 27"])
    assert not corner.is_sample


def test_mismatch_header_gets_its_plain_sections(tmp_path):
    corner = corner_with(tmp_path, ["* typical", ".lib {library} mos_tt_mismatch", ".option seed=7", ".temp 27"])
    assert corner.is_sample
    nominal = corner.nominal()
    text = nominal.header.read_text()
    assert f".lib {tmp_path / 'nokit.lib'} mos_tt\n" in text
    assert not any(line.endswith("_mismatch") for line in text.splitlines())
    assert ".temp 27" in text and ".option seed=7" in text
    assert nominal.folder != corner.folder and not nominal.is_sample


def test_sample_without_plain_sections_has_no_nominal(tmp_path):
    missing = corner_with(tmp_path, [".lib {library} mos_tt_mismatch", ".lib {library} cap_odd_mismatch"])
    assert missing.is_sample and missing.nominal() is None
    statistical = corner_with(tmp_path, [".lib {library} mos_tt_stat"])
    assert statistical.is_sample and statistical.nominal() is None


# Wake-up retry

def test_wake_up_runs_again_at_a_finer_step_only_on_timestep_errors(tmp_path, monkeypatch):
    corner = corner_with(tmp_path, [".lib {library} mos_tt"])
    corner.folder.mkdir()
    steps = []

    def fake_run(deck, name, folder):
        steps.append(next(line for line in deck.splitlines() if line.startswith("tran ")).split()[1])
        if len(steps) == 1:
            raise filterbench.spice.SimulationError("doAnalyses: TRAN:  Timestep too small; time = 1.1e-06")
        (folder / f"{name}.ic").write_text("".join(f".ic v(n{index}) = 1.0\n" for index in range(25)))

    monkeypatch.setattr(filterbench.spice, "run", fake_run)
    path = filterbench.operating_point(corner, deck.Setting(1e-6, 1e-6), 8, "wake")
    assert steps == ["5e-09", "2e-09"]
    assert path.read_text().startswith(".nodeset v(n0)")

    def broken_run(deck, name, folder):
        raise filterbench.spice.SimulationError("Unable to open cells.spice")

    monkeypatch.setattr(filterbench.spice, "run", broken_run)
    with pytest.raises(filterbench.spice.SimulationError, match="Unable"):
        filterbench.operating_point(corner, deck.Setting(1e-6, 1e-6), 8, "wake")


def test_supply_shift_known_values_sign_and_order():
    assert measure.supply_shift_pct(0.98e6, 1.015e6, 1e6) == pytest.approx(3.5)
    assert measure.supply_shift_pct(1.015e6, 0.98e6, 1e6) == pytest.approx(-3.5)
    assert measure.supply_shift_pct(0.998e6, 1.001e6, 0.5e6) == pytest.approx(0.6)


@pytest.mark.parametrize("low, high, reference", [(math.nan, 1e6, 1e6), (1e6, 0.0, 1e6), (1e6, 1e6, -1e6), ("x", 1e6, 1e6)])
def test_supply_shift_garbled_input_raises(low, high, reference):
    with pytest.raises(MeasureError):
        measure.supply_shift_pct(low, high, reference)


def test_ac_deck_wakes_again_at_its_own_code_only_on_timestep_errors(tmp_path, monkeypatch):
    print("an AC deck whose DC solution fails from the nodeset of another code")
    corner = corner_with(tmp_path, [".lib {library} mos_tt"])
    corner.folder.mkdir()
    setting = deck.Setting(1e-6, 1e-6)
    setting.nodeset = corner.folder / "bias_op.nodeset"
    setting.nodeset.write_text(".nodeset v(x) = 1.0\n")
    runs = []

    def fake_run(text, name, folder):
        runs.append((name, next((line for line in text.splitlines() if line.startswith(".include") and "nodeset" in line), ""),
                     text.splitlines()[0]))
        if name == "sweep" and len(runs) == 1:
            raise filterbench.spice.SimulationError("doAnalyses: AC:  Timestep too small; frequency = 0")
        if name.endswith("_op"):
            (folder / f"{name}.ic").write_text("".join(f".ic v(n{index}) = 1.0\n" for index in range(25)))
            return
        (folder / f"{name}.txt").write_text("frequency vx k\n1e5 1.0 1.0\n1e6 1.0 0.5\n")

    monkeypatch.setattr(filterbench.spice, "run", fake_run)
    monkeypatch.setattr(filterbench.measure, "read_wrdata", lambda path, names: {
        "scale": [1e5, 1e6], "vx": [1.0, 1.0], "k": [1.0, 0.5]})
    filterbench.ac_response(corner, setting, 16, 1e5, 1e6, "sweep")
    assert [name for name, _, _ in runs] == ["sweep", "sweep_op", "sweep"]
    assert runs[0][1].endswith("bias_op.nodeset") and runs[2][1].endswith("sweep_op.nodeset")
    assert runs[1][2].endswith("code 16")

    def broken_run(text, name, folder):
        raise filterbench.spice.SimulationError("Unable to open cells.spice")

    monkeypatch.setattr(filterbench.spice, "run", broken_run)
    with pytest.raises(filterbench.spice.SimulationError, match="Unable"):
        filterbench.ac_response(corner, setting, 16, 1e5, 1e6, "sweep")
