"""Solver fallbacks counted from a run's log"""

import shutil
import subprocess
from types import SimpleNamespace

import pytest

from dogleg_vref.deck import run_text, solver_steps
from dogleg_vref.measure import MeasureError

ANALYSIS = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"

# Newton from the last point cycles between two values at the second point of the sweep
CYCLE = "(v(a) + 1.7693*v(in)*v(in))"
CIRCUIT = f"""* Newton two-cycle at the second point of a sweep
vin in 0 dc 0
ba a 0 i=1m*({CYCLE}*{CYCLE}*{CYCLE} - 2*{CYCLE} + 2)
ca a 0 1n
.nodeset v(a)=-1.7693
"""


def log(*lines):
    return "\n".join(lines) + "\n"


def test_labelled_log_counts_each_analysis():
    text = log("Circuit: toy", "solving op", ANALYSIS, "Using SPARSE 1.3 as Direct Linear Solver",
               "vref_op = 0.6", "solving ac_voltage", ANALYSIS, "Note: Starting dynamic gmin stepping",
               "Warning: Dynamic gmin stepping failed", "Note: Starting true gmin stepping",
               "solving ac_current", ANALYSIS, "Note: Transient op started",
               "Note: Transient op finished successfully")
    assert solver_steps(text) == {"op": 0, "ac_voltage": 2, "ac_current": 1}


def test_source_stepping_counts():
    text = log("solving sweep", ANALYSIS, "Note: Starting source stepping", "Note: Source stepping completed")
    assert solver_steps(text) == {"sweep": 1}


def test_log_without_labels_gives_none():
    assert solver_steps(log("Circuit: toy", ANALYSIS, "No. of Data Rows : 1")) == {}


@pytest.mark.parametrize("text, message", [
    (log(ANALYSIS, "solving op", ANALYSIS), "before the first label"),
    (log("Note: Starting dynamic gmin stepping", "solving op", ANALYSIS), "before the first label"),
    (log("solving op", ANALYSIS, ANALYSIS), "followed by 2 analyses"),
    (log("solving op", "solving ac", ANALYSIS), "followed by 0 analyses"),
    (log("solving op", ANALYSIS, "solving op", ANALYSIS), "appears twice"),
])
def test_log_out_of_order_raises(text, message):
    with pytest.raises(MeasureError, match=message):
        solver_steps(text)


def corner(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return SimpleNamespace(folder=tmp_path)


def test_pseudo_transient_fails_the_run(tmp_path, capsys):
    control = "\n".join([
        'echo "solving plain"', "op",
        "optran 1 0 0 50n 200u 200u", 'echo "solving sweep"', "dc vin 0 2 1",
    ])
    with pytest.raises(MeasureError, match="pseudo-transient"):
        run_text(corner(tmp_path), "cycle", f"{CIRCUIT}.control\n{control}\n.endc\n.end\n", labelled=True)
    printed = capsys.readouterr().out
    assert "plain_steps = 0" in printed
    assert "sweep_steps = 1" in printed


def test_unlabelled_pseudo_transient_fails_the_run(tmp_path, monkeypatch):
    text = log("Circuit: toy", ANALYSIS, "Note: Transient op started", "Note: Transient op finished successfully",
               "vref_op = 0.6")
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: SimpleNamespace(returncode=0, stdout=text))
    with pytest.raises(MeasureError, match="pseudo-transient"):
        run_text(SimpleNamespace(folder=tmp_path), "block", "* toy\n.end\n")


def test_default_fallback_is_gmin_stepping(tmp_path, capsys):
    control = 'echo "solving sweep"\ndc vin 0 2 1'
    run_text(corner(tmp_path), "cycle", f"{CIRCUIT}.control\n{control}\n.endc\n.end\n", labelled=True)
    assert "sweep_steps = 1" in capsys.readouterr().out
    assert "Starting dynamic gmin stepping" in (tmp_path / "cycle.log").read_text()


def test_labelled_run_without_labels_raises(tmp_path):
    with pytest.raises(MeasureError, match="labels no analysis"):
        run_text(corner(tmp_path), "plain", f"{CIRCUIT}.control\nop\n.endc\n.end\n", labelled=True)


def test_failed_run_shows_its_fallbacks_before_it_fails(tmp_path, capsys, monkeypatch):
    failed = log("solving sweep_up", ANALYSIS, "Note: Transient op started",
                 "Error: Transient op failed, timestep too small", "dc simulation(s) aborted")
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: SimpleNamespace(returncode=0, stdout=failed))
    with pytest.raises(MeasureError, match="Transient op failed"):
        run_text(SimpleNamespace(folder=tmp_path), "line", "* toy\n.end\n", labelled=True)
    assert "sweep_up_steps = 1" in capsys.readouterr().out
    assert (tmp_path / "line.log").read_text() == failed
