"""Bias aiming and deck pieces of the filter benches."""

import math

import numpy as np
import pytest

from zapnotch import blocks, deck
from zapnotch.blocks import Characterisation
from zapnotch.deck import BenchError


def square_law_blocks(capacitance=20e-12):
    """gm growing as sqrt(I) and Rx falling as 1/sqrt(I), with known constants."""
    currents = np.linspace(0.1e-6, 40e-6, 400)
    return Characterisation(capacitance, currents, 2.5e-1 * np.sqrt(currents), currents,
                            1.0 / (3e-2 * np.sqrt(currents)))


def test_interpolate_recovers_a_power_law():
    currents = np.linspace(1e-6, 10e-6, 50)
    values = 3e-3 * currents**0.7
    target = 3e-3 * (4e-6) ** 0.7
    assert blocks._interpolate(target, currents, values) == pytest.approx(4e-6, rel=1e-3)


def test_interpolate_takes_a_falling_characteristic_in_either_order():
    currents = np.linspace(1e-6, 10e-6, 50)
    values = 1.0 / currents
    forward = blocks._interpolate(1 / 5e-6, currents, values)
    backward = blocks._interpolate(1 / 5e-6, currents[::-1], values[::-1])
    assert forward == pytest.approx(5e-6, rel=1e-3)
    assert backward == pytest.approx(forward, rel=1e-9)


def test_interpolate_refuses_a_target_outside_the_table():
    currents = np.linspace(1e-6, 10e-6, 10)
    with pytest.raises(BenchError):
        blocks._interpolate(100.0, currents, currents)
    with pytest.raises(BenchError):
        blocks._interpolate(1e-9, currents, currents)


def test_interpolate_refuses_bad_points():
    currents = np.linspace(1e-6, 10e-6, 10)
    values = currents.copy()
    values[3] = np.nan
    with pytest.raises(BenchError):
        blocks._interpolate(5e-6, currents, values)
    with pytest.raises(BenchError):
        blocks._interpolate(5e-6, currents, -currents)


def test_aim_solves_gm_and_rx_for_the_pole():
    blocks = square_law_blocks()
    setting = blocks.aim(1e6, 2.0)
    gm = 2.5e-1 * math.sqrt(setting.ibgm)
    rx = 1.0 / (3e-2 * math.sqrt(setting.ibrx))
    capacitance = 20e-12
    assert gm == pytest.approx(2 * math.pi * 1e6 * capacitance * 2.0, rel=2e-3)
    assert rx == pytest.approx(2.0 / (2 * math.pi * 1e6 * capacitance), rel=2e-3)
    assert math.sqrt(gm / (capacitance**2 * rx)) / (2 * math.pi) == pytest.approx(1e6, rel=3e-3)
    assert math.sqrt(gm * rx) == pytest.approx(2.0, rel=3e-3)


def test_aim_moves_the_right_way_with_frequency():
    blocks = square_law_blocks()
    low, high = blocks.aim(0.5e6, 2.0), blocks.aim(2e6, 2.0)
    assert high.ibgm > low.ibgm
    assert high.ibrx > low.ibrx


def test_frequency_exponent_of_square_law_blocks_is_one_half():
    blocks = square_law_blocks()
    assert blocks.frequency_exponent(blocks.aim(1e6, 2.0)) == pytest.approx(0.5, rel=1e-2)


def test_frequency_exponent_refuses_flat_blocks():
    currents = np.linspace(0.1e-6, 40e-6, 100)
    flat = Characterisation(20e-12, currents, np.full(100, 2.5e-4), currents, np.full(100, 1.6e4))
    with pytest.raises(BenchError):
        flat.frequency_exponent(deck.Setting(1e-6, 1e-6))


def test_code_bits_are_lsb_first():
    assert deck.code_bits(8) == [0, 0, 0, 1, 0]
    assert deck.code_bits(16) == [0, 0, 0, 0, 1]
    assert deck.code_bits(1) == [1, 0, 0, 0, 0]
    with pytest.raises(BenchError):
        deck.code_bits(32)


def test_logic_source_drives_the_inverter_input_with_real_edges():
    constant_high = deck.logic_source("pd", 1, 3.3)
    assert constant_high.split()[-1] == "0"
    steps = deck.logic_source("pd", [(0.0, 1), (1e-6, 0)], 3.3)
    values = steps[steps.index("(") + 1:steps.index(")")].split()
    times, levels = [float(word) for word in values[0::2]], [float(word) for word in values[1::2]]
    assert levels[0] == 0 and levels[-1] == 3.3
    assert times[-1] - times[-2] == pytest.approx(deck.EDGE)
    assert times == sorted(times)


def test_aim_takes_the_falling_branch_of_rx():
    print("aiming on an Rx that rises again past its least value")
    blocks = square_law_blocks()
    rising = blocks.rx.copy()
    turn = 300
    rising[turn:] = rising[turn] * (blocks.rx_currents[turn:] / blocks.rx_currents[turn]) ** 0.5
    folded = Characterisation(blocks.capacitance, blocks.gm_currents, blocks.gm, blocks.rx_currents, rising)
    target = blocks.aim(1e6, 2.0)
    assert folded.aim(1e6, 2.0).ibrx == pytest.approx(target.ibrx, rel=1e-6)
    with pytest.raises(BenchError):
        folded.aim(1e6, 0.3 * rising[turn] * 2 * math.pi * 1e6 * blocks.capacitance)


def test_aim_stops_at_the_first_rise_of_rx():
    print("aiming on an Rx with a hump before a lower minimum")
    blocks = square_law_blocks()
    humped = blocks.rx.copy()
    humped[100:140] *= np.linspace(1.0, 2.5, 40)
    humped[140:] *= 0.5
    folded = Characterisation(blocks.capacitance, blocks.gm_currents, blocks.gm, blocks.rx_currents, humped)
    assert folded.falling_rx() == 101
    target = blocks.aim(1e6, 2.0)
    assert target.ibrx < blocks.rx_currents[100]
    assert folded.aim(1e6, 2.0).ibrx == pytest.approx(target.ibrx, rel=1e-6)


def test_aim_stops_at_the_first_fall_of_gm():
    print("aiming on a gm that falls again past its peak")
    blocks = square_law_blocks()
    peaked = blocks.gm.copy()
    turn = 200
    peaked[turn:] = peaked[turn] * np.geomspace(1.0, 0.05, peaked.size - turn)
    folded = Characterisation(blocks.capacitance, blocks.gm_currents, peaked, blocks.rx_currents, blocks.rx)
    assert folded.rising_gm() == turn + 1
    target = blocks.aim(1e6, 2.0)
    assert target.ibgm < blocks.gm_currents[turn]
    assert folded.aim(1e6, 2.0).ibgm == pytest.approx(target.ibgm, rel=1e-6)
    with pytest.raises(BenchError):
        folded.aim(1e6, 1.5 * peaked[turn] / (2 * math.pi * 1e6 * blocks.capacitance))
