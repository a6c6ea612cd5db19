# KLayout case layouts for tests/test_check_wells.py: the pump's wells drawn as rectangles, one function a case.
"""Each case returns a kdb.Layout whose top cell "pump" holds, in um, on the sky130 layers of
dunrake.check.wells:

- one deep n-well (0, 0)-(40, 20) under an n-well that covers it 1.5 um past its edge, with a hole
  for each isolated p-well, and a closed n+ tap ring (-1, -1)-(41, 21), 0.5 um wide, in that band;
- the stage-1 p-well (3, 3)-(18, 17) and the stage-2 p-well (22, 3)-(37, 17), each with a closed
  p+ tap ring 0.5 um wide, 1 um inside it;
- each NMOS a diffusion 3 x 6 um with its lower left at (x, 7), two poly fingers across it, hvi
  and nsdm over it: at x = 6 and 11 in stage 1, 25 and 30 in stage 2.
"""
from __future__ import annotations

import klayout.db as kdb

from dunrake.check.wells import DIFF, DNWELL, HVI, NSDM, NWELL, POLY, PSDM, TAP

CELL = "pump"
DNWELL_BOX = (0, 0, 40, 20)
STAGE_X = (3, 22)            # left edge of each stage's p-well
P_WELL_W, P_WELL_Y = 15, (3, 17)


def clean() -> kdb.Layout:
    """Two stages, two NMOS each, each stage in its own p-well with its own closed p+ ring: 0."""
    return draw(p_wells=[(x, x + P_WELL_W) for x in STAGE_X],
                p_rings=[(x + 1, x + P_WELL_W - 1, False) for x in STAGE_X],
                nmos=[6, 11, 25, 30])


def nmos_out_of_dnwell() -> kdb.Layout:
    """The stage-1 NMOS at x = 11 moved to x = 50, right of the deep n-well and its n-well: 1."""
    return draw(p_wells=[(x, x + P_WELL_W) for x in STAGE_X],
                p_rings=[(x + 1, x + P_WELL_W - 1, False) for x in STAGE_X],
                nmos=[6, 50, 25, 30])


def p_ring_gap() -> kdb.Layout:
    """Stage 1 drawn as two p-wells of one NMOS each: (3, 10.6) with a closed ring round the NMOS
    at x = 6, and (11.4, 18) whose ring has a 1 um gap in its top side round the NMOS at x = 13: 1."""
    return draw(p_wells=[(3, 10.6), (11.4, 18), (22, 37)],
                p_rings=[(3.5, 10.1, False), (11.9, 17.5, True), (23, 36, False)],
                nmos=[6, 13, 25, 30])


def device_rings_only() -> kdb.Layout:
    """The clean case's p-wells with no ring of their own: each NMOS has only a closed ring round
    itself (as a generator draws it), which leaves its p-well's other NMOS out: 4."""
    return draw(p_wells=[(x, x + P_WELL_W) for x in STAGE_X],
                p_rings=[(x - 0.8, x + 3.8, False) for x in (6, 11, 25, 30)],
                nmos=[6, 11, 25, 30])


def merged_p_wells() -> kdb.Layout:
    """The two stages' four NMOS in one p-well (3 to 37) with one p+ ring: 2 past the limit of 2."""
    return draw(p_wells=[(3, 37)], p_rings=[(4, 36, False)], nmos=[6, 11, 25, 30])


def two_nmos_outside() -> kdb.Layout:
    """The NMOS at x = 11 (stage 1) and x = 30 (stage 2) moved to x = 50 and 56: 2."""
    return draw(p_wells=[(x, x + P_WELL_W) for x in STAGE_X],
                p_rings=[(x + 1, x + P_WELL_W - 1, False) for x in STAGE_X],
                nmos=[6, 50, 25, 56])


def nwell_ring_open() -> kdb.Layout:
    """The clean case with the n-well drawn 0.5 um inside the deep n-well's edge, so the edge is
    not under n-well and the n+ ring sits outside any n-well: 4."""
    return draw(p_wells=[(x, x + P_WELL_W) for x in STAGE_X],
                p_rings=[(x + 1, x + P_WELL_W - 1, False) for x in STAGE_X],
                nmos=[6, 11, 25, 30], nwell_past_edge=-0.5)


def n_ring_open() -> kdb.Layout:
    """The clean case with a 1 um gap in the top side of the n+ tap ring round the deep n-well: 4."""
    return draw(p_wells=[(x, x + P_WELL_W) for x in STAGE_X],
                p_rings=[(x + 1, x + P_WELL_W - 1, False) for x in STAGE_X],
                nmos=[6, 11, 25, 30], n_ring_gap=True)


def nwell_past_edge_by(past_um: float) -> kdb.Layout:
    """The outer side of the edge band: the clean case with the n-well past_um past the deep n-well's
    edge and the n+ ring moved 1 um inside that edge, in the n-well. 0 when past_um is at least
    EDGE_BAND_UM, else 4."""
    return draw(p_wells=[(x, x + P_WELL_W) for x in STAGE_X],
                p_rings=[(x + 1, x + P_WELL_W - 1, False) for x in STAGE_X],
                nmos=[6, 11, 25, 30], nwell_past_edge=past_um, n_ring_at=1)


def p_well_near_edge(inside_um: float) -> kdb.Layout:
    """The inner side of the edge band: the clean case with the stage-1 p-well (the n-well's hole)
    reaching to inside_um from the deep n-well's left edge, so the n-well covers only inside_um
    inside that edge there. 0 when inside_um is at least EDGE_BAND_UM, else 4."""
    return draw(p_wells=[(inside_um, STAGE_X[0] + P_WELL_W), (STAGE_X[1], STAGE_X[1] + P_WELL_W)],
                p_rings=[(x + 1, x + P_WELL_W - 1, False) for x in STAGE_X],
                nmos=[6, 11, 25, 30])


def no_nmos() -> kdb.Layout:
    """The wells of the clean case with no device in them."""
    return draw(p_wells=[(x, x + P_WELL_W) for x in STAGE_X],
                p_rings=[(x + 1, x + P_WELL_W - 1, False) for x in STAGE_X], nmos=[])


def draw(p_wells, p_rings, nmos, nwell_past_edge: float = 1.5, n_ring_at: float = -1,
         n_ring_gap: bool = False) -> kdb.Layout:
    """p_wells: (x1, x2) of each n-well hole; p_rings: (x1, x2, gap) of each p+ ring, y 4 to 16;
    nmos: the left edge of each diffusion, y 7 to 13; n_ring_at: the n+ ring's outer edge, inside
    the deep n-well's edge (negative: outside it)."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*layer)).insert(kdb.DBox(x1, y1, x2, y2))

    x1, y1, x2, y2 = DNWELL_BOX
    box(DNWELL, *DNWELL_BOX)
    e = nwell_past_edge
    nwell = kdb.DPolygon(kdb.DBox(x1 - e, y1 - e, x2 + e, y2 + e))
    for left, right in p_wells:
        nwell.insert_hole(kdb.DBox(left, P_WELL_Y[0], right, P_WELL_Y[1]))
    top.shapes(layout.layer(*NWELL)).insert(nwell)
    n = n_ring_at
    for layer in (TAP, NSDM):
        ring(box, layer, x1 + n, y1 + n, x2 - n, y2 - n, gap=n_ring_gap)
    for left, right, gap in p_rings:
        for layer in (TAP, PSDM):
            ring(box, layer, left, 4, right, 16, gap)
    for x in nmos:
        box(DIFF, x, 7, x + 3, 13)
        for finger in (0.8, 1.7):
            box(POLY, x + finger, 6.5, x + finger + 0.5, 13.5)
        box(HVI, x - 0.5, 6.5, x + 3.5, 13.5)
        box(NSDM, x - 0.25, 6.75, x + 3.25, 13.25)
    return layout


def ring(box, layer, x1, y1, x2, y2, gap: bool, width: float = 0.5):
    """Four sides; with a gap the top side leaves 1 um open in its middle."""
    box(layer, x1, y1, x2, y1 + width)
    box(layer, x1, y1, x1 + width, y2)
    box(layer, x2 - width, y1, x2, y2)
    if gap:
        middle = (x1 + x2) / 2
        box(layer, x1, y2 - width, middle - 0.5, y2)
        box(layer, middle + 0.5, y2 - width, x2, y2)
    else:
        box(layer, x1, y2 - width, x2, y2)
