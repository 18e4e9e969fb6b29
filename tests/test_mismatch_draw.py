"""One mismatch sample keeps its draw across separate runs, as the trim search needs."""

import pytest

from bayside import spice

PAIR = """
vdd vdd 0 {vdd}
vbias bias 0 0.6
vin inp 0 {vin}
xa da inp ta 0 sg13_lv_nmos w=2u l=0.13u
xb db inp ta 0 sg13_lv_nmos w=2u l=0.13u
itail ta 0 100u
ra vdd da 2k
rb vdd db 2k
.param vin=0.7
.control
op
let offset = v(da)-v(db)
print offset
.endc
"""


def offset(tmp_path, name, seed, vin=0.7, temp=None):
    deck = f"* pair\n{spice.header('tt', seed=seed, temp=temp)}{PAIR.replace('.param vin=0.7', f'.param vin={vin}')}"
    return spice.values(spice.run(deck, tmp_path / name))["offset"]


def test_same_seed_same_draw(tmp_path):
    print("running a mismatched pair three times")
    first = offset(tmp_path, "first", 3)
    again = offset(tmp_path, "again", 3)
    other = offset(tmp_path, "other", 4)
    assert first == again
    assert abs(first - other) > 1e-5


def test_draw_survives_changed_sources_and_temperature(tmp_path):
    first = offset(tmp_path, "first", 5)
    shifted = offset(tmp_path, "shifted", 5, vin=0.72)
    hot = offset(tmp_path, "hot", 5, temp=100)
    nominal = offset(tmp_path, "nominal", 0)
    assert abs(first - nominal) > 1e-5
    assert shifted == pytest.approx(first, rel=0.03)
    assert hot == pytest.approx(first, rel=0.25)
