from pathlib import Path

import pytest

from rodquad import MeasurementError
from rodquad.margins import read_show, smallest_margins
from rodquad.post import main

CASES = Path(__file__).parent / "cases"


def test_show_table_reads_names_and_values():
    devices = read_show(CASES / "show_margins.txt")
    assert set(devices) == {"xdut.xbq2.xcm2.xm11", "xdut.xbq2.xcm2.xm10", "xdut.xbq2.xcm2.xm9"}
    vds, vdsat = devices["xdut.xbq2.xcm2.xm11"]
    assert vds == pytest.approx(0.435968)
    assert vdsat == pytest.approx(0.0405377)


def test_smallest_margin_in_either_order():
    low_first = {"a": (0.30, 0.10), "b": (0.50, 0.10)}
    low_last = {"b": (0.50, 0.10), "a": (0.30, 0.10)}
    for devices in (low_first, low_last):
        margin, name = smallest_margins(devices)[0]
        assert name == "a"
        assert margin == pytest.approx(0.20)


def test_negative_margin_is_kept_with_its_sign():
    margin, name = smallest_margins({"linear": (0.05, 0.12), "saturated": (0.4, 0.1)})[0]
    assert name == "linear"
    assert margin == pytest.approx(-0.07)


def test_truncated_table_fails(tmp_path):
    lines = (CASES / "show_margins.txt").read_text().splitlines()
    (tmp_path / "cut.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasurementError):
        read_show(tmp_path / "cut.txt")


def test_garbled_value_fails(tmp_path):
    text = (CASES / "show_margins.txt").read_text().replace("0.435968", "0.43x968")
    (tmp_path / "bad.txt").write_text(text)
    with pytest.raises(MeasurementError):
        read_show(tmp_path / "bad.txt")


@pytest.mark.parametrize("missing", ["margins_min.txt", "margins_nom.txt", "margins_max.txt"])
def test_post_fails_on_a_missing_current(tmp_path, monkeypatch, capsys, missing):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    text = (CASES / "show_margins.txt").read_text()
    for name in ("margins_min.txt", "margins_nom.txt", "margins_max.txt"):
        if name != missing:
            (tmp_path / name).write_text(text)
    assert main(["margins"]) == 1
    assert missing in capsys.readouterr().err


def test_post_prints_every_current(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    text = (CASES / "show_margins.txt").read_text()
    for name, vds in (("min", "0.435968"), ("nom", "0.035968"), ("max", "0.635968")):
        (tmp_path / f"margins_{name}.txt").write_text(text.replace("0.435968", vds))
    assert main(["margins"]) == 0
    output = capsys.readouterr()
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    assert list(figures) == ["margin_min_mv", "margin_nom_mv", "margin_max_mv"]
    assert float(figures["margin_min_mv"]) == pytest.approx((0.435968 - 0.0405377) * 1e3, abs=0.01)
    assert float(figures["margin_nom_mv"]) == pytest.approx((0.035968 - 0.0405377) * 1e3, abs=0.01)
    assert float(figures["margin_max_mv"]) == pytest.approx((0.635968 - 0.0405377) * 1e3, abs=0.01)
    assert "I_nom xdut.xbq2.xcm2.xm11 -4.6 mV" in output.err
