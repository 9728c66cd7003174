"""Long-pattern model: rename rules, slice behaviour, error injection and the rate bound."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import patterns  # noqa: E402


def test_bound_for_no_errors_is_three_over_n():
    assert patterns.upper_bound(0, 1_000_000) == pytest.approx(3e-6, rel=0.01)


def test_bound_for_some_errors():
    # Poisson 95 % upper limit of 5 counts is 10.51
    assert patterns.upper_bound(5, 100_000) == pytest.approx(10.51e-5, rel=0.01)
    assert patterns.upper_bound(5, 100_000) > patterns.upper_bound(0, 100_000)


def test_clean_run_has_no_errors():
    result = patterns.run(20_000, 0.0, seed=3)
    assert result["errors"] == 0
    assert result["accesses"] >= 20_000


def test_certain_errors_hit_every_read():
    result = patterns.run(5_000, 1.0, seed=3)
    assert result["errors"] == result["reads"] > 0


def test_injected_rate_is_seen():
    # each read has six bits, so a read fails with about 6 p
    result = patterns.run(100_000, 1e-3, seed=5)
    expected = 6e-3 * result["reads"]
    assert abs(result["errors"] - expected) < 5 * np.sqrt(expected)


def test_probability_out_of_range_fails():
    with pytest.raises(ValueError):
        patterns.run(10, 1.5)


def test_slice_reads_map_before_writes_and_port_one_wins():
    slice_model = patterns.Slice()
    clean = np.zeros((6, 6), dtype=bool)
    slice_model.cycle([], [(3, 5, 0)], None, None, clean)
    data = slice_model.cycle([(0, 3)], [(3, 9, 0), (3, 12, 1)], None, None, clean)
    assert data == [5]
    assert slice_model.cycle([(0, 3)], [], None, None, clean) == [12]


def test_slice_allocate_snapshots_before_writes_and_restore_reads_nothing():
    slice_model = patterns.Slice()
    clean = np.zeros((6, 6), dtype=bool)
    slice_model.cycle([], [(7, 33, 0)], None, None, clean)
    slice_model.cycle([], [(7, 44, 1)], 2, None, clean)
    assert slice_model.cycle([(0, 7)], [], None, None, clean) == [44]
    assert slice_model.cycle([(0, 7)], [(7, 1, 0)], None, 2, clean) == []
    assert slice_model.cycle([(0, 7)], [], None, None, clean) == [33]


def test_rename_stage_rules():
    stage = patterns.RenameStage(np.random.default_rng(11))
    seen_restore = seen_allocate = False
    for _ in range(5_000):
        before = list(stage.map)
        reads, writes, allocate, restore, expected = stage.group()
        if restore is not None:
            seen_restore = True
            assert reads == [] and writes == [] and allocate is None
            assert restore not in stage.order
        else:
            assert expected == [before[entry] for _, entry in reads]
            entries = [entry for entry, _, _ in writes]
            assert len(entries) == len(set(entries))
        if allocate is not None:
            seen_allocate = True
            assert stage.saved[allocate] == before
        assert len(set(stage.order)) == len(stage.order) <= 4
    assert seen_restore and seen_allocate
