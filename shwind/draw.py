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


class Frame:
    """Cell width and the x of each grid position."""

    def __init__(self, rules, positions):
        span = 2 * rules.edge_margin + (positions - 1) * rules.half_pitch
        site = rules.site_width
        self.width = -(-span // site) * site
        slack = (self.width - span) // 2
        self.x0 = rules.edge_margin + slack - slack % rules.grid
        self.half = rules.half_pitch

    def x(self, i):
        return self.x0 + i * self.half


def draw(cell, placement, grid, routing, rules):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell.name)
    layer = {key: layout.layer(*rules.layer(name)) for key, name in LAYERS.items()}
    frame = Frame(rules, grid.positions)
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
    reach = rules.contact_reach
    head_half = rules.head_half
    half_gate = rules.half_gate
    half_wire = rules.half_wire
    cap = rules.contact_cap
    channel = rules.channel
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

    # DIFFUSION AND GATES
    bands = {"n": rules.n_band, "p": rules.p_band}

    def extent(row, finger_width):
        band = bands[row]
        return (band.hi - finger_width, band.hi) if row == "n" else (band.lo, band.lo + finger_width)

    for row in ("n", "p"):
        for column in range(placement.columns):
            finger = placement.finger(row, column)
            if finger:
                x = frame.x(2 * column + 1)
                lo, hi = extent(row, finger.width)
                shapes["activ"].insert(box(x - channel, lo, x + channel, hi))
        for (region_row, i), (net, _) in grid.regions.items():
            if region_row == row:
                _, finger_width = placement.diffusion(row, i)
                lo, hi = extent(row, finger_width)
                x = frame.x(i)
                shapes["activ"].insert(box(x - reach, lo, x + reach, hi))

    middle = [rules.tracks.index(y) for y in rules.middle_tracks]
    link_y = ys[middle[1]]
    for g, net in grid.gates.items():
        column = (g - 1) // 2
        x = frame.x(g)
        spans = []
        for row in ("n", "p"):
            finger = placement.finger(row, column)
            if finger:
                lo, hi = extent(row, finger.width)
                spans += [lo - rule("Gat.c"), hi + rule("Gat.c")]
        for owner, p, t in routing.heads:
            if owner == g:
                spans += [ys[t] - head_half, ys[t] + head_half]
        if g in routing.links or g - 2 in routing.links:
            spans += [link_y - head_half, link_y + head_half]
        add(poly, net, box(x - half_gate, min(spans), x + half_gate, max(spans)))
        if g in routing.links:
            add(poly, net, box(x - half_gate, link_y - head_half, frame.x(g + 2) + half_gate, link_y + head_half))
    for g, p, t in sorted(routing.heads):
        net = grid.gates[g]
        x, y = frame.x(p), ys[t]
        add(poly, net, box(x - head_half, y - head_half, x + head_half, y + head_half))
        if p != g:
            add(poly, net, box(frame.x(g) - half_gate, y - head_half, x, y + head_half))
        cont.insert(box(x - half_cont, y - half_cont, x + half_cont, y + half_cont))
        add(metal, net, box(x - cap, y - half_wire, x + cap, y + half_wire))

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
        net = grid.regions[row, i][0]
        x, y = frame.x(i), ys[t]
        cont.insert(box(x - half_cont, y - half_cont, x + half_cont, y + half_cont))
        add(metal, net, box(x - half_wire, y - cap, x + half_wire, y + cap))
    pad_x, pad_y = rules.via_pad
    for net, (i, t) in routing.pads.items():
        x, y = frame.x(i), ys[t]
        add(metal, net, box(x - pad_x // 2, y - pad_y // 2, x + pad_x // 2, y + pad_y // 2))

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

    # PINS
    for net in cell.ports:
        region = metal.get(net)
        if region is None:
            raise ValueError(f"{cell.name}: port {net} has no Metal1")
        if net in ("VSS", "VDD"):
            y = 0 if net == "VSS" else height
            label = kdb.Point(width // 2, y)
        else:
            i, t = routing.pads[net]
            label = kdb.Point(frame.x(i), ys[t])

        # Pin only the piece under the label: a gate net's other pieces join it through poly,
        # and a router must not take them for the pin.
        pin = region.interacting(kdb.Region(kdb.Box(label, label).enlarged(1)))
        top.shapes(layer["pin"]).insert(pin)
        top.shapes(layer["text"]).insert(kdb.Text(net, kdb.Trans(label)))
    top.shapes(layer["boundary"]).insert(box(0, 0, width, height))
    return layout, frame
