"""Readings of the block benches that give the model its terms."""

import math

import numpy as np
import pytest

from zapnotch import blocks
from zapnotch.deck import BenchError


def sweep(values):
    freq = np.logspace(4, math.log10(20e6), 129)
    return {"scale": freq, "probe": values(2j * math.pi * freq)}


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_delay_and_gain_of_a_delayed_term(sign):
    print(f"a term of sign {sign:+g}, 0.8 of its size and 2 ns late")
    data = sweep(lambda s: sign * 0.8 * np.exp(-s * 2e-9))
    assert blocks._delay(data, "probe", 1e6) == pytest.approx(2e-9, rel=1e-3)
    assert blocks._gain(data, "probe", 1e6) == pytest.approx(sign * 0.8, rel=1e-6)


def test_delay_sign_of_a_leading_term():
    data = sweep(lambda s: np.exp(s * 1e-9))
    assert blocks._delay(data, "probe", 1e6) == pytest.approx(-1e-9, rel=1e-3)


def test_capacitance_and_conductance_of_an_admittance():
    data = sweep(lambda s: 2e-6 + s * 50e-15)
    assert blocks._capacitance(data, "probe", 1e6) == pytest.approx(50e-15, rel=1e-6)
    assert blocks._conductance(data, "probe") == pytest.approx(2e-6, rel=1e-6)


def test_reading_outside_the_sweep_fails():
    with pytest.raises(BenchError, match="outside the sweep"):
        blocks._at(sweep(lambda s: s), "probe", 50e6)


def test_x_impedance_fit_recovers_rx_and_inductance():
    rx, inductance, capacitance = 15.9e3, 12e-6, 30e-15
    data = sweep(lambda s: (rx + s * inductance) / (1 + s * rx * capacitance))
    data["zx"] = data.pop("probe")
    found_rx, found_inductance = blocks._fit_x_impedance(data, 1e6, capacitance)
    assert found_rx == pytest.approx(rx, rel=1e-6)
    assert found_inductance == pytest.approx(inductance, rel=1e-4)


def test_x_impedance_fit_needs_points_in_its_band():
    data = {"scale": np.array([1e4, 2e4, 3e4]), "zx": np.ones(3, dtype=complex)}
    with pytest.raises(BenchError, match="too few points"):
        blocks._fit_x_impedance(data, 1e6, 0.0)


NODESET = """.nodeset v(in) = 0.82
.nodeset v(out) = 0.95
.nodeset v(xdut.vref) = 1.65
.nodeset v(xdut.z) = 1.70
.nodeset v(xdut.x) = 1.66
.nodeset v(xdut.s) = 1.30
"""


def test_levels_from_a_nodeset(tmp_path):
    path = tmp_path / "op.nodeset"
    path.write_text(NODESET)
    levels = blocks.Levels.from_nodeset(path)
    assert (levels.vref, levels.z, levels.x, levels.s, levels.out) == (1.65, 1.70, 1.66, 1.30, 0.95)


def test_levels_missing_a_node_fail(tmp_path):
    path = tmp_path / "op.nodeset"
    path.write_text(NODESET.replace(".nodeset v(xdut.s) = 1.30\n", ""))
    with pytest.raises(BenchError, match="xdut.s"):
        blocks.Levels.from_nodeset(path)


def top_cell(tmp_path, monkeypatch, lines):
    path = tmp_path / "top.spice"
    path.write_text("* top\n.subckt top VDD VSS Z X S\n" + lines + ".ends top\n")
    monkeypatch.setattr(blocks, "TOP", path)


def test_top_capacitance_sums_each_net(tmp_path, monkeypatch):
    top_cell(tmp_path, monkeypatch, "CWZ Z VSS 50f\nCJX X VDD 11.9f\nCWX X VSS 30f\nCBS S VSS 0.1p $ plate\n")
    found = blocks.top_capacitance(["Z", "X", "S"])
    assert found["Z"] == pytest.approx(50e-15)
    assert found["X"] == pytest.approx(41.9e-15)
    assert found["S"] == pytest.approx(100e-15)


def test_top_capacitance_refuses_a_garbled_line(tmp_path, monkeypatch):
    top_cell(tmp_path, monkeypatch, "CWZ Z VSS fifty\n")
    with pytest.raises(BenchError, match="not understood"):
        blocks.top_capacitance(["Z"])


def test_top_capacitance_refuses_a_coupling_capacitor(tmp_path, monkeypatch):
    top_cell(tmp_path, monkeypatch, "CZX Z X 5f\n")
    with pytest.raises(BenchError, match="joins"):
        blocks.top_capacitance(["Z", "X"])
