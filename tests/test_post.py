import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from rawfile import LINE, run_step, write_blocker_run, write_raw
from rodquad.post import format_value, main

ROOT = Path(__file__).parent.parent
OTA_NODES = ["v(mid1p)", "v(mid1n)", "v(out1p)", "v(out1n)",
             "v(mid2p)", "v(mid2n)", "v(outp)", "v(outn)"]


def run(folder, monkeypatch, capsys, *argv):
    return run_step(main, folder, monkeypatch, capsys, *argv)


def lowpass(order, fc, gain=1.0, start=10.0, stop=1e8):
    frequency = np.logspace(np.log10(start), np.log10(stop), 401)
    numerator, denominator = signal.butter(order, 2 * np.pi * fc, analog=True)
    return frequency, gain * signal.freqs(numerator, denominator, 2 * np.pi * frequency)[1]


def write_sweep(path, frequency, transfer):
    write_raw(path, "AC Analysis", {"frequency": frequency, "vod": transfer}, complex_data=True)


def write_filter(path, first=(100e3, 0.541), second=(100e3, 1.307), gain=0.99):
    """cutoff.raw of two cascaded sections, each (f0, Q), driven from 1 V at the pins."""
    frequency = np.logspace(3, 7, 201)
    sections = [gain / (1 + 1j * frequency / (f0 * q) - (frequency / f0) ** 2)
                for f0, q in (first, second)]
    write_raw(path, "AC Analysis", {"frequency": frequency, "vod": sections[0] * sections[1],
                                    "vod1": sections[0], "vin": np.ones_like(frequency)},
              complex_data=True)


def write_tone(path, hd3_dbc, amplitude=0.05, noise=0.0):
    time = np.arange(12 * 2000 + 1) / (2000 * 10e3)
    phase = 2 * np.pi * 10e3 * time
    vod = amplitude * (np.sin(phase) + 10 ** (hd3_dbc / 20) * np.sin(3 * phase))
    vod = vod + np.random.default_rng(3).normal(0, noise, time.size)
    write_raw(path, "Transient Analysis", {"time": time, "vod": vod})


def write_nodes(path, time, commons, input_cm=0.9, vod=None, nodes=OTA_NODES):
    """A transient with the filter inputs at input_cm and the eight OTA outputs, each
    pair at its own common mode, every pair carrying a differential signal."""
    signal_in = 0.05 * np.sin(2 * np.pi * 1e3 * time)
    vectors = {"time": time, "vod": np.zeros_like(time) if vod is None else vod,
               "v(inp)": input_cm + signal_in, "v(inn)": input_cm - signal_in}
    for index, common in enumerate(commons):
        swing = 0.1 * np.sin(2 * np.pi * 1e3 * time + index)
        vectors[nodes[2 * index]] = common + swing
        vectors[nodes[2 * index + 1]] = common - swing
    write_raw(path, "Transient Analysis", vectors)


# HD3
def test_hd3(tmp_path, monkeypatch, capsys):
    write_tone(tmp_path / "hd3_100.raw", -84.0)
    write_tone(tmp_path / "hd3_200.raw", -72.0, amplitude=0.1)
    code, figures, _ = run(tmp_path, monkeypatch, capsys, "hd3", "--f0", "10e3", "--periods", "8")
    assert code == 0
    assert figures["hd3_dbc"] == pytest.approx(-84.0, abs=0.5)
    assert figures["hd3_rise_db"] == pytest.approx(12.0, abs=0.1)
    assert figures["hd3_floor_dbc"] < -150


def test_hd3_of_ngspice_tanh_pair(tanh_runs, monkeypatch, capsys):
    code, figures, _ = run(tanh_runs, monkeypatch, capsys, "hd3")

    # the reading of a tanh pair driven at x = 0.05 / 0.8117, from a fine FFT of one period
    phase = np.arange(4096) * 2 * np.pi / 4096
    spectrum = np.abs(np.fft.rfft(np.tanh(0.05 / 0.8117 * np.sin(phase))))
    assert code == 0
    assert figures["hd3_dbc"] == pytest.approx(20 * np.log10(spectrum[3] / spectrum[1]), abs=0.1)


@pytest.mark.parametrize("high_dbc", [-75.0, -69.0])
def test_hd3_rise_out_of_range_fails(tmp_path, monkeypatch, capsys, high_dbc):
    write_tone(tmp_path / "hd3_100.raw", -84.0)
    write_tone(tmp_path / "hd3_200.raw", high_dbc, amplitude=0.1)
    code, figures, error = run(tmp_path, monkeypatch, capsys, "hd3")
    assert code != 0 and not figures and "rises" in error


def test_hd3_high_floor_fails(tmp_path, monkeypatch, capsys):
    write_tone(tmp_path / "hd3_100.raw", -84.0, noise=3e-5)
    write_tone(tmp_path / "hd3_200.raw", -72.0, amplitude=0.1)
    code, figures, error = run(tmp_path, monkeypatch, capsys, "hd3")
    assert code != 0 and not figures and "floor" in error


def test_hd3_missing_file_fails(tmp_path, monkeypatch, capsys):
    write_tone(tmp_path / "hd3_100.raw", -84.0)
    code, figures, error = run(tmp_path, monkeypatch, capsys, "hd3")
    assert code != 0 and not figures and "hd3_200.raw" in error


# BLOCKER
CUTOFFS = {"min": 5221.7, "nom": 99867.3, "max": 1698914.0}
READINGS = {"min": (-50.2, -31.0), "nom": (-54.5, -35.5), "max": (-51.0, -32.0)}


def write_blocker(folder, readings=READINGS, window=1, noise=0.0, skip=()):
    """blocker_tones.raw and the six runs, readings[end] = (im3 at 100 and at 200 mVpp)."""
    vectors = {f"fc_{end}": fc for end, fc in CUTOFFS.items()}
    for end, fc in CUTOFFS.items():
        base = round(fc / 10)
        vectors.update({f"first_{end}": 30.0 * base, f"second_{end}": 59.0 * base})
        for level, amplitude, im3 in zip(("100", "200"), (0.05, 0.1), readings[end]):
            name = f"blocker_{end}_{level}.raw"
            if name not in skip:
                write_blocker_run(folder / name, base, im3, amplitude, noise)
    vectors["window"] = window
    write_raw(folder / "blocker_tones.raw", "unknown",
              {name: np.array([value]) for name, value in vectors.items()})


def test_blocker(tmp_path, monkeypatch, capsys):
    write_blocker(tmp_path, {"min": (-52.5, -31.0), "nom": (-54.5, -35.5),
                             "max": (-51.0, -36.0)})
    code, figures, error = run(tmp_path, monkeypatch, capsys, "blocker")
    assert code == 0 and figures.pop("im3_floor_dbc") < -120
    assert figures == {"im3_dbc": pytest.approx(-51.0, abs=0.1),
                       "im3_min_dbc": pytest.approx(-52.5, abs=0.1),
                       "im3_nom_dbc": pytest.approx(-54.5, abs=0.1),
                       "im3_max_dbc": pytest.approx(-51.0, abs=0.1),
                       "im3_rise_min_db": pytest.approx(21.5, abs=0.1),
                       "im3_rise_nom_db": pytest.approx(19.0, abs=0.1),
                       "im3_rise_max_db": pytest.approx(15.0, abs=0.1),
                       "fc_min_khz": pytest.approx(5.2217, abs=1e-4),
                       "fc_nom_khz": pytest.approx(99.867, abs=1e-3),
                       "fc_max_khz": pytest.approx(1698.9, abs=0.1)}
    assert "largest product is at I_max" in error


@pytest.mark.parametrize("order", [("min", "nom", "max"), ("min", "max", "nom"),
                                   ("nom", "min", "max"), ("nom", "max", "min"),
                                   ("max", "min", "nom"), ("max", "nom", "min")])
def test_blocker_picks_the_worst_of_three_currents_in_any_order(tmp_path, monkeypatch, capsys,
                                                                order):
    levels = (-47.1, -47.8, -52.0)  # worst first
    write_blocker(tmp_path, {end: (level, level + 19.0) for end, level in zip(order, levels)})
    code, figures, error = run(tmp_path, monkeypatch, capsys, "blocker")
    assert code == 0
    assert figures["im3_dbc"] == pytest.approx(-47.1, abs=0.1)
    assert figures[f"im3_{order[0]}_dbc"] == pytest.approx(-47.1, abs=0.1)
    assert f"largest product is at I_{order[0]}" in error


@pytest.mark.parametrize("end", ["min", "nom", "max"])
def test_blocker_rise_under_11_db_fails(tmp_path, monkeypatch, capsys, end):
    readings = dict(READINGS)
    readings[end] = (readings[end][0], readings[end][0] + 10.5)
    write_blocker(tmp_path, readings)
    code, figures, error = run(tmp_path, monkeypatch, capsys, "blocker")
    assert code != 0 and not figures
    assert f"I_{end}" in error and "rises 10.5" in error


def test_blocker_high_floor_fails(tmp_path, monkeypatch, capsys):
    write_blocker(tmp_path, noise=5e-4)
    code, figures, error = run(tmp_path, monkeypatch, capsys, "blocker")
    assert code != 0 and not figures and "floor" in error


def test_blocker_level_not_doubled_fails(tmp_path, monkeypatch, capsys):
    write_blocker(tmp_path)
    base = round(CUTOFFS["max"] / 10)
    write_blocker_run(tmp_path / "blocker_max_200.raw", base, -32.0, amplitude=0.2)
    code, figures, error = run(tmp_path, monkeypatch, capsys, "blocker")
    assert code != 0 and not figures and "not 2" in error


@pytest.mark.parametrize("name", ["blocker_tones.raw", "blocker_min_200.raw",
                                  "blocker_nom_100.raw", "blocker_max_200.raw"])
def test_blocker_missing_file_fails(tmp_path, monkeypatch, capsys, name):
    write_blocker(tmp_path)
    (tmp_path / name).unlink()
    code, figures, error = run(tmp_path, monkeypatch, capsys, "blocker")
    assert code != 0 and not figures and name in error


@pytest.mark.parametrize("name", ["blocker_tones.raw", "blocker_min_100.raw",
                                  "blocker_max_100.raw"])
def test_blocker_garbled_file_fails(tmp_path, monkeypatch, capsys, name):
    write_blocker(tmp_path)
    data = (tmp_path / name).read_bytes()
    (tmp_path / name).write_bytes(data[:len(data) - 12])
    code, figures, error = run(tmp_path, monkeypatch, capsys, "blocker")
    assert code != 0 and not figures and name in error and "truncated" in error


def test_blocker_tones_without_the_lowest_current_fail(tmp_path, monkeypatch, capsys):
    write_blocker(tmp_path)
    tones = {name: np.array([value]) for name, value in
             (("fc_nom", CUTOFFS["nom"]), ("fc_max", CUTOFFS["max"]),
              ("first_nom", 30.0 * round(CUTOFFS["nom"] / 10)),
              ("second_nom", 59.0 * round(CUTOFFS["nom"] / 10)),
              ("first_max", 30.0 * round(CUTOFFS["max"] / 10)),
              ("second_max", 59.0 * round(CUTOFFS["max"] / 10)), ("window", 1))}
    write_raw(tmp_path / "blocker_tones.raw", "unknown", tones)
    code, figures, error = run(tmp_path, monkeypatch, capsys, "blocker")
    assert code != 0 and not figures and "fc_min" in error


def test_blocker_missing_input_vector_fails(tmp_path, monkeypatch, capsys):
    write_blocker(tmp_path)
    time = np.linspace(0, 1.5 / 9987, 2000)
    write_raw(tmp_path / "blocker_nom_200.raw", "Transient Analysis",
              {"time": time, "vod": np.sin(2 * np.pi * 9987 * time)})
    code, figures, error = run(tmp_path, monkeypatch, capsys, "blocker")
    assert code != 0 and not figures and "no vector vin" in error


def test_blocker_window_longer_than_run_fails(tmp_path, monkeypatch, capsys):
    write_blocker(tmp_path, window=2)
    code, figures, error = run(tmp_path, monkeypatch, capsys, "blocker")
    assert code != 0 and not figures and "shorter" in error


def test_blocker_tones_off_the_cutoff_fail(tmp_path, monkeypatch, capsys):
    write_blocker(tmp_path)
    code, figures, error = run(tmp_path, monkeypatch, capsys, "blocker", "--first", "2.5")
    assert code != 0 and not figures and "times the cutoff" in error


# FUNCTION
def write_two_tones(path, rejection_db):
    time = np.linspace(0, 400e-6, 20001)
    vod = (0.025 * np.sin(2 * np.pi * 10e3 * time)
           + 0.025 * 10 ** (-rejection_db / 20) * np.sin(2 * np.pi * 500e3 * time)
           + 0.01 * np.exp(-time / 20e-6))
    write_raw(path, "Transient Analysis", {"time": time, "vod": vod})


def test_function(tmp_path, monkeypatch, capsys):
    write_two_tones(tmp_path / "function.raw", 52.0)
    code, figures, _ = run(tmp_path, monkeypatch, capsys, "function")
    assert code == 0
    assert figures == {"reject_db": pytest.approx(52.0, abs=0.1)}


def test_function_missing_file_fails(tmp_path, monkeypatch, capsys):
    code, figures, error = run(tmp_path, monkeypatch, capsys, "function")
    assert code != 0 and not figures and "function.raw" in error


# CUTOFF AND TUNE
def test_cutoff(tmp_path, monkeypatch, capsys):
    write_filter(tmp_path / "cutoff.raw")
    code, figures, _ = run(tmp_path, monkeypatch, capsys, "cutoff")
    assert code == 0
    assert figures == {"fc_khz": pytest.approx(100.0, rel=0.01),
                       "f0_1_khz": pytest.approx(100.0, rel=1e-4),
                       "q_1": pytest.approx(0.541, rel=1e-3),
                       "f0_2_khz": pytest.approx(100.0, rel=1e-4),
                       "q_2": pytest.approx(1.307, rel=1e-3)}


def test_cutoff_keeps_the_sections_apart(tmp_path, monkeypatch, capsys):
    write_filter(tmp_path / "cutoff.raw", first=(90e3, 1.307), second=(120e3, 0.541))
    code, figures, _ = run(tmp_path, monkeypatch, capsys, "cutoff")
    assert code == 0
    assert figures["f0_1_khz"] == pytest.approx(90.0, rel=1e-4)
    assert figures["q_1"] == pytest.approx(1.307, rel=1e-3)
    assert figures["f0_2_khz"] == pytest.approx(120.0, rel=1e-4)
    assert figures["q_2"] == pytest.approx(0.541, rel=1e-3)


def test_cutoff_without_the_middle_output_fails(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path / "cutoff.raw", *lowpass(4, 100e3))
    code, figures, error = run(tmp_path, monkeypatch, capsys, "cutoff")
    assert code != 0 and not figures and "vod1" in error


def test_cutoff_of_high_pass_fails(tmp_path, monkeypatch, capsys):
    frequency = np.logspace(1, 8, 401)
    numerator, denominator = signal.butter(4, 2 * np.pi * 100e3, btype="highpass", analog=True)
    transfer = signal.freqs(numerator, denominator, 2 * np.pi * frequency)[1]
    write_raw(tmp_path / "cutoff.raw", "AC Analysis",
              {"frequency": frequency, "vod": transfer, "vod1": transfer,
               "vin": np.ones_like(frequency)}, complex_data=True)
    code, figures, _ = run(tmp_path, monkeypatch, capsys, "cutoff")
    assert code != 0 and not figures


# A quiet fourth-order end at 0.95 and a second-order end at 1.05. Each worst
# gain figure comes from a known end, so swapping the ends swaps the source.
QUIET = dict(order=4, gain=0.95)
LOUD = dict(order=2, gain=1.05)
QUIET_DB = {"max": 20 * np.log10(0.95), "min": 20 * np.log10(0.95) - 10 * np.log10(1 + 0.5 ** 8),
            "stop": 20 * np.log10(0.95) - 10 * np.log10(1 + 2 ** 8)}
LOUD_DB = {"max": 20 * np.log10(1.05), "min": 20 * np.log10(1.05) - 10 * np.log10(1 + 0.5 ** 4),
           "stop": 20 * np.log10(1.05) - 10 * np.log10(1 + 2 ** 4)}


@pytest.mark.parametrize("low_end, high_end", [(QUIET, LOUD), (LOUD, QUIET)])
def test_tune(tmp_path, monkeypatch, capsys, low_end, high_end):
    write_sweep(tmp_path / "tune_min.raw", *lowpass(fc=6e3, start=10, stop=1e6, **low_end))
    write_sweep(tmp_path / "tune_max.raw", *lowpass(fc=1.3e6, start=1e3, stop=1e8, **high_end))
    code, figures, _ = run(tmp_path, monkeypatch, capsys, "tune")
    assert code == 0
    assert figures["fc_min_khz"] == pytest.approx(6.0, rel=0.01)
    assert figures["fc_max_khz"] == pytest.approx(1300.0, rel=0.01)
    assert figures["gain_max_db"] == pytest.approx(LOUD_DB["max"], abs=0.01)
    assert figures["gain_min_db"] == pytest.approx(QUIET_DB["min"], abs=0.01)
    assert figures["stop_db"] == pytest.approx(LOUD_DB["stop"], abs=0.05)


def test_tune_sweep_short_of_stop_band_fails(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path / "tune_min.raw", *lowpass(4, 6e3, start=10, stop=1e6))
    write_sweep(tmp_path / "tune_max.raw", *lowpass(4, 1.3e6, start=1e3, stop=2e6))
    code, figures, error = run(tmp_path, monkeypatch, capsys, "tune")
    assert code != 0 and not figures and "tune_max.raw" in error


# INPUT COMMON MODE
def write_cmin(folder, end, shift_per_step, gain=0.99, count=13):
    """Thirteen steps from -150 mV, the cutoff moving by shift_per_step a 25 mV step."""
    for index in range(count):
        fc = 100e3 * (1 + shift_per_step * (index - 6))
        write_sweep(folder / f"cmin_{end}_{index}.raw", *lowpass(4, fc, gain=gain))


def test_cmin(tmp_path, monkeypatch, capsys):
    write_cmin(tmp_path, "nom", 0.002)
    write_cmin(tmp_path, "max", 0.007)
    code, figures, error = run(tmp_path, monkeypatch, capsys, "cmin")
    assert code == 0
    assert figures["cm_range_mv"] == 100
    assert figures["range_nom_mv"] == 150 and figures["range_max_mv"] == 100
    assert figures["shift_nom_pct"] == pytest.approx(0.8, abs=0.05)
    assert figures["shift_max_pct"] == pytest.approx(2.8, abs=0.05)
    assert "I_max" in error


def test_cmin_picks_the_narrower_end_in_either_order(tmp_path, monkeypatch, capsys):
    write_cmin(tmp_path, "nom", 0.007)
    write_cmin(tmp_path, "max", 0.002)
    code, figures, error = run(tmp_path, monkeypatch, capsys, "cmin")
    assert code == 0
    assert figures["cm_range_mv"] == 100 and "I_nom" in error


def test_cmin_missing_step_fails(tmp_path, monkeypatch, capsys):
    write_cmin(tmp_path, "nom", 0.002)
    write_cmin(tmp_path, "max", 0.002, count=12)
    code, figures, error = run(tmp_path, monkeypatch, capsys, "cmin")
    assert code != 0 and not figures and "cmin_max_12.raw" in error


def write_rejection(folder, dm_gain, cm_gain, frequency=(1e3,)):
    """cmrr_dm.raw and cmrr_cm.raw, each gain either one value or one a frequency."""
    frequency = np.array(frequency)
    for drive, gain in (("dm", dm_gain), ("cm", cm_gain)):
        gain = np.broadcast_to(np.asarray(gain, dtype=complex), frequency.shape)
        write_raw(folder / f"cmrr_{drive}.raw", "AC Analysis",
                  {"frequency": frequency, "vod": gain * 0.5,
                   "source": np.full(frequency.shape, 0.5 + 0j)}, complex_data=True)


def test_cmrr(tmp_path, monkeypatch, capsys):
    write_rejection(tmp_path, 0.99, 2e-3j)
    code, figures, _ = run(tmp_path, monkeypatch, capsys, "cmrr", "--bands", "")
    assert code == 0
    assert figures == {"cmrr_db": pytest.approx(53.89, abs=0.01)}


def test_cmrr_of_a_common_mode_gain_above_the_differential_one(tmp_path, monkeypatch, capsys):
    write_rejection(tmp_path, 0.5, -1.0)
    code, figures, _ = run(tmp_path, monkeypatch, capsys, "cmrr", "--bands", "")
    assert code == 0
    assert figures == {"cmrr_db": pytest.approx(-6.02, abs=0.01)}


def test_cmrr_bands_each_read_at_their_own_point(tmp_path, monkeypatch, capsys):
    frequency = np.arange(1, 51) * 1e3
    common = 1e-4 * frequency / 1e3 * np.exp(1j * frequency / 20e3)
    write_rejection(tmp_path, 0.99, common, frequency)
    code, figures, _ = run(tmp_path, monkeypatch, capsys, "cmrr")
    assert code == 0
    assert figures == {"cmrr_db": pytest.approx(79.91, abs=0.01),
                       "cmrr_10k_db": pytest.approx(59.91, abs=0.01),
                       "cmrr_50k_db": pytest.approx(45.94, abs=0.01)}


def test_cmrr_differential_gain_read_at_each_band(tmp_path, monkeypatch, capsys):
    frequency = np.arange(1, 51) * 1e3
    differential = 1 / (1 + 1j * frequency / 20e3)
    write_rejection(tmp_path, differential, 1e-3, frequency)
    code, figures, _ = run(tmp_path, monkeypatch, capsys, "cmrr")
    assert code == 0
    assert figures["cmrr_db"] == pytest.approx(59.99, abs=0.01)
    assert figures["cmrr_50k_db"] == pytest.approx(51.40, abs=0.01)


def test_cmrr_missing_frequency_fails(tmp_path, monkeypatch, capsys):
    write_rejection(tmp_path, 0.99, 2e-3)
    code, figures, error = run(tmp_path, monkeypatch, capsys, "cmrr", "--at", "2e3")
    assert code != 0 and not figures and "cmrr_dm.raw" in error


def test_cmrr_missing_band_fails(tmp_path, monkeypatch, capsys):
    write_rejection(tmp_path, 0.99, 2e-3, np.arange(1, 11) * 1e3)
    code, figures, error = run(tmp_path, monkeypatch, capsys, "cmrr")
    assert code != 0 and not figures and "5e+04" in error


def test_cmrr_garbled_band_fails(tmp_path, monkeypatch, capsys):
    write_rejection(tmp_path, 0.99, 2e-3, np.arange(1, 51) * 1e3)
    code, figures, error = run(tmp_path, monkeypatch, capsys, "cmrr", "--bands", "10e3,fifty")
    assert code != 0 and not figures and "fifty" in error


def test_cmrr_missing_common_mode_run_fails(tmp_path, monkeypatch, capsys):
    write_rejection(tmp_path, 0.99, 2e-3, np.arange(1, 51) * 1e3)
    (tmp_path / "cmrr_cm.raw").unlink()
    code, figures, error = run(tmp_path, monkeypatch, capsys, "cmrr")
    assert code != 0 and not figures and "cmrr_cm.raw" in error


# OFFSET AND STARTUP
def test_offset(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 10e-3, 10001)
    vod = -4e-3 + 1e-3 * np.sin(2 * np.pi * 1e3 * time) + 0.2 * np.exp(-time / 0.3e-3)
    write_nodes(tmp_path / "offset.raw", time, [0.905, 0.8875, 0.9, 0.895], vod=vod)
    code, figures, _ = run(tmp_path, monkeypatch, capsys, "offset")
    assert code == 0
    assert figures == {"vos_mv": pytest.approx(-4.0, abs=0.01),
                       "cm_err_mv": pytest.approx(12.5, abs=0.01)}


def test_offset_biquad_2_follows_biquad_1(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 10e-3, 10001)
    write_nodes(tmp_path / "offset.raw", time, [0.905, 0.8875, 0.9, 0.91])
    code, figures, _ = run(tmp_path, monkeypatch, capsys, "offset")
    assert code == 0
    assert figures["cm_err_mv"] == pytest.approx(22.5, abs=0.01)


def test_offset_follows_the_input_common_mode(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 10e-3, 10001)
    write_nodes(tmp_path / "offset.raw", time, [1.0, 1.0, 1.0, 1.0], input_cm=1.0)
    code, figures, _ = run(tmp_path, monkeypatch, capsys, "offset")
    assert code == 0
    assert figures["cm_err_mv"] == pytest.approx(0.0, abs=1e-6)

    write_nodes(tmp_path / "offset.raw", time, [0.9, 0.9, 0.9, 0.9], input_cm=1.0)
    code, figures, _ = run(tmp_path, monkeypatch, capsys, "offset")
    assert code == 0
    assert figures["cm_err_mv"] == pytest.approx(100.0, abs=0.01)


def test_offset_with_ac(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 10e-3, 10001)
    write_nodes(tmp_path / "offset.raw", time, [0.9] * 4, vod=np.full_like(time, 2.5e-3))
    write_sweep(tmp_path / "offset_ac.raw", *lowpass(4, 100e3, gain=0.95))
    code, figures, _ = run(tmp_path, monkeypatch, capsys, "offset")
    assert code == 0
    assert figures["vos_mv"] == pytest.approx(2.5)
    assert figures["ac_fc_khz"] == pytest.approx(100.0, rel=0.01)
    assert figures["ac_gain_min_db"] == pytest.approx(QUIET_DB["min"], abs=0.01)
    assert figures["ac_gain_max_db"] == pytest.approx(QUIET_DB["max"], abs=0.01)


def test_offset_with_output_named_after_its_ota(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 10e-3, 10001)
    nodes = OTA_NODES[:6] + ["v(out2p)", "v(out2n)"]
    write_nodes(tmp_path / "offset.raw", time, [0.9, 0.9, 0.9, 0.884], nodes=nodes)
    code, figures, _ = run(tmp_path, monkeypatch, capsys, "offset")
    assert code == 0
    assert figures["cm_err_mv"] == pytest.approx(16.0, abs=0.01)


def test_offset_missing_node_fails(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 10e-3, 101)
    write_raw(tmp_path / "offset.raw", "Transient Analysis",
              {"time": time, "vod": 0 * time, "v(inp)": 0.9 + 0 * time, "v(inn)": 0.9 + 0 * time})
    code, figures, error = run(tmp_path, monkeypatch, capsys, "offset")
    assert code != 0 and not figures and "v(mid1p)" in error


def test_offset_missing_file_fails(tmp_path, monkeypatch, capsys):
    code, figures, _ = run(tmp_path, monkeypatch, capsys, "offset")
    assert code != 0 and not figures


def write_startup(folder, name, stop, at, error_mv, input_cm=0.9, kick=0.05, ring_mv=0.0):
    """Commons that pass at the judging time with error_mv on mid2, then settle, and after a
    common-mode step of kick V at the input at that time, follow it with a ring of ring_mv
    peak on mid1 that does not decay."""
    time = np.union1d(np.linspace(0, stop, 2001), [at])
    settle = error_mv * 1e-3 * np.exp(-(time - at) / (0.02 * stop))
    step = kick * np.clip((time - at) / (0.001 * stop), 0, 1)
    ring = ring_mv * 1e-3 * np.sin(2 * np.pi * 60 * (time - at) / stop) * (time > at)
    level = input_cm + step
    write_nodes(folder / f"startup_{name}.raw", time,
                [level + ring, level, level - settle, level + 0.1 * settle], input_cm=level)


def write_startups(folder, errors, stop_min=12e-3, driven_cm=0.81, kick=0.05, rings=None):
    """The six start-up runs, errors_mv and rings_mv by name, the driven case at driven_cm."""
    for case, input_cm in (("held", 0.9), ("driven", driven_cm)):
        for end, stop, at in (("min", stop_min, 10e-3), ("nom", 600e-6, 500e-6),
                              ("max", 40e-6, 35e-6)):
            write_startup(folder, f"{case}_{end}", stop, min(at, stop),
                          errors.get(f"{case}_{end}", 0.5), input_cm, kick,
                          (rings or {}).get(f"{case}_{end}", 0.0))


def test_startup(tmp_path, monkeypatch, capsys):
    write_startups(tmp_path, {"held_min": 3.0, "held_nom": 7.0, "driven_max": 5.0})
    code, figures, error = run(tmp_path, monkeypatch, capsys, "startup")
    assert code == 0
    assert figures == {"cm_err_mv": pytest.approx(7.0, rel=1e-3),
                       "cm_ring_mv": pytest.approx(0.0, abs=0.02)}
    assert "startup_held_nom.raw mid2" in error


def test_startup_worst_in_the_driven_case(tmp_path, monkeypatch, capsys):
    write_startups(tmp_path, {"held_nom": 7.0, "driven_min": 9.0}, driven_cm=0.99)
    code, figures, error = run(tmp_path, monkeypatch, capsys, "startup")
    assert code == 0
    assert figures["cm_err_mv"] == pytest.approx(9.0, rel=1e-3)
    assert "startup_driven_min.raw mid2" in error


def test_startup_run_short_of_judging_time_fails(tmp_path, monkeypatch, capsys):
    write_startups(tmp_path, {"held_nom": 7.0}, stop_min=8e-3)
    code, figures, error = run(tmp_path, monkeypatch, capsys, "startup")
    assert code != 0 and not figures and "startup_held_min.raw" in error


@pytest.mark.parametrize("rings", [{"held_nom": 2.0, "driven_max": 3.0},
                                   {"held_nom": 3.0, "driven_max": 2.0}])
def test_startup_ring_after_the_kick(tmp_path, monkeypatch, capsys, rings):
    write_startups(tmp_path, {"held_min": 3.0}, driven_cm=0.99, kick=-0.05, rings=rings)
    code, figures, error = run(tmp_path, monkeypatch, capsys, "startup")
    assert code == 0
    assert figures["cm_err_mv"] == pytest.approx(3.0, rel=1e-3)
    worst = max(rings, key=rings.get)
    assert figures["cm_ring_mv"] == pytest.approx(2 * rings[worst], rel=0.02)
    assert f"ring after the kick in startup_{worst}.raw mid1" in error


@pytest.mark.parametrize("kick", [0.0, 0.025, 0.1])
def test_startup_without_its_kick_fails(tmp_path, monkeypatch, capsys, kick):
    write_startups(tmp_path, {}, kick=kick)
    code, figures, error = run(tmp_path, monkeypatch, capsys, "startup")
    assert code != 0 and not figures and "steps by" in error


def test_startup_missing_case_fails(tmp_path, monkeypatch, capsys):
    write_startups(tmp_path, {})
    (tmp_path / "startup_driven_nom.raw").unlink()
    code, figures, error = run(tmp_path, monkeypatch, capsys, "startup")
    assert code != 0 and not figures and "startup_driven_nom.raw" in error


# COMMAND LINE
def test_module_runs_from_project_root(tmp_path):
    write_filter(tmp_path / "cutoff.raw")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "rodquad.post", "cutoff"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(LINE.match(line) for line in lines) and lines[0].startswith("fc_khz = ")


def test_module_fails_on_missing_file(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "rodquad.post", "cutoff"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == "" and "cutoff.raw" in result.stderr


@pytest.mark.parametrize("value, text", [(-83.412345, "-83.412"), (0.0023456789, "0.0023457"),
                                         (1.25e-7, "0.000000125"), (1300.0, "1300")])
def test_plain_decimal(value, text):
    assert format_value(value) == text


def test_non_finite_figure_fails():
    with pytest.raises(Exception):
        format_value(float("nan"))
