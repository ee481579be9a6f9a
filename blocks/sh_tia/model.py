"""Small-signal loop model for sh_tia"""

import math

import numpy as np


class Network:
    """A linear network solved by modified nodal analysis, node 0 is ground."""

    def __init__(self):
        self.nodes = {"0": -1}
        self.admittances = []     # (a, b, conductance, capacitance)
        self.sources = []         # (a, b, gm, control_plus, control_minus): current a -> b
        self.voltages = []        # (plus, minus, value)
        self.currents = []        # (into node, value)

    def node(self, name):
        if name not in self.nodes:
            self.nodes[name] = len(self.nodes) - 1
        return self.nodes[name]

    def element(self, a, b, conductance=0.0, capacitance=0.0):
        self.admittances.append((self.node(a), self.node(b), conductance, capacitance))

    def resistor(self, a, b, ohms):
        if ohms <= 0:
            raise ValueError(f"resistor {a}-{b} of {ohms} ohm")
        self.element(a, b, conductance=1 / ohms)

    def vccs(self, a, b, gm, plus, minus="0"):
        """A current gm (v(plus) - v(minus)) flowing from a through the source to b."""
        self.sources.append((self.node(a), self.node(b), gm, self.node(plus), self.node(minus)))

    def voltage(self, plus, minus, value):
        self.voltages.append((self.node(plus), self.node(minus), value))
        return len(self.voltages) - 1

    def current(self, node, value):
        self.currents.append((self.node(node), value))

    def solve(self, frequency):
        """Node voltages and voltage-source currents (from plus through the source to minus)."""
        g, c, b = matrices(self)
        size = len(self.nodes) - 1
        solution = np.linalg.solve(g + 2j * math.pi * frequency * c, b.astype(complex))
        voltages = {name: (solution[index] if index >= 0 else 0) for name, index in self.nodes.items()}
        return voltages, solution[size:]


def tian(build, frequencies):
    """Loop gain by Tian's method. build(probe_volts, probe_amps) returns a Network in which a
    voltage source of probe_volts runs from the returning node r to the forward node f (its
    index is 0) and probe_amps is injected into r."""
    gains = []
    for frequency in frequencies:
        network = build(1.0, 0.0)
        voltages, _ = network.solve(frequency)
        forward_volts = -voltages["r"] / voltages["f"]
        network = build(0.0, 1.0)
        _, branch = network.solve(frequency)
        forward = -branch[0]
        if forward == 0:
            # a forward node that draws no current leaves the voltage ratio as the loop gain
            gains.append(forward_volts)
            continue
        forward_amps = -(forward - 1.0) / forward
        gains.append((forward_volts * forward_amps - 1) / (forward_volts + forward_amps + 2))
    return np.array(gains)


def margins(frequencies, gains):
    """DC gain (dB), unity-gain frequency and phase margin (deg) of a loop gain."""
    magnitude = 20 * np.log10(np.abs(gains))
    phase = np.degrees(np.unwrap(np.angle(gains)))
    below = np.nonzero(magnitude < 0)[0]
    if len(below) == 0 or below[0] == 0:
        return {"dc_db": float(magnitude[0]), "fu": math.nan, "pm": math.nan}
    index = below[0]
    span = (0 - magnitude[index - 1]) / (magnitude[index] - magnitude[index - 1])
    log_f = math.log10(frequencies[index - 1]) + span * (
        math.log10(frequencies[index]) - math.log10(frequencies[index - 1]))
    phase_u = phase[index - 1] + span * (phase[index] - phase[index - 1])
    return {"dc_db": float(magnitude[0]), "fu": 10 ** log_f, "pm": float(180 + phase_u)}


def gain_at(frequencies, gains, frequency):
    magnitude = 20 * np.log10(np.abs(gains))
    return float(np.interp(math.log10(frequency), np.log10(frequencies), magnitude))


def matrices(network):
    """The real matrices G, C and source vector b of network, so that
    G x + C dx/dt = b; x holds the node voltages, then the currents of the
    voltage sources."""
    size = len(network.nodes) - 1
    count = size + len(network.voltages)
    if count == 0:
        raise ValueError("a network without nodes has no response")
    g = np.zeros((count, count))
    c = np.zeros((count, count))
    b = np.zeros(count)
    for a, other, conductance, capacitance in network.admittances:
        for i, j, sign in ((a, a, 1), (other, other, 1), (a, other, -1), (other, a, -1)):
            if i >= 0 and j >= 0:
                g[i, j] += sign * conductance
                c[i, j] += sign * capacitance
    for a, other, gm, plus, minus in network.sources:
        for row, row_sign in ((a, 1), (other, -1)):
            if row < 0:
                continue
            if plus >= 0:
                g[row, plus] += row_sign * gm
            if minus >= 0:
                g[row, minus] -= row_sign * gm
    for index, (plus, minus, value) in enumerate(network.voltages):
        row = size + index
        for node, sign in ((plus, 1), (minus, -1)):
            if node >= 0:
                g[row, node] += sign
                g[node, row] += sign
        b[row] = value
    for node, value in network.currents:
        if node >= 0:
            b[node] += value
    return g, c, b


def step_response(network, node, step, duration):
    """Voltage of node after the sources of network step from zero to their
    values at time zero, by the trapezoidal rule with a fixed step; returns
    the times and the voltages."""
    if step <= 0 or duration <= step:
        raise ValueError(f"step {step} and duration {duration}: the step must be positive and shorter")
    if node not in network.nodes or network.nodes[node] < 0:
        raise ValueError(f"node {node} is not in the network")
    g, c, b = matrices(network)
    forward = np.linalg.inv(g + 2 * c / step)
    back = 2 * c / step - g
    index = network.nodes[node]
    count = int(round(duration / step))
    state = np.zeros(len(b))
    values = np.empty(count)
    for k in range(count):
        state = forward @ (back @ state + 2 * b)
        values[k] = state[index]
    if not np.all(np.isfinite(values)):
        raise ValueError("the step response is not finite")
    return (np.arange(count) + 1) * step, values


def settling_time(times, values, band):
    """The time after which values stay within band (a fraction of the
    final value, the last one) of the final value; the last time at which
    they were outside it, or zero if never."""
    if len(times) != len(values) or len(values) < 2:
        raise ValueError("a settling time needs a response of two points or more")
    if not 0 < band < 1:
        raise ValueError(f"band {band}: a fraction between 0 and 1")
    final = values[-1]
    if final == 0:
        raise ValueError("a response that ends at zero has no relative band")
    outside = np.nonzero(np.abs(values - final) > band * abs(final))[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] >= len(values) - 2:
        raise ValueError("the response has not settled by its end")
    return float(times[outside[-1]])
