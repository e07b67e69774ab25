"""kick_ring on SKY130: the Schmitt ring and its buffer, drawn on our laygo2 technology.

Every stage is one column: the PMOS row over a band of met2 tracks that carries the ring nets,
over the NMOS row, between the n-tap rail (vin) on top and the p-tap rail (vss) below. A series
pair shares one island and a feedback device has its own, so a P-side Schmitt stage has two PMOS
islands and one NMOS island, and a full Schmitt stage two of each. The ring is folded
(0, n-1, 1, n-2, ...) so that no ring wire spans more than two stages, the buffer sits left of
stage 0, and each row ends in a shorted dummy on both sides. A buffer too long for that one tier
puts each output stage in a tier of its own above the ring, every other tier flipped so that
neighbours share a rail, and the nets between tiers run in a met1 channel at the cell's left edge.
"""

import re
from dataclasses import dataclass, replace

import laygo2.object.database
import laygo2.object.physical

from ..design import Size, StageSizes
from . import sky130
from .sky130 import RULES, LayoutError, rect, snap

UPPER = "pfet_01v8_lvt"
LOWER = "nfet_01v8_lvt"
SUPPLIES = ("vin", "vss")

# drain, gate, source and body of each device of a stage, and its model
WIRING = {
    "pu": ("{m}", "{a}", "vin", "vin", UPPER),
    "pd": ("{y}", "{a}", "{m}", "vin", UPPER),
    "pf": ("vss", "{y}", "{m}", "vin", UPPER),
    "n": ("{y}", "{a}", "vss", "vss", LOWER),
    "nu": ("{y}", "{a}", "{k}", "vss", LOWER),
    "nd": ("{k}", "{a}", "vss", "vss", LOWER),
    "nf": ("vin", "{y}", "{k}", "vss", LOWER),
}
KINDS = {
    frozenset(("pu", "pd", "pf", "n")): "schmitt_p",
    frozenset(("pu", "pd", "pf", "nu", "nd", "nf")): "schmitt",
}


def nanometres(microns):
    value = round(microns * 1000, 3)
    if value != int(value) or int(value) % RULES.grid:
        raise LayoutError("%g um is not on the %d nm grid" % (microns, RULES.grid))
    return int(value)


def alternate(first, second, count):
    return [first if index % 2 == 0 else second for index in range(count)]


def series(supply, middle, out, fingers):
    """Contact nets of a series pair folded into one island, starting on the supply."""
    return [(supply, middle, out, middle)[index % 4] for index in range(2 * fingers + 1)]


@dataclass(frozen=True)
class StageDevices:
    name: str
    input: str
    output: str
    devices: StageSizes


def read_netlist(text):
    """The ports and the stages of a rendered kick_ring netlist, in netlist order."""
    ports = re.search(r"^\.subckt\s+\S+\s+(.*)$", text, re.M)
    if not ports:
        raise LayoutError("the netlist has no .subckt line")
    found = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        stage, part, _ = words[0][1:].rsplit("_", 2)
        values = dict(word.split("=") for word in words[6:])
        device = (tuple(words[1:6]), float(values["w"]), float(values["l"]))
        found.setdefault(stage, {}).setdefault(part, []).append(device)
    return ports.group(1).split(), [_stage(name, parts) for name, parts in found.items()]


def _stage(name, parts):
    kind = KINDS.get(frozenset(parts))
    if kind is None:
        raise LayoutError("stage %s has devices %s, which is no stage that we draw" % (name, ", ".join(sorted(parts))))
    nets = dict(a=parts["pu"][0][0][1], y=parts["pd"][0][0][0], m=name + "_m", k=name + "_k")
    sizes = {}
    for part, devices in parts.items():
        expected = tuple(word.format(**nets) for word in WIRING[part])
        for wiring, _, _ in devices:
            if wiring[:4] != expected[:4] or not wiring[4].endswith(expected[4]):
                raise LayoutError("%s_%s is wired %s, not as we draw it" % (name, part, " ".join(wiring)))
        if len({(w, l) for _, w, l in devices}) != 1:
            raise LayoutError("the fingers of %s_%s differ in size" % (name, part))
        sizes[part] = Size(devices[0][1], devices[0][2], len(devices))
    for first, second in (("pu", "pd"), ("nu", "nd")):
        if first in sizes and sizes[first] != sizes[second]:
            raise LayoutError("%s: %s and %s share one island, so they must be the same size" % (name, first, second))
    lower = sizes["nu"] if kind == "schmitt" else sizes["n"]
    return StageDevices(name, nets["a"], nets["y"], StageSizes(kind, lower, sizes["pu"], sizes["pf"], sizes.get("nf")))


@dataclass
class Island:
    """One diffusion island of a stage, placed from column start of the stage."""

    kind: str
    size: Size
    nets: list
    gate: str
    gate_row: str
    start: int = 0
    strapped: tuple = ()

    def columns(self, net):
        return [self.start + index for index, name in enumerate(self.nets) if name == net]

    @property
    def gates(self):
        """Gate positions in half columns."""
        return [2 * (self.start + index) + 1 for index in range(len(self.nets) - 1)]


@dataclass
class Stage:
    """Slot plan of one stage, in contact columns counted from the stage's left edge."""

    devices: StageSizes
    upper: list
    lower: list
    slots: int
    input_column: int = -1

    @classmethod
    def plan(cls, devices):
        pullup = Island("pmos", devices.pmos, series("vin", "m", "y", devices.pmos.fingers), "a", "pc1")
        # Feedback islands end on the rail at the stage's edge, where a strap takes them to the other row.
        feedback_nets = alternate("vss", "m", devices.feedback.fingers + 1)[::-1]
        feedback = Island("pmos", devices.feedback, feedback_nets, "y", "pc2")
        upper = [pullup, feedback]
        if devices.nfeedback:
            pulldown = Island("nmos", devices.nmos, series("vss", "k", "y", devices.nmos.fingers)[::-1], "a", "npc1")
            feedback_nets = alternate("vin", "k", devices.nfeedback.fingers + 1)
            lower = [Island("nmos", devices.nfeedback, feedback_nets, "y", "npc2"), pulldown]
        else:
            lower = [Island("nmos", devices.nmos, alternate("vss", "y", devices.nmos.fingers + 1)[::-1], "a", "npc1")]
        slots = max(sum(len(island.nets) for island in row) for row in (upper, lower))
        for row in (upper, lower):
            row[-1].start = slots - len(row[-1].nets)
        stage = cls(devices, upper, lower, slots)

        def contacts(island, nets):
            return [index for index, net in enumerate(island.nets) if net in nets]

        pullup.strapped = tuple(contacts(pullup, ("m", "y")) + ([0] if devices.nfeedback else []))
        feedback.strapped = tuple(contacts(feedback, ("m", "vss")))
        lower[-1].strapped = tuple(contacts(lower[-1], ("y", "k")) + [len(lower[-1].nets) - 1])
        if devices.nfeedback:
            lower[0].strapped = tuple(contacts(lower[0], ("vin", "k")))
        stage.input_column = stage._input_column()
        return stage

    def columns(self, row, net):
        return [column for island in row for column in island.columns(net)]

    @property
    def upper_output(self):
        return self.columns(self.upper, "y")

    @property
    def lower_output(self):
        return self.columns(self.lower, "y")

    @property
    def supply_straps(self):
        """Columns where a met1 strap joins the two rows: vss on the right edge, vin on the left for an N feedback."""
        return [self.slots - 1] + ([0] if self.devices.nfeedback else [])

    def input_gates(self):
        return [gate for island in self.upper + self.lower if island.gate == "a" for gate in island.gates]

    def _input_column(self):
        # The input drops from the PMOS gate row to the NMOS gate row on a column that no other wire crosses.
        taken = set(self.upper_output) | set(self.lower_output) | set(self.supply_straps)
        gates = self.input_gates()
        centre = sum(gates) / (2 * len(gates))
        free = [column for column in range(self.slots) if column not in taken]
        if not free:
            raise LayoutError("a stage of %d columns has no column left for its input" % self.slots)
        return min(free, key=lambda column: (abs(column - centre), column))


def fold(count):
    order = []
    low, high = 0, count - 1
    while low <= high:
        order.append(low)
        if high != low:
            order.append(high)
        low, high = low + 1, high - 1
    return order


def assign_tracks(nets):
    """Left-edge track assignment: nets sharing a track must not share a column."""
    ends, tracks = [], {}
    for name, (low, high) in sorted(nets.items(), key=lambda item: (item[1][0], item[1][1])):
        for index, end in enumerate(ends):
            if end < low:
                ends[index] = high
                tracks[name] = index
                break
        else:
            tracks[name] = len(ends)
            ends.append(high)
    return tracks, len(ends)


# One tier holds every stage while it is at most this many times as wide as the ring's own tier
# would be; a longer buffer goes into tiers above the ring.
WIDTH_OVER_RING = 2
MIDDLES = (("m", "m_track"), ("k", "k_track"))


def split(stage, count):
    """count sections of a stage, its fingers shared out as evenly as they go, or None if a device has fewer."""
    sizes = stage.devices
    parts = (sizes.nmos, sizes.pmos, sizes.feedback, sizes.nfeedback)
    if any(size is not None and size.fingers < count for size in parts):
        return None

    def share(size, index):
        if size is None:
            return None
        return replace(size, fingers=size.fingers // count + (index < size.fingers % count))

    return [StageDevices(stage.name, stage.input, stage.output,
                         StageSizes(sizes.stage, *(share(size, index) for size in parts)))
            for index in range(count)]


@dataclass(frozen=True)
class Piece:
    """A stage, or one section of a stage split over tiers."""

    name: str
    stage: StageDevices
    plan: Stage

    def internal(self, net):
        return "%s_%s" % (self.stage.name, net)

    def nets(self):
        """The nets that can leave the piece: its input, its output and its middle nodes."""
        middles = [net for net, _ in MIDDLES if self.plan.columns(self.plan.upper + self.plan.lower, net)]
        return [self.stage.input, self.stage.output] + [self.internal(net) for net in middles]


class Tier:
    """A row of pieces between a p-tap rail and an n-tap rail, in contact columns counted from the cell's left edge.

    Odd tiers are flipped, so that each tier shares a rail with the one below it.
    """

    def __init__(self, index, pieces, channel=0):
        self.index, self.pieces = index, pieces
        self.mirrored = index % 2 == 1
        # Columns 0 to channel - 1 hold the channel's wires, and the next one marks the tier's left edge.
        self.first = channel + 1
        self.offsets, column = [], self.first + 2
        for piece in pieces:
            self.offsets.append(column)
            column += piece.plan.slots
        self.right_dummy = column
        first, last = pieces[0].plan, pieces[-1].plan
        self.dummies = [(side, column, Island("pmos", upper.size, ["vin", "vin"], "vin", "pc1"),
                         Island("nmos", lower.size, ["vss", "vss"], "vss", "npc1"))
                        for side, column, upper, lower in (("left", self.first, first.upper[0], first.lower[0]),
                                                           ("right", self.right_dummy, last.upper[-1], last.lower[-1]))]

    def placed(self):
        """(row, first column, island) of every island, dummies included."""
        for offset, piece in zip(self.offsets, self.pieces):
            for row in ("upper", "lower"):
                for island in getattr(piece.plan, row):
                    yield row, offset + island.start, island
        for _, column, upper, lower in self.dummies:
            yield "upper", column, upper
            yield "lower", column, lower

    def islands(self, row):
        return [island for piece in self.pieces for island in getattr(piece.plan, row)]

    def place_columns(self, channel_xs=(), edge=0):
        """x of every contact column: as close as the gates, island ends and met2 tracks between them allow.

        The tier's n-well starts at edge, right of the channel's wires at channel_xs.
        """
        taken = {"upper": {}, "lower": {}}
        for row, start, island in self.placed():
            for index in range(len(island.nets)):
                taken[row][start + index] = (row, start, island)
        xs = list(channel_xs) + [edge, edge + RULES.diff_end + RULES.nwell_tap_enclosure]
        for column in range(self.first, self.right_dummy + 1):
            spacing = sky130.column_spacing()
            for row in taken.values():
                here, there = row.get(column), row.get(column + 1)
                if here and here == there:
                    spacing = max(spacing, sky130.gate_spacing(nanometres(here[2].size.l)))
                elif here and there:
                    spacing = max(spacing, sky130.island_spacing())
            xs.append(xs[-1] + spacing)
        self.xs = xs
        return xs

    @property
    def extent(self):
        """Left and right edges of the diffusion."""
        return self.xs[self.first] - RULES.diff_end, self.xs[self.right_dummy + 1] + RULES.diff_end

    def net_spans(self, crossing, pinned):
        """First and last column of every net on the tier's band of tracks."""
        columns = {}
        for offset, piece in zip(self.offsets, self.pieces):
            plan, stage = piece.plan, piece.stage
            columns.setdefault(stage.input, []).append(offset + plan.input_column)
            outputs = plan.upper_output + plan.lower_output
            columns.setdefault(stage.output, []).extend(offset + column for column in outputs)
        # Ports run out to the tier's left end, where their pins sit, and nets of two tiers to their channel wire.
        for port in pinned:
            columns[port].append(self.first)
        for net, found in columns.items():
            if net in crossing:
                found.append(crossing[net])
        return {net: (min(found), max(found)) for net, found in columns.items()}

    def locate(self, rows):
        """Tier 0 stands on the cell's bottom edge, tier 1 flipped over tier 0's n-tap rail, tier 2 on tier 1's
        p-tap rail, and so on."""
        self.rows = rows
        pitch = rows["ntap"] - rows["ptap"]
        if self.mirrored:
            self.base = (self.index + 1) * pitch + 2 * rows["ptap"]
        else:
            self.base = self.index * pitch

    def y(self, value):
        """The cell's y of a row name or a height in the tier's own frame."""
        value = self.rows[value] if isinstance(value, str) else value
        return self.base - value if self.mirrored else self.base + value

    def landing(self, net):
        """The row on which a net of another tier meets this one, or None."""
        if net in self.tracks:
            return "track%d" % self.tracks[net]
        for piece in self.pieces:
            for middle, track in MIDDLES:
                if piece.internal(middle) == net:
                    return track
        return None

    def row(self, key):
        return self.row_values.index(self.y(key))

    # drawing

    def draw(self, design, library, row_values, size, crossing, pinned):
        self.design, self.library, self.row_values = design, library, row_values
        self.grids = sky130.grids(library, self.xs, row_values, size)
        for offset, piece in zip(self.offsets, self.pieces):
            self.draw_piece(offset, piece, crossing)
        self.draw_dummies()
        self.draw_band(crossing, pinned)

    def island(self, name, island, offset):
        start = offset + island.start
        if island.kind == "pmos":
            template, origin, align = UPPER, "pdiff_top", "bottom" if self.mirrored else "top"
        else:
            template, origin, align = LOWER, "ndiff_bottom", "top" if self.mirrored else "bottom"
        xs = [x - self.xs[start] for x in self.xs[start:start + len(island.nets)]]
        params = dict(w=nanometres(island.size.w), l=nanometres(island.size.l), xs=xs, nets=island.nets,
                      gates=[island.gate] * (len(island.nets) - 1), align=align,
                      pad=self.y(island.gate_row) - self.y(origin), strapped=island.strapped)
        instance = self.library[template].generate(name=name, params=params)
        self.design.place(instance, self.grids["placement"], mn=[start, self.row(origin)])
        return instance

    def draw_piece(self, offset, piece, crossing):
        stage = piece.plan
        for index, island in enumerate(stage.upper + stage.lower):
            self.island("%s_%s%d" % (piece.name, island.kind, index), island, offset)

        design, grids, row = self.design, self.grids, self.row
        metal, contact = grids["met1_met2"], grids["li1_met1"]

        # supply contacts to the tap rails on li1
        for column in stage.columns(stage.upper[:1], "vin"):
            design.route(grids["li1"], mn=[[2 * (offset + column), row("prow")], [2 * (offset + column), row("ntap")]])
        for column in stage.columns(stage.lower[-1:], "vss"):
            design.route(grids["li1"], mn=[[2 * (offset + column), row("nrow")], [2 * (offset + column), row("ptap")]])

        # middle nodes and feedback rails on met2 over their rows; a split stage's middle nodes run on to the channel
        for islands, net, track, middle in (
            (stage.upper, "m", "m_track", "prow"), (stage.upper, "vss", "vss_track", "prow"),
            (stage.lower, "k", "k_track", "nrow"), (stage.lower, "vin", "vin_track", "nrow"),
        ):
            columns = [offset + column for column in stage.columns(islands, net)]
            reach = list(columns)
            if net in ("m", "k") and columns and piece.internal(net) in crossing:
                reach.append(crossing[piece.internal(net)])
            if len(reach) > 1:
                design.route(metal, mn=[[min(reach), row(track)], [max(reach), row(track)]])
                for column in columns:
                    design.route(metal, mn=[[column, row(middle)], [column, row(track)]], via_tag=[False, True])
        for column in stage.supply_straps:
            design.route(metal, mn=[[offset + column, row("prow")], [offset + column, row("nrow")]])

        # output straps down and up to the stage's band track
        track = row("track%d" % self.tracks[piece.stage.output])
        for outputs, start in ((stage.upper_output, "prow"), (stage.lower_output, "nrow")):
            for column in outputs:
                design.route(metal, mn=[[offset + column, row(start)], [offset + column, track]], via_tag=[False, True])

        # feedback gates take the output from the nearest output strap of their row, on li1
        for islands, outputs in ((stage.upper, stage.upper_output), (stage.lower, stage.lower_output)):
            for island in islands:
                if island.gate != "y":
                    continue
                gates = [2 * offset + gate for gate in island.gates]
                columns = [2 * (offset + column) for column in outputs]
                link = min(columns, key=lambda column: min(abs(column - gate) for gate in gates))
                gate_row = row(island.gate_row)
                design.route(contact, mn=[[min([link] + gates), gate_row], [max([link] + gates), gate_row]])
                design.via(contact, mn=[link, gate_row])

        # input: both gate rows joined on li1, dropped on one met1 column that takes the band track
        column = 2 * (offset + stage.input_column)
        for islands, gate_row in ((stage.upper, "pc1"), (stage.lower, "npc1")):
            gates = [2 * offset + gate for island in islands if island.gate == "a" for gate in island.gates]
            design.route(contact, mn=[[min(gates + [column]), row(gate_row)], [max(gates + [column]), row(gate_row)]])
        design.route(contact, mn=[[column, row("pc1")], [column, row("npc1")]], via_tag=[True, True])
        design.via(metal, mn=[offset + stage.input_column, row("track%d" % self.tracks[piece.stage.input])])

    def draw_dummies(self):
        """A shorted dummy at each end of both rows: PMOS on vin, NMOS on vss, gate tied to the outer contact."""
        design, grids, row = self.design, self.grids, self.row
        for side, column, upper, lower in self.dummies:
            self.island("dummy_p_%s%d" % (side, self.index), upper, column)
            self.island("dummy_n_%s%d" % (side, self.index), lower, column)
            outer = column if side == "left" else column + 1
            gate = 2 * column + 1
            for contact in (column, column + 1):
                design.route(grids["li1"], mn=[[2 * contact, row("prow")], [2 * contact, row("ntap")]])
                design.route(grids["li1"], mn=[[2 * contact, row("nrow")], [2 * contact, row("ptap")]])
            for gate_row, device_row in ((row("pc1"), row("prow")), (row("npc1"), row("nrow"))):
                design.route(grids["li1"], mn=[[min(gate, 2 * outer), gate_row], [max(gate, 2 * outer), gate_row]])
                design.route(grids["li1"], mn=[[2 * outer, gate_row], [2 * outer, device_row]])

    def draw_band(self, crossing, pinned):
        metal = self.grids["met1_met2"]
        for net, (low, high) in self.net_spans(crossing, pinned).items():
            track = self.row("track%d" % self.tracks[net])
            self.design.route(metal, mn=[[low, track], [high, track]])
        for port in pinned:
            track = self.row("track%d" % self.tracks[port])
            self.design.pin(name=port, grid=metal, mn=[[self.first, track], [self.first + 1, track]], netname=port)


class RingLayout:
    def __init__(self, ports, stages):
        self.ports = ports
        self.devices = {stage.name: stage for stage in stages}
        def named(letter):
            found = [stage for stage in stages if re.fullmatch(letter + r"\d+", stage.name)]
            return sorted(found, key=lambda stage: int(stage.name[1:]))

        ring, buffer = named("s"), named("b")
        numbered = [stage.name for stage in ring] == ["s%d" % index for index in range(len(ring))]
        if len(ring) + len(buffer) != len(stages) or not numbered:
            raise LayoutError("stages must be named s0, s1, ... and b0, b1, ..., not %s" % ", ".join(self.devices))
        self.count = len(ring)
        self.signal = [port for port in ports if port not in SUPPLIES]
        self.plans = {}

        # one tier, left to right: dummy, buffer from its last stage, ring folded, dummy
        folded = [self.piece(ring[index]) for index in fold(self.count)]
        single = [[self.piece(stage) for stage in buffer[::-1]] + folded]
        stacked = self.stacked(buffer, folded)
        if stacked and self.width(single) > WIDTH_OVER_RING * self.width(stacked[:1]):
            self.place(stacked)
        else:
            self.place(single)

    def piece(self, stage, name=None):
        if stage.devices not in self.plans:
            self.plans[stage.devices] = Stage.plan(stage.devices)
        return Piece(name or stage.name, stage, self.plans[stage.devices])

    def stacked(self, buffer, folded):
        """Tiers for a long buffer, or None: the ring and the buffer's first stages in tier 0, and each output
        stage in a tier of its own, beside its section of the stage before the output stages."""
        outputs = [stage.name for stage in buffer if stage.output in self.signal]
        inner = buffer[:len(buffer) - len(outputs)]
        if not outputs or not inner or [stage.name for stage in buffer[len(inner):]] != outputs:
            return None
        sections = split(inner[-1], len(outputs)) if len(inner) > 1 else None
        if sections:
            inner = inner[:-1]
        tiers = [[self.piece(stage) for stage in inner[::-1]] + folded]
        for index, stage in enumerate(buffer[len(buffer) - len(outputs):]):
            shared = [self.piece(sections[index], "%s_%d" % (sections[index].name, index))] if sections else []
            tiers.append(shared + [self.piece(stage)])
        return tiers

    @staticmethod
    def width(arrangement):
        spans = []
        for index, pieces in enumerate(arrangement):
            tier = Tier(index, pieces)
            tier.place_columns()
            spans.append(tier.extent)
        return max(right for _, right in spans) - min(left for left, _ in spans)

    def place(self, arrangement):
        # Nets of more than one tier each get a wire in the channel at the cell's left edge.
        tiers_of = {}
        for index, pieces in enumerate(arrangement):
            for piece in pieces:
                for net in piece.nets():
                    tiers_of.setdefault(net, set()).add(index)
        for port in self.signal:
            if port not in tiers_of:
                raise LayoutError("the port %s is on no stage" % port)
        self.crossing = {}
        for net, found in tiers_of.items():
            if len(found) > 1:
                self.crossing[net] = len(self.crossing)
        self.pin_tier = {port: min(tiers_of[port]) for port in self.signal}

        pitch = sky130.column_spacing()
        channel_xs = [RULES.met1_width // 2 + index * pitch for index in range(len(self.crossing))]
        # The last channel wire keeps a met1 space from the rails, which start a well enclosure into the tier.
        edge = 0
        if channel_xs:
            edge = channel_xs[-1] + RULES.met1_width // 2 + RULES.met1_space - RULES.nwell_tap_enclosure
        self.tiers = [Tier(index, pieces, len(channel_xs)) for index, pieces in enumerate(arrangement)]
        for tier in self.tiers:
            tier.place_columns(channel_xs, edge)
        self.align_outputs()
        for tier in self.tiers:
            pinned = [port for port in self.signal if self.pin_tier[port] == tier.index]
            tier.tracks, tier.track_count = assign_tracks(tier.net_spans(self.crossing, pinned))
        self.track_count = max(tier.track_count for tier in self.tiers)
        self.rows = self.place_rows()
        for tier in self.tiers:
            tier.locate(self.rows)

        # Rails of one supply in more than one tier are joined on met2 right of the rows.
        ends = (("vss", "ptap"), ("vin", "ntap"))
        self.rails = sorted({(net, tier.y(key)) for tier in self.tiers for net, key in ends})
        self.left = self.tiers[0].extent[0]
        self.right = max(tier.extent[1] for tier in self.tiers)
        self.joins = {}
        for net in SUPPLIES:
            if sum(1 for rail, _ in self.rails if rail == net) > 1:
                self.joins[net] = self.right + pitch // 2 + len(self.joins) * pitch
        if self.joins:
            self.right = max(self.joins.values()) + pitch // 2
        self.top = max(max(tier.y("top"), tier.y(0)) for tier in self.tiers)

    def align_outputs(self):
        """Output stages in tiers of their own start at one x, so that ck's and ckb's drivers mirror each other.
        The sections of the stage before them may differ by a finger where its count is odd, so a tier with the
        narrower section moves right by the difference."""
        outputs = self.tiers[1:]
        if not outputs:
            return
        starts = [tier.xs[tier.offsets[-1]] for tier in outputs]
        for tier, start in zip(outputs, starts):
            shift = max(starts) - start
            tier.xs = tier.xs[:tier.first] + [x + shift for x in tier.xs[tier.first:]]

    def islands(self, row):
        return [island for tier in self.tiers for island in tier.islands(row)]

    def place_rows(self):
        """Heights in a tier's own frame, the same for every tier."""
        upper = [nanometres(island.size.w) for island in self.islands("upper")]
        lower = [nanometres(island.size.w) for island in self.islands("lower")]
        gate_rows = {island.gate_row for island in self.islands("lower")}
        rows = {}
        rows["ptap_bottom"] = RULES.implant_enclosure
        rows["ptap"] = rows["ptap_bottom"] + RULES.tap_height // 2
        rows["ndiff_bottom"] = rows["ptap_bottom"] + RULES.tap_height + RULES.diff_space
        reach = RULES.via // 2 + RULES.via_end_enclosure
        two_tracks = 2 * reach + RULES.met2_pitch
        # Row tracks sit over the narrowest island that they serve, or as near it as the row allows,
        # and the straps reach out to them. A row is at least as high as its two tracks need.
        tracked = [nanometres(island.size.w) for island in self.islands("lower") if {"k", "vin"} & set(island.nets)]
        rows["ndiff_top"] = rows["ndiff_bottom"] + max(lower + [two_tracks] * bool(tracked))
        rows["nrow"] = rows["ndiff_bottom"] + snap(min(lower) // 2)
        middle = snap(min(tracked or lower) // 2)
        rows["vin_track"] = rows["ndiff_bottom"] + max(reach, middle - RULES.met2_pitch // 2)
        rows["k_track"] = rows["vin_track"] + RULES.met2_pitch
        rows["npc1"] = rows["ndiff_top"] + RULES.poly_contact_ndiff_space + RULES.licon // 2
        rows["npc2"] = rows["npc1"] + (RULES.licon + RULES.li_space if "npc2" in gate_rows else 0)

        # The band's tracks keep a met2 pitch clear of the gate rows, and the two nitride cuts stay apart.
        clearance = RULES.licon // 2 + RULES.npc_enclosure + RULES.met2_width // 2
        for index in range(self.track_count):
            rows["track%d" % index] = rows["npc2"] + clearance + index * RULES.met2_pitch
        last_track = rows["npc2"] + clearance + (self.track_count - 1) * RULES.met2_pitch
        cuts_apart = 2 * (RULES.licon // 2 + RULES.npc_enclosure) + RULES.npc_space
        rows["pc2"] = max(last_track + clearance, rows["npc2"] + cuts_apart)
        rows["pc1"] = rows["pc2"] + RULES.licon + RULES.li_space
        rows["pdiff_bottom"] = rows["pc1"] + RULES.licon // 2 + RULES.poly_contact_pdiff_space
        rows["pdiff_top"] = rows["pdiff_bottom"] + max(upper + [two_tracks])
        rows["prow"] = rows["pdiff_top"] - snap(min(upper) // 2)
        rows["m_track"] = min(rows["pdiff_top"] - reach, rows["prow"] + RULES.met2_pitch // 2)
        rows["vss_track"] = rows["m_track"] - RULES.met2_pitch
        rows["ntap_bottom"] = rows["pdiff_top"] + RULES.diff_space
        rows["ntap"] = rows["ntap_bottom"] + RULES.tap_height // 2
        rows["top"] = rows["ntap_bottom"] + RULES.tap_height + RULES.nwell_tap_enclosure
        return rows

    def draw(self, name="kick_ring"):
        self.design = laygo2.object.database.Design(name=name, libname="kumo_kick")
        self.library = sky130.templates()
        routed = ["ptap", "vin_track", "nrow", "k_track", "npc1", "npc2", "pc2", "pc1", "vss_track", "prow", "m_track",
                  "ntap", "ndiff_bottom", "pdiff_top"] + ["track%d" % index for index in range(self.track_count)]
        row_values = sorted({tier.y(key) for tier in self.tiers for key in routed})
        size = (self.right + RULES.nwell_tap_enclosure, self.top + 1)
        for tier in self.tiers:
            pinned = [port for port in self.signal if self.pin_tier[port] == tier.index]
            tier.draw(self.design, self.library, row_values, size, self.crossing, pinned)
        self.draw_channel()
        self.draw_joins()
        self.draw_wells_and_rails()
        return self.design

    def draw_channel(self):
        """Each net of more than one tier on a met1 wire from its lowest landing to its highest."""
        metal = self.tiers[0].grids["met1_met2"]
        for net, column in self.crossing.items():
            rows = [tier.row(tier.landing(net)) for tier in self.tiers if tier.landing(net)]
            self.design.route(metal, mn=[[column, min(rows)], [column, max(rows)]])
            for row in rows:
                self.design.via(metal, mn=[column, row])

    def draw_joins(self):
        end = RULES.via // 2 + RULES.via_end_enclosure
        for net, x in self.joins.items():
            ys = [y for rail, y in self.rails if rail == net]
            self.design.append(rect("met2", x - RULES.met2_width // 2, min(ys) - end,
                                    x + RULES.met2_width // 2, max(ys) + end))
            for y in ys:
                via = self.library["via1"].generate(name="join_%s_%d" % (net, y))
                via.xy = [x, y]
                self.design.append(via)

    def draw_wells_and_rails(self):
        design, left, right = self.design, self.left, self.right
        for net, y in self.rails:
            kind = "ptap" if net == "vss" else "ntap"
            tap = self.library[kind].generate(name="tap_%s_%d" % (net, y), params={"length": right - left})
            tap.xy = [left, y - RULES.tap_height // 2]
            design.append(tap)
        bottom = self.tiers[0]
        for net, key in (("vss", "ptap"), ("vin", "ntap")):
            low = bottom.y(key) - RULES.tap_height // 2
            design.append(laygo2.object.physical.Pin(
                xy=[[left, low], [bottom.xs[bottom.first + 2], low + RULES.tap_height]],
                layer=["met1", "pin"], netname=net, name=net))

        # Implant and well strips merge the islands' own layers across the gaps between them.
        implant, well, lvtn = RULES.implant_enclosure, RULES.nwell_tap_enclosure, RULES.lvtn_enclosure
        reach = RULES.licon // 2 + RULES.npc_enclosure
        rows = self.rows
        ntap_top = rows["ntap_bottom"] + RULES.tap_height
        lowest = rows["ndiff_top"] + RULES.nwell_ndiff_space
        highest = rows["pdiff_bottom"] - RULES.nwell_pdiff_enclosure
        nwell_bottom = snap((lowest + highest) / 2)
        lower_split = rows["ptap_bottom"] + RULES.tap_height + snap(RULES.diff_space // 2)
        upper_split = rows["pdiff_top"] + snap(RULES.diff_space // 2)
        strips = [
            ("nwell", well, nwell_bottom, ntap_top + well),
            ("psdm", implant, 0, lower_split),
            ("nsdm", implant, lower_split, rows["ndiff_top"] + implant),
            ("psdm", implant, rows["pdiff_bottom"] - implant, upper_split),
            ("nsdm", implant, upper_split, ntap_top + implant),
            ("lvtn", implant, rows["ndiff_bottom"] - lvtn, rows["pdiff_top"] + lvtn),
            ("npc", 0, rows["npc1"] - reach, rows["npc2"] + reach),
            ("npc", 0, rows["pc2"] - reach, rows["pc1"] + reach),
        ]
        for tier in self.tiers:
            for layer, enclosure, low, high in strips:
                design.append(rect(layer, left - enclosure, tier.y(low), right + enclosure, tier.y(high)))
