"""The startup bench's end-of-run reading, on a circuit without the kit"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from dogleg_vref.measure import read_figures

DECK = Path(__file__).parent.parent / "benches" / "startup.sp"
INJECTOR = "@n.xdut.xstart.xmins.nsg13_hv_pmos[ids]"

# VREF follows the supply up to 0.6 V and the injector carries nothing
CIRCUIT = """
.param vdd=3.3 dvdd=1.2 ramp=10u
vdda vdda 0 dc {vdd} pwl(0 0 {ramp} {vdd})
eref vref 0 vdda 0 0.181818
vinj inj 0 dc 0
rinj inj 0 1meg
"""


def bench(short):
    """The bench's parameters and control section around the toy circuit, its run ending `short` early"""
    text = DECK.read_text()
    params = "\n".join(line for line in text.splitlines() if line.startswith(".csparam"))
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    control = control.replace(INJECTOR, "i(vinj)")
    run = "tran $&step_max $&t_end uic"
    assert control.count(run) == 1
    control = control.replace(run, f"let t_stop = t_end - {short:g}\ntran $&step_max $&t_stop uic")
    return f"* startup bench on a toy circuit\n{CIRCUIT}\n{params}\n{control}\n.end\n"


def simulate(tmp_path, short):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "run.sp").write_text(bench(short))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    print(output[-2000:])
    assert result.returncode == 0
    return output


def test_run_a_rounding_short_of_t_end_is_read_at_its_last_point(tmp_path):
    output = simulate(tmp_path, 1e-12)
    figures = read_figures(output)
    assert "state check failed" not in output
    assert figures["settle_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["leak_na"] == pytest.approx(0, abs=1e-9)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=1e-6)
    assert (tmp_path / "startup_vs_time.txt").exists()


def test_run_that_stops_early_prints_no_figure(tmp_path):
    output = simulate(tmp_path, 1e-6)
    assert re.search(r"state check failed: .* run ends [0-9.]+e-0?7 s before t_end", output, re.IGNORECASE)
    assert "settle_error_pct" not in read_figures(output)
