"""gm/ID tables read back, checked against this machine, and looked up. A table holds one device at
one corner: arrays over (W, L, VSB, VDS, VGS) and a JSON header."""
from __future__ import annotations

import bisect
import itertools
import json
import math
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dunrake.lut.sweep import (AXES, FORMAT, KIT, QUANTITIES, Device, Grid, grid_from_dict, library_sha,
                               rebuild_command, standard_grid)
from dunrake.spec import Corner, SpecError

EDGE = 1e-9     # V or um: a point this close to a grid edge is on it


def _points(axis) -> tuple[float, ...]:
    """An axis as a tuple of floats, made once an axis array."""
    found = _AXIS_POINTS.get(id(axis))
    if found is None or found[0] is not axis:
        found = (axis, tuple(float(v) for v in axis))
        _AXIS_POINTS[id(axis)] = found
    return found[1]


_AXIS_POINTS: dict[int, tuple] = {}


class TableError(Exception):
    """A table that can't be used; the message names the file and what to rebuild."""


class OffGrid(ValueError):
    """A lookup outside the table's grid or at a width it does not hold; not extrapolated."""


@dataclass(frozen=True, eq=False)
class Table:
    """One device at one corner, as load_table checked it.

    Lookups take a tabulated finger width as it is (sky130's models are binned in W, so a width is
    never rescaled), interpolate linearly in VGS, VDS and VSB and in log L, and refuse a point off
    the grid rather than extrapolate. PMOS values are magnitudes (the header's `sign`): vgs, vds,
    vsb and id positive."""
    path: Path
    header: dict
    axes: dict              # name -> 1-D array, in AXES order
    data: dict              # quantity -> array (W, L, VSB, VDS, VGS), float32

    @property
    def device(self) -> str:
        return self.header["device"]

    def value(self, quantity: str, *, w: float, l: float, vgs: float, vds: float, vsb: float = 0.0) -> float:
        """One tabulated quantity (header units) at a tabulated width, interpolated in the rest."""
        if quantity not in self.data:
            raise KeyError(f"{self.path}: no quantity {quantity!r} (has {', '.join(self.data)})")
        return float(self._interpolate(self.data[quantity], w, {"l": l, "vsb": vsb, "vds": vds, "vgs": vgs}))

    def gm_id(self, **point) -> float:
        """gm/ID in 1/V."""
        return self.value("gm", **point) / self._current(point)

    def id_w(self, **point) -> float:
        """ID/W in A/um (W the finger width in um)."""
        return self._current(point) / point["w"]

    def gm_gds(self, **point) -> float:
        return self.value("gm", **point) / self.value("gds", **point)

    def ft(self, **point) -> float:
        """Transit frequency gm / (2 pi Cgg) in Hz."""
        return self.value("gm", **point) / (2 * math.pi * self.value("cgg", **point))

    def cgg_w(self, **point) -> float:
        """Cgg/W in F/um."""
        return self.value("cgg", **point) / point["w"]

    def vdsat(self, **point) -> float:
        return self.value("vdsat", **point)

    def vgs_for_gm_id(self, gm_id: float, *, w: float, l: float, vds: float, vsb: float = 0.0) -> float:
        """The VGS at which gm/ID equals gm_id, on the falling side of the gm/ID curve (above its
        peak in weak inversion); OffGrid if the curve at this point never reaches it."""
        vgs = self.axes["vgs"]
        at = {"l": l, "vsb": vsb, "vds": vds}
        gm = self._interpolate(self.data["gm"], w, at)
        current = self._interpolate(self.data["id"], w, at)
        if not (current > 0).all():
            raise OffGrid(f"{self.path}: no drain current along VGS at vds = {vds} V: gm/ID undefined")
        ratio = gm / current
        peak = int(np.argmax(ratio))
        if not ratio[-1] <= gm_id <= ratio[peak]:
            raise OffGrid(f"{self.path}: gm/ID = {gm_id} 1/V is off the table at w = {w}, l = {l}, vds = {vds}, "
                          f"vsb = {vsb}: from its peak it spans {ratio[peak]:.4g} down to {ratio[-1]:.4g} 1/V")
        # the first step past the peak that crosses gm_id, solved as gm_id() interpolates it
        k = peak + int(np.nonzero(ratio[peak:] <= gm_id)[0][0])
        if k == peak:
            return float(vgs[k])
        dgm, did = gm[k] - gm[k - 1], current[k] - current[k - 1]
        t = (gm_id * current[k - 1] - gm[k - 1]) / (dgm - gm_id * did)
        return float(vgs[k - 1] + t * (vgs[k] - vgs[k - 1]))

    def _current(self, point: dict) -> float:
        current = self.value("id", **point)
        if current <= 0:
            raise OffGrid(f"{self.path}: id = {current} A at {point}: no drain current, so no gm/ID or ID/W")
        return current

    def _width(self, w: float) -> int:
        widths = _points(self.axes["w"])
        for index, width in enumerate(widths):
            if abs(width - w) <= EDGE:
                return index
        raise OffGrid(f"{self.path}: w = {w} um is not a tabulated finger width "
                      f"({', '.join(f'{x:g}' for x in widths)} um); use W = nf x one of them")

    def _locate(self, name: str, x: float) -> tuple[int, float]:
        axis = self.axes[name]
        unit = "um" if name == "l" else "V"
        if not (axis[0] - EDGE <= x <= axis[-1] + EDGE) or not math.isfinite(x):
            raise OffGrid(f"{self.path}: {name} = {x} {unit} is off the grid ({axis[0]:g} to {axis[-1]:g} {unit}); "
                          f"not extrapolated")
        if len(axis) == 1:
            return 0, 0.0
        points = _points(axis)      # the axis as floats: bisect on them is far quicker than numpy's
        i = min(max(bisect.bisect_right(points, x) - 1, 0), len(points) - 2)
        x = min(max(x, points[0]), points[-1])
        if name == "l":     # linear in log L
            t = math.log(x / points[i]) / math.log(points[i + 1] / points[i])
        else:
            t = (x - points[i]) / (points[i + 1] - points[i])
        return i, min(max(t, 0.0), 1.0)

    def _interpolate(self, array: np.ndarray, w: float, at: dict):
        """Multilinear over the axes given in at; an axis left out (vgs) is returned whole."""
        block = array[self._width(w)]
        names = [name for name in AXES[1:] if name in at]
        places = [self._locate(name, at[name]) for name in names]
        total = 0.0
        for corner in itertools.product((0, 1), repeat=len(places)):
            weight = 1.0
            for (i, t), c in zip(places, corner):
                weight *= t if c else 1.0 - t
            if weight == 0.0:
                continue
            index = tuple(i + c for (i, _), c in zip(places, corner))
            total = total + weight * block[index].astype(float)
        return total


def load_table(path, *, grid: Grid | None = None, corner: Corner | None = None) -> Table:
    """A table checked against this machine: format, kit, grid (the device's standard grid unless
    given), model library hash (of the corner's files as they are now), arrays and their shapes.
    A table that fails a check is refused with the command that rebuilds it."""
    path = Path(path)
    stem = path.stem.rsplit("_", 1)
    rebuild = rebuild_command(*stem) if len(stem) == 2 else "dunrake lut"
    if not path.is_file():
        raise TableError(f"{path}: no such table; build it with `{rebuild}`")
    try:
        with np.load(path, allow_pickle=False) as npz:
            names = set(npz.files)
            if "header" not in names:
                raise TableError(f"{path}: no header; rebuild with `{rebuild}`")
            arrays = {name: npz[name] for name in names}
    except TableError:
        raise
    except (zipfile.BadZipFile, EOFError, OSError, ValueError) as exc:
        raise TableError(f"{path}: unreadable, cut short or not an npz ({type(exc).__name__}: {exc}); "
                         f"rebuild with `{rebuild}`") from None
    try:
        header = json.loads(str(arrays.pop("header")))
    except json.JSONDecodeError as exc:
        raise TableError(f"{path}: header is not JSON ({exc}); rebuild with `{rebuild}`") from None
    if not isinstance(header, dict) or header.get("format") != FORMAT:
        raise TableError(f"{path}: header format = {header.get('format') if isinstance(header, dict) else header!r}, "
                         f"expected {FORMAT!r}; rebuild with `{rebuild}`")
    for key in ("kit", "device", "model", "polarity", "rating_v", "section", "grid", "library_sha", "temp_c", "sign"):
        if key not in header:
            raise TableError(f"{path}: header has no {key!r}; rebuild with `{rebuild}`")
    rebuild = rebuild_command(header["device"], header["section"])
    if header["kit"] != KIT:
        raise TableError(f"{path}: built for kit {header['kit']!r}, this machine's is {KIT!r}; rebuild with `{rebuild}`")
    try:
        built_grid = grid_from_dict(header["grid"])
    except (TypeError, ValueError) as exc:
        raise TableError(f"{path}: header grid unreadable ({exc}); rebuild with `{rebuild}`") from None
    wanted = grid if grid is not None else standard_grid(
        Device(header["device"], header["model"], header["polarity"], header["rating_v"]))
    if built_grid != wanted:
        differs = [key for key, value in wanted.as_dict().items() if header["grid"].get(key) != value]
        raise TableError(f"{path}: built on another grid ({', '.join(differs)} differ: "
                         f"{ {key: header['grid'].get(key) for key in differs} }); rebuild with `{rebuild}`")
    if corner is None:
        corner = Corner(header.get("corner", header["section"]), header["section"], 0.0, header["temp_c"],
                        header.get("res", "typical"), header.get("cap", "typical"))
    try:
        now = library_sha(corner)
    except (SpecError, OSError) as exc:
        raise TableError(f"{path}: the model library of its header can't be read ({exc}); rebuild with "
                         f"`{rebuild}`") from None
    if header["library_sha"] != now:
        raise TableError(f"{path}: built from model library sha {header['library_sha']}, the kit's files now "
                         f"give {now}; rebuild with `{rebuild}`")
    axes = {}
    for name in AXES:
        axis = arrays.pop(f"axis_{name}", None)
        if axis is None or not np.array_equal(axis, built_grid.axis(name)):
            raise TableError(f"{path}: axis {name} missing or not the header's grid; rebuild with `{rebuild}`")
        axes[name] = axis
    shape = built_grid.shape()
    for quantity in QUANTITIES:
        array = arrays.get(quantity)
        if array is None or array.shape != shape or not np.isfinite(array).all():
            got = None if array is None else array.shape
            raise TableError(f"{path}: quantity {quantity} missing, of shape {got} (expected {shape}) or not "
                             f"finite; rebuild with `{rebuild}`")
    return Table(path, header, axes, {q: arrays[q] for q in QUANTITIES})
