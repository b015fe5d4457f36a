import re
from pathlib import Path

import klayout.db as kdb
import pytest

from sulvo import SulvoError, kit_root
from sulvo.rules import Rules
from sulvo.template import TEMPLATE, Template

CASES = Path(__file__).parent / "cases"
LIBRARY = "libs.ref/sg13g2_stdcell"
PREFIX = "sg13g2_"
KIT_CELLS = 84
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "pSD": (14, 0), "NWell": (31, 0), "prBoundary": (189, 4),
}
DBU = 1000
REACH = 2000


def to_dbu(length):
    return round(length * DBU)


def to_um(value):
    return round(value / DBU, 4)


# kit files, read once a session

def kit_path(name):
    path = kit_root() / LIBRARY / name
    if not path.is_file():
        pytest.fail(f"kit file missing: {path}")
    return path


def lef_macros(text):
    macros = {}
    for name, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1\b", text, re.M | re.S):
        width, height = map(float, re.search(r"^\s*SIZE (\S+) BY (\S+) ;", body, re.M).groups())
        site = re.search(r"^\s*SITE (\S+) ;", body, re.M)
        macros[name] = {"width": width, "height": height, "site": site and site.group(1)}
    return macros


def lef_block(text, kind, name):
    return re.search(rf"^{kind}\s+{name}\b.*?\n(.*?)^\s*END\s+{name}\b", text, re.M | re.S).group(1)


def spice_devices(text):
    """(model, L in um) of every device, by subcircuit."""
    devices, cell = {}, None
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
            devices[cell] = set()
        elif words[0][0] in "Xx" and cell:
            model = next(word for word in reversed(words) if "=" not in word)
            number, unit = re.search(r"\bl=([\d.]+)([nu])", line).groups()
            devices[cell].add((model, round(float(number) * {"n": 1e-3, "u": 1.0}[unit], 4)))
    return devices


class KitCell:
    def __init__(self, cell, macro, layout, devices=()):
        self.width = to_dbu(macro["width"])
        self.height = to_dbu(macro["height"])
        self.macro = macro
        self.devices = set(devices)
        self.region = {}
        for name, (layer, datatype) in LAYERS.items():
            index = layout.find_layer(layer, datatype)
            shapes = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
            self.region[name] = shapes.merged()

    def touching(self, layer, y):
        return self.region[layer].interacting(kdb.Region(kdb.Box(0, y - 1, self.width, y + 1)))


@pytest.fixture(scope="session")
def kit():
    lef = lef_macros(kit_path("lef/sg13g2_stdcell.lef").read_text())
    devices = spice_devices(kit_path("spice/sg13g2_stdcell.spice").read_text())
    layout = kdb.Layout()
    layout.read(str(kit_path("gds/sg13g2_stdcell.gds")))
    assert layout.dbu * DBU == pytest.approx(1.0)
    assert len(lef) == KIT_CELLS and all(name.startswith(PREFIX) for name in lef)
    assert {cell.name for cell in layout.each_cell()} == set(lef) == set(devices)
    return {name.removeprefix(PREFIX): KitCell(layout.cell(name), macro, layout, devices[name])
            for name, macro in lef.items()}


@pytest.fixture(scope="session")
def rules():
    return Rules()


@pytest.fixture(scope="session")
def template(rules):
    return Template(rules)


# measures of one cell

def full_band(region, width, y):
    """Bottom and top of the part of region that spans x = 0..width through y, or None."""
    frame = kdb.Box(0, y - REACH, width, y + REACH)
    bottom, top = frame.bottom, frame.top
    for gap in (kdb.Region(frame) - region).each():
        box = gap.bbox()
        if box.top <= y:
            bottom = max(bottom, box.top)
        elif box.bottom >= y:
            top = min(top, box.bottom)
        else:
            return None
    return bottom, top


def bounds(cell, region):
    """Bottom, top, left, and right less the cell width."""
    box = region.bbox()
    return to_um(box.bottom), to_um(box.top), to_um(box.left), to_um(box.right - cell.width)


def strip(cell, layer, y):
    band = full_band(cell.region[layer], cell.width, y)
    if band is None:
        return None
    window = kdb.Region(kdb.Box(-REACH, band[0], cell.width + REACH, band[1]))
    return bounds(cell, cell.region[layer] & window)


def tie_cuts(cell, y, template):
    """Cut centres off the site grid, and sites with no cut."""
    start, pitch = to_dbu(template.tie_cut_x0), to_dbu(template.site_width)
    reach = to_dbu(template.tie_height / 2)
    centres = [cut.bbox().center() for cut in cell.region["Cont"].each()]
    xs = [point.x for point in centres if abs(point.y - y) <= reach and 0 <= point.x <= cell.width]
    off_grid = tuple(sorted(to_um(x) for x in xs if (x - start) % pitch))
    empty = tuple(site for site in range(cell.width // pitch) if start + site * pitch not in xs)
    return off_grid, empty


def bottom_at_sides(cell, region):
    lines = [kdb.Region(kdb.Box(x - 1, -REACH, x + 1, cell.height + REACH)) for x in (0, cell.width)]
    return tuple(to_um((region & line).bbox().bottom) for line in lines)


def overhang(cell, region):
    _, _, left, right = bounds(cell, region)
    return -left, right


def pmos_psd(cell, template):
    row = kdb.Box(0, cell.height // 2, cell.width, to_dbu(template.vdd_y - template.tie_height / 2))
    return cell.region["pSD"].interacting(kdb.Region(row))


def other_devices(cell, template):
    length = template.devices["length"]
    ours = {(template.devices["nmos"], length), (template.devices["pmos"], length)}
    return tuple(sorted(cell.devices - ours))


# each measure and the template's value for it

def items(template):
    nwell, psd = template.nwell, template.psd
    vss, vdd = to_dbu(template.vss_y), to_dbu(template.vdd_y)
    metal = template.data["rails"]["layer"]

    def around(y, length):
        return round(y - length / 2, 4), round(y + length / 2, 4)

    def well(cell):
        return cell.region["NWell"]

    def tie_psd(cell):
        return cell.touching("pSD", vss)

    def row_psd(cell):
        return pmos_psd(cell, template)

    def both_psd(cell):
        return overhang(cell, tie_psd(cell)) + overhang(cell, row_psd(cell))

    sides = (0.0, 0.0)
    return {
        "height": (lambda cell: cell.macro["height"], template.height),
        "site": (lambda cell: cell.macro["site"], template.site),
        "whole sites": (lambda cell: cell.width % to_dbu(template.site_width) == 0, True),
        "prBoundary": (lambda cell: bounds(cell, cell.region["prBoundary"]), (0.0, template.height) + sides),
        "VSS rail": (lambda cell: strip(cell, metal, vss), around(template.vss_y, template.rail_width) + sides),
        "VDD rail": (lambda cell: strip(cell, metal, vdd), around(template.vdd_y, template.rail_width) + sides),
        "VSS tie": (lambda cell: strip(cell, "Activ", vss), around(template.vss_y, template.tie_height) + sides),
        "VDD tie": (lambda cell: strip(cell, "Activ", vdd), around(template.vdd_y, template.tie_height) + sides),
        "VSS tie alone": (lambda cell: bounds(cell, cell.touching("Activ", vss))[:2],
                          around(template.vss_y, template.tie_height)),
        "VDD tie alone": (lambda cell: bounds(cell, cell.touching("Activ", vdd))[:2],
                          around(template.vdd_y, template.tie_height)),
        "VSS tie cuts": (lambda cell: tie_cuts(cell, vss, template), ((), ())),
        "VDD tie cuts": (lambda cell: tie_cuts(cell, vdd, template), ((), ())),
        "NWell bottom": (lambda cell: bounds(cell, well(cell))[0], nwell["bottom"]),
        "NWell bottom at the sides": (lambda cell: bottom_at_sides(cell, well(cell)), (nwell["bottom"],) * 2),
        "NWell top": (lambda cell: bounds(cell, well(cell))[1], nwell["top"]),
        "NWell overhang": (lambda cell: overhang(cell, well(cell)), (nwell["overhang"],) * 2),
        "tie pSD": (lambda cell: bounds(cell, tie_psd(cell))[:2], (psd["tie_bottom"], psd["tie_top"])),
        "PMOS pSD": (lambda cell: bounds(cell, row_psd(cell))[:2], (psd["pmos_bottom"], psd["pmos_top"])),
        "PMOS pSD bottom at the sides": (lambda cell: bottom_at_sides(cell, row_psd(cell)), (psd["pmos_bottom"],) * 2),
        "pSD overhang": (both_psd, (psd["overhang"],) * 4),
        "devices": (lambda cell: other_devices(cell, template), ()),
    }


def differences(kit, template, item):
    measure, expected = items(template)[item]
    values = {name: measure(cell) for name, cell in sorted(kit.items())}
    return {name: value for name, value in values.items() if value != expected}


# Kit cells that differ from the template, as the measures above find them in the kit's GDS, LEF and
# SPICE netlist. Values are in um as the measure gives them: (bottom, top) of a shape,
# (left, right) overhangs past the cell sides, site numbers counted from the left.
EXCEPTIONS = {
    "height": {},
    "site": {},
    "whole sites": {},
    "prBoundary": {},
    "VSS rail": {"nor3_2": (-0.22, 0.22, 0.0, 0.005)},
    "VDD rail": {},
    "VSS tie": {},
    "VDD tie": {},
    # device or filler Activ joined to the tie
    "VSS tie alone": {
        "dfrbp_1": (-0.15, 1.415), "dfrbp_2": (-0.15, 1.415), "dfrbpq_1": (-0.15, 1.415),
        "dfrbpq_2": (-0.15, 1.415), "dlhq_1": (-0.15, 1.37), "dlhr_1": (-0.15, 1.36),
        "dllrq_1": (-0.15, 1.4), "fill_1": (-0.15, 1.03), "fill_2": (-0.15, 1.03),
        "fill_4": (-0.15, 1.03), "fill_8": (-0.15, 1.03), "sdfbbp_1": (-0.15, 1.42),
        "sdfrbp_1": (-0.15, 1.415), "sdfrbp_2": (-0.15, 1.415), "sdfrbpq_1": (-0.15, 1.415),
        "sdfrbpq_2": (-0.15, 1.415), "sighold": (-0.15, 1.235), "slgcp_1": (-0.15, 1.33),
        "tiehi": (-0.15, 1.275), "tielo": (-0.15, 1.36),
    },
    "VDD tie alone": {
        "dfrbp_1": (2.05, 3.93), "dfrbp_2": (1.96, 3.93), "dfrbpq_1": (2.05, 3.93),
        "dfrbpq_2": (2.05, 3.93), "dlhq_1": (1.905, 3.93), "dlhr_1": (2.06, 3.93),
        "dllr_1": (1.93, 3.93), "dllrq_1": (2.06, 3.93), "ebufn_2": (2.06, 3.93),
        "ebufn_8": (2.09, 3.93), "lgcp_1": (2.09, 3.93), "sdfrbp_1": (1.96, 3.93),
        "sdfrbp_2": (1.96, 3.93), "sdfrbpq_1": (2.05, 3.93), "sdfrbpq_2": (2.05, 3.93),
        "sighold": (2.13, 3.93), "slgcp_1": (2.06, 3.93), "tiehi": (2.145, 3.93),
        "tielo": (2.255, 3.93),
    },
    "VSS tie cuts": {"einvn_8": ((), (21,))},
    "VDD tie cuts": {"a21oi_1": ((), (0, 1, 2, 3)), "einvn_8": ((), (21,))},
    "NWell bottom": {
        "dfrbp_1": 1.74, "dfrbp_2": 1.65, "dfrbpq_1": 1.74, "dfrbpq_2": 1.65,
        "dlhq_1": 1.595, "dllr_1": 1.62, "mux4_1": 1.615, "sdfrbp_1": 1.65,
        "sdfrbp_2": 1.65, "sdfrbpq_1": 1.74, "sdfrbpq_2": 1.74, "slgcp_1": 1.67,
    },
    "NWell bottom at the sides": {},
    "NWell top": {},
    "NWell overhang": {
        "dlhq_1": (0.25, 0.3), "nor2b_1": (0.27, 0.24), "nor2b_2": (0.27, 0.24),
        "o21ai_1": (0.24, 0.29), "slgcp_1": (0.3, 0.3),
    },
    "tie pSD": {},
    "PMOS pSD": {
        "dfrbp_1": (1.66, 3.6), "dfrbp_2": (1.66, 3.6), "dfrbpq_1": (1.66, 3.6),
        "dfrbpq_2": (1.66, 3.6), "dlhq_1": (1.6, 3.6), "dllr_1": (1.63, 3.6),
        "mux4_1": (1.625, 3.6), "sdfrbp_1": (1.66, 3.6), "sdfrbp_2": (1.66, 3.6),
        "sdfrbpq_1": (1.75, 3.6), "sdfrbpq_2": (1.75, 3.6), "slgcp_1": (1.68, 3.6),
    },
    "PMOS pSD bottom at the sides": {},
    # tie pSD left and right, then PMOS pSD left and right
    "pSD overhang": {
        "a21o_2": (0.07, 0.07, 0.07, 0.12), "and2_2": (0.07, 0.03, 0.07, 0.07),
        "buf_1": (0.065, 0.07, 0.065, 0.07), "buf_2": (0.07, 0.07, 0.07, 0.16),
        "buf_8": (0.24, 0.24, 0.16, 0.16), "decap_4": (0.07, 0.07, 0.16, 0.07),
        "dfrbp_1": (0.07, 0.08, 0.07, 0.08), "dlhr_1": (0.08, 0.07, 0.08, 0.07),
        "ebufn_2": (0.3, 0.3, 0.07, 0.07), "ebufn_4": (0.07, 0.08, 0.07, 0.08),
        "inv_16": (0.065, 0.07, 0.065, 0.07), "nor2b_1": (0.07, 0.07, 0.1, 0.07),
        "nor2b_2": (0.07, 0.07, 0.1, 0.07), "slgcp_1": (0.3, 0.3, 0.16, 0.16),
        "xnor2_1": (0.08, 0.07, 0.08, 0.07),
    },
    # devices other than the template's two models at its length
    "devices": {
        "antennanp": (("dantenna", 0.78), ("dpantenna", 1.34)),
        "decap_4": (("sg13_lv_nmos", 1.0), ("sg13_lv_pmos", 1.0)),
        "decap_8": (("sg13_lv_nmos", 1.0), ("sg13_lv_pmos", 1.0)),
        "dlygate4sd2_1": (("sg13_lv_nmos", 0.18), ("sg13_lv_pmos", 0.25)),
        "dlygate4sd3_1": (("sg13_lv_nmos", 0.5), ("sg13_lv_pmos", 0.5)),
        "o21ai_1": (("sg13_lv_nmos", 0.15), ("sg13_lv_pmos", 0.15)),
        "sighold": (("sg13_lv_nmos", 0.7), ("sg13_lv_pmos", 0.7)),
    },
}

FLIP_FLOPS_AND_LATCHES = (
    "dfrbp_1", "dfrbp_2", "dfrbpq_1", "dfrbpq_2", "dlhq_1", "dlhr_1", "dlhrq_1", "dllr_1", "dllrq_1",
    "sdfbbp_1", "sdfrbp_1", "sdfrbp_2", "sdfrbpq_1", "sdfrbpq_2",
)

# Flip-flops and latches that keep the template's NWell edge, unlike the others of their kind.
# dlhrq_1 differs from the template in no measure, so it is named here and in no table above.
NWELL_KEPT = {"dlhr_1": 1.75, "dlhrq_1": 1.75, "dllrq_1": 1.75, "sdfbbp_1": 1.75}


# template against the kit's cells

def test_every_item_has_a_table(template):
    assert set(items(template)) == set(EXCEPTIONS)


@pytest.mark.parametrize("item", EXCEPTIONS)
def test_kit_cells(kit, template, item):
    assert differences(kit, template, item) == EXCEPTIONS[item]
    assert "inv_1" not in EXCEPTIONS[item]


def test_flip_flops_and_latches_keeping_the_nwell_edge(kit, template):
    measure, expected = items(template)["NWell bottom"]
    kept = {name: measure(kit[name]) for name in FLIP_FLOPS_AND_LATCHES if name not in EXCEPTIONS["NWell bottom"]}
    assert kept == NWELL_KEPT
    assert set(NWELL_KEPT.values()) == {expected}


def test_one_step_off_is_seen(kit, rules, tmp_path):
    text = TEMPLATE.read_text()
    moved = tmp_path / "template.toml"
    moved.write_text(text.replace("bottom = 1.75\n", "bottom = 1.755\n", 1))
    found = differences(kit, Template(rules, moved), "NWell bottom")
    assert len(found) == KIT_CELLS and found["inv_1"] == 1.75


def test_site_and_tracks(template):
    cells = kit_path("lef/sg13g2_stdcell.lef").read_text()
    tech = kit_path("lef/sg13g2_tech.lef").read_text()
    size = re.search(r"SIZE\s+(\S+) BY (\S+) ;", lef_block(cells, "SITE", template.site)).groups()
    assert tuple(map(float, size)) == (template.site_width, template.height)

    def field(layer, key):
        return re.search(rf"^\s*{key}\s+(\S+) ;", lef_block(tech, "LAYER", layer), re.M).group(1)

    assert field("Metal1", "DIRECTION") == "HORIZONTAL"
    assert float(field("Metal1", "PITCH")) == template.tracks["y_pitch"]
    assert field("Metal2", "DIRECTION") == "VERTICAL"
    assert float(field("Metal2", "PITCH")) == template.tracks["x_pitch"] == template.site_width
    assert to_dbu(template.height) == 9 * to_dbu(template.tracks["y_pitch"])


def test_via1_landing(rules):
    via = lef_block(kit_path("lef/sg13g2_tech.lef").read_text(), "Via", "Via1_XX")
    landing = re.search(r"LAYER Metal1 ;\s*RECT (\S+) (\S+) (\S+) (\S+) ;", via).groups()
    left, bottom, right, top = map(float, landing)
    assert (round(right - left, 4), round(top - bottom, 4)) == (0.29, 0.21) == rules.via1_pad()


def test_pin_rows(template, rules):
    # a landing may be turned, so its longer side is taken upright
    half = to_dbu(max(rules.via1_pad()) / 2)
    space = to_dbu(rules.value("M1.b"))
    low = to_dbu(template.vss_y + template.rail_width / 2) + space
    high = to_dbu(template.vdd_y - template.rail_width / 2) - space
    pitch = to_dbu(template.tracks["y_pitch"])
    rows = [row for row in range(10) if row * pitch - half >= low and row * pitch + half <= high]
    assert rows == list(range(template.tracks["pin_row_first"], template.tracks["pin_row_last"] + 1))


def test_bands_hold_inv_1(kit, template):
    cell = kit["inv_1"]
    gates = cell.region["Activ"] & cell.region["GatPoly"]
    for band, activ in ((template.nmos_band(), gates.outside(cell.region["NWell"])),
                        (template.pmos_band(), gates.inside(cell.region["NWell"]))):
        assert activ.count() == 1
        bottom, top = bounds(cell, activ)[:2]
        assert band.bottom <= bottom and top <= band.top
    length = template.devices["length"]
    assert cell.devices == {(template.devices["nmos"], length), (template.devices["pmos"], length)}


# the measures on drawn cells

def drawn_cell(shapes, width=0.96):
    layout = kdb.Layout()
    layout.dbu = 1 / DBU
    cell = layout.create_cell("drawn")
    for layer, box in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(kdb.DBox(*box))
    return KitCell(cell, {"width": width, "height": 3.78, "site": "CoreSite"}, layout)


@pytest.mark.parametrize("steps", [
    ((0, 0.48, -0.30, 0.22), (0.48, 0.96, -0.22, 0.30)),
    ((0, 0.48, -0.22, 0.30), (0.48, 0.96, -0.30, 0.22)),
])
def test_rail_between_steps(steps):
    shapes = [("Metal1", (left, bottom, right, top)) for left, right, bottom, top in steps]
    assert strip(drawn_cell(shapes), "Metal1", 0) == (-0.22, 0.22, 0.0, 0.0)


def test_rail_short_of_the_side():
    assert strip(drawn_cell([("Metal1", (0, -0.22, 0.955, 0.22))]), "Metal1", 0) is None
    assert strip(drawn_cell([("Metal1", (0, -0.22, 0.965, 0.22))]), "Metal1", 0) == (-0.22, 0.22, 0.0, 0.005)


def test_cut_off_grid(template):
    cuts = [("Cont", (x - 0.08, -0.08, x + 0.08, 0.08)) for x in (0.24, 0.725)]
    assert tie_cuts(drawn_cell(cuts), 0, template) == ((0.725,), (1,))


# template file errors

def test_template_missing(rules, tmp_path):
    with pytest.raises(SulvoError, match="cannot read template"):
        Template(rules, tmp_path / "missing.toml")


def test_template_garbled(rules):
    with pytest.raises(SulvoError, match="cannot read template .*template_garbled.toml"):
        Template(rules, CASES / "template_garbled.toml")


def test_template_without_nwell(rules):
    with pytest.raises(SulvoError, match="template_no_nwell.toml has no entry 'nwell'"):
        Template(rules, CASES / "template_no_nwell.toml")
