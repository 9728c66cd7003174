#!/usr/bin/env python3
"""Write the d_source stimulus of the read, write and checkpoint benches."""

import argparse
from pathlib import Path

SETUP_WINDOW = 0.3e-9
WRITE_HOLD_BEFORE_RISE = 0.25e-9
FIRST_EDGE = 3e-9
FAST_PERIOD = 6e-9
ROBUST_PERIOD = 8e-9

# Each bench is a list of cycles. A cycle gives its period and the value that each input
# takes inside its window. The read-side inputs (rising group) are valid from 0.3 ns before
# the rising edge until that edge. The write inputs (falling group) are taken without
# capture, so they are valid from 0.3 ns before the falling edge until 0.25 ns before the
# next rising edge, by when the write pulse has ended. Every input carries the opposite
# value outside its window, so a latch that samples early or late, or a write that runs
# past its pulse, takes the wrong value.

READ = {
    "rising": ["mode", "re0", "re1", "ra0_3", "ra0_2", "ra0_1", "ra0_0", "ra1_3", "ra1_2", "ra1_1", "ra1_0",
               "rs3", "rs2", "rs1", "rs0"],
    "falling": [],
    "cycles": [
        # entry 15 holds 1 and entry 0 holds 0 until the restore of checkpoint 0 swaps them
        (FAST_PERIOD, dict(mode=0, re0=0, re1=0, ra0=0, ra1=15, rs=None)),
        (FAST_PERIOD, dict(mode=0, re0=1, re1=1, ra0=15, ra1=0, rs=None)),
        (FAST_PERIOD, dict(mode=0, re0=1, re1=0, ra0=0, ra1=15, rs=None)),
        (FAST_PERIOD, dict(mode=0, re0=1, re1=1, ra0=15, ra1=15, rs=None)),
        (FAST_PERIOD, dict(mode=0, re0=0, re1=0, ra0=0, ra1=0, rs=0)),
        (FAST_PERIOD, dict(mode=0, re0=1, re1=1, ra0=15, ra1=0, rs=None)),
        (FAST_PERIOD, dict(mode=0, re0=1, re1=0, ra0=0, ra1=15, rs=None)),
        (ROBUST_PERIOD, dict(mode=1, re0=1, re1=1, ra0=15, ra1=15, rs=None)),
        (ROBUST_PERIOD, dict(mode=1, re0=1, re1=0, ra0=0, ra1=0, rs=None)),
        (ROBUST_PERIOD, dict(mode=1, re0=1, re1=1, ra0=15, ra1=0, rs=None)),
        (FAST_PERIOD, dict(mode=0, re0=0, re1=0, ra0=15, ra1=15, rs=None)),
    ],
}

WRITE = {
    "rising": [],
    "falling": ["we0", "wa0_3", "wa0_2", "wa0_1", "wa0_0", "wd0"],
    "cycles": [
        # entry 15 starts at 1 and entry 0 at 0; every write switches all four address bits
        (FAST_PERIOD, dict(we0=0, wa0=0, wd0=1)),
        (FAST_PERIOD, dict(we0=1, wa0=15, wd0=0)),
        (FAST_PERIOD, dict(we0=1, wa0=0, wd0=1)),
        (FAST_PERIOD, dict(we0=1, wa0=15, wd0=1)),
        (FAST_PERIOD, dict(we0=1, wa0=0, wd0=0)),
        (FAST_PERIOD, dict(we0=1, wa0=15, wd0=0)),
        (FAST_PERIOD, dict(we0=0, wa0=0, wd0=1)),
    ],
}


def checkpoint_cycles():
    # Main value Q and checkpoints C[k] of cell A start at 1 and 0 1 0 1; cell B holds the
    # complement. Every step below changes the cell, and each checkpoint is allocated
    # and restored once.
    steps = [None, ("restore", 0), ("restore", 1), ("alloc", 0), ("restore", 2), ("alloc", 1),
             ("restore", 3), ("alloc", 2), ("restore", 1), ("alloc", 3), None]
    cycles = []
    for step in steps:
        kind, k = step or (None, None)
        cycles.append((FAST_PERIOD, dict(al=k if kind == "alloc" else None,
                                         rs=k if kind == "restore" else None)))
    return cycles


CHECKPOINT = {
    "rising": ["al3", "al2", "al1", "al0", "rs3", "rs2", "rs1", "rs0"],
    "falling": [],
    "cycles": checkpoint_cycles(),
}


def expand(values):
    """Split address fields and checkpoint numbers into the bit signals the benches use."""
    bits = {}
    for name, value in values.items():
        if name in ("ra0", "ra1", "wa0", "wa1"):
            for bit in range(4):
                bits[f"{name}_{bit}"] = (value >> bit) & 1
        elif name in ("rs", "al"):
            # the number of the checkpoint restored or allocated, or None
            for k in range(4):
                bits[f"{name}{k}"] = int(value == k)
        else:
            bits[name] = value
    return bits


def windows(bench):
    """(start, end, bits) of every cycle's rising-group and falling-group windows."""
    result = {"rising": [], "falling": []}
    time = FIRST_EDGE
    for period, values in bench["cycles"]:
        bits = expand(values)
        result["rising"].append((time - SETUP_WINDOW, time, bits))
        fall = time + period / 2
        result["falling"].append((fall - SETUP_WINDOW, time + period - WRITE_HOLD_BEFORE_RISE, bits))
        time += period
    return result, time


def events(bench):
    """Return (time, signal, level) events for the clock and every input."""
    result = []
    time = FIRST_EDGE
    for period, _ in bench["cycles"]:
        result.append((time, "clk", 1))
        result.append((time + period / 2, "clk", 0))
        time += period
    spans, end = windows(bench)

    for group in ("rising", "falling"):
        for signal in bench[group]:
            previous_end = 0.0
            for cycle, (start, stop, bits) in enumerate(spans[group]):
                level = bits[signal]
                # opposite value from halfway after the previous window, valid in the window
                midway = (previous_end + start) / 2 if cycle else 0.0
                result.append((midway, signal, 1 - level))
                result.append((start, signal, level))
                result.append((stop, signal, 1 - level))
                previous_end = stop
    return sorted(result), end


def write_vec(bench, path):
    signals = ["clk"] + bench["rising"] + bench["falling"]
    changes, end = events(bench)
    state = {signal: 0 for signal in signals}
    rows = {}
    for time, signal, level in changes:
        key = round(time * 1e12)
        state[signal] = level
        rows[key] = dict(state)
    lines = [f"* generated by tests/gen_stimulus.py; columns: time {' '.join(signals)}",
             f"* ends at {end * 1e9:.1f} ns"]
    for key in sorted(rows):
        levels = " ".join(f"{rows[key][s]}s" for s in signals)
        lines.append(f"{key * 1e-12:.4e} {levels}")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=Path(__file__).parent / "cases")
    args = parser.parse_args()
    out = Path(args.out)
    for name, bench in (("read", READ), ("write", WRITE), ("checkpoint", CHECKPOINT)):
        write_vec(bench, out / f"{name}.vec")


if __name__ == "__main__":
    main()
