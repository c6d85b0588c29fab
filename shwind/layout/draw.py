"""Drawing a placed and routed cell in the kit's layers with klayout.db."""

import klayout.db as kdb

LAYERS = {
    "activ": "Activ.drawing",
    "poly": "GatPoly.drawing",
    "cont": "Cont.drawing",
    "metal": "Metal1.drawing",
    "pin": "Metal1.pin",
    "text": "Metal1.text",
    "via1": "Via1.drawing",
    "metal2": "Metal2.drawing",
    "psd": "pSD.drawing",
    "nwell": "NWell.drawing",
    "boundary": "prBoundary.boundary",
}


def draw(cell, placement, grid, routing, rules):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell.name)
    layer = {key: layout.layer(*rules.layer(name)) for key, name in LAYERS.items()}
    frame = grid.frame
    shapes = {key: kdb.Region() for key in ("activ", "psd", "nwell")}
    metal = {}   # net -> Region
    metal2 = {}  # net -> Region
    poly = {}    # net -> Region
    cont = kdb.Region()
    cuts = kdb.Region()

    def box(x1, y1, x2, y2):
        return kdb.Box(int(min(x1, x2)), int(min(y1, y2)), int(max(x1, x2)), int(max(y1, y2)))

    def add(store, net, item):
        store.setdefault(net, kdb.Region()).insert(item)

    rule = rules.rule
    half_cont = rules.half_contact
    half_wire = rules.half_wire
    cap = rules.contact_cap
    width = frame.width
    height = rules.row_height
    ys = rules.tracks

    # ROW TEMPLATE
    nwell_over, nwell_span = rules.nwell
    psd_over, tap_psd, pmos_psd = rules.psd
    shapes["nwell"].insert(box(-nwell_over, nwell_span.lo, width + nwell_over, nwell_span.hi))
    shapes["psd"].insert(box(-psd_over, tap_psd.lo, width + psd_over, tap_psd.hi))
    shapes["psd"].insert(box(-psd_over, pmos_psd.lo, width + psd_over, pmos_psd.hi))
    rail = rules.rail_width // 2
    for net, y in (("VSS", 0), ("VDD", height)):
        add(metal, net, box(0, y - rail, width, y + rail))
    for strip in rules.tap_activ:
        shapes["activ"].insert(box(0, strip.lo, width, strip.hi))
        y = (strip.lo + strip.hi) // 2
        for site in range(width // rules.site_width):
            x = site * rules.site_width + rules.tap_contact_offset
            cont.insert(box(x, y - half_cont, x + rule("Cnt.a"), y + half_cont))

    # DIFFUSION: each finger at its own width, so a wider finger keeps its own extension
    for activ in grid.activ:
        shapes["activ"].insert(box(*activ))

    # GATE POLY, CONTACTS AND LINKS
    for k in range(len(grid.pieces)):
        add(poly, grid.pieces[k].net, box(*grid.base(k)))
    for index in sorted(routing.heads):
        head = grid.heads[index]
        net = grid.pieces[head.piece].net
        for item in head.poly:
            add(poly, net, box(*item))
        cont.insert(box(*head.contact))
        x, y = frame.x(head.place), ys[head.track]
        add(metal, net, box(x - cap, y - half_wire, x + cap, y + half_wire))
    for index in sorted(routing.links):
        link = grid.links[index]
        for item in link.poly:
            add(poly, grid.pieces[link.pieces[0]].net, box(*item))

    # METAL
    for (i, t), net in routing.nodes.items():
        x, y = frame.x(i), ys[t]
        add(metal, net, box(x - half_wire, y - half_wire, x + half_wire, y + half_wire))
    for (i, t) in routing.horizontal:
        net = routing.nodes[i, t]
        add(metal, net, box(frame.x(i) - half_wire, ys[t] - half_wire, frame.x(i + 1) + half_wire, ys[t] + half_wire))
    for (i, t) in routing.vertical:
        net = routing.nodes[i, t]
        add(metal, net, box(frame.x(i) - half_wire, ys[t] - half_wire, frame.x(i) + half_wire, ys[t + 1] + half_wire))
    for net, i in sorted(routing.stubs):
        y = 0 if net == "VSS" else height
        t = 0 if net == "VSS" else len(ys) - 1
        add(metal, net, box(frame.x(i) - half_wire, y, frame.x(i) + half_wire, ys[t]))
    for (row, i, t) in routing.contacts:
        net = grid.regions[row, i].net
        x, y = frame.x(i), ys[t]
        cont.insert(box(x - half_cont, y - half_cont, x + half_cont, y + half_cont))
        add(metal, net, box(x - half_wire, y - cap, x + half_wire, y + cap))
    for net, i, t, u in sorted(routing.jumpers):
        strip, ends, end_pads = rules.jumper_boxes(frame.x(i), ys[t], ys[u],
                                                   tuple((net, i, end) in routing.grown for end in (t, u)))
        add(metal2, net, box(*strip))
        for item in ends:
            cuts.insert(box(*item))
        for item in end_pads:
            add(metal, net, box(*item))
    pad_x, pad_y = rules.via_pad
    pads = {}
    for net, landings in routing.landings.items():
        for x, t in landings:
            pad = box(x - pad_x // 2, ys[t] - pad_y // 2, x + pad_x // 2, ys[t] + pad_y // 2)
            add(metal, net, pad)
            pads.setdefault(net, []).append(pad)

    # SAME-NET NOTCHES CLOSED, THEN SHAPES OUT
    metal_gap = rule("M1.b") // 2
    poly_gap = rule("Gat.b") // 2
    for net, region in metal.items():
        merged = region.merged().sized(metal_gap).sized(-metal_gap)
        top.shapes(layer["metal"]).insert(merged)
        metal[net] = merged
    for net, region in poly.items():
        top.shapes(layer["poly"]).insert(region.merged().sized(poly_gap).sized(-poly_gap))
    metal2_gap = rule("Mn.b") // 2
    upper = kdb.Region()
    for net, region in metal2.items():
        upper.insert(region.merged().sized(metal2_gap).sized(-metal2_gap))
    top.shapes(layer["metal2"]).insert(upper.merged())
    top.shapes(layer["via1"]).insert(cuts.merged())
    for key in ("activ", "psd", "nwell"):
        top.shapes(layer[key]).insert(shapes[key].merged())
    top.shapes(layer["cont"]).insert(cont.merged())

    # PINS: the Metal1 pieces that hold the landing sites, checked as a block router would see them. A pin
    # of more than one piece is joined inside the cell by the net's own Metal2, and each piece is labelled.
    for net in cell.ports:
        region = metal.get(net)
        if region is None:
            raise ValueError(f"{cell.name}: port {net} has no Metal1")
        if net in ("VSS", "VDD"):
            y = 0 if net == "VSS" else height
            label = kdb.Point(width // 2, y)
            pin = region.interacting(kdb.Region(kdb.Box(label, label).enlarged(1)))
            labels = [label]
        else:
            landing = kdb.Region()
            for pad in pads.get(net, []):
                landing.insert(pad)
            pin = region.interacting(landing)
            links = [(metal2.get(net, kdb.Region()), cuts), (poly.get(net, kdb.Region()), cont)]
            if pin.is_empty():
                raise ValueError(f"{cell.name}: port {net} has its landing sites on 0 Metal1 pieces")
            if pin.count() > 1 and not _joined(region, pin, links):
                raise ValueError(f"{cell.name}: port {net} has its landing sites on {pin.count()} Metal1 pieces "
                                 f"that its Metal2 and poly do not join")
            found = landing_points(pin, rules, width, upper, cuts)
            if len(found) < 2:
                raise ValueError(f"{cell.name}: port {net} offers {len(found)} Via1 landing points on the routing grid")
            labels = []
            for piece in pin.each():
                inside = [point for point in found if piece.inside(kdb.Point(*point))]
                labels.append(kdb.Point(*(inside[0] if inside else piece.bbox().center())))
        top.shapes(layer["pin"]).insert(pin)
        for label in labels:
            top.shapes(layer["text"]).insert(kdb.Text(net, kdb.Trans(label)))
    top.shapes(layer["boundary"]).insert(box(0, 0, width, height))
    return layout, frame


def _joined(metal, pieces, links):
    """Whether the Metal1 pieces of a pin are one net through the net's Metal1 and the layers of links, each
    a region of the net's own shapes on one layer with the cuts that join it to Metal1 (Metal2 with Via1,
    poly with contacts)."""
    polygons = list(metal.merged().each())
    group = list(range(len(polygons)))

    def find(k):
        while group[k] != k:
            k = group[k]
        return k

    for shapes, cuts in links:
        for shape in shapes.merged().each():
            joined = cuts.interacting(kdb.Region(shape))
            ends = [k for k, polygon in enumerate(polygons) if not joined.interacting(kdb.Region(polygon)).is_empty()]
            for k in ends[1:]:
                group[find(k)] = find(ends[0])
    held = [k for k, polygon in enumerate(polygons) if not pieces.interacting(kdb.Region(polygon)).is_empty()]
    return len({find(k) for k in held}) == 1


def landing_points(pin, rules, width, metal2=None, cuts=None):
    """Crossings of the block router's tracks where a Via1 and its Metal1 enclosure lie inside the pin, and
    where the Via1's Metal2 along the column keeps Mn.b from the cell's own Metal2 and the cut V1.b from
    the cell's own Via1."""
    pad_x, pad_y = rules.via_pad
    grid = rules.router_grid
    shape = pin.merged()
    found = []
    for x in rules.metal2_tracks(width):
        for y in range(grid["y_offset"] % grid["y_pitch"], rules.row_height + 1, grid["y_pitch"]):
            for across, along in ((pad_x, pad_y), (pad_y, pad_x)):
                pad = kdb.Region(kdb.Box(x - across // 2, y - along // 2, x + across // 2, y + along // 2))
                if (pad - shape).is_empty():
                    if _clear_above(x, y, rules, metal2, cuts):
                        found.append((x, y))
                    break
    return found


def _clear_above(x, y, rules, metal2, cuts):
    half, end, cut = rules.metal2_width // 2, rules.metal2_end, rules.rule("V1.a") // 2
    for region, box, least in ((metal2, kdb.Box(x - half, y - end, x + half, y + end), rules.rule("Mn.b")),
                               (cuts, kdb.Box(x - cut, y - cut, x + cut, y + cut), rules.rule("V1.b"))):
        if region is None or region.is_empty():
            continue
        landing = kdb.Region(box)
        if not (landing & region).is_empty() or not landing.separation_check(
                region, least, False, kdb.Metrics.Euclidian).is_empty():
            return False
    return True


def pin_landings(layout, cell, rules):
    """Landing points of every signal pin of a drawn cell, read back from its pin shapes."""
    top = layout.cell(cell.name)
    index = layout.layer(*rules.layer(LAYERS["pin"]))
    text = layout.layer(*rules.layer(LAYERS["text"]))
    width = top.bbox_per_layer(layout.layer(*rules.layer(LAYERS["boundary"]))).width()
    pins = kdb.Region(top.shapes(index)).merged()
    above = [kdb.Region(top.shapes(layout.layer(*rules.layer(LAYERS[key])))).merged() for key in ("metal2", "via1")]
    marks = {}
    for label in top.shapes(text).each():
        name = label.text_string
        if name in ("VDD", "VSS"):
            continue
        point = label.text_pos
        marks.setdefault(name, kdb.Region()).insert(kdb.Box(point, point).enlarged(1))
    return {name: len(landing_points(pins.interacting(mark), rules, width, *above)) for name, mark in marks.items()}
