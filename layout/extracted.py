"""Extracted core with the schematic's npn settings"""

import re
import sys
from pathlib import Path

# The extraction writes each npn13G2 without the instance's selft=0, and with self-heating on,
# a cold start from zero current stalls. Put back what the schematic gives every npn.
NPN = re.compile(r"^(X\S+(?:\s+\S+){4}\s+npn13g2\b.*?)\s*$", re.IGNORECASE)


def main(source, target):
    lines = Path(source).read_text().splitlines()
    count = 0
    for index, line in enumerate(lines):
        match = NPN.match(line)
        if match is None:
            continue
        if "selft" in line.lower():
            sys.exit(f"extracted: {source}:{index + 1} already sets selft")
        lines[index] = f"{match.group(1)} selft=0"
        count += 1
    if count == 0:
        sys.exit(f"extracted: no npn13G2 in {source}")
    Path(target).write_text("\n".join(lines) + "\n")
    print(f"extracted: selft=0 on {count} npn13G2 in {target}", file=sys.stderr)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
