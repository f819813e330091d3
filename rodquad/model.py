import dataclasses
import functools
import json
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp, trapezoid
from scipy.interpolate import CubicSpline

from rodquad import MeasurementError, response, spectrum

NODES = ("mid1", "out1", "mid2", "out2")
CURRENTS = ("min", "nom", "max")
GROUPINGS = ("linearized", "conventional")
BLOCKER_BINS = (30, 59)     # blockers at 3.0 and 5.9 fc, on bins of fc/10
BLOCKER_FLOOR_DB = 20.0     # floor under the blocker IM3 reading
CMFB_TAIL_SHARE = 0.25      # a CMFB pair's tail (one unit) against an OTA pair's (four)
OWN_TOLERANCE = 0.25        # misfit of the own ripple at either characterised tone


# TRANSCONDUCTORS
@dataclasses.dataclass(frozen=True)
class Transconductor:
    """One rq_ota, in half-circuit terms (volts against VCM, amps into each side).

    gm_s is the current into one side for one volt on the gates of both pairs, from the
    AC run. Pair k takes the share s_k of it, and V_k (2 n U_T in weak inversion) comes from
    its DC sweep. Without scale_v the pairs are linear. The folding node delays the sum by
    one pole (tau), and the output sees the conductance g_o. offset_v adds to the gate
    difference of both pairs, and noise_a2_hz is the density of the differential
    short-circuit output current. tail_v2, tail_zero_s and tail_pole_s are k, tau_z and
    tau_p of the tail's modulation by the filter's differential input (see tail_scale).
    """

    gm_s: float
    tau_s: float
    conductance_s: float
    scale_v: tuple = None   # V_s of pairs A and B
    share_a: float = 0.5
    noise_a2_hz: float = 0.0
    offset_v: float = 0.0
    tail_v2: float = 0.0    # 1/V^2
    tail_zero_s: float = 0.0
    tail_pole_s: float = 0.0
    vbn_gain_v: float = 0.0  # 1/V, current scale per volt of ripple on VBN

    @property
    def shares(self):
        return self.share_a, 1.0 - self.share_a

    def tails(self):
        """Half the tail current of the pairs of inputs A and B, in A."""
        if self.scale_v is None:
            return 0.0, 0.0
        return tuple(share * self.gm_s * scale for share, scale in zip(self.shares, self.scale_v))

    def current(self, pair_a_v, pair_b_v):
        """i = sum_k s_k gm V_k tanh((v_k + offset) / V_k) over pairs A and B."""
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


@dataclasses.dataclass(frozen=True)
class WideTransconductor(Transconductor):
    """One rq_ota_wide, whose inputs A and B are doublets of offset tanh pairs.

    Doublet k follows its DC sweep f_k(v) = sum_j I_j tanh((v - d_j) / V_j), scaled so
    that its slope at rest is its share s_k of the AC run's gm_s. The other fields are those
    of Transconductor, whose scale_v it does not use.
    """

    doublets: tuple = ()    # terms (I_j, d_j, V_j) of doublets A and B

    def current(self, pair_a_v, pair_b_v):
        """i = sum_k s_k gm f_k(v_k + offset) / f_k'(0) over doublets A and B."""
        total = 0.0
        for share, terms, gate in zip(self.shares, self.doublets, (pair_a_v, pair_b_v)):
            gate = gate + self.offset_v
            doublet = sum(amplitude * np.tanh((gate - offset) / scale)
                          for amplitude, offset, scale in terms)
            total = total + share * self.gm_s * doublet / doublet_slope(terms)
        return total

    def slope(self, index, gate):
        """Small-signal current of one doublet for one volt at its gate difference."""
        terms = self.doublets[index]
        ratio = doublet_slope(terms, gate + self.offset_v) / doublet_slope(terms)
        return self.shares[index] * self.gm_s * ratio

    def tails(self):
        return tuple(share * self.gm_s * sum(term[0] for term in terms) / doublet_slope(terms)
                     for share, terms in zip(self.shares, self.doublets))


def log_cosh(x):
    """ln cosh(x), without overflow at large x."""
    x = np.abs(x)
    return x + np.log1p(np.exp(-2.0 * x)) - np.log(2.0)


def doublet_slope(terms, gate=0.0):
    """f'(v) = sum_j (I_j / V_j) / cosh^2((v - d_j) / V_j) of a doublet's terms."""
    return sum(amplitude / scale / np.cosh((gate - offset) / scale) ** 2
               for amplitude, offset, scale in terms)


def tail_scale(stage, differential_v, lagged_v2):
    """s = 1 + k (r v_d^2 + (1 - r) w) with r = tau_z / tau_p and tau_p dw/dt = v_d^2 - w,
    the scale of a transconductor's whole current for a differential voltage v_d at the
    filter's input pins.

    That is k v_d^2 through (1 + s tau_z) / (1 + s tau_p). rq_bias takes its copies of the
    tail voltage from the input pins, so VBN, and with it the tail of every OTA, moves with
    the square of the input, and the copies' charge leads that ripple by a zero under VBN's
    pole. Without a pole r is 1 and s is 1 + k v_d^2.
    """
    lead = stage.tail_zero_s / stage.tail_pole_s if stage.tail_pole_s > 0 else 1.0
    return 1.0 + stage.tail_v2 * (lead * differential_v ** 2 + (1.0 - lead) * lagged_v2)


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
    delayed output currents p of the transconductor that charges each node, then the lagged
    square w of the differential source v_d = 2 u_s at the tail of each, then the lagged
    ripple x of the OTAs' own tails:

        C_k du_k/dt = p_k - g_o,k u_k
        tau_k dp_k/dt = (s_k(v_d, w_k) + a_k e) i_k(gates) - p_k
        tau_p,k dw_k/dt = v_d^2 - w_k
        tau_v dx/dt = R - x,  e = (R - x) / tau_v

    where s_k is the tail scale of transconductor k through rq_bias's references, e the
    ripple on VBN from the tails of every OTA and CMFB pair, and a_k the current scale per
    volt of it (see own_ripple). Without a tail pole w_k stays at rest, and without own_pole_s
    e is zero.

    Transconductor 1 of a biquad reads (input - output) into its middle node, and
    transconductor 2 reads (middle - output) into its output node. Transconductor 1 of
    biquad 1 is wide (rq_ota_wide), the other three are ota (rq_ota). From small-signal
    readings alone both are linear Transconductors.
    """

    wide: WideTransconductor
    ota: Transconductor
    nodes_f: dict
    grouping: str = "linearized"
    own_gain: tuple = (0.0, 0.0)   # K_cm and K_v of own_ripple
    own_pole_s: float = 0.0        # tau_v, VBN's pole
    offsets_v: tuple = (0.0, 0.0, 0.0, 0.0)   # gate offset of each transconductor

    def __post_init__(self):
        if set(self.nodes_f) != set(NODES) or not all(value > 0 for value in self.nodes_f.values()):
            raise MeasurementError(f"node capacitances must be positive for {', '.join(NODES)}")
        if self.grouping not in GROUPINGS:
            raise MeasurementError(f"grouping is one of {', '.join(GROUPINGS)}")

    @property
    def transconductors(self):
        """The transconductor that charges each node, in the order of NODES."""
        return self.wide, self.ota, self.ota, self.ota

    def _each(self, name):
        return np.array([getattr(stage, name) for stage in self.transconductors])

    def _readings(self, source, voltages):
        mid1, out1, mid2, out2 = voltages
        return ((source, out1), (mid1, out1), (out1, out2), (mid2, out2))

    def _tails(self, source, lagged):
        return np.array([tail_scale(stage, 2.0 * source, square)
                         for stage, square in zip(self.transconductors, lagged)])

    def _drive(self, source, voltages):
        return np.array([stage.current(*(gate + offset for gate in gate_voltages(self.grouping, plus, minus)))
                         for stage, offset, (plus, minus) in zip(self.transconductors, self.offsets_v,
                                                                 self._readings(source, voltages))])

    def _lag_rates(self):
        pole = self._each("tail_pole_s")
        return np.divide(1.0, pole, out=np.zeros(4), where=pole > 0)

    # OWN TAIL RIPPLE
    REFERENCES = (0, 0, 2, 2)   # node (0 the source) that each node's CMFB reads as reference

    def _tail_rows(self):
        """Every tail on VBN as (weight, common-mode row, gate-difference row, stage, input).

        Rows weigh the half-circuit voltages [source, mid1, out1, mid2, out2]. A CMFB pair
        takes the square of rq_ota's input A.
        """
        eye = np.eye(5)
        rows = []
        for stage, (node, (plus, minus)) in zip(self.transconductors, enumerate(self.WIRING)):
            plus, minus = eye[0 if plus is None else plus + 1], eye[minus + 1]
            tails = stage.tails()
            if self.grouping == "linearized":
                rows += [(tails[0], (plus + minus) / 2, plus - minus, stage, 0),
                         (tails[1], -(plus + minus) / 2, plus - minus, stage, 1)]
            else:
                rows += [(tails[0], 0 * plus, 2 * plus, stage, 0),
                         (tails[1], 0 * plus, -2 * minus, stage, 1)]
            weight = CMFB_TAIL_SHARE * np.mean(self.ota.tails())
            output, reference = eye[node + 1], eye[self.REFERENCES[node]]
            rows += [(weight, sign * (output + reference) / 2, sign * (output - reference), self.ota, 0)
                     for sign in (1.0, -1.0)]
        return rows

    @functools.cached_property
    def _tail_terms(self):
        """_tail_rows as arrays: the weights and common-mode rows of the tails, then for every
        tanh term of every tail's square its weight, gate-difference row, offset and scale."""
        rows = self._tail_rows()
        terms = []
        for weight, _, difference, stage, index in rows:
            if isinstance(stage, WideTransconductor):
                doublet = stage.doublets[index]
                total = sum(term[0] for term in doublet)
                terms += [(weight * amplitude / total, difference, offset, scale)
                          for amplitude, offset, scale in doublet]
            elif stage.scale_v is not None:
                terms.append((weight, difference, 0.0, stage.scale_v[index]))
        weights = np.array([row[0] for row in rows])
        common = np.array([row[1] for row in rows])
        if not terms:
            return weights, common, np.zeros(0), np.zeros((0, 5)), np.zeros(0), np.ones(0)
        term_weights, differences, offsets, scales = (np.array(column) for column in zip(*terms))
        return weights, common, term_weights, differences, offsets, scales

    def _squares(self, points):
        """Each term's weighted share of q at points (5, ...), and its dq/dv."""
        _, _, term_weights, differences, offsets, scales = self._tail_terms
        shape = (-1,) + (1,) * (np.ndim(points) - 1)
        offsets, scales = offsets.reshape(shape), scales.reshape(shape)
        inside = (np.tensordot(differences, points, axes=1) - offsets) / scales
        return (2.0 * scales ** 2 * (log_cosh(inside) - log_cosh(offsets / scales)),
                2.0 * scales * np.tanh(inside))

    def _ripple_parts(self, points):
        """sum_t w_t cm_t^2 and sum_t w_t q_t(v_t) for points (5, ...) of half-circuit voltages."""
        weights, common, term_weights, _, _, _ = self._tail_terms
        levels = np.tensordot(common, points, axes=1)
        squares, _ = self._squares(points)
        return (np.tensordot(weights, levels ** 2, axes=1),
                np.tensordot(term_weights, squares, axes=1))

    def own_ripple(self, source, voltages):
        """R = K_cm sum_t w_t cm_t^2 + K_v sum_t w_t q_t(v_t) over the tails t, and dR/du.

        Each pair's tail follows the common mode cm of its gates through the body effect, which
        bends, and rises by n U_T ln cosh of their difference v, whose square q = 2 V^2 ln cosh
        (v / V) is v^2 at small v. Both couple into VBN through the tails' gate-drain
        capacitance, so VBN carries s tau_v R / (1 + s tau_v) in volts. w is half the tail
        current.
        """
        weights, common, term_weights, differences, _, _ = self._tail_terms
        points = np.concatenate([[source], voltages])
        gain_cm, gain_v = self.own_gain
        levels = common @ points
        squares, rises = self._squares(points)
        value = gain_cm * weights @ levels ** 2 + gain_v * term_weights @ squares
        slope = ((2.0 * gain_cm * weights * levels) @ common
                 + (gain_v * term_weights * rises) @ differences)
        return value, slope[1:]

    def _vbn(self, source, voltages, ripple):
        """e, the own ripple on VBN in volts, and de/du."""
        if self.own_pole_s <= 0:
            return 0.0, np.zeros(4)
        value, slope = self.own_ripple(source, voltages)
        return (value - ripple) / self.own_pole_s, slope / self.own_pole_s

    def _scale(self, source, lagged, vbn):
        return self._tails(source, lagged) + self._each("vbn_gain_v") * vbn

    def derivative(self, source, state):
        voltages, currents, lagged, ripple = state[:4], state[4:8], state[8:12], state[12]
        capacitance = np.array([self.nodes_f[node] for node in NODES])
        vbn, _ = self._vbn(source, voltages, ripple)
        drive = self._drive(source, voltages) * self._scale(source, lagged, vbn)
        return np.concatenate([(currents - self._each("conductance_s") * voltages) / capacitance,
                               (drive - currents) / self._each("tau_s"),
                               ((2.0 * source) ** 2 - lagged) * self._lag_rates(),
                               [vbn]])

    # SMALL SIGNAL
    WIRING = ((None, 1), (0, 1), (1, 3), (2, 3))   # nodes that each transconductor reads

    def _matrix(self, plus_gains, minus_gains):
        """State matrix and source column for the given gains of each transconductor on
        the node that it reads positively and the node that it reads negatively."""
        capacitance = np.array([self.nodes_f[node] for node in NODES])
        tau, conductance = self._each("tau_s"), self._each("conductance_s")
        matrix = np.zeros((8, 8))
        source = np.zeros(8)
        for node, (plus, minus) in enumerate(self.WIRING):
            matrix[node, node] = -conductance[node] / capacitance[node]
            matrix[node, 4 + node] = 1.0 / capacitance[node]
            matrix[4 + node, 4 + node] = -1.0 / tau[node]
            if plus is None:
                source[4 + node] = plus_gains[node] / tau[node]
            else:
                matrix[4 + node, plus] += plus_gains[node] / tau[node]
            matrix[4 + node, minus] -= minus_gains[node] / tau[node]
        return matrix, source

    def linear(self):
        """State matrices A, B (source) and N (a noise current into each node) at rest."""
        plus, minus = [], []
        for stage in self.transconductors:
            if self.grouping == "conventional":
                plus.append(2.0 * stage.shares[0] * stage.gm_s)
                minus.append(2.0 * stage.shares[1] * stage.gm_s)
            else:
                plus.append(stage.gm_s)
                minus.append(stage.gm_s)
        matrix, source = self._matrix(plus, minus)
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
        side, so the density at the output is |H|^2 times that of i_d, summed over the
        transconductors with the density of each.
        """
        matrix, _, noise = self.linear()
        currents = self._each("noise_a2_hz")
        density = []
        for f in np.atleast_1d(frequency):
            gains = np.linalg.solve(2j * np.pi * f * np.eye(8) - matrix, noise)[NODES.index("out2")]
            density.append(np.sum(np.abs(gains) ** 2 * currents))
        return np.array(density)

    def offset_gains(self):
        """DC gain from the gate offset of each transconductor to the differential output.

        An offset d on both inputs of one transconductor drives gm d into its node, which
        the small-signal equations carry to the output like any other current.
        """
        matrix, _, noise = self.linear()
        sides = -np.linalg.solve(matrix, noise)[NODES.index("out2")]
        return 2.0 * self._each("gm_s") * sides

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

        return time, self.integrate(time, source, step, rtol)

    def integrate(self, time, source, max_step, rtol=1e-10, noise=None):
        """Differential output at time for the half-circuit source(t), from rest at time[0].

        noise(t), where given, is the current into each side of the four nodes.
        """
        capacitance = np.array([self.nodes_f[node] for node in NODES])

        def rate(t, state):
            change = self.derivative(source(t), state)
            if noise is not None:
                change[:4] += noise(t) / capacitance
            return change

        scale = np.concatenate([np.full(4, 1e-15), 1e-15 * self._each("gm_s"), np.full(5, 1e-15)])
        solution = solve_ivp(rate, (time[0], time[-1]), np.zeros(13), method="Radau", t_eval=time,
                             rtol=rtol, atol=scale, max_step=max_step,
                             jac=lambda t, state: self._jacobian(source(t), state))
        if not solution.success:
            raise MeasurementError(f"model integration failed: {solution.message}")
        return 2.0 * solution.y[NODES.index("out2")]

    def _jacobian(self, source, state):
        voltages, lagged, ripple = state[:4], state[8:12], state[12]
        slope_a, slope_b = self._slopes(source, voltages)
        if self.grouping == "linearized":
            plus = minus = [a + b for a, b in zip(slope_a, slope_b)]
        else:
            plus, minus = [2.0 * a for a in slope_a], [2.0 * b for b in slope_b]
        vbn, slope = self._vbn(source, voltages, ripple)
        tails = self._scale(source, lagged, vbn)
        jacobian = np.zeros((13, 13))
        jacobian[:8, :8] = self._matrix(tails * np.array(plus), tails * np.array(minus))[0]

        # own ripple, through VBN into every transconductor
        if self.own_pole_s > 0:
            gains = self._drive(source, voltages) * self._each("vbn_gain_v") / self._each("tau_s")
            jacobian[4:8, :4] += np.outer(gains, slope)
            jacobian[4:8, 12] = -gains / self.own_pole_s
            jacobian[12, :4] = slope
            jacobian[12, 12] = -1.0 / self.own_pole_s

        # lagged square, through the tail scale of each transconductor
        rates = self._lag_rates()
        lead = self._each("tail_zero_s") * rates
        gains = self._drive(source, voltages) * self._each("tail_v2") * (1.0 - lead)
        for k in range(4):
            jacobian[4 + k, 8 + k] = gains[k] * (rates[k] > 0) / self.transconductors[k].tau_s
            jacobian[8 + k, 8 + k] = -rates[k]
        return jacobian

    def _slopes(self, source, voltages):
        slopes_a, slopes_b = [], []
        for stage, offset, (plus, minus) in zip(self.transconductors, self.offsets_v,
                                                self._readings(source, voltages)):
            gate_a, gate_b = gate_voltages(self.grouping, plus, minus)
            slopes_a.append(stage.slope(0, gate_a + offset))
            slopes_b.append(stage.slope(1, gate_b + offset))
        return slopes_a, slopes_b

    def periodic(self, amplitude_v, tone_hz, points=64, iterations=60, tolerance=1e-12):
        """Differential output over one period of a sine in steady state, at points times
        from the sine's rise, by harmonic balance.

        The states at the points solve D x = f(x, source), D the spectral derivative of a
        period. Each iteration solves the residual's harmonics against the Jacobian averaged
        over the period along the last iterate, which the small swing of the pairs keeps close
        to the Jacobian at every point. A state that nothing drives (a lag without its pole)
        stays at rest. Each update must shrink to tolerance of its state's span.
        """
        if points < 16 or points % 2:
            raise MeasurementError("harmonic balance needs an even count of 16 points or more")
        sources = 0.5 * amplitude_v * np.sin(2 * np.pi * np.arange(points) / points)
        harmonics = np.fft.fftfreq(points, 1.0 / points)
        harmonics[points // 2] = 0.0
        omega = 2j * np.pi * tone_hz * harmonics

        rates = np.concatenate([np.ones(8), self._lag_rates(), [self.own_pole_s]])
        active = np.nonzero(rates > 0)[0]
        floor = np.concatenate([np.full(4, 1e-9), 1e-9 * self._each("gm_s"), np.full(5, 1e-12)])
        states = np.zeros((13, points))
        for _ in range(iterations):
            average = np.mean([self._jacobian(source, states[:, n])
                               for n, source in enumerate(sources)], axis=0)[np.ix_(active, active)]
            rows = np.array([self.derivative(source, states[:, n])
                             for n, source in enumerate(sources)]).T[active]
            residual = np.fft.fft(states[active], axis=1) * omega - np.fft.fft(rows, axis=1)
            step = np.real(np.fft.ifft(np.stack(
                [np.linalg.solve(value * np.eye(active.size) - average, -residual[:, k])
                 for k, value in enumerate(omega)], axis=1), axis=1))
            states[active] += step
            span = np.ptp(states[active], axis=1) + floor[active]
            if np.all(np.max(np.abs(step), axis=1) <= tolerance * span):
                return 2.0 * states[NODES.index("out2")]
        raise MeasurementError(f"harmonic balance did not settle in {iterations} iterations")

    def hd3(self, amplitude_v, tone_hz, periods=8, points=64, steps_per_period=2000):
        """HD3 in dBc read as the transistors' is, floor checked.

        The steady state of one period comes from harmonic balance on points samples, and is
        laid out over periods on a grid of steps_per_period, where it goes through the same
        FFT and floor check as the transistors' waveform.
        """
        wave = self.periodic(amplitude_v, tone_hz, points)
        grid = np.arange(periods * steps_per_period + 1) / steps_per_period
        spectrum_points = np.fft.rfft(wave) / points
        harmonics = np.arange(spectrum_points.size)
        weights = np.where((harmonics == 0) | (harmonics == points // 2), 1.0, 2.0)
        laid = np.real(np.exp(2j * np.pi * np.outer(grid, harmonics))
                       @ (weights * spectrum_points))
        time = grid / tone_hz
        return spectrum.accept_floor(spectrum.harmonic_distortion(time, laid, tone_hz, periods))

    def blocker_im3(self, amplitude_v, periods=2, settle=1, steps_per_period=200, rtol=1e-8):
        """IM3 in dBc of two blockers of differential peak amplitude_v each at 3.0 and 5.9
        times the cutoff, floor checked.

        The blockers sit on bins 30 and 59 of base = fc/10, so that 2 f1 - f2 falls on base
        itself, in band. Its amplitude at the output is read against one blocker at the
        input. The floor is the rms of the bins between the multiples of base, which hold
        no product, and it must lie BLOCKER_FLOOR_DB under the reading. steps_per_period
        counts steps in a period of the lower blocker. The product lies some 40 dB nearer
        its reference than the in-band HD3 does, so rtol is looser than for hd3, which
        halves the run and moves the reading by less than 1e-6 dB.
        """
        if periods < 2:
            raise MeasurementError("the blocker floor needs two periods of base or more")
        base = self.cutoff_hz() / 10
        first, second = (count * base for count in BLOCKER_BINS)
        time, wave = self.waveform(amplitude_v, first, BLOCKER_BINS[0] * (periods + settle),
                                   steps_per_period, rtol, second_tone_hz=second)
        highest = 3 * BLOCKER_BINS[1]
        samples = spectrum.coherent_samples(time, wave, base, periods, highest)
        amplitudes = np.abs(np.fft.rfft(samples)) * 2.0 / samples.size / amplitude_v
        bins = np.arange(1, highest * periods + 1)
        floor = np.sqrt(np.mean(amplitudes[bins[bins % periods != 0]] ** 2))
        with np.errstate(divide="ignore"):
            reading = {"im3_dbc": 20.0 * np.log10(amplitudes[periods]),
                       "floor_dbc": 20.0 * np.log10(floor)}
        if not (np.isfinite(reading["im3_dbc"])
                and reading["floor_dbc"] <= reading["im3_dbc"] - BLOCKER_FLOOR_DB):
            raise MeasurementError(f"blocker floor {reading['floor_dbc']:.1f} dBc is not "
                                   f"{BLOCKER_FLOOR_DB:g} dB under IM3 {reading['im3_dbc']:.1f} dBc")
        return reading


# PARAMETERS
def own_phasors(model, tone_hz, amplitude_v, points=256):
    """2f phasors of sum w cm^2 and sum w q for a sine of differential peak amplitude_v at
    tone_hz, from the model's small-signal node voltages, time zero at the sine's rise."""
    phase = 2 * np.pi * np.arange(points) / points
    source = -0.5j * amplitude_v
    voltages = [source] + [source * model.transfer(tone_hz, node)[0] for node in NODES]
    waves = np.real(np.array(voltages)[:, None] * np.exp(1j * phase))
    return [2.0 * np.mean(part * np.exp(-2j * phase)) for part in model._ripple_parts(waves)]


def fit_own_gain(model, vbn, tolerance=OWN_TOLERANCE):
    """K_cm and K_v that give the measured own ripple on VBN at both characterised tones.

    The ripple is e = s / (1 + s tau_v) (K_cm R_cm + K_v R_v) at twice the tone, with tau_v
    VBN's pole from the references' path, so the two real gains are fitted to the two complex
    readings, and each reading must lie within tolerance of the fit.
    """
    rows, readings = [], []
    for tone, reading in zip(vbn["tones_hz"], vbn["own_v"]):
        lead = 2j * np.pi * 2 * tone
        lead = lead / (1 + lead * vbn["pole_s"])
        rows.append([lead * part for part in own_phasors(model, tone, vbn["amplitude_v"])])
        readings.append(complex(*reading))
    rows, readings = np.array(rows), np.array(readings)
    basis = np.vstack([rows.real, rows.imag])
    gains, *_ = np.linalg.lstsq(basis, np.concatenate([readings.real, readings.imag]), rcond=None)
    misfit = np.abs(rows @ gains / readings - 1)
    if not np.all(misfit <= tolerance):
        raise MeasurementError(f"own ripple on VBN fits its readings only within "
                               f"{', '.join(f'{value:.0%}' for value in misfit)}")
    return tuple(float(gain) for gain in gains)


def filter_at(table, itune_a, grouping="linearized", large_signal=True):
    """The model at itune_a, with VBN's own ripple where the parameters are large-signal."""
    if not large_signal:
        return Filter(*interpolate(table, itune_a, large_signal=False), grouping)
    points = sorted((entry["itune_a"], key) for key, entry in table.items() if key in CURRENTS)
    gains = []
    for current, key in points:
        try:
            vbn = table[key]["vbn"]
            bare = Filter(*interpolate(table, current))
            gains.append(fit_own_gain(bare, vbn))
        except KeyError as error:
            raise MeasurementError(f"the {key} entry has no {error.args[0]}") from None
    where = np.log(itune_a)
    currents = np.log([point[0] for point in points])
    gain = tuple(float(np.interp(where, currents, column)) for column in zip(*gains))
    wide, ota, nodes = interpolate(table, itune_a)
    return Filter(wide, ota, nodes, grouping, own_gain=gain, own_pole_s=ota.tail_pole_s)


def interpolate(table, itune_a, large_signal=True):
    """rq_ota_wide's transconductor, rq_ota's and the node capacitances at itune_a.

    Each parameter is interpolated in log against log current between the characterised
    tuning currents, and outside them it fails. The offsets of a doublet's terms, which
    differ in sign, and the tails' k, which may, go linearly against log current. Without
    large_signal the inputs are linear and the noise is left out, which needs only the
    small-signal readings.
    """
    points = sorted((entry["itune_a"], entry) for key, entry in table.items() if key in CURRENTS)
    currents = np.log([point[0] for point in points])
    where = np.log(itune_a)
    if not currents[0] - 1e-9 <= where <= currents[-1] + 1e-9:
        raise MeasurementError(f"{itune_a:.4g} A lies outside the characterised currents")

    def value(read, logarithmic=True):
        readings = np.array([read(point[1]) for point in points], dtype=float)
        if logarithmic:
            readings = np.log(readings)
        found = np.interp(where, currents, readings) if len(points) > 1 else readings[0]
        return float(np.exp(found) if logarithmic else found)

    def small_signal(part):
        return dict(gm_s=value(lambda entry: part(entry)["transconductance_s"]),
                    tau_s=value(lambda entry: part(entry)["pole_s"]),
                    conductance_s=value(lambda entry: part(entry)["output_conductance_s"]))

    ota = small_signal(lambda entry: entry)
    wide = small_signal(lambda entry: entry["wide"])
    nodes = {node: value(lambda entry, node=node: entry["nodes_f"][node]) for node in NODES}
    if not large_signal:
        return Transconductor(**wide), Transconductor(**ota), nodes

    # VBN RIPPLE, shared by every tail
    # The zero may change sign, so its ratio to the pole goes linearly against log current.
    pole = value(lambda entry: entry["vbn"]["pole_s"])
    lead = value(lambda entry: entry["vbn"]["zero_s"] / entry["vbn"]["pole_s"], logarithmic=False)
    bend = value(lambda entry: entry["vbn"]["bend_v_v2"], logarithmic=False)
    if not bend > 0:
        raise MeasurementError(f"VBN bends by {bend:.3g} V/V^2 with the references, not upwards")
    vbn = dict(tail_zero_s=lead * pole, tail_pole_s=pole)

    # RQ_OTA, one tanh pair an input
    # Each pair's tanh takes the scale of its cubic at rest, where the filter drives it, and
    # its share of gm from the wide sweep's fit.
    slopes = [value(lambda entry, pair=pair: entry[pair]["current_a"] / entry[pair]["scale_v"])
              for pair in ("pair_a", "pair_b")]
    small = [value(lambda entry, pair=pair: entry[pair]["small_scale_v"]) for pair in ("pair_a", "pair_b")]
    ota.update(scale_v=tuple(small),
               share_a=slopes[0] / sum(slopes),
               noise_a2_hz=value(lambda entry: entry["noise_a2_hz"]),
               tail_v2=value(lambda entry: entry["tail"]["modulation_v2"], logarithmic=False),
               **vbn)
    ota["vbn_gain_v"] = ota["tail_v2"] / bend

    # RQ_OTA_WIDE, one doublet an input
    def term(pair, name, index, logarithmic=True):
        return value(lambda entry: entry["wide"][pair][name][index], logarithmic)

    doublets = []
    for pair in ("pair_a", "pair_b"):
        count = len(points[0][1]["wide"][pair]["current_a"])
        doublets.append(tuple((term(pair, "current_a", index),
                               term(pair, "offset_v", index, logarithmic=False),
                               term(pair, "scale_v", index)) for index in range(count)))
    slopes = [doublet_slope(terms) for terms in doublets]
    wide.update(doublets=tuple(doublets), share_a=slopes[0] / sum(slopes),
                noise_a2_hz=value(lambda entry: entry["wide"]["noise_a2_hz"]),
                tail_v2=value(lambda entry: entry["wide"]["tail"]["modulation_v2"],
                              logarithmic=False),
                **vbn)
    wide["vbn_gain_v"] = wide["tail_v2"] / bend
    return WideTransconductor(**wide), Transconductor(**ota), nodes


def tuned(table, target_hz=100e3, grouping="linearized", iterations=8):
    """The filter at the tuning current that gives target_hz, and that current."""
    low, high = (min(table[key]["itune_a"] for key in CURRENTS),
                 max(table[key]["itune_a"] for key in CURRENTS))
    current = table["nom"]["itune_a"]
    for _ in range(iterations):
        found = Filter(*interpolate(table, current), grouping).cutoff_hz()
        current = float(np.clip(current * target_hz / found, low, high))
    model = filter_at(table, current, grouping)
    if abs(model.cutoff_hz() / target_hz - 1.0) > 1e-3:
        raise MeasurementError(f"no tuning current gives a {target_hz:.4g} Hz cutoff")
    return model, current


# THE MODEL FOR A RECEIVER
PARAMETERS = Path(__file__).resolve().parent / "parameters"


@dataclasses.dataclass(frozen=True)
class FilterModel:
    """The filter at one corner from its committed parameters, for any tuning current
    between I_min and I_max and any differential input."""

    corner: str
    table: dict
    offset_sigma_v: float

    @property
    def itune_range_a(self):
        currents = [self.table[key]["itune_a"] for key in CURRENTS]
        return min(currents), max(currents)

    def filter(self, itune_a):
        low, high = self.itune_range_a
        if not low * (1 - 1e-9) <= itune_a <= high * (1 + 1e-9):
            raise MeasurementError(f"tuning current {itune_a:.4g} A lies outside I_min to I_max "
                                   f"({low:.4g} to {high:.4g} A)")
        return filter_at(self.table, itune_a)

    def run(self, t, vin, itune_a, noise=False, offsets=False, seed=1, rtol=1e-7):
        """Differential output on the time grid t for the differential input vin on it.

        The filter starts at rest at t[0]. With offsets each transconductor takes a gate
        offset drawn with the OTA's sigma, and with noise each node takes the white current
        noise of its transconductor, both from a generator seeded with seed.
        """
        t, vin = np.asarray(t, dtype=float), np.asarray(vin, dtype=float)
        if t.ndim != 1 or t.shape != vin.shape or t.size < 4:
            raise MeasurementError("t and vin must be equal 1-D arrays of four points or more")
        if not (np.all(np.isfinite(t)) and np.all(np.isfinite(vin))):
            raise MeasurementError("t and vin must be finite")
        if np.any(np.diff(t) <= 0):
            raise MeasurementError("t must rise")
        model = self.filter(itune_a)
        generator = np.random.default_rng(seed)
        if offsets:
            model = dataclasses.replace(model, offsets_v=tuple(
                generator.normal(0.0, self.offset_sigma_v, 4)))
        currents = held_noise(t, model._each("noise_a2_hz"), generator) if noise else None
        wave = CubicSpline(t, 0.5 * vin)
        step = min(float(np.median(np.diff(t))), 0.05 / model.cutoff_hz())
        return model.integrate(t, lambda at: float(wave(np.clip(at, t[0], t[-1]))), step, rtol,
                               noise=currents)


def held_noise(t, density, generator):
    """Current into each side of the four nodes at any time, white noise of the differential
    densities held on the grid t: a density S gives S / (8 dt) a side in a step dt."""
    steps = np.diff(t, append=t[-1] + (t[-1] - t[-2]))
    samples = generator.normal(size=(4, t.size)) * np.sqrt(np.asarray(density)[:, None] / (8 * steps))
    return lambda at: np.array([np.interp(at, t, row) for row in samples])


def load(corner, folder=PARAMETERS):
    """The FilterModel of corner, such as "tt", from its parameter file in folder."""
    path = Path(folder) / f"{corner}.json"
    known = sorted(item.stem for item in Path(folder).glob("*.json"))
    if corner not in known:
        raise MeasurementError(f"no parameters for corner {corner!r}; the corners are "
                               f"{', '.join(known) or 'none'}")
    try:
        data = json.loads(path.read_text())
        table, sigma = data["table"], float(data["offset_sigma_v"])
        missing = [key for key in CURRENTS if key not in table]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path} is not a parameter file: {error}") from None
    if missing:
        raise MeasurementError(f"{path} has no {', '.join(missing)} entry")
    model = FilterModel(corner, table, sigma)
    model.filter(table["nom"]["itune_a"])
    return model
