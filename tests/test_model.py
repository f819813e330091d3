import dataclasses

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from rodquad import MeasurementError, spectrum
from rodquad.model import (Filter, Transconductor, WideTransconductor, filter_at, fit_own_gain,
                           interpolate, own_phasors, tail_scale, tuned)
from rodquad.model_bench import require_extracted
from rodquad.response import natural_frequency

ROOT = __import__("pathlib").Path(__file__).parent.parent
NODES = {"mid1": 5.5e-12, "out1": 1.6e-12, "mid2": 2.3e-12, "out2": 3.9e-12}
OTA = Transconductor(2e-6, 1e-12, 0.0, (0.07, 0.07), noise_a2_hz=1e-26)


def ideal_doublet(ratio, scale=0.07, current=1.0):
    """Terms of a doublet whose halves differ in W by ratio, offsets +-(V/2) ln(ratio)."""
    offset = scale / 2 * np.log(ratio)
    return ((current, -offset, scale), (current, offset, scale))


WIDE = WideTransconductor(2e-6, 1e-12, 0.0, doublets=(ideal_doublet(4),) * 2, noise_a2_hz=1e-26)


def table(scale=1.0, offset_v=0.054):
    """Characterised parameters at three tuning currents, everything scaling with current.

    The doublets' offsets grow by offset_v/10 a step of current."""
    entries = {}
    for step, (key, ratio) in enumerate((("min", 0.05), ("nom", 1.0), ("max", 20.0))):
        offset = offset_v * (1 + 0.1 * (step - 1))
        doublet = {"current_a": [56e-9 * ratio * scale] * 2, "offset_v": [-offset, offset],
                   "scale_v": [0.078] * 2, "residual": 1e-4}
        entries[key] = {"itune_a": 145e-9 * ratio,
                        "transconductance_s": 2e-6 * ratio * scale,
                        "pair_a": {"current_a": 70e-9 * ratio * scale, "scale_v": 0.068,
                                   "small_scale_v": 0.07},
                        "pair_b": {"current_a": 70e-9 * ratio * scale, "scale_v": 0.068,
                                   "small_scale_v": 0.07},
                        "pole_s": 60e-9 / ratio, "output_conductance_s": 1e-9 * ratio,
                        "noise_a2_hz": 1e-26 * ratio,
                        "tail": {"modulation_v2": 0.004 * (step + 1)},
                        "vbn": {"zero_s": 35e-6 / ratio * (1 - step), "pole_s": 1.5e-6 / ratio,
                                "bend_v_v2": 1.8e-4, "amplitude_v": 0.05,
                                "tones_hz": [2500.0 * ratio, 10000.0 * ratio]},
                        "wide": {"transconductance_s": 1.99e-6 * ratio * scale,
                                 "pair_a": dict(doublet), "pair_b": dict(doublet),
                                 "pole_s": 50e-9 / ratio, "output_conductance_s": 2e-9 * ratio,
                                 "noise_a2_hz": 1.6e-26 * ratio,
                                 "tail": {"modulation_v2": 0.005 * (step + 1)}},
                        "nodes_f": dict(NODES)}
    return with_own_ripple(entries, OWN_GAIN)


OWN_GAIN = (-0.016, 0.23)


def own_readings(model, vbn, gains):
    """The own ripple on VBN that gains give at the entry's tones."""
    readings = []
    for tone in vbn["tones_hz"]:
        lead = 2j * np.pi * 2 * tone
        lead = lead / (1 + lead * vbn["pole_s"])
        common, square = own_phasors(model, tone, vbn["amplitude_v"])
        value = lead * (gains[0] * common + gains[1] * square)
        readings.append([value.real, value.imag])
    return readings


def with_own_ripple(entries, gains):
    for entry in entries.values():
        entry["vbn"]["own_v"] = [[0.0, 0.0]] * 2
    for entry in entries.values():
        model = Filter(*interpolate(entries, entry["itune_a"]))
        entry["vbn"]["own_v"] = own_readings(model, entry["vbn"], gains)
    return entries


# LARGE SIGNAL
def test_lone_tanh_pair_gives_x_squared_over_twelve():
    pair = Transconductor(1e-6, 1e-9, 0.0, (0.07, 0.07), share_a=1.0)
    time = np.arange(4 * 1000 + 1) / (1000 * 10e3)
    for drive in (0.1, 0.3):
        current = pair.current(drive * 0.07 * np.sin(2 * np.pi * 10e3 * time), 0.0)
        hd3 = spectrum.harmonic_distortion(time, current, 10e3, 4)["hd3_dbc"]
        assert hd3 == pytest.approx(20 * np.log10(drive ** 2 / 12), abs=0.5)


@pytest.mark.parametrize("ratio, im3_dbc", [(2 + np.sqrt(3), -48.8), (4, -56.5)])
def test_lone_doublet_gives_the_im3_of_its_tanh_sums(ratio, im3_dbc):
    doublet = WideTransconductor(1e-6, 1e-9, 0.0, doublets=(ideal_doublet(ratio),) * 2, share_a=1.0)
    time = np.arange(2 * 4096 + 1) / 4096
    drive = 0.357 * 0.07 * (np.sin(2 * np.pi * 30 * time) + np.sin(2 * np.pi * 59 * time))
    current = doublet.current(drive, 0.0)
    assert spectrum.intermodulation_dbc(time, current, 30, 59, 1, 2) == pytest.approx(im3_dbc, abs=0.5)


def test_doublet_slope_at_rest_is_its_share_of_gm():
    doublet = WideTransconductor(2e-6, 1e-9, 0.0, doublets=(ideal_doublet(4), ideal_doublet(4, 0.09, 2.0)),
                                 share_a=0.3)
    assert doublet.slope(0, 0.0) == pytest.approx(0.3 * 2e-6, rel=1e-12)
    assert doublet.slope(1, 0.0) == pytest.approx(0.7 * 2e-6, rel=1e-12)
    assert doublet.current(1e-7, 1e-7) / 1e-7 == pytest.approx(2e-6, rel=1e-6)
    for gate in (-0.08, 0.03, 0.15):
        step = 1e-6
        rise = (doublet.current(0.0, gate + step) - doublet.current(0.0, gate - step)) / (2 * step)
        assert doublet.slope(1, gate) == pytest.approx(rise, rel=1e-6)


OWN = dict(own_gain=(-2e-3, 4e-4), own_pole_s=2e-6)


@pytest.mark.parametrize("tail,own", [({}, {}), (dict(tail_v2=0.8, tail_zero_s=40e-6, tail_pole_s=2e-6), {}),
                                      (dict(tail_v2=0.3), {}),
                                      (dict(tail_v2=0.3, vbn_gain_v=20.0), OWN)])
def test_jacobian_matches_the_state_equations(tail, own):
    wide = WideTransconductor(2e-6, 50e-9, 2e-9, doublets=(ideal_doublet(4),) * 2, offset_v=2e-3, **tail)
    ota = Transconductor(1.9e-6, 60e-9, 1e-9, (0.07, 0.075), share_a=0.45, **tail)
    state = np.concatenate([[0.03, -0.02, 0.05, 0.01], 1e-8 * np.array([1.0, -2.0, 0.5, 3.0]),
                            [2e-3, 1e-3, 3e-3, 4e-3], [3e-7]])
    for grouping in ("linearized", "conventional"):
        model = Filter(wide, ota, NODES, grouping, **own)
        jacobian = model._jacobian(0.04, state)
        for column in range(13):
            step = np.zeros(13)
            step[column] = 1e-6 * max(abs(state[column]), 1e-3)
            rise = (model.derivative(0.04, state + step) - model.derivative(0.04, state - step))
            assert jacobian[:, column] == pytest.approx(rise / (2 * step[column]), rel=1e-5, abs=1e-3)


def test_harmonic_balance_matches_the_transient():
    # tail modulation and the own ripple included, read through the same FFT
    tail = dict(tail_v2=0.036, tail_zero_s=40e-6, tail_pole_s=2e-6, vbn_gain_v=20.0)
    model = Filter(WideTransconductor(2e-6, 50e-9, 2e-9, doublets=(ideal_doublet(4),) * 2, **tail),
                   Transconductor(2e-6, 60e-9, 1e-9, (0.07, 0.07), **tail), NODES,
                   own_gain=(-0.02, 0.3), own_pole_s=2e-6)
    for amplitude in (0.05, 0.4):
        time, wave = model.waveform(amplitude, 10e3, periods=10, steps_per_period=2000)
        transient = spectrum.harmonic_distortion(time, wave, 10e3, 8)
        balance = model.hd3(amplitude, 10e3)
        assert balance["hd3_dbc"] == pytest.approx(transient["hd3_dbc"], abs=0.01)
        assert balance["fundamental"] == pytest.approx(transient["fundamental"], rel=1e-6)


def test_harmonic_balance_that_cannot_settle_fails():
    model = Filter(WIDE, OTA, NODES)
    with pytest.raises(MeasurementError, match="did not settle"):
        model.periodic(0.05, 10e3, iterations=1)
    with pytest.raises(MeasurementError, match="even count"):
        model.periodic(0.05, 10e3, points=33)


def test_doubled_points_move_hd3_little():
    model = Filter(WideTransconductor(2e-6, 50e-9, 2e-9, doublets=(ideal_doublet(4),) * 2),
                   Transconductor(2e-6, 60e-9, 1e-9, (0.07, 0.07)), NODES)
    readings = [model.hd3(0.05, 10e3, periods=2, points=points)["hd3_dbc"] for points in (64, 128)]
    assert abs(readings[0] - readings[1]) < 0.3
    assert -115 < readings[0] < -85


def test_wide_transconductor_lowers_hd3():
    ota = Transconductor(2e-6, 60e-9, 1e-9, (0.07, 0.07))
    wide = WideTransconductor(2e-6, 60e-9, 1e-9, doublets=(ideal_doublet(4),) * 2)
    plain = Filter(ota, ota, NODES).hd3(0.05, 10e3, periods=2)["hd3_dbc"]
    doublet = Filter(wide, ota, NODES).hd3(0.05, 10e3, periods=2)["hd3_dbc"]
    assert doublet < plain - 6


def test_conventional_grouping_is_far_less_linear():
    ota = Transconductor(2e-6, 60e-9, 1e-9, (0.07, 0.07))
    wide = WideTransconductor(2e-6, 60e-9, 1e-9, doublets=(ideal_doublet(4),) * 2)
    linear = Filter(wide, ota, NODES).hd3(0.05, 10e3, periods=2)["hd3_dbc"]
    plain = Filter(wide, ota, NODES, "conventional").hd3(0.05, 10e3, periods=2)["hd3_dbc"]
    assert plain > linear + 30


# TAIL MODULATION
def test_tail_scale_is_one_plus_k_v_squared_without_a_pole():
    stage = Transconductor(2e-6, 1e-9, 0.0, tail_v2=0.036)
    assert tail_scale(stage, 0.1, 123.0) == pytest.approx(1 + 0.036 * 0.01, rel=1e-15)
    assert tail_scale(Transconductor(2e-6, 1e-9, 0.0), 0.1, 0.5) == 1.0


def test_linear_transconductor_on_its_tail_gives_k_a_squared_over_four():
    # i = g (1 + k v^2) v with v = A sin wt holds g k A^3 / 4 at 3w against g A (1 + 3 k A^2 / 4)
    # at w, so HD3 = (k A^2 / 4) / (1 + 3 k A^2 / 4).
    modulation, amplitude = 2.0, 0.1
    stage = Transconductor(1e-6, 1e-9, 0.0, tail_v2=modulation)
    time = np.arange(4 * 1000 + 1) / (1000 * 10e3)
    drive = amplitude * np.sin(2 * np.pi * 10e3 * time)
    current = tail_scale(stage, drive, 0.0) * stage.current(drive, drive)
    hd3 = spectrum.harmonic_distortion(time, current, 10e3, 4)["hd3_dbc"]
    third = modulation * amplitude ** 2 / 4
    assert hd3 == pytest.approx(20 * np.log10(third / (1 + 3 * third)), abs=0.01)


def test_lagged_tail_follows_its_zero_and_pole():
    # the ripple of s at 2w over its static value is (1 + 2jw tau_z) / (1 + 2jw tau_p)
    stage = Transconductor(1e-6, 1e-9, 0.0, tail_v2=0.04, tail_zero_s=40e-6, tail_pole_s=2e-6)
    model = Filter(stage, stage, NODES)
    tone, amplitude = 10e3, 0.05
    time = np.arange(6 * 4000 + 1) / (4000 * tone)
    source = 0.5 * amplitude * np.sin(2 * np.pi * tone * time)
    lagged = solve_ivp(lambda t, w: (amplitude * np.sin(2 * np.pi * tone * t)) ** 2 / 2e-6
                       - w / 2e-6, (0, time[-1]), [0.0], t_eval=time, rtol=1e-10, atol=1e-14,
                       max_step=time[1]).y[0]
    scale = model._tails(source, np.tile(lagged, (4, 1)))[0]
    read = time >= 2 / tone
    phase = 4 * np.pi * tone * time[read]
    basis = np.column_stack([np.ones(phase.size), np.cos(phase), np.sin(phase)])
    found = np.linalg.lstsq(basis, scale[read], rcond=None)[0]
    ripple = complex(found[1], -found[2]) / (-0.04 * amplitude ** 2 / 2)
    omega = 4 * np.pi * tone
    assert ripple == pytest.approx((1 + 1j * omega * 40e-6) / (1 + 1j * omega * 2e-6), rel=1e-4)


def test_model_without_tail_modulation_is_unchanged():
    wide = WideTransconductor(2e-6, 50e-9, 2e-9, doublets=(ideal_doublet(4),) * 2)
    ota = Transconductor(2e-6, 60e-9, 1e-9, (0.07, 0.07))
    plain = Filter(wide, ota, NODES)
    quiet = Filter(dataclasses.replace(wide, tail_zero_s=40e-6, tail_pole_s=2e-6),
                   dataclasses.replace(ota, tail_zero_s=40e-6, tail_pole_s=2e-6), NODES)
    state = np.concatenate([[0.03, -0.02, 0.05, 0.01], 1e-8 * np.array([1.0, -2.0, 0.5, 3.0]),
                            [2e-3, 1e-3, 3e-3, 4e-3], [0.0]])
    assert quiet.derivative(0.04, state)[:8] == pytest.approx(plain.derivative(0.04, state)[:8],
                                                               rel=1e-15)
    readings = [model.hd3(0.05, 10e3, periods=2)["hd3_dbc"] for model in (plain, quiet)]
    assert readings[1] == pytest.approx(readings[0], abs=1e-6)


def test_tail_modulation_raises_the_filter_hd3():
    wide = WideTransconductor(2e-6, 50e-9, 2e-9, doublets=(ideal_doublet(4),) * 2)
    ota = Transconductor(2e-6, 60e-9, 1e-9, (0.07, 0.07))
    tail = dict(tail_v2=0.036, tail_zero_s=40e-6, tail_pole_s=2e-6)
    plain = Filter(wide, ota, NODES).hd3(0.05, 10e3, periods=2)["hd3_dbc"]
    modulated = Filter(dataclasses.replace(wide, **tail), dataclasses.replace(ota, **tail),
                       NODES).hd3(0.05, 10e3, periods=2)["hd3_dbc"]
    assert modulated > plain + 3


# BLOCKERS
def test_doublet_takes_the_blockers_far_better_than_a_pair():
    ota = Transconductor(2e-6, 60e-9, 1e-9, (0.07, 0.07))
    wide = WideTransconductor(2e-6, 60e-9, 1e-9, doublets=(ideal_doublet(4),) * 2)
    plain = Filter(ota, ota, NODES).blocker_im3(0.05, steps_per_period=100, rtol=1e-7)
    doublet = Filter(wide, ota, NODES).blocker_im3(0.05, steps_per_period=100, rtol=1e-7)
    assert -40 < plain["im3_dbc"] < -20
    assert doublet["im3_dbc"] < plain["im3_dbc"] - 20
    assert doublet["floor_dbc"] < doublet["im3_dbc"] - 20


def test_linear_filter_has_no_blocker_product():
    linear = Transconductor(2e-6, 60e-9, 1e-9)
    with pytest.raises(MeasurementError, match="floor"):
        Filter(linear, linear, NODES).blocker_im3(0.05, steps_per_period=100, rtol=1e-7)


# SMALL SIGNAL
def test_each_biquad_has_its_capacitor_ratio():
    model = Filter(OTA, OTA, NODES)
    frequency = np.logspace(3, 7, 401)
    first = model.transfer(frequency, "out1")
    f0, quality = natural_frequency(frequency, first)
    assert f0 == pytest.approx(OTA.gm_s / np.sqrt(5.5e-12 * 1.6e-12) / (2 * np.pi), rel=1e-3)
    assert quality == pytest.approx(np.sqrt(1.6 / 5.5), rel=1e-3)
    f0, quality = natural_frequency(frequency, model.transfer(frequency) / first)
    assert f0 == pytest.approx(OTA.gm_s / np.sqrt(2.3e-12 * 3.9e-12) / (2 * np.pi), rel=1e-3)
    assert quality == pytest.approx(np.sqrt(3.9 / 2.3), rel=1e-3)


def test_biquad_1_takes_the_gm_of_its_wide_transconductor():
    # f0 = sqrt(gm1 gm2 / (C1 C2)) / 2 pi and Q = sqrt(gm1 C2 / (gm2 C1))
    wide = WideTransconductor(1.2 * OTA.gm_s, 1e-12, 0.0, doublets=(ideal_doublet(4),) * 2)
    model = Filter(wide, OTA, NODES)
    frequency = np.logspace(3, 7, 401)
    f0, quality = natural_frequency(frequency, model.transfer(frequency, "out1"))
    assert f0 == pytest.approx(np.sqrt(1.2) * OTA.gm_s / np.sqrt(5.5e-12 * 1.6e-12) / (2 * np.pi),
                               rel=1e-3)
    assert quality == pytest.approx(np.sqrt(1.2 * 1.6 / 5.5), rel=1e-3)


def test_each_transconductor_has_its_own_pole_and_conductance():
    wide = WideTransconductor(2e-6, 40e-9, 2e-9, doublets=(ideal_doublet(4),) * 2)
    ota = Transconductor(2e-6, 50e-9, 1e-9, (0.07, 0.07))
    matrix = Filter(wide, ota, NODES).linear()[0]
    assert np.diag(matrix)[4:] == pytest.approx([-1 / 40e-9] + [-1 / 50e-9] * 3, rel=1e-12)
    conductance = [2e-9, 1e-9, 1e-9, 1e-9]
    capacitance = [NODES[node] for node in ("mid1", "out1", "mid2", "out2")]
    assert np.diag(matrix)[:4] == pytest.approx(-np.divide(conductance, capacitance), rel=1e-12)


def test_groupings_share_the_small_signal_response():
    frequency = np.logspace(3, 7, 50)
    assert np.allclose(Filter(WIDE, OTA, NODES).transfer(frequency),
                       Filter(WIDE, OTA, NODES, "conventional").transfer(frequency))


def test_noise_density_at_low_frequency():
    # Only the middle-node currents reach the output at DC, each through 1/gm of its own
    # transconductor.
    wide = WideTransconductor(2.5e-6, 1e-12, 0.0, doublets=(ideal_doublet(4),) * 2, noise_a2_hz=3e-26)
    density = Filter(wide, OTA, NODES).noise_density([1.0])[0]
    assert density == pytest.approx(3e-26 / 2.5e-6 ** 2 + 1e-26 / OTA.gm_s ** 2, rel=1e-3)


def test_offset_reaches_the_output_from_transconductor_1_alone():
    # A gate offset d on transconductor 1 of a biquad moves its output by 2 d.
    wide = WideTransconductor(2.5e-6, 1e-9, 0.0, doublets=(ideal_doublet(4),) * 2)
    model = Filter(wide, Transconductor(2e-6, 1e-9, 0.0, (0.07, 0.07)), NODES)
    assert model.offset_gains() == pytest.approx([2.0, 0.0, 2.0, 0.0], abs=1e-9)
    assert model.output_offset_sigma(1e-3) == pytest.approx(2e-3 * np.sqrt(2), rel=1e-9)


def test_bad_node_table_fails():
    with pytest.raises(MeasurementError):
        Filter(WIDE, OTA, {"mid1": 1e-12})


# PARAMETERS
def test_interpolation_hits_the_characterised_points():
    wide, ota, nodes = interpolate(table(), 145e-9 * 20)
    assert ota.gm_s == pytest.approx(2e-6 * 20, rel=1e-9)
    assert ota.scale_v == pytest.approx((0.07, 0.07), rel=1e-9)
    assert ota.tau_s == pytest.approx(3e-9, rel=1e-9)
    assert wide.gm_s == pytest.approx(1.99e-6 * 20, rel=1e-9)
    assert wide.tau_s == pytest.approx(2.5e-9, rel=1e-9)
    assert wide.conductance_s == pytest.approx(40e-9, rel=1e-9)
    assert wide.noise_a2_hz == pytest.approx(32e-26, rel=1e-9)
    assert wide.share_a == pytest.approx(0.5, rel=1e-12)
    for terms in wide.doublets:
        assert np.array(terms) == pytest.approx(np.array([(56e-9 * 20, -0.0594, 0.078),
                                                          (56e-9 * 20, 0.0594, 0.078)]), rel=1e-9)
    assert nodes == pytest.approx(NODES)
    assert ota.tail_v2 == pytest.approx(0.012, rel=1e-9)
    assert wide.tail_v2 == pytest.approx(0.015, rel=1e-9)
    assert ota.tail_pole_s == pytest.approx(1.5e-6 / 20, rel=1e-9)
    assert wide.tail_zero_s == pytest.approx(-35e-6 / 20, rel=1e-9)


def test_tail_readings_go_linearly_against_log_current():
    # k and the ratio of zero to pole, which changes sign across the table
    wide, ota, _ = interpolate(table(), 145e-9 * np.sqrt(20))
    assert ota.tail_v2 == pytest.approx(0.010, rel=1e-9)
    assert wide.tail_v2 == pytest.approx(0.0125, rel=1e-9)
    assert ota.tail_pole_s == pytest.approx(1.5e-6 / np.sqrt(20), rel=1e-9)
    assert ota.tail_zero_s == pytest.approx(-0.5 * 35e-6 / np.sqrt(20), rel=1e-9)


def test_doublet_offsets_go_linearly_against_log_current():
    wide, _, _ = interpolate(table(), 145e-9 * np.sqrt(20))
    assert [offset for _, offset, _ in wide.doublets[0]] == pytest.approx([-0.0567, 0.0567], rel=1e-9)
    assert wide.doublets[0][0][0] == pytest.approx(56e-9 * np.sqrt(20), rel=1e-9)


def test_small_signal_interpolation_needs_no_pairs():
    entries = table()
    for entry in entries.values():
        del entry["pair_a"], entry["pair_b"], entry["noise_a2_hz"]
        del entry["wide"]["pair_a"], entry["wide"]["pair_b"], entry["wide"]["noise_a2_hz"]
    wide, ota, _ = interpolate(entries, 145e-9, large_signal=False)
    assert ota.scale_v is None and ota.gm_s == pytest.approx(2e-6, rel=1e-9)
    assert ota.current(0.01, 0.03) == pytest.approx(2e-6 * 0.02, rel=1e-9)
    assert wide.gm_s == pytest.approx(1.99e-6, rel=1e-9)
    assert wide.current(0.01, 0.03) == pytest.approx(1.99e-6 * 0.02, rel=1e-9)
    with pytest.raises(KeyError):
        interpolate(entries, 145e-9)


def test_interpolation_outside_the_range_fails():
    with pytest.raises(MeasurementError):
        interpolate(table(), 145e-9 * 30)


def test_own_gain_is_found_from_its_readings():
    entries = table()
    for key in ("min", "nom", "max"):
        model = Filter(*interpolate(entries, entries[key]["itune_a"]))
        assert fit_own_gain(model, entries[key]["vbn"]) == pytest.approx(OWN_GAIN, rel=1e-6)
    model = filter_at(entries, 145e-9 * 3)
    assert model.own_gain == pytest.approx(OWN_GAIN, rel=1e-6)
    assert model.own_pole_s == pytest.approx(1.5e-6 / 3, rel=1e-9)
    assert model.ota.vbn_gain_v == pytest.approx(model.ota.tail_v2 / 1.8e-4, rel=1e-9)


def test_own_ripple_that_fits_no_gains_fails():
    entries = table()
    vbn = entries["nom"]["vbn"]
    # a quarter period late at the lower tone
    vbn["own_v"][0] = [-vbn["own_v"][0][1], vbn["own_v"][0][0]]
    with pytest.raises(MeasurementError, match="own ripple"):
        fit_own_gain(Filter(*interpolate(entries, 145e-9)), vbn)


def test_missing_own_ripple_fails():
    entries = table()
    del entries["max"]["vbn"]["own_v"]
    with pytest.raises(MeasurementError, match="own_v"):
        filter_at(entries, 145e-9)


def test_own_ripple_is_a_square_of_the_inputs():
    # The common-mode and square parts grow as the amplitude squared, and the ripple
    # reaches the model's current through VBN.
    model = filter_at(table(), 145e-9)
    small, large = (np.array(own_phasors(model, 10e3, level)) for level in (0.05, 0.1))
    assert large == pytest.approx(4 * small, rel=1e-3)
    quiet = dataclasses.replace(model, own_pole_s=0.0)
    loud = dataclasses.replace(model, own_gain=(10 * OWN_GAIN[0], 10 * OWN_GAIN[1]))
    readings = [each.hd3(0.05, 10e3, periods=2)["hd3_dbc"] for each in (quiet, loud)]
    assert readings[1] != pytest.approx(readings[0], abs=0.5)


def test_tuned_filter_reaches_its_cutoff_either_way():
    nominal = tuned(table())[1]
    for scale in (0.6, 1.4):
        model, current = tuned(table(scale))
        assert model.cutoff_hz() == pytest.approx(100e3, rel=1e-3)
        assert current * scale == pytest.approx(nominal, rel=0.05)


# EXTRACTED BIQUAD
def test_schematic_biquad_is_refused(tmp_path):
    schematic = tmp_path / "cells.spice"
    schematic.write_text((ROOT / "spice" / "rq_bq2.spice").read_text())
    with pytest.raises(MeasurementError, match="schematic"):
        require_extracted(schematic)


def test_flat_biquad_is_accepted(tmp_path):
    flat = tmp_path / "cells.spice"
    flat.write_text("* rq_bq2, extracted\n.subckt rq_bq2 INP INN OUTP OUTN VBN VBNC VBP VBPC VDD VSS\n"
                    "X0 a INN b VSS sky130_fd_pr__nfet_01v8 w=4 l=2\nC0 a VSS 1f\n.ends\n")
    require_extracted(flat)


def test_netlist_without_the_biquad_fails(tmp_path):
    with pytest.raises(MeasurementError):
        require_extracted(tmp_path / "missing.spice")
    other = tmp_path / "cells.spice"
    other.write_text(".subckt rq_ota A B\n.ends\n")
    with pytest.raises(MeasurementError):
        require_extracted(other)
