"""gm/ID lookup tables."""

import math
import numbers
import zipfile
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[3]
KIT = "sky130"
DEVICES = ("nfet_01v8", "pfet_01v8")
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdb", "csb", "vth",
              "noise_1hz", "noise_10khz")
AXES = {"temps": ("temperature", "C"), "lengths": ("length", "um"), "vsb": ("VSB", "V"),
        "vds": ("VDS", "V"), "vgs": ("VGS", "V")}

# per-finger quantities that grow with the finger count
EXTENSIVE = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdb", "csb")
NOISE = ("noise_1hz", "noise_10khz")

# Conductances are interpolated in log like the current, because a cubic through values that
# grow fourfold a VGS step ripples gm/ID by several S/A in weak inversion.
LOGARITHMIC = ("id", "gm", "gds", "gmb", "noise_1hz", "noise_10khz")

# slack on the range checks, for values typed as sums such as 0.1 + 0.2
TOLERANCE = 1e-9

# samples a VGS step when scanning gm/ID for its maximum and crossings
SUBDIVISIONS = 16


class TableError(ValueError):
    """A table file that is not what the sweep writes."""


@dataclass(frozen=True)
class Point:
    """One device at one bias, for `fingers` fingers of `width` um each."""

    vgs: float
    gm_id: float
    id_w: float
    id: float
    gm: float
    gds: float
    gmb: float
    cgg: float
    cgs: float
    cgd: float
    cdb: float
    csb: float
    vth: float
    noise_1hz: float
    noise_10khz: float
    width: float
    fingers: int = 1

    def scaled(self, fingers):
        """The same bias with `fingers` times as many fingers in parallel."""
        if not isinstance(fingers, numbers.Integral) or fingers < 1:
            raise ValueError(f"finger count must be a positive integer, not {fingers!r}")
        changes = {name: getattr(self, name) * fingers for name in EXTENSIVE}
        changes.update({name: getattr(self, name) * math.sqrt(fingers) for name in NOISE})
        return replace(self, fingers=self.fingers * fingers, **changes)


class Curves:
    """Every quantity of one device against VGS, at one temperature, length, VDS and VSB.

    One interpolant holds every quantity as a column, because building an interpolant costs
    far more than evaluating one, and a sizing run builds tens of thousands; each column is
    the same monotone cubic as an interpolant of its own.
    """

    def __init__(self, vgs, values):
        self.vgs = vgs
        self.values = values
        self.columns = {name: index for index, name in enumerate(values)}
        self.spline = PchipInterpolator(
            vgs, np.column_stack([np.log(data) if name in LOGARITHMIC else data
                                  for name, data in values.items()]), axis=0)

    def curve(self, name, vgs):
        """The interpolant of one quantity at vgs, in log for the logarithmic ones."""
        return self.spline(vgs)[..., self.columns[name]]

    def value(self, name, vgs):
        # return stored values on a swept VGS, where exp(log(x)) could differ from x in the last bit
        knot = np.flatnonzero(self.vgs == vgs)
        if knot.size:
            return float(self.values[name][knot[0]])
        result = float(self.curve(name, vgs))
        return math.exp(result) if name in LOGARITHMIC else result

    def point(self, vgs):
        """Every quantity at vgs, as value() gives each."""
        knot = np.flatnonzero(self.vgs == vgs)
        if knot.size:
            return {name: float(data[knot[0]]) for name, data in self.values.items()}
        row = self.spline(vgs)
        return {name: math.exp(float(row[index])) if name in LOGARITHMIC else float(row[index])
                for name, index in self.columns.items()}

    def gm_id(self, vgs):
        row = self.spline(vgs)
        return np.exp(row[..., self.columns["gm"]] - row[..., self.columns["id"]])


class Table:
    """The swept quantities of both devices at one corner."""

    def __init__(self, arrays, source=None):
        self.source = source
        self.corner = str(arrays["corner"])
        self.width = float(arrays["width"])
        self.axes = {key: np.asarray(arrays[key], float) for key in AXES}
        self.arrays = {f"{device}/{name}": np.asarray(arrays[f"{device}/{name}"], float)
                       for device in DEVICES for name in QUANTITIES}
        # every quantity of a device as the last axis, so that one blend reduces them all
        self.stacked = {device: np.stack([self.arrays[f"{device}/{name}"] for name in QUANTITIES],
                                         axis=-1) for device in DEVICES}

    def lookup(self, device, temp, length, vds, vsb=0.0, *, vgs=None, gm_id=None, id_w=None):
        """One finger at a bias set by exactly one of vgs (V), gm_id (S/A) or id_w (A/um)."""
        if device not in DEVICES:
            raise ValueError(f"unknown device {device!r}; the tables hold {', '.join(DEVICES)}")
        given = [name for name, value in (("vgs", vgs), ("gm_id", gm_id), ("id_w", id_w))
                 if value is not None]
        if len(given) != 1:
            raise ValueError(f"give exactly one of vgs, gm_id and id_w, not {given or 'none'}")

        # reduce the table to curves against VGS
        column = self._length_column(length)
        data = self.stacked[device][:, column]
        for key, value in (("temps", temp), ("vsb", vsb), ("vds", vds)):
            data = self._blend(data, key, value)
        curves = Curves(self.axes["vgs"], {name: data[:, index]
                                           for index, name in enumerate(QUANTITIES)})

        # find the gate voltage
        if gm_id is not None:
            vgs = self._solve_gm_id(curves, gm_id)
        elif id_w is not None:
            vgs = self._solve_id_w(curves, id_w)
        else:
            vgs = self._clip("vgs", vgs)

        # assemble the point
        found = curves.point(vgs)
        return Point(vgs=float(vgs), gm_id=found["gm"] / found["id"],
                     id_w=found["id"] / self.width, width=self.width, **found)

    def _clip(self, key, value):
        axis = self.axes[key]
        label, unit = AXES[key]
        if not axis[0] - TOLERANCE <= value <= axis[-1] + TOLERANCE:
            raise ValueError(f"{label} {value:g} {unit} is outside the swept range "
                             f"{axis[0]:g} to {axis[-1]:g} {unit}")
        return min(max(float(value), axis[0]), axis[-1])

    def _length_column(self, length):
        self._clip("lengths", length)
        matches = np.flatnonzero(np.abs(self.axes["lengths"] - length) <= TOLERANCE)
        if not matches.size:
            swept = ", ".join(f"{value:g}" for value in self.axes["lengths"])
            raise ValueError(f"length {length:g} um was not swept; the kit's models are binned "
                             f"in L, so pick one of the swept lengths ({swept} um)")
        return int(matches[0])

    def _blend(self, data, key, value):
        """Interpolate linearly along the first axis of `data`, which is axis `key`."""
        axis = self.axes[key]
        value = self._clip(key, value)
        if axis.size == 1:
            return data[0]
        upper = int(np.clip(np.searchsorted(axis, value, side="right"), 1, axis.size - 1))
        lower = upper - 1
        weight = (value - axis[lower]) / (axis[upper] - axis[lower])
        if weight == 0.0:
            return data[lower]
        return data[lower] * (1.0 - weight) + data[upper] * weight

    def _solve_gm_id(self, curves, target):
        if not math.isfinite(target) or target <= 0:
            raise ValueError(f"gm/ID {target!r} S/A is not a positive number")
        vgs = curves.vgs
        dense = np.interp(np.linspace(0, vgs.size - 1, (vgs.size - 1) * SUBDIVISIONS + 1),
                          np.arange(vgs.size), vgs)
        ratio = curves.gm_id(dense)
        peak = int(np.argmax(ratio))
        if target > ratio[peak]:
            raise ValueError(f"gm/ID {target:g} S/A is above the curve's maximum "
                             f"{ratio[peak]:.4g} S/A (at VGS {dense[peak]:.3f} V)")

        # count crossings right of the maximum only
        above = ratio[peak:] >= target
        crossings = np.flatnonzero(above[:-1] != above[1:])
        if crossings.size == 0:
            lowest = peak + int(np.argmin(ratio[peak:]))
            raise ValueError(f"gm/ID {target:g} S/A is below the curve's lowest value "
                             f"{ratio[lowest]:.4g} S/A (at VGS {dense[lowest]:.3f} V)")
        if crossings.size > 1:
            places = ", ".join(f"{dense[peak + index]:.3f}" for index in crossings)
            raise ValueError(f"gm/ID {target:g} S/A is crossed {crossings.size} times right of "
                             f"the maximum (near VGS {places} V), so the bias is ambiguous")
        start = peak + int(crossings[0])
        return brentq(lambda gate: curves.gm_id(gate) - target, dense[start], dense[start + 1],
                      xtol=1e-12)

    def _solve_id_w(self, curves, target):
        current = curves.values["id"]
        if np.any(np.diff(current) <= 0):
            raise ValueError("drain current does not rise steadily with VGS on this curve, "
                             "so ID/W cannot be inverted")
        low, high = current[0] / self.width, current[-1] / self.width
        if not low <= target <= high:
            raise ValueError(f"ID/W {target:g} A/um is outside the swept current range "
                             f"{low:.4g} to {high:.4g} A/um")
        level = math.log(target * self.width)
        return brentq(lambda gate: curves.curve("id", gate) - level, curves.vgs[0],
                      curves.vgs[-1], xtol=1e-12)


def load(corner, kit=KIT, root=None):
    """The table of one corner, from build/tables or from the folder `root`."""
    if kit != KIT:
        raise ValueError(f"no gm/ID tables for kit {kit!r}; only {KIT} is swept")

    # read the corners from the sweep only here, so that running the sweep as a module works
    from haytail.gmid.sweep import CORNERS
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}; the kit's corners are {', '.join(CORNERS)}")

    folder = Path(root) if root is not None else ROOT / "build" / "tables"
    table = load_file(folder / f"{corner}.npz")
    if table.corner != corner:
        raise TableError(f"{table.source} holds corner {table.corner!r}, not {corner!r}")
    return table


def load_file(path):
    """The table in one .npz file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no gm/ID table at {path}; `make tables` builds the corner tables")
    try:
        with np.load(path, allow_pickle=False) as stored:
            arrays = {key: stored[key] for key in stored.files}
    except (OSError, ValueError, zipfile.BadZipFile) as error:
        raise TableError(f"{path}: not a readable table ({error})") from None

    # check names and shapes
    expected = ["corner", "width", *AXES]
    expected += [f"{device}/{name}" for device in DEVICES for name in QUANTITIES]
    missing = [key for key in expected if key not in arrays]
    if missing:
        raise TableError(f"{path}: no array {', '.join(missing)}")
    for key in ("corner", "width"):
        if arrays[key].shape != ():
            raise TableError(f"{path}: {key} has shape {arrays[key].shape}, expected a scalar")
    for key in AXES:
        axis = arrays[key]
        if axis.ndim != 1 or axis.size == 0:
            raise TableError(f"{path}: axis {key} has shape {axis.shape}, expected one dimension")
        if not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
            raise TableError(f"{path}: axis {key} does not rise steadily")
    if arrays["vgs"].size < 2:
        raise TableError(f"{path}: VGS needs two points at least")
    shape = tuple(arrays[key].size for key in AXES)
    for device in DEVICES:
        for name in QUANTITIES:
            key = f"{device}/{name}"
            if arrays[key].shape != shape:
                raise TableError(f"{path}: {key} has shape {arrays[key].shape}, expected {shape}")
            if not np.all(np.isfinite(arrays[key])):
                raise TableError(f"{path}: {key} holds a value that is not finite")
            if name in LOGARITHMIC and np.any(arrays[key] <= 0):
                raise TableError(f"{path}: {key} holds a value that is not positive")
    if not float(arrays["width"]) > 0:
        raise TableError(f"{path}: width {float(arrays['width'])} is not positive")
    return Table(arrays, source=path)
