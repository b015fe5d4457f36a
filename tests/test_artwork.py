import pytest

from sulvo import artwork
from sulvo.artwork import Artwork
from sulvo.geometry import Rect, nm
from sulvo.routing import M1, M2

from test_edges import grid  # noqa: F401


def via(grid, x, y):
    border = 2 * grid.rules["M2.c"] + grid.rules["V1.a"]
    return Rect.centred(x, y, border, border)


def art_with(grid, *vias):
    art = Artwork("CASE", grid.width, grid.height)
    land = [nm(value) for value in grid.template.rules.via1_pad()]
    for net, x, y in vias:
        art.vias.append((net, via(grid, x, y)))
        for layer in (M1, M2):
            art.add(layer, net, Rect.centred(x, y, *land))
    return art


# two Via1 of one net closer than V1.b become one via area

@pytest.mark.parametrize("order", [0, 1])
def test_close_vias_of_one_net_merge(grid, order):
    x, y = grid.width // 2, 1800
    pair = [("A", x, y), ("A", x, y + 95)]
    art = art_with(grid, *(pair if order == 0 else pair[::-1]))
    artwork._merge_vias(art, grid)
    assert len(art.vias) == 1
    net, area = art.vias[0]
    assert net == "A" and area == via(grid, x, y).union(via(grid, x, y + 95))


def test_vias_at_the_spacing_stay(grid):
    x, y = grid.width // 2, 1800
    border = via(grid, x, y).height
    space = grid.rules["V1.b"] - 2 * grid.rules["M2.c"]
    art = art_with(grid, ("A", x, y), ("A", x, y + border + space))
    artwork._merge_vias(art, grid)
    assert len(art.vias) == 2


def test_vias_of_two_nets_stay(grid):
    x, y = grid.width // 2, 1800
    art = art_with(grid, ("A", x, y), ("B", x, y + 95))
    artwork._merge_vias(art, grid)
    assert len(art.vias) == 2


def test_no_merge_that_crowds_another_net(grid):
    """Metal2 of B clear of both landings (diagonally) but not of the cover between them."""
    x, y = grid.width // 2, 1600
    art = art_with(grid, ("A", x, y), ("A", x, y + 400))
    land_x = nm(grid.template.rules.via1_pad()[0])
    beside = x + land_x // 2 + 190
    art.add(M2, "B", Rect(beside, y + 195, beside + 100, y + 205))
    artwork._merge_vias(art, grid)
    assert len(art.vias) == 2
    # without B the pair is joined
    del art.wires[(M2, "B")]
    artwork._merge_vias(art, grid)
    assert len(art.vias) == 1


# a landing boxed in along both axes grows a little in both to reach its minimum area

def test_landing_grows_across_and_along(grid):
    least = grid.rules.area("M1.d")
    space = grid.rules["M1.b"]
    x, y = grid.width // 2, 1800
    landing = Rect(x - 145, y - 105, x + 145, y + 105)
    art = Artwork("CASE", grid.width, grid.height)
    art.add(M1, "A", landing)
    # B leaves 40 nm of growth above and below and 50 nm at each side
    art.add(M1, "B", Rect(x - 600, landing.y2 + space + 40, x + 600, landing.y2 + space + 200))
    art.add(M1, "B", Rect(x - 600, landing.y1 - space - 200, x + 600, landing.y1 - space - 40))
    art.add(M1, "B", Rect(landing.x2 + space + 50, y - 60, landing.x2 + space + 210, y + 60))
    art.add(M1, "B", Rect(landing.x1 - space - 210, y - 60, landing.x1 - space - 50, y + 60))
    assert landing.width * (landing.height + 80) < least and (landing.width + 100) * landing.height < least
    grown = artwork._extend(art, M1, "A", landing, least, grid)
    assert grown is not None and grown.area >= least and grown.contains(landing)
    assert artwork._others_clear(art, M1, "A", grown, grid)


def test_clearance_table_follows_wires_made_again(grid):
    """A net's wires removed and added again, in a list that may reuse the old one's id, are seen afresh."""
    art = artwork.Artwork("CELL", 4800, 3780)
    far, near = Rect(3000, 1000, 3160, 1160), Rect(1200, 1000, 1360, 1160)
    probe = Rect(1000, 1000, 1160, 1160)
    for round_number in range(20):
        art.add(M1, "B", far if round_number % 2 else near)
        assert artwork._others_clear(art, M1, "A", probe, grid) is bool(round_number % 2)
        del art.wires[(M1, "B")]
