"""Model equations against known answers, and the characterisation file's checks."""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import esstash_model as model  # noqa: E402
import spice  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_characterisation.json"


def benches():
    return json.loads(CASE.read_text())["benches"]


# helpers

def test_linear_interpolates_and_extends():
    assert model.linear(2, 1, 2, 3, 6) == pytest.approx(4)
    assert model.linear(4, 1, 2, 3, 6) == pytest.approx(8)
    assert model.linear(2, 3, 6, 1, 2) == pytest.approx(4)
    assert model.linear(0, 1, 2, 3, 6) == pytest.approx(0)


def test_linear_refuses_one_abscissa():
    with pytest.raises(model.CharacterisationError):
        model.linear(1, 2, 3, 2, 4)


def test_regeneration_follows_log_law():
    # tau = 0.1 ns / ln 4; halving the split from 100 mV adds tau ln 2
    tau = 0.1 / math.log(4)
    assert model.regeneration(100, 100, 0.2, 400, 0.1) == pytest.approx(0.2)
    assert model.regeneration(400, 100, 0.2, 400, 0.1) == pytest.approx(0.1)
    assert model.regeneration(200, 100, 0.2, 400, 0.1) == pytest.approx(0.15)
    assert model.regeneration(50, 100, 0.2, 400, 0.1) == pytest.approx(0.2 + tau * math.log(2))
    assert model.regeneration(200, 400, 0.1, 100, 0.2) == pytest.approx(0.15)


def test_regeneration_takes_later_point_when_tau_negative():
    assert model.regeneration(200, 100, 0.1, 400, 0.2) == pytest.approx(0.2)
    assert model.regeneration(200, 400, 0.2, 100, 0.1) == pytest.approx(0.2)


def test_regeneration_refuses_no_split():
    with pytest.raises(model.CharacterisationError):
        model.regeneration(0, 100, 0.2, 400, 0.1)


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_of_both_orders(first, second):
    assert model.worst_delay(first, second) == 2.0
    assert model.worst_split(first, second) == 1.0


# read access

def synthetic(wlen, sense_one, sense_zero):
    figures = benches()
    figures["front"].update({
        "front_wlen_fast_ns": wlen, "front_wl_fast_ns": 0.8, "front_sae_fast_ns": 1.0,
        "front_wlen_robust_ns": wlen, "front_wl_robust_ns": 0.8, "front_sae_robust_ns": 1.2,
    })
    column = figures["column"]
    for data in ("one", "zero"):
        column[f"column_dev_{data}_early_ns"] = 0.2
        column[f"column_dev_{data}_late_ns"] = 0.4
        column[f"column_split_{data}_early_mv"] = 200.0
        column[f"column_split_{data}_late_mv"] = 400.0
        column[f"column_out_{data}_early_ns"] = 0.05
        column[f"column_out_{data}_late_ns"] = 0.05
    for timing in ("early", "late"):
        column[f"column_sense_one_{timing}_ns"] = sense_one
        column[f"column_sense_zero_{timing}_ns"] = sense_zero
    return figures


def test_enable_and_decode_stages_split_at_wlen():
    stages = model.read_stages(synthetic(0.3, 0.1, 0.1), "fast")
    assert stages["enable"] == pytest.approx(0.3)
    assert stages["decode"] == pytest.approx(0.5)
    stages = model.read_stages(synthetic(0.35, 0.1, 0.1), "robust")
    assert stages["enable"] == pytest.approx(0.35)
    assert stages["decode"] == pytest.approx(0.45)


@pytest.mark.parametrize("one, zero", [(0.15, 0.1), (0.1, 0.15)])
def test_sense_stage_takes_slower_data(one, zero):
    stages = model.read_stages(synthetic(0.3, one, zero), "fast")
    assert stages["sense"] == pytest.approx(0.15)


def test_access_sums_stages_from_pin_to_rd():
    figures = synthetic(0.3, 0.1, 0.1)
    fast = model.read_stages(figures, "fast")
    robust = model.read_stages(figures, "robust")
    assert fast["bitline"] == pytest.approx(0.2)
    assert robust["bitline"] == pytest.approx(0.4)
    assert fast["split_mv"] == pytest.approx(200)
    assert robust["split_mv"] == pytest.approx(400)
    # SAE at 1.0 ns, sense 0.1 ns and output 0.05 ns
    assert model.access_ns(fast) == pytest.approx(1.15)
    assert model.access_ns(robust) == pytest.approx(1.35)


def test_split_grows_with_development():
    figures = synthetic(0.3, 0.1, 0.1)["column"]
    assert model.split_at(figures, 0.3) == pytest.approx(300)
    figures["column_split_zero_early_mv"] = 150.0
    assert model.split_at(figures, 0.2) == pytest.approx(150)


def test_error_is_absolute_percent():
    assert model.error_pct(1.1, 1.0) == pytest.approx(10)
    assert model.error_pct(0.9, 1.0) == pytest.approx(10)
    with pytest.raises(model.CharacterisationError):
        model.error_pct(1.0, 0.0)


@pytest.mark.parametrize("fast, robust, worst", [(1.0, 1.35, "fast"), (1.15, 1.0, "robust")])
def test_read_error_takes_worse_mode(fast, robust, worst):
    figures = synthetic(0.3, 0.1, 0.1)
    reference = {"access_fast_ns": fast, "access_robust_ns": robust}
    value, errors = model.read_error(figures, reference)
    assert value == pytest.approx(errors[worst])
    assert value == pytest.approx(max(errors.values()))


# energy

def test_energy_scales_block_counts():
    figures = benches()
    for bench in figures.values():
        for key in bench:
            bench[key] = 0.0
    figures["column"]["column_bitline_pj"] = 1.0
    figures["column"]["column_precharge_pj"] = 1.5
    figures["column"]["column_sense_open_pj"] = 2.0
    figures["column"]["column_sense_loaded_pj"] = 2.5
    figures["front"]["front_decoder_pj"] = 1.0
    figures["write"]["write_driver_pj"] = 1.0
    figures["write"]["write_decoder_pj"] = 10.0
    figures["write"]["write_enable_pj"] = 3.0
    figures["checkpoint"]["checkpoint_flip_driver_pj"] = 1.0
    figures["checkpoint"]["checkpoint_flip_cells_pj"] = 2.0
    figures["front"]["front_clock_pj"] = 1.0
    figures["front"]["front_latch_toggle_pj"] = 4.0
    figures["front"]["front_latch_hold_pj"] = 0.5
    figures["front"]["front_timing_pj"] = 7.0
    blocks = model.energy_blocks(figures)
    assert blocks["read_bitlines"] == pytest.approx(36)
    # the latch nodes' recharge through the bitlines belongs to the sense amplifier
    assert blocks["sense_amplifiers"] == pytest.approx(36 * 2.5)
    assert blocks["rd_loads"] == pytest.approx(18)
    assert blocks["read_decoders"] == pytest.approx(6)
    # one write enable gate and one decoder a port, six drivers a port
    assert blocks["writes"] == pytest.approx(2 * (6 + 10 + 3))
    assert blocks["allocate"] == pytest.approx(6)
    # 24 address latches and one ALLOC latch toggle, the other 14 only see the clock
    assert blocks["capture_clock"] == pytest.approx(1 + 25 * 4 + 14 * 0.5)
    assert blocks["timing"] == pytest.approx(7)
    assert model.energy_pj(figures) == pytest.approx(36 + 90 + 18 + 6 + 38 + 6 + 108 + 7)


def test_controller_energy_estimate():
    figures = benches()
    figures["controller"].update({"controller_flop_toggle_pj": 1.0, "controller_flop_hold_pj": 0.0,
                                  "controller_gate_toggle_pj": 1.0})
    assert model.energy_blocks(figures)["controller"] == pytest.approx(20 * 0.25 + 60 * 0.25)


# sense errors under ripple

def test_ripple_levels_and_mean():
    assert model.ripple(1.0) == pytest.approx(0.06)
    assert model.ripple(3.5) == pytest.approx(-0.06)
    assert model.ripple(2.5) == pytest.approx(0.0)
    assert model.ripple(2.55) == pytest.approx(-0.03)
    assert model.window_ripple(0.0, 5.0, samples=5001) == pytest.approx(0.0, abs=1e-4)


def test_split_under_ripple_follows_window_supply():
    assert model.split_under_ripple(240, 1.2, 1.0, 0.4) == pytest.approx(240 * 1.05)
    assert model.split_under_ripple(240, 1.2, 3.0, 0.4) == pytest.approx(240 * 0.95)


@pytest.mark.parametrize("mean", [-1.0, 1.0])
def test_error_probability_known_answers(mean):
    # split one total sigma beyond the offset mean: Q(1)
    assert model.error_probability(6.0, mean, 3.0, 4.0) == pytest.approx(0.158655, rel=1e-4)
    assert model.error_probability(11.0, mean, 3.0, 4.0) == pytest.approx(0.0227501, rel=1e-4)
    assert model.log10_error_probability(11.0, mean, 3.0, 4.0) == pytest.approx(math.log10(0.0227501), rel=1e-4)


def test_error_probability_falls_with_split():
    assert model.error_probability(60, -1.11, 8.16, 0.5) < model.error_probability(30, -1.11, 8.16, 0.5)
    assert model.log10_error_probability(250, -1.11, 8.56, 0.5) < -100


@pytest.mark.parametrize("corner, sigma", [("tt", 8.16), ("ss", 8.56), ("sf", 8.56)])
def test_offset_sigma_by_corner(corner, sigma):
    assert model.offset_sigma_mv(corner) == sigma


def test_sense_errors_worst_phase_is_low_half():
    result = model.sense_errors(benches(), "ss", 1.08)
    for mode in model.MODES:
        assert result[mode]["split_ripple_mv"] < result[mode]["split_mv"]
        assert 2.4 <= result[mode]["phase_ns"] <= 5.0


# characterisation file

def test_case_file_loads():
    data = model.load_characterisation(CASE)
    assert data["corner"] == "tt"


def test_missing_file_fails(tmp_path):
    with pytest.raises(model.CharacterisationError):
        model.load_characterisation(tmp_path / "none.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(CASE.read_text()[:200])
    with pytest.raises(model.CharacterisationError):
        model.load_characterisation(path)


@pytest.mark.parametrize("bench, key, value", [
    ("front", "front_sae_fast_ns", None),
    ("column", "column_sense_one_early_ns", "0.1"),
    ("column", "column_split_zero_late_mv", float("nan")),
    ("write", "write_driver_pj", True),
])
def test_bad_figure_fails(tmp_path, bench, key, value):
    data = json.loads(CASE.read_text())
    if value is None:
        del data["benches"][bench][key]
    else:
        data["benches"][bench][key] = value
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.CharacterisationError):
        model.load_characterisation(path)


def test_missing_reference_fails(tmp_path):
    data = json.loads(CASE.read_text())
    del data["reference"]["access_fast_ns"]
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.CharacterisationError):
        model.load_characterisation(path)


# deck handling

def test_expand_keeps_ngspice_variables():
    text = spice.expand(".include $ROOT/x.spice\necho $&value", {"ROOT": "/r"})
    assert text == ".include /r/x.spice\necho $&value"


def test_expand_refuses_unknown_name():
    with pytest.raises(spice.SimulationError):
        spice.expand(".include $ELSEWHERE/x", {"ROOT": "/r"})


def test_figures_parse_and_skip_text():
    log = "split_mv = 250.5\nnote = yes\naccess_ns = 1.2e0\n  bl1 = -3\naccess_ns = 1.5\n"
    assert spice.parse_figures(log) == {"split_mv": [250.5], "access_ns": [1.2, 1.5], "bl1": [-3.0]}


def test_parameters_follow_the_title():
    deck = "* title\nV1 a 0 {width}\n.end\n"
    lines = spice.with_parameters(deck, {"width": 2.5e-10, "delay": 1e-9}).splitlines()
    assert lines[0] == "* title"
    assert lines[1] == ".param delay=1e-09 width=2.5e-10"
    assert spice.with_parameters(deck, {}) == deck


@pytest.mark.parametrize("name, parameter, key", [
    ("column", "wlen_width", "front_wlen_width_ns"), ("column", "sae_width", "front_sae_width_ns"),
    ("write", "wwen_width", "front_wwen_width_ns")])
def test_bench_parameters_come_from_the_front_bench_in_seconds(name, parameter, key):
    front = dict(benches()["front"])
    front[key] = 0.42
    assert model.bench_parameters(name, front)[parameter] == pytest.approx(0.42e-9)
    assert model.bench_parameters("checkpoint", front) == {}


@pytest.mark.parametrize("value", [0.0, -0.1, float("nan"), "0.3"])
def test_bench_parameter_must_be_a_time(value):
    front = dict(benches()["front"])
    front["front_sae_width_ns"] = value
    with pytest.raises(model.CharacterisationError):
        model.bench_parameters("column", front)


def test_run_without_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "characterise.py")],
                            cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert result.returncode != 0


def test_sense_error_table_has_every_phase_of_both_modes():
    rows = model.sense_error_table(benches(), "tt", 1.2)
    assert len(rows) == 2 * 50
    fast = [row for row in rows if row["mode"] == "fast"]
    assert min(row["split_mv"] for row in fast) == pytest.approx(
        model.sense_errors(benches(), "tt", 1.2)["fast"]["split_ripple_mv"])


@pytest.mark.parametrize("one, zero", [(150.0, 200.0), (200.0, 150.0)])
def test_split_takes_smaller_data(one, zero):
    figures = synthetic(0.3, 0.1, 0.1)["column"]
    figures["column_split_one_early_mv"] = one
    figures["column_split_zero_early_mv"] = zero
    assert model.split_at(figures, 0.2) == pytest.approx(150)


@pytest.mark.parametrize("one, zero", [(0.08, 0.05), (0.05, 0.08)])
def test_output_stage_takes_slower_data(one, zero):
    figures = synthetic(0.3, 0.1, 0.1)
    for timing in ("early", "late"):
        figures["column"][f"column_out_one_{timing}_ns"] = one
        figures["column"][f"column_out_zero_{timing}_ns"] = zero
    assert model.read_stages(figures, "fast")["output"] == pytest.approx(0.08)


# ngspice runs

@pytest.fixture
def signoff_paths(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return tmp_path


DIVIDER = """* divider
.include $SIGNOFF_HEADER
V1 a 0 {vdd}
R1 a b 1k
R2 b 0 1k
.control
op
let half = v(b)
echo "half_v = $&half"
.endc
.end
"""


def test_deck_figures_come_back(signoff_paths):
    figures = spice.run_deck("divider", signoff_paths / "run", text=DIVIDER, expect=["half_v"])
    assert figures["half_v"] == pytest.approx(0.6)


TWICE = DIVIDER.replace('echo "half_v = $&half"', 'echo "half_v = $&half"\nlet less = half - 0.2\necho "half_v = $&less"')


@pytest.mark.parametrize("pick, expected", [(None, 0.4), (max, 0.6), (min, 0.4)])
def test_repeated_figure_takes_last_or_worst(signoff_paths, pick, expected):
    worst = {"half_v": pick} if pick else None
    figures = spice.run_deck("twice", signoff_paths / "run", text=TWICE, expect=["half_v"], worst=worst)
    assert figures["half_v"] == pytest.approx(expected)


def test_parameters_reach_the_deck(signoff_paths):
    deck = DIVIDER.replace("R2 b 0 1k", "R2 b 0 {rlow}")
    figures = spice.run_deck("divider", signoff_paths / "run", text=deck, expect=["half_v"],
                             parameters={"rlow": 3e3})
    assert figures["half_v"] == pytest.approx(0.9)


def test_missing_measure_fails(signoff_paths):
    with pytest.raises(spice.SimulationError):
        spice.run_deck("divider", signoff_paths / "run", text=DIVIDER, expect=["half_v", "gain_db"])


def test_broken_deck_fails(signoff_paths):
    broken = DIVIDER.replace("R2 b 0 1k", "R2 b 0 1k\nXmissing b 0 nosuchcell")
    with pytest.raises(spice.SimulationError):
        spice.run_deck("broken", signoff_paths / "run", text=broken, expect=["half_v"])
