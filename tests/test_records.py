import pytest

from rodquad import MeasurementError
from rodquad.records import find_runs, offset_sigma_mv


def test_offset_sigma_from_its_row(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "ota_offset_sigma,tt sample 1,1.5,mV,schematic\n"
                      'ota_offset_sigma,"tt, sigma of 30 samples",2.42,mV,schematic\n')
    assert offset_sigma_mv(values) == pytest.approx(2.42)


def test_offset_sigma_missing_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nota_offset_sigma,tt sample 1,1.5,mV,schematic\n")
    with pytest.raises(MeasurementError):
        offset_sigma_mv(values)
    with pytest.raises(MeasurementError):
        offset_sigma_mv(tmp_path / "none.csv")


def test_run_without_header_fails(tmp_path):
    run = tmp_path / "spec" / "model" / "tt"
    run.mkdir(parents=True)
    (run / "params.json").write_text("{}")
    with pytest.raises(MeasurementError):
        find_runs(tmp_path)
    with pytest.raises(MeasurementError):
        find_runs(tmp_path / "spec" / "none")

