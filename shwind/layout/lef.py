"""LEF view of a drawn cell, read back from its GDS."""

import os
import tempfile
from pathlib import Path

import klayout.db as kdb

SITE = "CoreSite"   # the kit's core site, as named in its cell LEF
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
LAYERS = {
    "metal": "Metal1.drawing",
    "pin": "Metal1.pin",
    "text": "Metal1.text",
    "boundary": "prBoundary.boundary",
}


class LefError(Exception):
    """The cell's GDS cannot be written out as a LEF macro."""


class Units:
    """GDS database units to whole nm on the kit's grid, and nm to LEF microns."""

    def __init__(self, cell_name, dbu, grid):
        self.cell_name = cell_name
        self.scale = dbu * 1000
        self.grid = grid

    def nm(self, value):
        exact = value * self.scale
        whole = int(round(exact))
        if abs(exact - whole) > 1e-6 or whole % self.grid:
            raise LefError(f"{self.cell_name}: coordinate {exact:g} nm is off the {self.grid} nm grid")
        return whole

    def box(self, box):
        return tuple(self.nm(value) for value in (box.left, box.bottom, box.right, box.top))

    def where(self, point):
        return f"({point.x * self.scale / 1000:g}, {point.y * self.scale / 1000:g}) um"

    @staticmethod
    def micron(value):
        sign = "-" if value < 0 else ""
        whole, fraction = divmod(abs(value), 1000)
        return f"{sign}{whole}.{fraction:03d}"


def write_lef(gds_path, cell_name, out_path, rules, directions):
    text = lef_text(gds_path, cell_name, rules, directions)

    # WRITE BESIDE, THEN RENAME
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{out_path.name}.", suffix=".tmp", dir=out_path.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)

        # mkstemp leaves the file private to its owner, so it is opened up to the usual mode.
        os.chmod(temporary, 0o644)
        os.replace(temporary, out_path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return text


def lef_text(gds_path, cell_name, rules, directions):
    check_directions(cell_name, directions)
    layout, cell = read_cell(gds_path, cell_name)
    units = Units(cell_name, layout.dbu, rules.grid)
    index = {key: find_layer(layout, cell, cell_name, rules.layer(name), name) for key, name in LAYERS.items()}

    width, height = boundary(cell, cell_name, index["boundary"], units)
    pins = pin_shapes(cell, cell_name, index, directions, units)
    metal = kdb.Region(cell.begin_shapes_rec(index["metal"])).merged()
    covered = kdb.Region()
    for region in pins.values():
        covered += region
    obstruction = metal - covered.merged()

    # MACRO
    layer_name = LAYERS["metal"].split(".")[0]
    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {units.micron(width)} BY {units.micron(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE} ;",
    ]

    # PINS, SIGNALS FIRST
    order = list(directions)
    for net in sorted(pins, key=order.index):
        lines.append(f"  PIN {net}")
        lines.append(f"    DIRECTION {directions[net]} ;")
        if net in SUPPLIES:
            lines.append(f"    USE {SUPPLIES[net]} ;")
            lines.append("    SHAPE ABUTMENT ;")
        else:
            lines.append("    USE SIGNAL ;")
        lines.append("    PORT")
        lines.append(f"      LAYER {layer_name} ;")
        lines.extend(rect_lines(rectangles(pins[net], cell_name, f"pin {net}", units), "        "))
        lines.append("    END")
        lines.append(f"  END {net}")

    # OBSTRUCTIONS
    if not obstruction.is_empty():
        lines.append("  OBS")
        lines.append(f"    LAYER {layer_name} ;")
        lines.extend(rect_lines(rectangles(obstruction, cell_name, "obstruction", units), "      "))
        lines.append("  END")

    lines.append(f"END {cell_name}")
    lines.append("")
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


def check_directions(cell_name, directions):
    if not directions:
        raise LefError(f"{cell_name}: no ports given")
    for net, direction in directions.items():
        if direction not in DIRECTIONS:
            raise LefError(f"{cell_name}: port {net} has direction '{direction}', not one of {', '.join(DIRECTIONS)}")
        if net in SUPPLIES and direction != "INOUT":
            raise LefError(f"{cell_name}: supply {net} must be INOUT, not {direction}")


# GDS INPUT

def read_cell(gds_path, cell_name):
    if not Path(gds_path).is_file():
        raise LefError(f"{cell_name}: GDS file missing: {gds_path}")
    layout = kdb.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        message = str(error).splitlines()[0] if str(error) else "unreadable"
        raise LefError(f"{cell_name}: cannot read {gds_path}: {message}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{cell_name}: no such cell in {gds_path}")
    return layout, cell


def find_layer(layout, cell, cell_name, number, name):
    index = layout.find_layer(*number)
    if index is None or cell.begin_shapes_rec(index).at_end():
        raise LefError(f"{cell_name}: no {name} shapes ({number[0]}/{number[1]})")
    return index


def boundary(cell, cell_name, index, units):
    boxes = []
    for item in cell.begin_shapes_rec(index).each():
        shape = item.shape()
        if shape.is_text():
            continue
        polygon = shape.polygon.transformed(item.trans())
        if not polygon.is_box():
            raise LefError(f"{cell_name}: {LAYERS['boundary']} holds a shape that is not a box")
        boxes.append(polygon.bbox())
    if len(boxes) != 1:
        raise LefError(f"{cell_name}: {LAYERS['boundary']} holds {len(boxes)} boxes, not exactly one")
    left, bottom, right, top = units.box(boxes[0])
    if (left, bottom) != (0, 0):
        raise LefError(f"{cell_name}: boundary starts at ({left}, {bottom}) nm, not at the origin")
    return right, top


def pin_shapes(cell, cell_name, index, directions, units):
    """Merged Metal1.pin polygons by net, each found by the labels on it."""
    polygons = list(kdb.Region(cell.begin_shapes_rec(index["pin"])).merged().each())
    owner = [None] * len(polygons)
    labelled = set()
    for label in kdb.Texts(cell.begin_shapes_rec(index["text"])).each():
        net = label.string
        if net not in directions:
            raise LefError(f"{cell_name}: label '{net}' is not a port of the cell")
        point = label.position()
        touched = [k for k, polygon in enumerate(polygons) if polygon.inside(point)]
        if not touched:
            raise LefError(f"{cell_name}: label '{net}' at {units.where(point)} is on no {LAYERS['pin']} shape")
        for k in touched:
            if owner[k] not in (None, net):
                raise LefError(f"{cell_name}: one {LAYERS['pin']} shape carries labels '{owner[k]}' and '{net}'")
            owner[k] = net
        labelled.add(net)

    missing = sorted(set(directions) - labelled)
    if missing:
        raise LefError(f"{cell_name}: no {LAYERS['text']} label for port {', '.join(missing)}")
    for k, polygon in enumerate(polygons):
        if owner[k] is None:
            raise LefError(f"{cell_name}: {LAYERS['pin']} shape at {units.where(polygon.bbox().center())} has no label")

    pins = {net: kdb.Region() for net in labelled}
    for k, polygon in enumerate(polygons):
        pins[owner[k]].insert(polygon)
    return pins


# RECTANGLES

def rectangles(region, cell_name, what, units):
    pieces = kdb.Region()
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_convex(kdb.Polygon.PO_horizontal):
            if not piece.is_box():
                raise LefError(f"{cell_name}: {what} is not rectilinear near {units.where(piece.bbox().center())}")
            pieces.insert(piece.bbox())
            boxes.append(units.box(piece.bbox()))

    # A decomposition that drops an area would lose pin or blockage metal without notice.
    if not (pieces ^ region).is_empty():
        raise LefError(f"{cell_name}: {what} does not split into rectangles cleanly")
    return sorted(boxes)


def rect_lines(boxes, indent):
    return [f"{indent}RECT {' '.join(Units.micron(value) for value in box)} ;" for box in boxes]
