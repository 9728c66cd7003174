"""Tests of the offset pick on logs with known offsets."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "sa_offset_pick.py"

# a few lines of a real ngspice log around the two figures
LOG = """Circuit: * run at tt, 1.2 V, 27 C
before              =  4.505602e-07
after               =  1.200015e+00
offset_rd_low_mv = {low}
Reset re-loads circuit
offset_rd_high_mv = {high}
Note: Simulation executed from .control section
"""


def run(folder, text=None, env_dir=True):
    if text is not None:
        (folder / "run.log").write_text(text)
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if env_dir:
        env["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=folder, env=env,
                            capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def figure(out):
    lines = [line for line in out.splitlines() if line.startswith("offset_mv")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


@pytest.mark.parametrize("low, high, expected", [
    (3.2, -5.1, -5.1),
    (-5.1, 3.2, -5.1),
    (5.1, -3.2, 5.1),
    (-3.2, 5.1, 5.1),
    (-2.5, -4.75, -4.75),
    (4.75, 2.5, 4.75),
])
def test_signed_offset_of_larger_magnitude(tmp_path, low, high, expected):
    code, out, _ = run(tmp_path, LOG.format(low=low, high=high))
    assert code == 0
    assert figure(out) == pytest.approx(expected, abs=1e-9)


def test_order_in_log_does_not_matter(tmp_path):
    text = "offset_rd_high_mv = -7.5\nsomething else\noffset_rd_low_mv = 1.25\n"
    code, out, _ = run(tmp_path, text)
    assert code == 0
    assert figure(out) == pytest.approx(-7.5, abs=1e-9)


def test_tie_keeps_preset_low(tmp_path):
    code, out, _ = run(tmp_path, LOG.format(low=0.058594, high=-0.058594))
    assert code == 0
    assert figure(out) == pytest.approx(0.058594, abs=1e-9)


def test_missing_log_fails(tmp_path):
    code, out, err = run(tmp_path)
    assert code != 0
    assert "offset_mv" not in out
    assert "run.log" in err


def test_no_signoff_dir_and_no_log_here_fails(tmp_path):
    code, out, _ = run(tmp_path, env_dir=False)
    assert code != 0
    assert "offset_mv" not in out


@pytest.mark.parametrize("text", [
    "offset_rd_low_mv = 1.5\n",
    "offset_rd_high_mv = -1.5\n",
    "",
    "offset_rd_low_mv = 1.5\noffset_rd_high_mv = abc\n",
    "offset_rd_low_mv = nan\noffset_rd_high_mv = -1.5\n",
    "offset_rd_low_mv = 1.5\noffset_rd_low_mv = 2.5\noffset_rd_high_mv = -1.5\n",
])
def test_failed_search_or_garbled_log_fails(tmp_path, text):
    code, out, err = run(tmp_path, text)
    assert code != 0
    assert "offset_mv" not in out
    assert err
