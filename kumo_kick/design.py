"""Chosen sizes of the chain, read from designs/KIT.toml and checked against the kit."""

import tomllib
from dataclasses import dataclass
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

    @property
    def total_w(self):
        return self.w * self.fingers


@dataclass(frozen=True)
class StageSizes:
    stage: str
    nmos: Size
    pmos: Size
    feedback: Size
    nfeedback: Size = None


@dataclass(frozen=True)
class RingSizes:
    stage: str
    stages: int
    nmos: Size
    pmos: Size
    feedback: Size


def _size(table, where):
    try:
        size = Size(float(table["w"]), float(table["l"]), int(table["fingers"]))
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError("%s needs numbers w, l and fingers (%s)" % (where, error)) from None
    if size.fingers < 1:
        raise DesignError("%s has %d fingers" % (where, size.fingers))
    return size


def check_size(kit, size, device, where, min_w=None):
    floor = kit.nmos if device == "nmos" else kit.pmos
    if size.w < (min_w or floor.min_w_um) - 1e-9:
        raise DesignError("%s: W = %g um is under the floor of %g um" % (where, size.w, min_w or floor.min_w_um))
    if size.l < floor.min_l_um - 1e-9:
        raise DesignError("%s: L = %g um is under the floor of %g um" % (where, size.l, floor.min_l_um))


STAGES = {
    "schmitt_p": (("nmos", "nmos"), ("pmos", "pmos"), ("feedback", "pmos")),
    "schmitt": (("nmos", "nmos"), ("pmos", "pmos"), ("feedback", "pmos"), ("nfeedback", "nmos")),
}


def _stage(kit, table, where, stage):
    if stage not in STAGES:
        raise DesignError("%s: stage %r is not one the templates draw (%s)" % (where, stage, ", ".join(STAGES)))
    sizes = {}
    for part, device in STAGES[stage]:
        if part not in table:
            raise DesignError("%s has no [%s.%s] table" % (where, where, part))
        size = _size(table[part], "%s.%s" % (where, part))
        min_w = kit.pmos.min_w_um * PMOS_FLOOR_MULTIPLE if device == "pmos" else None
        check_size(kit, size, device, "%s.%s" % (where, part), min_w)
        sizes[part] = size
    return sizes


def load(kit_name, path=None):
    kit = get_kit(kit_name)
    path = Path(path) if path else DESIGNS / ("%s.toml" % kit.name)
    if not path.is_file():
        raise DesignError("no design file %s" % path)
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError("%s is not valid TOML: %s" % (path, error)) from None
    for table in ("ring", "buffer"):
        if table not in data:
            raise DesignError("%s has no [%s] table" % (path, table))
    ring = data["ring"]
    if ring.get("stage") != "schmitt_p":
        raise DesignError("%s: ring stage %r is not one the templates draw" % (path, ring.get("stage")))
    stages = ring.get("stages")
    if not isinstance(stages, int) or stages < 3 or stages % 2 == 0:
        raise DesignError("%s: a ring needs an odd stage count of 3 or more, not %r" % (path, stages))
    ring_sizes = RingSizes(ring["stage"], stages, **_stage(kit, ring, "ring", "schmitt_p"))
    buffer = data["buffer"]
    buffer_sizes = StageSizes(buffer.get("stage"), **_stage(kit, buffer, "buffer", buffer.get("stage")))
    return kit, ring_sizes, buffer_sizes, data
