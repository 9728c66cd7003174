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
    # read-side inputs: valid from 0.3 ns before CLK rises until that edge; write inputs:
    # valid from 0.3 ns before CLK falls until 0.25 ns before the next rising edge
    gen_stimulus.write_vec(bench, tmp_path / "bench.vec")
    rows = load(tmp_path / "bench.vec")
    time = gen_stimulus.FIRST_EDGE
    for period, values in bench["cycles"]:
        bits = gen_stimulus.expand(values)
        fall = time + period / 2
        windows = (("rising", time - 0.3e-9, time), ("falling", fall - 0.3e-9, time + period - 0.25e-9))
        for group, start, stop in windows:
            for signal in bench[group]:
                for inside in (start + 0.02e-9, (start + stop) / 2, stop - 0.02e-9):
                    assert level_at(rows, signal, inside) == bits[signal], (signal, inside)
                assert level_at(rows, signal, start - 0.05e-9) == 1 - bits[signal], (signal, start)
                assert level_at(rows, signal, stop + 0.02e-9) == 1 - bits[signal], (signal, stop)
        assert level_at(rows, "clk", time + 0.1e-9) == 1
        assert level_at(rows, "clk", fall + 0.1e-9) == 0
        time += period


def test_read_sequence_restores_then_reads_the_restored_entry():
    cycles = [values for _, values in gen_stimulus.READ["cycles"]]
    restores = [k for k, values in enumerate(cycles) if values["rs"] is not None]
    assert restores == [4]
    assert cycles[4]["re0"] == cycles[4]["re1"] == 0
    assert cycles[5]["re0"] == 1 and cycles[5]["ra0"] == 15
    # port 0's address switches all four bits into every read
    for previous, values in zip(cycles, cycles[1:]):
        if values["re0"]:
            assert previous["ra0"] ^ values["ra0"] == 15


def test_checkpoint_sequence_changes_the_cell_every_step():
    cycles = [(period, gen_stimulus.expand(values)) for period, values in gen_stimulus.checkpoint_cycles()]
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
