"""Ring oscillator model on the device tables.

The model reads the stages of a rendered kick_ring netlist and solves each stage's DC transfer
from the device tables. A ring starts when the small-signal gain of a stage at the ring's
equilibrium exceeds 1/cos(pi/N), and its nodes then swing between the outer two-cycle of the
stage transfer, which the buffer stages carry to ck. The minimum supply of a corner is the lowest
VIN from which up to 200 mV the ring starts and ck swings at least 0.90 of VIN. The clock
frequency and the input current come from a backward-Euler run of the whole cell on the same
tables, with node capacitances from the tables' gate and drain capacitances.
"""

import math
import re
import weakref
from dataclasses import dataclass, field

import numpy as np

from .circuit import Circuit, ConvergenceError, StackedDevice, Transistor

SUPPLIES = ("vin", "vss")
SWING_MIN = 0.90
NOMINAL = 0.20

# supply grid of the minimum-supply scan, and the refinement steps between its points
SUPPLY_LOW = 0.03
SUPPLY_HIGH = 0.40
SUPPLY_STEP = 0.005
REFINE_STEPS = 6

# two-cycle iterations of the stage transfer
CYCLE_ITERATIONS = 40

# transient: rising edges of ck to run for, and the edges averaged for frequency and current
EDGES = 5
AVERAGED_EDGES = 3
TRANSIENT_STEPS = 60000

# A run without its EDGES-th rising edge by the ring bench's cap has no clock, as that bench
# reads it: ten periods of the slowest corner's 2.2 ms clock at 200 mV, scaled with VIN by the
# slower of a 36 mV and a 60 mV subthreshold slope. The step stays under a 200th of the cap.
# A run also ends without a clock once ring node n0 has risen RING_EDGES times, because a
# buffer that misses so many of the ring's edges swings short of half of VIN.
CAP_PERIODS = 10
CAP_PERIOD_S = 2.2e-3
CAP_STEPS = 200
RING_EDGES = 3 * EDGES

# bisection steps of the timed swing, where it falls short at the static minimum supply
TIMED_STEPS = 5


class ModelError(ValueError):
    pass


class NoClock(ConvergenceError):
    """A timed run whose clock gave too few rising edges, by the cap or while the ring ran on."""


def time_cap(supply):
    scale = max((supply / NOMINAL) * math.exp((NOMINAL - supply) / slope) for slope in (0.036, 0.060))
    return CAP_PERIODS * CAP_PERIOD_S * scale


@dataclass
class Stage:
    name: str
    input: str
    output: str
    transistors: list


@dataclass
class RingNetlist:
    ring: list
    buffer: list
    transistors: list = field(default_factory=list)

    @property
    def count(self):
        return len(self.ring)


INSTANCE = re.compile(r"^X(\S+?)_([A-Za-z0-9]+)_(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$")


def _microns(value, kit):
    return round(float(value) / kit.size_scale, 6)


def parse(text, kit):
    """The stages of a rendered kick_ring netlist, with parallel fingers merged into one device."""
    parts = {}
    order = []
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        match = INSTANCE.match(line)
        if not match:
            raise ModelError("cannot read the instance line %r" % line)
        stage, part, _, drain, gate, source, body, model, rest = match.groups()
        values = dict(word.split("=", 1) for word in rest.split())
        if model == kit.nmos.name:
            kind = "nmos"
        elif model == kit.pmos.name:
            kind = "pmos"
        else:
            raise ModelError("%s is no device of kit %s" % (model, kit.name))
        if "w" not in values or "l" not in values:
            raise ModelError("instance line %r has no w and l" % line)
        key = (stage, part)
        device = (kind, _microns(values["w"], kit), _microns(values["l"], kit), drain, gate, source, body)
        if key not in parts:
            parts[key] = [device, 0]
            order.append(key)
        elif parts[key][0] != device:
            raise ModelError("the fingers of %s_%s differ" % key)
        parts[key][1] += 1

    # The tables hold one finger width per kind, so a finger of another width counts as its
    # share of table fingers.
    stages = {}
    for stage, part in order:
        device, count = parts[(stage, part)]
        kind, width, length, drain, gate, source, body = device
        table_width = kit.table_widths[kind]
        if not math.isclose(width, table_width, rel_tol=1e-9):
            count, width = count * width / table_width, table_width
        stages.setdefault(stage, []).append(
            Transistor("%s_%s" % (stage, part), kind, width, length, count, drain, gate, source, body))
    ring = sorted((name for name in stages if re.fullmatch(r"s\d+", name)), key=lambda name: int(name[1:]))
    if not ring:
        raise ModelError("the netlist holds no ring stage")
    buffer = [name for name in stages if not re.fullmatch(r"s\d+", name)]
    stages = {name: _merge_stacks(transistors) for name, transistors in stages.items()}
    return RingNetlist([_stage(name, stages[name]) for name in ring],
                       [_stage(name, stages[name]) for name in buffer],
                       [transistor for name in stages for transistor in stages[name]])


def _merge_stacks(transistors):
    """Series chains of equal devices on one gate, joined at inner nodes that nothing else
    touches, become one device with a stack count."""
    transistors = list(transistors)
    while True:
        for node in {t.drain for t in transistors} | {t.source for t in transistors}:
            ends = [t for t in transistors if node in (t.drain, t.source)]
            if len(ends) != 2 or any(t.gate == node or t.body == node for t in transistors) or node in SUPPLIES:
                continue
            upper, lower = (ends if ends[0].source == node else ends[::-1])
            if upper.source != node or lower.drain != node:
                continue
            if (upper.kind, upper.width, upper.length, upper.count, upper.gate, upper.body) != \
                    (lower.kind, lower.width, lower.length, lower.count, lower.gate, lower.body):
                continue
            merged = Transistor(upper.name, upper.kind, upper.width, upper.length, upper.count,
                                upper.drain, upper.gate, lower.source, upper.body, upper.stack + lower.stack)
            transistors = [merged if t is upper else t for t in transistors if t is not lower]
            break
        else:
            return transistors


def _stage(name, transistors):
    inner = {node for t in transistors for node in (t.drain, t.source) if node.startswith(name + "_")}
    outputs = {t.drain for t in transistors} | {t.source for t in transistors}
    outputs -= inner | set(SUPPLIES)
    if len(outputs) != 1:
        raise ModelError("stage %s drives %s, not one output" % (name, sorted(outputs) or "nothing"))
    output = outputs.pop()
    inputs = {t.gate for t in transistors} - inner - set(SUPPLIES) - {output}
    if len(inputs) != 1:
        raise ModelError("stage %s has inputs %s, not one" % (name, sorted(inputs) or "none"))
    return Stage(name, inputs.pop(), output, transistors)


def _renamed(transistors, names):
    def rename(node):
        return names.get(node, node)

    return [Transistor(t.name, t.kind, t.width, t.length, t.count,
                       rename(t.drain), rename(t.gate), rename(t.source), rename(t.body), t.stack)
            for t in transistors]


# table devices of each corner's tables, kept as long as the tables are
_DEVICES = weakref.WeakKeyDictionary()


def table_models(corner_tables):
    """The device of one finger, or of one finger of a stack, from a corner's tables. The devices
    are kept with the tables, because a stack is solved on the whole table grid, which takes
    seconds, and every stage model and timed run asks for it again."""
    cache = _DEVICES.setdefault(corner_tables, {})

    def models(kind, length, width, stack=1):
        key = (kind, length, width, stack)
        if key not in cache:
            device = corner_tables.device(kind, length, width)
            cache[key] = device if stack == 1 else StackedDevice(device, stack)
        return cache[key]

    return models


class StageModel:
    """DC transfer of one stage at one corner, for a batch of supplies."""

    def __init__(self, stage, models):
        self.stage = stage
        transistors = _renamed(stage.transistors, {stage.input: "a", stage.output: "y"})
        self.open = Circuit(transistors, ("vin", "vss", "a"), models)
        self.tied = Circuit(_renamed(transistors, {"a": "y"}), ("vin", "vss"), models)
        self.output = self.open.free.index("y")

    def _guess(self, circuit, supply, output):
        guess = np.empty((supply.size, len(circuit.free)))
        for column, node in enumerate(circuit.free):
            guess[:, column] = output if node == "y" else supply / 2
        return guess

    def transfer(self, supply, inputs):
        """Output for each pair of supply and input."""
        supply = np.asarray(supply, dtype=float)
        inputs = np.broadcast_to(np.asarray(inputs, dtype=float), supply.shape)
        fixed = np.stack([supply, np.zeros_like(supply), inputs], axis=1)
        voltages = self.open.solve(fixed, self._guess(self.open, supply, supply - inputs))
        return voltages[:, self.open.position("y")]

    def equilibrium(self, supply):
        """The stage's output where it equals its input, and the small-signal gain there."""
        supply = np.asarray(supply, dtype=float)
        fixed = np.stack([supply, np.zeros_like(supply)], axis=1)
        tied = self.tied.solve(fixed, self._guess(self.tied, supply, supply / 2))
        level = tied[:, self.tied.position("y")]
        voltages = np.empty((supply.size, len(self.open.nodes)))
        voltages[:, :3] = np.stack([supply, np.zeros_like(supply), level], axis=1)
        for node in self.open.free:
            voltages[:, self.open.position(node)] = tied[:, self.tied.position(node)]
        gain = self.open.sensitivity(voltages)[:, self.output, 2]
        return level, gain


@dataclass
class CornerFigures:
    corner: str
    minimum_supply: float
    swing_frac: float = math.nan
    freq_khz: float = math.nan
    iin_na: float = math.nan


class RingModel:
    """The ring of one netlist at one corner."""

    def __init__(self, netlist, tables, corner):
        self.netlist = netlist
        self.corner = corner
        self.tables = tables
        self.models = table_models(tables)
        self.ring = StageModel(netlist.ring[0], self.models)
        if any(_shape(stage) != _shape(netlist.ring[0]) for stage in netlist.ring[1:]):
            raise ModelError("the ring stages are not all alike")
        self.buffer = [StageModel(stage, self.models) for stage in _buffer_chain(netlist)]
        self.threshold = 1 / math.cos(math.pi / netlist.count)

    def starts(self, supply):
        _, gain = self.ring.equilibrium(supply)
        # a positive slope is the middle branch of a hysteresis loop, which no equilibrium can hold
        return (gain < -self.threshold) | (gain > 0), gain

    def levels(self, supply):
        """Low and high levels of the ring nodes once the ring runs."""
        supply = np.asarray(supply, dtype=float)
        low = np.zeros_like(supply)
        high = self.ring.transfer(supply, low)
        for _ in range(CYCLE_ITERATIONS):
            new_low = self.ring.transfer(supply, high)
            new_high = self.ring.transfer(supply, new_low)
            change = np.max(np.abs(np.concatenate([new_low - low, new_high - high])))
            low, high = new_low, new_high
            if change < 1e-6:
                break
        return low, high

    def clock_swing(self, supply):
        """Swing of ck as a share of VIN, and whether the ring starts, for each supply."""
        supply = np.asarray(supply, dtype=float)
        starts, gain = self.starts(supply)
        low, high = self.levels(supply)
        for stage in self.buffer:
            low, high = stage.transfer(supply, high), stage.transfer(supply, low)
        swing = np.abs(high - low) / supply
        return np.where(starts, swing, 0.0), starts, gain

    def passes(self, supply):
        swing, starts, _ = self.clock_swing(supply)
        return starts & (swing >= SWING_MIN)

    def minimum_supply(self):
        """The lowest VIN from which the ring passes at every supply up to 200 mV, or above 200 mV
        the lowest from which it passes up to 400 mV; infinite where no such VIN is on the scan."""
        grid = np.round(np.arange(SUPPLY_LOW, SUPPLY_HIGH + SUPPLY_STEP / 2, SUPPLY_STEP), 6)
        passing = self.passes(grid)
        top = int(np.searchsorted(grid, NOMINAL))
        if not passing[top]:
            top = len(grid) - 1
            if not passing[top]:
                return math.inf
        lowest = top
        while lowest > 0 and passing[lowest - 1]:
            lowest -= 1
        if lowest == 0:
            return float(grid[0])
        failing, passing_supply = grid[lowest - 1], grid[lowest]

        # Every midpoint that the halvings could try is judged in one batch, and the halvings then
        # walk them. A point that passes sends the walk to the lower half of its bracket.
        brackets, levels = [(failing, passing_supply)], []
        for _ in range(REFINE_STEPS):
            levels.append([(low + high) / 2 for low, high in brackets])
            brackets = [half for (low, high), middle in zip(brackets, levels[-1])
                        for half in ((low, middle), (middle, high))]
        judged = iter(self.passes(np.array([middle for level in levels for middle in level])))
        verdicts = [[next(judged) for _ in level] for level in levels]
        place = 0
        for level, verdict in zip(levels, verdicts):
            if verdict[place]:
                passing_supply = level[place]
                place = 2 * place
            else:
                failing = level[place]
                place = 2 * place + 1
        return float(passing_supply)

    def timed_minimum_supply(self, clock_load, static=None):
        """The minimum supply with the swing of a timed run as well. It is the static minimum
        supply unless a buffer too weak for its load swings short there, and then the lowest
        VIN above it at which the timed swing reaches 0.90, found by bisection.

        The bracket runs from the static minimum to 200 mV, or from the higher of the two to
        400 mV where the swing still falls short at 200 mV. After TIMED_STEPS = 5 halvings the
        search returns the passing end, which lies at most a 32nd of the bracket above the supply
        where the swing reaches 0.90. That is 3.75 mV for a static minimum of 80 mV and 6.25 mV
        between 200 and 400 mV, and the tolerance of the ring acceptance has to allow for it."""
        static = self.minimum_supply() if static is None else static
        bisection = self.timed_bisection(static)
        try:
            supply = next(bisection)
            while True:
                try:
                    swings = run_cell(self.netlist, self.tables, supply, clock_load)[1] >= SWING_MIN
                except NoClock:
                    swings = False
                supply = bisection.send(swings)
        except StopIteration as end:
            return end.value

    def timed_bisection(self, static):
        """The bisection of timed_minimum_supply as a generator. It yields each supply whose timed
        swing it needs, is sent whether ck swings 0.90 of VIN there, and returns the minimum supply,
        so that the timed runs of several corners can be made side by side."""
        if math.isinf(static):
            return static
        if (yield static):
            return static
        failing, passing = static, max(static, NOMINAL)
        if not (yield passing):
            failing, passing = passing, SUPPLY_HIGH
            if not (yield passing):
                return math.inf
        for _ in range(TIMED_STEPS):
            middle = (failing + passing) / 2
            if (yield middle):
                passing = middle
            else:
                failing = middle
        return float(passing)


def timed_minimum_supplies(models, clock_load):
    """timed_minimum_supply of the ring models of one netlist at several corners. The bisections
    go on side by side, and the timed runs that they ask for in each round run as one batch. A
    corner whose model fails stops there, and once the others are done the error of the first
    such corner is raised, as a loop over the corners would raise it."""
    found, failed, asked = {}, {}, {}
    for number, model in enumerate(models):
        try:
            bisection = model.timed_bisection(model.minimum_supply())
            asked[number] = (bisection, next(bisection))
        except StopIteration as end:
            found[number] = end.value
        except ConvergenceError as error:
            failed[number] = error

    while asked:
        order = list(asked)
        outcomes = run_cells(models[order[0]].netlist, [models[number].tables for number in order],
                             [asked[number][1] for number in order], clock_load)
        for number, outcome in zip(order, outcomes):
            bisection, _ = asked.pop(number)
            if isinstance(outcome, NoClock):
                outcome = (0.0, 0.0, 0.0)
            if isinstance(outcome, ConvergenceError):
                failed[number] = outcome
                continue
            try:
                asked[number] = (bisection, bisection.send(outcome[1] >= SWING_MIN))
            except StopIteration as end:
                found[number] = end.value
    if failed:
        raise failed[min(failed)]
    return [found[number] for number in range(len(models))]


def _shape(stage):
    return sorted((t.kind, t.width, t.length, t.count, t.stack) for t in stage.transistors)


def _buffer_chain(netlist):
    """Buffer stages in order from the ring node that feeds them to ck."""
    by_input = {stage.input: stage for stage in netlist.buffer}
    ring_nodes = {stage.output for stage in netlist.ring}
    chain = []
    node = next((stage.input for stage in netlist.buffer if stage.input in ring_nodes), None)

    # A garbled netlist may lead the buffer back into itself, so the walk passes no stage twice.
    for _ in netlist.buffer:
        if node not in by_input or node == "ck":
            break
        stage = by_input[node]
        chain.append(stage)
        node = stage.output
    if node != "ck":
        raise ModelError("no chain of buffer stages runs from the ring to ck")
    return chain


def _capacitance_matrix(circuit, models, supply, loads):
    """Capacitance matrix of the free nodes: each device's gate and drain capacitance on its own
    nodes, the coupling between its gate and drain, all taken at half the supply, and the loads.
    The source side of a device takes the drain capacitance, which holds for the inner nodes of
    a Schmitt stage."""
    position = {node: index for index, node in enumerate(circuit.free)}
    matrix = np.zeros((len(position), len(position)))
    for t in circuit.transistors:
        device = models(t.kind, t.length, t.width, t.stack)
        gate, drain, coupling = (float(value) * t.count for value in device.capacitance(supply / 2, supply / 2, 0.0))
        if t.gate in position:
            matrix[position[t.gate], position[t.gate]] += gate
        for node in (t.drain, t.source):
            if node in position:
                matrix[position[node], position[node]] += drain
        if t.gate in position and t.drain in position:
            matrix[position[t.gate], position[t.drain]] -= coupling
            matrix[position[t.drain], position[t.gate]] -= coupling
    for node, load in loads.items():
        if node not in position:
            raise ModelError("the load node %s is not in the cell" % node)
        matrix[position[node], position[node]] += load
    return matrix


class _EdgeCounter:
    """Rising crossings of one node through a level, found step by step, up to a count of them or
    a time cap."""

    def __init__(self, position, level, edges, cap=math.inf):
        self.position, self.level, self.edges, self.cap = position, level, edges, cap
        self.times = []
        self.last = None

    def __call__(self, time, voltages):
        value = voltages[self.position]
        if self.last is not None:
            last_time, last_value = self.last
            if last_value < self.level <= value:
                self.times.append(last_time + (time - last_time) * (self.level - last_value) / (value - last_value))
        self.last = (time, value)
        return len(self.times) >= self.edges or time >= self.cap


class _ClockStop:
    """Stops a run at the clock's edges or its cap, or once the ring has run on without it."""

    def __init__(self, clock, ring=None):
        self.clock, self.ring = clock, ring
        self.times = clock.times

    def __call__(self, time, voltages):
        done = self.clock(time, voltages)
        if self.ring is not None:
            done = self.ring(time, voltages) or done
        return done


def _cell_transients(netlist, corner_tables, supplies, clock_load, edge_node):
    """Backward-Euler runs of the whole cell, one for each pair of corner tables and supply, side
    by side, each from alternate levels on the ring up to the EDGES-th rising edge of edge_node.
    Returns the circuit, and for each run its models, its table set in the circuit and either
    (times, history, edge times) or the ConvergenceError that stopped it."""
    supplies = np.asarray(supplies, dtype=float)
    numbers, table_sets = {}, []
    for tables in corner_tables:
        if id(tables) not in numbers:
            numbers[id(tables)] = len(table_sets)
            table_sets.append(tables)
    sets = np.array([numbers[id(tables)] for tables in corner_tables], dtype=np.intp)
    models = [table_models(tables) for tables in table_sets]
    circuit = Circuit(netlist.transistors, SUPPLIES, models)
    loads = {"ck": clock_load, "ckb": clock_load}
    capacitance = np.array([_capacitance_matrix(circuit, models[table_set], supply, loads)
                            for table_set, supply in zip(sets, supplies)])

    # alternate levels on the ring and the buffer, inner nodes solved to match
    patterns = []
    for supply in supplies:
        pattern = {stage.output: (supply if index % 2 else 0.0) for index, stage in enumerate(netlist.ring)}
        for stage in _buffer_chain(netlist) + [stage for stage in netlist.buffer if stage.input == "ck"]:
            pattern[stage.output] = supply - pattern[stage.input]
        patterns.append(pattern)
    starts = np.array([[pattern.get(node, supply / 2) for node in circuit.free]
                       for supply, pattern in zip(supplies, patterns)])
    inner = [node for node in circuit.free if node not in patterns[0]]
    settled = np.ones(len(supplies), dtype=bool)
    if inner:
        held = Circuit(netlist.transistors, SUPPLIES + tuple(patterns[0]), models)
        fixed = np.array([[supply, 0.0] + list(pattern.values()) for supply, pattern in zip(supplies, patterns)])
        solved, settled = held.solve_points(fixed, supplies[:, None] / 2 * np.ones(len(held.free)), sets)
        for node in inner:
            starts[:, circuit.free.index(node)] = solved[:, held.position(node)]

    caps = np.array([time_cap(supply) for supply in supplies])
    ring_node = "n0" if edge_node != "n0" and "n0" in circuit.free else None
    counters = [_ClockStop(_EdgeCounter(circuit.position(edge_node), supply / 2, EDGES, cap),
                           _EdgeCounter(circuit.position(ring_node), supply / 2, RING_EDGES) if ring_node else None)
                for supply, cap in zip(supplies, caps)]
    going = np.flatnonzero(settled)
    ended = iter(circuit.transients(np.stack([supplies, np.zeros_like(supplies)], axis=1)[going], starts[going],
                                    capacitance[going], [counters[run] for run in going], first_step=1e-9,
                                    largest_change=supplies[going] / 12, steps=TRANSIENT_STEPS, sets=sets[going],
                                    largest_step=caps[going] / CAP_STEPS))
    runs = []
    for run, table_set in enumerate(sets):
        if not settled[run]:
            # the error that solving this start alone gives
            outcome = ConvergenceError("the operating point of 1 of 1 points did not converge")
        else:
            outcome = next(ended)
            if not isinstance(outcome, ConvergenceError):
                if len(counters[run].times) < EDGES:
                    outcome = NoClock("%d of %d rising edges of %s in the %.3g s run at %.3g V"
                                      % (len(counters[run].times), EDGES, edge_node, outcome[0][-1], supplies[run]))
                else:
                    outcome = outcome + (counters[run].times,)
        runs.append((models[table_set], table_set, outcome))
    return circuit, runs


def _mean_current(netlist, circuit, models, times, history, window, counted, table_set=0):
    """Mean current from VIN over a window, of the whole cell or of the named stages alone."""
    if counted is not None:
        stages = {stage.name for stage in netlist.ring + netlist.buffer}
        unknown = sorted(set(counted) - stages)
        if unknown:
            raise ModelError("the cell has no stage %s" % ", ".join(unknown))
        part = Circuit([t for t in netlist.transistors if t.name.split("_")[0] in counted], SUPPLIES, models)
        history = history[:, [circuit.position(node) for node in part.nodes]]
        circuit, table_set = part, 0
    current, _ = circuit.evaluate(history[window], table_set)
    supplied = current[:, circuit.position("vin")]
    return np.trapezoid(supplied, times[window]) / (times[window][-1] - times[window][0])


def run_cell(netlist, corner_tables, supply, clock_load, counted=None):
    """Clock frequency in kHz, swing of ck as a share of VIN and mean input current in nA of the
    whole cell, from a backward-Euler run that starts from alternate levels on the ring. With
    counted, a list of stage names, the current is that of those stages alone."""
    figures = run_cells(netlist, [corner_tables], [supply], clock_load, counted)[0]
    if isinstance(figures, ConvergenceError):
        raise figures
    return figures


def run_cells(netlist, corner_tables, supplies, clock_load, counted=None):
    """run_cell for each pair of corner tables and supply, the runs made side by side. Returns the
    figures of each, or the ConvergenceError that stopped its run."""
    circuit, runs = _cell_transients(netlist, corner_tables, supplies, clock_load, "ck")
    found = []
    for supply, (models, table_set, outcome) in zip(supplies, runs):
        if isinstance(outcome, ConvergenceError):
            found.append(outcome)
            continue
        times, history, edges = outcome
        begin, end = edges[-1 - AVERAGED_EDGES], edges[-1]
        frequency = AVERAGED_EDGES / (end - begin)
        window = (times >= begin) & (times <= end)
        clock = history[window, circuit.position("ck")]
        mean_current = _mean_current(netlist, circuit, models, times, history, window, counted, table_set)
        found.append((frequency / 1e3, (clock.max() - clock.min()) / supply, mean_current * 1e9))
    return found


def ring_period(netlist, corner_tables, supply, node="n0", counted=None):
    """The frequency in Hz, one period of a ring node from one of its rising crossings of half
    the supply (times from 0, and the node's voltages), and the mean current in A of the counted
    stages, from the same run as run_cell with the edges counted on that node."""
    circuit, [(models, table_set, outcome)] = _cell_transients(netlist, [corner_tables], [supply], 0.0, node)
    if isinstance(outcome, ConvergenceError):
        raise outcome
    times, history, edges = outcome
    begin, end = edges[-1 - AVERAGED_EDGES], edges[-1]
    frequency = AVERAGED_EDGES / (end - begin)
    window = (times >= begin) & (times <= end)
    mean_current = _mean_current(netlist, circuit, models, times, history, window, counted, table_set)
    last = (times >= edges[-2]) & (times <= edges[-1])
    phase = np.concatenate([[0.0], times[last] - edges[-2], [edges[-1] - edges[-2]]])
    values = history[last, circuit.position(node)]
    values = np.concatenate([[supply / 2], values, [supply / 2]])
    return frequency, phase, values, mean_current
