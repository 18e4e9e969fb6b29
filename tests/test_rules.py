"""LU.b and wide-metal spacing on small drawn GDS with known answers."""

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import rules  # noqa: E402


def gds(tmp_path, shapes, name="case"):
    """A GDS of one top cell; shapes are (layer pair, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for pair, *corners in shapes:
        box = db.DBox(*corners)
        top.shapes(layout.layer(*pair)).insert(box)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def figures(path, rule_name):
    layout, top = rules.load(path)
    rule = next(rule for rule in rules.SPACINGS if rule.name == rule_name)
    return rules.spacing(layout, top, rule)


M1, M2, TM2 = rules.METAL["Metal1"], rules.METAL["Metal2"], rules.METAL["TopMetal2"]


def test_clean_cell_passes(tmp_path):
    print("drawing a clean cell")
    path = gds(tmp_path, [(rules.ACTIV, 0, 0, 2, 2), (rules.ACTIV, 5, 0, 6, 2), (rules.PSD, 4.9, -0.1, 6.1, 2.1),
                          (M1, 0, 0, 1, 10), (M1, 1.5, 0, 1.8, 10)])
    assert rules.check(path) == 0


def test_far_nplus_breaks_lu_b(tmp_path):
    path = gds(tmp_path, [(rules.ACTIV, 0, 0, 1, 1), (rules.PSD, -0.1, -0.1, 1.1, 1.1), (rules.ACTIV, 31, 0, 33, 1)])
    layout, top = rules.load(path)
    count, reach = rules.tie_distance(layout, top)
    assert count == 1
    assert reach == pytest.approx(32, abs=0.1)


def test_every_part_of_an_nplus_area_counts(tmp_path):
    # a long N+ strip that starts beside the tie and runs past 20 um
    path = gds(tmp_path, [(rules.ACTIV, 0, 0, 1, 1), (rules.PSD, -0.1, -0.1, 1.1, 1.1), (rules.ACTIV, 2, 0, 26, 1)])
    layout, top = rules.load(path)
    count, reach = rules.tie_distance(layout, top)
    assert count == 1
    assert reach == pytest.approx(25, abs=0.1)


def test_nplus_in_a_well_needs_no_tie(tmp_path):
    path = gds(tmp_path, [(rules.ACTIV, 0, 0, 1, 1), (rules.PSD, -0.1, -0.1, 1.1, 1.1), (rules.ACTIV, 40, 0, 41, 1),
                          (rules.NWELL, 39, -1, 42, 2)])
    layout, top = rules.load(path)
    assert rules.tie_distance(layout, top)[0] == 0


def test_long_run_beside_wide_metal1_breaks_the_rule(tmp_path):
    path = gds(tmp_path, [(M1, 0, 0, 1, 5), (M1, 1.2, 0, 1.4, 5)])
    count, closest = figures(path, "M1.e")
    assert count == 1
    assert closest == pytest.approx(0.2, abs=1e-6)


def test_short_run_beside_wide_metal1_is_legal(tmp_path):
    path = gds(tmp_path, [(M1, 0, 0, 1, 5), (M1, 1.2, 2, 1.4, 2.8)])
    assert figures(path, "M1.e")[0] == 0


def test_narrow_metal1_lines_need_no_wide_space(tmp_path):
    path = gds(tmp_path, [(M1, 0, 0, 0.3, 5), (M1, 0.5, 0, 0.8, 5)])
    assert figures(path, "M1.e")[0] == 0


def test_metal2_wide_spacing_both_sides_of_the_limit(tmp_path):
    close = gds(tmp_path, [(M2, 0, 0, 0.5, 5), (M2, 0.73, 0, 0.93, 5)], "close")
    apart = gds(tmp_path, [(M2, 0, 0, 0.5, 5), (M2, 0.75, 0, 0.95, 5)], "apart")
    assert figures(close, "M2.e") == (1, pytest.approx(0.23, abs=1e-6))
    assert figures(apart, "M2.e")[0] == 0


def test_very_wide_metal_needs_more_space_over_a_long_run(tmp_path):
    long_run = gds(tmp_path, [(M1, 0, 0, 12, 12), (M1, 12.5, 0, 13, 12)], "long")
    short_run = gds(tmp_path, [(M1, 0, 0, 12, 12), (M1, 12.5, 0, 13, 9)], "short")
    assert figures(long_run, "M1.f")[0] == 1
    assert figures(short_run, "M1.f")[0] == 0


def test_top_metal2_run_length(tmp_path):
    long_run = gds(tmp_path, [(TM2, 0, 0, 6, 60), (TM2, 10, 0, 12, 60)], "long")
    short_run = gds(tmp_path, [(TM2, 0, 0, 6, 60), (TM2, 10, 0, 12, 40)], "short")
    assert figures(long_run, "TM2.bR")[0] == 1
    assert figures(short_run, "TM2.bR")[0] == 0


def test_missing_file_fails(tmp_path):
    sys.argv = ["rules.py", str(tmp_path / "none.gds")]
    assert rules.main() == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is no stream file")
    sys.argv = ["rules.py", str(path)]
    assert rules.main() == 2


def test_violation_exits_non_zero(tmp_path):
    path = gds(tmp_path, [(M1, 0, 0, 1, 5), (M1, 1.2, 0, 1.4, 5), (rules.ACTIV, 0, 0, 1, 1), (rules.PSD, 0, 0, 1, 1)])
    sys.argv = ["rules.py", str(path)]
    assert rules.main() == 1


def test_two_wide_lines_too_close(tmp_path):
    print("drawing two wide Metal2 lines 0.2 um apart")
    path = gds(tmp_path, [(M2, 0, 0, 3, 20), (M2, 3.2, 0, 6.2, 20)])
    count, closest = figures(path, "M2.e")
    assert count == 1
    assert closest == pytest.approx(0.2, abs=0.001)


def test_two_wide_lines_far_enough(tmp_path):
    path = gds(tmp_path, [(M2, 0, 0, 3, 20), (M2, 3.3, 0, 6.3, 20)])
    count, closest = figures(path, "M2.e")
    assert count == 0
    assert closest == pytest.approx(0.3, abs=0.001)
