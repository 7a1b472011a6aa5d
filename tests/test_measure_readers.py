"""Readers of ngspice output"""

from pathlib import Path

import numpy as np
import pytest

from dogleg_vref.measure import MeasureError, figure, read_figures, read_table

CASES = Path(__file__).parent / "cases"


# figures from a log

def test_good_log_figures():
    figures = read_figures((CASES / "measure_good.log").read_text())
    print(f"read {len(figures)} figures from measure_good.log")

    assert figures["vref_v"] == pytest.approx(6.00123e-01, rel=1e-12)
    assert figures["tsettle"] == pytest.approx(4.21e-05, rel=1e-12)
    assert figures["vref_max"] == pytest.approx(6.014e-01, rel=1e-12)
    assert figures["dvref_mv"] == pytest.approx(-1.5, rel=1e-12)
    assert figures["idd_ua"] == pytest.approx(28.7, rel=1e-12)
    assert figures["trim_code"] == 16.0

    # keep the simulator settings out of the figures
    assert "temp" not in figures
    assert "measurement" not in figures
    assert "at" not in figures
    assert set(figures) == {"vref_v", "tsettle", "vref_max", "dvref_mv", "idd_ua", "trim_code"}


def test_first_number_after_first_equals():
    figures = read_figures("trise = 1.5e-06 targ= 2.0e-06 trig= 5.0e-07\n  x=.25\ny = +3e2, more\n")

    assert figures == {"trise": 1.5e-06, "x": 0.25, "y": 300.0}


def test_figure_by_name_from_text_and_dict():
    text = (CASES / "measure_good.log").read_text()

    assert figure(text, "vref_v") == pytest.approx(0.600123, rel=1e-12)
    assert figure(text, "VREF_MAX") == pytest.approx(0.6014, rel=1e-12)
    assert figure(read_figures(text), "dvref_mv") == pytest.approx(-1.5, rel=1e-12)


def test_garbled_log_raises():
    text = (CASES / "measure_garbled.log").read_text()
    figures = read_figures(text)
    print(f"garbled log gives {sorted(figures)}")

    assert set(figures) == {"idd_ua"}
    with pytest.raises(MeasureError, match="vref_v"):
        figure(text, "vref_v")
    with pytest.raises(MeasureError, match="tsettle"):
        figure(text, "tsettle")
    with pytest.raises(MeasureError, match="nan"):
        figure(text, "idd_ua")


def test_empty_log_raises():
    with pytest.raises(MeasureError):
        read_figures((CASES / "measure_empty.log").read_text())
    with pytest.raises(MeasureError):
        read_figures("")
    with pytest.raises(MeasureError):
        read_figures("  \n\n")
    with pytest.raises(MeasureError):
        figure("", "vref_v")


def test_missing_figure_raises():
    with pytest.raises(MeasureError, match="psrr_db"):
        figure((CASES / "measure_good.log").read_text(), "psrr_db")
    with pytest.raises(MeasureError, match="vref_v"):
        figure({"idd_ua": 28.7}, "vref_v")
    with pytest.raises(MeasureError):
        figure({"vref_v": float("inf")}, "vref_v")


# tables from wrdata

def test_good_table():
    table = read_table(CASES / "wrdata_good.txt", 4)
    print(f"wrdata_good.txt is {table.shape[0]} rows by {table.shape[1]} columns")

    assert table.shape == (5, 4)
    assert table[:, 0] == pytest.approx([-40.0, -1.25, 42.5, 83.75, 125.0], rel=1e-12)
    assert table[:, 1] == pytest.approx([0.59962, 0.60031, 0.60048, 0.60025, 0.59951], rel=1e-12)
    assert np.array_equal(table[:, 0], table[:, 2])
    assert table[-1, 3] == pytest.approx(3.03e-05, rel=1e-12)


def test_table_width_must_match():
    with pytest.raises(MeasureError, match="expected 2"):
        read_table(CASES / "wrdata_good.txt", 2)
    with pytest.raises(MeasureError, match="expected 6"):
        read_table(CASES / "wrdata_good.txt", 6)


@pytest.mark.parametrize(
    "name, message",
    [
        ("wrdata_bad_row.txt", ":2: 3 columns"),
        ("wrdata_bad_token.txt", ":2:"),
        ("wrdata_nan.txt", ":2: value not finite"),
        ("wrdata_inf.txt", ":2: value not finite"),
        ("wrdata_empty.txt", "no data"),
    ],
)
def test_bad_table_raises(name, message):
    with pytest.raises(MeasureError, match=message):
        read_table(CASES / name, 4)


def test_missing_table_raises(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_table(tmp_path / "absent.txt", 4)
    with pytest.raises(MeasureError, match="cannot read"):
        read_table(tmp_path, 4)
