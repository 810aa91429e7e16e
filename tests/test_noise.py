"""Noise tables and their combination through the model."""

import math

import numpy as np
import pytest

from zapnotch import noise
from zapnotch.model import ModelError, Terms, solve
from zapnotch.noise import NoiseError, Source

BOLTZMANN = 1.380649e-23
ROOM = 300.15
FREQUENCY = np.geomspace(10e3, 10e6, 61)
WHITE = 1e-24


def raw_text(names, frequency, rows, plot="Noise Spectral Density Curves - (V^2 or A^2)/Hz"):
    """An ASCII raw file as ngspice writes a noise spectrum, for the reader's tests."""
    lines = ["Title: * test", "Date: today", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(frequency)}", "Variables:",
             "\t0\tfrequency\tfrequency grid=3"]
    lines += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names, start=1)]
    lines.append("Values:")
    for point, (value, row) in enumerate(zip(frequency, rows)):
        lines.append(f" {point}\t{value:.15e}")
        lines += [f"\t{item:.15e}" for item in row]
    return "\n".join(lines) + "\n\n"


def good_raw(tmp_path, rows=None, name="good.raw", **options):
    frequency = [1e3, 1e4, 1e5]
    rows = rows if rows is not None else [[2e-24, 1e-24, 1e-24]] * 3
    path = tmp_path / name
    path.write_text(raw_text(["onoise_spectrum", "onoise_n.xr.nr1_body thermal noise", "onoise_r1"],
                             frequency, rows, **options))
    return path


# Port reading against a resistor

@pytest.mark.parametrize("ohms, reading", [(10e3, 1.0), (40e3, 1.0), (10e3, 1e3)])
def test_resistor_noise_through_port_reading(tmp_path, ohms, reading):
    print(f"noise: {ohms / 1e3:g} kOhm read at {reading:g} V/A at a held port against 4kT/R and 4kTR")
    body = f"vs s 0 dc 0 ac 0\nr1 s a {ohms:g}\n" + noise.port_reading("a", 0.5, reading)
    spectrum = noise.noise_runs("* resistor noise\n", body, "vs", {"a": "read_a"}, "resistor", tmp_path,
                                sweep=(1e3, 1e6, 5))["a"]
    assert spectrum.frequency[0] == pytest.approx(1e3) and spectrum.frequency[-1] == pytest.approx(1e6)
    assert spectrum.output / reading ** 2 == pytest.approx(4 * BOLTZMANN * ROOM / ohms, rel=0.02)
    assert spectrum.referred == pytest.approx(4 * BOLTZMANN * ROOM * ohms, rel=0.02)


def test_two_outputs_of_one_deck_keep_their_tables(tmp_path):
    print("noise: two held ports of one deck, 10 and 40 kOhm, read in either order")
    body = ("vs s 0 dc 0 ac 0\nr1 s a 10k\nr2 s b 40k\n"
            + noise.port_reading("a", 0.5) + noise.port_reading("b", 0.5))
    for order in (("a", "b"), ("b", "a")):
        spectra = noise.noise_runs("* two resistors\n", body, "vs", {port: f"read_{port}" for port in order},
                                   "two", tmp_path, sweep=(1e3, 1e4, 2))
        assert spectra["a"].output == pytest.approx(4 * BOLTZMANN * ROOM / 10e3, rel=0.02)
        assert spectra["b"].output == pytest.approx(4 * BOLTZMANN * ROOM / 40e3, rel=0.02)


def test_noise_run_that_fails_raises(tmp_path):
    print("noise: a deck with an unknown subcircuit raises")
    body = "vs s 0 dc 0 ac 0\nx1 s a nosuchcell\n" + noise.port_reading("a", 0.5)
    with pytest.raises(Exception, match="nosuchcell"):
        noise.noise_runs("* broken\n", body, "vs", {"a": "read_a"}, "broken", tmp_path)


# Reading noise tables

def test_read_spectrum_keeps_names_with_spaces(tmp_path):
    print("noise: a raw table with a generator name in words")
    frequency, vectors = noise.read_spectrum(good_raw(tmp_path))
    assert list(frequency) == [1e3, 1e4, 1e5]
    assert [name for name, _ in vectors][1] == "onoise_n.xr.nr1_body thermal noise"
    assert noise.vector(vectors, "onoise_spectrum") == pytest.approx([2e-24] * 3)


def test_missing_table_raises(tmp_path):
    print("noise: a missing table raises")
    with pytest.raises(NoiseError, match="no such"):
        noise.read_spectrum(tmp_path / "absent.raw")


@pytest.mark.parametrize("damage", ["truncated", "word", "count", "values", "plot", "order", "index"])
def test_garbled_table_raises(tmp_path, damage):
    print(f"noise: a table garbled by {damage} raises")
    path = good_raw(tmp_path)
    text = path.read_text()
    if damage == "truncated":
        text = text[:text.rindex("\t")]
    elif damage == "word":
        text = text.replace("2.000000000000000e-24", "two", 1)
    elif damage == "count":
        text = text.replace("No. Variables: 4", "No. Variables: 5")
    elif damage == "values":
        text = text.replace("Values:", "Vectors:")
    elif damage == "plot":
        text = text.replace("Noise Spectral Density Curves", "AC Analysis")
    elif damage == "order":
        text = text.replace("1.000000000000000e+04", "1.000000000000000e+02")
    elif damage == "index":
        text = text.replace("\n 1\t", "\n 7\t")
    path.write_text(text)
    with pytest.raises(NoiseError):
        noise.read_spectrum(path)


@pytest.mark.parametrize("value", [-1e-26, float("nan"), float("inf")])
def test_negative_or_nan_density_raises(tmp_path, value):
    print(f"noise: a generator density of {value} raises")
    rows = [[2e-24, 1e-24, 1e-24], [2e-24, value, 1e-24], [2e-24, 1e-24, 1e-24]]
    with pytest.raises(NoiseError, match="thermal noise"):
        noise.read_spectrum(good_raw(tmp_path, rows))


def test_missing_vector_raises(tmp_path):
    print("noise: a table without the wanted vector raises")
    _, vectors = noise.read_spectrum(good_raw(tmp_path))
    with pytest.raises(NoiseError):
        noise.vector(vectors, "inoise_spectrum")


# Combination

def white(scale=1.0):
    return np.full(FREQUENCY.size, scale * WHITE)


def flat(gain):
    return np.full(FREQUENCY.size, gain, dtype=complex)


def test_white_source_through_unit_transfer():
    print("noise: white 1e-24 A^2/Hz through a unit transfer over 10 kHz to 4 MHz")
    parts = noise.contributions({"array": Source(("out",), (white(),))}, {"out": flat(1)})
    expected = math.sqrt(WHITE * (4e6 - 10e3))
    assert noise.integrated_rms(FREQUENCY, parts["array"]) == pytest.approx(expected, rel=1e-4)


def test_flicker_source_integrates_to_its_logarithm():
    print("noise: 1/f density integrates to S0 f0 ln(f2/f1)")
    density = WHITE * 1e6 / FREQUENCY
    expected = math.sqrt(WHITE * 1e6 * math.log(4e6 / 10e3))
    assert noise.integrated_rms(FREQUENCY, density) == pytest.approx(expected, rel=2e-3)


def test_transfer_enters_squared():
    print("noise: a transfer of 2 gives four times the density, and of -2j the same")
    for gain in (2.0, -2j):
        parts = noise.contributions({"a": Source(("z",), (white(),))}, {"z": flat(gain)})
        assert parts["a"] == pytest.approx(white(4))
        assert noise.integrated_rms(FREQUENCY, parts["a"]) == pytest.approx(2 * math.sqrt(WHITE * (4e6 - 10e3)))


def test_sources_keep_their_transfers_in_either_order():
    print("noise: two sources of unequal density and transfer, given in both orders")
    sources = {"a": Source(("z",), (white(),)), "b": Source(("out",), (white(4),))}
    transfers = {"z": flat(3), "out": flat(1)}
    for order in (("a", "b"), ("b", "a")):
        parts = noise.contributions({label: sources[label] for label in order},
                                    {node: transfers[node] for node in reversed(transfers)})
        assert parts["a"][0] == pytest.approx(9 * WHITE)
        assert parts["b"][0] == pytest.approx(4 * WHITE)
        shares = noise.shares(FREQUENCY, parts)
        assert shares["a"] == pytest.approx(100 * 9 / 13)
        assert shares["b"] == pytest.approx(100 * 4 / 13)


@pytest.mark.parametrize("sign, expected", [(1, 0.0), (-1, 4.0), (0, 2.0)])
def test_cross_density_of_a_pair_keeps_its_sign(sign, expected):
    print(f"noise: a pair with cross density {sign} S through transfers +1 and -1 gives {expected} S")
    pair = Source(("z", "s"), (white(), white()), sign * white())
    parts = noise.contributions({"ota": pair}, {"z": flat(1), "s": flat(-1)})
    assert parts["ota"] == pytest.approx(white(expected), abs=1e-6 * WHITE)


def test_cross_density_beyond_its_bound_raises():
    print("noise: a cross density larger than the root of the two densities raises")
    with pytest.raises(NoiseError):
        Source(("z", "s"), (white(), white(4)), white(2.1))
    with pytest.raises(NoiseError):
        Source(("z", "s"), (white(), white()))


def test_current_into_s_of_the_ideal_filter_reaches_out_inverted():
    print("noise: a current into S of the ideal filter reaches OUT whole and inverted")
    terms = Terms(c1=20e-12, c2=20e-12, gm=251e-6, rx=15.9e3)
    assert noise.unit_transfer(FREQUENCY, terms, 16, "s") == pytest.approx(flat(-1), rel=1e-3)
    with pytest.raises(NoiseError):
        noise.unit_transfer(FREQUENCY, terms, 16, "photodiode")


def test_voltage_in_series_at_s_needs_a_load_at_s():
    print("noise: a voltage in series with Z_S moves OUT only through the load at S")
    light = Terms(c1=20e-12, c2=1e-18, gm=251e-6, rx=15.9e3, r_s=600.0)
    loaded = Terms(c1=20e-12, c2=1e-18, gm=251e-6, rx=15.9e3, r_s=600.0, g_ota_s=1 / 600.0)
    assert np.max(np.abs(noise.unit_transfer(FREQUENCY, light, 16, "s_series"))) < 1e-9
    # Half of v drops across Z_S, so the mirror takes -v / 1200 and OUT gives +v / 1200
    assert noise.unit_transfer(FREQUENCY, loaded, 16, "s_series") == pytest.approx(flat(1 / 1200), rel=1e-3)
    with pytest.raises(ModelError):
        noise.unit_transfer(FREQUENCY, Terms(c1=20e-12, c2=20e-12, gm=251e-6, rx=15.9e3), 16, "s_series")


@pytest.mark.parametrize("code", [0, 8, 16])
def test_correlated_pair_equals_the_models_ota_source(code):
    print(f"noise: OTA input noise as a correlated pair at Z and S matches the model's OTA source, code {code}")
    terms = Terms(c1=20e-12, c2=20e-12, gm=251e-6, rx=15.9e3, r_s=600.0, c_ota_s=0.2e-12, g_ota_z=1e-7, c_in_z=1e-12)
    voltage = 1e-16
    current = terms.gm ** 2 * voltage
    pair = Source(("z", "s"), (np.full(FREQUENCY.size, current), np.full(FREQUENCY.size, current)),
                  np.full(FREQUENCY.size, -current))
    transfers = {node: noise.unit_transfer(FREQUENCY, terms, code, node) for node in ("z", "s")}
    _, direct = solve(FREQUENCY, terms, code, {"ota": 1.0})
    assert noise.contributions({"ota": pair}, transfers)["ota"] == pytest.approx(np.abs(direct) ** 2 * voltage, rel=1e-6)


def test_referred_divides_by_the_gain_squared():
    print("noise: a density at OUT referred through K = 0.5j is four times larger")
    assert noise.referred(white(), flat(0.5j)) == pytest.approx(white(4))
    with pytest.raises(NoiseError):
        noise.referred(white(), flat(0))


def test_spot_density_interpolates_in_log_log():
    print("noise: 1/f density read between sweep points, and outside the sweep")
    density = WHITE * 1e6 / FREQUENCY
    assert noise.density_at(FREQUENCY, density, 4e6) == pytest.approx(WHITE / 4, rel=1e-6)
    with pytest.raises(NoiseError):
        noise.density_at(FREQUENCY, density, 20e6)
    with pytest.raises(NoiseError):
        noise.integrated_rms(FREQUENCY[10:], density[10:])


@pytest.mark.parametrize("bad", [np.nan, -WHITE])
def test_bad_density_in_combination_raises(bad):
    print(f"noise: a density of {bad} or a missing transfer raises")
    density = white()
    density[5] = bad
    with pytest.raises(NoiseError):
        Source(("out",), (density,))
    with pytest.raises(NoiseError):
        noise.contributions({"a": Source(("out",), (white(),))}, {"z": flat(1)})


def test_output_source_of_the_ideal_filter_refers_unchanged():
    print("noise: white current at OUT of the ideal filter refers to IN unchanged at codes 0 and 16")
    terms = Terms(c1=20e-12, c2=20e-12, gm=251e-6, rx=15.9e3)
    at_out = Source(("out",), (white(),))
    estimates = noise.combine(FREQUENCY, terms, {code: {"array": at_out, "output": at_out} for code in (0, 8, 16)})
    for code in (0, 16):
        assert estimates[code].referred_total == pytest.approx(white(2), rel=1e-6)
        assert noise.integrated_rms(FREQUENCY, estimates[code].referred_total) == pytest.approx(
            math.sqrt(2 * WHITE * (4e6 - 10e3)), rel=1e-4)
    assert estimates[8].referred_total is None


# Density table

def test_table_round_trip_and_damage(tmp_path):
    print("noise: the density table reads back, and a damaged one raises")
    terms = Terms(c1=20e-12, c2=20e-12, gm=251e-6, rx=15.9e3)
    estimates = noise.combine(FREQUENCY, terms, {code: {"output": Source(("out",), (white(),))} for code in (0, 8, 16)})
    estimates[16].filter_referred = white(3)
    path = tmp_path / "noise.csv"
    noise.write_table(path, FREQUENCY, estimates)
    frequency, values = noise.read_table(path, "code16_input_referred_a2_per_hz")
    assert frequency == pytest.approx(FREQUENCY, rel=1e-6)
    assert values == pytest.approx(white(), rel=1e-5)
    assert noise.read_table(path, "code16_filter_input_referred_a2_per_hz")[1] == pytest.approx(white(3), rel=1e-5)
    with pytest.raises(NoiseError):
        noise.read_table(path, "code8_input_referred_a2_per_hz")
    with pytest.raises(NoiseError):
        noise.read_table(tmp_path / "absent.csv", "code16_input_referred_a2_per_hz")
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(NoiseError):
        noise.read_table(path, "code16_input_referred_a2_per_hz")


def test_noise_plot_from_tables(tmp_path):
    print("noise: the density plot draws from each corner's table, and a missing table fails")
    from zapnotch import plots

    terms = Terms(c1=20e-12, c2=20e-12, gm=251e-6, rx=15.9e3)
    estimates = noise.combine(FREQUENCY, terms, {code: {"output": Source(("out",), (white(),))} for code in (0, 8, 16)})
    estimates[16].filter_referred = white(3)
    folder = tmp_path / "typical"
    folder.mkdir()
    noise.write_table(folder / "noise.csv", FREQUENCY, estimates)
    target = tmp_path / "noise.png"
    assert plots.main(["noise", str(folder), str(target)]) == 0
    assert target.stat().st_size > 1000
    assert plots.main(["noise", str(tmp_path / "absent"), str(tmp_path / "absent.png")]) == 1
    assert plots.main(["wake", str(folder), str(folder), str(tmp_path / "two.png")]) == 1
