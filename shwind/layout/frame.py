"""Cell width, the x of each grid position, and where a block router's Via1 can land."""

import math
from dataclasses import dataclass


def box_gap(a, b):
    """Distance between two boxes (x1, y1, x2, y2): 0 where they touch, -1 where they overlap."""
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    overlap = a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]
    return -1 if overlap else math.hypot(dx, dy)


class Frame:
    """Cell width and the x of each grid position."""

    def __init__(self, rules, positions):
        span = 2 * rules.edge_margin + (positions - 1) * rules.half_pitch
        site = rules.site_width
        self.positions = positions
        self.width = -(-span // site) * site
        slack = (self.width - span) // 2
        self.x0 = rules.edge_margin + slack - slack % rules.grid
        self.half = rules.half_pitch

    def x(self, i):
        return self.x0 + i * self.half


@dataclass(frozen=True)
class Site:
    x: int              # Metal2 track
    nearest: int        # grid position whose node the Via1 pad overlaps
    clear: tuple        # grid positions on the same track that must hold no other net's wire
    clear_heads: tuple  # and no other net's gate contact, whose Metal1 reaches further


def landing_sites(rules, frame):
    """Metal2 tracks over the cell where a Via1 pad on a Metal1 track can join a node of the grid."""
    pad_x = rules.via_pad[0] // 2
    space = pad_x + rules.rule("M1.b")
    sites = []
    for x in rules.metal2_tracks(frame.width):
        nearest = min(range(frame.positions), key=lambda i: (abs(frame.x(i) - x), i))
        if abs(frame.x(nearest) - x) > pad_x + rules.half_wire:
            continue
        clear = tuple(i for i in range(frame.positions) if abs(frame.x(i) - x) < space + rules.half_wire)
        heads = tuple(i for i in range(frame.positions) if abs(frame.x(i) - x) < space + rules.contact_cap)
        sites.append(Site(x, nearest, clear, heads))
    return sites
