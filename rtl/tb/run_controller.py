#!/usr/bin/env python3
"""Runs the controller's cocotb bench and reset test in Icarus and prints their figures."""

import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

TB = Path(__file__).resolve().parent
ROOT = TB.parent.parent
RTL = ROOT / "rtl" / "esstash_ctrl.sv"
RESET_BENCH = TB / "esstash_ctrl_reset_tb.sv"
BENCH_MODULE = "test_esstash_ctrl"
MIN_RANDOM_CYCLES = 20000


class CannotRun(Exception):
    pass


def run_logged(command, log, cwd):
    with log.open("w") as out:
        done = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise CannotRun(f"{command[0]} exited with {done.returncode}, see {log}")


def reset_test(work):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise CannotRun(f"{tool} not found")
    work.mkdir(parents=True, exist_ok=True)
    image = work / "reset.vvp"
    run_logged(["iverilog", "-g2012", "-Wall", "-o", str(image), str(RESET_BENCH), str(RTL)],
               work / "reset_compile.log", work)
    log = work / "reset.log"
    run_logged(["vvp", "-n", str(image)], log, work)

    found = re.findall(r"^unknown_outputs = (\d+)$", log.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise CannotRun(f"no result line in {log}")
    return int(found[0])


def cocotb_bench(work):
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as err:
        raise CannotRun(f"cocotb is not installed ({err})")

    work.mkdir(parents=True, exist_ok=True)
    records = work / "controller_results.jsonl"
    results_xml = work / "results.xml"
    for stale in (records, results_xml):
        stale.unlink(missing_ok=True)

    # cocotb's runner exits or raises when the simulator fails, and both mean no result
    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel="esstash_ctrl", build_dir=work, always=True,
                     log_file=work / "build.log")
        runner.test(test_module=BENCH_MODULE, hdl_toplevel="esstash_ctrl", build_dir=work,
                    test_dir=work, results_xml=str(results_xml), seed=1,
                    extra_env={"CONTROLLER_RESULTS": str(records)},
                    log_file=work / "bench.log")
    except (Exception, SystemExit) as err:
        raise CannotRun(f"cocotb run failed ({err}), see {work}")

    if not results_xml.exists() or not records.exists():
        raise CannotRun(f"no results in {work}")
    tests = [case.get("name") for case in ElementTree.parse(results_xml).iter("testcase")]
    counted = {}
    for line in records.read_text().splitlines():
        record = json.loads(line)
        counted[record["test"]] = record

    # a test that stopped on an exception wrote no record
    missing = [name for name in tests if name not in counted]
    if not tests or missing:
        raise CannotRun(f"tests without a result: {missing or 'none ran'}, see {work}")
    if counted.get("random_run", {}).get("cycles", 0) < MIN_RANDOM_CYCLES:
        raise CannotRun("the random run is missing or short")
    for record in counted.values():
        print(f"# {record['test']}: {record['cycles']} cycles, {record['failures']} failures")
    return sum(record["failures"] for record in counted.values())


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "controller")
    work = work.resolve()
    status = 0

    try:
        failures = cocotb_bench(work / "cocotb")
        print(f"failures = {failures}")
    except CannotRun as err:
        print(f"run_controller: bench: {err}", file=sys.stderr)
        status = 1

    try:
        unknown = reset_test(work / "reset")
        print(f"unknown_outputs = {unknown}")
    except CannotRun as err:
        print(f"run_controller: reset test: {err}", file=sys.stderr)
        status = 1

    return status


if __name__ == "__main__":
    sys.exit(main())
