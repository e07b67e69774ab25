"""Dickson pump model on the device and transfer tables.

The steady state comes from the stage equation: each stage gains the clock swing times
C/(C+Cp), less the forward drop of its transfer device and I/(f (C+Cp)). The drop is taken
at the mean current of the half period in which the device conducts, 2I plus what leaks back
in the other half. The charging of VCP from 0 V is stepped a half period at a time, with the
node charges moved through the transfer elements by backward Euler, so that the first-pulse
time carries the clock periods that charge must take through the stages.
"""

import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import netlist, switched, tables
from .kits import CORNERS, get_kit

# the gate of the start-up switch on VCP
GATE_LOAD_F = 10e-12

# Substeps of each half period grow by this ratio, so that the large current just after a
# clock edge is taken in short steps.
SUBSTEPS = 30
SUBSTEP_RATIO = 1.25
NEWTON_ITERATIONS = 6
LARGEST_UPDATE_V = 0.05

# the bias at which the device capacitances of a transfer element are read
CAPACITANCE_BIAS_V = 0.1


class PumpError(ValueError):
    pass


@dataclass(frozen=True)
class Clock:
    freq_hz: float
    swing_v: float

    def check(self):
        if not (math.isfinite(self.freq_hz) and self.freq_hz > 0):
            raise PumpError("the clock needs a positive frequency, not %r Hz" % self.freq_hz)
        if not (math.isfinite(self.swing_v) and self.swing_v >= 0):
            raise PumpError("the clock needs a swing of 0 V or more, not %r V" % self.swing_v)


@dataclass(frozen=True)
class Load:
    capacitance_f: float
    current_a: float = 0.0

    def check(self):
        if not (math.isfinite(self.capacitance_f) and self.capacitance_f > 0):
            raise PumpError("the load needs a positive capacitance, not %r F" % self.capacitance_f)
        if not (math.isfinite(self.current_a) and self.current_a >= 0):
            raise PumpError("the load current must be 0 A or more, not %r A" % self.current_a)


def chain_load(pump, leakage_a=0.0):
    """The hold capacitor and the 10 pF gate, with the leakage of what hangs on VCP."""
    return Load(pump.hold_pf * 1e-12 + GATE_LOAD_F, leakage_a)


def capacitor_area_um2(kit, pump):
    """Area of the flying and hold capacitors, at the kit's MIM density."""
    per_stage = 2 if pump.transfer in switched.STAGES else 1
    drawn = netlist.capacitance_pf(kit, pump.flying_pf)
    return (pump.stages * per_stage * drawn + pump.hold_pf) * 1e3 / kit.mim_density_ff_um2


class Pump:
    """One pump at one corner, from its sizes, its tables and the input voltage."""

    def __init__(self, kit, pump, transfer_tables, device_tables, vin, extra_node_f=0.0):
        if pump.transfer not in tables.TRANSFER_KINDS:
            raise PumpError("the model covers the transfer stages %s, not %s"
                            % (", ".join(tables.TRANSFER_KINDS), pump.transfer))
        self.kit = kit
        self.sizes = pump
        self.vin = vin
        self.stages = pump.stages
        kind = tables.TRANSFER_KINDS[pump.transfer]
        size = getattr(pump, kind)
        self.element = transfer_tables.element(pump.transfer, size.l)
        self.scale = size.total_w / self.element.width
        self.flying_f = netlist.capacitance_pf(kit, pump.flying_pf) * 1e-12

        # device capacitance between the two nodes of one element
        device = device_tables.device(kind, size.l)
        gate, drain, coupling = device.capacitance(CAPACITANCE_BIAS_V, CAPACITANCE_BIAS_V, 0.0)
        self.coupling_f = float(gate + drain - 2 * coupling) * size.total_w / device.width

        # the junction of each isolated p-well, which sits on the element's lower node
        if pump.transfer == "nmos_isolated":
            well = netlist.Geometry(kit).well(size)
            self.well_f = (well.area_um2 * kit.isolation_area_ff_um2 + well.perimeter_um * kit.isolation_perimeter_ff_um) * 1e-15
        else:
            self.well_f = 0.0

        # Adjacent nodes swing in opposite senses, so each coupling counts twice on a node
        # that swings and once beside VIN or VCP, which hold still.
        parasitic = np.full(self.stages, self.well_f + 4 * self.coupling_f + extra_node_f)
        parasitic[0] -= self.coupling_f
        parasitic[-1] -= self.coupling_f
        if self.stages == 1:
            parasitic[0] = self.well_f + 2 * self.coupling_f + extra_node_f
        self.parasitic_f = parasitic
        self.output_parasitic_f = self.well_f + self.coupling_f

    @property
    def ratio(self):
        """C/(C+Cp) of each pump node."""
        return self.flying_f / (self.flying_f + self.parasitic_f)

    def current(self, voltage):
        return self.scale * self.element.current(voltage)

    def forward_drop(self, current):
        """The voltages at which the element carries the given currents forward, by inverting the
        table's interpolation, which rises with the voltage."""
        current = np.asarray(current, dtype=float)
        shaped = np.arcsinh(np.maximum(current, 0.0) / (self.scale * tables.TRANSFER_SCALE))
        forward = self.element.voltages >= 0
        return np.interp(shaped, self.element._shaped[forward], self.element.voltages[forward])

    def leakage(self, reverse_v, series, duration):
        """The mean currents that flow back through elements reverse biased by reverse_v at the
        clock edge, over the duration of a half period. The reverse bias falls as the charge
        leaks, so the charge is integrated by backward Euler and can never exceed the series
        capacitance times the bias."""
        first = np.maximum(np.asarray(reverse_v, dtype=float), 0.0)
        series = np.broadcast_to(np.asarray(series, dtype=float), first.shape)
        element = _ScalarElement(self.element)
        voltages = first.reshape(-1).tolist()
        start = list(voltages)
        zeros = [0.0] * len(voltages)
        weights = SUBSTEP_RATIO ** np.arange(SUBSTEPS)
        for step in (duration * weights / weights.sum()).tolist():
            rates = [step / value for value in series.reshape(-1).tolist()]
            for _ in range(NEWTON_ITERATIONS):
                # each element reverse biased by the voltage left on it
                currents, slopes = element.currents_and_slopes(zeros, voltages, self.scale)
                largest = 0.0
                for number, voltage in enumerate(voltages):
                    rate = rates[number]
                    update = (voltage - start[number] - rate * currents[number]) / (1.0 + rate * slopes[number])
                    voltages[number] = max(voltage - update, 0.0)
                    largest = max(largest, abs(update))
                if largest < 1e-7:
                    break
            start = list(voltages)
        return series * (first - np.reshape(voltages, first.shape)) / duration

    def series_f(self, load_f):
        """The capacitance that each element discharges while it conducts, its two nodes in series."""
        total = self.flying_f + self.parasitic_f
        nodes = np.concatenate([total, [load_f + self.output_parasitic_f]])
        below, above = nodes[:-1], nodes[1:]

        # the first element's lower node is VIN, which does not move
        return np.concatenate([[nodes[0]], below * above / (below + above)])

    def end_current(self, mean, series, duration):
        """The currents at the end of conductions of the given duration and mean currents.

        The element's current falls as its nodes share charge, about exponentially with the
        voltage across it, so the drop that is left at the clock edge lies below the drop at the
        mean current once the charge moved is more than a slope voltage on the series capacitance.
        """
        mean = np.asarray(mean, dtype=float)
        current, slope = self.element.current_and_slope(self.forward_drop(mean))
        with np.errstate(divide="ignore", invalid="ignore"):
            slope_v = np.where(slope > 0, current / slope, np.inf)
            moved = mean * duration / series
            relaxed = series * slope_v / duration * -np.expm1(-moved / slope_v)
        relaxed = np.where(np.isfinite(relaxed), relaxed, mean)
        return np.where(mean > 0, np.minimum(mean, relaxed), 0.0)

    def output(self, clock, current, load_f=None):
        """The steady output voltage while the pump delivers current, by the stage equation. The
        load capacitance only sets how far the last element relaxes, and defaults to the chain's."""
        clock.check()
        if not (math.isfinite(current) and current >= 0):
            raise PumpError("the output current must be 0 A or more, not %r A" % current)
        period = 1.0 / clock.freq_hz
        load_f = GATE_LOAD_F + self.sizes.hold_pf * 1e-12 if load_f is None else load_f
        total = self.flying_f + self.parasitic_f
        series = self.series_f(load_f)
        gains = clock.swing_v * self.ratio
        drops = np.zeros(self.stages + 1)

        # The drop sets the reverse bias in the other half and so the leakage that the
        # forward half must make up, so the two are iterated together.
        for _ in range(20):
            reverse = np.empty(self.stages + 1)
            reverse[0] = gains[0] - drops[0]
            reverse[-1] = gains[-1] - drops[-1]
            if self.stages > 1:
                reverse[1:-1] = gains[:-1] + gains[1:] - drops[1:-1]
            leaks = self.leakage(reverse, series, 0.5 * period)
            updated = self.forward_drop(self.end_current(2 * current + leaks, series, 0.5 * period))
            if np.abs(updated - drops).max() < 1e-6:
                drops = updated
                break
            drops = 0.5 * (drops + updated)
        ripple = (current + 0.5 * leaks[1:]) * period / total
        return float(self.vin + np.sum(gains - ripple) - np.sum(drops))

    def open_circuit(self, clock, load_f=None):
        return self.output(clock, 0.0, load_f)

    def current_at(self, clock, voltage, load_f=None):
        """The output current at which the steady output falls to voltage, 0 where the open-circuit
        output does not reach it."""
        if self.open_circuit(clock, load_f) <= voltage:
            return 0.0
        low, high = 1e-18, 1e-12
        while self.output(clock, high, load_f) > voltage:
            high *= 10
            if high > 1e-3:
                raise PumpError("the pump holds %g V above 1 mA" % voltage)
        for _ in range(45):
            middle = math.sqrt(low * high)
            if self.output(clock, middle, load_f) > voltage:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def charge(self, clock, load, periods, trip=None, stop_at_trip=False):
        """VCP against time from 0 V on every node, stepped a half period at a time. Returns the
        times and VCP at the end of each half period, and the end of the first substep at which
        VCP reaches trip, or None."""
        clock.check()
        load.check()
        half = 0.5 / clock.freq_hz
        capacitance = (self.flying_f + self.parasitic_f).tolist() + [load.capacitance_f + self.output_parasitic_f]
        jump = (clock.swing_v * self.ratio).tolist()
        element = _ScalarElement(self.element)

        # odd nodes hang on ck, even ones on ckb, and ck starts low
        on_ck = [(node + 1) % 2 == 1 for node in range(self.stages)]
        voltages = [0.0] * (self.stages + 1)

        weights = SUBSTEP_RATIO ** np.arange(SUBSTEPS)
        steps = (half * weights / weights.sum()).tolist()
        times, levels = [0.0], [0.0]
        reached = None
        time = 0.0
        for number in range(2 * periods):
            if number > 0:
                sign_ck = 1.0 if number % 2 == 1 else -1.0
                for node in range(self.stages):
                    moved = sign_ck * jump[node]
                    voltages[node] = voltages[node] + moved if on_ck[node] else voltages[node] - moved
            for step in steps:
                voltages = self._step(voltages, capacitance, step, load.current_a, element)
                time += step
                if trip is not None and reached is None and voltages[-1] >= trip:
                    reached = time
            times.append(time)
            levels.append(voltages[-1])
            if reached is not None and stop_at_trip:
                break
        return np.array(times), np.array(levels), reached

    def _step(self, previous, capacitance, step, load_current, element):
        """One backward Euler step of the node voltages, as lists, by Newton on the tridiagonal
        system of the chain of elements."""
        nodes = len(previous)
        voltages = list(previous)
        for _ in range(NEWTON_ITERATIONS):
            # each element fed from the node below it
            currents, slopes = element.currents_and_slopes([self.vin] + voltages[:-1], voltages, self.scale)
            currents.append(load_current)
            slopes.append(0.0)

            # tridiagonal solve for the Newton update
            pivots, residuals = [], []
            for node in range(nodes):
                residual = (capacitance[node] * (voltages[node] - previous[node]) / step
                            - currents[node] + currents[node + 1])
                pivot = capacitance[node] / step + slopes[node] + slopes[node + 1]
                if node > 0:
                    share = slopes[node] / pivots[-1]
                    pivot -= share * slopes[node]
                    residual += share * residuals[-1]
                pivots.append(pivot)
                residuals.append(residual)
            above = 0.0
            largest = 0.0
            for node in range(nodes - 1, -1, -1):
                above = (residuals[node] + slopes[node + 1] * above) / pivots[node]
                update = min(max(above, -LARGEST_UPDATE_V), LARGEST_UPDATE_V)
                voltages[node] -= update
                largest = max(largest, abs(update))
            if largest < 1e-7:
                break
        return voltages

    def first_pulse(self, clock, load, trip, periods):
        """The first time VCP reaches trip, or inf within the count of periods."""
        _, _, reached = self.charge(clock, load, periods, trip, stop_at_trip=True)
        return math.inf if reached is None else reached

    def level_after(self, clock, load, periods):
        """VCP averaged over the last period of a run of periods."""
        _, levels, _ = self.charge(clock, load, periods)
        return float(np.mean(levels[-2:]))


class _ScalarElement:
    """A transfer element's interpolation, read from plain lists one voltage at a time. The
    Newton loops of the model solve a few nodes at once, where numpy's overhead on small arrays
    costs far more than the arithmetic. It repeats TransferElement.current_and_slope step for
    step, so a change there must be made here too."""

    def __init__(self, element):
        self.start = float(element._start)
        self.step = float(element._step)
        self.last = float(len(element.voltages) - 1)
        self.top = len(element.voltages) - 2
        self.shaped = element._shaped.tolist()
        self.slope = element._slope.tolist()

    def currents_and_slopes(self, sources, sinks, scale):
        """Currents and slopes of elements of the given scale that run from each of sources to its sink."""
        start, pitch, last, top = self.start, self.step, self.last, self.top
        shaped, gradient, current_scale = self.shaped, self.slope, tables.TRANSFER_SCALE
        currents, slopes = [], []
        for source, sink in zip(sources, sinks):
            place = (source - sink - start) / pitch
            place = 0.0 if place < 0.0 else (last if place > last else place)
            index = min(int(place), top)
            level = shaped[index] + (place - index) * (shaped[index + 1] - shaped[index])
            currents.append(scale * (current_scale * math.sinh(level)))
            slopes.append(scale * (current_scale * math.cosh(level) * gradient[index]))
        return currents, slopes


_TABLES = {}


def corner_tables(kit_name, corner, root=None):
    """The transfer and device tables of a corner, read once per process."""
    if root is None:
        # the variable that the ring acceptance reads, so that a copy of the package can use
        # the checkout's tables
        root = os.environ.get("KUMO_KICK_TABLES") or tables.ROOT / "build" / "tables"
    root = Path(root)
    key = (kit_name, corner, str(root))
    if key not in _TABLES:
        _TABLES[key] = (tables.load_transfer(kit_name, corner, root=root), tables.load(kit_name, corner, root=root))
    return _TABLES[key]


def corner_pump(kit_name, pump, corner, vin=0.2, root=None, extra_node_f=0.0):
    kit = get_kit(kit_name)
    transfer, devices = corner_tables(kit.name, corner, root)
    return Pump(kit, pump, transfer, devices, vin, extra_node_f)


def corners(kit_name, pump, vin=0.2, root=None):
    return {corner: corner_pump(kit_name, pump, corner, vin, root) for corner in CORNERS}
