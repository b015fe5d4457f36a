"""The row template and the diffusion bands that follow from it and the rules."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, SulvoError

TEMPLATE = ROOT / "tech" / "template.toml"


@dataclass(frozen=True)
class Band:
    bottom: float
    top: float

    @property
    def height(self):
        return round(self.top - self.bottom, 6)


class Template:
    def __init__(self, rules, path=None):
        self.path = Path(path or TEMPLATE)
        try:
            data = tomllib.loads(self.path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SulvoError(f"cannot read template {self.path}: {error}") from None
        self.data = data
        self.rules = rules
        try:
            row, rails, ties = data["row"], data["rails"], data["ties"]
            self.height = row["height"]
            self.site = row["site"]
            self.site_width = row["site_width"]
            self.rail_width = rails["width"]
            self.vss_y = rails["vss_y"]
            self.vdd_y = rails["vdd_y"]
            self.tie_height = ties["height"]
            self.tie_cut_x0 = ties["cut_x0"]
            self.nwell = data["nwell"]
            self.psd = data["psd"]
            self.tracks = data["tracks"]
            self.devices = data["devices"]
            self.max_fingers = self.devices["max_fingers"]
        except KeyError as error:
            raise SulvoError(f"template {self.path} has no entry {error}") from None

    # diffusion bands of the two device rows

    def nmos_band(self):
        rules = self.rules
        # pSD over the substrate tie keeps clear of NFET gates; NWell keeps clear of N+ Activ
        bottom = max(
            self.psd["tie_top"] + rules.value("pSD.j"),
            self.vss_y + self.tie_height / 2 + rules.value("Gat.d") + rules.value("Gat.c"),
            self.vss_y + self.tie_height / 2 + rules.value("Act.b"),
        )
        top = min(
            self.nwell["bottom"] - rules.value("NW.d"),
            self.psd["pmos_bottom"] - rules.value("pSD.j"),
        )
        return Band(rules.snap_up(bottom), round(top, 6))

    def pmos_band(self):
        rules = self.rules
        bottom = max(
            self.nwell["bottom"] + rules.value("NW.c"),
            self.psd["pmos_bottom"] + rules.value("pSD.i"),
        )
        top = min(
            self.psd["pmos_top"] - rules.value("pSD.i"),
            self.vdd_y - self.tie_height / 2 - rules.value("Gat.d") - rules.value("Gat.c"),
            self.vdd_y - self.rail_width / 2 - rules.value("M1.b") - (rules.value("M1.c1") - rules.value("Cnt.c")),
        )
        return Band(rules.snap_up(bottom), round(top, 6))

    def widest_finger(self, kind):
        return (self.nmos_band() if kind == "n" else self.pmos_band()).height

    def cell_width(self, span):
        """Smallest whole number of sites that holds span um."""
        sites = -(-round(span / self.rules.grid) // round(self.site_width / self.rules.grid))
        return max(1, sites) * self.site_width

    def pin_points(self, width):
        """Track points (x, y) inside a cell of this width where a pin's Via1 landing may sit."""
        pitch_x, pitch_y = self.tracks["x_pitch"], self.tracks["y_pitch"]
        columns = int(round(width / pitch_x))
        rows = range(self.tracks["pin_row_first"], self.tracks["pin_row_last"] + 1)
        return [(round(k * pitch_x, 6), round(j * pitch_y, 6)) for k in range(1, columns) for j in rows]
