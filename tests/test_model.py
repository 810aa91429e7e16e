"""Behavioural model against the reference paper and known answers."""

import math

import numpy as np
import pytest

from zapnotch import model
from zapnotch.model import ModelError, Terms

# Reference paper, section 3: C1 = C2 = 100 pF, gm 1.88 mS, Rx 4.77 kOhm
GM, RX, C = 1.88e-3, 4.77e3, 100e-12


def reference_terms(**changes):
    base = dict(c1=C, c2=C, gm=GM, rx=RX, b_ratio={4: 1.0, 8: 1.0, 16: 1.0}, tau_b={4: 0.0, 8: 0.0, 16: 0.0})
    base.update(changes)
    return Terms(**base)


def test_reference_pole_frequency_and_q():
    print("f_p and Q from equations (9) and (12) of the reference paper")
    assert model.pole_frequency(GM, RX, C, C) == pytest.approx(1e6, rel=1e-3)
    assert model.quality_factor(GM, RX, C, C) == pytest.approx(3.0, abs=0.01)


def test_reference_poles_of_the_ideal_transfer():
    fp, q = model.poles(model.ideal_transfer(GM, RX, C, C, 1.0))
    assert fp == pytest.approx(1e6, rel=1e-3)
    assert q == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("b, expected", [(0.5, -6.0), (0.8, -14.0)])
def test_reference_notch_gain(b, expected):
    print(f"notch gain at B = {b}, equation (16)")
    fp = model.pole_frequency(GM, RX, C, C)
    assert model.gain_db(model.ideal_transfer(GM, RX, C, C, b), fp) == pytest.approx(expected, abs=0.1)


def test_nodal_model_reproduces_the_reference_figures():
    terms = reference_terms()
    fp, q = model.pole(terms, 1e6)
    assert fp == pytest.approx(1e6, rel=1e-3)
    assert q == pytest.approx(3.0, abs=0.01)
    _, k = model.respond([fp], terms, 4)
    assert 20 * math.log10(abs(k[0])) == pytest.approx(-6.0, abs=0.1)


@pytest.mark.parametrize("code, b", [(0, 0.0), (8, 1.0), (16, 2.0)])
def test_nodal_model_equals_the_closed_form(code, b):
    freq = np.logspace(4, 7, 61)
    _, k = model.respond(freq, reference_terms(), code)
    ideal = model.ideal_transfer(GM, RX, C, C, b)(2j * np.pi * freq)
    assert np.max(np.abs(k - ideal)) < 1e-6


def test_transfer_is_inverting_in_the_passband():
    _, k = model.respond([1e3], reference_terms(), 8)
    assert k[0].real == pytest.approx(-1.0, abs=1e-3)


@pytest.mark.parametrize("c1, c2", [(2 * C, C), (C, 2 * C)])
def test_q_follows_c1_over_c2_in_both_orders(c1, c2):
    terms = reference_terms(c1=c1, c2=c2)
    _, q = model.pole(terms, model.pole_frequency(GM, RX, c1, c2))
    assert q == pytest.approx(3.0 * math.sqrt(c1 / c2), rel=5e-3)


@pytest.mark.parametrize("error, depth", [(0.01, 40.0), (0.02, 34.0)])
def test_mirror_gain_error_sets_the_depth(error, depth):
    print(f"an in-phase error of {error:.0%} leaves about {depth} dB")
    _, found = model.notch(reference_terms(m=1 + error))
    assert found == pytest.approx(depth, abs=0.5)


def test_array_delay_lowers_the_zero_and_mirror_delay_raises_it():
    # a pole of the array path at f_B lowers the zero by f_p / (2 Q f_B); a delay of 1 / (2 pi f_B) acts alike
    pole_mhz = 15e6
    tau = 1 / (2 * math.pi * pole_mhz)
    fp = model.pole_frequency(GM, RX, C, C)
    expected = fp / (2 * 3.0 * pole_mhz) * 100
    array_late = model.predict(reference_terms(tau_b={4: 0.0, 8: tau, 16: tau}))
    mirror_late = model.predict(reference_terms(tau_m=tau))
    assert array_late["offset_pct"] == pytest.approx(-expected, rel=0.1)
    assert mirror_late["offset_pct"] == pytest.approx(expected, rel=0.1)


def test_z_capacitance_moves_the_poles_not_the_depth():
    base = model.predict(reference_terms())
    loaded = model.predict(reference_terms(c_wire_z=2e-12))
    assert loaded["fp"] == pytest.approx(base["fp"] / math.sqrt(1.02), rel=2e-3)
    assert loaded["depth_db"] > 45


def test_rejection_of_a_tone_on_the_poles():
    terms = reference_terms()
    fp = model.pole_frequency(GM, RX, C, C)
    assert model.rejection_db(terms, fp) > 55
    assert model.rejection_db(model.with_errors(terms, m=0.01), fp) == pytest.approx(40.0, abs=0.5)


def test_allpass_is_flat_with_ideal_terms():
    assert model.allpass_deviation_db(reference_terms()) < 1e-3


def test_sources_reach_out_as_expected():
    terms = reference_terms()
    _, direct = model.solve([1e3], terms, 8, {"out": 1.0})
    assert direct[0] == pytest.approx(1.0)
    _, through = model.solve([1e3], terms, 8, {"z": 1.0})
    assert through[0].real == pytest.approx(-1.0, abs=1e-3)


def test_from_blocks_sorts_the_per_code_terms():
    terms = Terms.from_blocks(C, C, {"gm": GM, "rx": RX}, {"b_ratio_8": 0.99, "tau_b_8": 1e-9,
                                                           "b_ratio_16": 0.98, "tau_b_16": 2e-9})
    assert terms.b_ratio == {8: 0.99, 16: 0.98}
    assert terms.tau_b == {8: 1e-9, 16: 2e-9}


def test_with_errors_scales_each_term():
    terms = model.with_errors(reference_terms(), zc_ratio=0.02, b_ratio=-0.01)
    assert terms.zc_ratio == pytest.approx(1.02)
    assert terms.b_ratio[8] == pytest.approx(0.99)


@pytest.mark.parametrize("changes", [{"gm": -GM}, {"rx": 0.0}, {"c1": math.nan}, {"tau_m": math.nan}])
def test_bad_terms_are_refused(changes):
    with pytest.raises(ModelError):
        reference_terms(**changes)


def test_unknown_block_term_is_refused():
    with pytest.raises(ModelError, match="not in the model"):
        Terms.from_blocks(C, C, {"gm": GM, "rx": RX, "gain_of_nothing": 1.0})


def test_code_without_array_terms_is_refused():
    with pytest.raises(ModelError, match="code 3"):
        model.respond([1e6], reference_terms(), 3)


def test_unknown_source_is_refused():
    with pytest.raises(ModelError, match="no source"):
        model.solve([1e6], reference_terms(), 8, {"vdd": 1.0})


def test_ideal_transfer_refuses_a_negative_rx():
    with pytest.raises(ModelError):
        model.ideal_transfer(GM, -RX, C, C, 1.0)
