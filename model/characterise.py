#!/usr/bin/env python3
"""Characterise the Esstash model at one corner and print its figures for signoff."""

import csv
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import esstash_model as model  # noqa: E402
import patterns  # noqa: E402
import spice  # noqa: E402


def environment():
    try:
        return {
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
        }
    except (KeyError, ValueError) as error:
        raise spice.SimulationError(f"signoff environment incomplete: {error}") from None


def say(name, value):
    text = f"{value:d}" if isinstance(value, int) else f"{value:.6g}"
    print(f"{name} = {text}", flush=True)


def main():
    run = environment()
    folder = run["folder"]
    started = time.process_time()

    # block benches, the front bench first because the others replay its edges, then the
    # transistor read, whose worst read in each mode is the reference
    benches = {}
    for name, keys in model.BENCH_KEYS.items():
        parameters = model.bench_parameters(name, benches.get("front", {}))
        benches[name] = spice.run_deck(name, folder, expect=keys, parameters=parameters)
    reference = spice.run_deck("read", folder, text=spice.read_deck_text(),
                               expect=model.READ_KEYS + ["read_errors"],
                               worst={"access_fast_ns": max, "access_robust_ns": max})
    if benches["column"]["column_hold_errors"] != 0:
        raise spice.SimulationError("column bench: RD lost its value in a hold cycle")
    if reference["read_errors"] != 0:
        raise spice.SimulationError(f"transistor read gave {reference['read_errors']:g} errors")

    path = folder / "characterisation.json"
    model.save_characterisation(path, run["corner"], run["vdd"], run["temp"], benches, reference)
    data = model.load_characterisation(path)
    benches = data["benches"]

    # read access
    for mode in model.MODES:
        stages = model.read_stages(benches, mode)
        for stage in model.STAGES:
            say(f"{stage}_{mode}_ns", stages[stage])
        say(f"split_{mode}_mv", stages["split_mv"])
        say(f"access_{mode}_ns", model.access_ns(stages))
        say(f"transistor_access_{mode}_ns", data["reference"][f"access_{mode}_ns"])
    worst, errors = model.read_error(benches, data["reference"])
    for mode in model.MODES:
        say(f"read_error_{mode}_pct", errors[mode])
    say("read_error_pct", worst)
    say("transistor_split_fast_mv", data["reference"]["split_sae_fast_mv"])

    # energy of one fast cycle, all ports and one allocate
    blocks = model.energy_blocks(benches)
    for block, value in blocks.items():
        say(f"energy_{block}_pj", value)
    say("energy_pj", sum(blocks.values()))

    # sense errors at the worst ripple phase
    errors = model.sense_errors(benches, run["corner"], run["vdd"])
    table = model.sense_error_table(benches, run["corner"], run["vdd"])
    with open(folder / "sense_errors.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(table[0]))
        writer.writeheader()
        writer.writerows(table)
    say("noise_bitline_mv", benches["noise"]["noise_bitline_mv"])
    say("offset_sigma_mv", model.offset_sigma_mv(run["corner"]))
    for mode in model.MODES:
        say(f"split_ripple_{mode}_mv", errors[mode]["split_ripple_mv"])
        say(f"ripple_phase_{mode}_ns", errors[mode]["phase_ns"])
        say(f"sense_error_log10_{mode}", errors[mode]["log10_probability"])

    # long random pattern with the corner's error probability
    probability = max(errors[mode]["probability"] for mode in model.MODES)
    result = patterns.run(patterns.ACCESSES, probability, seed=1)
    say("pattern_accesses", result["accesses"])
    say("pattern_errors", result["errors"])
    say("pattern_error_bound", result["bound"])

    say("model_cpu_s", time.process_time() - started + spice.child_cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, model.CharacterisationError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
