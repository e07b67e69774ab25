"""Process kit descriptors.

A descriptor holds what the sizing core and the generators need to know of a kit:
where its models live, the corner sections, the device names, the size floors and
the capacitor density. Sizes are stored in microns and written in the kit's own unit.
"""

import os
from dataclasses import dataclass, field
from pathlib import Path


class UnknownKit(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    min_w_um: float
    min_l_um: float


@dataclass(frozen=True)
class Kit:
    name: str
    signoff_kit: str
    model_library: str
    corner_sections: dict
    mismatch_sections: dict
    nmos: Device
    pmos: Device
    mim_cap: str
    mim_density_ff_um2: float
    size_scale: float
    ngbehavior: str
    spiceinit: tuple = field(default=())

    def model_path(self, pdk_root=None):
        root = pdk_root or os.environ.get("PDK_ROOT", "")
        if not root:
            raise UnknownKit("PDK_ROOT is not set, so the model library of %s cannot be found" % self.name)
        path = Path(root) / self.model_library
        if not path.is_file():
            raise FileNotFoundError("model library of %s not found: %s" % (self.name, path))
        return path

    def lib_line(self, corner, mismatch=False, pdk_root=None):
        sections = self.mismatch_sections if mismatch else self.corner_sections
        if corner not in sections:
            raise KeyError("kit %s has no corner %r (has %s)" % (self.name, corner, ", ".join(sections)))
        return ".lib %s %s" % (self.model_path(pdk_root), sections[corner])

    def size(self, microns):
        """A size in the kit's netlist unit, as text."""
        return "%.6g" % (microns * self.size_scale)


CORNERS = ("tt", "ss", "ff", "sf", "fs")

SKY130 = Kit(
    name="sky130",
    signoff_kit="sky130",
    model_library="sky130A/libs.tech/combined/sky130.lib.spice",
    corner_sections={corner: corner for corner in CORNERS},
    mismatch_sections={corner: corner + "_mm" for corner in CORNERS},
    nmos=Device("sky130_fd_pr__nfet_01v8_lvt", min_w_um=0.42, min_l_um=0.15),
    pmos=Device("sky130_fd_pr__pfet_01v8_lvt", min_w_um=0.42, min_l_um=0.35),
    mim_cap="sky130_fd_pr__cap_mim_m3_1",
    mim_density_ff_um2=2.0,
    size_scale=1.0,
    # The combined models need the hsa compatibility mode for nf and W.
    ngbehavior="hsa",
    spiceinit=("set ngbehavior=hsa", "set ng_nomodcheck"),
)

KITS = {SKY130.name: SKY130}


def get_kit(name):
    try:
        return KITS[name]
    except KeyError:
        raise UnknownKit("unknown kit %r; known kits: %s" % (name, ", ".join(sorted(KITS)))) from None
