from pathlib import Path

import numpy as np
import pytest

from rawfile import write_raw
from rodquad import MeasurementError
from rodquad.characterise import (TAIL_DELTA_V, characterise, characterise_ota, characterise_vbn,
                                  fit_cubic, fit_tail_modulation, fit_tanh, fit_tanh_sum, node_capacitance,
                                  output_conductance, phasor, pole_time_constant, tuning_currents,
                                  white_density, zero_pole)

ROOT = Path(__file__).parent.parent
FREQUENCY = np.logspace(0, 9, 361)
SWEEP = np.linspace(-0.5, 0.5, 201)
CUBIC = np.linspace(-0.04, 0.04, 81)


# PAIR
@pytest.mark.parametrize("current, scale", [(70e-9, 0.075), (1.4e-6, 0.1), (3.5e-9, 0.06)])
def test_tanh_fit(current, scale):
    found_current, found_scale, residual = fit_tanh(SWEEP, current * np.tanh(SWEEP / scale))
    assert found_current == pytest.approx(current, rel=1e-4)
    assert found_scale == pytest.approx(scale, rel=1e-4)
    assert residual < 1e-4


def test_swapped_pair_fails():
    with pytest.raises(MeasurementError, match="swapped"):
        fit_tanh(SWEEP, -70e-9 * np.tanh(SWEEP / 0.075))


def test_short_sweep_fails():
    v = np.linspace(-0.2, 0.2, 81)
    with pytest.raises(MeasurementError, match="reach"):
        fit_tanh(v, 70e-9 * np.tanh(v / 0.075))


def test_poor_tanh_fails():
    with pytest.raises(MeasurementError, match="residual"):
        fit_tanh(SWEEP, 70e-9 * np.clip(SWEEP / 0.15, -1, 1))


# DOUBLET
def doublet(v, terms):
    return sum(current * np.tanh((v - offset) / scale) for current, offset, scale in terms)


@pytest.mark.parametrize("terms", [
    [(56e-9, -0.054, 0.078), (56e-9, 0.054, 0.078)],
    [(2.8e-9, -0.050, 0.072), (2.8e-9, 0.050, 0.072)],
    [(1.1e-6, -0.064, 0.095), (1.1e-6, 0.064, 0.095)],
    [(50e-9, -0.060, 0.070), (62e-9, 0.045, 0.085)],
])
def test_doublet_fit(terms):
    found, residual = fit_tanh_sum(SWEEP, doublet(SWEEP, terms))
    for got, wanted in zip(found, terms):
        assert got == pytest.approx(wanted, rel=1e-4)
    assert residual < 1e-5


def test_swapped_doublet_fails():
    with pytest.raises(MeasurementError, match="swapped"):
        fit_tanh_sum(SWEEP, -doublet(SWEEP, [(56e-9, -0.054, 0.078), (56e-9, 0.054, 0.078)]))


def test_short_doublet_sweep_fails():
    v = np.linspace(-0.08, 0.08, 33)
    with pytest.raises(MeasurementError, match="reach"):
        fit_tanh_sum(v, doublet(v, [(56e-9, -0.054, 0.078), (56e-9, 0.054, 0.078)]))


def test_clipped_doublet_fails():
    # a folding node that starves at 60 mV, inside the window
    current = np.clip(doublet(SWEEP, [(56e-9, -0.054, 0.078), (56e-9, 0.054, 0.078)]), -53e-9, 53e-9)
    with pytest.raises(MeasurementError, match="residual"):
        fit_tanh_sum(SWEEP, current)


# TAIL MODULATION
TAIL_SWEEP = np.linspace(-0.15, 0.15, 61)


@pytest.mark.parametrize("modulation", [0.0037, 0.036, -0.012])
def test_tail_fit_recovers_k(modulation):
    rest, found, residual = fit_tail_modulation(TAIL_SWEEP, 1.86e-6 * (1 + modulation * TAIL_SWEEP ** 2))
    assert rest == pytest.approx(1.86e-6, rel=1e-9)
    assert found == pytest.approx(modulation, rel=1e-6)
    assert residual < 1e-12


def test_tail_fit_keeps_to_its_window():
    # a quartic as large as ff_hot's moves k by some 5 % over +-0.1 V
    gain = 1 + 0.0373 * TAIL_SWEEP ** 2 - 0.206 * TAIL_SWEEP ** 4
    _, found, _ = fit_tail_modulation(TAIL_SWEEP, gain)
    assert found == pytest.approx(0.0355, rel=0.01)


def test_short_tail_sweep_fails():
    v = np.linspace(-0.05, 0.05, 21)
    with pytest.raises(MeasurementError, match="reach"):
        fit_tail_modulation(v, 1 + 0.036 * v ** 2)


def test_garbled_tail_sweep_fails():
    gain = 1 + 0.036 * TAIL_SWEEP ** 2
    gain[TAIL_SWEEP > 0.02] += 1e-4  # a jump, as from a lost operating point
    with pytest.raises(MeasurementError, match="residual"):
        fit_tail_modulation(TAIL_SWEEP, gain)
    with pytest.raises(MeasurementError, match="NaN"):
        fit_tail_modulation(TAIL_SWEEP, np.where(TAIL_SWEEP > 0.1, np.nan, 1.0))
    with pytest.raises(MeasurementError):
        fit_tail_modulation(TAIL_SWEEP[:5], np.ones(5))


def test_dead_tail_fails():
    with pytest.raises(MeasurementError, match="dead"):
        fit_tail_modulation(TAIL_SWEEP, np.zeros(TAIL_SWEEP.size))


def ripple(frequency, zero, pole):
    return (1 + 2j * np.pi * np.asarray(frequency) * zero) / (1 + 2j * np.pi * np.asarray(frequency) * pole)


@pytest.mark.parametrize("zero, pole", [(3.98e-5, 1.91e-6), (3.7e-6, 1.31e-6), (-2e-5, 5e-6)])
def test_zero_and_pole_of_the_ripple(zero, pole):
    frequency = [5e3, 20e3]
    found_zero, found_pole, misfit = zero_pole(frequency, ripple(frequency, zero, pole))
    assert found_zero == pytest.approx(zero, rel=1e-9)
    assert found_pole == pytest.approx(pole, rel=1e-9)
    assert misfit < 1e-9


def test_ripple_of_two_poles_fails():
    frequency = np.array([5e3, 20e3])
    second = ripple(frequency, 3.98e-5, 1.91e-6) / (1 + 2j * np.pi * frequency * 8e-6)
    with pytest.raises(MeasurementError):
        zero_pole(frequency, second)


def test_phasor_of_a_shifted_cosine():
    time = np.arange(6 * 400 + 1) / (400 * 10e3)
    wave = 0.2 + 3e-6 * np.cos(2 * np.pi * 20e3 * time + 0.7) + 1e-6 * np.sin(2 * np.pi * 10e3 * time)
    assert phasor(time, wave, 20e3, 8) == pytest.approx(3e-6 * np.exp(0.7j), rel=1e-6)


# TRANSCONDUCTANCE POLE AND OUTPUT CONDUCTANCE
@pytest.mark.parametrize("tau", [48e-9, 3.5e-9, 550e-9])
def test_one_pole_transconductance(tau):
    gm = 1.86e-6 / (1 + 2j * np.pi * FREQUENCY * tau)
    found_gm, found_tau = pole_time_constant(FREQUENCY, gm)
    assert found_gm == pytest.approx(1.86e-6, rel=1e-6)
    assert found_tau == pytest.approx(tau, rel=0.01)


def test_inverted_transconductance_fails():
    with pytest.raises(MeasurementError, match="positive"):
        pole_time_constant(FREQUENCY, -1.86e-6 / (1 + 2j * np.pi * FREQUENCY * 48e-9))


def test_lag_that_levels_off_fails():
    s = 2j * np.pi * FREQUENCY
    gm = 1.86e-6 * (1 + s * 34e-9) / (1 + s * 48e-9)
    with pytest.raises(MeasurementError, match="never passes"):
        pole_time_constant(FREQUENCY, gm)


def test_output_conductance_per_side():
    conductance, capacitance = 0.35e-9, 90e-15
    admittance = conductance + 2j * np.pi * FREQUENCY * capacitance
    # the OTA delivers the negative of what the held outputs push into it
    found = output_conductance(FREQUENCY, -admittance * 0.5, admittance * 0.5, 0.5, -0.5)
    assert found == pytest.approx(conductance, rel=1e-3)
    with pytest.raises(MeasurementError):
        output_conductance(FREQUENCY, admittance * 0.5, -admittance * 0.5, 0.5, -0.5)


# NOISE
def test_white_density_under_flicker_and_pole():
    white, corner, tau = 3e-25, 3e3, 48e-9
    density = white * (1 + corner / FREQUENCY) / (1 + (2 * np.pi * FREQUENCY * tau) ** 2)
    at = 0.1 / (2 * np.pi * tau)
    assert white_density(FREQUENCY, density, at) == pytest.approx(white, rel=0.02)
    with pytest.raises(MeasurementError, match="flicker"):
        white_density(FREQUENCY, white * (1 + 100 * corner / FREQUENCY), at)


# NODE CAPACITANCE
def node(frequency, capacitance, conductance=0.0, loop=0.0, own=0.0):
    s = 2j * np.pi * np.asarray(frequency)
    return capacitance * s + conductance + loop / s + own


def test_capacitance_beside_a_conductance():
    frequency = np.array([0.5e6, 1e6])
    admittance = node(frequency, 1.53e-12, conductance=1.86e-6)
    assert node_capacitance(frequency, admittance) == pytest.approx(1.53e-12, rel=1e-9)


def test_transconductance_loop_is_extrapolated_out():
    frequency = np.array([0.5e6, 1e6])
    admittance = node(frequency, 5.65e-12, loop=(1.86e-6) ** 2 / 1.53e-12)
    assert node_capacitance(frequency, admittance) == pytest.approx(5.65e-12, rel=1e-6)


def test_own_transconductance_is_taken_off():
    frequency = np.array([0.5e6, 1e6])
    own = 1.86e-6 / (1 + 2j * np.pi * frequency * 48e-9)
    admittance = node(frequency, 1.53e-12, own=own)
    assert node_capacitance(frequency, admittance, own) == pytest.approx(1.53e-12, rel=1e-9)
    assert node_capacitance(frequency, admittance) < 1.47e-12


def test_node_near_cutoff_fails():
    frequency = np.array([50e3, 100e3])
    admittance = node(frequency, 5.65e-12, loop=(1.86e-6) ** 2 / 1.53e-12)
    with pytest.raises(MeasurementError, match="still count"):
        node_capacitance(frequency, admittance)


# FILES
def test_tuning_currents_of_the_project():
    currents = tuning_currents(ROOT)
    assert currents["nom"] == pytest.approx(145e-9)
    assert currents["min"] == pytest.approx(145e-9 / 20)
    assert currents["max"] == pytest.approx(145e-9 * 20)


def test_missing_header_fails(tmp_path):
    (tmp_path / "cells.spice").write_text("* no cells\n")
    with pytest.raises(MeasurementError, match="missing"):
        characterise(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", ROOT)


def test_netlist_without_the_cells_fails(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(".subckt rq_ota a b\n.ends\n")
    with pytest.raises(MeasurementError, match="rq_cmfb"):
        characterise(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", ROOT)


DOUBLET_TERMS = [(56e-9, -0.054, 0.078), (56e-9, 0.054, 0.078)]


def fake_runs(folder, stem, garble=None, current=70e-9 * np.tanh(SWEEP / 0.075), modulation=0.036):
    """Raw files of a healthy OTA run, so that the reading alone is tested."""
    for pair in ("a", "b"):
        write_raw(folder / f"{stem}_pair_{pair}.raw", "DC transfer characteristic",
                  {"v-sweep": SWEEP, "ip": current, "in": -current})
        near = 70e-9 * np.tanh(CUBIC / 0.075)
        write_raw(folder / f"{stem}_cubic_{pair}.raw", "DC transfer characteristic",
                  {"v-sweep": CUBIC, "ip": near, "in": -near})
    gm = 1.86e-6 / (1 + 2j * np.pi * FREQUENCY * 48e-9)
    write_raw(folder / f"{stem}_gm.raw", "AC Analysis",
              {"frequency": FREQUENCY, "ip": gm, "in": -gm}, complex_data=True)
    write_raw(folder / f"{stem}_output.raw", "AC Analysis",
              {"frequency": FREQUENCY[:10], "ip": np.full(10, -0.175e-9),
               "in": np.full(10, 0.175e-9)}, complex_data=True)
    write_raw(folder / f"{stem}_noise.raw", "Noise Spectral Density Curves",
              {"frequency": FREQUENCY, "onoise_spectrum": np.full(FREQUENCY.size, 5.5e-13)})
    for side, sign in (("plus", 1), ("minus", -1)):
        tail = sign * 1.86e-6 * TAIL_DELTA_V * (1 + modulation * TAIL_SWEEP ** 2)
        write_raw(folder / f"{stem}_tail_{side}.raw", "DC transfer characteristic",
                  {"v-sweep": TAIL_SWEEP, "ip": tail, "in": -tail})
    if garble:
        path = folder / f"{stem}_{garble}.raw"
        data = path.read_bytes()
        path.write_bytes(data[:len(data) // 2])


@pytest.fixture
def no_ngspice(monkeypatch):
    monkeypatch.setattr("rodquad.characterise._run", lambda folder, name, text: None)


def test_reading_of_healthy_runs(tmp_path, no_ngspice):
    fake_runs(tmp_path, "ota_nom")
    figures, _ = characterise_ota(tmp_path, "header", "netlist", 145e-9, "ota_nom")
    assert figures["pair_a"]["current_a"] == pytest.approx(70e-9, rel=1e-4)
    assert figures["pole_s"] == pytest.approx(48e-9, rel=0.01)
    assert figures["output_conductance_s"] == pytest.approx(0.35e-9, rel=1e-3)
    assert figures["noise_a2_hz"] == pytest.approx(5.5e-13 ** 2, rel=1e-6)
    assert figures["tail"]["modulation_v2"] == pytest.approx(0.036, rel=1e-6)
    assert figures["pair_a"]["small_scale_v"] == pytest.approx(0.075, rel=1e-3)


def test_cubic_of_a_tanh_pair():
    # tanh(v / V) has c3/c1 = -1 / (3 V^2); a wrong order or a factor of 2 in V misses
    for scale in (0.06, 0.09):
        cubic, found = fit_cubic(CUBIC, 1e-7 * np.tanh(CUBIC / scale))
        assert cubic == pytest.approx(-1 / (3 * scale ** 2), rel=5e-3)
        assert found == pytest.approx(scale, rel=3e-3)


def test_cubic_of_an_expanding_or_falling_sweep_fails():
    with pytest.raises(MeasurementError, match="compress"):
        fit_cubic(CUBIC, 1e-7 * (CUBIC + 50 * CUBIC ** 3))
    with pytest.raises(MeasurementError, match="does not rise"):
        fit_cubic(CUBIC, -1e-7 * np.tanh(CUBIC / 0.07))
    with pytest.raises(MeasurementError):
        fit_cubic(CUBIC[:5], np.tanh(CUBIC[:5]))


@pytest.mark.parametrize("garble", ["pair_b", "cubic_a", "gm", "noise", "tail_plus", "tail_minus"])
def test_garbled_raw_file_fails(tmp_path, no_ngspice, garble):
    fake_runs(tmp_path, "ota_nom", garble)
    with pytest.raises(MeasurementError):
        characterise_ota(tmp_path, "header", "netlist", 145e-9, "ota_nom")


def test_missing_raw_file_fails(tmp_path, no_ngspice):
    fake_runs(tmp_path, "ota_nom")
    (tmp_path / "ota_nom_output.raw").unlink()
    with pytest.raises(MeasurementError, match="ota_nom_output.raw"):
        characterise_ota(tmp_path, "header", "netlist", 145e-9, "ota_nom")


def test_missing_tail_sweep_fails(tmp_path, no_ngspice):
    fake_runs(tmp_path, "ota_nom")
    (tmp_path / "ota_nom_tail_minus.raw").unlink()
    with pytest.raises(MeasurementError, match="ota_nom_tail_minus.raw"):
        characterise_ota(tmp_path, "header", "netlist", 145e-9, "ota_nom")


def test_small_signal_reading_needs_no_tail_sweep(tmp_path, no_ngspice):
    fake_runs(tmp_path, "ota_nom")
    for side in ("plus", "minus"):
        (tmp_path / f"ota_nom_tail_{side}.raw").unlink()
    figures, _ = characterise_ota(tmp_path, "header", "netlist", 145e-9, "ota_nom",
                                  large_signal=False)
    assert "tail" not in figures


def test_reading_of_healthy_wide_runs(tmp_path, no_ngspice):
    fake_runs(tmp_path, "wide_nom", current=doublet(SWEEP, DOUBLET_TERMS))
    figures, _ = characterise_ota(tmp_path, "header", "netlist", 145e-9, "wide_nom",
                                  cell="rq_ota_wide")
    for pair in ("pair_a", "pair_b"):
        assert figures[pair]["current_a"] == pytest.approx([56e-9, 56e-9], rel=1e-4)
        assert figures[pair]["offset_v"] == pytest.approx([-0.054, 0.054], rel=1e-4)
        assert figures[pair]["scale_v"] == pytest.approx([0.078, 0.078], rel=1e-4)
    assert figures["transconductance_s"] == pytest.approx(1.86e-6, rel=1e-6)
    assert figures["tail"]["modulation_v2"] == pytest.approx(0.036, rel=1e-6)


@pytest.mark.parametrize("garble", ["pair_a", "pair_b"])
def test_garbled_wide_sweep_fails(tmp_path, no_ngspice, garble):
    fake_runs(tmp_path, "wide_nom", garble, current=doublet(SWEEP, DOUBLET_TERMS))
    with pytest.raises(MeasurementError):
        characterise_ota(tmp_path, "header", "netlist", 145e-9, "wide_nom", cell="rq_ota_wide")


def test_missing_wide_sweep_fails(tmp_path, no_ngspice):
    fake_runs(tmp_path, "wide_nom", current=doublet(SWEEP, DOUBLET_TERMS))
    (tmp_path / "wide_nom_pair_b.raw").unlink()
    with pytest.raises(MeasurementError, match="wide_nom_pair_b.raw"):
        characterise_ota(tmp_path, "header", "netlist", 145e-9, "wide_nom", cell="rq_ota_wide")



OWN_RIPPLE = (2e-8 + 1.2e-7j, 3.1e-7 + 4.9e-7j)   # own ripple on VBN at twice each tone


def fake_vbn_runs(folder, stem, zero=3.98e-5, pole=1.91e-6, bend=2.1e-3):
    """Raw files of a VBN run whose ripple follows a zero and a pole, tones of a 100 kHz cutoff,
    then of the runs with the biquads driven, whose ripple is OWN_RIPPLE."""
    down = np.linspace(0, -0.15, 31)
    up = np.linspace(0, 0.15, 31)
    for half, v in (("down", down), ("up", up)):
        write_raw(folder / f"{stem}_{half}.raw", "DC transfer characteristic",
                  {"v-sweep": v, "vbn": 0.47 + bend * v ** 2})
    for index, tone in enumerate((2500.0, 10000.0)):
        time = np.arange(6 * 400 + 1) / (400 * tone)
        square = 0.05 ** 2 / 2 * (1 - np.real(ripple(2 * tone, zero, pole)
                                              * np.exp(4j * np.pi * tone * time)))
        write_raw(folder / f"{stem}_{index}.raw", "Transient Analysis",
                  {"time": time, "vbn": 0.47 + bend * square})
        own = 0.47 + bend * 0.05 ** 2 / 2 + np.real(OWN_RIPPLE[index] * np.exp(4j * np.pi * tone * time))
        write_raw(folder / f"{stem}_{index + 2}.raw", "Transient Analysis", {"time": time, "vbn": own})


def test_reading_of_a_healthy_vbn_run(tmp_path, no_ngspice):
    fake_vbn_runs(tmp_path, "vbn_nom")
    found = characterise_vbn(tmp_path, "header", "netlist", ROOT, 145e-9, "vbn_nom", 100e3)
    assert found["zero_s"] == pytest.approx(3.98e-5, rel=1e-4)
    assert found["pole_s"] == pytest.approx(1.91e-6, rel=1e-3)
    assert found["tones_hz"] == [2500.0, 10000.0]
    assert found["bend_v_v2"] == pytest.approx(2.1e-3, rel=1e-6)
    assert found["amplitude_v"] == 0.05
    for reading, expected in zip(found["own_v"], OWN_RIPPLE):
        assert complex(*reading) == pytest.approx(expected, rel=1e-6)


def test_missing_driven_vbn_run_fails(tmp_path, no_ngspice):
    fake_vbn_runs(tmp_path, "vbn_nom")
    (tmp_path / "vbn_nom_3.raw").unlink()
    with pytest.raises(MeasurementError, match="vbn_nom_3.raw"):
        characterise_vbn(tmp_path, "header", "netlist", ROOT, 145e-9, "vbn_nom", 100e3)


def test_missing_vbn_run_fails(tmp_path, no_ngspice):
    fake_vbn_runs(tmp_path, "vbn_nom")
    (tmp_path / "vbn_nom_1.raw").unlink()
    with pytest.raises(MeasurementError, match="vbn_nom_1.raw"):
        characterise_vbn(tmp_path, "header", "netlist", ROOT, 145e-9, "vbn_nom", 100e3)
