import dataclasses

import numpy as np
from scipy.integrate import solve_ivp, trapezoid

from rodquad import MeasurementError, response, spectrum

NODES = ("mid1", "out1", "mid2", "out2")
CURRENTS = ("min", "nom", "max")
GROUPINGS = ("linearized", "conventional")
BLOCKER_BINS = (30, 59)     # blockers at 3.0 and 5.9 fc, on bins of fc/10
BLOCKER_FLOOR_DB = 20.0     # floor under the blocker IM3 reading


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

    @property
    def shares(self):
        return self.share_a, 1.0 - self.share_a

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
    square w of the differential source v_d = 2 u_s at the tail of each:

        C_k du_k/dt = p_k - g_o,k u_k
        tau_k dp_k/dt = s_k(v_d, w_k) i_k(gates) - p_k
        tau_p,k dw_k/dt = v_d^2 - w_k

    where s_k is the tail scale of transconductor k. Without a tail pole w_k stays at rest.

    Transconductor 1 of a biquad reads (input - output) into its middle node, and
    transconductor 2 reads (middle - output) into its output node. Transconductor 1 of
    biquad 1 is wide (rq_ota_wide), the other three are ota (rq_ota). From small-signal
    readings alone both are linear Transconductors.
    """

    wide: WideTransconductor
    ota: Transconductor
    nodes_f: dict
    grouping: str = "linearized"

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
        return np.array([stage.current(*gate_voltages(self.grouping, plus, minus))
                         for stage, (plus, minus) in zip(self.transconductors,
                                                         self._readings(source, voltages))])

    def _lag_rates(self):
        pole = self._each("tail_pole_s")
        return np.divide(1.0, pole, out=np.zeros(4), where=pole > 0)

    def derivative(self, source, state):
        voltages, currents, lagged = state[:4], state[4:8], state[8:]
        capacitance = np.array([self.nodes_f[node] for node in NODES])
        drive = self._drive(source, voltages) * self._tails(source, lagged)
        return np.concatenate([(currents - self._each("conductance_s") * voltages) / capacitance,
                               (drive - currents) / self._each("tau_s"),
                               ((2.0 * source) ** 2 - lagged) * self._lag_rates()])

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

        scale = np.concatenate([np.full(4, 1e-15), 1e-15 * self._each("gm_s"), np.full(4, 1e-15)])
        solution = solve_ivp(lambda t, state: self.derivative(source(t), state),
                             (0.0, time[-1]), np.zeros(12), method="Radau", t_eval=time,
                             rtol=rtol, atol=scale, max_step=step,
                             jac=lambda t, state: self._jacobian(source(t), state))
        if not solution.success:
            raise MeasurementError(f"model integration failed: {solution.message}")
        return solution.t, 2.0 * solution.y[NODES.index("out2")]

    def _jacobian(self, source, state):
        voltages, lagged = state[:4], state[8:]
        slope_a, slope_b = self._slopes(source, voltages)
        if self.grouping == "linearized":
            plus = minus = [a + b for a, b in zip(slope_a, slope_b)]
        else:
            plus, minus = [2.0 * a for a in slope_a], [2.0 * b for b in slope_b]
        tails = self._tails(source, lagged)
        jacobian = np.zeros((12, 12))
        jacobian[:8, :8] = self._matrix(tails * np.array(plus), tails * np.array(minus))[0]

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
        for stage, (plus, minus) in zip(self.transconductors, self._readings(source, voltages)):
            gate_a, gate_b = gate_voltages(self.grouping, plus, minus)
            slopes_a.append(stage.slope(0, gate_a))
            slopes_b.append(stage.slope(1, gate_b))
        return slopes_a, slopes_b

    def hd3(self, amplitude_v, tone_hz, periods=8, settle=2, steps_per_period=2000):
        """HD3 in dBc read as the transistors' is, floor checked."""
        time, wave = self.waveform(amplitude_v, tone_hz, periods + settle, steps_per_period)
        return spectrum.accept_floor(spectrum.harmonic_distortion(time, wave, tone_hz, periods))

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
    vbn = dict(tail_zero_s=lead * pole, tail_pole_s=pole)

    # RQ_OTA, one tanh pair an input
    pairs = [(value(lambda entry, pair=pair: entry[pair]["current_a"] / entry[pair]["scale_v"]),
              value(lambda entry, pair=pair: entry[pair]["scale_v"])) for pair in ("pair_a", "pair_b")]
    ota.update(scale_v=tuple(scale for _, scale in pairs),
               share_a=pairs[0][0] / (pairs[0][0] + pairs[1][0]),
               noise_a2_hz=value(lambda entry: entry["noise_a2_hz"]),
               tail_v2=value(lambda entry: entry["tail"]["modulation_v2"], logarithmic=False),
               **vbn)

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
    return WideTransconductor(**wide), Transconductor(**ota), nodes


def tuned(table, target_hz=100e3, grouping="linearized", iterations=8):
    """The filter at the tuning current that gives target_hz, and that current."""
    low, high = (min(table[key]["itune_a"] for key in CURRENTS),
                 max(table[key]["itune_a"] for key in CURRENTS))
    current = table["nom"]["itune_a"]
    for _ in range(iterations):
        found = Filter(*interpolate(table, current), grouping).cutoff_hz()
        current = float(np.clip(current * target_hz / found, low, high))
    model = Filter(*interpolate(table, current), grouping)
    if abs(model.cutoff_hz() / target_hz - 1.0) > 1e-3:
        raise MeasurementError(f"no tuning current gives a {target_hz:.4g} Hz cutoff")
    return model, current
