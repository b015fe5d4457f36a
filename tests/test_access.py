from types import SimpleNamespace

import pytest

from sulvo import routing
from sulvo.build import _check_access
from sulvo.geometry import Rect, RulesNm
from sulvo.routing import M1, M2, RouteError
from sulvo.rules import Rules
from sulvo.template import Template

RULES = Rules()
SPACE = RulesNm(RULES)["M2.b"]
BAND = Rect(1000, 1000, 1300, 1400)
PIN = Rect(900, 900, 1400, 1500)
SIDE = 200


class FixedGrid:
    """Access bands given per pin."""

    def __init__(self, bands):
        self.bands = bands

    def space(self, layer):
        if layer != M2:
            raise KeyError(layer)
        return SPACE

    def access_bands(self, pin, side=None):
        return self.bands[pin]


class TrackGrid(FixedGrid):
    """The router's own band geometry on the kit's template."""

    access_bands = routing.Grid.access_bands

    def __init__(self):
        self.template = Template(RULES)
        self.height = 3780

    def wire(self, layer):
        if layer != M2:
            raise KeyError(layer)
        return RulesNm(RULES)["M2.a"]


def artwork(wires, pins=None, sides=None):
    return SimpleNamespace(pins=pins or {"A": PIN}, wires=wires, pin_sides=sides or {})


def beside(band, side, gap):
    """A square of Metal2 gap away from one side of band."""
    if side == "left":
        return Rect(band.x1 - gap - SIDE, band.y1, band.x1 - gap, band.y1 + SIDE)
    if side == "right":
        return Rect(band.x2 + gap, band.y1, band.x2 + gap + SIDE, band.y1 + SIDE)
    if side == "below":
        return Rect(band.x1, band.y1 - gap - SIDE, band.x1 + SIDE, band.y1 - gap)
    return Rect(band.x1, band.y2 + gap, band.x1 + SIDE, band.y2 + gap + SIDE)


# spacing on each side

@pytest.mark.parametrize("owner", ["A", "B"])
@pytest.mark.parametrize("side", ["left", "right", "below", "above"])
def test_metal2_at_spacing_passes(side, owner):
    _check_access(artwork({(M2, owner): [beside(BAND, side, SPACE)]}), FixedGrid({PIN: [BAND]}))


@pytest.mark.parametrize("side", ["left", "right", "below", "above"])
def test_metal2_inside_spacing_fails(side):
    with pytest.raises(RouteError, match="Metal2 of B blocks the access column of pin A"):
        _check_access(artwork({(M2, "B"): [beside(BAND, side, SPACE - 5)]}), FixedGrid({PIN: [BAND]}))


def test_metal2_over_band_fails():
    with pytest.raises(RouteError):
        _check_access(artwork({(M2, "B"): [Rect(1100, 1100, 1200, 1200)]}), FixedGrid({PIN: [BAND]}))


@pytest.mark.parametrize("order", [1, -1])
def test_own_metal2_may_cross_its_column(order):
    # A's own Metal2 is part of A's port, but B's beside it still blocks
    _check_access(artwork({(M2, "A"): [Rect(1100, 1100, 1200, 1200)]}), FixedGrid({PIN: [BAND]}))
    wires = dict(list({(M2, "A"): [Rect(1100, 1100, 1200, 1200)], (M2, "B"): [beside(BAND, "left", SPACE - 5)]}.items())[::order])
    with pytest.raises(RouteError, match="Metal2 of B"):
        _check_access(artwork(wires), FixedGrid({PIN: [BAND]}))


@pytest.mark.parametrize("offset, fails", [(150, False), (145, True)])
def test_metal2_at_a_corner(offset, fails):
    # 150 nm each way is 212 nm apart, 145 nm each way is 205 nm
    corner = Rect(BAND.x2 + offset, BAND.y2 + offset, BAND.x2 + offset + SIDE, BAND.y2 + offset + SIDE)
    art, grid = artwork({(M2, "B"): [corner]}), FixedGrid({PIN: [BAND]})
    if fails:
        with pytest.raises(RouteError):
            _check_access(art, grid)
    else:
        _check_access(art, grid)


def test_metal1_over_band_passes():
    _check_access(artwork({(M1, "B"): [BAND]}), FixedGrid({PIN: [BAND]}))


@pytest.mark.parametrize("order", [1, -1])
def test_every_pin_is_checked(order):
    other_pin, other_band = Rect(2900, 900, 3400, 1500), Rect(3000, 1000, 3300, 1400)
    pins = dict(list({"A": PIN, "C": other_pin}.items())[::order])
    wires = {(M2, "B"): [beside(other_band, "left", SPACE - 5)]}
    with pytest.raises(RouteError, match="pin C"):
        _check_access(artwork(wires, pins), FixedGrid({PIN: [BAND], other_pin: [other_band]}))


def test_pin_without_access_band_fails():
    with pytest.raises(RouteError):
        _check_access(artwork({(M2, "B"): [Rect(1100, 1100, 1200, 1200)]}), FixedGrid({PIN: []}))


# the router's bands

def test_bands_of_a_pin_holding_one_landing():
    grid = TrackGrid()
    land_x = round(RULES.via1_pad()[0] * 1000)
    half = RulesNm(RULES)["M2.a"] // 2
    pin = Rect(960 - land_x // 2, 735, 960 + land_x // 2, 1365)
    assert grid.access_bands(pin) == [Rect(960 - half, 0, 960 + half, 3780),
                                      Rect(960 - land_x // 2, 735, 960 + land_x // 2, 1365)]

    narrow = Rect(pin.x1 + 5, pin.y1, pin.x2, pin.y2)
    assert grid.access_bands(narrow) == []

    across = Rect(pin.x1, pin.y1, pin.x2 + 480, pin.y1 + 210)
    assert len(grid.access_bands(across)) == 4


def test_bands_kept_free_on_one_side():
    grid = TrackGrid()
    land_x = round(RULES.via1_pad()[0] * 1000)
    half = RulesNm(RULES)["M2.a"] // 2
    pin = Rect(960 - land_x // 2, 735, 960 + land_x // 2, 1365)
    landing = Rect(960 - land_x // 2, 735, 960 + land_x // 2, 1365)
    assert grid.access_bands(pin, "up") == [Rect(960 - half, 735, 960 + half, 3780), landing]
    assert grid.access_bands(pin, "down") == [Rect(960 - half, 0, 960 + half, 1365), landing]


@pytest.mark.parametrize("side, y, fails", [
    ("down", 1365 + SPACE, False), ("down", 1365 + SPACE - 5, True),
    ("up", 1365 + SPACE, True), (None, 1365 + SPACE, True),
])
def test_metal2_across_the_free_side(side, y, fails):
    """Metal2 may cross a pin's column on the side that is not kept free."""
    grid = TrackGrid()
    land_x = round(RULES.via1_pad()[0] * 1000)
    pin = Rect(960 - land_x // 2, 735, 960 + land_x // 2, 1365)
    wire = Rect(500, y, 1500, y + SIDE)
    art = artwork({(M2, "B"): [wire]}, {"A": pin}, {"A": side} if side else None)
    if fails:
        with pytest.raises(RouteError):
            _check_access(art, grid)
    else:
        _check_access(art, grid)


@pytest.mark.parametrize("gap, fails", [(SPACE, False), (SPACE - 5, True)])
def test_metal2_beside_a_track_column(gap, fails):
    grid = TrackGrid()
    land_x = round(RULES.via1_pad()[0] * 1000)
    pin = Rect(960 - land_x // 2, 735, 960 + land_x // 2, 1365)
    column = grid.access_bands(pin)[0]
    wire = Rect(column.x2 + gap, 2500, column.x2 + gap + SIDE, 3000)
    art = artwork({(M2, "B"): [wire]}, {"A": pin})
    if fails:
        with pytest.raises(RouteError):
            _check_access(art, grid)
    else:
        _check_access(art, grid)
