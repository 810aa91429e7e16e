"""Shared bias settings"""

import pytest

from zapnotch import filterbench
from zapnotch.deck import BenchError, Corner, Setting

HEADER = "* typical\n.lib models.lib mos_tt\n.option seed=1\n.temp 27\n"


def make_corner(folder, header=HEADER, netlist="* The cells of bench notch\n.subckt a x\n.ends a\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)
    return Corner(folder / "header.spice", folder / "cells.spice", folder, 3.3, "typical")


@pytest.fixture
def counted_search(tmp_path, monkeypatch):
    monkeypatch.setattr(filterbench, "BIAS_STORE", tmp_path / "store")
    calls = []

    def search(corner, fp, q, code=8, name="tune", blocks=None, reach=None):
        calls.append(corner.folder)
        setting = Setting(1.25e-6, 2.5e-6, fp * 1.0004, q, [(1.2e-6, 2.4e-6, 0.98e6, 2.1)])
        setting.nodeset = corner.folder / f"{name}_op.nodeset"
        setting.nodeset.write_text(".nodeset v(x)=1.5\n")
        return setting

    monkeypatch.setattr(filterbench, "search_bias", search)
    return calls


def test_key_ignores_the_bench_title_and_seed_only(tmp_path):
    print("keys of two benches at one corner, and of changed models and netlists")
    notch = make_corner(tmp_path / "notch")
    settle = make_corner(tmp_path / "settle", HEADER.replace("typical", "typical sample 3").replace("seed=1", "seed=3"),
                         "* The cells of bench settle\n.subckt a x\n.ends a\n")
    hot = make_corner(tmp_path / "hot", HEADER.replace(".temp 27", ".temp 85"))
    wider = make_corner(tmp_path / "wider", netlist="* The cells of bench notch\n.subckt a x y\n.ends a\n")
    key = filterbench.bias_key(notch, 1e6, 2.0, 8, 0.01)
    assert filterbench.bias_key(settle, 1e6, 2.0, 8, 0.01) == key
    assert filterbench.bias_key(hot, 1e6, 2.0, 8, 0.01) != key
    assert filterbench.bias_key(wider, 1e6, 2.0, 8, 0.01) != key
    assert filterbench.bias_key(notch, 0.5e6, 2.0, 8, 0.01) != key
    assert filterbench.bias_key(notch, 1e6, 2.0, 16, 0.01) != key


def test_second_bench_reads_the_stored_bias(tmp_path, counted_search):
    print("two benches of one corner share one search")
    first = filterbench.set_bias(make_corner(tmp_path / "notch"), 1e6, 2.0)
    second = filterbench.set_bias(make_corner(tmp_path / "settle"), 1e6, 2.0, name="settle")
    assert len(counted_search) == 1
    assert (second.ibgm, second.ibrx, second.fp, second.q) == (first.ibgm, first.ibrx, first.fp, first.q)
    assert second.history == first.history
    assert second.nodeset == tmp_path / "settle" / "settle_op.nodeset"
    assert second.nodeset.read_text() == first.nodeset.read_text()


def test_other_target_or_corner_searches_again(tmp_path, counted_search):
    print("a new target and a new corner each search")
    filterbench.set_bias(make_corner(tmp_path / "a"), 1e6, 2.0)
    filterbench.set_bias(make_corner(tmp_path / "b"), 1.64e6, 2.0)
    filterbench.set_bias(make_corner(tmp_path / "c", HEADER.replace("mos_tt", "mos_ss")), 1e6, 2.0)
    assert len(counted_search) == 3


def test_sample_deck_is_never_shared(tmp_path, counted_search):
    print("mismatch samples search on their own")
    header = HEADER + ".lib models.lib mos_tt_mismatch\n"
    for index in range(2):
        corner = make_corner(tmp_path / f"sample_{index}", header)
        assert corner.is_sample
        filterbench.set_bias(corner, 1e6, 2.0)
    assert len(counted_search) == 2


@pytest.mark.parametrize("record", ["", "{", '{"ibgm": 1e-6}',
                                    '{"ibgm": 1, "ibrx": 1, "fp": 1, "q": 2, "history": [], "nodeset": " ", "folder": "x"}'])
def test_garbled_record_fails(tmp_path, record):
    print("a stored record that is cut short or empty")
    stored = tmp_path / "record.json"
    stored.write_text(record)
    with pytest.raises(BenchError):
        filterbench.read_bias(stored, make_corner(tmp_path / "bench"), "tune")
