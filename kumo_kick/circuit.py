"""Nodal solver on the device tables.

A circuit is a list of transistors between named nodes, some of which are held at given
voltages. The solver finds the other node voltages from Kirchhoff's current law for a batch of
operating points at once, with a damped Newton method on currents interpolated from the device
tables, and steps the same equations in time with backward Euler where node capacitances are
given. Gate currents are left out, and every free node has a tiny conductance to
ground so that a node held only by off devices keeps a regular Jacobian.
"""

from dataclasses import dataclass

import numpy as np

# conductance from every free node to ground, far below any channel current at 100 mV
GMIN = 1e-16

# Newton step limit and convergence tolerance, in volts
STEP_LIMIT = 0.03
TOLERANCE = 1e-7

# convergence of a time step, far below the millivolts that a swing is read to
STEP_TOLERANCE = 1e-5
ITERATIONS = 200
RELAX_ITERATIONS = 2000
FAINT_CURRENT = 1e-12


class ConvergenceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    width: float
    length: float
    count: int
    drain: str
    gate: str
    source: str
    body: str
    # devices in series on one gate, which the tables see as one device
    stack: int = 1


class DeviceSet:
    """Every table device of a circuit stacked into one grid, so that all channel currents and
    their slopes come from one trilinear interpolation of ln(ID) less the weak-inversion VDS factor."""

    def __init__(self, devices):
        first = devices[0]
        for device in devices[1:]:
            if not all(np.array_equal(a, b) for a, b in zip((device.vgs, device.vds, device.vsb),
                                                            (first.vgs, first.vds, first.vsb))):
                raise ValueError("the tables of one circuit must share their grid")
        self.grid = np.stack([device.log_current for device in devices])
        self.flat = self.grid.ravel()
        self.axes = (first.vgs, first.vds, first.vsb)
        self.starts = np.array([axis[0] for axis in self.axes])
        self.steps = np.array([axis[1] - axis[0] for axis in self.axes])
        self.counts = np.array([len(axis) for axis in self.axes])
        self.thermal_voltage = first.thermal_voltage
        strides = np.array([self.counts[1] * self.counts[2], self.counts[2], 1])
        self.offsets = np.array([x * strides[0] + y * strides[1] + z * strides[2]
                                 for x in (0, 1) for y in (0, 1) for z in (0, 1)])

    def _position(self, values, axis):
        count = self.counts[axis]
        place = (values - self.starts[axis]) / self.steps[axis]
        inside = (place >= 0) & (place <= count - 1)
        place = np.clip(place, 0.0, count - 1)
        index = np.minimum(place.astype(np.intp), count - 2)
        return index, place - index, inside / self.steps[axis]

    def forward(self, model, vgs, vds, vsb):
        """Current of the devices for VDS of 0 or more, and its slopes against VGS, VDS and VSB."""
        i, a, da = self._position(vgs, 0)
        j, b, db = self._position(vds, 1)
        k, c, dc = self._position(vsb, 2)
        base = ((model * self.counts[0] + i) * self.counts[1] + j) * self.counts[2] + k
        values = self.flat[base[None] + self.offsets.reshape((8,) + (1,) * base.ndim)]
        # corners in the order (vgs, vds, vsb) = 000, 001, 010, 011, 100, 101, 110, 111
        along_c = values[1::2] - values[0::2]
        mixed_c = values[0::2] + c * along_c
        along_b = mixed_c[1::2] - mixed_c[0::2]
        mixed_b = mixed_c[0::2] + b * along_b
        value = mixed_b[0] + a * (mixed_b[1] - mixed_b[0])
        slope_a = mixed_b[1] - mixed_b[0]
        slope_b = along_b[0] + a * (along_b[1] - along_b[0])
        slope_bc = along_c[0::2] + b * (along_c[1::2] - along_c[0::2])
        slope_c = slope_bc[0] + a * (slope_bc[1] - slope_bc[0])

        vds = np.minimum(vds, self.axes[1][-1])
        scale = np.exp(value)
        decay = np.exp(-vds / self.thermal_voltage)
        current = scale * (1 - decay)
        return (current, current * slope_a * da, current * slope_b * db + scale * decay / self.thermal_voltage,
                current * slope_c * dc)

    def current(self, model, vgs, vds, vsb):
        """Current and slopes in the device's own sense; for VDS below 0 drain and source swap."""
        reverse = vds < 0
        current, slope_gs, slope_ds, slope_sb = self.forward(
            model, np.where(reverse, vgs - vds, vgs), np.abs(vds), np.where(reverse, vsb + vds, vsb))
        return (np.where(reverse, -current, current),
                np.where(reverse, -slope_gs, slope_gs),
                np.where(reverse, slope_gs + slope_ds - slope_sb, slope_ds),
                np.where(reverse, -slope_sb, slope_sb))


class Circuit:
    def __init__(self, transistors, fixed, models):
        """models(kind, length, width, stack) gives the table device of one finger."""
        self.fixed = list(fixed)
        nodes = list(fixed)
        for transistor in transistors:
            for node in (transistor.drain, transistor.gate, transistor.source, transistor.body):
                if node not in nodes:
                    nodes.append(node)
        self.nodes = nodes
        self.index = {node: position for position, node in enumerate(nodes)}
        self.free = nodes[len(self.fixed):]
        self.free_index = np.arange(len(self.fixed), len(nodes))
        self.fixed_index = np.arange(len(self.fixed))
        self.transistors = list(transistors)

        keys = []
        for transistor in transistors:
            key = (transistor.kind, transistor.length, transistor.width, transistor.stack)
            if key not in keys:
                keys.append(key)
        self.devices = DeviceSet([models(*key) for key in keys]) if keys else None
        self.model = np.array([keys.index((t.kind, t.length, t.width, t.stack)) for t in transistors], dtype=np.intp)
        self.negative = np.array([t.kind == "pmos" for t in transistors])
        self.count = np.array([t.count for t in transistors], dtype=float)
        self.terminals = np.array([[self.index[t.drain], self.index[t.gate], self.index[t.source], self.index[t.body]]
                                   for t in transistors], dtype=np.intp).reshape(-1, 4)

        # Incidence of each channel current on the node equations, and the places in the Jacobian
        # that each slope of each device adds to, with its sign.
        size = len(nodes)
        count = len(transistors)
        self.incidence = np.zeros((count, size))
        np.add.at(self.incidence, (np.arange(count), self.terminals[:, 0]), 1.0)
        np.add.at(self.incidence, (np.arange(count), self.terminals[:, 2]), -1.0)
        device = np.repeat(np.arange(count), 4)
        terminal = np.tile(np.arange(4), count)
        columns = self.terminals[device, terminal]
        self.slope_device = np.concatenate([device, device])
        self.slope_terminal = np.concatenate([terminal, terminal])
        self.slope_sign = np.concatenate([np.ones(4 * count), -np.ones(4 * count)])
        self.slope_place = np.concatenate([self.terminals[device, 0] * size + columns,
                                           self.terminals[device, 2] * size + columns])

    def position(self, node):
        return self.index[node]

    def channel_currents(self, voltages):
        """Current into each drain, and its slopes against drain, gate, source and body."""
        drain, gate, source, body = np.moveaxis(voltages[:, self.terminals], -1, 0)
        negative = self.negative
        vgs = np.where(negative, source - gate, gate - source)
        vds = np.where(negative, source - drain, drain - source)
        vsb = np.where(negative, body - source, source - body)
        current, slope_gs, slope_ds, slope_sb = self.devices.current(self.model, vgs, vds, vsb)
        # A PMOS turns both its voltages and its current, so its slopes against the terminal
        # voltages take the same form as those of an NMOS.
        sign = np.where(negative, -1.0, 1.0)
        slopes = np.stack([slope_ds, slope_gs, slope_sb - slope_gs - slope_ds, -slope_sb], axis=-1)
        return sign * current * self.count, slopes * self.count[..., None]

    def evaluate(self, voltages):
        """Net current from each node into the devices, and its derivative against every node voltage."""
        batch, size = voltages.shape
        if self.devices is None:
            return np.zeros((batch, size)), np.zeros((batch, size, size))
        current, slopes = self.channel_currents(voltages)
        net = current @ self.incidence
        values = slopes[:, self.slope_device, self.slope_terminal] * self.slope_sign
        places = (np.arange(batch)[:, None] * size * size + self.slope_place[None, :]).ravel()
        jacobian = np.bincount(places, weights=values.ravel(), minlength=batch * size * size).reshape(batch, size, size)
        free = self.free_index
        net[:, free] += GMIN * voltages[:, free]
        jacobian[:, free, free] += GMIN
        return net, jacobian

    def _newton(self, voltages, extra=None, iterations=ITERATIONS, tolerance=TOLERANCE):
        """Solve the free nodes in place. extra(voltages) adds (current, jacobian) terms of the free
        nodes, as the capacitors of a time step do. Returns a mask of the points that converged."""
        free = self.free_index
        done = np.zeros(voltages.shape[0], dtype=bool)
        # A circuit of transistors alone holds every node between its lowest and highest fixed
        # voltage, so steps are clipped to that range, which also keeps Newton out of the kinks
        # where a channel turns its direction.
        floor = voltages[:, self.fixed_index].min(axis=1, keepdims=True)
        ceiling = voltages[:, self.fixed_index].max(axis=1, keepdims=True)
        if extra is not None:
            # capacitive coupling lets a node overshoot the rails for a while
            floor, ceiling = 2 * floor - ceiling, 2 * ceiling - floor
        active = np.arange(voltages.shape[0])
        for _ in range(iterations):
            points = voltages[active]
            current, jacobian = self.evaluate(points)
            residual = current[:, free]
            matrix = jacobian[:, free][:, :, free]
            if extra is not None:
                added_current, added_matrix = extra(points)
                residual = residual + added_current
                matrix = matrix + added_matrix
            step = -np.linalg.solve(matrix, residual[..., None])[..., 0]
            largest = np.max(np.abs(step), axis=1, initial=0.0)
            scale = np.minimum(1.0, STEP_LIMIT / np.maximum(largest, 1e-30))
            points[:, free] = np.clip(points[:, free] + step * scale[:, None], floor[active], ceiling[active])
            voltages[active] = points
            settled = largest < tolerance
            done[active[settled]] = True
            active = active[~settled]
            if not active.size:
                break
        return done

    def _relax(self, voltages, iterations=RELAX_ITERATIONS):
        """Pseudo-transient continuation for points where Newton cycles: each step adds a
        conductance g from every free node to its last value, which starts well above the
        circuit's own and shrinks while the residual falls. The point settles on a stable
        operating point, the one that a slow circuit would reach from the guess."""
        free = self.free_index
        floor = voltages[:, self.fixed_index].min(axis=1, keepdims=True)
        ceiling = voltages[:, self.fixed_index].max(axis=1, keepdims=True)
        current, jacobian = self.evaluate(voltages)
        matrix = jacobian[:, free][:, :, free]
        residual = current[:, free]
        start = 10 * np.max(np.abs(np.diagonal(matrix, axis1=1, axis2=2)), axis=1)
        conductance = start.copy()
        norm = np.max(np.abs(residual), axis=1)
        done = np.zeros(voltages.shape[0], dtype=bool)
        identity = np.eye(len(free))[None]
        for _ in range(iterations):
            step = -np.linalg.solve(matrix + conductance[:, None, None] * identity, residual[..., None])[..., 0]
            step[done] = 0.0
            voltages[:, free] = np.clip(voltages[:, free] + step, floor, ceiling)
            current, jacobian = self.evaluate(voltages)
            matrix = jacobian[:, free][:, :, free]
            residual = current[:, free]
            new_norm = np.max(np.abs(residual), axis=1)
            # Near a saddle the residual grows while the point runs off it, as a real node would,
            # so the conductance never rises above its start.
            conductance = np.where(new_norm < norm, conductance * 0.5, np.minimum(conductance * 2.0, start))
            norm = new_norm
            scale = np.max(np.abs(np.diagonal(matrix, axis1=1, axis2=2)), axis=1)
            done |= (np.max(np.abs(step), axis=1) < TOLERANCE) & (conductance < 1e-3 * scale)
            if done.all():
                break

        # A point whose whole current is below a picoampere, such as a stack held off by a
        # negative gate, may end with a residual of a tenth of it, which moves no figure that
        # we take from it.
        rails = np.max(np.abs(current[:, self.fixed_index]), axis=1)
        faint = (rails < FAINT_CURRENT) & (np.max(np.abs(residual), axis=1) <= 0.1 * rails)
        return done | faint

    def solve(self, fixed_values, guess):
        """Free node voltages for each row of fixed values (batch, fixed), from a guess (batch, free)."""
        fixed_values = np.atleast_2d(np.asarray(fixed_values, dtype=float))
        guess = np.broadcast_to(np.asarray(guess, dtype=float), (fixed_values.shape[0], len(self.free)))
        voltages = np.concatenate([fixed_values, guess], axis=1)
        done = self._newton(voltages)
        # Points where Newton cycles are relaxed from the guess, then from every free node
        # at the lowest and at the highest fixed voltage, which lie on the outer branches.
        low = np.broadcast_to(fixed_values.min(axis=1, keepdims=True), guess.shape)
        high = np.broadcast_to(fixed_values.max(axis=1, keepdims=True), guess.shape)
        for start in (guess, low, high):
            if done.all():
                break
            stuck = np.flatnonzero(~done)
            retry = np.concatenate([fixed_values[stuck], start[stuck]], axis=1)
            settled = self._relax(retry)
            voltages[stuck[settled]] = retry[settled]
            done[stuck[settled]] = True
        if not done.all():
            raise ConvergenceError("the operating point of %d of %d points did not converge"
                                   % (np.count_nonzero(~done), done.size))
        return voltages

    def sensitivity(self, voltages):
        """d(free node voltages)/d(fixed node voltages) at a solved operating point."""
        _, jacobian = self.evaluate(voltages)
        free, fixed = self.free_index, self.fixed_index
        return -np.linalg.solve(jacobian[:, free][:, :, free], jacobian[:, free][:, :, fixed])

    def supply_current(self, voltages, node):
        """Current that the source on a fixed node delivers into the devices."""
        current, _ = self.evaluate(voltages)
        return current[:, self.index[node]]

    def transient(self, fixed_values, start, capacitance, stop, first_step, largest_change, steps):
        """Backward-Euler run of one operating point.

        capacitance is the capacitance matrix of the free nodes in farads. stop(time, voltages) is
        called with each accepted step's time and node voltages and ends the run when it returns
        true, and steps bounds the number of tried steps. The time step adapts so that no node
        moves more than largest_change volts in one step. Returns times and the voltage of every
        node at each accepted step.
        """
        fixed_values = np.asarray(fixed_values, dtype=float)[None, :]
        voltages = np.concatenate([fixed_values, np.asarray(start, dtype=float)[None, :]], axis=1)
        capacitance = np.asarray(capacitance, dtype=float)
        free = self.free_index
        times, history = [0.0], [voltages[0].copy()]
        time, step = 0.0, first_step
        for _ in range(steps):
            previous = voltages[:, free].copy()

            def capacitors(trial, step=step):
                return ((trial[:, free] - previous) @ capacitance.T / step, capacitance[None] / step)

            trial = voltages.copy()
            converged = self._newton(trial, capacitors, iterations=40, tolerance=STEP_TOLERANCE)[0]
            change = np.max(np.abs(trial[0, free] - previous[0]))
            if not converged or change > largest_change:
                step /= 2
                if step < first_step * 1e-6:
                    raise ConvergenceError("time step collapsed at %.4g s" % time)
                continue
            voltages = trial
            time += step
            times.append(time)
            history.append(voltages[0].copy())
            if stop(time, voltages[0]):
                break
            if change < largest_change / 3:
                step *= 1.5
        else:
            raise ConvergenceError("transient ran %d steps without reaching its stop condition" % steps)
        return np.asarray(times), np.asarray(history)


class StackedDevice:
    """A series stack of equal devices on one gate, seen from its ends as one device.

    Its current is solved on the table's own grid with the inner nodes free, so the body
    effect of each upper device is kept, and it is stored the way the tables store a device."""

    def __init__(self, device, count):
        self.device, self.count = device, count
        self.kind, self.width, self.length = device.kind, device.width, device.length
        self.vgs, self.vds, self.vsb = device.vgs, device.vds, device.vsb
        self.thermal_voltage = device.thermal_voltage

        # The table is in the device's own sense, so the stack is solved as an n-channel one
        # whatever its kind.
        transistors = [Transistor("stack%d" % level, "nmos", device.width, device.length, 1,
                                  "d" if level == 0 else "k%d" % level, "g",
                                  "s" if level == count - 1 else "k%d" % (level + 1), "b")
                       for level in range(count)]
        circuit = Circuit(transistors, ("d", "g", "s", "b"), lambda *key: device)
        vgs, vds, vsb = np.meshgrid(self.vgs, self.vds, self.vsb, indexing="ij")
        fixed = np.stack([vds.ravel(), vgs.ravel(), np.zeros(vds.size), -vsb.ravel()], axis=1)
        shares = np.array([[1 - level / count for level in range(1, count)]])
        solved = circuit.solve(fixed, vds.ravel()[:, None] * shares)
        current, _ = circuit.channel_currents(solved)
        current = current[:, 0].reshape(vds.shape)

        positive = self.vds > 0
        first = int(np.argmax(positive))
        log_current = np.log(np.maximum(current, 1e-30))
        log_current[:, first:, :] -= np.log(-np.expm1(-self.vds[first:] / self.thermal_voltage))[None, :, None]
        log_current[:, :first, :] = log_current[:, first:first + 1, :]
        self.log_current = np.ascontiguousarray(log_current)

    def capacitance(self, vgs, vds, vsb):
        """Gate capacitance of every device of the stack, and the drain side of the top one with
        the inner nodes lumped onto it. An inner node k of K moves (K - k) / K of the drain's
        swing and carries a drain and a source side, so it adds 2 ((K - k) / K)^2 of a drain
        capacitance, which keeps the charge energy of a full swing."""
        gate, drain, coupling = self.device.capacitance(vgs, np.asarray(vds) / self.count, vsb)
        inner = sum(2 * ((self.count - level) / self.count) ** 2 for level in range(1, self.count))
        return gate * self.count, drain * (1 + inner), coupling
