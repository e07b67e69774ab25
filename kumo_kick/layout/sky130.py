"""Our laygo2 technology for SKY130: primitive templates and grids on the layers and rules of sky130.yaml.

Coordinates are integers in nanometres. The transistor template draws one diffusion island
with its gates, contacts and implants; the tap template draws a contacted tap strip under a
metal-1 rail. The grids are built per layout, because their rows follow the device widths.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np
import yaml

import laygo2.object.database
import laygo2.object.grid
import laygo2.object.physical
import laygo2.object.template
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid

TECHNOLOGY = Path(__file__).resolve().parent / "sky130.yaml"


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Rules:
    grid: int
    diff_space: int
    licon: int
    licon_space: int
    licon_diff_enclosure: int
    licon_gate_space: int
    tap_licon_enclosure: int
    tap_height: int
    poly_endcap: int
    poly_pad_width: int
    poly_licon_enclosure: int
    poly_contact_ndiff_space: int
    poly_contact_pdiff_space: int
    npc_enclosure: int
    npc_space: int
    li_width: int
    li_space: int
    li_licon_enclosure: int
    mcon: int
    mcon_space: int
    met1_width: int
    met1_mcon_enclosure: int
    met1_space: int
    via: int
    via_enclosure: int
    via_end_enclosure: int
    met2_width: int
    met2_space: int
    implant_enclosure: int
    lvtn_enclosure: int
    nwell_pdiff_enclosure: int
    nwell_tap_enclosure: int
    nwell_ndiff_space: int

    @property
    def diff_end(self):
        """Diffusion beyond the centre of an end contact."""
        return self.licon // 2 + self.licon_diff_enclosure

    @property
    def met2_pitch(self):
        return self.met2_width + self.met2_space


def _load(path=TECHNOLOGY):
    data = yaml.safe_load(path.read_text())
    layers = {(name, purpose): tuple(number) for name, purposes in data["layers"].items()
              for purpose, number in purposes.items()}
    return layers, Rules(**data["rules"])


LAYERS, RULES = _load()
GRID = RULES.grid


def layermap():
    """The layer map in the text form that laygo2's GDS export reads."""
    return "".join("%s %s %d %d\n" % (name, purpose, *number) for (name, purpose), number in LAYERS.items())


def snap(value):
    return int(round(value / GRID)) * GRID


def rect(layer, x0, y0, x1, y1, name=None):
    return laygo2.object.physical.Rect(
        xy=np.array([[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]]), layer=[layer, "drawing"], name=name
    )


def cut_centres(low, high, size, space, enclosure):
    """Centres of as many cuts as fit between low and high, spread about the middle."""
    count = max(1, (high - low - 2 * enclosure - size) // (size + space) + 1)
    span = (count - 1) * (size + space) + size
    start = low + ((high - low - span) // 2) // GRID * GRID
    return [start + size // 2 + index * (size + space) for index in range(count)]


def gate_spacing(length):
    """Distance of the two contacts beside a gate, on a 10 nm step so that the gate centre stays on grid."""
    spacing = length + RULES.licon + 2 * RULES.licon_gate_space
    return -(-spacing // (2 * RULES.grid)) * 2 * RULES.grid


def column_spacing():
    """The least distance of two contact columns: two via ends on one met2 track, a met2 space apart."""
    return 2 * (RULES.via // 2 + RULES.via_end_enclosure) + RULES.met2_space


def island_spacing():
    """Distance of the end contacts of two islands, a diffusion space apart."""
    return 2 * RULES.diff_end + RULES.diff_space


# Transistor island

def _mos_extent(params):
    width = params["w"]
    return (0, width) if params["align"] == "bottom" else (-width, 0)


def _mos_bbox(params):
    low, high = _mos_extent(params)
    return np.array([[-RULES.diff_end, low], [params["xs"][-1] + RULES.diff_end, high]])


def _mos_shapes(params):
    kind, width, length, xs = params["kind"], params["w"], params["l"], params["xs"]
    nets, gates, pad = params["nets"], params["gates"], params["pad"]
    strapped = set(params.get("strapped", ()))
    fingers = len(gates)
    if not len(nets) == len(xs) == fingers + 1:
        raise LayoutError("a %s island with %d gates needs %d contacts, not %d nets at %d places"
                          % (kind, fingers, fingers + 1, len(nets), len(xs)))
    if length % GRID or width % GRID:
        raise LayoutError("%s W = %d nm and L = %d nm must be on the %d nm grid" % (kind, width, length, GRID))
    if min(high - low for low, high in zip(xs, xs[1:])) < gate_spacing(length):
        raise LayoutError("contacts %s nm apart are too close for L = %d nm" % (xs, length))
    low, high = _mos_extent(params)
    shapes, pins = {}, {}
    implant = "nsdm" if kind == "nmos" else "psdm"
    left, right = xs[0] - RULES.diff_end, xs[-1] + RULES.diff_end

    # diffusion and implants
    shapes["diff"] = rect("diff", left, low, right, high)
    enclosure = RULES.implant_enclosure
    shapes["implant"] = rect(implant, left - enclosure, low - enclosure, right + enclosure, high + enclosure)
    if kind == "pmos":
        enclosure = RULES.nwell_pdiff_enclosure
        shapes["nwell"] = rect("nwell", left - enclosure, low - enclosure, right + enclosure, high + enclosure)

    # gates with their contact pads
    pad_half = RULES.licon // 2 + RULES.poly_licon_enclosure
    endcap = low - RULES.poly_endcap if pad > high else high + RULES.poly_endcap
    centres = [(low + high) // 2 for low, high in zip(xs, xs[1:])]
    for index, net in enumerate(gates):
        centre = centres[index]
        gate_left = centre - (length // 2) // GRID * GRID
        pad_end = pad + (pad_half if pad > high else -pad_half)
        shapes["gate%d" % index] = rect("poly", gate_left, endcap, gate_left + length, pad_end)
        half = max(length, RULES.poly_pad_width) // 2
        shapes["pad%d" % index] = rect("poly", centre - half, pad - pad_half, centre + half, pad + pad_half)
        shapes["gatecut%d" % index] = rect("licon1", centre - RULES.licon // 2, pad - RULES.licon // 2,
                                           centre + RULES.licon // 2, pad + RULES.licon // 2)
        pad_li = rect("li1", centre - 2 * (RULES.licon // 2), pad - RULES.licon // 2,
                      centre + 2 * (RULES.licon // 2), pad + RULES.licon // 2)
        shapes["gateli%d" % index] = pad_li
        pins["G%d" % index] = laygo2.object.physical.Pin(xy=pad_li.xy, layer=["li1", "pin"], netname=net)
    enclosure = RULES.lvtn_enclosure
    shapes["lvtn"] = rect("lvtn", centres[0] - length // 2 - enclosure, low - enclosure,
                          centres[-1] + length // 2 + enclosure, high + enclosure)

    # source and drain contacts
    licons = cut_centres(low, high, RULES.licon, RULES.licon_space, RULES.licon_diff_enclosure)
    first, last = licons[0] - RULES.licon // 2, licons[-1] + RULES.licon // 2
    mcons = cut_centres(first, last, RULES.mcon, RULES.mcon_space, 0)
    for index, net in enumerate(nets):
        x = xs[index]
        for row, y in enumerate(licons):
            shapes["cut%d_%d" % (index, row)] = rect("licon1", x - RULES.licon // 2, y - RULES.licon // 2,
                                                     x + RULES.licon // 2, y + RULES.licon // 2)
        strip = rect("li1", x - RULES.li_width // 2, first - RULES.li_licon_enclosure,
                     x + RULES.li_width // 2, last + RULES.li_licon_enclosure)
        shapes["li%d" % index] = strip
        pins["C%d" % index] = laygo2.object.physical.Pin(xy=strip.xy, layer=["li1", "pin"], netname=net)
        if index in strapped:
            for row, y in enumerate(mcons):
                shapes["mcon%d_%d" % (index, row)] = rect("mcon", x - RULES.mcon // 2, y - RULES.mcon // 2,
                                                          x + RULES.mcon // 2, y + RULES.mcon // 2)
            end = RULES.mcon // 2 + RULES.met1_mcon_enclosure
            shapes["strap%d" % index] = rect("met1", x - RULES.met1_width // 2, mcons[0] - end,
                                             x + RULES.met1_width // 2, mcons[-1] + end)
    return shapes, pins


def _template(cellname, shapes_func, bbox_func):
    def pins(params):
        return shapes_func(params)[1]

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        shapes, pin_map = shapes_func(params)
        return laygo2.object.physical.VirtualInstance(
            name=name, xy=np.array([0, 0]), libname="kumo_kick_sky130", cellname=cellname,
            native_elements=shapes, transform=transform, unit_size=np.diff(bbox_func(params), axis=0)[0],
            pins=pin_map, params=params,
        )

    return laygo2.object.template.UserDefinedTemplate(
        name=cellname, bbox_func=bbox_func, pins_func=pins, generate_func=generate
    )


def _mos_template(kind, cellname):
    return _template(cellname, lambda params: _mos_shapes(dict(params, kind=kind)), _mos_bbox)


# Tap strip

def _tap_shapes(params):
    kind, length = params["kind"], params["length"]
    height = RULES.tap_height
    implant = "psdm" if kind == "ptap" else "nsdm"
    shapes = {"tap": rect("tap", 0, 0, length, height)}
    enclosure = RULES.implant_enclosure
    shapes["implant"] = rect(implant, -enclosure, -enclosure, length + enclosure, height + enclosure)
    if kind == "ntap":
        enclosure = RULES.nwell_tap_enclosure
        shapes["nwell"] = rect("nwell", -enclosure, -enclosure, length + enclosure, height + enclosure)
    middle = height // 2
    licons = cut_centres(0, length, RULES.licon, RULES.licon_space, RULES.tap_licon_enclosure)
    for index, x in enumerate(licons):
        shapes["cut%d" % index] = rect("licon1", x - RULES.licon // 2, middle - RULES.licon // 2,
                                       x + RULES.licon // 2, middle + RULES.licon // 2)
    li_left = licons[0] - RULES.licon // 2 - RULES.li_licon_enclosure
    li_right = licons[-1] + RULES.licon // 2 + RULES.li_licon_enclosure
    shapes["li"] = rect("li1", li_left, middle - RULES.licon // 2, li_right, middle + RULES.licon // 2)
    for index, x in enumerate(cut_centres(li_left, li_right, RULES.mcon, RULES.mcon_space, 0)):
        shapes["mcon%d" % index] = rect("mcon", x - RULES.mcon // 2, middle - RULES.mcon // 2,
                                        x + RULES.mcon // 2, middle + RULES.mcon // 2)
    shapes["rail"] = rect("met1", 0, 0, length, height)
    pins = {"RAIL": laygo2.object.physical.Pin(xy=shapes["rail"].xy, layer=["met1", "pin"], netname="RAIL")}
    return shapes, pins


def _tap_template(kind):
    def bbox(params):
        return np.array([[0, 0], [params["length"], RULES.tap_height]])

    return _template(kind, lambda params: _tap_shapes(dict(params, kind=kind)), bbox)


# Vias

def _via_template(cellname, cut_layer, cut, lower, lower_box, upper, upper_box):
    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        half = cut // 2
        shapes = {
            "cut": rect(cut_layer, -half, -half, half, half),
            "lower": rect(lower, *lower_box),
            "upper": rect(upper, *upper_box),
        }
        return laygo2.object.physical.VirtualInstance(
            name=name, xy=np.array([0, 0]), libname="kumo_kick_sky130", cellname=cellname,
            native_elements=shapes, transform=transform, unit_size=np.array([0, 0]), pins={},
        )

    return laygo2.object.template.UserDefinedTemplate(
        name=cellname, bbox_func=lambda params: np.zeros((2, 2), dtype=int), pins_func=lambda params: {},
        generate_func=generate,
    )


def templates():
    library = laygo2.object.database.TemplateLibrary(name="kumo_kick_sky130")
    library.append(_mos_template("nmos", "nfet_01v8_lvt"))
    library.append(_mos_template("pmos", "pfet_01v8_lvt"))
    library.append(_tap_template("ptap"))
    library.append(_tap_template("ntap"))
    mcon_half = RULES.mcon // 2
    met1_half = RULES.met1_width // 2
    library.append(_via_template(
        "mcon", "mcon", RULES.mcon,
        "li1", (-mcon_half, -mcon_half, mcon_half, mcon_half),
        "met1", (-met1_half, -mcon_half - RULES.met1_mcon_enclosure, met1_half, mcon_half + RULES.met1_mcon_enclosure),
    ))
    via_half = RULES.via // 2
    side, end = via_half + RULES.via_enclosure, via_half + RULES.via_end_enclosure
    library.append(_via_template(
        "via1", "via", RULES.via, "met1", (-side, -end, side, end), "met2", (-end, -side, end, side)
    ))
    return library


# Grids

def _routing_grid(name, xs, ys, size, vertical, horizontal, via):
    """A grid with vertical wires on xs and horizontal wires on ys."""
    vlayer, vwidth, vextension = vertical
    hlayer, hwidth, hextension = horizontal
    return laygo2.object.grid.RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=name + "_v", scope=[0, size[0]], elements=xs),
        hgrid=OneDimGrid(name=name + "_h", scope=[0, size[1]], elements=ys),
        vwidth=CircularMapping([vwidth] * len(xs)),
        hwidth=CircularMapping([hwidth] * len(ys)),
        vextension=CircularMapping([vextension] * len(xs)),
        hextension=CircularMapping([hextension] * len(ys)),
        vlayer=CircularMapping([[vlayer, "drawing"]] * len(xs), dtype=object),
        hlayer=CircularMapping([[hlayer, "drawing"]] * len(ys), dtype=object),
        pin_vlayer=CircularMapping([[vlayer, "pin"]] * len(xs), dtype=object),
        pin_hlayer=CircularMapping([[hlayer, "pin"]] * len(ys), dtype=object),
        viamap=CircularMappingArray(elements=[[via] * len(ys) for _ in xs], dtype=object),
        primary_grid="horizontal",
        xcolor=CircularMapping([None] * len(xs), dtype=object),
        ycolor=CircularMapping([None] * len(ys), dtype=object),
    )


def grids(library, columns, rows, size):
    """Placement on contact columns and rows; li1, li1-met1 and met1-met2 routing on the same rows.

    columns are the x of the contact columns and rows the y that the layout routes on, both
    rising, and size is the cell's width and height. The li1 grids add the gate columns
    halfway between two contact columns, so that contact column c is their column 2c.
    """
    grids = laygo2.object.database.GridLibrary(name="kumo_kick_sky130")
    grids.append(laygo2.object.grid.PlacementGrid(
        name="placement",
        vgrid=OneDimGrid(name="placement_v", scope=[0, size[0]], elements=columns),
        hgrid=OneDimGrid(name="placement_h", scope=[0, size[1]], elements=rows),
    ))
    halves = [x for low, high in zip(columns, columns[1:]) for x in (low, (low + high) // 2)] + columns[-1:]
    mcon_end = RULES.mcon // 2 + RULES.met1_mcon_enclosure
    via_end = RULES.via // 2 + RULES.via_end_enclosure
    grids.append(_routing_grid("li1", halves, rows, size,
                               ("li1", RULES.li_width, RULES.li_width // 2),
                               ("li1", RULES.li_width, RULES.li_width // 2),
                               library["mcon"]))
    grids.append(_routing_grid("li1_met1", halves, rows, size,
                               ("met1", RULES.met1_width, mcon_end), ("li1", RULES.li_width, RULES.mcon // 2),
                               library["mcon"]))
    grids.append(_routing_grid("met1_met2", columns, rows, size,
                               ("met1", RULES.met1_width, via_end), ("met2", RULES.met2_width, via_end),
                               library["via1"]))
    return grids
