"""Record of the long model runs"""

import sys
from pathlib import Path

COMMAND = "make model-long"


def corner_record(folder, corner):
    """What the model bench printed at one corner, or why there is nothing"""
    log = folder / corner / "spec" / "model" / corner / "command.log"
    if not log.is_file():
        summary = folder / f"{corner}.log"
        tail = summary.read_text().strip().splitlines()[-3:] if summary.is_file() else ["no log"]
        return [f"no model output at {corner}:"] + [f"  {line}" for line in tail]
    return [line for line in log.read_text().splitlines() if not line.startswith("running ")]


def main(argv):
    folder = Path(argv[1])
    lines = [f"Written by dogleg_vref/model_record.py from `{COMMAND}`: the model bench with",
             "DOGLEG_MODEL_CHIPS=10000 and DOGLEG_MODEL_TEMP_STEP=1 at each corner, on the extracted core.",
             "The comparison with the circuit stays on the sweep's own temperatures.", ""]
    for corner in argv[2:]:
        print(f"recording {corner}", file=sys.stderr)
        lines += [f"== {corner}"] + corner_record(folder, corner) + [""]
    print("\n".join(lines).rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
