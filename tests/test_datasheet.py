
import numpy as np
import pytest
from scipy import signal

from rawfile import run_step, write_blocker_run, write_raw
from rodquad import MeasurementError
from rodquad.datasheet import (collect, common_mode_excursion, crossing_amplitude,
                               delay_figures, envelope, gain_at, integrated_noise, main,
                               rejection_db, settling, step_start, supply_power, unit_of)

FC = 100e3
QUALITIES = (0.541, 1.307)  # fourth-order Butterworth sections


def run(folder, monkeypatch, capsys, *argv):
    return run_step(main, folder, monkeypatch, capsys, *argv)


def butterworth(frequency, fc=FC, gain=1.0):
    numerator, denominator = signal.butter(4, 2 * np.pi * fc, analog=True)
    return gain * signal.freqs(numerator, denominator, 2 * np.pi * frequency)[1]


def section_delay(frequency, f0, quality):
    """Group delay of a second-order low-pass section, in closed form."""
    x = frequency / f0
    return (1 + x ** 2) / (2 * np.pi * f0 * quality * ((1 - x ** 2) ** 2 + (x / quality) ** 2))


def write_ac(path, frequency, output, source=None):
    source = np.ones_like(frequency) if source is None else source
    write_raw(path, "AC Analysis", {"frequency": frequency, "vod": output, "source": source},
              complex_data=True)


# REJECTION
def test_rejection_of_known_gains():
    assert rejection_db(0.99, 1e-3j) == pytest.approx(59.91, abs=0.01)
    assert rejection_db(-0.99, 2e-3) == pytest.approx(53.89, abs=0.01)


def test_rejection_is_negative_when_the_disturbance_wins():
    assert rejection_db(0.5, 1.0) == pytest.approx(-6.02, abs=0.01)


def test_gain_needs_the_point():
    frequency = np.array([900.0, 1100.0])
    with pytest.raises(MeasurementError, match="point"):
        gain_at(frequency, np.ones(2), 1e3)


def write_rejection(folder, dm=0.99, cm=2e-3, supply=1e-4j, source_dm=1.0):
    frequency = np.array([1e3])
    for case, scale in (("balanced", 1.0), ("rin", 10.0)):
        write_ac(folder / f"rejection_dm_{case}.raw", frequency, np.array([dm * source_dm]),
                 np.array([source_dm]))
        # common mode driven at 0.5 V, so the gain is twice the output
        write_ac(folder / f"rejection_cm_{case}.raw", frequency, np.array([cm * scale * 0.5]),
                 np.array([0.5]))
        write_ac(folder / f"rejection_supply_{case}.raw", frequency, np.array([supply]))


def test_rejection_post(tmp_path, monkeypatch, capsys):
    write_rejection(tmp_path)
    code, figures, _ = run(tmp_path, monkeypatch, capsys, "rejection")
    assert code == 0
    assert figures["psrr_db"] == pytest.approx(79.91, abs=0.01)
    assert figures["cmrr_db"] == pytest.approx(53.89, abs=0.01)
    assert figures["cmrr_rin_db"] == pytest.approx(33.89, abs=0.01)
    assert figures["psrr_rin_db"] == pytest.approx(79.91, abs=0.01)


def test_rejection_reads_the_source(tmp_path, monkeypatch, capsys):
    write_rejection(tmp_path, source_dm=0.5)
    code, figures, _ = run(tmp_path, monkeypatch, capsys, "rejection")
    assert code == 0
    assert figures["psrr_db"] == pytest.approx(79.91, abs=0.01)


def test_rejection_missing_file_fails(tmp_path, monkeypatch, capsys):
    write_rejection(tmp_path)
    (tmp_path / "rejection_supply_rin.raw").unlink()
    code, figures, error = run(tmp_path, monkeypatch, capsys, "rejection")
    assert code != 0 and not figures and "rejection_supply_rin.raw" in error


# GROUP DELAY
FREQUENCY = np.logspace(2, 6, 1601)


def test_delay_of_a_butterworth():
    at_start, spread, fc = delay_figures(FREQUENCY, butterworth(FREQUENCY), 1e3)
    exact = sum(section_delay(FREQUENCY, FC, quality) for quality in QUALITIES)
    band = (FREQUENCY >= 1e3) & (FREQUENCY <= FC)
    assert fc == pytest.approx(FC, rel=1e-3)
    assert at_start == pytest.approx(2.6131 / (2 * np.pi * FC), rel=1e-3)
    assert spread == pytest.approx(np.ptp(exact[band]), rel=5e-3)


def test_delay_of_one_pole():
    transfer = 1 / (1 + 1j * FREQUENCY / FC)
    at_start, spread, _ = delay_figures(FREQUENCY, transfer, 1e3)
    assert at_start == pytest.approx(1 / (2 * np.pi * FC), rel=1e-3)
    assert spread == pytest.approx(0.5 / (2 * np.pi * FC), rel=1e-2)


def test_delay_is_positive_for_an_inverted_output():
    at_start, _, _ = delay_figures(FREQUENCY, -butterworth(FREQUENCY), 1e3)
    assert at_start == pytest.approx(2.6131 / (2 * np.pi * FC), rel=1e-3)


def test_delay_post(tmp_path, monkeypatch, capsys):
    write_ac(tmp_path / "delay.raw", FREQUENCY, 0.98 * butterworth(FREQUENCY, 50e3))
    code, figures, _ = run(tmp_path, monkeypatch, capsys, "delay")
    assert code == 0
    assert figures["gd_us"] == pytest.approx(2.6131 / (2 * np.pi * 50e3) * 1e6, rel=1e-3)
    assert figures["fc_khz"] == pytest.approx(50.0, rel=1e-3)
    assert 1.0 < figures["gd_var_us"] < 10.0


def test_delay_needs_the_band():
    frequency = np.logspace(3.5, 6, 401)
    with pytest.raises(MeasurementError, match="cannot read"):
        delay_figures(frequency, butterworth(frequency), 1e3)


def test_delay_of_garbled_sweep_fails():
    transfer = butterworth(FREQUENCY)
    transfer[300] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        delay_figures(FREQUENCY, transfer, 1e3)


# SETTLING
TONE = 100e3


def stepped_tone(start=150e-6, tau=10e-6, before=1e-3, after=7e-3, stop=450e-6, step=50e-9):
    """A tone whose amplitude moves exponentially from before to after at start."""
    time = np.arange(0, stop + step / 2, step)
    amplitude = np.where(time < start, before,
                         after + (before - after) * np.exp(-(time - start) / tau))
    current = np.where(time < start, -72.5e-9, -145e-9)
    return time, amplitude * np.sin(2 * np.pi * TONE * time + 0.4) + 0.9, current


def test_envelope_of_a_steady_tone():
    time = np.arange(0, 200e-6, 37e-9)
    centres, amplitude = envelope(time, 0.9 + 5e-3 * np.sin(2 * np.pi * TONE * time), TONE)
    assert np.allclose(amplitude, 5e-3, rtol=1e-4)
    assert centres[0] == pytest.approx(5e-6, rel=1e-6)


def test_settling_of_an_exponential():
    time, wave, current = stepped_tone()
    start = step_start(time, current)
    final, settle_time = settling(*envelope(time, wave, TONE), start)
    assert start == pytest.approx(150e-6, abs=60e-9)
    assert final == pytest.approx(7e-3, rel=1e-3)

    # 1% of the final value after ln(6 / 0.07) time constants, a period of window wide
    assert settle_time == pytest.approx(10e-6 * np.log(6 / 0.07), abs=6e-6)


def test_settling_from_above():
    time, wave, current = stepped_tone(before=14e-3)
    final, settle_time = settling(*envelope(time, wave, TONE), step_start(time, current))
    assert settle_time == pytest.approx(10e-6 * np.log(7 / 0.07), abs=6e-6)


def test_unsettled_run_fails():
    time, wave, current = stepped_tone(tau=100e-6)
    with pytest.raises(MeasurementError, match="still moving"):
        settling(*envelope(time, wave, TONE), step_start(time, current))


def test_flat_current_fails():
    time, _, current = stepped_tone()
    with pytest.raises(MeasurementError, match="does not step"):
        step_start(time, np.full_like(current, current[0]))


def write_settle(folder, gain_db=-3.0, scale=1.0):
    time, wave, current = stepped_tone(after=10e-3 * 10 ** (gain_db / 20))
    source = 10e-3 * np.sin(2 * np.pi * TONE * time)
    write_raw(folder / "settle.raw", "Transient Analysis",
              {"time": time, "vod": scale * (wave - 0.9), "source": source, "itune": current})
    frequency = np.logspace(4, 6, 201)
    write_ac(folder / "settle_ac.raw", frequency,
             np.full(frequency.size, 10 ** (gain_db / 20), dtype=complex))


def test_settle_post(tmp_path, monkeypatch, capsys):
    write_settle(tmp_path)
    code, figures, _ = run(tmp_path, monkeypatch, capsys, "settle")
    assert code == 0
    assert figures["final_gain_db"] == pytest.approx(-3.0, abs=0.01)
    assert figures["settle_us"] == pytest.approx(10 * np.log(6.08 / 0.0708), abs=6)


def test_settle_amplitude_off_the_ac_response_fails(tmp_path, monkeypatch, capsys):
    write_settle(tmp_path, scale=2.0)
    code, figures, error = run(tmp_path, monkeypatch, capsys, "settle")
    assert code != 0 and not figures and "AC" in error


def test_settle_missing_file_fails(tmp_path, monkeypatch, capsys):
    write_settle(tmp_path)
    (tmp_path / "settle_ac.raw").unlink()
    code, figures, error = run(tmp_path, monkeypatch, capsys, "settle")
    assert code != 0 and not figures and "settle_ac.raw" in error


# DISTORTION AGAINST AMPLITUDE
def test_crossing_of_a_cubic_law():
    amplitudes = np.array([0.2, 0.4, 0.6, 0.8, 1.0, 1.2])
    readings = -70.0 + 40 * np.log10(amplitudes / 0.2)
    assert crossing_amplitude(amplitudes, readings) == pytest.approx(
        0.2 * 10 ** (30 / 40), rel=1e-6)


def test_crossing_must_be_reached():
    with pytest.raises(MeasurementError, match="reaches"):
        crossing_amplitude([0.2, 0.4], [-70.0, -58.0])


def test_crossing_needs_a_clean_start():
    with pytest.raises(MeasurementError, match="already"):
        crossing_amplitude([0.2, 0.4], [-30.0, -20.0])


def test_common_mode_excursion():
    time = np.linspace(0, 1e-3, 1001)
    swing = 0.1 * np.sin(2 * np.pi * 1e4 * time)
    pairs = {"a": (0.9 + swing, 0.9 - swing),
             "b": (0.905 + swing, 0.905 - swing + 0.004 * np.cos(2 * np.pi * 2e4 * time))}
    value, name = common_mode_excursion(time, pairs, np.full_like(time, 0.9), 0.0)
    assert name == "b"
    assert value == pytest.approx(0.007, abs=1e-4)


OTA_NODES = ["mid1p", "mid1n", "out1p", "out1n", "mid2p", "mid2n", "out2p", "out2n"]


def write_swing(folder, level, hd3_dbc, source_scale=1.0):
    time = np.arange(10 * 2000 + 1) / (2000 * 10e3)
    phase = 2 * np.pi * 10e3 * time
    peak = level * 0.5e-3
    vod = peak * (np.sin(phase) + 10 ** (hd3_dbc / 20) * np.sin(3 * phase))
    vectors = {"time": time, "vod": vod, "source": source_scale * peak * np.sin(phase),
               "vcm": np.full_like(time, 0.9)}
    for index, node in enumerate(OTA_NODES):
        vectors[node] = 0.9 + (0.5 if index % 2 == 0 else -0.5) * vod + 1e-3
    write_raw(folder / f"swing_{level}.raw", "Transient Analysis", vectors)


def test_swing_post(tmp_path, monkeypatch, capsys):
    for level in (200, 400, 800, 1600):
        write_swing(tmp_path, level, -70.0 + 40 * np.log10(level / 200))
    code, figures, _ = run(tmp_path, monkeypatch, capsys, "swing", "--levels",
                           "200,400,800,1600")
    assert code == 0
    assert figures["hd3_400_dbc"] == pytest.approx(-70 + 40 * np.log10(2), abs=0.1)
    assert figures["amp_40dbc_vpp"] == pytest.approx(0.2 * 10 ** (30 / 40), rel=0.01)
    assert figures["cm_800_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["high_800_mv"] == pytest.approx(1100.0, abs=0.5)
    assert figures["gain_200_db"] == pytest.approx(0.0, abs=0.01)


def test_swing_stops_past_the_crossing(tmp_path, monkeypatch, capsys):
    for level in (200, 400, 800, 1600):
        write_swing(tmp_path, level, -70.0 + 40 * np.log10(level / 200))
    (tmp_path / "swing_3200.raw").write_text("garbled")
    code, figures, _ = run(tmp_path, monkeypatch, capsys, "swing", "--levels",
                           "200,400,800,1600,3200")
    assert code == 0
    assert "hd3_1600_dbc" in figures and "hd3_3200_dbc" not in figures
    assert figures["amp_40dbc_vpp"] == pytest.approx(0.2 * 10 ** (30 / 40), rel=0.01)


def test_swing_source_of_another_level_fails(tmp_path, monkeypatch, capsys):
    write_swing(tmp_path, 200, -70.0)
    write_swing(tmp_path, 400, -30.0, source_scale=0.5)
    code, figures, error = run(tmp_path, monkeypatch, capsys, "swing", "--levels", "200,400")
    assert code != 0 and not figures and "not 400" in error


def test_swing_missing_level_fails(tmp_path, monkeypatch, capsys):
    write_swing(tmp_path, 200, -70.0)
    code, figures, error = run(tmp_path, monkeypatch, capsys, "swing", "--levels", "200,400")
    assert code != 0 and not figures and "swing_400.raw" in error


def test_swing_unlisted_level_fails(tmp_path, monkeypatch, capsys):
    for level, reading in ((200, -70.0), (400, -30.0), (600, -20.0)):
        write_swing(tmp_path, level, reading)
    code, figures, error = run(tmp_path, monkeypatch, capsys, "swing", "--levels", "200,400")
    assert code != 0 and not figures and "swing_600.raw" in error


# BLOCKER LEVEL
LEVEL_CUTOFFS = {"min": 5221.7, "nom": 99867.3, "max": 1698914.0}
LEVELS = (100, 112, 126, 141, 158, 178, 200)
LAWS = {"min": (-47.0, 3.5), "nom": (-48.0, 3.5), "max": (-52.0, 2.7)}  # at 100 mVpp, dB/dB


def law_level(im3_100, slope):
    """Level in mVpp where im3_100 + slope (dB of level) reaches -40 dBc."""
    return 100.0 * 10 ** ((-40.0 - im3_100) / (20.0 * slope))


def write_levels(folder, laws=LAWS, levels=LEVELS, skip=(), source_scale=None):
    """level_tones.raw and a run at each level, the product following a power law."""
    vectors = {f"fc_{end}": fc for end, fc in LEVEL_CUTOFFS.items()}
    for end, fc in LEVEL_CUTOFFS.items():
        base = round(fc / 10)
        vectors.update({f"first_{end}": 30.0 * base, f"second_{end}": 59.0 * base})
        im3_100, slope = laws[end]
        for level in levels:
            name = f"level_{end}_{level}.raw"
            if name in skip:
                continue
            peak = level * 0.5e-3 * (source_scale or {}).get(name, 1.0)
            write_blocker_run(folder / name, base,
                              im3_100 + slope * 20 * np.log10(level / 100), peak)
    vectors["window"] = 1
    write_raw(folder / "level_tones.raw", "unknown",
              {name: np.array([value]) for name, value in vectors.items()})


def level_run(folder, monkeypatch, capsys, levels=LEVELS):
    return run(folder, monkeypatch, capsys, "blocker_level", "--levels",
               ",".join(str(level) for level in levels))


def test_blocker_level_of_power_laws(tmp_path, monkeypatch, capsys):
    write_levels(tmp_path)
    code, figures, error = level_run(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["level_min_mvpp"] == pytest.approx(law_level(-47.0, 3.5), rel=1e-3)
    assert figures["level_nom_mvpp"] == pytest.approx(law_level(-48.0, 3.5), rel=1e-3)
    assert figures["level_max_mvpp"] == pytest.approx(law_level(-52.0, 2.7), rel=1e-3)
    assert figures["level_40dbc_mvpp"] == pytest.approx(125.9, abs=0.1)
    assert figures["level_margin_db"] == pytest.approx(2.0, abs=0.01)
    assert figures["rise_min_db"] == pytest.approx(3.5 * 6.02, abs=0.05)
    assert figures["im3_max_112_dbc"] == pytest.approx(-52.0 + 2.7 * 20 * np.log10(1.12), abs=0.05)
    assert "lowest level is at I_min" in error


def test_blocker_level_stops_past_the_crossing(tmp_path, monkeypatch, capsys):
    write_levels(tmp_path)
    (tmp_path / "level_min_178.raw").write_text("garbled")
    code, figures, _ = level_run(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert "im3_min_126_dbc" in figures and "im3_min_141_dbc" not in figures


@pytest.mark.parametrize("order", [("min", "nom", "max"), ("min", "max", "nom"),
                                   ("nom", "min", "max"), ("nom", "max", "min"),
                                   ("max", "min", "nom"), ("max", "nom", "min")])
def test_blocker_level_picks_the_lowest_in_any_order(tmp_path, monkeypatch, capsys, order):
    laws = dict(zip(order, [(-46.0, 3.5), (-48.0, 3.0), (-52.0, 2.7)]))  # lowest level first
    write_levels(tmp_path, laws)
    code, figures, error = level_run(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["level_40dbc_mvpp"] == pytest.approx(law_level(-46.0, 3.5), rel=1e-3)
    assert f"lowest level is at I_{order[0]}" in error


def test_blocker_level_of_residue_fails(tmp_path, monkeypatch, capsys):
    write_levels(tmp_path, dict(LAWS, nom=(-41.0, 1.5)))
    code, figures, error = level_run(tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures
    assert "I_nom" in error and "per doubling" in error


def test_blocker_level_never_reached_fails(tmp_path, monkeypatch, capsys):
    write_levels(tmp_path, dict(LAWS, max=(-60.0, 2.7)))
    code, figures, error = level_run(tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures and "I_max" in error and "reaches" in error


def test_blocker_level_source_of_another_level_fails(tmp_path, monkeypatch, capsys):
    write_levels(tmp_path, source_scale={"level_nom_126.raw": 112 / 126})
    code, figures, error = level_run(tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures and "level_nom_126.raw" in error and "not 126" in error


@pytest.mark.parametrize("name", ["level_tones.raw", "level_max_141.raw"])
def test_blocker_level_missing_file_fails(tmp_path, monkeypatch, capsys, name):
    write_levels(tmp_path)
    (tmp_path / name).unlink()
    code, figures, error = level_run(tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures and name in error


def test_blocker_level_unlisted_level_fails(tmp_path, monkeypatch, capsys):
    write_levels(tmp_path, levels=LEVELS + (224,))
    code, figures, error = level_run(tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures and "level_min_224.raw" in error


# SUPPLY AND NOISE
def test_supply_power_counts_the_tuning_current():
    time = np.linspace(0, 60e-6, 601)
    power = supply_power(time, np.full_like(time, -2.8e-6), np.full_like(time, -145e-9),
                         np.full_like(time, 1.8))
    assert power == pytest.approx(1.8 * 2.945e-6, rel=1e-9)


def test_supply_power_of_a_wrong_sign_fails():
    time = np.linspace(0, 60e-6, 601)
    with pytest.raises(MeasurementError, match="not positive"):
        supply_power(time, np.full_like(time, 2.8e-6), np.zeros_like(time),
                     np.full_like(time, 1.8))


def test_integrated_white_noise():
    frequency = np.logspace(1, 7, 301)
    assert integrated_noise(frequency, np.full(301, 100e-9), 100, 1e6) == pytest.approx(
        100e-9 * np.sqrt(1e6 - 100), rel=1e-6)


def test_integrated_noise_needs_the_band():
    frequency = np.logspace(3, 7, 201)
    with pytest.raises(MeasurementError, match="misses"):
        integrated_noise(frequency, np.full(201, 1e-7), 100, 1e6)


def test_density_post(tmp_path, monkeypatch, capsys):
    frequency = np.logspace(1, 7, 301)
    write_raw(tmp_path / "density.raw", "Noise Spectral Density Curves",
              {"frequency": frequency, "density": 300e-9 * np.sqrt(1 + 1e3 / frequency)})
    code, figures, _ = run(tmp_path, monkeypatch, capsys, "density")
    assert code == 0
    assert figures["density_1k_nv"] == pytest.approx(300 * np.sqrt(2), rel=1e-3)
    exact = 300e-9 * np.sqrt(1e6 - 100 + 1e3 * np.log(1e4))
    assert figures["vn_uvrms"] == pytest.approx(exact * 1e6, rel=1e-3)


# FIGURE TABLE
def test_units_from_names():
    assert unit_of("hd3_800_dbc") == "dBc"
    assert unit_of("psrr_db") == "dB"
    assert unit_of("settle_us") == "us"
    assert unit_of("level_40dbc_mvpp") == "mVpp"
    assert unit_of("amp_40dbc_vpp") == "Vpp"
    with pytest.raises(MeasurementError, match="unit"):
        unit_of("q_2")


def make_run(root, bench, corner, run_log, post_log=None):
    folder = root / bench / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)
    return folder


def test_collect_reads_both_logs(tmp_path):
    make_run(tmp_path, "delay", "tt", "fc                  =  1.0e+05\nitune_na = 145.02\n",
             "gd_us = 4.3561\ngd_var_us = 1.9356\n")
    make_run(tmp_path, "delay", "ss_cold", "", "gd_us = 4.1\n")
    rows = collect(tmp_path, [("delay", ["tt", "ss_cold"])])
    assert [(name, corner, value, unit) for name, corner, value, unit, _ in rows] == [
        ("itune_na", "tt", 145.02, "nA"), ("gd_us", "tt", 4.3561, "us"),
        ("gd_var_us", "tt", 1.9356, "us"), ("gd_us", "ss_cold", 4.1, "us")]


def test_collect_missing_corner_fails(tmp_path):
    make_run(tmp_path, "delay", "tt", "", "gd_us = 4.3\n")
    with pytest.raises(MeasurementError, match="ss_cold"):
        collect(tmp_path, [("delay", ["tt", "ss_cold"])])


def test_collect_run_without_figures_fails(tmp_path):
    make_run(tmp_path, "delay", "tt", "Note: no figures here\n", "gd_us = garbled\n")
    with pytest.raises(MeasurementError, match="no figures"):
        collect(tmp_path, [("delay", ["tt"])])


def test_collect_mismatch_samples(tmp_path):
    for sample in (1, 2):
        make_run(tmp_path / "samples", "rejection", f"tt_sample_{sample}", "",
                 f"psrr_db = 9{sample}.5\ncmrr_db = 4{sample}.0\n")
    rows = collect(tmp_path, [("samples/rejection", ["tt_sample_*"])])
    assert [(name, corner, value) for name, corner, value, _, _ in rows] == [
        ("psrr_db", "tt_sample_1", 91.5), ("cmrr_db", "tt_sample_1", 41.0),
        ("psrr_db", "tt_sample_2", 92.5), ("cmrr_db", "tt_sample_2", 42.0)]


def test_table_command(tmp_path, capsys):
    make_run(tmp_path, "delay", "tt", "", "gd_us = 4.3561\n")
    output = tmp_path / "figures.csv"
    assert main(["table", str(tmp_path), "delay:tt", "--output", str(output)]) == 0
    lines = output.read_text().splitlines()
    assert lines[0] == "figure,corner,value,unit,run"
    assert lines[1].startswith("gd_us,tt,4.3561,us,")
    assert main(["table", str(tmp_path), "delay:ss_cold", "--output", str(output)]) != 0
