"""Mismatch and tuning maps through the model."""

import json
from dataclasses import replace

import numpy as np
import pytest

from zapnotch import maps, model
from zapnotch.deck import BenchError

C = 20e-12


def nominal_terms():
    return model.Terms(c1=C, c2=C, gm=251e-6, rx=15.9e3, b_ratio={8: 1.0, 16: 1.0}, tau_b={8: 0.0, 16: 0.0})


def test_sample_sigmas_of_a_known_spread():
    nominal = nominal_terms()
    samples = [replace(nominal, zc_ratio=1 + error) for error in (-0.02, 0.0, 0.02)]
    sigmas = maps.sample_sigmas(nominal, samples)
    assert sigmas["zc_ratio"] == pytest.approx(0.02)
    assert sigmas["gm"] == 0.0
    assert sigmas["b_ratio_8"] == 0.0


def test_draws_repeat_with_the_seed_and_follow_the_sigma():
    nominal = nominal_terms()
    sigmas = {name: 0.0 for name in maps.DRAWN}
    sigmas.update({f"{name}_{code}": 0.0 for name in maps.DRAWN_PER_CODE for code in (8, 16)})
    sigmas["m"] = 0.01
    first = [maps.draw(nominal, sigmas, np.random.default_rng(1)).m for _ in range(1)]
    again = [maps.draw(nominal, sigmas, np.random.default_rng(1)).m for _ in range(1)]
    assert first == again
    generator = np.random.default_rng(2)
    values = np.array([maps.draw(nominal, sigmas, generator).m for _ in range(2000)])
    assert np.std(values) == pytest.approx(0.01, rel=0.1)
    assert np.mean(values) == pytest.approx(1.0, abs=1e-3)


def test_statistics_known_answer():
    found = maps.statistics([30.0, 40.0, 50.0])
    assert found["mean"] == pytest.approx(40.0)
    assert found["sigma"] == pytest.approx(10.0)
    assert found["mean_less_3sigma"] == pytest.approx(10.0)
    assert found["min"] == 30.0


def test_a_larger_mirror_error_costs_depth():
    nominal = nominal_terms()
    small, _, _ = maps.figures(replace(nominal, m=1.005))
    large, _, _ = maps.figures(replace(nominal, m=1.01))
    assert small - large == pytest.approx(6.0, abs=0.5)


def write_terms(path, terms, fp=1e6):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"fp": fp, "q": 2.0, "ibgm": 1e-6, "ibrx": 1e-6, "terms": terms.to_dict()}))


def test_terms_survive_the_trip_through_json(tmp_path):
    terms = replace(nominal_terms(), b_ratio={8: 0.995, 16: 0.996})
    write_terms(tmp_path / "terms.json", terms)
    _, back = maps.read_terms(tmp_path / "terms.json")
    assert back == terms


def test_mismatch_map_needs_its_nominal_run(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        maps.mismatch_map(tmp_path / "none.json", tmp_path, tmp_path / "map.md", tmp_path / "map.png", 4.7)


def test_mismatch_map_needs_enough_samples(tmp_path):
    write_terms(tmp_path / "nominal.json", nominal_terms())
    for index in range(3):
        write_terms(tmp_path / f"typical_sample_{index}" / "terms.json", nominal_terms())
    with pytest.raises(BenchError, match="3 sample runs"):
        maps.mismatch_map(tmp_path / "nominal.json", tmp_path, tmp_path / "map.md", tmp_path / "map.png", 4.7)


def test_tuning_map_refuses_a_garbled_table(tmp_path):
    folder = tmp_path / "typical"
    folder.mkdir()
    (folder / "tuning.csv").write_text("ibgm_a,ibrx_a,gm_s,rx_ohm,fp_hz,q\nnot,a,number,at,all,here\n")
    with pytest.raises((BenchError, ValueError)):
        maps.tuning_map(tmp_path, tmp_path / "map.md", tmp_path / "map.png")


def test_tuning_map_needs_a_run(tmp_path):
    with pytest.raises(BenchError, match="no tuning.csv"):
        maps.tuning_map(tmp_path, tmp_path / "map.md", tmp_path / "map.png")


def test_trimmed_rejection_follows_the_pole_and_the_fixed_tone_does_not():
    nominal = nominal_terms()
    slow = replace(nominal, gm=nominal.gm * 0.96)
    _, fixed, trimmed = maps.figures(slow)
    print(f"gm 4 % low: {fixed:.1f} dB on 1 MHz, {trimmed:.1f} dB on its own f_p")
    assert trimmed > fixed + 10
