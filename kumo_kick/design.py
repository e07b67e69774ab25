"""Chosen sizes of the chain, read from designs/KIT.toml and checked against the kit."""

import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from .kits import get_kit

ROOT = Path(__file__).resolve().parent.parent
DESIGNS = ROOT / "designs"

# Every ring and buffer PMOS is eight width floors wide, so that a PMOS cut to one
# eighth still has a model and the run ends in a failing figure, not an error.
PMOS_FLOOR_MULTIPLE = 8


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Size:
    w: float
    l: float
    fingers: int
    # devices in series per finger, all on the same gate
    stack: int = 1

    @property
    def total_w(self):
        return self.w * self.fingers


@dataclass(frozen=True)
class StageSizes:
    stage: str
    nmos: Size
    pmos: Size
    feedback: Size = None
    nfeedback: Size = None
    # A buffer with a taper of T > 1 drives its output stages through a stage of the same type
    # with 1/T of their fingers, so that the ring node sees a small gate.
    taper: int = 1
    # A buffer's driving stage and its ckb stage, where they are sized apart from the ck stage
    driver: "StageSizes" = None
    opposite: "StageSizes" = None

    @property
    def driven(self):
        """True where the output stages are driven through a stage of their own."""
        return self.taper > 1 or self.driver is not None

    def tapered(self):
        """The stage between the ring and the output stages: the driver where the design gives
        one, or else a stage with 1/taper of the ck stage's fingers."""
        if self.driver is not None:
            return self.driver

        def smaller(size):
            return None if size is None else replace(size, fingers=max(1, round(size.fingers / self.taper)))

        return StageSizes(self.stage, smaller(self.nmos), smaller(self.pmos), smaller(self.feedback),
                          smaller(self.nfeedback))

    def ckb_stage(self):
        """The output stage that drives ckb from ck."""
        return self.opposite if self.opposite is not None else self


@dataclass(frozen=True)
class RingSizes:
    stage: str
    stages: int
    nmos: Size
    pmos: Size
    feedback: Size = None
    nfeedback: Size = None


# the parts of each stage type and the device of each part
STAGES = {
    "inverter": (("nmos", "nmos"), ("pmos", "pmos")),
    "schmitt_p": (("nmos", "nmos"), ("pmos", "pmos"), ("feedback", "pmos")),
    "schmitt": (("nmos", "nmos"), ("pmos", "pmos"), ("feedback", "pmos"), ("nfeedback", "nmos")),
}

# buffer stages that a design may size apart from the ck stage: the stage that drives the
# output stages, and the stage that drives ckb from ck
BUFFER_STAGES = ("driver", "opposite")

# stage types whose pull-down NMOS may be a series stack
STACKED = ("inverter", "schmitt_p")

# the transfer stages of the pump and the devices each one takes
TRANSFERS = {
    "nmos_isolated": ("nmos",),
    "pmos_well": ("pmos",),
    "cross_coupled": ("nmos", "pmos"),
    "complementary": ("nmos", "pmos", "diode"),
}

# the device of each part of a pump stage
PUMP_PARTS = {"nmos": "nmos", "pmos": "pmos", "diode": "nmos"}


@dataclass(frozen=True)
class PumpSizes:
    transfer: str
    stages: int
    flying_pf: float
    hold_pf: float
    nmos: Size = None
    pmos: Size = None
    diode: Size = None

    def devices(self):
        return {part: getattr(self, part) for part in TRANSFERS[self.transfer]}


def _number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError("%s needs a number %s, not %r" % (where, key, value))
    return float(value)


def _count(table, key, where, default=None):
    value = table.get(key, default)
    if isinstance(value, bool) or not isinstance(value, int):
        raise DesignError("%s needs a whole number %s, not %r" % (where, key, value))
    return value


def _size(table, where, stackable):
    if not isinstance(table, dict):
        raise DesignError("%s is not a table" % where)
    keys = ("w", "l", "fingers") + (("stack",) if stackable else ())
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise DesignError("%s has keys %s that we do not read (it takes %s)" % (where, ", ".join(unknown), ", ".join(keys)))
    size = Size(_number(table, "w", where), _number(table, "l", where), _count(table, "fingers", where),
                _count(table, "stack", where, 1))
    if size.fingers < 1:
        raise DesignError("%s has %d fingers" % (where, size.fingers))
    if size.stack < 1:
        raise DesignError("%s has a stack of %d" % (where, size.stack))
    return size


def check_size(kit, size, device, where, min_w=None):
    floor = kit.nmos if device == "nmos" else kit.pmos
    if size.w < (min_w or floor.min_w_um) - 1e-9:
        raise DesignError("%s: W = %g um is under the floor of %g um" % (where, size.w, min_w or floor.min_w_um))
    if size.l < floor.min_l_um - 1e-9:
        raise DesignError("%s: L = %g um is under the floor of %g um" % (where, size.l, floor.min_l_um))
    if size.w > kit.max_finger_um + 1e-9:
        raise DesignError("%s: W = %g um per finger is over the %s limit of %g um" % (where, size.w, kit.name, kit.max_finger_um))


def _stage(kit, table, where, keys=("stage",)):
    stage = table.get("stage")
    if stage not in STAGES:
        raise DesignError("%s: stage %r is not one the templates draw (%s)" % (where, stage, ", ".join(STAGES)))
    parts = dict(STAGES[stage])
    for part in parts:
        if part not in table:
            raise DesignError("%s has no [%s.%s] table" % (where, where, part))
    unknown = sorted(set(table) - set(keys) - set(parts))
    if unknown:
        raise DesignError("%s: a stage of type %s has no part %s" % (where, stage, ", ".join(unknown)))
    sizes = {}
    for part, device in parts.items():
        name = "%s.%s" % (where, part)
        size = _size(table[part], name, stackable=part == "nmos" and stage in STACKED)
        min_w = kit.pmos.min_w_um * PMOS_FLOOR_MULTIPLE if device == "pmos" else None
        check_size(kit, size, device, name, min_w)
        sizes[part] = size
    return sizes


def check_stage(sizes, where):
    """A stage type that the templates draw, stacked only where they stack."""
    if sizes.stage not in STAGES:
        raise DesignError("%s: stage %r is not one the templates draw (%s)" % (where, sizes.stage, ", ".join(STAGES)))
    for part, _ in STAGES[sizes.stage]:
        if getattr(sizes, part) is None:
            raise DesignError("%s: a stage of type %s needs sizes for %s" % (where, sizes.stage, part))
    if sizes.nmos.stack != 1 and sizes.stage not in STACKED:
        raise DesignError("%s: a stage of type %s has no NMOS stack" % (where, sizes.stage))
    for name in BUFFER_STAGES:
        apart = getattr(sizes, name, None)
        if apart is not None:
            if apart.stage != sizes.stage:
                raise DesignError("%s.%s: a %s stage in a buffer of %s stages" % (where, name, apart.stage, sizes.stage))
            check_stage(apart, "%s.%s" % (where, name))


def check_pump(kit, pump, where="pump"):
    if pump.transfer not in TRANSFERS:
        raise DesignError("%s: transfer %r is not one the templates draw (%s)" % (where, pump.transfer, ", ".join(TRANSFERS)))
    if isinstance(pump.stages, bool) or not isinstance(pump.stages, int) or pump.stages < 1:
        raise DesignError("%s: a pump needs a whole stage count of 1 or more, not %r" % (where, pump.stages))
    for name in ("flying_pf", "hold_pf"):
        value = getattr(pump, name)
        if not value > 0:
            raise DesignError("%s: %s must be positive, not %r" % (where, name, value))
    for part, device in PUMP_PARTS.items():
        size = getattr(pump, part)
        if part in TRANSFERS[pump.transfer]:
            if size is None:
                raise DesignError("%s: a %s pump needs sizes for [%s.%s]" % (where, pump.transfer, where, part))
            if size.stack != 1:
                raise DesignError("%s.%s: a transfer device has no stack" % (where, part))
            check_size(kit, size, device, "%s.%s" % (where, part))
        elif size is not None:
            raise DesignError("%s: a %s pump has no %s" % (where, pump.transfer, part))


def _read(kit, path):
    path = Path(path) if path else DESIGNS / ("%s.toml" % kit.name)
    if not path.is_file():
        raise DesignError("no design file %s" % path)
    try:
        return path, tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError("%s is not valid TOML: %s" % (path, error)) from None


def load_pump(kit_name, path=None, required=True):
    """The pump sizes of the design file, checked against the kit, or None where the file has
    none and none is required."""
    kit = get_kit(kit_name)
    path, data = _read(kit, path)
    table = data.get("pump")
    if table is None and not required:
        return None
    if not isinstance(table, dict):
        raise DesignError("%s has no [pump] table" % path)
    unknown = sorted(set(table) - {"transfer", "stages", "flying_pf", "hold_pf"} - set(PUMP_PARTS))
    if unknown:
        raise DesignError("%s: [pump] has keys %s that we do not read" % (path, ", ".join(unknown)))
    sizes = {part: _size(table[part], "pump." + part, stackable=False) for part in PUMP_PARTS if part in table}
    pump = PumpSizes(table.get("transfer"), _count(table, "stages", "pump"), _number(table, "flying_pf", "pump"),
                     _number(table, "hold_pf", "pump"), **sizes)
    check_pump(kit, pump)
    return pump


def pump_text(pump):
    """The [pump] tables of a design file."""
    lines = ["[pump]", 'transfer = "%s"' % pump.transfer, "stages = %d" % pump.stages,
             "flying_pf = %g" % pump.flying_pf, "hold_pf = %g" % pump.hold_pf]
    for part, size in pump.devices().items():
        lines += ["", "[pump.%s]" % part, "w = %g" % size.w, "l = %g" % size.l, "fingers = %d" % size.fingers]
    return "\n".join(lines) + "\n"


def load(kit_name, path=None):
    kit = get_kit(kit_name)
    path, data = _read(kit, path)
    for table in ("ring", "buffer"):
        if not isinstance(data.get(table), dict):
            raise DesignError("%s has no [%s] table" % (path, table))
    ring = data["ring"]
    stages = ring.get("stages")
    if not isinstance(stages, int) or stages < 3 or stages % 2 == 0:
        raise DesignError("%s: a ring needs an odd stage count of 3 or more, not %r" % (path, stages))
    ring_parts = _stage(kit, ring, "ring", ("stage", "stages"))
    ring_sizes = RingSizes(ring["stage"], stages, **ring_parts)
    buffer = data["buffer"]
    buffer_parts = _stage(kit, buffer, "buffer", ("stage", "taper") + BUFFER_STAGES)
    taper = _count(buffer, "taper", "buffer", 1)
    if taper < 1:
        raise DesignError("%s: a buffer taper is 1 or more, not %d" % (path, taper))
    apart = {}
    for name in BUFFER_STAGES:
        if name in buffer:
            if not isinstance(buffer[name], dict):
                raise DesignError("%s: buffer.%s is not a table" % (path, name))
            table = dict(buffer[name], stage=buffer["stage"])
            apart[name] = StageSizes(buffer["stage"], **_stage(kit, table, "buffer." + name))
    if "driver" in apart and taper > 1:
        raise DesignError("%s: a buffer takes a taper or a [buffer.driver] table, not both" % path)
    buffer_sizes = StageSizes(buffer["stage"], taper=taper, **buffer_parts, **apart)
    return kit, ring_sizes, buffer_sizes, data


def text(kit_name, ring, buffer, header, pump=None):
    """A design file holding the given sizes, under the given comment lines."""
    lines = ["# %s" % line if line else "#" for line in header]
    lines += ["", "[ring]", 'stage = "%s"' % ring.stage, "stages = %d" % ring.stages]

    def table(name, size):
        rows = ["", "[%s]" % name, "w = %g" % size.w, "l = %g" % size.l, "fingers = %d" % size.fingers]
        return rows + (["stack = %d" % size.stack] if size.stack > 1 else [])

    for part, _ in STAGES[ring.stage]:
        lines += table("ring." + part, getattr(ring, part))
    lines += ["", "[buffer]", 'stage = "%s"' % buffer.stage]
    if buffer.taper > 1:
        lines += ["taper = %d" % buffer.taper]
    for part, _ in STAGES[buffer.stage]:
        lines += table("buffer." + part, getattr(buffer, part))
    for name in BUFFER_STAGES:
        sizes = getattr(buffer, name)
        if sizes is not None:
            for part, _ in STAGES[buffer.stage]:
                lines += table("buffer.%s.%s" % (name, part), getattr(sizes, part))
    if pump is not None:
        lines += [""] + pump_text(pump).splitlines()
    return "\n".join(lines) + "\n"
