"""Control lines of the trim bench's DC decks"""

from pathlib import Path
from types import SimpleNamespace

import pytest

from dogleg_vref import trim

ANALYSES = ("dc ", "noise ", "ac ", "tran ")


def captured(monkeypatch, call):
    """The control lines and the labelled flag that a trim function hands to run"""
    runs = []

    def fake_run(corner, name, codes, control, start="", labelled=False):
        runs.append((control.splitlines(), labelled))
        return {"vref_trimmed": 0.6, "inject_trimmed": 0.0}

    monkeypatch.setattr(trim, "run", fake_run)
    monkeypatch.setattr(trim, "start", lambda corner, options="": "")
    monkeypatch.setattr(trim, "sweep_table", lambda paths, figures, v_operating: None)
    monkeypatch.setattr(trim, "code_table", lambda paths, figures, v_power, dvdd: None)
    call(SimpleNamespace(folder=Path("run"), dvdd=1.2))
    assert len(runs) == 1
    return runs[0]


def analyses(lines):
    return [index for index, line in enumerate(lines) if line == "op" or line.startswith(ANALYSES)]


def assert_labelled(lines):
    for index in analyses(lines):
        assert lines[index - 1].startswith('echo "solving '), lines[index]


def test_code_sweeps_are_labelled(monkeypatch):
    lines, labelled = captured(monkeypatch, lambda corner: trim.read_codes(corner, 0.6))
    assert labelled
    assert_labelled(lines)
    assert [line for line in lines if line.startswith('echo "solving')] == [
        'echo "solving sweep_down"', 'echo "solving sweep_up"']
    assert not any(line.startswith("optran") for line in lines)


@pytest.mark.parametrize("at_trim_temp", ["", 'echo "solving noise"\nnoise v(vref) vdda dec 10 1 1meg 1'])
def test_temperature_sweep_is_labelled(monkeypatch, at_trim_temp):
    lines, labelled = captured(monkeypatch, lambda corner: trim.temperature_sweep(corner, 17, 0.6, at_trim_temp))
    assert labelled
    assert_labelled(lines)
    assert [line for line in lines if line.startswith('echo "solving')][0] == 'echo "solving trimmed_op"'
    assert not any(line.startswith("optran") for line in lines)
