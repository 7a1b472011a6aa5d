"""Control lines of the trim bench's DC decks"""

from pathlib import Path
from types import SimpleNamespace

import pytest

from dogleg_vref import trim
from dogleg_vref.deck import PSEUDO_TRANSIENT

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


def test_code_sweeps_fall_back_to_the_pseudo_transient(monkeypatch):
    lines, labelled = captured(monkeypatch, lambda corner: trim.read_codes(corner, 0.6))
    assert labelled
    assert_labelled(lines)
    assert lines.index(PSEUDO_TRANSIENT) < analyses(lines)[0]
    assert [line for line in lines if line.startswith("echo \"solving")] == [
        'echo "solving sweep_down"', 'echo "solving sweep_up"']


def test_trimmed_point_falls_back_to_the_pseudo_transient(monkeypatch):
    lines, labelled = captured(monkeypatch, lambda corner: trim.temperature_sweep(corner, 17, 0.6))
    assert labelled
    assert_labelled(lines)
    assert lines.index(PSEUDO_TRANSIENT) < lines.index("op")


@pytest.mark.parametrize("other", ["noise v(vref) vdda dec 10 1 1meg 1", "ac dec 10 1 1meg"])
def test_analyses_at_27_c_come_before_the_pseudo_transient(monkeypatch, other):
    at_trim_temp = f'echo "solving other"\n{other}'
    lines, _ = captured(monkeypatch, lambda corner: trim.temperature_sweep(corner, 17, 0.6, at_trim_temp))
    assert_labelled(lines)
    assert lines.count(PSEUDO_TRANSIENT) == 1
    assert lines.index("op") < lines.index(other) < lines.index(PSEUDO_TRANSIENT)
    assert lines.index(PSEUDO_TRANSIENT) < min(index for index in analyses(lines) if lines[index].startswith("dc "))
