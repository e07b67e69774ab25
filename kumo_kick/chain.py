"""Ring, buffer and pump of one corner on the tables, with the pump as the buffer's load.

A run of the ring model gives the clock frequency and one period of the ring node that feeds
the buffer. Every buffer stage is then stepped in time by backward Euler together with every pump
node, with that ring node following its period over and over. The clock levels are therefore the
ones the buffer holds while it sources the pumped charge, and the pump charges from those levels
and not from the unloaded swing.
"""

import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from . import netlist, pump, ring, switched
from .circuit import Circuit
from .kits import get_kit

VIN = 0.2

# The time step adapts so that no node moves more than LARGEST_CHANGE_V in one step, and never
# exceeds a period over STEPS_PER_PERIOD, so that the ring node's waveform is followed.
STEPS_PER_PERIOD = 30
LARGEST_CHANGE_V = 0.02
NEWTON_ITERATIONS = 40

# Envelope steps: at most this many periods and this many volts on any pump node at once, and
# only while the last two periods' moves differ by less than this share of the larger move.
ENVELOPE_PERIODS = 16
ENVELOPE_V = 0.03
ENVELOPE_SPREAD = 0.3
# Below this move per period the nodes have settled, and their noise no longer repeats.
ENVELOPE_SETTLED_V = 2e-4
LARGEST_UPDATE_V = 0.05
TOLERANCE_V = 1e-6

# the input-current row's averaging window
CURRENT_WINDOW_S = 1e-3

# Counts that end a run whose time has stopped advancing. A run steps one period per pass or
# skips ahead, and its last pass may end early at the stop.
SPARE_PERIODS = 2
# 20 ms SKY130 runs of the committed and acceptance designs at every corner tried 156 at most
TRIED_STEPS_PER_PERIOD = 3000


class ChainError(ValueError):
    pass


@dataclass
class Run:
    """One charging run: the times at the end of each substep and the node voltages there."""
    freq_hz: float
    times: np.ndarray
    ck: np.ndarray
    ckb: np.ndarray
    vcp: np.ndarray
    supply_a: np.ndarray
    ring_current_a: float
    trip_s: float

    def levels(self, start_s, stop_s):
        """Highest and lowest ck and ckb over a window, as the osc bench reads them."""
        inside = (self.times >= start_s) & (self.times <= stop_s)
        if not inside.any():
            raise ChainError("the run from 0 to %.4g s holds no point between %.4g and %.4g s"
                             % (self.times[-1], start_s, stop_s))
        ck, ckb = self.ck[inside], self.ckb[inside]
        return float(ck.max()), float(ck.min()), float(ckb.max()), float(ckb.min())

    def vcp_at(self, time):
        if not self.times[0] <= time <= self.times[-1] * (1 + 1e-9):
            raise ChainError("the run from 0 to %.4g s holds no point at %.4g s" % (self.times[-1], time))
        return float(np.interp(time, self.times, self.vcp))

    def mean_vcp(self, start_s, stop_s):
        """VCP averaged over time between two times of the run, by the trapezoid rule."""
        if not (self.times[0] <= start_s < stop_s <= self.times[-1] * (1 + 1e-9)):
            raise ChainError("the run from 0 to %.4g s does not hold %.4g to %.4g s" % (self.times[-1], start_s, stop_s))
        inside = (self.times > start_s) & (self.times < stop_s)
        times = np.concatenate([[start_s], self.times[inside], [stop_s]])
        levels = np.concatenate([[self.vcp_at(start_s)], self.vcp[inside], [self.vcp_at(min(stop_s, self.times[-1]))]])
        return float(np.sum(0.5 * (levels[1:] + levels[:-1]) * np.diff(times)) / (stop_s - start_s))

    def final_vcp(self):
        """VCP averaged over the run's last clock period."""
        end = self.times[-1]
        return self.mean_vcp(end - 1.0 / self.freq_hz, end)

    def first_time(self, level):
        """The first time VCP reaches level, by linear interpolation between points, or inf."""
        above = np.nonzero(self.vcp >= level)[0]
        if above.size == 0:
            return math.inf
        index = int(above[0])
        if index == 0:
            return float(self.times[0])
        before, after = self.vcp[index - 1], self.vcp[index]
        return float(self.times[index - 1] + (self.times[index] - self.times[index - 1]) * (level - before) / (after - before))

    def swing(self, start_s, stop_s, vin=VIN):
        """The smaller of the two phases' swings over a window, as a share of VIN."""
        ck_high, ck_low, ckb_high, ckb_low = self.levels(start_s, stop_s)
        return min(ck_high - ck_low, ckb_high - ckb_low) / vin

    def least_cycle_swing(self, skip_cycles, stop_s, vin=VIN):
        """The least swing of either phase over any single clock cycle, as a share of VIN, as
        the osc bench reads it. Cycles of 1/freq_hz run from t = 0, and those from cycle
        skip_cycles on that end by stop_s and by the end of the run count."""
        period = 1.0 / self.freq_hz
        end = min(stop_s, self.times[-1])
        swings = []
        for index in range(skip_cycles, int(end / period * (1 + 1e-9))):
            start, stop = index * period, (index + 1) * period

            # The envelope carries the run a whole period at a time with one point a period,
            # so we skip a cycle with a gap of half a period or more between the points over it.
            first = max(int(np.searchsorted(self.times, start, side="right")) - 1, 0)
            last = min(int(np.searchsorted(self.times, stop)), len(self.times) - 1)
            if np.diff(self.times[first:last + 1]).max(initial=0.0) >= period / 2:
                continue
            swings.append(self.swing(start, stop, vin))
        if not swings:
            raise ChainError("the run from 0 to %.4g s holds no stepped cycle of %.4g s from cycle %d up to %.4g s"
                             % (self.times[-1], period, skip_cycles, stop_s))
        return min(swings)

    def input_current_a(self):
        """The largest mean over any window of the row's length, from the start to the end of
        the run, of the whole cell's current with the pump's first element."""
        return largest_window_mean(self.times, self.supply_a, CURRENT_WINDOW_S) + self.ring_current_a


class _Trace:
    """The points of a run as it goes, and the first time VCP reaches the trip."""

    def __init__(self, voltages, trip_v, vcp):
        self.times, self.history, self.supplies = [0.0], [voltages.copy()], [0.0]
        self.trip_v, self.vcp = trip_v, vcp
        self.trip_s = math.inf

    def add(self, time, voltages, supply):
        before, level = self.history[-1][self.vcp], voltages[self.vcp]
        if self.trip_v is not None and math.isinf(self.trip_s) and level >= self.trip_v:
            last = self.times[-1]
            self.trip_s = last + (time - last) * (self.trip_v - before) / (level - before)
        self.times.append(time)
        self.history.append(voltages)
        self.supplies.append(supply)

    def run(self, chain):
        history = np.array(self.history)
        return Run(chain.freq_hz, np.array(self.times), history[:, chain.ck], history[:, chain.ckb],
                   history[:, chain.vcp], np.array(self.supplies), chain.ring_current_a, self.trip_s)


def largest_window_mean(times, values, window):
    """The largest mean of a piecewise-constant trace over any window of the given length. Each
    value holds from the time before it to its own time. A run shorter than the window gives
    the mean of the whole run."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise ChainError("a current trace needs matching times and values, two or more")
    if not np.all(np.diff(times) > 0):
        raise ChainError("the times of a current trace must rise")
    if not (np.all(np.isfinite(values)) and window > 0):
        raise ChainError("a current trace needs finite values and a positive window")
    charge = np.concatenate([[0.0], np.cumsum(values[1:] * np.diff(times))])
    if times[-1] - times[0] <= window:
        return float(charge[-1] / (times[-1] - times[0]))

    # the charge of the trace at any time, by its linear interpolation
    def charge_at(moments):
        return np.interp(moments, times, charge)

    # A window's mean is greatest with one of its ends on a sample time.
    starts = np.concatenate([times, times - window])
    starts = starts[(starts >= times[0]) & (starts <= times[-1] - window)]
    means = (charge_at(starts + window) - charge_at(starts)) / window
    return float(means.max())


def buffer_stages(parsed):
    """Every buffer stage of a parsed kick_ring, checked to end in ck and in ckb driven from ck."""
    outputs = {stage.output for stage in parsed.buffer}
    if "ck" not in outputs or not any(stage.input == "ck" and stage.output == "ckb" for stage in parsed.buffer):
        raise ChainError("kick_ring has no buffer stage driving ck, or none driving ckb from ck")
    return list(parsed.buffer)


@lru_cache(maxsize=64)
def ring_part(kit_name, ring_text, corner, vin=VIN, root=None):
    """The ring's frequency in Hz, one period of the ring node that feeds the buffer, and the
    current in A of the ring stages, for one rendered kick_ring at one corner. A ring that does
    not start, or whose run never carries an edge, gives a zero frequency."""
    kit = get_kit(kit_name)
    parsed = ring.parse(ring_text, kit)
    _, device_tables = pump.corner_tables(kit.name, corner, root)
    model = ring.RingModel(parsed, device_tables, corner)
    starts, _ = model.starts(np.array([vin]))
    if not starts[0]:
        return 0.0, None, None, 0.0
    feed = ring._buffer_chain(parsed)[0].input
    try:
        return ring.ring_period(parsed, device_tables, vin, feed, [stage.name for stage in parsed.ring])
    except ring.ConvergenceError:
        return 0.0, None, None, 0.0


class Chain:
    """kick_ring driving kick_pump at one corner."""

    def __init__(self, kit_name, ring_text, pump_sizes, corner, vin=VIN, root=None):
        self.kit = get_kit(kit_name)
        self.corner = corner
        self.vin = vin
        self.sizes = pump_sizes
        self.freq_hz, self.phase, self.feed_values, self.ring_current_a = ring_part(
            self.kit.name, ring_text, corner, vin, root)

        transfer_tables, device_tables = pump.corner_tables(self.kit.name, corner, root)
        models = ring.table_models(device_tables)
        parsed = ring.parse(ring_text, self.kit)
        stages = buffer_stages(parsed)
        self.feed = ring._buffer_chain(parsed)[0].input
        transistors = [t for stage in stages for t in stage.transistors]
        self.switched = pump_sizes.transfer in switched.STAGES

        # A switched pump's transistors join the buffer's in one circuit. A Dickson pump's
        # elements come from its transfer tables and are added to the buffer's equations.
        self.buffer_circuit = Circuit(transistors, ("vin", "vss", self.feed), models)
        if self.switched:
            self.pump = None
            self.circuit = Circuit(transistors + switched.transistors(self.kit, pump_sizes),
                                   ("vin", "vss", self.feed), models)
            self.free = list(self.circuit.free)
            self.stage_count = len(self.free)
            self.pump_nodes = switched.nodes(pump_sizes)
        else:
            self.pump = pump.Pump(self.kit, pump_sizes, transfer_tables, device_tables, vin)
            self.circuit = self.buffer_circuit
            self.stage_count = len(self.circuit.free)
            self.pump_nodes = ["p%d" % number for number in range(1, self.pump.stages + 1)] + ["vcp"]
            self.free = list(self.circuit.free) + self.pump_nodes
        self.stage_capacitance = ring._capacitance_matrix(self.circuit, models, vin, {})
        self._place_nodes()

    def _place_nodes(self):
        self.position = {node: index for index, node in enumerate(self.free)}
        self.ck = self.position["ck"]
        self.ckb = self.position["ckb"]
        self.vcp = self.position["vcp"]
        self.pump_index = np.array([self.position[node] for node in self.pump_nodes])

    @property
    def period_s(self):
        return self.phase[-1]

    def feed_at(self, time):
        return float(np.interp(time % self.period_s, self.phase, self.feed_values))

    def fixed_at(self, time):
        """VIN, ground and the ring node that feeds the buffer."""
        return np.array([self.vin, 0.0, self.feed_at(time)])

    def _couple(self, first, second, value):
        """Adds a capacitor between two free nodes, or from one free node to a fixed one."""
        matrix = self.capacitance
        for node in (first, second):
            if node is not None:
                matrix[node, node] += value
        if first is not None and second is not None:
            matrix[first, second] -= value
            matrix[second, first] -= value

    def _build_pump(self, load):
        size = len(self.free)
        self.capacitance = np.zeros((size, size))
        self.capacitance[:self.stage_count, :self.stage_count] = self.stage_capacitance
        if self.switched:
            for node, clock, value in switched.flying(self.kit, self.sizes):
                self._couple(self.position[node], self.position[clock], value)
            for node, value in switched.wells(self.kit, self.sizes).items():
                if node in self.position:
                    self._couple(self.position[node], None, value)
            self._couple(self.vcp, None, load.capacitance_f)
            return
        model = self.pump
        nodes = [None] + [self.position[node] for node in self.pump_nodes]
        for number in range(1, model.stages + 1):
            clock = self.ck if number % 2 == 1 else self.ckb
            self._couple(nodes[number], clock, model.flying_f)
        for number in range(1, model.stages + 2):
            # each element's device capacitance between its two nodes, and its well on the upper
            self._couple(nodes[number - 1], nodes[number], model.coupling_f)
            self._couple(nodes[number], None, model.well_f)
        self._couple(nodes[-1], None, load.capacitance_f)

    def _settle(self, fixed):
        """The buffer's nodes at rest with the feeding ring node at the given level."""
        guess = np.full((1, len(self.buffer_circuit.free)), self.vin / 2)
        solved = self.buffer_circuit.solve(fixed[None, :], guess)[0]
        return solved[len(fixed):]

    def run(self, load, stop_s, trip_v=None, stop_at_trip=False, after_trip_s=0.0, stepped_tail_s=0.0):
        """VCP and the clock levels from 0 V on the pump's nodes up to stop_s, or None where the
        ring gives no clock. A run that stops at the trip goes on for after_trip_s past it. The
        last stepped_tail_s of a run are stepped in full, so that a mean over a period there is
        taken on the waveform rather than on the envelope's one point a period.

        The run is stepped one clock period at a time. Once two periods in a row have moved the
        pump's nodes by nearly the same amounts, the nodes are carried forward along that
        envelope by a whole number of periods, at most ENVELOPE_V on any node and never across
        the trip, and stepping resumes at the same phase of the ring."""
        load.check()
        if not self.freq_hz > 0:
            return None
        self._build_pump(load)
        period = self.period_s
        pump_part = self.pump_index

        voltages = np.zeros(len(self.free))
        if self.buffer_circuit is not None:
            voltages[:len(self.buffer_circuit.free)] = self._settle(self.fixed_at(0.0))
        trace = _Trace(voltages, trip_v, self.vcp)
        time, step = 0.0, period / STEPS_PER_PERIOD / 100
        boundaries = [voltages.copy()]
        passes, most_passes = 0, math.ceil(stop_s / period) + SPARE_PERIODS
        while time < stop_s * (1 - 1e-12):
            passes += 1
            if passes > most_passes:
                raise ChainError("the chain run at %s stopped at %.4g s of %.4g s after %d passes of a period"
                                 % (self.corner, time, stop_s, most_passes))
            end = min(time + period, stop_s)
            voltages, step, mean_supply = self._periods(voltages, time, end, step, load.current_a, trace)
            time = end
            if stop_at_trip and math.isfinite(trace.trip_s):
                if time >= trace.trip_s + after_trip_s:
                    break
                continue
            boundaries.append(voltages.copy())
            if len(boundaries) < 3 or time > stop_s - stepped_tail_s:
                continue
            change = boundaries[-1][pump_part] - boundaries[-2][pump_part]
            earlier = boundaries[-2][pump_part] - boundaries[-3][pump_part]
            largest = np.abs(change).max()
            if largest == 0 or (np.abs(change - earlier).max() > ENVELOPE_SPREAD * largest
                                and largest > ENVELOPE_SETTLED_V):
                continue
            count = min(ENVELOPE_PERIODS, int(ENVELOPE_V / largest), int((stop_s - time) / period) - 1,
                        int((stop_s - stepped_tail_s - time) / period))
            rise = change[-1]
            if trip_v is not None and math.isinf(trace.trip_s) and rise > 0:
                count = min(count, int((trip_v - voltages[self.vcp]) / rise) - 1)
            if count < 2:
                continue
            for number in range(1, count + 1):
                carried = voltages.copy()
                carried[pump_part] += number * change
                trace.add(time + number * period, carried, mean_supply)
            voltages = voltages.copy()
            voltages[pump_part] += count * change
            time += count * period
            boundaries = [voltages.copy()]
        return trace.run(self)

    def _periods(self, voltages, time, end, step, load_current, trace):
        """Backward-Euler steps from time to end. Returns the voltages at end, the step to go on
        with and the mean supply current over the span."""
        largest = self.period_s / STEPS_PER_PERIOD
        smallest = largest * 1e-7
        start, charge = time, 0.0
        tried = 0
        while time < end * (1 - 1e-12):
            tried += 1
            if tried > TRIED_STEPS_PER_PERIOD:
                raise ChainError("the chain run at %s stopped at %.4g s after %d tried steps in one period"
                                 % (self.corner, time, TRIED_STEPS_PER_PERIOD))
            step = min(step, end - time)
            fixed = self.fixed_at(time + step)
            try:
                trial, supply = self._newton(voltages, fixed, step, load_current)
                change = np.abs(trial - voltages).max()
            except ChainError:
                change = math.inf
            if change > LARGEST_CHANGE_V:
                step /= 2
                if step < smallest:
                    raise ChainError("the time step collapsed at %.4g s at %s" % (time, self.corner))
                continue
            voltages = trial
            time += step
            charge += supply * step
            trace.add(time, voltages, supply)
            if change < LARGEST_CHANGE_V / 3:
                step = min(step * 1.5, largest)
        return voltages, step, charge / (end - start)

    def _newton(self, previous, fixed, step, load_current):
        voltages = previous.copy()
        stage_nodes = self.stage_count
        held = fixed[:len(self.circuit.fixed)]
        for _ in range(NEWTON_ITERATIONS):
            full = np.concatenate([held, voltages[:stage_nodes]])[None, :]
            device_current, device_slope = self.circuit.evaluate(full)
            free = self.circuit.free_index

            residual = self.capacitance @ (voltages - previous) / step
            jacobian = self.capacitance / step
            residual[:stage_nodes] += device_current[0, free]
            jacobian[:stage_nodes, :stage_nodes] += device_slope[0][np.ix_(free, free)]
            self._extra(voltages, fixed, residual, jacobian)
            residual[self.vcp] += load_current

            update = np.linalg.solve(jacobian, residual)
            update = np.clip(update, -LARGEST_UPDATE_V, LARGEST_UPDATE_V)
            voltages = voltages - update
            if np.abs(update).max() < TOLERANCE_V:
                break
        else:
            raise ChainError("a time step at %s did not converge" % self.corner)
        full = np.concatenate([held, voltages[:stage_nodes]])[None, :]
        device_current, _ = self.circuit.evaluate(full)
        supply = device_current[0, 0]
        if not self.switched:
            supply += self.pump.scale * float(self.pump.element.current(self.vin - voltages[stage_nodes]))
        return voltages, supply

    def _extra(self, voltages, fixed, residual, jacobian):
        """Adds the Dickson transfer elements from VIN through p1 to pN and on to VCP."""
        if self.switched:
            return
        stage_nodes = self.stage_count
        pump_voltages = voltages[stage_nodes:]
        below = np.concatenate([[self.vin], pump_voltages[:-1]])
        current, slope = self.pump.element.current_and_slope(below - pump_voltages)
        current, slope = self.pump.scale * current, self.pump.scale * slope
        for element in range(self.pump.stages + 1):
            upper = stage_nodes + element
            residual[upper] -= current[element]
            jacobian[upper, upper] += slope[element]
            if element > 0:
                lower = upper - 1
                residual[lower] += current[element]
                jacobian[lower, lower] += slope[element]
                jacobian[lower, upper] -= slope[element]
                jacobian[upper, lower] -= slope[element]


# The open-circuit run puts a light load on VCP, so that the output settles within the count
# of periods, and reads the mean of the last period against the one OPEN_CHECK_PERIODS before.
OPEN_LOAD_F = 1e-12
OPEN_PERIODS = 400
OPEN_CHECK_PERIODS = 10
OPEN_SETTLED_V = 5e-3


def open_circuit(model):
    """A switched pump's open-circuit output with the clock of its chain, or None where the
    ring gives no clock."""
    period = model.period_s
    run = model.run(pump.Load(OPEN_LOAD_F), OPEN_PERIODS * period, stepped_tail_s=(OPEN_CHECK_PERIODS + 2) * period)
    if run is None:
        return None
    end = run.times[-1]
    level = run.mean_vcp(end - period, end)
    before = run.mean_vcp(end - (OPEN_CHECK_PERIODS + 1) * period, end - OPEN_CHECK_PERIODS * period)
    if abs(level - before) > OPEN_SETTLED_V:
        raise ChainError("the open-circuit output at %s moved from %.4f to %.4f V over its last %d periods"
                         % (model.corner, before, level, OPEN_CHECK_PERIODS))
    return level


class ClockedPump(Chain):
    """A switched pump on ideal clocks of a given frequency and swing, ck starting low. Each
    clock node follows its square wave, with edges of EDGE_SHARE of a period, through a
    conductance far above any current of the pump."""

    EDGE_SHARE = 0.01
    SOURCE_S = 1e-3

    def __init__(self, kit_name, pump_sizes, corner, clock, vin=VIN, root=None):
        clock.check()
        self.kit = get_kit(kit_name)
        self.corner = corner
        self.vin = vin
        self.sizes = pump_sizes
        self.swing_v = clock.swing_v
        self.freq_hz = clock.freq_hz
        self.phase = np.array([0.0, 1.0 / clock.freq_hz])
        self.ring_current_a = 0.0
        _, device_tables = pump.corner_tables(self.kit.name, corner, root)
        models = ring.table_models(device_tables)
        self.switched = True
        self.pump = None
        self.buffer_circuit = None
        self.circuit = Circuit(switched.transistors(self.kit, pump_sizes), ("vin", "vss"), models)
        self.stage_count = len(self.circuit.free)
        self.free = list(self.circuit.free) + ["ck", "ckb"]
        self.stage_capacitance = ring._capacitance_matrix(self.circuit, models, vin, {})
        self.pump_nodes = switched.nodes(pump_sizes)
        self._place_nodes()
        period = self.period_s
        edge = self.EDGE_SHARE * period
        self.clock_times = np.array([0.0, edge / 2, period / 2 - edge / 2, period / 2 + edge / 2, period - edge / 2, period])
        self.clock_levels = np.array([0.5, 0.0, 0.0, 1.0, 1.0, 0.5]) * self.swing_v

    def fixed_at(self, time):
        ck = float(np.interp(time % self.period_s, self.clock_times, self.clock_levels))
        return np.array([self.vin, 0.0, ck, self.swing_v - ck])

    def _extra(self, voltages, fixed, residual, jacobian):
        for node, level in ((self.ck, fixed[2]), (self.ckb, fixed[3])):
            residual[node] += self.SOURCE_S * (voltages[node] - level)
            jacobian[node, node] += self.SOURCE_S


@dataclass(frozen=True)
class Prediction:
    corner: str
    freq_khz: float
    trip_ms: float
    vcp_v: float
    ck_high_v: float
    ck_low_v: float
    ckb_high_v: float
    ckb_low_v: float
    iin_na: float
    early_ms: float = math.inf


def predict(kit_name, ring_sizes, buffer_sizes, pump_sizes, corner, stop_s, window, trip_v=0.52, root=None, vin=VIN,
            early_v=0.45):
    """The model's figures of kick_ring driving kick_pump at one corner, with the hold capacitor
    and the 10 pF gate on VCP, from 0 V up to stop_s. The clock levels are read over
    window = (start_s, stop_s), VCP is the mean over the last clock period, and a run that never
    reaches trip_v gives an infinite trip_ms, and the same for early_v and early_ms. A ring that
    does not run gives a zero frequency, flat clocks and VCP at 0 V."""
    ring_text = netlist.render("kick_ring", kit_name, ring=ring_sizes, buffer=buffer_sizes)
    model = Chain(kit_name, ring_text, pump_sizes, corner, vin=vin, root=root)
    run = model.run(pump.chain_load(pump_sizes), stop_s, trip_v)
    if run is None:
        return Prediction(corner, 0.0, math.inf, 0.0, 0.0, 0.0, 0.0, 0.0, model.ring_current_a * 1e9)
    levels = run.levels(*window)
    return Prediction(corner, run.freq_hz / 1e3, run.trip_s * 1e3, run.final_vcp(), *levels,
                      run.input_current_a() * 1e9, run.first_time(early_v) * 1e3)
