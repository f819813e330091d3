from pathlib import Path

import numpy as np
import pytest

from rawfile import write_raw
from rodquad import MeasurementError
from rodquad.characterise import (characterise, characterise_ota, fit_tanh, node_capacitance,
                                  output_conductance, pole_time_constant, tuning_currents,
                                  white_density)

ROOT = Path(__file__).parent.parent
FREQUENCY = np.logspace(0, 9, 361)
SWEEP = np.linspace(-0.5, 0.5, 201)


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


def fake_runs(folder, stem, garble=None):
    """Raw files of a healthy OTA run, so that the reading alone is tested."""
    current = 70e-9 * np.tanh(SWEEP / 0.075)
    for pair in ("a", "b"):
        write_raw(folder / f"{stem}_pair_{pair}.raw", "DC transfer characteristic",
                  {"v-sweep": SWEEP, "ip": current, "in": -current})
    gm = 1.86e-6 / (1 + 2j * np.pi * FREQUENCY * 48e-9)
    write_raw(folder / f"{stem}_gm.raw", "AC Analysis",
              {"frequency": FREQUENCY, "ip": gm, "in": -gm}, complex_data=True)
    write_raw(folder / f"{stem}_output.raw", "AC Analysis",
              {"frequency": FREQUENCY[:10], "ip": np.full(10, -0.175e-9),
               "in": np.full(10, 0.175e-9)}, complex_data=True)
    write_raw(folder / f"{stem}_noise.raw", "Noise Spectral Density Curves",
              {"frequency": FREQUENCY, "onoise_spectrum": np.full(FREQUENCY.size, 5.5e-13)})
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


@pytest.mark.parametrize("garble", ["pair_b", "gm", "noise"])
def test_garbled_raw_file_fails(tmp_path, no_ngspice, garble):
    fake_runs(tmp_path, "ota_nom", garble)
    with pytest.raises(MeasurementError):
        characterise_ota(tmp_path, "header", "netlist", 145e-9, "ota_nom")


def test_missing_raw_file_fails(tmp_path, no_ngspice):
    fake_runs(tmp_path, "ota_nom")
    (tmp_path / "ota_nom_output.raw").unlink()
    with pytest.raises(MeasurementError, match="ota_nom_output.raw"):
        characterise_ota(tmp_path, "header", "netlist", 145e-9, "ota_nom")
