"""The loop, psrr and noise benches' control sections, on circuits without the kit"""

import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from dogleg_vref.deck import run_text

BENCHES = Path(__file__).parent.parent / "benches"
INJECTOR = "@n.xdut.xstart.xmins.nsg13_hv_pmos[ids]"
BRANCH = "@n.xdut.xamp.xmpt.nsg13_hv_pmos[ids]"

# a diode-connected branch and an injector held off, as MOS devices whose currents the AC
# runs keep at their operating point
DEVICES = """
rbranch vdda branch 100k
mbranch branch branch 0 0 nch w=10u l=1u
minj vdda 0 0 0 nch w=10u l=1u
.model nch nmos level=1 vto=0.5 kp=100u
"""

# a divider from the supply gives VREF
SUPPLY = f"""
vdda vdda 0 dc 3.3 ac 1
rtop vdda vref 2.7meg
rbottom vref 0 0.6meg
{DEVICES}"""

# VREF follows gate_core through a 1 kOhm, 1 nF pole, and the amplifier drives gate_amp with a
# gain of 1000 from 0.6 V less VREF, so the loop gain is 60 dB and crosses 0 dB near 159 MHz
LOOP = f"""
vdda vdda 0 dc 3.3
vref0 ref 0 dc 0.6
gplant 0 vref gate_core 0 1m
rplant vref 0 1k
cplant vref 0 1n
eamp amp 0 ref vref 1000
ramp amp gate_amp 1
vprobe gate_core gate_amp dc 0 ac 1
iprobe 0 gate_core dc 0 ac 0
rgate gate_core 0 1meg
{DEVICES}"""


def simulate(tmp_path, capsys, bench, circuit):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = (BENCHES / f"{bench}.sp").read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    control = control.replace(INJECTOR, "@minj[id]").replace(BRANCH, "@mbranch[id]")
    deck = f"* {bench} bench on a toy circuit\n{circuit}\n{control}\n.end\n"
    figures = run_text(SimpleNamespace(folder=tmp_path), bench, deck, labelled=True)
    return figures, capsys.readouterr().out


def test_psrr_reads_the_operating_point_of_its_ac_run(tmp_path, capsys):
    figures, printed = simulate(tmp_path, capsys, "psrr", SUPPLY)
    assert "ac_steps = 0" in printed
    assert "op_steps" not in printed
    assert figures["vref_op"] == pytest.approx(0.6, abs=1e-6)
    assert figures["psrr_db"] == pytest.approx(-20 * math.log10(0.6 / 3.3), abs=1e-3)
    assert (tmp_path / "psrr_vs_freq.txt").exists()


def test_noise_reads_the_operating_point_of_its_noise_run(tmp_path, capsys):
    figures, printed = simulate(tmp_path, capsys, "noise", SUPPLY)
    assert "noise_steps = 0" in printed
    assert figures["vref_op"] == pytest.approx(0.6, abs=1e-6)

    # thermal noise of 2.7 MOhm parallel to 0.6 MOhm at 27 C
    parallel = 2.7e6 * 0.6e6 / 3.3e6
    density = math.sqrt(4 * 1.380649e-23 * 300.15 * parallel)
    assert figures["vn_1k_uv"] == pytest.approx(1e6 * density, rel=0.01)


def test_loop_reads_the_operating_point_of_its_first_ac_run(tmp_path, capsys):
    figures, printed = simulate(tmp_path, capsys, "loop", LOOP)
    assert "ac_voltage_steps = 0" in printed
    assert "ac_current_steps = 0" in printed
    assert figures["vref_op"] == pytest.approx(0.6 * 1000 / 1001, abs=1e-6)
    assert figures["loop_gain_db"] == pytest.approx(60, abs=0.01)
    assert figures["pm_deg"] > 80


@pytest.mark.parametrize("bench", ["psrr", "noise"])
def test_dead_operating_point_prints_no_figure(tmp_path, capsys, bench):
    figures, _ = simulate(tmp_path, capsys, bench, SUPPLY.replace("2.7meg", "27meg"))
    assert "state check failed: vref" in (tmp_path / f"{bench}.log").read_text()
    assert "vref_op" not in figures
