"""ngspice decks for the command benches"""

import os
import re
import subprocess
import sys
from pathlib import Path

from dogleg_vref.measure import MeasureError, read_figures, read_operating_point
from dogleg_vref.netlist import active_nets, read_definitions
from dogleg_vref.trim_map import CENTER_CODE, bits

# bench state window at code 16, and at a trimmed code
WINDOW_CODE16 = (0.54, 0.66)
WINDOW_TRIMMED = (0.588, 0.612)
INJECTOR_LIMIT = 10e-9

INJECTOR = "@n.xdut.xstart.xmins.nsg13_hv_pmos[ids]"
TOP_CELL = "dogleg_vref"
DUT = "xdut"

# supply ramp and time held at each trim code
RAMP = 10e-6
HOLD = 100e-6
EDGE = 1e-9
SETTLED = 5e-6
TRIM_TEMP = 27

# trtol=1 shortens the power-ups' steps ahead of the start-up's edges, where the folded
# amplifier's settling power-up stalled at tt and -40 C with the default (benches/startup.sp)
SOLVER = "option reltol=1e-4 method=gear trtol=1"

# A deck labels each analysis with the line `solving LABEL` just before it. ngspice prints one
# "Doing analysis" line per analysis, and a note for each fallback after a failed Newton solve.
LABEL = re.compile(r"^solving (\w+)\s*$")
ANALYSIS = "Doing analysis at TEMP"
STEPPING = re.compile(r"\b(?:Starting (?:\w+ )?(?:gmin|source) stepping|Transient op started)\b", re.IGNORECASE)

# ngspice 45 keeps a pseudo-transient's integration coefficients. Every later .dc point of the run
# then carries junction charges as in a transient step (VREF 55 to 88 uV high in the DC line sweep
# at ss_cold and 125 C), and AC after it linearizes differently, so a run in which one ran is refused.
PSEUDO_TRANSIENT = "Transient op started"

# Longer steps stall the solver where the start-up inverter switches during the ramp.
STEP_LIMIT = 50e-9


class Corner:
    """What signoff hands a command bench, from its environment"""

    def __init__(self, environ=os.environ):
        try:
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.dvdd = float(environ["SIGNOFF_DVDD"])
        except KeyError as error:
            raise MeasureError(f"not run by signoff: {error} is not set") from error
        self.name = environ.get("SIGNOFF_CORNER", "")
        self.root = Path.cwd()


def command(main, label, *args):
    """Run a command's main, and turn a MeasureError into exit status 1"""
    try:
        return main(*args) or 0
    except MeasureError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1


def bit_source(bit, codes, dvdd):
    """One trim bit through the sequence of codes, 1 ns edges"""
    levels = [dvdd * bits(code)[4 - bit] for code in codes]
    points = [(0.0, 0.0), (EDGE, levels[0])]
    for index in range(1, len(levels)):
        start = index * HOLD
        points += [(start, levels[index - 1]), (start + EDGE, levels[index])]
    wave = " ".join(f"{time:.9g} {level:.6g}" for time, level in points)
    return f"vbit{bit} bit{bit} 0 dc {levels[-1]:.6g} pwl({wave})"


def code_sources(dvdd, code=CENTER_CODE):
    """Each bit from the code source vcode, dvdd for a 1 and 0 V for a 0, for a .dc sweep of the code"""
    lines = [f"vcode code 0 dc {code}"]
    for bit in range(4, -1, -1):
        # the half code keeps each bit off the steps of floor()
        weight = 1 << bit
        lines.append(f"bbit{bit} bit{bit} 0 v={dvdd:.6g}*(floor((v(code) + 0.5)/{weight})"
                     f" - 2*floor((v(code) + 0.5)/{2 * weight}))")
    return "\n".join(lines)


def circuit(corner, codes=None):
    """The bench around the top level: supply ramp, trim drive and loads

    With no codes the bits follow the code source vcode, which a .dc sweep can step.
    """
    if codes is None:
        sources = code_sources(corner.dvdd)
    else:
        sources = "\n".join(bit_source(bit, codes, corner.dvdd) for bit in range(4, -1, -1))
    return f"""
.include {corner.header}
.include {corner.netlist}
.include {corner.root / "spice" / "dogleg_vref.spice"}

vdda vdda 0 dc {corner.vdd} ac 1 pwl(0 0 {RAMP} {corner.vdd})

{sources}
rbit4 bit4 trim4 1k
rbit3 bit3 trim3 1k
rbit2 bit2 trim2 1k
rbit1 bit1 trim1 1k
rbit0 bit0 trim0 1k

xdut vdda 0 vref trim4 trim3 trim2 trim1 trim0 dogleg_vref

xcbuf vref 0 cap_cmim w=18.2u l=18.2u m=1
xcfilt vref 0 cap_cmim w=36.5u l=36.5u m=1
"""


def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(corner, name, codes, control, start="", labelled=False):
    """Run one deck in the corner's folder and return its figures"""
    return run_text(corner, name, f"* dogleg_vref {name}\n{circuit(corner, codes)}\n{start}\n.control\n{SOLVER}\n"
                                  f"{control}\n.endc\n.end\n", labelled)


def run_text(corner, name, text, labelled=False):
    """Run a whole deck in the corner's folder and return its figures

    The fallbacks that each labelled analysis needed are printed as LABEL_steps. A labelled deck
    must label at least one analysis.
    """
    deck = corner.folder / f"{name}.sp"
    deck.write_text(text)
    write_spiceinit(corner.folder)

    # Run ngspice with line-buffered stdout, because its notes go to stderr and must stay in order.
    print(f"running {deck.name}", flush=True)
    try:
        result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=corner.folder,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise MeasureError(f"cannot run ngspice on {deck.name}: {error}") from error
    log = result.stdout
    (corner.folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {deck.name} (exit {result.returncode})")

    # Print the fallbacks first, so that a run that failed after them still shows them.
    steps = solver_steps(log)
    if labelled and not steps:
        raise MeasureError(f"{name}.log labels no analysis")
    for label, count in steps.items():
        print(f"{label}_steps = {count}", flush=True)
    for line in log.splitlines():
        if line.lower().startswith("error") or "timestep too small" in line.lower():
            raise MeasureError(f"{deck.name}: {line.strip()}")
    if PSEUDO_TRANSIENT in log:
        raise MeasureError(f"{deck.name}: ngspice fell back to a pseudo-transient, after which no .dc point or "
                           "AC run of the same run is right")
    return read_figures(log)


def solver_steps(log):
    """Fallbacks after a failed Newton solve in each labelled analysis of a log

    A log without labels gives none. Once a log has labels, every analysis in it must follow a
    label of its own, and a fallback before the first label is an error.
    """
    steps = {}
    analyses = {}
    label = None
    unlabelled = 0
    for line in log.splitlines():
        match = LABEL.match(line.strip())
        if match:
            label = match.group(1)
            if label in steps:
                raise MeasureError(f"analysis label {label} appears twice in the log")
            steps[label] = 0
            analyses[label] = 0
        elif ANALYSIS in line:
            if label is None:
                unlabelled += 1
            else:
                analyses[label] += 1
        elif STEPPING.search(line):
            if label is None:
                unlabelled += 1
            else:
                steps[label] += 1
    if not steps:
        return {}
    if unlabelled:
        raise MeasureError(f"{unlabelled} analyses or fallbacks come before the first label in the log")
    for label, count in analyses.items():
        if count != 1:
            raise MeasureError(f"label {label} is followed by {count} analyses, expected 1")
    return steps


def power_up(codes, keep_state=False, temp=TRIM_TEMP, klu=True):
    """Control lines for a power-up through a sequence of trim codes, with state figures"""
    stop = len(codes) * HOLD

    # KLU takes no nodeset and breaks .noise, and this run has neither
    lines = ["option klu"] if klu else []
    if temp is not None:
        lines.append(f"option temp={temp}")
    if keep_state:
        # keep every node on the hold grid only, for the nodesets of a later deck
        lines += ["option interp", f"save all {INJECTOR}", f"tran {HOLD / 2:.9g} {stop:.9g} 0 {STEP_LIMIT:.9g} uic"]
    else:
        lines += [f"save v(vref) v(xdut.va) v(xdut.vb) {INJECTOR}", f"tran 0.1u {stop:.9g} 0 {STEP_LIMIT:.9g} uic"]
    for index, code in enumerate(codes):
        at = (index + 1) * HOLD - SETTLED
        tag = f"code{code}"
        lines += [
            f"meas tran vref_{tag} find v(vref) at={at:.9g}",
            f"meas tran va_{tag} find v(xdut.va) at={at:.9g}",
            f"meas tran vb_{tag} find v(xdut.vb) at={at:.9g}",
            f"meas tran inject_{tag} find {INJECTOR} at={at:.9g}",
        ]
    if keep_state:
        lines += ["set filetype=ascii", "write power_up.raw"]
    return "\n".join(lines)


def active_nodes(corner):
    """Nets of the top level where a transistor or an npn sits, as the rawfiles name them"""
    top = corner.root / "spice" / "dogleg_vref.spice"
    definitions = read_definitions([corner.netlist, top])
    if TOP_CELL not in definitions:
        raise MeasureError(f"{top} defines no {TOP_CELL}")
    nets = active_nets(definitions, (DUT, definitions[TOP_CELL].ports, TOP_CELL))
    return {net for net in nets if net.startswith(f"{DUT}.")}


def nodesets(raw, point=-1, active=None):
    """Nodeset lines for the circuit nodes at one point of a rawfile

    Given the active nodes, a node inside the reference gets a nodeset only when it is one of
    them. ngspice's time per Newton iteration under nodesets grows with their number (about
    0.34 s for 3300 of them on the extracted core, against 3 ms without), and the nodes that
    only resistors and capacitors touch follow the others in a nearly linear step.
    """
    lines = []
    for node, value in read_operating_point(raw, point).items():
        # skip device-internal nodes and the driven sources
        if "#" in node or node.startswith(("n.", "q.")) or node == "vdda" or node.startswith("bit"):
            continue
        if active is not None and node.startswith(f"{DUT}.") and node not in active:
            continue
        lines.append(f".nodeset v({node})={value:.9g}")
    if active is not None and not any(line.startswith(f".nodeset v({DUT}.") for line in lines):
        raise MeasureError(f"{raw} holds none of the reference's active nodes")
    return "\n".join(lines)


def check_state(figures, tag, window):
    """Refuse a dead, hung or still-injecting circuit"""
    vref = figures.get(f"vref_{tag}")
    inject = figures.get(f"inject_{tag}")
    if vref is None or inject is None:
        raise MeasureError(f"state of {tag} not printed")
    if not window[0] < vref < window[1]:
        raise MeasureError(f"VREF {vref:.4f} V at {tag} is outside {window[0]} to {window[1]} V")
    if abs(inject) >= INJECTOR_LIMIT:
        raise MeasureError(f"injector carries {inject:.3g} A at {tag}")
    return vref
