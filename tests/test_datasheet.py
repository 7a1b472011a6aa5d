"""Datasheet plots"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dogleg_vref import datasheet
from dogleg_vref.datasheet import DatasheetError, main, read_columns

CASES = Path(__file__).parent / "cases"
RUN = CASES / "datasheet_run"
ROOT = Path(__file__).parent.parent
PSRR = Path("spec/psrr/tt/psrr_vs_freq.txt")


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    return copy


# a good run

def test_good_run_gives_every_png(tmp_path):
    out = tmp_path / "doc"
    main([str(RUN), str(out), "--corners", "tt", "--model"])

    for name in datasheet.OUTPUTS.values():
        png = out / name
        size = png.stat().st_size
        print(f"{name}: {size // 1024} kB")
        assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert 5_000 < size < 60_000


def test_default_plots_leave_the_model_out(tmp_path):
    out = tmp_path / "doc"
    shutil.copytree(RUN, tmp_path / "run")
    shutil.rmtree(tmp_path / "run" / "spec" / "model")
    main([str(tmp_path / "run"), str(out), "--corners", "tt"])

    written = sorted(path.name for path in out.iterdir())
    print(f"written: {written}")
    assert "model_gain_error.png" not in written
    assert len(written) == 6


def test_tables_read_with_either_header():
    trim = read_columns(RUN / "spec/trim/tt/vref_vs_temp.txt", ("temp_c", "vref_v"))
    psrr = read_columns(RUN / PSRR, ("frequency", "rejection"))

    assert trim.shape == (6, 2)
    assert psrr.shape == (8, 2)
    assert trim[0, 0] == -40


# missing files

def test_missing_table_raises_and_writes_no_png(run, tmp_path):
    (run / PSRR).unlink()
    out = tmp_path / "doc"

    with pytest.raises(DatasheetError, match="psrr_vs_freq.txt"):
        main([str(run), str(out), "--corners", "tt", "--plots", "psrr"])
    assert not (out / "psrr.png").exists()


def test_missing_corner_raises(tmp_path):
    with pytest.raises(DatasheetError, match="ss_cold"):
        main([str(RUN), str(tmp_path), "--plots", "codes"])


def test_missing_sample_table_raises(run, tmp_path):
    (run / "spec/trim/tt_sample_1/vref_vs_temp.txt").unlink()

    with pytest.raises(DatasheetError, match="tt_sample_1"):
        main([str(run), str(tmp_path), "--corners", "tt", "--plots", "trim"])


def test_missing_model_raises(run, tmp_path):
    shutil.rmtree(run / "spec" / "model")

    with pytest.raises(DatasheetError, match="model bench"):
        main([str(run), str(tmp_path), "--corners", "tt", "--model"])
    assert not (tmp_path / "model_gain_error.png").exists()


def test_missing_view_raises(run, tmp_path):
    (run / "spec/noise/tt/cells.spice").unlink()

    with pytest.raises(DatasheetError, match="cells.spice"):
        main([str(run), str(tmp_path), "--corners", "tt", "--plots", "noise"])


def test_missing_run_folder_fails_the_command(tmp_path):
    result = subprocess.run([sys.executable, "-m", "dogleg_vref.datasheet", str(tmp_path / "none"), str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr.strip())

    assert result.returncode == 1
    assert "does not exist" in result.stderr


# garbled files

@pytest.mark.parametrize("case, message", [
    ("datasheet_bad_token.txt", "not a number"),
    ("datasheet_bad_header.txt", "expected frequency rejection"),
    ("datasheet_short_row.txt", "1 columns, expected 2"),
    ("datasheet_nan.txt", "not finite"),
    ("datasheet_no_rows.txt", "0 rows"),
    ("datasheet_no_header.txt", "expected frequency rejection"),
])
def test_garbled_table_raises(run, tmp_path, case, message):
    shutil.copy(CASES / case, run / PSRR)
    print(f"{case}: expecting {message!r}")

    with pytest.raises(DatasheetError, match=message):
        main([str(run), str(tmp_path), "--corners", "tt", "--plots", "psrr"])
    assert not (tmp_path / "psrr.png").exists()


def test_garbled_model_raises(run, tmp_path):
    path = run / "spec/model/tt/model_chips.txt"
    path.write_text(path.read_text().replace("# chip code", "# chip trim_code"))

    with pytest.raises(DatasheetError, match="model_chips.txt"):
        main([str(run), str(tmp_path), "--corners", "tt", "--plots", "model"])


def test_codes_out_of_order_raise(run, tmp_path):
    path = run / "spec/codes/tt/vref_vs_code.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + lines[2:] + lines[1:2]) + "\n")

    with pytest.raises(DatasheetError, match="codes 0 to 31"):
        main([str(run), str(tmp_path), "--corners", "tt", "--plots", "codes"])


def test_loop_without_crossover_raises(run, tmp_path):
    path = run / "spec/loop/tt/loop_vs_freq.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:4]) + "\n")

    with pytest.raises(DatasheetError, match="0 dB"):
        main([str(run), str(tmp_path), "--corners", "tt", "--plots", "loop"])


# characteristics

def test_table_of_characteristics(tmp_path, capsys):
    main([str(RUN), str(tmp_path), "--corners", "tt", "--plots", "psrr", "--table"])
    table = capsys.readouterr().out
    print(table)

    assert "| function_corners | 0.6011 | 0.604 | 0.6054 | V | 3 | schematic |" in table
    assert "| vref_trimmed | -0.0563 | 2 values | 0.3049 | % | 3 | schematic |" in table
    assert "| amp_offset | -2.786 | 2 values | 3.034 | mV | 2 | schematic |" in table
    assert "| supply_current | 34.01 | 34.01 | 34.01 | uA | 1 | schematic |" in table


def test_garbled_values_raise(run, tmp_path):
    path = run / "spec/values.csv"
    path.write_text(path.read_text().replace("34.0146", "34.0.146"))

    with pytest.raises(DatasheetError, match="values.csv:10"):
        main([str(run), str(tmp_path), "--corners", "tt", "--plots", "psrr", "--table"])


# views

def test_mixed_views_raise(run, tmp_path):
    (run / "spec/trim/tt_sample_1/cells.spice").write_text("* The cells of bench trim\n* vref_core\n")

    with pytest.raises(DatasheetError, match="mix"):
        main([str(run), str(tmp_path), "--corners", "tt", "--plots", "trim"])


def test_view_from_cells(tmp_path):
    extracted = tmp_path / "extracted"
    schematic = tmp_path / "schematic"
    for folder, text in ((extracted, "* The cells of bench psrr\n* vref_core, extracted by the project\n* vref_core\n"),
                         (schematic, "* The cells of bench psrr\n* vref_core\n.subckt vref_core vdda vssa\n")):
        folder.mkdir()
        (folder / "cells.spice").write_text(text)
    print(datasheet.view([extracted]))
    print(datasheet.view([schematic]))

    assert "extracted layout" in datasheet.view([extracted])
    assert "every cell from its schematic" in datasheet.view([schematic])
