"""Small-signal networks"""

import numpy as np

# Least capacitance of a node, so that the capacitance matrix can be inverted; far below any
# device or wiring capacitance of the channel
NODE_FLOOR = 1e-18


class NetworkError(Exception):
    pass


class Network:
    """Nodes, conductances, capacitances, transconductances and transcapacitances, with driven nodes apart."""

    def __init__(self, grounds=("0",), driven=()):
        self.grounds = set(grounds)
        self.driven = list(driven)
        self.nodes = {}
        self.stamps = []
        self.noise = []

    def _index(self, name):
        if name in self.grounds:
            return None
        if name in self.driven:
            return ("driven", self.driven.index(name))
        if name not in self.nodes:
            self.nodes[name] = len(self.nodes)
        return ("node", self.nodes[name])

    def _stamp(self, kind, row, column, value):
        if not np.isfinite(value):
            raise NetworkError(f"{kind} stamp {row}, {column} is not finite")
        row, column = self._index(row), self._index(column)
        if row is None or row[0] == "driven" or column is None:
            return
        self.stamps.append((kind, row[1], column, value))

    def conductance(self, a, b, value, kind="G"):
        for row, column, sign in ((a, a, 1), (a, b, -1), (b, a, -1), (b, b, 1)):
            self._stamp(kind, row, column, sign * value)

    def capacitor(self, a, b, value):
        if value < 0:
            raise NetworkError(f"capacitance {value:g} F between {a} and {b} is negative")
        self.conductance(a, b, value, kind="C")

    def transconductance(self, out, back, plus, minus, value):
        """A current value * (v(plus) - v(minus)) leaving node out and entering node back."""
        for row, sign in ((out, 1), (back, -1)):
            self._stamp("G", row, plus, sign * value)
            self._stamp("G", row, minus, -sign * value)

    def transcapacitance(self, out, back, plus, minus, value):
        """A current value * d(v(plus) - v(minus))/dt leaving node out and entering node back."""
        for row, sign in ((out, 1), (back, -1)):
            self._stamp("C", row, plus, sign * value)
            self._stamp("C", row, minus, -sign * value)

    def mosfet(self, drain, gate, source, body, point, label, noise=True, white="series"):
        """A transistor group from its operating point: gm, gds, gmb, capacitances and noise.

        The capacitances are the model's full matrix, each terminal's charge against the voltage
        of each terminal over the body. The matrix is not symmetric, because the channel charge
        splits between drain and source by the bias (C_DG of the CSA input unit is 2.7 times its
        C_GD), so plain capacitors between terminals would miss part of it.
        """
        self.transconductance(drain, source, gate, source, point["GM"])
        self.transconductance(drain, source, drain, source, point["GDS"])
        self.transconductance(drain, source, body, source, point["GMB"])
        charges = ((gate, (point["CGG"], -point["CGD"], -point["CGS"])),
                   (drain, (-point["CDG"], point["CDD"], -point["CDS"])),
                   (source, (-point["CSG"], -point["CSD"], point["CSS"])))
        for terminal, row in charges:
            for other, value in zip((gate, drain, source), row):
                self.transcapacitance(terminal, body, other, body, value)
        if noise:
            self.noise_source(drain, source, point["STH"], 0.0, 1.0, label, white)
            self.noise_source(drain, source, 0.0, point["SFL"], point["EF"], label, "flicker")

    def noise_source(self, a, b, white, flicker, slope, label, group=None):
        """A current noise between two nodes, white + flicker / f^slope in A^2/Hz."""
        for value in (white, flicker, slope):
            if not np.isfinite(value) or value < 0:
                raise NetworkError(f"noise of {label} is not a finite, positive density ({value})")
        self.noise.append((a, b, white, flicker, slope, label, group))

    # Matrices
    def matrices(self):
        size = len(self.nodes)
        if size == 0:
            raise NetworkError("the network has no nodes")
        conductance = np.zeros((size, size))
        capacitance = np.zeros((size, size))
        driven_g = np.zeros((size, len(self.driven)))
        driven_c = np.zeros((size, len(self.driven)))
        for kind, row, column, value in self.stamps:
            if column[0] == "node":
                (conductance if kind == "G" else capacitance)[row, column[1]] += value
            else:
                (driven_g if kind == "G" else driven_c)[row, column[1]] += value
        capacitance += NODE_FLOOR * np.eye(size)
        return conductance, capacitance, driven_g, driven_c

    def vector(self, node):
        index = self._index(node)
        if index is None or index[0] != "node":
            raise NetworkError(f"{node} is not a free node of the network")
        vector = np.zeros(len(self.nodes))
        vector[index[1]] = 1.0
        return vector


# Padé (6, 6) coefficients of the matrix exponential, used on matrices scaled below a norm of 0.5
PADE = (1.0, 1 / 2, 5 / 44, 1 / 66, 1 / 792, 1 / 15840, 1 / 665280)
PADE_NORM = 0.5


def exponential(matrix):
    """Matrix exponential by scaling, a Padé approximant and squaring."""
    norm = np.linalg.norm(matrix, 1)
    squarings = int(np.ceil(np.log2(norm / PADE_NORM))) if norm > PADE_NORM else 0
    scaled = matrix / 2 ** squarings
    power = np.eye(len(matrix))
    even = np.zeros_like(matrix)
    odd = np.zeros_like(matrix)
    for order, coefficient in enumerate(PADE):
        if order:
            power = power @ scaled
        (odd if order % 2 else even)[:] += coefficient * power
    result = np.linalg.solve(even - odd, even + odd)
    for _ in range(squarings):
        result = result @ result
    return result


class Response:
    """Time responses of a network, stepped by the exponential of -C^-1 G.

    The poles come from the eigenvalues, but the responses do not use the eigenvectors, because
    two equal poles (the CR-RC optimum) leave too few of them.
    """

    def __init__(self, network):
        self.network = network
        self.conductance, self.capacitance, self.driven_g, self.driven_c = network.matrices()
        self.system = -np.linalg.solve(self.capacitance, self.conductance)
        self.poles = np.linalg.eigvals(self.system)
        if np.any(self.poles.real >= 0):
            worst = self.poles[np.argmax(self.poles.real)]
            raise NetworkError(f"the network is not stable: a pole at {worst:.4g} rad/s")
        self.steps = {}

    def _propagator(self, step):
        key = float(f"{step:.9e}")
        if key not in self.steps:
            self.steps[key] = exponential(self.system * key)
        return self.steps[key]

    def _evolve(self, start, times, output):
        """Output voltage at each time from node voltages at t = 0+."""
        if len(times) and times[0] < 0 or np.any(np.diff(times) < 0):
            raise NetworkError("response times must start at or after 0 and rise")
        state = np.array(start, dtype=float)
        values = np.empty(len(times))
        last = 0.0
        for index, time in enumerate(times):
            if time > last:
                state = self._propagator(time - last) @ state
                last = time
            values[index] = output @ state
        return values

    def charge(self, node, charge, times, output):
        """Output after a charge lands on a node at t = 0."""
        start = np.linalg.solve(self.capacitance, charge * self.network.vector(node))
        return self._evolve(start, times, self.network.vector(output))

    def step(self, driven, height, times, output):
        """Output after a driven node steps by height at t = 0."""
        index = self.network.driven.index(driven)
        start = np.linalg.solve(self.capacitance, -self.driven_c[:, index] * height)
        final = np.linalg.solve(self.conductance, -self.driven_g[:, index] * height)
        vector = self.network.vector(output)
        return vector @ final + self._evolve(start - final, times, vector)


def transfers(network, node, outputs, frequencies):
    """Voltage of each output node for a unit current into a node, by frequency and output, from one solve each."""
    conductance, capacitance, _, _ = network.matrices()
    source = network.vector(node)
    probes = np.array([network.vector(output) for output in outputs])
    return np.array([probes @ np.linalg.solve(conductance + 2j * np.pi * frequency * capacitance, source)
                     for frequency in frequencies])


def transfer(network, node, output, frequencies):
    """Output voltage for a unit current into a node, at each frequency."""
    return transfers(network, node, [output], frequencies)[:, 0]


def noise_density(network, output, frequencies):
    """Output noise density of every source, by label, in V^2/Hz at each frequency."""
    conductance, capacitance, _, _ = network.matrices()
    probe = network.vector(output)
    sources = network.noise
    densities = {}
    for index, frequency in enumerate(frequencies):
        matrix = conductance + 2j * np.pi * frequency * capacitance
        adjoint = np.linalg.solve(matrix.T, probe)
        for a, b, white, flicker, slope, label, group in sources:
            gain = sum(sign * adjoint[network.nodes[node]] for node, sign in ((a, 1), (b, -1))
                       if node in network.nodes)
            density = (white + flicker / frequency ** slope) * abs(gain) ** 2
            densities.setdefault((label, group), np.zeros(len(frequencies)))[index] += density
    return densities


def integrate(frequencies, density):
    """Trapezoidal integral of a density over frequency."""
    return float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(frequencies)))
