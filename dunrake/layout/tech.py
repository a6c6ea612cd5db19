"""sky130A numbers for the layout, in one place, and the laygo2 templates and grids built from them."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import NativeInstanceTemplate, UserDefinedTemplate

# UNITS
# every coordinate in dunrake.layout is an integer in Magic's internal unit (after `snap internal`)
UNIT_UM = 0.005          # Magic internal unit with magscale 1 2 (lambda 0.01 um)
TECH = "sky130A"         # Magic technology name


def u(um: float) -> int:
    """um to internal units; refuses a value off the 5 nm grid."""
    n = round(um / UNIT_UM)
    if abs(n * UNIT_UM - um) > 1e-9:
        raise ValueError(f"{um} um is not on the {UNIT_UM} um grid")
    return n


# RULES: sky130 periphery rules in um, as Magic's sky130A.tech checks them
# contact sizes are Magic's contact areas (cut plus the surround its sky130A.tech folds into the
# contact type), not the cut sizes
LI_W = 0.17              # li.1
LI_SPACE = 0.17          # li.3
MCON = 0.17              # mcon.1 (Magic area = cut)
MCON_M1_ENC = 0.03       # met1.4 (all sides)
MCON_M1_ENC_DIR = 0.06   # met1.5 (one pair of opposite sides)
M1_W = 0.14              # met1.1
M1_SPACE = 0.14          # met1.2
VIA1 = 0.26              # via.1a 0.15 cut + 2 x via.4a 0.055 (Magic area)
VIA1_M1_ENC_DIR = 0.03   # via.5a 0.085 - 0.055
VIA1_M2_ENC_DIR = 0.03   # met2.5 0.085 - 0.055
M2_W = 0.14              # met2.1
M2_SPACE = 0.14          # met2.2
VIA2 = 0.28              # via2.1a 0.20 cut + 2 x via2.4 0.04 (Magic area)
VIA2_M2_ENC_DIR = 0.045  # via2.4a 0.085 - 0.04
VIA2_M3_ENC = 0.025      # met3.4 0.065 - 0.04
VIA2_SPACE = 0.12        # via2.2 0.20 - 2 x via2.4 0.04 (Magic areas)
M3_W = 0.30              # met3.1
M3_SPACE = 0.30          # met3.2
NWELL_SPACE = 1.27       # nwell.2a
NWELL_NDIFF_SPACE = 0.34  # diff/tap.9 (n-diffusion to n-well)

# PADS AND WIRES: derived from the rules
# via1 on a 0.23 um m1 source/drain strip: m1 surround taken along the strip (y)
M1_PAD_V1_W = VIA1                               # 0.26
M1_PAD_V1_H = round(VIA1 + 2 * VIA1_M1_ENC_DIR, 3)   # 0.32
# via1 at a gate strap end or over an mcon: m1 surround taken across (x)
M1_PAD_V1X_W = round(VIA1 + 2 * VIA1_M1_ENC_DIR, 3)  # 0.32
M1_PAD_V1X_H = VIA1                                  # 0.26
# m2 pad that holds a via1 and a via2 stacked: via2 surround taken in x
M2_PAD_W = round(VIA2 + 2 * VIA2_M2_ENC_DIR, 3)      # 0.37
M2_PAD_H = 0.32
M3_PAD = round(VIA2 + 2 * VIA2_M3_ENC, 3)            # 0.33
M2_STRAP_H = 0.32        # m2 drain/source straps over a device and channel tracks (holds via1 and via2)
M3_STUB_W = M3_PAD       # vertical m3 stubs and trunks

# ROUTING PITCHES
COLUMN_PITCH = 0.70      # m3 stubs: 0.33 pad + 0.30 met3.2, rounded up
TRACK_PITCH = 0.50       # m2 channel tracks: 0.32 track + 0.14 met2.2, rounded up
DEVICE_GAP = 0.40        # between the keep-outs of two devices in a row
CHANNEL_MARGIN = 0.40    # from a row's lowest geometry to the first track, and last track to the next row
CHANNEL_MIN = round(NWELL_SPACE + 0.2, 3)   # a channel between two rows is at least this high (n-wells)
PORT_STUB = 0.60         # m2 stub left of a port's track that carries its label, clear of vias

# MAGIC LAYER NAMES: the ones laygo2's export paints
# laygo2 maps M1..M5 to metal1..metal5; any other name is painted as given.
L_LI = ["locali", "drawing"]
L_MCON = ["viali", "drawing"]
L_M1 = ["M1", "drawing"]
L_VIA1 = ["via1", "drawing"]
L_M2 = ["M2", "drawing"]
L_VIA2 = ["via2", "drawing"]
L_M3 = ["M3", "drawing"]
L_NWELL = ["nwell", "drawing"]


def _box(cx: int, cy: int, w: float, h: float) -> list[list[int]]:
    hw, hh = u(w) // 2, u(h) // 2
    if u(w) % 2 or u(h) % 2:
        raise ValueError(f"pad {w} x {h} um is not an even number of units")
    return [[cx - hw, cy - hh], [cx + hw, cy + hh]]


def via_stack_rects(layers: tuple[str, ...]) -> list[Rect]:
    """Rects of a via stack centred on (0, 0). layers names the cuts from the bottom: mcon, via1, via2."""
    rects: list[Rect] = []
    if "mcon" in layers:
        rects.append(Rect(xy=_box(0, 0, MCON, MCON), layer=L_MCON))
    if "mcon" in layers or "via1" in layers:
        # one m1 pad serves an mcon (0.075 x / 0.045 y) and a via1 (0.03 x)
        rects.append(Rect(xy=_box(0, 0, M1_PAD_V1X_W, M1_PAD_V1X_H), layer=L_M1))
    if "via1" in layers:
        rects.append(Rect(xy=_box(0, 0, VIA1, VIA1), layer=L_VIA1))
    if "via1" in layers or "via2" in layers:
        rects.append(Rect(xy=_box(0, 0, M2_PAD_W, M2_PAD_H), layer=L_M2))
    if "via2" in layers:
        rects.append(Rect(xy=_box(0, 0, VIA2, VIA2), layer=L_VIA2))
        rects.append(Rect(xy=_box(0, 0, M3_PAD, M3_PAD), layer=L_M3))
    return rects


def via_template(name: str, layers: tuple[str, ...]) -> UserDefinedTemplate:
    """A via stack as a laygo2 template: its VirtualInstance is painted rect by rect by the export."""
    half = u(max(M2_PAD_W, M3_PAD)) // 2

    def bbox(params=None):
        return np.array([[-half, -half], [half, half]])

    def pins(params=None):
        return {}

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        elements = {f"r{i}": r for i, r in enumerate(via_stack_rects(layers))}
        return VirtualInstance(name=name, libname="dunrake_via", cellname=f"via_{'_'.join(layers)}",
                               xy=np.array([0, 0]), native_elements=elements, shape=shape,
                               pitch=pitch, unit_size=[0, 0], transform=transform, params=params)

    return UserDefinedTemplate(name=name, bbox_func=bbox, pins_func=pins, generate_func=generate)


VIA_M1_M2 = via_template("via_m1_m2", ("via1",))
VIA_M2_M3 = via_template("via_m2_m3", ("via2",))
VIA_M1_M3 = via_template("via_m1_m3", ("via1", "via2"))
VIA_LI_M3 = via_template("via_li_m3", ("mcon", "via1", "via2"))


def primitive_template(libname: str, cellname: str, bbox, pins: dict) -> NativeInstanceTemplate:
    """One primitive (a Magic-generated device cell): bbox and pins in the cell's own units.

    pins maps a terminal name to (layer, [[x0, y0], [x1, y1]])."""
    laygo_pins = {name: Pin(xy=np.array(xy), layer=layer, netname=name) for name, (layer, xy) in pins.items()}
    return NativeInstanceTemplate(libname=libname, cellname=cellname, bbox=np.array(bbox), pins=laygo_pins)


def placement_grid() -> PlacementGrid:
    """Free placement at 5 nm: devices sit where their guard rings and stubs let them."""
    gx = OneDimGrid(name="place_x", scope=[0, 1], elements=[0])
    gy = OneDimGrid(name="place_y", scope=[0, 1], elements=[0])
    return PlacementGrid(name="place", vgrid=gx, hgrid=gy)


def _routing_grid(name, vlayer, hlayer, vwidth, hwidth, via, ypitch=None) -> RoutingGrid:
    """Vertical wires on vlayer at any x (5 nm), horizontal wires on hlayer at ypitch (or any y)."""
    gv = OneDimGrid(name=name + "_v", scope=[0, 1], elements=[0])
    gh = OneDimGrid(name=name + "_h", scope=[0, ypitch or 1], elements=[0])
    return RoutingGrid(
        name=name, vgrid=gv, hgrid=gh,
        vwidth=CircularMapping([vwidth]), hwidth=CircularMapping([hwidth]),
        vextension=CircularMapping([0]), hextension=CircularMapping([0]),
        vextension0=CircularMapping([vwidth // 2]), hextension0=CircularMapping([hwidth // 2]),
        vlayer=CircularMapping([vlayer], dtype=object), hlayer=CircularMapping([hlayer], dtype=object),
        pin_vlayer=CircularMapping([vlayer], dtype=object), pin_hlayer=CircularMapping([hlayer], dtype=object),
        viamap=CircularMappingArray(elements=np.array([[via]], dtype=object), dtype=object),
        xcolor=CircularMapping([None], dtype=object), ycolor=CircularMapping([None], dtype=object),
        primary_grid="horizontal")


def routing_grids() -> dict[str, RoutingGrid]:
    """li/m1 inside devices, m1/m2 straps, m2/m3 channels (tracks on the TRACK_PITCH grid)."""
    return {
        "li_m1": _routing_grid("li_m1", L_M1, L_LI, u(M1_PAD_V1X_W), u(LI_W), VIA_LI_M3),
        "m1_m2": _routing_grid("m1_m2", L_M1, L_M2, u(M1_PAD_V1_W), u(M2_STRAP_H), VIA_M1_M2),
        "m2_m3": _routing_grid("m2_m3", L_M3, L_M2, u(M3_STUB_W), u(M2_STRAP_H), VIA_M2_M3,
                               ypitch=u(TRACK_PITCH)),
    }


# THE PUMP: deep n-well, isolated p-wells, MIM arrays (sky130 rules as Magic's sky130A.tech states them)
DNWELL_NWELL_SPACE = 4.5   # nwell.7: an n-well outside the deep n-well keeps this far from it
NWELL_RING_OUT = 0.55      # nwell.5a: mvdeep_nwell_draw's n-well ring reaches this far outside the deep n-well
NWELL_RING_IN = 1.03       # nwell.5a/7: and this far inside it
DNWELL_MARGIN = 2.5        # deep n-well edge to the nearest device or p-well hole: the ring, then 1 um more
STAGE_RING_GAP = 1.0       # a device's own ring to its stage's ring centreline (mvpsd spacing 0.27, 0.76 to mvnsd)
PWELL_HOLE_MARGIN = 0.8    # stage ring centreline to the edge of its p-well hole (mvpsd to n-well 0.13)
WELL1_NWELL = 0.415        # nwell.5a: mvnwell_draw's n-well reaches this far past its n+ ring's centre line
L_LI_STRAP = 0.17          # li.1: li bridges from a ring to a ring
M3_LARGE_SPACE = 0.4       # met3.3d: metal3 wider than 3 um (a MIM bottom plate) to other metal3
M3_BOT_PLATE_SPACE = 1.2   # capm.2b: a MIM bottom plate to other metal3
MIM_TO_M3 = 1.34           # capm.11: a MIM top plate to unrelated metal3 (the next array's plates)
M4_W = 0.30                # met4.1
M4_SPACE = 0.30            # met4.2
VIA3 = 0.32                # via3.1 0.2 cut + 2 x via3.4 0.06 (Magic area)
M3_PAD_V3 = 0.38           # via3 with 0.03 of metal3 round it (via3.5 - via3.4)
M4_STRAP = 0.50            # MIM top-plate strap over the array's top edge
M3_STRAP = 0.60            # MIM bottom-plate strap
L_M4 = ["M4", "drawing"]
L_VIA3 = ["via3", "drawing"]
L_LOCALI = ["locali", "drawing"]


# GDS: WHAT MAGIC WRITES, for the klayout.db writer
# GDS layer and datatype of each sky130A layer, as Magic's cifoutput style gdsii writes it
GDS_LAYERS: dict[str, tuple[int, int]] = {
    "dnwell": (64, 18), "nwell": (64, 20),
    "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20),
    "hvi": (75, 20), "nsdm": (93, 44), "psdm": (94, 20),
}
# Magic writes a label on metal2 (a port's or an inner net's) as text here, with no pin shape
MET2_LABEL = (69, 5)


@dataclass(frozen=True)
class Cuts:
    """Magic's `squares-grid border size space` rule: cuts in each merged contact area, in nm."""
    layer: str
    border: int
    size: int
    space: int


@dataclass(frozen=True)
class Paint:
    """What Magic's GDS output makes of one Magic layer: these GDS layers over the painted area,
    and for a contact area its cuts."""
    over: tuple[str, ...]
    cuts: Cuts | None = None


# Magic layer -> GDS. A contact type in a .mag is an area: Magic writes the layers it joins over the
# whole area and cuts inside it (a single-cut area: viali 0.17, via1 0.26, via2 0.28, via3 0.32 um).
MAGIC_PAINT: dict[str, Paint] = {
    "dnwell": Paint(("dnwell",)),
    "nwell": Paint(("nwell",)),
    "locali": Paint(("li",)),
    "metal1": Paint(("met1",)),
    "metal2": Paint(("met2",)),
    "metal3": Paint(("met3",)),
    "metal4": Paint(("met4",)),
    "viali": Paint(("li", "met1"), Cuts("mcon", border=0, size=170, space=190)),
    "via1": Paint(("met1", "met2"), Cuts("via1", border=55, size=150, space=170)),
    "via2": Paint(("met2", "met3"), Cuts("via2", border=40, size=200, space=200)),
    "via3": Paint(("met3", "met4"), Cuts("via3", border=60, size=200, space=200)),
}
CUT_GRID_NM = 5   # sky130A.tech gridlimit: cut arrays are centred on this grid
