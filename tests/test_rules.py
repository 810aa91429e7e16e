"""Tests of the project's own layout rules (layout/rules.py)."""
import importlib.util
import os
import pathlib
import subprocess
import sys

import pytest


def _klayout_path():
    """The klayout module may live only in the EDA Python; borrow its site-packages."""
    try:
        import klayout.db  # noqa: F401
        return
    except ImportError:
        pass
    python = os.environ.get("PYTHON_EXE", "python3")
    found = subprocess.run([python, "-c", "import klayout, os; print(os.path.dirname(os.path.dirname(klayout.__file__)))"],
                           capture_output=True, text=True, check=True)
    sys.path.append(found.stdout.strip())


_klayout_path()
import klayout.db as db  # noqa: E402

_spec = importlib.util.spec_from_file_location("rules", pathlib.Path(__file__).parents[1] / "layout" / "rules.py")
rules = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rules)


def write(folder, shapes, name="case.gds"):
    """A one-cell GDS from {(layer, datatype): [(left, bottom, right, top) in um]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for spec, boxes in shapes.items():
        index = layout.layer(*spec)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    path = folder / name
    layout.write(str(path))
    return str(path)


def spacing(folder, layer, first_width, gap, second_width, run, rule):
    """Two parallel lines of the given widths, gap and run; failing places under one rule."""
    path = write(folder, {layer: [(0, 0, first_width, run), (first_width + gap, 0, first_width + gap + second_width, run)]})
    boxes, _ = rules.wide_spacing(rules.Shapes(path), *rule)
    return len(boxes)


METAL1_WIDE = (rules.METAL1, 0.30, 0.22, 1.0)
METAL2_WIDE = (rules.METAL2, 0.39, 0.24, 1.0)
METAL3_TEN = (rules.METAL3, 10.0, 0.60, 10.0)
TOPMETAL2_WIDE = (rules.TOPMETAL2, 5.0, 5.0, 50.0)


def test_metal1_wide_line_needs_022(tmp_path):
    assert spacing(tmp_path, rules.METAL1, 0.4, 0.20, 0.2, 2.0, METAL1_WIDE) == 1
    assert spacing(tmp_path, rules.METAL1, 0.2, 0.20, 0.4, 2.0, METAL1_WIDE) == 1
    assert spacing(tmp_path, rules.METAL1, 0.4, 0.22, 0.2, 2.0, METAL1_WIDE) == 0


def test_jogged_wide_line_keeps_its_run(tmp_path):
    # Planted case: the wide line steps by 10 nm every 0.9 um, so no single edge pair runs over 1 um
    steps = [(0, 0.9 * k, 0.4 + 0.01 * (k % 2), 0.9 * (k + 1)) for k in range(5)]
    path = write(tmp_path, {rules.METAL1: steps + [(0.61, 0, 0.81, 4.5)]})
    assert len(rules.wide_spacing(rules.Shapes(path), *METAL1_WIDE)[0]) == 1
    short = [(0, 0.9 * k, 0.4 + 0.01 * (k % 2), 0.9 * (k + 1)) for k in range(5)]
    path = write(tmp_path, {rules.METAL1: short + [(0.61, 0, 0.81, 0.9)]}, "short.gds")
    assert rules.wide_spacing(rules.Shapes(path), *METAL1_WIDE)[0] == []


def test_metal1_rule_needs_width_and_run(tmp_path):
    assert spacing(tmp_path, rules.METAL1, 0.3, 0.20, 0.3, 2.0, METAL1_WIDE) == 0
    assert spacing(tmp_path, rules.METAL1, 0.4, 0.20, 0.2, 0.8, METAL1_WIDE) == 0


def test_metal2_wide_line_needs_024(tmp_path):
    assert spacing(tmp_path, rules.METAL2, 0.45, 0.23, 0.2, 2.0, METAL2_WIDE) == 1
    assert spacing(tmp_path, rules.METAL2, 0.2, 0.23, 0.45, 2.0, METAL2_WIDE) == 1
    assert spacing(tmp_path, rules.METAL2, 0.45, 0.24, 0.2, 2.0, METAL2_WIDE) == 0
    assert spacing(tmp_path, rules.METAL2, 0.39, 0.23, 0.2, 2.0, METAL2_WIDE) == 0


def test_ten_micron_lines_need_06(tmp_path):
    assert spacing(tmp_path, rules.METAL3, 10.5, 0.5, 0.3, 12.0, METAL3_TEN) == 1
    assert spacing(tmp_path, rules.METAL3, 0.3, 0.5, 10.5, 12.0, METAL3_TEN) == 1
    assert spacing(tmp_path, rules.METAL3, 10.5, 0.6, 0.3, 12.0, METAL3_TEN) == 0
    assert spacing(tmp_path, rules.METAL3, 10.5, 0.5, 0.3, 9.0, METAL3_TEN) == 0


def test_topmetal2_wide_lines_need_5(tmp_path):
    assert spacing(tmp_path, rules.TOPMETAL2, 6.0, 4.0, 2.0, 60.0, TOPMETAL2_WIDE) == 1
    assert spacing(tmp_path, rules.TOPMETAL2, 6.0, 4.0, 2.0, 40.0, TOPMETAL2_WIDE) == 0
    assert spacing(tmp_path, rules.TOPMETAL2, 4.0, 4.0, 4.0, 60.0, TOPMETAL2_WIDE) == 0


def test_empty_topmetal2_is_reported_not_passed(tmp_path):
    path = write(tmp_path, {rules.METAL1: [(0, 0, 1, 1)]})
    boxes, detail = rules.wide_spacing(rules.Shapes(path), *TOPMETAL2_WIDE)
    assert boxes is None and "no shapes" in detail


def test_missing_metal_layer_fails(tmp_path):
    path = write(tmp_path, {rules.METAL1: [(0, 0, 1, 1)]})
    with pytest.raises(rules.RuleError):
        rules.wide_spacing(rules.Shapes(path), *METAL2_WIDE)


def latchup_case(folder, nplus_left, nplus_right):
    """A tie at the origin and an N+ strip along x."""
    tie = (0, 0, 1, 1)
    return write(folder, {rules.ACTIV: [tie, (nplus_left, 0, nplus_right, 1)], rules.PSD: [(-0.1, -0.1, 1.1, 1.1)]},
                 f"latchup_{nplus_left:g}.gds")


def test_latchup_reach(tmp_path):
    near = latchup_case(tmp_path, 19.5, 20.9)
    far = latchup_case(tmp_path, 21.5, 22.5)
    assert rules.latchup(rules.Shapes(near))[0] == []
    assert len(rules.latchup(rules.Shapes(far))[0]) == 1


def test_latchup_holds_for_every_part(tmp_path):
    path = latchup_case(tmp_path, 15.0, 25.0)
    assert len(rules.latchup(rules.Shapes(path))[0]) == 1


def test_latchup_without_ties_fails(tmp_path):
    path = write(tmp_path, {rules.ACTIV: [(0, 0, 1, 1)], rules.PSD: [(50, 50, 51, 51)]})
    with pytest.raises(rules.RuleError):
        rules.latchup(rules.Shapes(path))
    path = write(tmp_path, {rules.PSD: [(0, 0, 1, 1)]}, "noactive.gds")
    with pytest.raises(rules.RuleError):
        rules.latchup(rules.Shapes(path))


def test_island_tap_is_no_substrate_tie(tmp_path):
    # Planted case: the only tap near the N+ strip sits in an isolated p-well over nBuLay
    shapes = {rules.ACTIV: [(0, 0, 1, 1), (10, 0, 12, 1), (40, 0, 41, 1)],
              rules.PSD: [(-0.1, -0.1, 1.1, 1.1), (39.9, -0.1, 41.1, 1.1)],
              rules.NBULAY: [(-2, -2, 3, 3)]}
    path = write(tmp_path, shapes)
    assert len(rules.latchup(rules.Shapes(path))[0]) == 1
    del shapes[rules.NBULAY]
    path = write(tmp_path, shapes, "plain.gds")
    assert rules.latchup(rules.Shapes(path))[0] == []


def test_island_nplus_is_left_out(tmp_path):
    shapes = {rules.ACTIV: [(0, 0, 1, 1), (5, 0, 6, 1), (40, 0, 42, 1), (44, 0, 45, 1)],
              rules.PSD: [(-0.1, -0.1, 1.1, 1.1), (43.9, -0.1, 45.1, 1.1)],
              rules.NBULAY: [(38, -2, 47, 3)]}
    assert rules.latchup(rules.Shapes(write(tmp_path, shapes)))[0] == []


def island(folder, buried, ring_gap=False):
    """A 10 um n-well ring, 2 um wide, around an island; nBuLay given."""
    ring = [(0, 0, 10, 2), (0, 8, 10, 10), (0, 2, 2, 8)]
    ring.append((8, 2, 10, 5) if ring_gap else (8, 2, 10, 8))
    return write(folder, {rules.NWELL: ring, rules.NBULAY: [buried]})


def test_ring_over_nbulay(tmp_path):
    assert rules.ring_overlap(rules.Shapes(island(tmp_path, (1, 1, 9, 9))))[0] == []
    assert rules.ring_overlap(rules.Shapes(island(tmp_path, (1.3, 1.3, 8.7, 8.7))))[0] == []


def test_ring_with_gap_fails(tmp_path):
    assert len(rules.ring_overlap(rules.Shapes(island(tmp_path, (1, 1, 9, 9), ring_gap=True)))[0]) == 1


def test_nbulay_short_of_ring_fails(tmp_path):
    assert len(rules.ring_overlap(rules.Shapes(island(tmp_path, (1.4, 1.4, 8.6, 8.6))))[0]) == 1
    assert len(rules.ring_overlap(rules.Shapes(island(tmp_path, (2.5, 2.5, 7.5, 7.5))))[0]) == 1


def test_no_island_fails(tmp_path):
    path = write(tmp_path, {rules.NWELL: [(0, 0, 5, 5)], rules.NBULAY: [(1, 1, 4, 4)]})
    with pytest.raises(rules.RuleError):
        rules.ring_overlap(rules.Shapes(path))


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.Shapes(str(tmp_path / "none.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(rules.RuleError):
        rules.Shapes(str(garbled))
    assert rules.main([str(tmp_path / "none.gds")]) == 1
