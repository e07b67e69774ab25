"""Device tables from DC sweeps in ngspice.

One ngspice run per kit, corner and temperature loads the models once and sweeps VGS
and VDS at ten source-to-body biases for every table length of both device kinds.
The PMOS is driven from the NMOS sources through VCVS of gain -1, so every quantity in
a table is a magnitude in the device's own sense. A Device interpolates the current of
one finger on the regular grid of a table, fast enough for a Newton solver.
"""

import math
import queue
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from . import design, ngspice
from .kits import CORNERS, get_kit

ROOT = design.ROOT
KINDS = ("nmos", "pmos")
COLUMNS = ("device", "w", "l", "vgs", "vds", "vsb", "id", "gm", "gds", "gm_id", "cgg", "cdd", "cgd")

VGS = np.round(-0.30 + 0.02 * np.arange(56), 6)
VDS = np.round(0.01 * np.arange(71), 6)
# The body reaches 0.3 V forward bias in a pump switch whose well sits on the terminal that
# stops being its source while it conducts.
VSB = np.round(-0.3 + 0.1 * np.arange(10), 6)

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Below this the current is taken as this, so that its logarithm stays finite.
CURRENT_FLOOR = 1e-30

HEADER = re.compile(r"kit (\S+), corner (\S+), (\S+) C")


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class OperatingPoint:
    """How the kit's device inside its subcircuit is named, and which operating-point
    values add up to the gate and the drain capacitance and to the coupling between them."""
    vector: str
    gate: tuple
    drain: tuple
    coupling: tuple


# The models' own cgg and cdd are intrinsic only, so the overlap capacitances and the
# drain junction capacitance are added to them. The gate-drain coupling is the intrinsic
# cgd plus the drain overlap. BSIM4 gives cgd as dQg/dVd, which is negative, and PSP as a
# positive capacitance, so the first value of a coupling is taken by its magnitude.
OPERATING_POINTS = {
    "sky130": OperatingPoint("@m.{instance}.m{model}[{value}]",
                             gate=("cgg", "cgso", "cgdo", "cgbo"), drain=("cdd", "cgdo", "capbd"),
                             coupling=("cgd", "cgdo")),
    "sg13g2": OperatingPoint("@n.{instance}.n{model}[{value}]",
                             gate=("cgg", "cgsol", "cgdol"), drain=("cdd", "cgdol", "cjd"),
                             coupling=("cgd", "cgdol")),
}


def thermal_voltage(temperature):
    return BOLTZMANN * (temperature + 273.15) / CHARGE


def table_path(root, kit_name, corner, temperature):
    return Path(root) / kit_name / ("%s_%g.csv" % (corner, temperature))


def instances(kit):
    """(instance, kind, width, length) of every swept device, widths and lengths in microns."""
    found = []
    for kind in KINDS:
        width = kit.table_widths[kind]
        if width > kit.max_finger_um:
            raise TableError("%s table width of %s is %g um, wider than one finger may be" % (kit.name, kind, width))
        for number, length in enumerate(kit.table_lengths[kind]):
            found.append(("x%s%d" % (kind[0], number), kind, width, length))
    return found


def _axis_sweep(axis):
    return "%g %g %g" % (axis[0], axis[-1], axis[1] - axis[0])


def deck(kit, corner, temperature):
    point = OPERATING_POINTS[kit.name]
    lines = [
        "* device tables of %s, corner %s, %g C" % (kit.name, corner, temperature),
        kit.lib_line(corner),
        ".temp %g" % temperature,
        "vgs g 0 0",
        "vds d 0 0",
        "vsb 0 b 0",

        # PMOS terminals mirror the NMOS ones
        "egp gp 0 g 0 -1",
        "edp dp 0 d 0 -1",
        "ebp bp 0 b 0 -1",
    ]
    saves = ["save v(g) v(d)"]
    lets = []
    columns = ["v(g)", "v(d)"]
    for instance, kind, width, length in instances(kit):
        model = getattr(kit, kind).name
        size = "w=%s l=%s" % (kit.size(width), kit.size(length))

        # current probes into the NMOS drain and out of the PMOS drain
        if kind == "nmos":
            lines.append("v%s d d%s 0" % (instance, instance))
            lines.append("%s d%s g 0 b %s %s" % (instance, instance, model, size))
        else:
            lines.append("v%s d%s dp 0" % (instance, instance))
            lines.append("%s d%s gp 0 bp %s %s" % (instance, instance, model, size))

        values = sorted(set(point.gate + point.drain + point.coupling))
        vectors = {value: point.vector.format(instance=instance, model=model, value=value) for value in values}
        saves.append("save i(v%s) %s" % (instance, " ".join(vectors[value] for value in values)))
        lets.append("let cgg_%s = %s" % (instance, " + ".join(vectors[value] for value in point.gate)))
        lets.append("let cdd_%s = %s" % (instance, " + ".join(vectors[value] for value in point.drain)))
        lets.append("let cgd_%s = abs(%s) + %s" % (instance, vectors[point.coupling[0]],
                                                   " + ".join(vectors[value] for value in point.coupling[1:])))
        columns += ["i(v%s)" % instance, "cgg_%s" % instance, "cdd_%s" % instance, "cgd_%s" % instance]

    lines.append(".control")
    lines += saves
    lines += ["set wr_singlescale", "set wr_vecnames", "set numdgt=9"]
    for number, vsb in enumerate(VSB):
        lines.append("alter vsb dc = %g" % vsb)
        lines.append("dc vds %s vgs %s" % (_axis_sweep(VDS), _axis_sweep(VGS)))
        lines += lets
        lines.append("wrdata sweep_%d.txt %s" % (number, " ".join(columns)))

        # each sweep's plot is dropped once written, to bound the memory of the run
        lines.append("destroy all")
    lines.append('echo "table_sweeps = %d"' % len(VSB))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", columns


def read_sweep(path, columns):
    """The columns of one wrdata file, each as a (VGS, VDS) array."""
    path = Path(path)
    if not path.is_file():
        raise TableError("ngspice wrote no %s" % path)
    with path.open() as stream:
        names = stream.readline().split()
    if names[1:] != columns:
        raise TableError("%s holds the columns %s, not %s" % (path, " ".join(names[1:]), " ".join(columns)))
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape != (len(VGS) * len(VDS), len(columns) + 1):
        raise TableError("%s holds %d rows of %d values, not %d of %d"
                         % (path, data.shape[0], data.shape[1], len(VGS) * len(VDS), len(columns) + 1))
    if not np.all(np.isfinite(data)):
        raise TableError("%s holds a value that is not finite" % path)

    # the VDS sweep is the inner loop
    sweep = {name: data[:, number + 1].reshape(len(VGS), len(VDS)) for number, name in enumerate(columns)}
    if (np.abs(sweep["v(g)"] - VGS[:, None]).max() > 1e-6 or np.abs(sweep["v(d)"] - VDS[None, :]).max() > 1e-6):
        raise TableError("%s is not on the VGS and VDS grid of the tables" % path)
    return sweep


def frame_from_sweeps(kit, sweeps):
    """The table of one run from its sweeps, one per VSB, in VSB order."""
    vgs, vds, vsb = np.meshgrid(VGS, VDS, VSB, indexing="ij")
    parts = []
    for instance, kind, width, length in instances(kit):
        current = np.stack([sweep["i(v%s)" % instance] for sweep in sweeps], axis=-1)
        gm = np.gradient(current, VGS, axis=0)
        gds = np.gradient(current, VDS, axis=1)

        # At VDS = 0 no channel current flows, so gm/ID there is taken from the first
        # positive VDS, which is its limit.
        gm_id = gm / np.maximum(current, CURRENT_FLOOR)
        gm_id[:, 0, :] = gm_id[:, 1, :]

        parts.append(pd.DataFrame({
            "device": kind,
            "w": width,
            "l": length,
            "vgs": vgs.ravel(),
            "vds": vds.ravel(),
            "vsb": vsb.ravel(),
            "id": current.ravel(),
            "gm": gm.ravel(),
            "gds": gds.ravel(),
            "gm_id": gm_id.ravel(),
            "cgg": np.stack([sweep["cgg_%s" % instance] for sweep in sweeps], axis=-1).ravel(),
            "cdd": np.stack([sweep["cdd_%s" % instance] for sweep in sweeps], axis=-1).ravel(),
            "cgd": np.stack([sweep["cgd_%s" % instance] for sweep in sweeps], axis=-1).ravel(),
        }))
    return pd.concat(parts, ignore_index=True)


def write_table(frame, path, kit_name, corner, temperature):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial")
    with partial.open("w") as stream:
        stream.write("# generated by kumo_kick.tables from kit %s, corner %s, %g C\n" % (kit_name, corner, temperature))
        frame.to_csv(stream, index=False, float_format="%.6g")
    partial.replace(path)
    return path


# A transfer device of the pump is a two-terminal element, swept from one terminal with the
# other at ground, both ways.
TRANSFER_KINDS = {"nmos_isolated": "nmos", "pmos_well": "pmos"}
TRANSFER_VOLTAGES = np.round(-0.70 + 0.01 * np.arange(141), 6)
TRANSFER_COLUMNS = ("transfer", "w", "l", "v", "current")
TRANSFER_HEADER = re.compile(r"transfer elements of kit (\S+), corner (\S+), (\S+) C")

# The current of an element is interpolated as asinh(I / this), which is linear in I near zero
# and logarithmic in it elsewhere.
TRANSFER_SCALE = 1e-18


def transfer_path(root, kit_name, corner, temperature):
    return Path(root) / kit_name / ("transfer_%s_%g.csv" % (corner, temperature))


def transfer_elements(kit):
    """(instance, transfer, width, length) of every swept element, in microns."""
    found = []
    for transfer, kind in TRANSFER_KINDS.items():
        for number, length in enumerate(kit.transfer_lengths[kind]):
            found.append(("x%s%d" % (kind[0], number), transfer, kit.transfer_width_um, length))
    return found


def transfer_deck(kit, corner, temperature):
    """The current from terminal a to terminal b of one finger of each element, b at ground.
    The NMOS is a diode from a to b with its body on b, the PMOS a diode from a to b with its
    well on a."""
    lines = ["* transfer elements of %s, corner %s, %g C" % (kit.name, corner, temperature)]
    lines += kit.library_lines(corner)
    lines += [".temp %g" % temperature, "va a 0 0"]
    columns = []
    for instance, transfer, width, length in transfer_elements(kit):
        size = "w=%s l=%s" % (kit.size(width), kit.size(length))
        lines.append("v%s a a%s 0" % (instance, instance))
        if transfer == "nmos_isolated":
            lines.append("%s a%s a%s 0 0 %s %s" % (instance, instance, instance, kit.nmos.name, size))
        else:
            lines.append("%s 0 0 a%s a%s %s %s" % (instance, instance, instance, kit.pmos.name, size))
        columns.append("i(v%s)" % instance)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=9",
              "dc va %g %g %g" % (TRANSFER_VOLTAGES[0], TRANSFER_VOLTAGES[-1], 0.01),
              "wrdata transfer.txt v(a) %s" % " ".join(columns),
              'echo "transfer_sweeps = 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n", columns


def transfer_frame(kit, path, columns):
    path = Path(path)
    if not path.is_file():
        raise TableError("ngspice wrote no %s" % path)
    with path.open() as stream:
        names = stream.readline().split()
    if names[1:] != ["v(a)"] + columns:
        raise TableError("%s holds the columns %s, not v(a) %s" % (path, " ".join(names[1:]), " ".join(columns)))
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape != (len(TRANSFER_VOLTAGES), len(columns) + 2) or not np.all(np.isfinite(data)):
        raise TableError("%s does not hold %d finite rows of %d values" % (path, len(TRANSFER_VOLTAGES), len(columns) + 2))
    if np.abs(data[:, 1] - TRANSFER_VOLTAGES).max() > 1e-6:
        raise TableError("%s is not on the voltage grid of the transfer tables" % path)
    parts = []
    for number, (instance, transfer, width, length) in enumerate(transfer_elements(kit)):
        parts.append(pd.DataFrame({"transfer": transfer, "w": width, "l": length, "v": TRANSFER_VOLTAGES,
                                   "current": data[:, number + 2]}))
    return pd.concat(parts, ignore_index=True)


def build_one(kit, corner, temperature, root, folders):
    folder = folders.get()
    try:
        for old in folder.glob("sweep_*.txt"):
            old.unlink()
        text, columns = deck(kit, corner, temperature)
        ngspice.run(text, folder, kit, expect=("table_sweeps",))
        sweeps = [read_sweep(folder / ("sweep_%d.txt" % number), columns) for number in range(len(VSB))]
        old = folder / "transfer.txt"
        if old.exists():
            old.unlink()
        text, columns = transfer_deck(kit, corner, temperature)
        ngspice.run(text, folder, kit, expect=("transfer_sweeps",))
        transfer = transfer_frame(kit, folder / "transfer.txt", columns)
    finally:
        folders.put(folder)
    frame = frame_from_sweeps(kit, sweeps)
    write_transfer(transfer, transfer_path(root, kit.name, corner, temperature), kit.name, corner, temperature)
    return write_table(frame, table_path(root, kit.name, corner, temperature), kit.name, corner, temperature)


def write_transfer(frame, path, kit_name, corner, temperature):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial")
    with partial.open("w") as stream:
        stream.write("# transfer elements of kit %s, corner %s, %g C, generated by kumo_kick.tables\n"
                     % (kit_name, corner, temperature))
        frame.to_csv(stream, index=False, float_format="%.6g")
    partial.replace(path)
    return path


def build(kit_name, corners=CORNERS, temperatures=(27.0,), root=ROOT / "build" / "tables", workers=2):
    """Build the tables of a kit, one ngspice run per corner and temperature, and return their paths."""
    kit = get_kit(kit_name)
    if workers < 1:
        raise ValueError("workers must be at least 1, not %d" % workers)
    for corner in corners:
        kit.lib_line(corner)
    folders = queue.Queue()
    for number in range(workers):
        folder = Path(root) / "runs" / kit.name / ("worker%d" % number)
        folder.mkdir(parents=True, exist_ok=True)
        folders.put(folder)
    jobs = [(corner, float(temperature)) for corner in corners for temperature in temperatures]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: build_one(kit, job[0], job[1], root, folders), jobs))


def _axis(values, name, path):
    axis = np.unique(np.round(values, 9))
    if len(axis) < 2:
        raise TableError("%s has fewer than two values of %s" % (path, name))
    step = np.diff(axis)
    if not np.allclose(step, step[0], rtol=1e-4, atol=1e-9):
        raise TableError("%s has %s values that are not evenly spaced" % (path, name))
    return axis


class Device:
    """One finger of one device kind and length at one corner and temperature.

    Queries outside the grid are clamped to its edges, so a value beyond an edge is the
    value at that edge."""

    def __init__(self, kind, width, length, corner, temperature, axes, current, cgg, cdd, cgd):
        self.kind = kind
        self.width = width
        self.length = length
        self.corner = corner
        self.temperature = temperature
        self.vgs, self.vds, self.vsb = axes
        self.thermal_voltage = thermal_voltage(temperature)

        # ln(ID) less the VDS factor of weak inversion, which is smooth down to VDS = 0
        positive = self.vds > 0
        if not positive.any():
            raise TableError("the table of %s L = %g has no positive VDS" % (kind, length))
        first = int(np.argmax(positive))
        smooth = np.log(np.maximum(current, CURRENT_FLOOR))
        smooth[:, first:, :] -= np.log(-np.expm1(-self.vds[first:] / self.thermal_voltage))[None, :, None]
        smooth[:, :first, :] = smooth[:, first:first + 1, :]
        self.log_current = np.ascontiguousarray(smooth)
        self._capacitance = np.ascontiguousarray(np.stack([cgg, cdd, cgd], axis=-1))

        self._starts = np.array([self.vgs[0], self.vds[0], self.vsb[0]])
        self._steps = np.array([self.vgs[1] - self.vgs[0], self.vds[1] - self.vds[0], self.vsb[1] - self.vsb[0]])
        self._counts = np.array([len(self.vgs), len(self.vds), len(self.vsb)])

    def _position(self, values, axis):
        count = self._counts[axis]
        place = np.clip((values - self._starts[axis]) / self._steps[axis], 0.0, count - 1)
        index = np.minimum(place.astype(np.intp), count - 2)
        return index, place - index

    def _interpolate(self, table, vgs, vds, vsb):
        i, a = self._position(vgs, 0)
        j, b = self._position(vds, 1)
        k, c = self._position(vsb, 2)
        if table.ndim == 4:
            a, b, c = a[..., None], b[..., None], c[..., None]
        low = (1 - c) * table[i, j, k] + c * table[i, j, k + 1]
        high_vds = (1 - c) * table[i, j + 1, k] + c * table[i, j + 1, k + 1]
        high_vgs = (1 - c) * table[i + 1, j, k] + c * table[i + 1, j, k + 1]
        high_both = (1 - c) * table[i + 1, j + 1, k] + c * table[i + 1, j + 1, k + 1]
        return (1 - a) * ((1 - b) * low + b * high_vds) + a * ((1 - b) * high_vgs + b * high_both)

    def _clamped(self, vgs, vds, vsb):
        vgs, vds, vsb = np.broadcast_arrays(np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float),
                                            np.asarray(vsb, dtype=float))
        return (np.clip(vgs, self.vgs[0], self.vgs[-1]), np.clip(vds, self.vds[0], self.vds[-1]),
                np.clip(vsb, self.vsb[0], self.vsb[-1]))

    def current(self, vgs, vds, vsb):
        """Drain current in A of one finger, in the device's own sense.

        For VDS below 0 the drain acts as the source, so the current is that of the
        swapped device with its sign turned."""
        vgs, vds, vsb = np.broadcast_arrays(np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float),
                                            np.asarray(vsb, dtype=float))
        reverse = vds < 0
        sign = np.where(reverse, -1.0, 1.0)
        vgs = np.where(reverse, vgs - vds, vgs)
        vsb = np.where(reverse, vsb + vds, vsb)
        vgs, vds, vsb = self._clamped(vgs, np.abs(vds), vsb)
        smooth = self._interpolate(self.log_current, vgs, vds, vsb)
        return sign * np.exp(smooth) * -np.expm1(-vds / self.thermal_voltage)

    def capacitance(self, vgs, vds, vsb):
        """Gate and drain capacitance and the coupling between them, in F of one finger,
        interpolated linearly."""
        values = self._interpolate(self._capacitance, *self._clamped(vgs, vds, vsb))
        return values[..., 0], values[..., 1], values[..., 2]


class CornerTables:
    """The table of one kit, corner and temperature, read back from its CSV."""

    def __init__(self, kit, corner, temperature, frame, path):
        self.kit = kit
        self.corner = corner
        self.temperature = temperature
        self.frame = frame
        self.path = path
        self.axes = tuple(_axis(frame[name].to_numpy(), name, path) for name in ("vgs", "vds", "vsb"))
        self._groups = {}
        size = len(self.axes[0]) * len(self.axes[1]) * len(self.axes[2])
        for (kind, width, length), group in frame.groupby(["device", "w", "l"], sort=False):
            order = self._grid_order(group, kind, length)
            if len(order) != size:
                raise TableError("%s holds %d of the %d grid points of %s L = %g"
                                 % (path, len(order), size, kind, length))
            self._groups[(kind, width, length)] = group.iloc[order]

    def _grid_order(self, group, kind, length):
        index = np.zeros(len(group), dtype=np.int64)
        for name, axis in zip(("vgs", "vds", "vsb"), self.axes):
            values = group[name].to_numpy()
            place = np.round((values - axis[0]) / (axis[1] - axis[0])).astype(np.int64)
            index = index * len(axis) + place
        unique, order = np.unique(index, return_index=True)
        if len(unique) != len(index):
            raise TableError("%s holds a grid point of %s L = %g more than once" % (self.path, kind, length))
        return order

    def lengths(self, kind):
        return sorted(length for (found, _, length) in self._groups if found == kind)

    def device(self, kind, length, width=None):
        if kind not in KINDS:
            raise TableError("no device kind %r (kinds are %s)" % (kind, ", ".join(KINDS)))
        width = self.kit.table_widths[kind] if width is None else width
        for (found, found_width, found_length), group in self._groups.items():
            if found == kind and math.isclose(found_width, width, rel_tol=1e-6) \
                    and math.isclose(found_length, length, rel_tol=1e-6):
                break
        else:
            raise TableError("%s holds no %s of W = %g um, L = %g um (lengths %s)"
                             % (self.path, kind, width, length, ", ".join("%g" % l for l in self.lengths(kind))))
        shape = tuple(len(axis) for axis in self.axes)
        return Device(kind, found_width, found_length, self.corner, self.temperature, self.axes,
                      group["id"].to_numpy().reshape(shape), group["cgg"].to_numpy().reshape(shape),
                      group["cdd"].to_numpy().reshape(shape), group["cgd"].to_numpy().reshape(shape))


def _read_frame(path, kit, corner, temperature, header_pattern, columns, what):
    """The numbers of a table file whose first line names its kit, corner and temperature.
    The first column names the device and every other column is a finite number."""
    if not path.is_file():
        raise TableError("no %s %s; run kick tables --kit %s" % (what, path, kit.name))
    with path.open() as stream:
        first = stream.readline()
    header = header_pattern.search(first) if first.startswith("#") else None
    if header is None:
        raise TableError("%s does not start with a comment naming its kit, corner and temperature" % path)
    if header.group(1) != kit.name or header.group(2) != corner or not _same_temperature(header.group(3), temperature):
        raise TableError("%s is the %s of kit %s, corner %s, %s C" % (path, what, *header.groups()))

    try:
        frame = pd.read_csv(path, comment="#")
    except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError) as error:
        raise TableError("%s cannot be read: %s" % (path, error)) from None
    missing = [name for name in columns if name not in frame.columns]
    if missing:
        raise TableError("%s has no column %s" % (path, ", ".join(missing)))
    if frame.empty:
        raise TableError("%s holds no rows" % path)
    for name in columns[1:]:
        values = pd.to_numeric(frame[name], errors="coerce")
        bad = ~np.isfinite(values.to_numpy(dtype=float))
        if bad.any():
            # data lines follow the comment and the column names
            row = int(np.argmax(bad))
            raise TableError("%s line %d: %s = %r is not a finite number" % (path, row + 3, name, frame[name].iloc[row]))
        frame[name] = values.astype(float)
    return frame


def load(kit_name, corner, temperature=27.0, root=ROOT / "build" / "tables"):
    kit = get_kit(kit_name)
    path = table_path(root, kit.name, corner, temperature)
    frame = _read_frame(path, kit, corner, temperature, HEADER, COLUMNS, "table")
    kinds = set(frame["device"].unique()) - set(KINDS)
    if kinds:
        raise TableError("%s names a device %s, not nmos or pmos" % (path, ", ".join(map(str, sorted(kinds, key=str)))))
    return CornerTables(kit, corner, float(temperature), frame, path)


def _same_temperature(text, temperature):
    try:
        return math.isclose(float(text), float(temperature), abs_tol=1e-9)
    except ValueError:
        return False


class TransferElement:
    """One finger of a pump transfer element: the current from a to b against the voltage
    from a to b, interpolated on the table's grid and clamped at its ends."""

    def __init__(self, transfer, width, length, voltages, currents):
        self.transfer = transfer
        self.width = width
        self.length = length
        self.voltages = voltages
        self._start = voltages[0]
        self._step = voltages[1] - voltages[0]
        self._shaped = np.arcsinh(currents / TRANSFER_SCALE)
        self._slope = np.diff(self._shaped) / self._step

    def _place(self, voltage):
        place = np.clip((np.asarray(voltage, dtype=float) - self._start) / self._step, 0.0, len(self.voltages) - 1)
        index = np.minimum(place.astype(np.intp), len(self.voltages) - 2)
        return index, place - index

    def current(self, voltage):
        index, fraction = self._place(voltage)
        shaped = self._shaped[index] + fraction * (self._shaped[index + 1] - self._shaped[index])
        return TRANSFER_SCALE * np.sinh(shaped)

    def current_and_slope(self, voltage):
        """The current and its derivative against the voltage, from the same interpolation."""
        index, fraction = self._place(voltage)
        shaped = self._shaped[index] + fraction * (self._shaped[index + 1] - self._shaped[index])
        return TRANSFER_SCALE * np.sinh(shaped), TRANSFER_SCALE * np.cosh(shaped) * self._slope[index]


class TransferTables:
    def __init__(self, kit, corner, temperature, frame, path):
        self.kit = kit
        self.corner = corner
        self.temperature = temperature
        self.path = path
        self._elements = {}
        for (transfer, width, length), group in frame.groupby(["transfer", "w", "l"], sort=False):
            group = group.sort_values("v")
            voltages = group["v"].to_numpy()
            if len(voltages) != len(TRANSFER_VOLTAGES) or np.abs(voltages - TRANSFER_VOLTAGES).max() > 1e-6:
                raise TableError("%s does not hold the voltage grid of %s L = %g" % (path, transfer, length))
            self._elements[(transfer, length)] = TransferElement(transfer, width, length, voltages,
                                                                 group["current"].to_numpy())

    def lengths(self, transfer):
        return sorted(length for (found, length) in self._elements if found == transfer)

    def element(self, transfer, length):
        for (found, found_length), element in self._elements.items():
            if found == transfer and math.isclose(found_length, length, rel_tol=1e-6):
                return element
        raise TableError("%s holds no %s element of L = %g um (lengths %s)"
                         % (self.path, transfer, length, ", ".join("%g" % l for l in self.lengths(transfer))))


def load_transfer(kit_name, corner, temperature=27.0, root=ROOT / "build" / "tables"):
    kit = get_kit(kit_name)
    path = transfer_path(root, kit.name, corner, temperature)
    frame = _read_frame(path, kit, corner, temperature, TRANSFER_HEADER, TRANSFER_COLUMNS, "transfer table")
    unknown = set(frame["transfer"].unique()) - set(TRANSFER_KINDS)
    if unknown:
        raise TableError("%s names an element %s" % (path, ", ".join(map(str, sorted(unknown, key=str)))))
    return TransferTables(kit, corner, float(temperature), frame, path)
