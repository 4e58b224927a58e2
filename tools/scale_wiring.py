#!/usr/bin/env python3
"""Writes a copy of an extracted netlist with every capacitor scaled, for the crossings of
drawn wiring against the transistors.

Usage: scale_wiring.py SOURCE FACTOR TARGET
"""

import re
import sys
from pathlib import Path

CAPACITOR = re.compile(r"^(C\S*\s+\S+\s+\S+\s+)(\S+)(.*)$", re.IGNORECASE)


def scaled(text, factor):
    lines = []
    count = 0
    for line in text.splitlines():
        match = CAPACITOR.match(line)
        if match:
            value = float(match.group(2)) * factor
            line = f"{match.group(1)}{value:.6g}{match.group(3)}"
            count += 1
        lines.append(line)
    if not count:
        raise SystemExit("no capacitor found: is this an extracted netlist?")
    return "\n".join(lines) + "\n"


def main(source, factor, target):
    text = Path(source).read_text()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(scaled(text, float(factor)))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    main(*sys.argv[1:])
