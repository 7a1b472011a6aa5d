"""The line bench's supply ramps, on a circuit without the kit"""

import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from dogleg_vref.deck import run_text

DECK = Path(__file__).parent.parent / "benches" / "line.sp"
INJECTOR = "@n.xdut.xstart.xmins.nsg13_hv_pmos[ids]"
SLOPE = 2e-3


def circuit(offset):
    return f"""
vdda vdda 0 dc {{vdd}} {ramp_source()}
.csparam vdd_corner = {{vdd}}
eref vref base vdda 0 {SLOPE}
vbase base 0 dc {offset - 3.3 * SLOPE}
vinj inj 0 dc 0
rinj inj 0 1meg
"""


def ramp_source():
    """The deck's own supply source, from its pwl on"""
    text = DECK.read_text()
    line = text[text.index("vdda vdda 0 dc {vdd} pwl("):text.index("* trim code 16")]
    return line[len("vdda vdda 0 dc {vdd} "):].strip()


def parameters():
    return "\n".join(line for line in DECK.read_text().splitlines() if line.startswith((".param t_", ".csparam t_")))


def simulate(tmp_path, vdd, offset=0.6):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = DECK.read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    control = control.replace(INJECTOR, "i(vinj)").replace(" klu", "")
    deck = f"* line ramps on a toy circuit\n.param vdd={vdd}\n{parameters()}\n{circuit(offset)}\n{control}\n.end\n"
    return run_text(SimpleNamespace(folder=tmp_path), "line", deck)


@pytest.mark.parametrize("vdd", [3.3, 2.5, 3.6])
def test_the_ramps_cover_the_supply_range(tmp_path, vdd):
    figures = simulate(tmp_path, vdd)
    assert figures["vref_op"] == pytest.approx(0.6 + SLOPE * (vdd - 3.3), abs=1e-9)
    assert figures["dvref_mv"] == pytest.approx(1e3 * SLOPE * 1.1, rel=1e-3)


def test_a_reference_outside_its_window_prints_no_figure(tmp_path):
    figures = simulate(tmp_path, 3.3, offset=0.7)
    assert "dvref_mv" not in figures
    assert "vref_op" not in figures
