"""Stimulus files of the read, write and checkpoint benches."""

import filecmp
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
import gen_stimulus  # noqa: E402


def load(path):
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("*")]
    signals = Path(path).read_text().splitlines()[0].split("columns: time ")[1].split()
    rows = []
    for line in lines:
        time, *levels = line.split()
        rows.append((float(time), {s: int(v[0]) for s, v in zip(signals, levels)}))
    return rows


def level_at(rows, signal, time):
    value = rows[0][1][signal]
    for when, levels in rows:
        if when > time + 1e-15:
            break
        value = levels[signal]
    return value


def test_committed_files_are_reproduced(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "tests" / "gen_stimulus.py"), "--out", str(tmp_path)],
                   check=True)
    for name in ("read", "write", "checkpoint"):
        assert filecmp.cmp(tmp_path / f"{name}.vec", ROOT / "tests" / "cases" / f"{name}.vec",
                           shallow=False), name


@pytest.mark.parametrize("name,bench", [("read", gen_stimulus.READ), ("write", gen_stimulus.WRITE),
                                        ("checkpoint", gen_stimulus.CHECKPOINT)])
def test_inputs_valid_only_in_their_window(tmp_path, name, bench):
    gen_stimulus.write_vec(bench, tmp_path / "bench.vec")
    rows = load(tmp_path / "bench.vec")
    time = gen_stimulus.FIRST_EDGE
    for period, values in bench["cycles"]:
        bits = gen_stimulus.expand(values)
        for group, edge in (("rising", time), ("falling", time + period / 2)):
            for signal in bench[group]:
                inside = level_at(rows, signal, edge - 0.15e-9)
                assert inside == bits[signal], (signal, edge)
                assert level_at(rows, signal, edge - 0.35e-9) == 1 - inside, (signal, edge)
                assert level_at(rows, signal, edge + 0.05e-9) == 1 - inside, (signal, edge)
        assert level_at(rows, "clk", time + 0.1e-9) == 1
        assert level_at(rows, "clk", time + period / 2 + 0.1e-9) == 0
        time += period


def test_checkpoint_sequence_changes_the_cell_every_step():
    cycles = gen_stimulus.checkpoint_cycles()
    main, checkpoints = 1, [0, 1, 0, 1]
    for _, values in cycles:
        allocs = [k for k in range(4) if values[f"al{k}"]]
        restores = [k for k in range(4) if values[f"rs{k}"]]
        assert len(allocs) + len(restores) <= 1
        for k in allocs:
            assert checkpoints[k] != main
            checkpoints[k] = main
        for k in restores:
            assert checkpoints[k] != main
            main = checkpoints[k]
    used = [(k, kind) for _, values in cycles for kind in ("al", "rs") for k in range(4)
            if values[f"{kind}{k}"]]
    assert sorted({k for k, kind in used if kind == "al"}) == [0, 1, 2, 3]
    assert sorted({k for k, kind in used if kind == "rs"}) == [0, 1, 2, 3]
