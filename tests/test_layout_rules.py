import pathlib
import shutil

import gdstk
import pytest

from layout import draw, rules

ROOT = pathlib.Path(__file__).resolve().parent.parent


def write(path, shapes):
    cell = gdstk.Cell("case")
    for layer, (x0, y0, x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def failures(path):
    _, results = rules.check(path)
    return {rule: len(found) for rule, found in results if found}


TIE = [((1, 0), (0, 0, 2, 2)), ((14, 0), (-0.1, -0.1, 2.1, 2.1))]
M1_RULE = "Metal1 space 0.22 beside wider than 0.3 over 1.0"
M2_WIDE_RULE = "Metal2 space 0.6 beside wider than 10.0 over 10.0"


# LATCH-UP REACH
def test_nplus_near_tie_passes(tmp_path):
    assert failures(write(tmp_path / "a.gds", TIE + [((1, 0), (15, 0, 17, 2))])) == {}


def test_nplus_beyond_reach_fails(tmp_path):
    found = failures(write(tmp_path / "a.gds", TIE + [((1, 0), (15, 0, 25, 2))]))
    assert found == {"LU.b": 1}


def test_nplus_in_well_is_not_counted(tmp_path):
    shapes = TIE + [((1, 0), (40, 0, 42, 2)), ((31, 0), (39, -1, 43, 3))]
    assert failures(write(tmp_path / "a.gds", shapes)) == {}


def test_no_tie_fails(tmp_path):
    assert failures(write(tmp_path / "a.gds", [((1, 0), (0, 0, 1, 1))])) == {"LU.b": 1}


# WIDE-LINE SPACING
def test_wide_metal1_close_fails(tmp_path):
    shapes = [((8, 0), (0, 0, 5, 0.5)), ((8, 0), (0, 0.7, 5, 0.9))]
    assert failures(write(tmp_path / "a.gds", shapes)) == {M1_RULE: 1}


def test_wide_metal1_at_space_passes(tmp_path):
    shapes = [((8, 0), (0, 0, 5, 0.5)), ((8, 0), (0, 0.73, 5, 0.93))]
    assert failures(write(tmp_path / "a.gds", shapes)) == {}


def test_narrow_metal1_close_passes(tmp_path):
    shapes = [((8, 0), (0, 0, 5, 0.2)), ((8, 0), (0, 0.4, 5, 0.6))]
    assert failures(write(tmp_path / "a.gds", shapes)) == {}


def test_short_run_passes(tmp_path):
    shapes = [((8, 0), (0, 0, 5, 0.5)), ((8, 0), (0, 0.7, 0.8, 0.9))]
    assert failures(write(tmp_path / "a.gds", shapes)) == {}


def test_very_wide_metal2_fails_at_half_micron(tmp_path):
    shapes = [((10, 0), (0, 0, 12, 11)), ((10, 0), (0, 11.5, 12, 11.8))]
    assert failures(write(tmp_path / "a.gds", shapes)) == {M2_WIDE_RULE: 1}


def test_very_wide_metal2_passes_at_its_space(tmp_path):
    shapes = [((10, 0), (0, 0, 12, 11)), ((10, 0), (0, 11.65, 12, 11.95))]
    assert failures(write(tmp_path / "a.gds", shapes)) == {}


# BAD INPUT
def test_missing_layout_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.check(tmp_path / "none.gds")
    assert rules.main([str(tmp_path / "none.gds")]) == 2


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"not a layout at all")
    assert rules.main([str(path)]) == 2


# DRAWN BLOCK WITH A PLANTED VIOLATION
def test_violation_in_drawn_integrator_is_caught(tmp_path):
    drawn = ROOT / "build" / "gds" / "integrator.gds"
    if not drawn.exists():
        draw.main(["integrator"])
    assert failures(drawn) == {}
    copy = tmp_path / "integrator.gds"
    shutil.copy(drawn, copy)
    library = gdstk.read_gds(str(copy))
    top = library.top_level()[0]
    top.add(gdstk.rectangle((80, 0), (81, 1), layer=1, datatype=0))
    library.write_gds(str(copy))
    assert failures(copy) == {"LU.b": 1}
