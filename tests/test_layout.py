# ==============================================================================
# test_layout.py : unit assignment of the drawn trim array
# ==============================================================================

import sys

from conftest import ROOT, load

# The layout scripts import the kit module from their own folder
sys.path.insert(0, str(ROOT / "layout"))

array = load("trim_array_layout", "layout/trim_array.py")
generator = load("trim_gen", "analog/trim_gen.py")
roles = array.assignment()


def places(*names):
    return [place for place, role in roles.items() if role in names]


def test_groups_are_binary_and_centred():
    centre = (array.CENTRE_COLUMN, array.CENTRE_ROW)
    for bit in range(7):
        group = places(f"U{bit}")
        assert len(group) == 2 ** bit
        assert sum(column for column, _ in group) == centre[0] * len(group)
        assert sum(row for _, row in group) == centre[1] * len(group)
    assert places("U0") == [centre]


def test_half_lsb_pair_beside_centre():
    pair = places("UH_0", "UH_1")
    assert sorted(pair) == [(array.CENTRE_COLUMN - 1, array.CENTRE_ROW), (array.CENTRE_COLUMN + 1, array.CENTRE_ROW)]


def test_dummies_close_every_edge():
    edge = [place for place in roles if place[0] in (0, array.COLUMNS - 1) or place[1] in (0, array.ROWS - 1)]
    assert all(roles[place] == "dummy" for place in edge)


def test_schematic_has_the_drawn_dummies():
    assert len(places("dummy")) == generator.DUMMIES
