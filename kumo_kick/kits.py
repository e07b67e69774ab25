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
    # widths per finger and lengths, in microns, at which the device tables are built
    table_widths: dict = field(default_factory=dict)
    table_lengths: dict = field(default_factory=dict)
    # a finger wider than this is split (the SG13G2 PSP models hold only up to 10 um per finger)
    max_finger_um: float = 100.0
    # libraries of the passive devices and diodes beside the MOS models, (file, {corner: section})
    passive_libraries: tuple = field(default=())
    # the junction of an isolated p-well to the substrate, and the side of the well around a finger
    isolation: str = ""
    isolation_margin_um: float = 0.0
    # capacitance of that junction at 0.3 V reverse bias, from an ngspice AC run of the kit's model
    isolation_area_ff_um2: float = 0.0
    isolation_perimeter_ff_um: float = 0.0
    # one finger of each pump transfer device, at which its current tables are built
    transfer_width_um: float = 10.0
    transfer_lengths: dict = field(default_factory=dict)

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

    def library_lines(self, corner, mismatch=False, pdk_root=None):
        """Every model library that a deck of the chain loads at a corner."""
        lines = [self.lib_line(corner, mismatch, pdk_root)]
        for library, sections in self.passive_libraries:
            path = self.model_path(pdk_root).parent / library
            if not path.is_file():
                raise FileNotFoundError("model library of %s not found: %s" % (self.name, path))
            lines.append(".lib %s %s" % (path, sections[corner]))
        return lines

    def spiceinit_lines(self, pdk_root=None):
        """The .spiceinit of a run, with $PDK_ROOT written out so that no run depends on the environment."""
        root = pdk_root or os.environ.get("PDK_ROOT", "")
        if not root and any("{pdk_root}" in line for line in self.spiceinit):
            raise UnknownKit("PDK_ROOT is not set, so the models of %s cannot be loaded" % self.name)
        return [line.format(pdk_root=root) for line in self.spiceinit]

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
    table_widths={"nmos": 5.0, "pmos": 3.36},
    table_lengths={"nmos": (0.5, 1.0, 2.0, 4.0), "pmos": (0.35, 0.4, 0.45, 0.5, 0.75, 1.0, 2.0)},
    isolation="sky130_fd_pr__model__parasitic__diode_ps2dn",
    isolation_margin_um=3.0,
    isolation_area_ff_um2=0.062,
    isolation_perimeter_ff_um=0.74,
    transfer_lengths={"nmos": (0.5, 1.0), "pmos": (0.5, 1.0)},
)

SG13G2_NGSPICE = "{pdk_root}/ihp-sg13g2/libs.tech/ngspice"

SG13G2 = Kit(
    name="sg13g2",
    signoff_kit="ihp-sg13g2",
    model_library="ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
    corner_sections={corner: "mos_" + corner for corner in CORNERS},
    mismatch_sections={corner: "mos_%s_mismatch" % corner for corner in CORNERS},
    nmos=Device("sg13_lv_nmos", min_w_um=0.15, min_l_um=0.13),
    pmos=Device("sg13_lv_pmos", min_w_um=0.15, min_l_um=0.13),
    mim_cap="cap_cmim",
    mim_density_ff_um2=1.5,
    size_scale=1e-6,
    # The .lib sections load only in hsa mode; the default mode of spicelib reads them as include files.
    ngbehavior="hsa",
    spiceinit=(
        "set ngbehavior=hsa",
        "setcs sourcepath = ( $sourcepath %s/models )" % SG13G2_NGSPICE,
        "osdi '%s/osdi/psp103.osdi'" % SG13G2_NGSPICE,
        "osdi '%s/osdi/psp103_nqs.osdi'" % SG13G2_NGSPICE,
        "osdi '%s/osdi/r3_cmc.osdi'" % SG13G2_NGSPICE,
        "osdi '%s/osdi/mosvar.osdi'" % SG13G2_NGSPICE,
    ),
    table_widths={"nmos": 2.0, "pmos": 4.0},
    table_lengths={"nmos": (0.5, 1.0, 2.0, 5.0, 10.0), "pmos": (0.5, 1.0, 2.0, 5.0)},
    max_finger_um=10.0,
    # signoff loads the typical capacitors at every corner and the diodes of ss and ff at those
    # corners only, and so do we
    passive_libraries=(
        ("cornerCAP.lib", {corner: "cap_typ" for corner in CORNERS}),
        ("cornerDIO.lib", {corner: "dio_%s" % (corner if corner in ("ss", "ff") else "tt") for corner in CORNERS}),
    ),
    isolation="isolbox",
    isolation_margin_um=3.0,
    isolation_area_ff_um2=0.060,
    isolation_perimeter_ff_um=0.42,
    transfer_lengths={"nmos": (0.5, 1.0, 2.0), "pmos": (0.5, 1.0)},
)

KITS = {kit.name: kit for kit in (SKY130, SG13G2)}


def get_kit(name):
    try:
        return KITS[name]
    except KeyError:
        raise UnknownKit("unknown kit %r; known kits: %s" % (name, ", ".join(sorted(KITS)))) from None
