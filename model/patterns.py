#!/usr/bin/env python3
"""Long random rename patterns through the slice model, with sense errors injected."""

import argparse
import sys
from pathlib import Path

import numpy as np
from scipy.stats import beta

sys.path.insert(0, str(Path(__file__).resolve().parent))

import esstash_model as model  # noqa: E402

ACCESSES = 1_000_000
CONFIDENCE = 0.95

# rename stage behaviour per cycle
READ_SHARE = 0.9
WRITE_SHARE = 0.8
BRANCH_SHARE = 0.3
RESOLVE_SHARE = 0.2
MISPREDICT_SHARE = 0.25


def upper_bound(errors, accesses, confidence=CONFIDENCE):
    """One-sided upper bound of the error rate (Clopper-Pearson); 3/N for no errors at 95 %."""
    if accesses <= 0:
        raise ValueError("no accesses")
    if errors >= accesses:
        return 1.0
    return float(beta.ppf(confidence, errors + 1, accesses - errors))


class Slice:
    """Bit array of the slice: main cells and checkpoint cells, reads through the sense amplifiers."""

    def __init__(self):
        self.main = np.zeros((model.ENTRIES, model.BITS), dtype=bool)
        self.checkpoint = np.zeros((model.CHECKPOINTS, model.ENTRIES, model.BITS), dtype=bool)
        self.weights = 1 << np.arange(model.BITS)

    def cycle(self, reads, writes, allocate, restore, flips):
        if restore is not None:
            self.main[:] = self.checkpoint[restore]
            return []
        data = [int(((self.main[entry] ^ flips[port]) * self.weights).sum()) for port, entry in reads]
        if allocate is not None:
            self.checkpoint[allocate] = self.main
        # port 1 wins a shared entry, so its write goes last
        for entry, value, _ in sorted(writes, key=lambda write: write[2]):
            self.main[entry] = (value >> np.arange(model.BITS)) & 1
        return data


class RenameStage:
    """Reference map kept as the rename stage sees it, and the stage's checkpoint rules."""

    def __init__(self, rng):
        self.rng = rng
        self.map = [0] * model.ENTRIES
        self.saved = {}
        self.order = []

    def group(self):
        """Next slice cycle: reads, writes, allocate and restore, and the reads' expected data."""
        rng = self.rng
        if self.order and rng.random() < MISPREDICT_SHARE * RESOLVE_SHARE:
            # a mispredict restores its tag and frees every younger one; nothing else runs
            tag = self.order[rng.integers(len(self.order))]
            self.map = list(self.saved[tag])
            del self.order[self.order.index(tag):]
            return [], [], None, tag, []
        if self.order and rng.random() < RESOLVE_SHARE:
            self.order.pop(0)

        reads = [(port, int(rng.integers(model.ENTRIES)))
                 for port in range(model.READ_PORTS) if rng.random() < READ_SHARE]
        expected = [self.map[entry] for _, entry in reads]

        # the branch asking for a checkpoint is the oldest of its group, so the copy is the
        # map before this group's writes
        allocate = None
        free = [tag for tag in range(model.CHECKPOINTS) if tag not in self.order]
        if free and rng.random() < BRANCH_SHARE:
            allocate = free[0]
            self.saved[allocate] = list(self.map)
            self.order.append(allocate)

        writes = [(int(rng.integers(model.ENTRIES)), int(rng.integers(1 << model.BITS)), port)
                  for port in range(model.WRITE_PORTS) if rng.random() < WRITE_SHARE]
        if len(writes) == 2 and writes[0][0] == writes[1][0]:
            writes = [writes[1]]
        for entry, value, _ in writes:
            self.map[entry] = value
        return reads, writes, allocate, None, expected


def run(accesses, probability, seed=1):
    """Run cycles until at least `accesses` port operations, allocates and restores."""
    if not 0 <= probability <= 1:
        raise ValueError(f"error probability {probability} out of range")
    rng = np.random.default_rng(seed)
    stage, slice_model = RenameStage(rng), Slice()
    done = errors = reads = 0
    while done < accesses:
        ports, writes, allocate, restore, expected = stage.group()
        flips = rng.random((model.READ_PORTS, model.BITS)) < probability
        data = slice_model.cycle(ports, writes, allocate, restore, flips)
        errors += sum(got != want for got, want in zip(data, expected))
        reads += len(ports)
        done += len(ports) + len(writes) + (allocate is not None) + (restore is not None)
    return {"accesses": done, "reads": reads, "errors": errors, "bound": upper_bound(errors, done)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--characterisation", type=Path,
                        help="characterisation file of a model run; its corner sets the error probability")
    parser.add_argument("--probability", type=float, help="sense error probability per read bit")
    parser.add_argument("--accesses", type=int, default=ACCESSES)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()

    if arguments.characterisation is not None:
        data = model.load_characterisation(arguments.characterisation)
        errors = model.sense_errors(data["benches"], data["corner"], data["vdd"])
        probability = max(errors[mode]["probability"] for mode in model.MODES)
        print(f"corner = {data['corner']}")
    elif arguments.probability is not None:
        probability = arguments.probability
    else:
        parser.error("give --characterisation or --probability")

    result = run(arguments.accesses, probability, arguments.seed)
    print(f"error_probability = {probability:.6g}")
    print(f"pattern_accesses = {result['accesses']}")
    print(f"pattern_reads = {result['reads']}")
    print(f"pattern_errors = {result['errors']}")
    print(f"pattern_error_bound = {result['bound']:.6g}")


if __name__ == "__main__":
    main()
