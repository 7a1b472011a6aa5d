"""The line bench's sweeps and DC supply rejection, on a circuit without the kit"""

import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from dogleg_vref.deck import run_text

DECK = Path(__file__).parent.parent / "doc" / "runs" / "line_dc.sp"
INJECTOR = "@n.xdut.xstart.xmins.nsg13_hv_pmos[ids]"

# VREF rises with the supply by 2 mV/V. It is linear, because ngspice keeps the point before
# the last Newton update, which leaves a curved VREF off by its curvature over one step.
SLOPE = 2e-3
CIRCUIT = f"""
.param dvdd=1.2
vdda vdda 0 dc {{vdd}}
.csparam vdd_corner = {{vdd}}
eref vref base vdda 0 {SLOPE}
vbase base 0 dc {0.6 - 3.3 * SLOPE}
vinj inj 0 dc 0
rinj inj 0 1meg
"""


def vref(supply):
    return 0.6 + SLOPE * (supply - 3.3)


def simulate(tmp_path, capsys, vdd):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = DECK.read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")].replace(INJECTOR, "i(vinj)")
    deck = f"* line bench on a toy circuit\n.param vdd={vdd}\n{CIRCUIT}\n{control}\n.end\n"
    figures = run_text(SimpleNamespace(folder=tmp_path), "line", deck, labelled=True)
    return figures, capsys.readouterr().out


@pytest.mark.parametrize("vdd", [3.3, 2.5, 3.6])
def test_rejection_from_the_neighbouring_points(tmp_path, capsys, vdd):
    figures, _ = simulate(tmp_path, capsys, vdd)
    assert figures["psrr_line_db"] == pytest.approx(-20 * math.log10(SLOPE), abs=1e-4)
    assert figures["vref_op"] == pytest.approx(vref(vdd), abs=1e-9)
    assert figures["dvref_mv"] == pytest.approx(1e3 * (vref(3.6) - vref(2.5)), abs=1e-6)


def test_each_sweep_is_labelled(tmp_path, capsys):
    _, printed = simulate(tmp_path, capsys, 3.3)
    assert "sweep_up_steps = 0" in printed
    assert "sweep_down_steps = 0" in printed


@pytest.mark.parametrize("vdd, missing", [(2.5, "sweep_down_steps"), (3.6, "sweep_up_steps")])
def test_a_sweep_that_would_be_empty_is_left_out(tmp_path, capsys, vdd, missing):
    _, printed = simulate(tmp_path, capsys, vdd)
    assert missing not in printed
