import dataclasses

import numpy as np
from scipy.integrate import solve_ivp, trapezoid

from rodquad import MeasurementError, response, spectrum

NODES = ("mid1", "out1", "mid2", "out2")
CURRENTS = ("min", "nom", "max")
GROUPINGS = ("linearized", "conventional")


# TRANSCONDUCTOR
@dataclasses.dataclass(frozen=True)
class Transconductor:
    """One rq_ota, in half-circuit terms (volts against VCM, amps into each side).

    gm_s is the current into one side for one volt on the gates of both pairs, from the
    AC run. Pair k takes the share s_k of it and gives i_k = s_k gm V_k tanh(v_k / V_k),
    where v_k is its gate difference and V_k (2 n U_T in weak inversion) comes from the
    DC sweep. Without scale_v the pairs are linear. The folding node delays the sum by
    one pole (tau), and the output sees the conductance g_o. offset_v adds to the gate
    difference of both pairs, and noise_a2_hz is the density of the differential
    short-circuit output current.
    """

    gm_s: float
    tau_s: float
    conductance_s: float
    scale_v: tuple = None   # V_s of pairs A and B
    share_a: float = 0.5
    noise_a2_hz: float = 0.0
    offset_v: float = 0.0

    @property
    def shares(self):
        return self.share_a, 1.0 - self.share_a

    def current(self, pair_a_v, pair_b_v):
        total = 0.0
        for index, (share, gate) in enumerate(zip(self.shares, (pair_a_v, pair_b_v))):
            gate = gate + self.offset_v
            if self.scale_v is None:
                total = total + share * self.gm_s * gate
            else:
                scale = self.scale_v[index]
                total = total + share * self.gm_s * scale * np.tanh(gate / scale)
        return total

    def slope(self, index, gate):
        """Small-signal current of one pair for one volt at its gate difference."""
        share = self.shares[index]
        if self.scale_v is None:
            return share * self.gm_s
        return share * self.gm_s / np.cosh((gate + self.offset_v) / self.scale_v[index]) ** 2


def gate_voltages(grouping, plus, minus):
    """Gate differences of pairs A and B for a transconductor reading (plus - minus).

    Regrouped, pair A reads (plus_P, minus_P) and pair B (minus_N, plus_N), so each sees
    only the difference. Conventional, pair A reads (plus_P, plus_N) and pair B
    (minus_N, minus_P), so each sees a whole differential swing.
    """
    if grouping == "linearized":
        return plus - minus, plus - minus
    if grouping == "conventional":
        return 2.0 * plus, -2.0 * minus
    raise ValueError(f"unknown grouping {grouping!r}")


# FILTER
@dataclasses.dataclass(frozen=True)
class Filter:
    """Two biquads of two transconductors each, every node a capacitance per side.

    States are the half-circuit voltages u of mid1, out1, mid2 and out2, then the
    delayed output currents p of the transconductor that charges each node:

        C_k du_k/dt = p_k - g_o u_k
        tau dp_k/dt = i_k(gates) - p_k

    Transconductor 1 of a biquad reads (input - output) into its middle node, and
    transconductor 2 reads (middle - output) into its output node.
    """

    ota: Transconductor
    nodes_f: dict
    grouping: str = "linearized"

    def __post_init__(self):
        if set(self.nodes_f) != set(NODES) or not all(value > 0 for value in self.nodes_f.values()):
            raise MeasurementError(f"node capacitances must be positive for {', '.join(NODES)}")
        if self.grouping not in GROUPINGS:
            raise MeasurementError(f"grouping is one of {', '.join(GROUPINGS)}")

    def _readings(self, source, voltages):
        mid1, out1, mid2, out2 = voltages
        return ((source, out1), (mid1, out1), (out1, out2), (mid2, out2))

    def derivative(self, source, state):
        voltages, currents = state[:4], state[4:]
        capacitance = np.array([self.nodes_f[node] for node in NODES])
        drive = np.array([self.ota.current(*gate_voltages(self.grouping, plus, minus))
                          for plus, minus in self._readings(source, voltages)])
        return np.concatenate([(currents - self.ota.conductance_s * voltages) / capacitance,
                               (drive - currents) / self.ota.tau_s])

    # SMALL SIGNAL
    WIRING = ((None, 1), (0, 1), (1, 3), (2, 3))   # nodes that each transconductor reads

    def _matrix(self, plus_gains, minus_gains):
        """State matrix and source column for the given gains of each transconductor on
        the node that it reads positively and the node that it reads negatively."""
        capacitance = np.array([self.nodes_f[node] for node in NODES])
        tau = self.ota.tau_s
        matrix = np.zeros((8, 8))
        source = np.zeros(8)
        for node, (plus, minus) in enumerate(self.WIRING):
            matrix[node, node] = -self.ota.conductance_s / capacitance[node]
            matrix[node, 4 + node] = 1.0 / capacitance[node]
            matrix[4 + node, 4 + node] = -1.0 / tau
            if plus is None:
                source[4 + node] = plus_gains[node] / tau
            else:
                matrix[4 + node, plus] += plus_gains[node] / tau
            matrix[4 + node, minus] -= minus_gains[node] / tau
        return matrix, source

    def linear(self):
        """State matrices A, B (source) and N (a noise current into each node) at rest."""
        gm = self.ota.gm_s
        if self.grouping == "conventional":
            gains = [2.0 * share * gm for share in self.ota.shares]
        else:
            gains = [gm, gm]
        matrix, source = self._matrix([gains[0]] * 4, [gains[1]] * 4)
        capacitance = np.array([self.nodes_f[node] for node in NODES])
        noise = np.vstack([np.diag(1.0 / capacitance), np.zeros((4, 4))])
        return matrix, source, noise

    def transfer(self, frequency, node="out2"):
        """Differential gain from the source to a node at each frequency."""
        matrix, source, _ = self.linear()
        row = NODES.index(node)
        return np.array([np.linalg.solve(2j * np.pi * f * np.eye(8) - matrix, source)[row]
                         for f in np.atleast_1d(frequency)])

    def cutoff_hz(self):
        frequency = np.logspace(2, 8, 601)
        return response.cutoff_hz(frequency, self.transfer(frequency))

    def noise_density(self, frequency):
        """Differential output noise density in V^2/Hz from the four transconductors.

        A differential current i_d moves each side by i_d/2, and the output is twice a
        side, so the density at the output is |H|^2 times that of i_d.
        """
        matrix, _, noise = self.linear()
        density = []
        for f in np.atleast_1d(frequency):
            gains = np.linalg.solve(2j * np.pi * f * np.eye(8) - matrix, noise)[NODES.index("out2")]
            density.append(np.sum(np.abs(gains) ** 2) * self.ota.noise_a2_hz)
        return np.array(density)

    def offset_gains(self):
        """DC gain from the gate offset of each transconductor to the differential output.

        An offset d on both pairs of one transconductor drives gm d into its node, which
        the small-signal equations carry to the output like any other current.
        """
        matrix, _, noise = self.linear()
        sides = -np.linalg.solve(matrix, noise)[NODES.index("out2")]
        return 2.0 * self.ota.gm_s * sides

    def output_offset_sigma(self, sigma_v):
        """Sigma of the output offset for independent gate offsets of sigma_v each."""
        return float(sigma_v * np.sqrt(np.sum(self.offset_gains() ** 2)))

    def noise_uvrms(self, low_hz=100.0, high_hz=1e6, points=400):
        frequency = np.logspace(np.log10(low_hz), np.log10(high_hz), points)
        return float(np.sqrt(trapezoid(self.noise_density(frequency), frequency)) * 1e6)

    # LARGE SIGNAL
    def waveform(self, amplitude_v, tone_hz, periods=10, steps_per_period=2000, rtol=1e-10,
                 second_tone_hz=None):
        """Differential output for a sine of differential peak amplitude_v at tone_hz.

        With second_tone_hz, two tones of amplitude_v each. The output is sampled on a
        uniform grid of steps_per_period points a period, which is also the largest step
        that the implicit solver takes.
        """
        step = 1.0 / (tone_hz * steps_per_period)
        time = np.arange(periods * steps_per_period + 1) * step

        def source(t):
            wave = np.sin(2 * np.pi * tone_hz * t)
            if second_tone_hz is not None:
                wave = wave + np.sin(2 * np.pi * second_tone_hz * t)
            return 0.5 * amplitude_v * wave

        scale = np.concatenate([np.full(4, 1e-15), np.full(4, 1e-15 * self.ota.gm_s)])
        solution = solve_ivp(lambda t, state: self.derivative(source(t), state),
                             (0.0, time[-1]), np.zeros(8), method="Radau", t_eval=time,
                             rtol=rtol, atol=scale, max_step=step,
                             jac=lambda t, state: self._jacobian(source(t), state))
        if not solution.success:
            raise MeasurementError(f"model integration failed: {solution.message}")
        return solution.t, 2.0 * solution.y[NODES.index("out2")]

    def _jacobian(self, source, state):
        slope_a, slope_b = self._slopes(source, state[:4])
        if self.grouping == "linearized":
            plus = minus = [a + b for a, b in zip(slope_a, slope_b)]
        else:
            plus, minus = [2.0 * a for a in slope_a], [2.0 * b for b in slope_b]
        return self._matrix(plus, minus)[0]

    def _slopes(self, source, voltages):
        slopes_a, slopes_b = [], []
        for plus, minus in self._readings(source, voltages):
            gate_a, gate_b = gate_voltages(self.grouping, plus, minus)
            slopes_a.append(self.ota.slope(0, gate_a))
            slopes_b.append(self.ota.slope(1, gate_b))
        return slopes_a, slopes_b

    def hd3(self, amplitude_v, tone_hz, periods=8, settle=2, steps_per_period=2000):
        """HD3 in dBc read as the transistors' is, floor checked."""
        time, wave = self.waveform(amplitude_v, tone_hz, periods + settle, steps_per_period)
        return spectrum.accept_floor(spectrum.harmonic_distortion(time, wave, tone_hz, periods))


# PARAMETERS
def interpolate(table, itune_a, large_signal=True):
    """Transconductor and node capacitances at itune_a from the characterised currents.

    Each parameter is interpolated in log against log current between the characterised
    tuning currents, and outside them it fails. Without large_signal the pairs are linear
    and the noise is left out, which needs only the small-signal readings.
    """
    points = sorted((entry["itune_a"], entry) for key, entry in table.items() if key in CURRENTS)
    currents = np.log([point[0] for point in points])
    where = np.log(itune_a)
    if not currents[0] - 1e-9 <= where <= currents[-1] + 1e-9:
        raise MeasurementError(f"{itune_a:.4g} A lies outside the characterised currents")

    def value(read):
        readings = np.log([read(point[1]) for point in points])
        return float(np.exp(np.interp(where, currents, readings) if len(points) > 1 else readings[0]))

    common = dict(gm_s=value(lambda entry: entry["transconductance_s"]),
                  tau_s=value(lambda entry: entry["pole_s"]),
                  conductance_s=value(lambda entry: entry["output_conductance_s"]))
    if large_signal:
        pairs = [(value(lambda entry, pair=pair: entry[pair]["current_a"] / entry[pair]["scale_v"]),
                  value(lambda entry, pair=pair: entry[pair]["scale_v"])) for pair in ("pair_a", "pair_b")]
        common.update(scale_v=tuple(scale for _, scale in pairs),
                      share_a=pairs[0][0] / (pairs[0][0] + pairs[1][0]),
                      noise_a2_hz=value(lambda entry: entry["noise_a2_hz"]))
    nodes = {node: value(lambda entry, node=node: entry["nodes_f"][node]) for node in NODES}
    return Transconductor(**common), nodes


def tuned(table, target_hz=100e3, grouping="linearized", iterations=8):
    """The filter at the tuning current that gives target_hz, and that current."""
    low, high = (min(table[key]["itune_a"] for key in CURRENTS),
                 max(table[key]["itune_a"] for key in CURRENTS))
    current = table["nom"]["itune_a"]
    for _ in range(iterations):
        ota, nodes = interpolate(table, current)
        found = Filter(ota, nodes, grouping).cutoff_hz()
        current = float(np.clip(current * target_hz / found, low, high))
    ota, nodes = interpolate(table, current)
    model = Filter(ota, nodes, grouping)
    if abs(model.cutoff_hz() / target_hz - 1.0) > 1e-3:
        raise MeasurementError(f"no tuning current gives a {target_hz:.4g} Hz cutoff")
    return model, current
