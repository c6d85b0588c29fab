"""Drawing a placed and routed cell in the kit's layers with klayout.db."""

import klayout.db as kdb

LAYERS = {
    "activ": "Activ.drawing",
    "poly": "GatPoly.drawing",
    "cont": "Cont.drawing",
    "metal": "Metal1.drawing",
    "pin": "Metal1.pin",
    "text": "Metal1.text",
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
    poly = {}    # net -> Region
    cont = kdb.Region()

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
    for key in ("activ", "psd", "nwell"):
        top.shapes(layer[key]).insert(shapes[key].merged())
    top.shapes(layer["cont"]).insert(cont.merged())

    # PINS: the Metal1 piece that holds the landing sites, checked as a block router would see it
    for net in cell.ports:
        region = metal.get(net)
        if region is None:
            raise ValueError(f"{cell.name}: port {net} has no Metal1")
        if net in ("VSS", "VDD"):
            y = 0 if net == "VSS" else height
            label = kdb.Point(width // 2, y)
            pin = region.interacting(kdb.Region(kdb.Box(label, label).enlarged(1)))
        else:
            landing = kdb.Region()
            for pad in pads.get(net, []):
                landing.insert(pad)
            pin = region.interacting(landing)
            if pin.count() != 1:
                raise ValueError(f"{cell.name}: port {net} has its landing sites on {pin.count()} Metal1 pieces")
            found = landing_points(pin, rules, width)
            if len(found) < 2:
                raise ValueError(f"{cell.name}: port {net} offers {len(found)} Via1 landing points on the routing grid")
            label = kdb.Point(*found[0])
        top.shapes(layer["pin"]).insert(pin)
        top.shapes(layer["text"]).insert(kdb.Text(net, kdb.Trans(label)))
    top.shapes(layer["boundary"]).insert(box(0, 0, width, height))
    return layout, frame


def landing_points(pin, rules, width):
    """Crossings of the block router's tracks where a Via1 and its Metal1 enclosure lie inside the pin."""
    pad_x, pad_y = rules.via_pad
    grid = rules.router_grid
    shape = pin.merged()
    found = []
    for x in rules.metal2_tracks(width):
        for y in range(grid["y_offset"] % grid["y_pitch"], rules.row_height + 1, grid["y_pitch"]):
            for across, along in ((pad_x, pad_y), (pad_y, pad_x)):
                pad = kdb.Region(kdb.Box(x - across // 2, y - along // 2, x + across // 2, y + along // 2))
                if (pad - shape).is_empty():
                    found.append((x, y))
                    break
    return found


def pin_landings(layout, cell, rules):
    """Landing points of every signal pin of a drawn cell, read back from its pin shapes."""
    top = layout.cell(cell.name)
    index = layout.layer(*rules.layer(LAYERS["pin"]))
    text = layout.layer(*rules.layer(LAYERS["text"]))
    width = top.bbox_per_layer(layout.layer(*rules.layer(LAYERS["boundary"]))).width()
    pins = kdb.Region(top.shapes(index)).merged()
    found = {}
    for label in top.shapes(text).each():
        name = label.text_string
        if name in ("VDD", "VSS"):
            continue
        point = label.text_pos
        shape = pins.interacting(kdb.Region(kdb.Box(point, point).enlarged(1)))
        found[name] = len(landing_points(shape, rules, width))
    return found
