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

# A device whose VDS is below 0 is seen with drain and source swapped. Its VGS then loses that
# VDS and its VSB gains it.
SWAP = np.array([-1.0, 0.0, 1.0])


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
        self.top, self.last = self.counts - 1, self.counts - 2
        self.thermal_voltage = first.thermal_voltage
        self.strides = np.array([self.counts[1] * self.counts[2], self.counts[2], 1])
        self.size = int(np.prod(self.counts))
        self.offsets = np.array([x * self.strides[0] + y * self.strides[1] + z * self.strides[2]
                                 for x in (0, 1) for y in (0, 1) for z in (0, 1)])

    def forward(self, model, biases):
        """Current of the devices for VDS of 0 or more, and its slopes against VGS, VDS and VSB,
        from one array whose last axis holds the three, so that all three axes of the grid are
        placed at once."""
        place = (biases - self.starts) / self.steps
        inside = (place >= 0) & (place <= self.top)
        place = np.minimum(np.maximum(place, 0.0), self.top)
        index = np.minimum(place.astype(np.intp), self.last)
        fraction = place - index
        scaled = inside / self.steps
        base = model * self.size + index @ self.strides
        values = self.flat[base[..., None] + self.offsets]
        a, b, c = fraction[..., 0], fraction[..., 1, None], fraction[..., 2, None]

        # corners in the order (vgs, vds, vsb) = 000, 001, 010, 011, 100, 101, 110, 111
        along_c = values[..., 1::2] - values[..., 0::2]
        mixed_c = values[..., 0::2] + c * along_c
        along_b = mixed_c[..., 1::2] - mixed_c[..., 0::2]
        mixed_b = mixed_c[..., 0::2] + b * along_b
        slope_a = mixed_b[..., 1] - mixed_b[..., 0]
        value = mixed_b[..., 0] + a * slope_a
        slope_b = along_b[..., 0] + a * (along_b[..., 1] - along_b[..., 0])
        slope_bc = along_c[..., 0::2] + b * (along_c[..., 1::2] - along_c[..., 0::2])
        slope_c = slope_bc[..., 0] + a * (slope_bc[..., 1] - slope_bc[..., 0])

        vds = np.minimum(biases[..., 1], self.axes[1][-1])
        scale = np.exp(value)
        decay = np.exp(-vds / self.thermal_voltage)
        current = scale * (1 - decay)
        return (current, current * slope_a * scaled[..., 0],
                current * slope_b * scaled[..., 1] + scale * decay / self.thermal_voltage,
                current * slope_c * scaled[..., 2])

    def current(self, model, vgs, vds, vsb):
        """Current and slopes in the device's own sense; for VDS below 0 drain and source swap."""
        return self.current_at(model, np.stack(np.broadcast_arrays(vgs, vds, vsb), axis=-1))

    def current_at(self, model, biases):
        """current on one array whose last axis holds VGS, VDS and VSB."""
        vds = biases[..., 1]
        reverse = vds < 0
        shift = np.minimum(vds, 0.0)
        swapped = biases + shift[..., None] * SWAP
        swapped[..., 1] = np.abs(vds)
        current, slope_gs, slope_ds, slope_sb = self.forward(model, swapped)
        sign = np.where(reverse, -1.0, 1.0)
        return (sign * current, sign * slope_gs, np.where(reverse, slope_gs + slope_ds - slope_sb, slope_ds),
                sign * slope_sb)


class Circuit:
    def __init__(self, transistors, fixed, models):
        """models(kind, length, width, stack) gives the table device of one finger. A list of such
        functions gives a table set each, such as the corners of one kit, and each point of a
        batch then names the set that it takes its devices from."""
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
        table_sets = list(models) if isinstance(models, (list, tuple)) else [models]
        self.devices = DeviceSet([table_set(*key) for table_set in table_sets for key in keys]) if keys else None
        model = np.array([keys.index((t.kind, t.length, t.width, t.stack)) for t in transistors], dtype=np.intp)
        # the device of each transistor in each table set
        self.models = model + len(keys) * np.arange(len(table_sets))[:, None]
        self.model = self.models[0]
        self.polarity = np.array([-1.0 if t.kind == "pmos" else 1.0 for t in transistors])
        self.count = np.array([t.count for t in transistors], dtype=float)
        self.terminals = np.array([[self.index[t.drain], self.index[t.gate], self.index[t.source], self.index[t.body]]
                                   for t in transistors], dtype=np.intp).reshape(-1, 4)

        # VGS, VDS and VSB of an NMOS are gate, drain and source less source, source and body
        self.bias_from = self.terminals[:, [1, 0, 2]]
        self.bias_to = self.terminals[:, [2, 2, 3]]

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

        # the same places in the Jacobian of the free nodes alone, which Newton solves
        rows = np.concatenate([self.terminals[device, 0], self.terminals[device, 2]])
        columns = np.concatenate([columns, columns])
        inside = (rows >= len(self.fixed)) & (columns >= len(self.fixed))
        self.free_slope = (self.slope_device[inside], self.slope_terminal[inside], self.slope_sign[inside])
        self.free_slope_place = (rows[inside] - len(self.fixed)) * len(self.free) + columns[inside] - len(self.fixed)
        self.current_place = np.concatenate([self.terminals[:, 0], self.terminals[:, 2]])

    def position(self, node):
        return self.index[node]

    def channel_currents(self, voltages, sets=None):
        """Current into each drain, and its slopes against drain, gate, source and body. sets names
        the table set of each point, or the first set serves them all."""
        model = self.model if sets is None else self.models[sets]
        biases = (voltages[:, self.bias_from] - voltages[:, self.bias_to]) * self.polarity[:, None]
        current, slope_gs, slope_ds, slope_sb = self.devices.current_at(model, biases)
        # A PMOS turns both its voltages and its current, so its slopes against the terminal
        # voltages take the same form as those of an NMOS.
        slopes = np.stack([slope_ds, slope_gs, slope_sb - slope_gs - slope_ds, -slope_sb], axis=-1)
        return self.polarity * current * self.count, slopes * self.count[..., None]

    def evaluate(self, voltages, sets=None):
        """Net current from each node into the devices, and its derivative against every node voltage."""
        batch, size = voltages.shape
        if self.devices is None:
            return np.zeros((batch, size)), np.zeros((batch, size, size))
        current, slopes = self.channel_currents(voltages, sets)
        net = current @ self.incidence
        values = slopes[:, self.slope_device, self.slope_terminal] * self.slope_sign
        places = (np.arange(batch)[:, None] * size * size + self.slope_place[None, :]).ravel()
        jacobian = np.bincount(places, weights=values.ravel(), minlength=batch * size * size).reshape(batch, size, size)
        free = self.free_index
        net[:, free] += GMIN * voltages[:, free]
        jacobian[:, free, free] += GMIN
        return net, jacobian

    def _free_system(self, voltages, sets=None):
        """evaluate with the Jacobian of the free nodes alone, built in place of the whole one,
        as Newton takes it. Both sums run by bincount, which adds the terms of each point in the
        same order whatever the batch, so that a point solves the same beside any others."""
        batch, nodes = voltages.shape
        free = self.free_index
        size = len(free)
        if self.devices is None:
            return np.zeros((batch, nodes)), np.zeros((batch, size, size))
        current, slopes = self.channel_currents(voltages, sets)
        places = (np.arange(batch)[:, None] * nodes + self.current_place[None, :]).ravel()
        net = np.bincount(places, weights=np.concatenate([current, -current], axis=1).ravel(),
                          minlength=batch * nodes).reshape(batch, nodes)
        device, terminal, sign = self.free_slope
        values = slopes[:, device, terminal] * sign
        places = (np.arange(batch)[:, None] * size * size + self.free_slope_place[None, :]).ravel()
        matrix = np.bincount(places, weights=values.ravel(), minlength=batch * size * size).reshape(batch, size, size)
        net[:, free] += GMIN * voltages[:, free]
        diagonal = np.arange(size)
        matrix[:, diagonal, diagonal] += GMIN
        return net, matrix

    def _newton(self, voltages, extra=None, iterations=ITERATIONS, tolerance=TOLERANCE, sets=None):
        """Solve the free nodes in place. extra(voltages, rows) adds (current, jacobian) terms of
        the free nodes of those rows of the batch, as the capacitors of a time step do. Returns a
        mask of the points that converged."""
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
            current, matrix = self._free_system(points, None if sets is None else sets[active])
            residual = current[:, free]
            if extra is not None:
                added_current, added_matrix = extra(points, active)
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

    def _relax(self, voltages, iterations=RELAX_ITERATIONS, sets=None):
        """Pseudo-transient continuation for points where Newton cycles: each step adds a
        conductance g from every free node to its last value, which starts well above the
        circuit's own and shrinks while the residual falls. The point settles on a stable
        operating point, the one that a slow circuit would reach from the guess."""
        free = self.free_index
        floor = voltages[:, self.fixed_index].min(axis=1, keepdims=True)
        ceiling = voltages[:, self.fixed_index].max(axis=1, keepdims=True)
        current, matrix = self._free_system(voltages, sets)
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
            current, matrix = self._free_system(voltages, sets)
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

    def solve(self, fixed_values, guess, sets=None):
        """Free node voltages for each row of fixed values (batch, fixed), from a guess (batch, free),
        each row on the table set that sets names for it, or all on the first."""
        voltages, done = self.solve_points(fixed_values, guess, sets)
        if not done.all():
            raise ConvergenceError("the operating point of %d of %d points did not converge"
                                   % (np.count_nonzero(~done), done.size))
        return voltages

    def solve_points(self, fixed_values, guess, sets=None):
        """solve without the error: the node voltages and a mask of the points that converged."""
        fixed_values = np.atleast_2d(np.asarray(fixed_values, dtype=float))
        guess = np.broadcast_to(np.asarray(guess, dtype=float), (fixed_values.shape[0], len(self.free)))
        voltages = np.concatenate([fixed_values, guess], axis=1)
        done = self._newton(voltages, sets=sets)
        # Points where Newton cycles are relaxed from the guess, then from every free node
        # at the lowest and at the highest fixed voltage, which lie on the outer branches.
        low = np.broadcast_to(fixed_values.min(axis=1, keepdims=True), guess.shape)
        high = np.broadcast_to(fixed_values.max(axis=1, keepdims=True), guess.shape)
        for start in (guess, low, high):
            if done.all():
                break
            stuck = np.flatnonzero(~done)
            retry = np.concatenate([fixed_values[stuck], start[stuck]], axis=1)
            settled = self._relax(retry, sets=None if sets is None else sets[stuck])
            voltages[stuck[settled]] = retry[settled]
            done[stuck[settled]] = True
        return voltages, done

    def sensitivity(self, voltages):
        """d(free node voltages)/d(fixed node voltages) at a solved operating point."""
        _, jacobian = self.evaluate(voltages)
        free, fixed = self.free_index, self.fixed_index
        return -np.linalg.solve(jacobian[:, free][:, :, free], jacobian[:, free][:, :, fixed])

    def supply_current(self, voltages, node):
        """Current that the source on a fixed node delivers into the devices."""
        current, _ = self.evaluate(voltages)
        return current[:, self.index[node]]

    def transients(self, fixed_values, start, capacitance, stops, first_step, largest_change, steps, sets=None,
                   largest_step=None):
        """Backward-Euler runs of a batch of operating points side by side, each on its own time step.

        fixed_values, start, capacitance (the capacitance matrix of the free nodes in farads) and
        largest_change hold a row per run, stops a stop function per run and sets the table set of
        each. stop(time, voltages) is called with each accepted step's time and node voltages and
        ends its run when it returns true. The time step of a run adapts so that no node moves more
        than its largest_change volts in one step. Each pass tries one step of every run that goes
        on, so steps bounds the tried steps of each. largest_step, a row per run, caps the step,
        which would otherwise grow without bound once a run stops moving. Returns, for each run,
        its times and the voltage of every node at each accepted step, or the ConvergenceError
        that ended it.
        """
        fixed_values = np.asarray(fixed_values, dtype=float)
        voltages = np.concatenate([fixed_values, np.asarray(start, dtype=float)], axis=1)
        capacitance = np.asarray(capacitance, dtype=float)
        largest_change = np.asarray(largest_change, dtype=float)
        free = self.free_index
        batch = voltages.shape[0]
        largest_step = np.full(batch, np.inf) if largest_step is None else np.asarray(largest_step, dtype=float)
        times = [[0.0] for _ in range(batch)]
        history = [[voltages[run].copy()] for run in range(batch)]
        time, step = np.zeros(batch), np.full(batch, first_step)
        ended = [None] * batch
        going = np.arange(batch)
        for _ in range(steps):
            if not going.size:
                break
            previous = voltages[going][:, free]
            held = capacitance[going]
            spans = step[going]
            scaled = held / spans[:, None, None]

            def capacitors(trial, rows, previous=previous, held=held, spans=spans, scaled=scaled):
                moved = trial[:, free] - previous[rows]
                return (held[rows] * moved[:, None, :]).sum(axis=2) / spans[rows, None], scaled[rows]

            trial = voltages[going]
            converged = self._newton(trial, capacitors, iterations=40, tolerance=STEP_TOLERANCE,
                                     sets=None if sets is None else sets[going])
            change = np.max(np.abs(trial[:, free] - previous), axis=1)
            for place, run in enumerate(going):
                if not converged[place] or change[place] > largest_change[run]:
                    step[run] /= 2
                    if step[run] < first_step * 1e-6:
                        ended[run] = ConvergenceError("time step collapsed at %.4g s" % time[run])
                    continue
                voltages[run] = trial[place]
                time[run] += step[run]
                times[run].append(time[run])
                history[run].append(trial[place].copy())
                if stops[run](time[run], trial[place]):
                    ended[run] = (np.asarray(times[run]), np.asarray(history[run]))
                    continue
                if change[place] < largest_change[run] / 3:
                    step[run] = min(step[run] * 1.5, largest_step[run])
            going = np.array([run for run in going if ended[run] is None], dtype=np.intp)
        for run in going:
            ended[run] = ConvergenceError("transient ran %d steps without reaching its stop condition, up to %.4g s"
                                          % (steps, time[run]))
        return ended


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
        # The stack is solved with its body at or below its source. Its planes of forward body
        # bias repeat the plane at VSB = 0, because its inner nodes do not settle there.
        circuit = Circuit(transistors, ("d", "g", "s", "b"), lambda *key: device)
        reverse = self.vsb >= 0
        vgs, vds, vsb = np.meshgrid(self.vgs, self.vds, self.vsb[reverse], indexing="ij")
        fixed = np.stack([vds.ravel(), vgs.ravel(), np.zeros(vds.size), -vsb.ravel()], axis=1)
        shares = np.array([[1 - level / count for level in range(1, count)]])
        solved = circuit.solve(fixed, vds.ravel()[:, None] * shares)
        current, _ = circuit.channel_currents(solved)
        solved_planes = current[:, 0].reshape(vds.shape)
        current = np.empty((len(self.vgs), len(self.vds), len(self.vsb)))
        current[:, :, reverse] = solved_planes
        current[:, :, ~reverse] = solved_planes[:, :, :1]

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
