"""Rule table: every number that the layout generator uses."""

import json
import math
import os
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

KITS = ("ihp-sg13g2",)
RULE_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9]*\.[a-z][a-z0-9]*$")

# kit files, relative to $PDK_ROOT/<kit>
RULE_VALUES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYER_MAP = "libs.tech/klayout/tech/sg13g2.lyp"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
CELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
CELL_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
TEMPLATE_CELL = "sg13g2_fill_1"   # wells and taps only, read for the row edges
PN_RATIO = 2                      # P band against N band when the middle tracks are chosen


class KitError(Exception):
    """A kit file is missing or unreadable, or a rule is unknown."""


def nm(value_um):
    return int(round(value_um * 1000))


@dataclass(frozen=True)
class Span:
    lo: int
    hi: int

    @property
    def size(self):
        return self.hi - self.lo


class RuleTable:
    """Kit rules by name, the kit's layers, and the values derived from them, in nm."""

    def __init__(self, kit="ihp-sg13g2", pdk_root=None):
        if kit not in KITS:
            raise KitError(f"unknown kit '{kit}': this library is drawn for {', '.join(KITS)} only")
        root = pdk_root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        self.kit = kit
        self.root = Path(root) / kit
        if not self.root.is_dir():
            raise KitError(f"kit folder missing: {self.root}")
        self._values = self._read_rule_values()

    # KIT FILES

    def _path(self, relative):
        path = self.root / relative
        if not path.is_file():
            raise KitError(f"kit file missing: {path}")
        return path

    def _read_rule_values(self):
        path = self._path(RULE_VALUES)
        try:
            values = json.loads(path.read_text())["drc_rules"]
        except (ValueError, KeyError) as error:
            raise KitError(f"cannot read rule values in {path}: {error}") from None
        if not isinstance(values, dict):
            raise KitError(f"cannot read rule values in {path}: no rule table")
        return values

    def rule(self, name):
        """A kit rule by its deck name, such as 'Cnt.f', in nm."""
        if not RULE_NAME.match(name):
            raise KitError(f"not a rule name: '{name}'")
        key = name.replace(".", "_")
        if key not in self._values:
            raise KitError(f"unknown rule '{name}' in {self.root / RULE_VALUES}")
        value = self._values[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise KitError(f"rule '{name}' has no usable value: {value!r}")
        result = nm(value)
        if result % self.grid:
            raise KitError(f"rule '{name}' = {value} is off the {self.grid} nm grid")
        return result

    def area_rule(self, name):
        """A kit area rule by its deck name, such as 'Mn.d', in nm2."""
        if not RULE_NAME.match(name):
            raise KitError(f"not a rule name: '{name}'")
        value = self._values.get(name.replace(".", "_"))
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise KitError(f"area rule '{name}' is missing or has no usable value: {value!r}")
        return int(round(value * 1e6))

    @cached_property
    def grid(self):
        value = self._values.get("grid")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise KitError(f"rule value 'grid' is missing or garbled: {value!r}")
        return nm(value)

    @cached_property
    def _layers(self):
        path = self._path(LAYER_MAP)
        try:
            tree = ElementTree.parse(path).getroot()
        except ElementTree.ParseError as error:
            raise KitError(f"cannot read layer map {path}: {error}") from None
        layers = {}
        for entry in tree.iter("properties"):
            name, source = entry.findtext("name"), entry.findtext("source")
            if not name or not source:
                continue
            match = re.match(r"^(\d+)/(\d+)", source.strip())
            if match:
                layers[name] = (int(match.group(1)), int(match.group(2)))
        if not layers:
            raise KitError(f"no layers in {path}")
        return layers

    def layer(self, name):
        """GDS layer and datatype of a kit layer, such as 'Activ.drawing'."""
        if name not in self._layers:
            raise KitError(f"unknown layer '{name}' in {self.root / LAYER_MAP}")
        return self._layers[name]

    @cached_property
    def _tech_lef(self):
        return self._path(TECH_LEF).read_text()

    @cached_property
    def _cell_lef(self):
        return self._path(CELL_LEF).read_text()

    def _lef_number(self, text, pattern, what):
        match = re.search(pattern, text, re.S)
        if not match:
            raise KitError(f"cannot find {what} in the kit's LEF")
        try:
            return nm(float(match.group(1))), (nm(float(match.group(2))) if match.lastindex > 1 else None)
        except ValueError:
            raise KitError(f"garbled {what} in the kit's LEF") from None

    # ROW TEMPLATE

    @cached_property
    def site(self):
        width, height = self._lef_number(self._cell_lef, r"SITE\s+CoreSite\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", "CoreSite")
        return width, height

    @property
    def site_width(self):
        return self.site[0]

    @property
    def row_height(self):
        return self.site[1]

    def _routing_layer(self, name):
        """Direction, pitch and offset of a routing layer in the kit's tech LEF."""
        match = re.search(rf"LAYER\s+{name}\b(.*?)END\s+{name}\b", self._tech_lef, re.S)
        if not match:
            raise KitError(f"cannot find layer {name} in the kit's tech LEF")
        body = match.group(1)
        direction = re.search(r"DIRECTION\s+(HORIZONTAL|VERTICAL)\s*;", body)
        pitch = re.search(r"\bPITCH\s+([\d.]+)\s*;", body)
        offset = re.search(r"\bOFFSET\s+([\d.]+)\s*;", body)
        if not direction or not pitch:
            raise KitError(f"garbled direction or pitch of {name} in the kit's tech LEF")
        return direction.group(1), nm(float(pitch.group(1))), nm(float(offset.group(1))) if offset else 0

    @cached_property
    def router_grid(self):
        """Block router tracks over a cell: Metal1 rows (y) and Metal2 columns (x)."""
        metal1, metal2 = self._routing_layer("Metal1"), self._routing_layer("Metal2")
        if metal1[0] != "HORIZONTAL" or metal2[0] != "VERTICAL":
            raise KitError("the kit's tech LEF does not run Metal1 across and Metal2 along the columns")
        return {"y_pitch": metal1[1], "y_offset": metal1[2], "x_pitch": metal2[1], "x_offset": metal2[2]}

    @cached_property
    def track_pitch(self):
        pitch = self.router_grid["y_pitch"]
        if self.row_height % pitch:
            raise KitError(f"row height {self.row_height} nm is not a whole number of {pitch} nm tracks")
        return pitch

    @property
    def track_count(self):
        return self.row_height // self.track_pitch

    def metal2_tracks(self, width):
        """x of the Metal2 tracks that cross a cell of this width, sides excluded."""
        pitch, offset = self.router_grid["x_pitch"], self.router_grid["x_offset"]
        first = offset % pitch or pitch
        return list(range(first, width, pitch))

    @cached_property
    def _template(self):
        import klayout.db as kdb

        layout = kdb.Layout()
        layout.read(str(self._path(CELL_GDS)))
        cell = layout.cell(TEMPLATE_CELL)
        if cell is None:
            raise KitError(f"kit cell {TEMPLATE_CELL} missing from {self.root / CELL_GDS}")
        boxes = {}
        for name in ("NWell.drawing", "pSD.drawing", "Activ.drawing", "Metal1.drawing", "Cont.drawing"):
            index = layout.find_layer(*self.layer(name))
            found = []
            if index is not None:
                for shape in cell.shapes(index).each():
                    box = shape.bbox()
                    found.append((box.left, box.bottom, box.right, box.top))
            boxes[name] = sorted(found, key=lambda b: (b[1], b[0]))
        boundary = layout.find_layer(*self.layer("prBoundary.boundary"))
        if boundary is None or cell.bbox_per_layer(boundary).empty():
            raise KitError(f"kit cell {TEMPLATE_CELL} in {self.root / CELL_GDS} has no prBoundary")
        return cell.bbox_per_layer(boundary).width(), boxes

    def _template_boxes(self, name, count):
        width, boxes = self._template
        found = boxes[name]
        if len(found) < count:
            raise KitError(f"kit cell {TEMPLATE_CELL} has no {name} row edges")
        return width, found

    @cached_property
    def nwell(self):
        """NWell edges of a row cell: overhang past the cell sides, and its vertical span."""
        width, (box, *_) = self._template_boxes("NWell.drawing", 1)
        return -box[0], Span(box[1], box[3])

    @cached_property
    def psd(self):
        """pSD edges: overhang past the sides, the substrate-tap span and the PMOS span."""
        width, found = self._template_boxes("pSD.drawing", 2)
        tap, pmos = found[0], found[-1]
        return -tap[0], Span(tap[1], tap[3]), Span(pmos[1], pmos[3])

    @cached_property
    def tap_activ(self):
        """Activ strips of the substrate and well ties under the rails."""
        width, found = self._template_boxes("Activ.drawing", 2)
        strips = [b for b in found if b[0] == 0 and b[2] == width]
        if len(strips) != 2:
            raise KitError(f"kit cell {TEMPLATE_CELL} has no tie strips")
        return Span(strips[0][1], strips[0][3]), Span(strips[1][1], strips[1][3])

    @cached_property
    def rail_width(self):
        width, found = self._template_boxes("Metal1.drawing", 2)
        rails = {b[3] - b[1] for b in found}
        if len(rails) != 1:
            raise KitError(f"kit cell {TEMPLATE_CELL} has rails of unequal width")
        return rails.pop()

    @cached_property
    def tap_contact_offset(self):
        """Left edge of the tie contact within each site."""
        width, found = self._template_boxes("Cont.drawing", 1)
        return found[0][0] % self.site_width

    # DERIVED VALUES

    @cached_property
    def poly_pitch(self):
        """Contacted poly pitch: gate, contact and the two contact-to-gate spaces."""
        return self.rule("Gat.a") + self.rule("Cnt.a") + 2 * self.rule("Cnt.f")

    @cached_property
    def half_pitch(self):
        half = self.poly_pitch // 2
        if self.poly_pitch % 2 or half % self.grid:
            raise KitError(f"contacted poly pitch {self.poly_pitch} nm does not halve on the grid")
        return half

    @cached_property
    def edge_margin(self):
        """First column centre to the cell side."""
        need = max(
            self.contact_reach + self.rule("Act.b") // 2,
            self.via_pad[0] // 2 + self.rule("M1.b") // 2,
            self.head_half + self.rule("Gat.b") // 2,
        )
        return self.snap_up(need)

    @cached_property
    def via_pad(self):
        """Metal1 under a Via1: width along x and along y."""
        via = self.rule("V1.a")
        return via + 2 * self.rule("V1.c1"), via + 2 * self.rule("V1.c")

    # METAL2 INSIDE A CELL

    @cached_property
    def via1_enclosure_above(self):
        """Metal2 enclosure of a Via1 on its sides and at its ends, from the kit's tech LEF.

        The rule values name the side (Mn.c) but not the end, so both are read from the Via1 layer
        of the tech LEF, and the side must agree with Mn.c."""
        match = re.search(r"LAYER\s+Via1\b(.*?)END\s+Via1\b", self._tech_lef, re.S)
        found = re.search(r"ENCLOSURE\s+ABOVE\s+([\d.]+)\s+([\d.]+)\s*;", match.group(1)) if match else None
        if not found:
            raise KitError("cannot find the Metal2 enclosure of Via1 in the kit's tech LEF")
        side, end = nm(float(found.group(1))), nm(float(found.group(2)))
        if side != self.rule("Mn.c"):
            raise KitError(f"the tech LEF's Metal2 enclosure of Via1 ({side} nm) differs from Mn.c")
        if end % self.grid:
            raise KitError(f"the tech LEF's Metal2 end enclosure of Via1 ({end} nm) is off the grid")
        return side, end

    @property
    def metal2_width(self):
        """A jumper's Metal2 across: the Via1 with its side enclosure, and never under Mn.a."""
        return max(self.rule("Mn.a"), self.rule("V1.a") + 2 * self.via1_enclosure_above[0])

    @property
    def metal2_end(self):
        """A jumper's Metal2 past the centre of its end Via1."""
        return self.rule("V1.a") // 2 + self.via1_enclosure_above[1]

    @cached_property
    def jumper_pad(self):
        """Metal1 under a jumper's Via1: the Via1 pad, grown along y until it meets M1.d alone, so that a
        jumper's end needs no Metal1 wire of its own. Both halves stay on the grid."""
        across, along = self.via_pad
        need = -(-self.area_rule("M1.d") // across)
        step = 2 * self.grid
        return across, max(along, -(-need // step) * step)

    def jumper_boxes(self, x, y_low, y_high, grown=(False, False)):
        """Metal2, the two Via1 cuts and their Metal1 pads of a jumper between two heights at x. An end that
        is grown takes the pad that meets M1.d alone."""
        half, end, cut = self.metal2_width // 2, self.metal2_end, self.rule("V1.a") // 2
        metal2 = (x - half, y_low - end, x + half, y_high + end)
        cuts = tuple((x - cut, y - cut, x + cut, y + cut) for y in (y_low, y_high))
        pads = []
        for y, large in zip((y_low, y_high), grown):
            pad_x, pad_y = (size // 2 for size in (self.jumper_pad if large else self.via_pad))
            pads.append((x - pad_x, y - pad_y, x + pad_x, y + pad_y))
        return metal2, cuts, tuple(pads)

    def jumper_fits(self, y_low, y_high):
        """Whether a jumper between two track heights meets Mn.d and keeps its two cuts V1.b apart."""
        metal2, cuts, _ = self.jumper_boxes(0, y_low, y_high)
        area = (metal2[2] - metal2[0]) * (metal2[3] - metal2[1])
        return area >= self.area_rule("Mn.d") and cuts[1][1] - cuts[0][3] >= self.rule("V1.b")

    @cached_property
    def tracks(self):
        """Metal1 rows of the block router that a signal wire may use between the rails."""
        pitch, offset = self.track_pitch, self.router_grid["y_offset"] % self.track_pitch
        clearance = self.rail_width // 2 + self.rule("M1.b") + self.contact_cap
        centres = [offset + k * pitch for k in range(self.track_count + 1)]
        usable = [y for y in centres if y - clearance >= 0 and y + clearance <= self.row_height]
        if len(usable) < 5:
            raise KitError(f"only {len(usable)} usable Metal1 tracks in a {self.row_height} nm row")
        return usable

    def _band_limits(self):
        tap_psd, pmos_psd = self.psd[1], self.psd[2]
        n_lo = tap_psd.hi + self.rule("pSD.j")
        n_cap = min(pmos_psd.lo - self.rule("pSD.j"), self.nwell[1].lo - self.rule("NW.e"))
        p_hi = min(pmos_psd.hi - self.rule("pSD.i"), self.tap_activ[1].lo - self.rule("Gat.c") - self.rule("Gat.d"))
        p_floor = max(self.nwell[1].lo + self.rule("NW.c"), pmos_psd.lo + self.rule("pSD.c"))
        n_lo = max(n_lo, self.tap_activ[0].hi + self.rule("Gat.c") + self.rule("Gat.d"))
        return n_lo, n_cap, p_floor, p_hi

    @cached_property
    def _split(self):
        """Two middle tracks for gate contacts, and the diffusion bands they leave.

        Contacts sit on tracks, so a band counts only if a contact fits in it. The pair is chosen for
        the widest N band against the P band over PN_RATIO, because most pull-ups in this library are
        series PMOS."""
        n_lo, n_cap, p_floor, p_hi = self._band_limits()
        head = self.head_clearance
        best = None
        for k in range(1, len(self.tracks) - 2):
            low, high = self.tracks[k], self.tracks[k + 1]
            n_band = Span(n_lo, min(n_cap, low - head))
            p_band = Span(max(p_floor, high + head), p_hi)
            if not self._band_contacts(n_band) or not self._band_contacts(p_band):
                continue
            score = (min(n_band.size * PN_RATIO, p_band.size), n_band.size + p_band.size)
            if best is None or score > best[0]:
                best = (score, k, n_band, p_band)
        if best is None:
            raise KitError("no pair of middle tracks leaves room for both diffusion bands")
        return best[1:]

    def _band_contacts(self, band):
        return [y for y in self.tracks if y - self.contact_reach >= band.lo and y + self.contact_reach <= band.hi]

    @property
    def min_finger(self):
        return 2 * self.contact_reach

    @property
    def middle_tracks(self):
        k = self._split[0]
        return self.tracks[k], self.tracks[k + 1]

    @property
    def n_band(self):
        return self._split[1]

    @property
    def p_band(self):
        return self._split[2]

    def band(self, row):
        return self.n_band if row == "n" else self.p_band

    def contact_tracks(self, row, lo, hi):
        """Tracks on which a contact fits inside diffusion from lo to hi."""
        reach = self.contact_reach
        return [y for y in self._band_contacts(self.band(row)) if y - reach >= lo and y + reach <= hi]

    def extent(self, row, width):
        """Diffusion of a finger: against the rail side of its band, moved in only as far as its first contact needs."""
        band = self.band(row)
        if width > band.size or width < self.min_finger:
            raise KitError(f"a {row} finger of {width} nm does not fit the {band.size} nm band with a contact")
        reach, contacts = self.contact_reach, self._band_contacts(band)
        if row == "n":
            lo = max(band.lo, contacts[0] + reach - width)
            return Span(lo, lo + width)
        hi = min(band.hi, contacts[-1] - reach + width)
        return Span(hi - width, hi)

    # DRAWN SIZES

    @property
    def gate_length(self):
        return self.rule("Gat.a")

    @property
    def half_gate(self):
        return self.rule("Gat.a") // 2

    @property
    def half_contact(self):
        return self.rule("Cnt.a") // 2

    @property
    def contact_reach(self):
        """Contact centre to the diffusion edge that encloses it."""
        return self.half_contact + self.rule("Cnt.c")

    @property
    def head_half(self):
        """Half side of the poly square under a gate contact."""
        return self.half_contact + self.rule("Cnt.d")

    @property
    def head_clearance(self):
        """Gate contact centre to the nearest diffusion: Cnt.e from its cut, Gat.d from its poly square."""
        return max(self.half_contact + self.rule("Cnt.e"), self.head_half + self.rule("Gat.d"))

    @property
    def half_wire(self):
        return self.rule("M1.a") // 2

    @property
    def contact_cap(self):
        """Metal1 reach past a contact centre along the wire that ends on it."""
        return self.half_contact + self.rule("M1.c1")

    @property
    def channel(self):
        """Half width of the diffusion under a gate, out to its source and drain reach."""
        return self.half_pitch - self.contact_reach

    def snap_up(self, value):
        return -(-value // self.grid) * self.grid

    def check_row(self):
        """Values that the template assumes of the kit, checked once."""
        head = self.head_half
        low, high = self.middle_tracks
        if low - head - self.n_band.hi < self.rule("Gat.d") or self.p_band.lo - (high + head) < self.rule("Gat.d"):
            raise KitError("gate contact heads come too close to the diffusion bands")
        if self.track_pitch - 2 * head < 0:
            raise KitError("gate contact heads overlap on adjacent tracks")
        if self.site_width % self.grid or self.half_pitch % self.grid:
            raise KitError("row template is off the manufacturing grid")
        return True


_TABLES = {}


def table(kit="ihp-sg13g2"):
    if kit not in _TABLES:
        rules = RuleTable(kit)
        rules.check_row()
        _TABLES[kit] = rules
    return _TABLES[kit]
