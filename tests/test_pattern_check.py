"""Tests of the pattern checker on samples made from the expected file."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pattern_check  # noqa: E402

EXPECTED = ROOT / "tests" / "cases" / "pattern_expected.csv"
VDD = 1.08


def ideal_samples(kind):
    """Sample lines that match the expected file. Bits that are not checkable sit at
    mid-rail, which the checker must ignore."""
    lines = []
    for line in EXPECTED.read_text().splitlines():
        fields = line.split(",")
        if fields[0] != kind:
            continue
        cycle, port, entry, value, check = fields[1], fields[2], fields[3], fields[6], fields[7]
        index = port if kind == "rd" else entry
        for bit in range(6):
            position = 5 - bit
            if check[position] == "1":
                volts = 0.97 * VDD if value[position] == "1" else 0.02 * VDD
            elif kind == "map" and not (entry == "15" or bit == 5):
                continue
            else:
                volts = 0.5 * VDD
            lines.append(f"{cycle} {index} {bit} {volts:.4f}")
    return lines


def write(folder, rd_lines, map_lines):
    (folder / "rd_samples.txt").write_text("\n".join(rd_lines) + "\n")
    (folder / "map_samples.txt").write_text("\n".join(map_lines) + "\n")


def run(folder, capsys, vdd=VDD):
    code = pattern_check.main(["--vdd", str(vdd), "--dir", str(folder),
                               "--expected", str(EXPECTED)])
    out, err = capsys.readouterr()
    return code, out, err


def checked_line(lines, value):
    """Index of the first sample line at a checkable bit holding value."""
    volts = f"{0.97 * VDD:.4f}" if value == "1" else f"{0.02 * VDD:.4f}"
    return next(i for i, line in enumerate(lines) if line.endswith(" " + volts))


def test_known_answer_passes(tmp_path, capsys):
    write(tmp_path, ideal_samples("rd"), ideal_samples("map"))
    code, out, _ = run(tmp_path, capsys)
    assert code == 0
    assert out.strip() == "errors = 0"


def test_one_flipped_rd_bit(tmp_path, capsys):
    rd = ideal_samples("rd")
    i = checked_line(rd, "1")
    cycle, port, bit, _ = rd[i].split()
    rd[i] = f"{cycle} {port} {bit} {0.02 * VDD:.4f}"
    write(tmp_path, rd, ideal_samples("map"))
    code, out, err = run(tmp_path, capsys)
    assert code == 0
    assert out.strip() == "errors = 1"
    assert f"cycle {cycle} port {port} bit {bit}" in err


def test_one_flipped_restored_cell(tmp_path, capsys):
    cells = ideal_samples("map")
    i = checked_line(cells, "0")
    cycle, entry, bit, _ = cells[i].split()
    cells[i] = f"{cycle} {entry} {bit} {0.97 * VDD:.4f}"
    write(tmp_path, ideal_samples("rd"), cells)
    code, out, err = run(tmp_path, capsys)
    assert out.strip() == "errors = 1"
    assert f"map cycle {cycle} entry {entry} bit {bit}" in err


@pytest.mark.parametrize("fraction, errors", [(0.5, 1), (0.69, 1), (0.71, 0)])
def test_threshold_at_high_level(tmp_path, capsys, fraction, errors):
    rd = ideal_samples("rd")
    i = checked_line(rd, "1")
    cycle, port, bit, _ = rd[i].split()
    rd[i] = f"{cycle} {port} {bit} {fraction * VDD:.4f}"
    write(tmp_path, rd, ideal_samples("map"))
    code, out, err = run(tmp_path, capsys)
    assert out.strip() == f"errors = {errors}"
    if errors:
        assert "mid-rail" in err


@pytest.mark.parametrize("fraction, errors", [(0.31, 1), (0.29, 0)])
def test_threshold_at_low_level(tmp_path, capsys, fraction, errors):
    rd = ideal_samples("rd")
    i = checked_line(rd, "0")
    cycle, port, bit, _ = rd[i].split()
    rd[i] = f"{cycle} {port} {bit} {fraction * VDD:.4f}"
    write(tmp_path, rd, ideal_samples("map"))
    _, out, _ = run(tmp_path, capsys)
    assert out.strip() == f"errors = {errors}"


def test_threshold_follows_vdd(tmp_path, capsys):
    write(tmp_path, ideal_samples("rd"), ideal_samples("map"))
    _, out, _ = run(tmp_path, capsys, vdd=2 * VDD)
    assert int(out.split("=")[1]) > 10


def fails(tmp_path, capsys):
    code, out, err = run(tmp_path, capsys)
    assert code != 0
    assert "errors =" not in out
    assert err
    return err


def test_missing_rd_file(tmp_path, capsys):
    write(tmp_path, ideal_samples("rd"), ideal_samples("map"))
    (tmp_path / "rd_samples.txt").unlink()
    fails(tmp_path, capsys)


def test_missing_map_file(tmp_path, capsys):
    write(tmp_path, ideal_samples("rd"), ideal_samples("map"))
    (tmp_path / "map_samples.txt").unlink()
    fails(tmp_path, capsys)


def test_empty_file(tmp_path, capsys):
    write(tmp_path, [], ideal_samples("map"))
    fails(tmp_path, capsys)


@pytest.mark.parametrize("bad", ["garbage", "5 0 1", "5 0 1 0.9 7", "5 zero 1 0.9",
                                 "5 0 1 nan", "5 6 1 0.9", "5 0 6 0.9"])
def test_garbled_line(tmp_path, capsys, bad):
    rd = ideal_samples("rd")
    rd.insert(10, bad)
    write(tmp_path, rd, ideal_samples("map"))
    fails(tmp_path, capsys)


def test_repeated_sample(tmp_path, capsys):
    rd = ideal_samples("rd")
    rd.append(rd[0])
    write(tmp_path, rd, ideal_samples("map"))
    fails(tmp_path, capsys)


def test_missing_cycle(tmp_path, capsys):
    rd = [line for line in ideal_samples("rd") if line.split()[0] != "10"]
    write(tmp_path, rd, ideal_samples("map"))
    assert "cycle 10" in fails(tmp_path, capsys)


def test_missing_port(tmp_path, capsys):
    rd = [line for line in ideal_samples("rd") if line.split()[1] != "4"]
    write(tmp_path, rd, ideal_samples("map"))
    assert "port 4" in fails(tmp_path, capsys)


def test_missing_restore_cycle(tmp_path, capsys):
    cells = ideal_samples("map")
    last = cells[-1].split()[0]
    write(tmp_path, ideal_samples("rd"), [c for c in cells if c.split()[0] != last])
    fails(tmp_path, capsys)


def test_no_supply(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    write(tmp_path, ideal_samples("rd"), ideal_samples("map"))
    code = pattern_check.main(["--dir", str(tmp_path), "--expected", str(EXPECTED)])
    assert code != 0
    assert "errors =" not in capsys.readouterr().out


def test_garbled_expected(tmp_path, capsys):
    write(tmp_path, ideal_samples("rd"), ideal_samples("map"))
    broken = tmp_path / "expected.csv"
    broken.write_text(EXPECTED.read_text().replace("rd,5,0,", "rd,5,zero,", 1))
    code = pattern_check.main(["--vdd", str(VDD), "--dir", str(tmp_path),
                               "--expected", str(broken)])
    assert code != 0
    assert "errors =" not in capsys.readouterr().out
