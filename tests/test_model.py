import numpy as np
import pytest

from rodquad import MeasurementError, spectrum
from rodquad.model import Filter, Transconductor, interpolate, tuned
from rodquad.model_bench import require_extracted
from rodquad.response import natural_frequency

ROOT = __import__("pathlib").Path(__file__).parent.parent
NODES = {"mid1": 5.5e-12, "out1": 1.6e-12, "mid2": 2.3e-12, "out2": 3.9e-12}
OTA = Transconductor(2e-6, 1e-12, 0.0, (0.07, 0.07), noise_a2_hz=1e-26)


def table(scale=1.0):
    """Characterised parameters at three tuning currents, everything scaling with current."""
    entries = {}
    for key, ratio in (("min", 0.05), ("nom", 1.0), ("max", 20.0)):
        entries[key] = {"itune_a": 145e-9 * ratio,
                        "transconductance_s": 2e-6 * ratio * scale,
                        "pair_a": {"current_a": 70e-9 * ratio * scale, "scale_v": 0.07},
                        "pair_b": {"current_a": 70e-9 * ratio * scale, "scale_v": 0.07},
                        "pole_s": 60e-9 / ratio, "output_conductance_s": 1e-9 * ratio,
                        "noise_a2_hz": 1e-26 * ratio, "nodes_f": dict(NODES)}
    return entries


# LARGE SIGNAL
def test_lone_tanh_pair_gives_x_squared_over_twelve():
    pair = Transconductor(1e-6, 1e-9, 0.0, (0.07, 0.07), share_a=1.0)
    time = np.arange(4 * 1000 + 1) / (1000 * 10e3)
    for drive in (0.1, 0.3):
        current = pair.current(drive * 0.07 * np.sin(2 * np.pi * 10e3 * time), 0.0)
        hd3 = spectrum.harmonic_distortion(time, current, 10e3, 4)["hd3_dbc"]
        assert hd3 == pytest.approx(20 * np.log10(drive ** 2 / 12), abs=0.5)


def test_halved_step_moves_hd3_little():
    model = Filter(Transconductor(2e-6, 60e-9, 1e-9, (0.07, 0.07)), NODES)
    readings = [model.hd3(0.05, 10e3, periods=2, settle=1, steps_per_period=steps)["hd3_dbc"]
                for steps in (2000, 4000)]
    assert abs(readings[0] - readings[1]) < 0.3
    assert -95 < readings[0] < -70


def test_conventional_grouping_is_far_less_linear():
    ota = Transconductor(2e-6, 60e-9, 1e-9, (0.07, 0.07))
    linear = Filter(ota, NODES).hd3(0.05, 10e3, periods=2, settle=1)["hd3_dbc"]
    plain = Filter(ota, NODES, "conventional").hd3(0.05, 10e3, periods=2, settle=1)["hd3_dbc"]
    assert plain > linear + 30


# SMALL SIGNAL
def test_each_biquad_has_its_capacitor_ratio():
    model = Filter(OTA, NODES)
    frequency = np.logspace(3, 7, 401)
    first = model.transfer(frequency, "out1")
    f0, quality = natural_frequency(frequency, first)
    assert f0 == pytest.approx(OTA.gm_s / np.sqrt(5.5e-12 * 1.6e-12) / (2 * np.pi), rel=1e-3)
    assert quality == pytest.approx(np.sqrt(1.6 / 5.5), rel=1e-3)
    f0, quality = natural_frequency(frequency, model.transfer(frequency) / first)
    assert f0 == pytest.approx(OTA.gm_s / np.sqrt(2.3e-12 * 3.9e-12) / (2 * np.pi), rel=1e-3)
    assert quality == pytest.approx(np.sqrt(3.9 / 2.3), rel=1e-3)


def test_groupings_share_the_small_signal_response():
    frequency = np.logspace(3, 7, 50)
    assert np.allclose(Filter(OTA, NODES).transfer(frequency),
                       Filter(OTA, NODES, "conventional").transfer(frequency))


def test_noise_density_at_low_frequency():
    # Only the middle-node currents reach the output at DC, each through 1/gm.
    density = Filter(OTA, NODES).noise_density([1.0])[0]
    assert density == pytest.approx(2 * 1e-26 / OTA.gm_s ** 2, rel=1e-3)


def test_offset_reaches_the_output_from_transconductor_1_alone():
    # A gate offset d on transconductor 1 of a biquad moves its output by 2 d.
    gains = Filter(Transconductor(2e-6, 1e-9, 0.0, (0.07, 0.07)), NODES).offset_gains()
    assert gains == pytest.approx([2.0, 0.0, 2.0, 0.0], abs=1e-9)
    model = Filter(Transconductor(2e-6, 1e-9, 0.0, (0.07, 0.07)), NODES)
    assert model.output_offset_sigma(1e-3) == pytest.approx(2e-3 * np.sqrt(2), rel=1e-9)


def test_bad_node_table_fails():
    with pytest.raises(MeasurementError):
        Filter(OTA, {"mid1": 1e-12})


# PARAMETERS
def test_interpolation_hits_the_characterised_points():
    ota, nodes = interpolate(table(), 145e-9 * 20)
    assert ota.gm_s == pytest.approx(2e-6 * 20, rel=1e-9)
    assert ota.scale_v == pytest.approx((0.07, 0.07), rel=1e-9)
    assert ota.tau_s == pytest.approx(3e-9, rel=1e-9)
    assert nodes == pytest.approx(NODES)


def test_small_signal_interpolation_needs_no_pairs():
    entries = table()
    for entry in entries.values():
        del entry["pair_a"], entry["pair_b"], entry["noise_a2_hz"]
    ota, _ = interpolate(entries, 145e-9, large_signal=False)
    assert ota.scale_v is None and ota.gm_s == pytest.approx(2e-6, rel=1e-9)
    assert ota.current(0.01, 0.03) == pytest.approx(2e-6 * 0.02, rel=1e-9)
    with pytest.raises(KeyError):
        interpolate(entries, 145e-9)


def test_interpolation_outside_the_range_fails():
    with pytest.raises(MeasurementError):
        interpolate(table(), 145e-9 * 30)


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
