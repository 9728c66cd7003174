#!/usr/bin/env python3
"""Prints the signed sense amplifier offset of the RD preset with the larger magnitude."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

NAMES = ("offset_rd_low_mv", "offset_rd_high_mv")
LINE = re.compile(r"^\s*(offset_rd_(?:low|high)_mv)\s*=\s*(\S+)\s*$")


class InputError(Exception):
    pass


def read_offsets(path):
    """{name: offset in mV} for both presets, from the deck's log."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as err:
        raise InputError(f"{path}: {err.strerror}")
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise InputError(f"{path}: {name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise InputError(f"{path}: cannot read '{line.strip()}'")
        if not math.isfinite(number):
            raise InputError(f"{path}: {name} is {value}")
        found[name] = number
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise InputError(f"{path}: no {' or '.join(missing)} (a failed search prints none)")
    return found


def pick(low, high):
    """The signed offset of larger magnitude; a tie keeps the preset-low value.
    The sign is kept because the spread of a magnitude understates sigma."""
    return high if abs(high) > abs(low) else low


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log",
                        help="the deck's log (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)
    try:
        offsets = read_offsets(args.log)
    except InputError as err:
        print(f"sa_offset_pick: {err}", file=sys.stderr)
        return 2
    value = pick(offsets["offset_rd_low_mv"], offsets["offset_rd_high_mv"])
    print(f"offset_mv = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
