"""Esstash behavioural model: read access, cycle energy and sense-error probability."""

import json
import math
from pathlib import Path

import numpy as np
from scipy.stats import norm

# slice organisation
ENTRIES = 16
BITS = 6
READ_PORTS = 6
WRITE_PORTS = 2
CHECKPOINTS = 4
LATCHES = 39

# Every data input toggles in the energy cycle: the 24 read-address latches and the ALLOC
# latch of the checkpoint allocated each count the mean of a rising and a falling input.
# RE, MODE, RESTORE and the other ALLOC latches hold. WA and WD are not captured; their
# pins switch the write decoders' address inverters and the write drivers' data inverters,
# which the write bench counts.
TOGGLING_LATCHES = READ_PORTS * 4 + 1

# Controller size is an estimate: about 80 kit cells, of which the checkpoint valid bits,
# the age matrix and the registered write enables make 20 flip-flops. A quarter of its
# flip-flops and gates switch in a cycle.
CONTROLLER_FLOPS = 20
CONTROLLER_GATES = 60
CONTROLLER_ACTIVITY = 0.25

# Sense amplifier offset from the sa_offset bench (40 fixed seeds): sigma 8.16 mV
# at tt and 8.56 mV at ss, nominal offset -1.11 mV at its worse RD preset. Corners
# without their own run take the larger sigma.
OFFSET_SIGMA_MV = {"tt": 8.16, "ss": 8.56}
OFFSET_SIGMA_OTHER_MV = 8.56
OFFSET_MEAN_MV = -1.11

# supply ripple at the slice pins
RIPPLE_VPP = 0.12
RIPPLE_PERIOD_NS = 5.0
RIPPLE_EDGE_NS = 0.2
RIPPLE_STEP_NS = 0.1

MODES = ("fast", "robust")
STAGES = ("enable", "decode", "bitline", "sense", "output")

FRONT_KEYS = [
    "front_wlen_fast_ns", "front_wl_fast_ns", "front_sae_fast_ns",
    "front_wlen_robust_ns", "front_wl_robust_ns", "front_sae_robust_ns",
    "front_wlen_width_ns", "front_sae_after_wlen_ns", "front_pchb_end_after_wlen_ns",
    "front_sae_width_ns", "front_wwen_delay_ns", "front_wwen_width_ns",
    "front_clock_pj", "front_latch_toggle_pj", "front_latch_hold_pj", "front_timing_pj",
    "front_decoder_pj",
]
COLUMN_KEYS = [
    f"column_{quantity}_{data}_{timing}_{unit}"
    for quantity, unit in (("dev", "ns"), ("split", "mv"), ("sense", "ns"), ("out", "ns"))
    for data in ("one", "zero") for timing in ("early", "late")
] + ["column_precharge_pj", "column_bitline_pj", "column_sense_loaded_pj", "column_sense_open_pj",
      "column_hold_errors"]
WRITE_KEYS = ["write_one_ns", "write_zero_ns", "write_driver_pj", "write_enable_pj", "write_cell_pj",
              "write_decoder_pj"]
CHECKPOINT_KEYS = ["checkpoint_line_ns", "checkpoint_copy_ns",
                   "checkpoint_flip_driver_pj", "checkpoint_flip_cells_pj"]
CONTROLLER_KEYS = ["controller_flop_toggle_pj", "controller_flop_hold_pj", "controller_gate_toggle_pj"]
NOISE_KEYS = ["noise_bitline_mv"]
READ_KEYS = ["access_fast_ns", "access_robust_ns", "split_sae_fast_mv"]
BENCH_KEYS = {
    "front": FRONT_KEYS, "column": COLUMN_KEYS, "write": WRITE_KEYS,
    "checkpoint": CHECKPOINT_KEYS, "controller": CONTROLLER_KEYS, "noise": NOISE_KEYS,
}

# The column and write benches replay the timing block's edges at the corner, as the
# front bench measured them (deck parameter: front figure, in ns).
BENCH_PARAMETERS = {
    "column": {"wlen_width": "front_wlen_width_ns", "sae_delay": "front_sae_after_wlen_ns",
               "sae_width": "front_sae_width_ns", "pchb_end": "front_pchb_end_after_wlen_ns"},
    "write": {"wwen_delay": "front_wwen_delay_ns", "wwen_width": "front_wwen_width_ns"},
}


def bench_parameters(name, front):
    """Deck parameters (in seconds) of a bench, from the front bench's figures."""
    result = {}
    for parameter, key in BENCH_PARAMETERS.get(name, {}).items():
        value = front[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise CharacterisationError(f"front bench gave {key} = {value!r}, not a time")
        result[parameter] = value * 1e-9
    return result


class CharacterisationError(ValueError):
    pass


# characterisation file

def save_characterisation(path, corner, vdd, temp, benches, reference):
    data = {"corner": corner, "vdd": vdd, "temp": temp, "benches": benches, "reference": reference}
    Path(path).write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")


def load_characterisation(path):
    """Read and check a characterisation file; every figure the model uses must be a finite number."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"{path}: no characterisation file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CharacterisationError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise CharacterisationError(f"{path}: not a characterisation")
    for key in ("corner", "vdd", "temp", "benches", "reference"):
        if key not in data:
            raise CharacterisationError(f"{path}: no '{key}'")
    _check_number(data["vdd"], f"{path}: vdd")
    _check_number(data["temp"], f"{path}: temp")
    if data["vdd"] <= 0:
        raise CharacterisationError(f"{path}: vdd {data['vdd']} is not a supply")
    for bench, keys in BENCH_KEYS.items():
        figures = data["benches"].get(bench) if isinstance(data["benches"], dict) else None
        if not isinstance(figures, dict):
            raise CharacterisationError(f"{path}: no figures of bench {bench}")
        for key in keys:
            if key not in figures:
                raise CharacterisationError(f"{path}: bench {bench} lacks {key}")
            _check_number(figures[key], f"{path}: {bench}.{key}")
    if not isinstance(data["reference"], dict):
        raise CharacterisationError(f"{path}: no reference read")
    for key in READ_KEYS:
        if key not in data["reference"]:
            raise CharacterisationError(f"{path}: reference read lacks {key}")
        _check_number(data["reference"][key], f"{path}: reference.{key}")
    return data


def _check_number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CharacterisationError(f"{name} is not a finite number: {value!r}")


# helpers

def worst_delay(*values):
    return max(values)


def worst_split(*values):
    return min(values)


def linear(x, x1, y1, x2, y2):
    """Straight line through two points, extended beyond them."""
    if x1 == x2:
        raise CharacterisationError("two characterisation points at the same abscissa")
    return y1 + (y2 - y1) * (x - x1) / (x2 - x1)


def regeneration(split, split1, time1, split2, time2):
    """Latch delay t = t1 + tau ln(split1 / split) through two points; the later of them if tau comes out negative."""
    if min(split, split1, split2) <= 0:
        raise CharacterisationError("a sense split of zero or less has no regeneration time")
    if split1 == split2:
        return max(time1, time2)
    tau = (time1 - time2) / math.log(split2 / split1)
    if tau <= 0:
        return max(time1, time2)
    return time1 + tau * math.log(split1 / split)


# read access

def column_points(figures, quantity):
    """Early and late points of a column figure, worst of read 1 and read 0 at each."""
    pick = worst_split if quantity == "split" else worst_delay
    points = []
    for timing in ("early", "late"):
        unit = "mv" if quantity == "split" else "ns"
        points.append(pick(figures[f"column_{quantity}_one_{timing}_{unit}"],
                           figures[f"column_{quantity}_zero_{timing}_{unit}"]))
    return points


def split_at(figures, development_ns):
    """Bitline split after development_ns from the wordline at 50 % to SAE at 50 %."""
    dev = [worst_delay(figures[f"column_dev_one_{t}_ns"], figures[f"column_dev_zero_{t}_ns"])
           for t in ("early", "late")]
    split = column_points(figures, "split")
    return linear(development_ns, dev[0], split[0], dev[1], split[1])


def read_stages(benches, mode):
    """Stage delays (ns) of one read from the CLK pin to RD, and the split at SAE (mV)."""
    front, column = benches["front"], benches["column"]
    enable = front[f"front_wlen_{mode}_ns"]
    wordline = front[f"front_wl_{mode}_ns"]
    sae = front[f"front_sae_{mode}_ns"]
    split = split_at(column, sae - wordline)
    splits = column_points(column, "split")
    senses = column_points(column, "sense")
    outputs = column_points(column, "out")
    return {
        "enable": enable,
        "decode": wordline - enable,
        "bitline": sae - wordline,
        "sense": regeneration(split, splits[0], senses[0], splits[1], senses[1]),
        "output": regeneration(split, splits[0], outputs[0], splits[1], outputs[1]),
        "split_mv": split,
    }


def access_ns(stages):
    return sum(stages[name] for name in STAGES)


def error_pct(model, reference):
    if reference <= 0:
        raise CharacterisationError(f"reference read access {reference} ns is not a time")
    return 100.0 * abs(model - reference) / reference


def read_error(benches, reference):
    """Worse of the fast and robust modes' errors against the transistor read."""
    errors = {mode: error_pct(access_ns(read_stages(benches, mode)), reference[f"access_{mode}_ns"])
              for mode in MODES}
    return worst_delay(*errors.values()), errors


# energy of one fast cycle: six reads of six bits, two writes of six bits, one allocate

def energy_blocks(benches):
    """Block energies (pJ) of one fast cycle with every data input and every RD toggling.

    A sense amplifier's latch nodes recharge from its bitlines through the isolation
    devices, so what a column's precharge draws beyond a bare column's is the sense
    amplifier's, not the bitlines'.
    """
    front, column = benches["front"], benches["column"]
    write, checkpoint, controller = benches["write"], benches["checkpoint"], benches["controller"]
    reads = READ_PORTS * BITS
    flops = CONTROLLER_ACTIVITY * controller["controller_flop_toggle_pj"] + \
        (1 - CONTROLLER_ACTIVITY) * controller["controller_flop_hold_pj"]
    return {
        "capture_clock": front["front_clock_pj"] + TOGGLING_LATCHES * front["front_latch_toggle_pj"]
        + (LATCHES - TOGGLING_LATCHES) * front["front_latch_hold_pj"],
        "read_bitlines": reads * column["column_bitline_pj"],
        "sense_amplifiers": reads * (column["column_sense_open_pj"] + column["column_precharge_pj"]
                                     - column["column_bitline_pj"]),
        "rd_loads": reads * (column["column_sense_loaded_pj"] - column["column_sense_open_pj"]),
        "read_decoders": READ_PORTS * front["front_decoder_pj"],
        "writes": WRITE_PORTS * (BITS * (write["write_driver_pj"] + write["write_cell_pj"])
                                 + write["write_decoder_pj"] + write["write_enable_pj"]),
        "allocate": 2 * (checkpoint["checkpoint_flip_driver_pj"] + checkpoint["checkpoint_flip_cells_pj"]),
        "timing": front["front_timing_pj"],
        "controller": CONTROLLER_FLOPS * flops
        + CONTROLLER_GATES * CONTROLLER_ACTIVITY * controller["controller_gate_toggle_pj"],
    }


def energy_pj(benches):
    return sum(energy_blocks(benches).values())


# sense errors under ripple

def offset_sigma_mv(corner):
    return OFFSET_SIGMA_MV.get(corner, OFFSET_SIGMA_OTHER_MV)


def ripple(t_ns, vpp=RIPPLE_VPP, period_ns=RIPPLE_PERIOD_NS, edge_ns=RIPPLE_EDGE_NS):
    """Square ripple (V) about the supply: high half first, linear edges centred on the half periods."""
    t = np.mod(np.asarray(t_ns, dtype=float), period_ns)
    half = period_ns / 2
    amplitude = vpp / 2
    level = np.where(t < half, amplitude, -amplitude)
    for centre, sign in ((0.0, 1.0), (half, -1.0), (period_ns, 1.0)):
        near = np.abs(t - centre) < edge_ns / 2
        level = np.where(near, sign * amplitude * 2 * (t - centre) / edge_ns, level)
    return level


def window_ripple(phase_ns, window_ns, samples=200, **shape):
    """Mean ripple (V) over a development window that opens at phase_ns."""
    t = phase_ns + np.linspace(0.0, window_ns, samples)
    return float(np.mean(ripple(t, **shape)))


def split_under_ripple(split_mv, vdd, phase_ns, window_ns, **shape):
    """The replica trips at a fixed share of the supply, so the split scales with the supply
    averaged over the development window."""
    return split_mv * (1 + window_ripple(phase_ns, window_ns, **shape) / vdd)


def error_probability(split_mv, offset_mean_mv, offset_sigma_mv, noise_sigma_mv):
    sigma = math.hypot(offset_sigma_mv, noise_sigma_mv)
    return float(norm.sf((split_mv - abs(offset_mean_mv)) / sigma))


def log10_error_probability(split_mv, offset_mean_mv, offset_sigma_mv, noise_sigma_mv):
    sigma = math.hypot(offset_sigma_mv, noise_sigma_mv)
    return float(norm.logsf((split_mv - abs(offset_mean_mv)) / sigma) / math.log(10))


def sense_error_table(benches, corner, vdd):
    """Split and error probability of each mode at every ripple phase, 0.1 ns apart."""
    noise = benches["noise"]["noise_bitline_mv"]
    sigma = offset_sigma_mv(corner)
    rows = []
    for mode in MODES:
        stages = read_stages(benches, mode)
        for phase in np.arange(0.0, RIPPLE_PERIOD_NS, RIPPLE_STEP_NS):
            split = split_under_ripple(stages["split_mv"], vdd, phase, stages["bitline"])
            rows.append({
                "mode": mode,
                "phase_ns": round(float(phase), 3),
                "split_mv": split,
                "probability": error_probability(split, OFFSET_MEAN_MV, sigma, noise),
                "log10_probability": log10_error_probability(split, OFFSET_MEAN_MV, sigma, noise),
            })
    return rows


def sense_errors(benches, corner, vdd):
    """Worst ripple phase of each mode: split, error probability and its log10."""
    rows = sense_error_table(benches, corner, vdd)
    result = {}
    for mode in MODES:
        own = [row for row in rows if row["mode"] == mode]
        worst = min(own, key=lambda row: row["split_mv"])
        result[mode] = {
            "split_mv": read_stages(benches, mode)["split_mv"],
            "split_ripple_mv": worst["split_mv"],
            "phase_ns": worst["phase_ns"],
            "probability": worst["probability"],
            "log10_probability": worst["log10_probability"],
        }
    return result
