#!/usr/bin/env python3
"""Compares the pattern deck's sampled RD and restored cells with the expected file."""

import argparse
import math
import os
import sys
from pathlib import Path

EXPECTED = Path(__file__).resolve().parent.parent / "tests" / "cases" / "pattern_expected.csv"
BITS = 6
READ_PORTS = 6
ENTRIES = 16
HIGH, LOW = 0.7, 0.3


class InputError(Exception):
    pass


def read_expected(path):
    """(rd, restored): {(cycle, port or entry): (value, check)}, strings bit 5 first."""
    rd, restored = {}, {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as err:
        raise InputError(f"{path}: {err.strerror}")
    rows = [line for line in lines if line.strip() and not line.startswith("#")]
    if not rows or rows[0].split(",") != ["kind", "cycle", "port", "entry", "reads", "tag",
                                          "value", "check"]:
        raise InputError(f"{path}: no header")
    for line in rows[1:]:
        fields = line.split(",")
        try:
            kind, cycle, port, entry, _, _, value, check = fields
            cycle = int(cycle)
            key = (cycle, int(port)) if kind == "rd" else (cycle, int(entry))
        except ValueError:
            raise InputError(f"{path}: cannot read '{line}'")
        if (kind not in ("rd", "map") or len(value) != BITS or len(check) != BITS
                or set(check) - {"0", "1"} or set(value) - {"0", "1", "x"}):
            raise InputError(f"{path}: cannot read '{line}'")
        if any(c == "1" and v == "x" for v, c in zip(value, check)):
            raise InputError(f"{path}: unknown bit marked checkable in '{line}'")
        table = rd if kind == "rd" else restored
        if key in table:
            raise InputError(f"{path}: repeated row '{line}'")
        table[key] = (value, check)
    if not rd:
        raise InputError(f"{path}: no rd rows")
    return rd, restored


def read_samples(path, limit):
    """{(cycle, index, bit): volts} from a whitespace table; limit bounds the index."""
    samples = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as err:
        raise InputError(f"{path}: {err.strerror}")
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 4:
                raise ValueError
            cycle, index, bit = (int(f) for f in fields[:3])
            volts = float(fields[3])
        except ValueError:
            raise InputError(f"{path}:{number}: cannot read '{line.strip()}'")
        if not (0 <= index < limit and 0 <= bit < BITS and math.isfinite(volts)):
            raise InputError(f"{path}:{number}: out of range '{line.strip()}'")
        if (cycle, index, bit) in samples:
            raise InputError(f"{path}:{number}: repeated sample '{line.strip()}'")
        samples[(cycle, index, bit)] = volts
    if not samples:
        raise InputError(f"{path}: no samples")
    return samples


def level(volts, vdd):
    if volts > HIGH * vdd:
        return "1"
    if volts < LOW * vdd:
        return "0"
    return None


def compare(expected, samples, vdd, what, name, every_bit):
    """Misses as text lines. every_bit asks for all six bits of each row, not only the
    checkable ones."""
    misses = []
    for (cycle, index), (value, check) in sorted(expected.items()):
        for bit in range(BITS):
            position = BITS - 1 - bit
            key = (cycle, index, bit)
            if key not in samples:
                if every_bit or check[position] == "1":
                    raise InputError(f"no sample for cycle {cycle} {name} {index} bit {bit}")
                continue
            if check[position] != "1":
                continue
            read = level(samples[key], vdd)
            if read != value[position]:
                got = "mid-rail" if read is None else read
                misses.append(f"{what} cycle {cycle} {name} {index} bit {bit}: "
                              f"expected {value[position]}, got {got} "
                              f"({samples[key]:.3f} V)")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"),
                        help="supply in volts (default: $SIGNOFF_VDD)")
    parser.add_argument("--dir", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")),
                        help="folder holding the sample files (default: $SIGNOFF_DIR or .)")
    parser.add_argument("--rd", default="rd_samples.txt")
    parser.add_argument("--map", default="map_samples.txt")
    parser.add_argument("--expected", type=Path, default=EXPECTED)
    args = parser.parse_args(argv)

    try:
        if args.vdd is None or not float(args.vdd) > 0:
            raise InputError("no supply given (--vdd)")
        vdd = float(args.vdd)
        rd_expected, map_expected = read_expected(args.expected)
        rd_samples = read_samples(args.dir / args.rd, READ_PORTS)
        map_samples = read_samples(args.dir / args.map, ENTRIES) if map_expected else {}
        misses = compare(rd_expected, rd_samples, vdd, "RD", "port", every_bit=True)
        misses += compare(map_expected, map_samples, vdd, "map", "entry", every_bit=False)
    except InputError as err:
        print(f"pattern_check: {err}", file=sys.stderr)
        return 2

    for miss in misses:
        print(miss, file=sys.stderr)
    print(f"errors = {len(misses)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
