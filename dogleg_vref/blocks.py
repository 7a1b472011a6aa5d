"""Block runs that feed the model"""

import re
from pathlib import Path

import numpy as np

from dogleg_vref.deck import run_text
from dogleg_vref.measure import MeasureError, figure, read_operating_point, read_rawfile, read_table
from dogleg_vref.trim_map import CODES, bits

# temperature grids of the block sweeps
TABLE_TEMPS = np.arange(-40.0, 126.0, 5.0)
AMP_COLD = np.round(27 - 13.4 * np.arange(6), 6)
AMP_HOT = np.round(27 + 14.0 * np.arange(8), 6)
AMP_TEMPS = np.r_[AMP_COLD[::-1], AMP_HOT[1:]]
MIRROR_TEMPS = np.array([-40.0, 15.0, 70.0, 125.0])

# npn groups: ln(I / 1 uA) from 0.4 to 5 uA
LOG_CURRENTS = np.round(np.arange(-0.9, 1.65, 0.1), 10)

# voltages of the resistor strings, near those of the core
NODE_A = 0.62
NODE_Q2 = 0.565
NODE_OUT = 0.6

# VB servo of the amplifier runs, at two output currents that bracket the model's
# A stiffer servo fails gmin and source stepping.
SERVO = 1e4
SERVO_SCALES = (1.0, 1.05)
SERVO_MISS = 0.1
OFFSET_LIMIT = 20e-3

# mismatch replicas
NPN_DEVICES = 64
RESISTOR_UNITS = 200
MIRRORS = 32
AMPLIFIERS = 16
SEED = 20261225

UNIT = re.compile(r"^x(\w+)\[(\d+)\]$", re.IGNORECASE)


class Schematic:
    """Device lines of the core, from its schematic netlist"""

    def __init__(self, path):
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise MeasureError(f"cannot read {path}: {error}") from error
        self.lines = {}
        for line in text.splitlines():
            if line[:1].lower() == "x":
                name = line.split()[0]
                self.lines[name.lower()] = line
        if not self.lines:
            raise MeasureError(f"{path} holds no devices")

    def line(self, name):
        key = name.lower()
        if key not in self.lines:
            raise MeasureError(f"device {name} missing from the core netlist")
        return self.lines[key]

    def units(self, vector):
        """Instances of one vector, in order"""
        found = []
        for name in self.lines:
            match = UNIT.match(name)
            if match and match.group(1) == vector.lower():
                found.append(int(match.group(2)))
        if not found or sorted(found) != list(range(1, len(found) + 1)):
            raise MeasureError(f"vector {vector} missing or not numbered 1 to N")
        return [self.lines[f"x{vector.lower()}[{index}]"] for index in range(1, len(found) + 1)]

    def count(self, vector):
        return len(self.units(vector))

    def model(self, name, nodes):
        """Model and parameters of a device line with `nodes` terminals"""
        return " ".join(self.line(name).split()[1 + nodes:])

    def renamed(self, names, suffix, keep):
        """Device lines with every net outside `keep` given a suffix"""
        result = []
        for name in names:
            tokens = self.line(name).split()
            model_index = next(index for index, token in enumerate(tokens) if index > 0 and
                               (token.startswith(("sg13", "rppd", "npn", "cap")) or "=" in token))
            nets = [net if net in keep else f"{net}_{suffix}" for net in tokens[1:model_index]]
            result.append(" ".join([f"x{suffix}_{tokens[0][1:]}"] + nets + tokens[model_index:]))
        return result


def deck(corner, name, body, control, header=None):
    """Run one block deck and return its figures"""
    text = (f"* dogleg_vref model block {name}\n.include {header or corner.header}\n.include {corner.netlist}\n"
            f"{body}\n.control\noption reltol=1e-4\n{control}\n.endc\n.end\n")
    return run_text(corner, name, text)


def sweep_text(temps):
    step = temps[1] - temps[0]
    return f"{temps[0]:g} {temps[-1]:g} {step:g}"


# npn groups

def npn_groups(corner, schematic):
    """VBE of the Q1 and Q2 groups against current and temperature"""
    q1 = schematic.count("Q1")
    q2 = schematic.count("Q2")
    model = schematic.model("XQ1[1]", 4)
    lines = ["vlog logcurrent 0 dc 0",
             "bq1 0 q1 i=1e-6*exp(v(logcurrent))",
             "bq2 0 q2 i=1e-6*exp(v(logcurrent))"]
    lines += [f"xq1_{index} q1 q1 0 0 {model}" for index in range(1, q1 + 1)]
    lines += [f"xq2_{index} q2 q2 0 0 {model}" for index in range(1, q2 + 1)]
    step = LOG_CURRENTS[1] - LOG_CURRENTS[0]
    control = (f"save v(q1) v(q2)\n"
               f"dc vlog {LOG_CURRENTS[0]:g} {LOG_CURRENTS[-1]:g} {step:g} temp {sweep_text(TABLE_TEMPS)}\n"
               f"wrdata npn_groups.txt v(q1) v(q2)")
    deck(corner, "model_npn", "\n".join(lines), control)
    table = read_table(corner.folder / "npn_groups.txt", 4)
    return q1, q2, *grid(table, LOG_CURRENTS, TABLE_TEMPS, [1, 3])


def temperature_table(path, columns, temps, what):
    """A wrdata table of a temperature sweep, checked against the temperatures asked for"""
    table = read_table(path, columns)
    if table.shape[0] != temps.size or not np.allclose(table[:, 0], temps):
        raise MeasureError(f"{what} sweep has the wrong temperatures")
    return table


def grid(table, inner, outer, columns):
    """Reshape a nested sweep's wrdata table to (outer, inner) per column"""
    if table.shape[0] != inner.size * outer.size:
        raise MeasureError(f"{table.shape[0]} rows, expected {inner.size} x {outer.size}")
    sweep = table[:, 0].reshape(outer.size, inner.size)
    if not np.allclose(sweep, inner[None, :], atol=1e-9 + 1e-6 * np.max(np.abs(inner))):
        raise MeasureError("sweep points differ from the ones asked for")
    return [table[:, column].reshape(outer.size, inner.size) for column in columns]


# resistors

def string(name, units, top, bottom):
    lines = []
    for index, unit in enumerate(units, start=1):
        tokens = unit.split()
        upper = top if index == 1 else f"{name}_{index - 1}"
        lower = bottom if index == len(units) else f"{name}_{index}"
        lines.append(" ".join([f"x{name}_{index}", upper, lower, "0"] + tokens[4:]))
    return lines


def trim_drive(codes_level):
    lines = []
    for bit in range(4, -1, -1):
        lines += [f"vgate{bit} gate{bit} 0 dc {codes_level[4 - bit]:.6g}", f"rgate{bit} gate{bit} trim{bit} 1k"]
    return lines


def code_alters(corner, code):
    """alter lines that set the trim gates to a code"""
    return [f"alter vgate{bit} dc = {corner.dvdd * level:.6g}" for bit, level in zip(range(4, -1, -1), bits(code))]


def resistors(corner, schematic, code):
    """R1A, R1B and R0 against temperature, and R_out at every code"""
    lines = [f"vr1a r1a_top 0 dc {NODE_A}", f"vr1b r1b_top 0 dc {NODE_A}",
             f"vr0 r0_top 0 dc {NODE_A}", f"vq2 r0_bottom 0 dc {NODE_Q2}",
             f"vout out 0 dc {NODE_OUT}",
             "xtrim out 0 trim4 trim3 trim2 trim1 trim0 vref_trim"]
    lines += string("r1a", schematic.units("R1A"), "r1a_top", "0")
    lines += string("r1b", schematic.units("R1B"), "r1b_top", "0")
    lines += string("r0", schematic.units("R0"), "r0_top", "r0_bottom")
    lines += trim_drive([corner.dvdd * bit for bit in bits(code)])

    # every code at 27 C, then the chosen code over temperature
    control = ["save i(vr1a) i(vr1b) i(vr0) i(vout)", "option temp=27"]
    for each in range(CODES):
        control += code_alters(corner, each)
        control += ["op", f"let rout = {NODE_OUT}/(-i(vout))", f'echo "rout_code{each} = $&rout"', "destroy all"]
    control += code_alters(corner, code)
    control += [f"dc temp {sweep_text(TABLE_TEMPS)}", "wrdata resistors.txt i(vr1a) i(vr1b) i(vr0) i(vout)"]
    figures = deck(corner, "model_resistors", "\n".join(lines), "\n".join(control))

    table = temperature_table(corner.folder / "resistors.txt", 8, TABLE_TEMPS, "resistor")
    currents = -table[:, [1, 3, 5, 7]]
    if np.any(currents <= 0):
        raise MeasureError("a resistor string carries no current")
    r1a = NODE_A / currents[:, 0]
    r1b = NODE_A / currents[:, 1]
    r0 = (NODE_A - NODE_Q2) / currents[:, 2]
    r_out = NODE_OUT / currents[:, 3]
    codes = np.array([figure(figures, f"rout_code{each}") for each in range(CODES)])
    return {"r1a": r1a, "r1b": r1b, "r0": r0, "r_out": r_out, "r_out_codes": codes}


# amplifier with the core's input pair and one output branch

def amplifier_lines(schematic, suffix, target):
    """One amplifier whose VB is servoed until MP3's copy carries `target`"""
    branch = [f"XRS3[{index}]" for index in range(1, schematic.count("RS3") + 1)] + ["XMP3", "XMC3"]
    lines = [f"xamp_{suffix} vdda 0 gate_{suffix} casc_{suffix} tail_{suffix} d1_{suffix} d2_{suffix} vref_amp",
             f"viout_{suffix} iout_{suffix} 0 dc {NODE_OUT}",
             f"bvb_{suffix} vb_{suffix} 0 v=v(va) + {SERVO:g}*(i(viout_{suffix}) - v(scale)*{target})"]
    lines += schematic.renamed(["XMI1", "XMI2"], suffix, keep={"va", "vdda"})
    lines += schematic.renamed(branch, suffix, keep={"vdda", "vssa"})
    return [line.replace(" vssa", " 0") for line in lines]


def temperature_pwl(temps, values, digits=7):
    points = ", ".join(f"{temp:g}, {value:.{digits}g}" for temp, value in zip(temps, values))
    return f"pwl(temper, {points})"


def amplifier(corner, schematic, va_at, current_at):
    """Input offset VA - VB at which MP3's copy carries the model's current"""
    # Start at 27 C from the whole circuit's power-up, as the trim sweep does, because a
    # plain operating point at -40 C fails at ss_cold.
    targets = current_at(AMP_TEMPS)
    lines = [f"vdda vdda 0 dc {corner.vdd}", f"bva va 0 v={temperature_pwl(AMP_TEMPS, va_at(AMP_TEMPS))}",
             f"vscale scale 0 dc {SERVO_SCALES[0]}"]
    lines += amplifier_lines(schematic, "n", temperature_pwl(AMP_TEMPS, targets))
    lines += circuit_nodesets(corner.folder / "power_up.raw")
    control = ["set filetype=ascii"]
    for index, scale in enumerate(SERVO_SCALES):
        control.append(f"alter vscale dc = {scale}")
        for half, temps in (("cold", AMP_COLD), ("hot", AMP_HOT)):
            control += [f"dc temp {sweep_text(temps)}",
                        f"wrdata amplifier{index}_{half}.txt v(va,vb_n) i(viout_n) v(gate_n) v(casc_n)"]
            if index == 0 and half == "cold":
                control.append("write amplifier_state.raw all")
            control.append("destroy all")
    deck(corner, "model_amplifier", "\n".join(lines), "\n".join(control))

    tables = []
    for index in range(len(SERVO_SCALES)):
        halves = [temperature_table(corner.folder / f"amplifier{index}_{half}.txt", 8, temps, "amplifier")
                  for half, temps in (("cold", AMP_COLD), ("hot", AMP_HOT))]
        tables.append(np.vstack([halves[0][::-1], halves[1][1:]]))
    (first, second), (low, high) = [table[:, 1] for table in tables], [table[:, 3] for table in tables]
    if np.any(high <= low) or np.any(second <= first):
        raise MeasureError("amplifier output does not rise with its input")
    slopes = (high - low) / (second - first)
    offsets = at_target(first, low, targets, slopes)
    return offsets, tables[0][:, 5], tables[0][:, 7], slopes


def circuit_nodesets(raw):
    """Nodesets for the amplifier run from the whole circuit's nets"""
    lines = []
    for node, value in read_operating_point(raw).items():
        if "#" in node:
            continue
        if node in ("xdut.gate", "xdut.casc", "xdut.tail", "xdut.d1", "xdut.d2", "xdut.vb"):
            lines.append(f".nodeset v({node[len('xdut.'):]}_n)={value:.9g}")
        elif node.startswith("xdut.xamp."):
            lines.append(f".nodeset v(xamp_n.{node[len('xdut.xamp.'):]})={value:.9g}")
    if len(lines) < 6:
        raise MeasureError(f"{raw} lacks the amplifier's nets")
    return lines


def at_target(offset, current, target, slope):
    """Offset at the target current, from one servo run and the output's slope against the input"""
    if np.any(np.abs(current / target - 1) > SERVO_MISS):
        raise MeasureError(f"amplifier output {current} A, far from {target} A")
    result = offset + (target - current) / slope
    if np.any(np.abs(result) > OFFSET_LIMIT):
        raise MeasureError(f"amplifier offset {np.max(np.abs(result)) * 1e3:.2f} mV beyond {OFFSET_LIMIT * 1e3} mV")
    return result


# mismatch replicas

def mismatch_header(corner, seed):
    text = corner.header.read_text()
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\.lib\s+(\S+)\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and re.search(r"corner(MOSlv|MOShv|RES|CAP|HBT)\.lib$", match.group(1)) and \
                not match.group(2).endswith("_mismatch"):
            section = f"{match.group(2)}_mismatch"
            library = Path(match.group(1)).read_text()
            if not re.search(rf"(?im)^\.lib\s+{section}\s*$", library):
                raise MeasureError(f"{match.group(1)} has no section {section}")
            line = f".lib {match.group(1)} {section}"
        line = re.sub(r"seed=\d+", f"seed={seed}", line)
        lines.append(line)
    if not any("seed=" in line for line in lines):
        lines.append(f".option seed={seed}")
    path = corner.folder / f"mismatch_header_{seed}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def mismatch(corner, schematic, device_current, va, gate, casc, target, slope):
    """Spread of npn VBE, rppd units, mirror branches and amplifier offsets in one mismatch run"""
    model = schematic.model("XQ1[1]", 4)
    unit = schematic.units("R1A")[0]
    lines = [f"vdda vdda 0 dc {corner.vdd}", f"vgate gate 0 dc {gate:.7f}", f"vcasc casc 0 dc {casc:.7f}",
             f"va va 0 dc {va:.7f}"]

    # single npn devices at the Q1 device current
    for index in range(1, NPN_DEVICES + 1):
        lines += [f"bq{index} 0 q{index} i={device_current:.6g}", f"xq{index} q{index} q{index} 0 0 {model}"]

    # a string of rppd units
    lines.append(f"iunits 0 u_0 dc {NODE_A / schematic.count('R1A'):.6g}")
    lines += string("u", [unit] * RESISTOR_UNITS, "u_0", "0")

    # mirror branches on shared gate and cascode lines
    branch = [f"XRS1[{index}]" for index in range(1, schematic.count("RS1") + 1)] + ["XMP1", "XMC1"]
    for index in range(1, MIRRORS + 1):
        renamed = schematic.renamed(branch, f"m{index}", keep={"vdda", "vssa", "gate", "casc"})
        lines += [line.replace(" vssa", " 0").replace(f" va_m{index} ", f" drain{index} ") for line in renamed]
        lines.append(f"vdrain{index} drain{index} 0 dc {NODE_A}")

    drains = " ".join(f"i(vdrain{index})" for index in range(1, MIRRORS + 1))
    control = "\n".join([
        "option temp=27",
        "op",
        "set filetype=ascii",
        "write mismatch_op.raw all",
        "destroy all",
        f"save {drains}",
        f"dc temp {sweep_text(MIRROR_TEMPS)}",
        f"wrdata mirrors.txt {drains}",
    ])
    header = mismatch_header(corner, SEED)
    deck(corner, "model_mismatch", "\n".join(lines), control, header=header)

    # npn VBE and unit voltages at 27 C
    names, _, rows = read_rawfile(corner.folder / "mismatch_op.raw")
    op = dict(zip(names, rows[0]))
    try:
        vbe = np.array([op[f"v(q{index})"] for index in range(1, NPN_DEVICES + 1)])
        nodes = np.array([op[f"v(u_{index})"] for index in range(RESISTOR_UNITS)] + [0.0])
    except KeyError as error:
        raise MeasureError(f"mismatch run has no vector {error}") from error

    # mirror currents against temperature
    table = temperature_table(corner.folder / "mirrors.txt", 2 * MIRRORS, MIRROR_TEMPS, "mirror")
    return {"vbe": vbe, "units": -np.diff(nodes), "mirrors": table[:, 1::2].T,
            "offsets": amplifier_offsets(corner, schematic, va, target, slope)}


def amplifier_offsets(corner, schematic, va, target, slope):
    """Offset of the amplifier in mismatch runs of its own, one seed each"""
    # One run holds one amplifier, because the operating point of several self-biased
    # amplifiers with their servos fails gmin and source stepping, and so can one
    # amplifier without nodesets.
    lines = [f"vdda vdda 0 dc {corner.vdd}", f"va va 0 dc {va:.7f}", f"vscale scale 0 dc {SERVO_SCALES[0]}"]
    lines += amplifier_lines(schematic, "n", f"{target:.6g}")

    # start from the nominal amplifier's nets at 27 C, leaving out strings and device nodes
    nominal = read_operating_point(corner.folder / "amplifier_state.raw", 0)
    lines += [f".nodeset v({node})={value:.9g}" for node, value in nominal.items()
              if not any(mark in node for mark in "#[") and not node.startswith(("n.", "q."))
              and node not in ("vdda", "va", "scale")]
    control = "\n".join(["option temp=27", "op", "let offset = v(va) - v(vb_n)", "let output = i(viout_n)",
                         'echo "offset = $&offset"', 'echo "output = $&output"'])
    offsets, outputs = [], []
    for replica in range(1, AMPLIFIERS + 1):
        header = mismatch_header(corner, SEED + replica)
        figures = deck(corner, f"model_offset{replica}", "\n".join(lines), control, header=header)
        offsets.append(figure(figures, "offset"))
        outputs.append(figure(figures, "output"))
    return at_target(np.array(offsets), np.array(outputs), target, slope)


# noise of the whole circuit

def noise_powers(names, rows, prefix="onoise_"):
    """Noise power density of each block at every point, from the per-device entries"""
    known = set(names)
    data = np.asarray(rows, dtype=float)
    blocks = {}
    for column, name in enumerate(names):
        if not name.startswith(prefix) or name == f"{prefix}spectrum":
            continue

        # skip the generators listed under each device's total
        if any(name[:index] in known for index in range(len(prefix) + 1, len(name)) if name[index] in "_ "):
            continue
        match = re.match(rf"{prefix}(?:[a-z]\.)?xdut\.(x[^.]+)\.", name)
        block = match.group(1) if match else "bench"
        blocks[block] = blocks.get(block, 0.0) + data[:, column] ** 2
    if not any(block != "bench" for block in blocks):
        raise MeasureError("noise run lists no device of the reference")
    return blocks
