import json

import numpy as np
import pytest

from rodquad import MeasurementError, spectrum
from rodquad.model import PARAMETERS, load

CORNERS = ("tt", "ss_cold", "ff_hot")


@pytest.mark.parametrize("corner", CORNERS)
def test_every_corner_loads(corner):
    model = load(corner)
    low, high = model.itune_range_a
    assert model.corner == corner
    assert high / low == pytest.approx(400, rel=1e-6)
    assert 80e3 < model.filter(model.table["nom"]["itune_a"]).cutoff_hz() < 125e3


def test_step_settles_to_the_dc_gain():
    model = load("tt")
    current = model.table["nom"]["itune_a"]
    t = np.linspace(0, 200e-6, 801)
    rise = np.clip(t / 20e-6, 0, 1)
    vin = 0.01 * (1 - np.cos(np.pi * rise)) / 2
    out = model.run(t, vin, current)
    gain = abs(model.filter(current).transfer(1.0)[0])
    assert out[0] == 0.0
    assert out[-1] == pytest.approx(0.01 * gain, rel=1e-3)


def test_sine_reads_the_records_hd3():
    model = load("tt")
    record = json.loads((PARAMETERS / "tt.json").read_text())["record"]
    tone = record["tone_hz"]
    t = np.arange(10 * 2000 + 1) / (2000 * tone)
    vin = record["amplitude_v"] * np.sin(2 * np.pi * tone * t)
    out = model.run(t, vin, record["itune_a"])
    hd3 = spectrum.harmonic_distortion(t, out, tone, 8)["hd3_dbc"]
    assert hd3 == pytest.approx(record["hd3_dbc"], abs=0.5)


def test_offsets_and_noise_follow_their_seed():
    model = load("tt")
    current = model.table["nom"]["itune_a"]
    t = np.linspace(0, 20e-6, 201)
    vin = np.zeros_like(t)
    # the doublet's fitted terms leave a rest current worth a few uV at the output
    assert np.max(np.abs(model.run(t, vin, current))) < 1e-5
    first, again, other = (model.run(t, vin, current, offsets=True, noise=True, seed=seed, rtol=1e-5)
                           for seed in (3, 3, 4))
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)
    # offsets alone give a DC output of the order of the OTA's sigma
    quiet = model.run(t, vin, current, offsets=True, seed=3)
    assert 1e-4 < abs(quiet[-1]) < 0.1


def test_truncated_or_garbled_file_fails(tmp_path):
    text = (PARAMETERS / "tt.json").read_text()
    (tmp_path / "tt.json").write_text(text[: len(text) // 2])
    with pytest.raises(MeasurementError, match="not a parameter file"):
        load("tt", tmp_path)
    data = json.loads(text)
    del data["table"]["max"]
    (tmp_path / "tt.json").write_text(json.dumps(data))
    with pytest.raises(MeasurementError, match="no max"):
        load("tt", tmp_path)


def test_unknown_corner_fails():
    with pytest.raises(MeasurementError, match="no parameters for corner 'nokit'"):
        load("nokit")


def test_tuning_current_outside_the_range_fails():
    model = load("tt")
    low, high = model.itune_range_a
    t = np.linspace(0, 1e-4, 101)
    for current in (0.5 * low, 1.5 * high):
        with pytest.raises(MeasurementError, match="outside I_min to I_max"):
            model.run(t, np.zeros_like(t), current)


def test_bad_grid_fails():
    model = load("tt")
    current = model.table["nom"]["itune_a"]
    t = np.linspace(0, 1e-4, 101)
    with pytest.raises(MeasurementError, match="rise"):
        model.run(t[::-1], np.zeros_like(t), current)
    with pytest.raises(MeasurementError, match="equal"):
        model.run(t, np.zeros(50), current)


def test_generator_without_every_corner_fails(tmp_path, capsys):
    from rodquad.model_params import main
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nota_offset_sigma,tt (sigma),2.4,mV,schematic\n")
    run = tmp_path / "model" / "spec" / "model" / "tt"
    run.mkdir(parents=True)
    for name in ("header.spice", "cells.spice"):
        (run / name).write_text("")
    (run / "params.json").write_text((PARAMETERS / "tt.json").read_text())
    assert main([str(tmp_path / "model"), str(values), str(tmp_path / "out")]) == 1
    assert "ss_cold, ff_hot" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
