"""hv device voltages at the operating point"""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from dogleg_vref.deck import INJECTOR, INJECTOR_LIMIT, WINDOW_CODE16, command
from dogleg_vref.measure import MeasureError, read_rawfile
from dogleg_vref.netlist import leaves, read_definitions, read_netlist, read_text

HV_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
LIMIT_V = 3.0
TOP = Path("spice/dogleg_vref.spice")
INSTANCE = "xdut"
SHOWN = 5

CELLS_FILE = "cells.spice"
DECK_FILE = "run.sp"
RAW_FILE = "stress_op.raw"

PAIRS = ("vgs", "vgd", "vds")


class StateError(MeasureError):
    pass


@dataclass
class Device:
    path: str
    model: str
    nets: list

    def pairs(self, volts):
        drain, gate, source = (volts[net] for net in self.nets[:3])
        return {"vgs": gate - source, "vgd": gate - drain, "vds": drain - source}

    def stress(self, volts):
        pairs = self.pairs(volts)
        pair = max(PAIRS, key=lambda name: abs(pairs[name]))
        return abs(pairs[pair]), pair, pairs


def top_instance(deck_path, name=INSTANCE):
    _, top = read_netlist(read_text(deck_path), deck_path)
    found = [instance for instance in top if instance[0] == name]
    if len(found) != 1:
        raise MeasureError(f"{deck_path}: {len(found)} instances named {name}, expected 1")
    return found[0]


# hierarchy

def flatten(definitions, instance):
    """hv devices under one top-level instance, with nets named as ngspice names them"""
    devices = []
    for path, model, nets in leaves(definitions, instance):
        if model in HV_MODELS:
            if len(nets) != 4:
                raise MeasureError(f"{path}: {len(nets)} nodes on {model}, expected d g s b")
            devices.append(Device(path, model, nets))
    if not devices:
        raise MeasureError(f"no sg13_hv_nmos or sg13_hv_pmos device under {instance[0]}")
    return devices


# rawfile reading

def read_raw(path):
    """Vectors at the last point of an ASCII rawfile, as {name: (type, value)}"""
    names, kinds, rows = read_rawfile(path)
    return {name: (kind, value) for name, kind, value in zip(names, kinds, rows[-1])}


def node_voltages(vectors):
    """Node voltages by net name, with ground at 0 V"""
    volts = {"0": 0.0}
    for name, (kind, value) in vectors.items():
        if kind != "voltage":
            continue
        match = re.fullmatch(r"v\((.+)\)", name)
        volts[match[1] if match else name] = value
    return volts


# check

def check_state(vectors):
    """Refuse an operating point that is not the released reference"""
    volts = node_voltages(vectors)
    injector = f"i({INJECTOR})"
    if "vref" not in volts:
        raise MeasureError("v(vref) is absent from the rawfile")
    if injector not in vectors:
        raise MeasureError(f"{injector} is absent from the rawfile")

    vref = volts["vref"]
    inject = vectors[injector][1]
    low, high = WINDOW_CODE16
    if not low < vref < high:
        raise StateError(f"VREF {vref:.4f} V at the operating point is outside {low} to {high} V")
    if abs(inject) >= INJECTOR_LIMIT:
        raise StateError(f"injector carries {inject:.3g} A at the operating point")
    return vref, inject


def device_stress(devices, volts):
    """Each device with its largest terminal voltage, the worst first"""
    missing = sorted({net for device in devices for net in device.nets if net not in volts})
    if missing:
        shown = ", ".join(missing[:8]) + (f" and {len(missing) - 8} more" if len(missing) > 8 else "")
        raise MeasureError(f"{len(missing)} nets of hv devices are absent from the rawfile: {shown}")

    rows = []
    for device in devices:
        value, pair, pairs = device.stress(volts)
        rows.append((value, pair, pairs, device))
    rows.sort(key=lambda row: (-row[0], row[3].path))
    return rows


def table(rows):
    lines = [f"{'device':<26} {'model':<13} {'vgs':>8} {'vgd':>8} {'vds':>8} {'worst':>8}  pair"]
    for value, pair, pairs, device in rows:
        lines.append(f"{device.path:<26} {device.model:<13} {pairs['vgs']:>8.4f} {pairs['vgd']:>8.4f} "
                     f"{pairs['vds']:>8.4f} {value:>8.4f}  {pair}")
    return "\n".join(lines)


def check(folder, top=TOP):
    folder = Path(folder)
    definitions = read_definitions([folder / CELLS_FILE, top])
    print(f"read {len(definitions)} subcircuits from {folder / CELLS_FILE} and {top}", flush=True)

    devices = flatten(definitions, top_instance(folder / DECK_FILE))
    print(f"found {len(devices)} hv devices under {INSTANCE}", flush=True)

    vectors = read_raw(folder / RAW_FILE)
    print(f"read {len(vectors)} vectors from {folder / RAW_FILE}", flush=True)

    vref, inject = check_state(vectors)
    print(f"operating point: VREF {vref:.5f} V, injector {inject * 1e9:.3f} nA", flush=True)

    return device_stress(devices, node_voltages(vectors))


def report(args):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    try:
        rows = check(folder, args.top)
    except StateError as error:
        # Print no figure, as the benches do, so that the other rows of the deck keep their values.
        print(f"state check failed: {error}")
        return 0

    over = [row for row in rows if row[0] > LIMIT_V]
    print(f"{len(over)} of {len(rows)} hv devices above {LIMIT_V} V")
    print(table(rows if args.all else rows[:SHOWN]))
    print(f"stress_v = {rows[0][0]:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dogleg_vref.stress")
    parser.add_argument("--all", action="store_true", help="list every hv device, not only the worst five")
    parser.add_argument("--top", type=Path, default=TOP, help="hand-written top level")
    return command(report, "stress check failed", parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
