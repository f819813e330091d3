import pytest

from rodquad import MeasurementError
from rodquad.results import corner_table, read_values

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


def test_corners_land_in_their_columns(tmp_path):
    path = write(tmp_path, "noise,ff_hot,299.0,uVrms,schematic\nnoise,tt,255.0,uVrms,schematic\n")
    line = corner_table(read_values(path)).splitlines()[2]
    assert line == "| noise | uVrms | 255 |  | 299 | schematic |"


def test_samples_give_their_range_in_either_order(tmp_path):
    for text in ("cm,tt sample 1,2.0,mV,schematic\ncm,tt sample 2,9.5,mV,schematic\n",
                 "cm,tt sample 2,9.5,mV,schematic\ncm,tt sample 1,2.0,mV,schematic\n"):
        line = corner_table(read_values(write(tmp_path, text))).splitlines()[2]
        assert "2 to 9.5, median 5.75 (2 samples)" in line


def test_samples_give_their_median(tmp_path):
    text = "".join(f"cmrr,tt sample {index},{value},dB,schematic\n"
                   for index, value in enumerate((70.0, 56.0, 64.0, 81.0, 60.0), start=1))
    line = corner_table(read_values(write(tmp_path, text))).splitlines()[2]
    assert "56 to 81, median 64 (5 samples)" in line


def test_sigma_row_is_marked(tmp_path):
    path = write(tmp_path, 'offset,"tt, sigma of 30 samples",2.5,mV,schematic\n')
    assert "2.5 (sigma)" in corner_table(read_values(path))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_values(write(tmp_path, "noise,tt,abc,uVrms,schematic\n"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_values(tmp_path / "none.csv")


def test_chosen_corners_in_their_order(tmp_path):
    path = write(tmp_path, "fc,tt_hot_high,1328,kHz,schematic\nfc,ss_cold_low,2218,kHz,schematic\n")
    lines = corner_table(read_values(path), ["ss_cold_low", "tt_hot_high"]).splitlines()
    assert lines[0] == "| Row | Unit | ss_cold_low | tt_hot_high | Netlist |"
    assert lines[2] == "| fc | kHz | 2218 | 1328 | schematic |"


def test_complete_table_fails_on_a_missing_corner(tmp_path):
    path = write(tmp_path, "fc,tt,101,kHz,schematic\n")
    assert "| fc | kHz | 101 |  |" in corner_table(read_values(path), ["tt", "ss_cold"])
    with pytest.raises(MeasurementError):
        corner_table(read_values(path), ["tt", "ss_cold"], complete=True)
