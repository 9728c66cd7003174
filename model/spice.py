"""ngspice runs for the model's stage benches."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "model" / "benches"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eEinfa]+)\s*$")


class SimulationError(RuntimeError):
    pass


def pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def write_spiceinit(folder):
    osdi = Path(pdk_root()) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def expand(text, names):
    """Put the run's paths in place of $NAME, leaving ngspice's own $&name alone."""
    def swap(match):
        name = match.group(1)
        if name not in names:
            raise SimulationError(f"deck names ${name}, which this run does not set")
        return names[name]
    return re.sub(r"\$([A-Z][A-Z0-9_]*)", swap, text)


def deck_names():
    names = {"ROOT": str(ROOT), "PDK_ROOT": pdk_root()}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if key not in os.environ:
            raise SimulationError(f"{key} is not set; run this through signoff")
        names[key] = os.environ[key]
    return names


def parse_figures(log):
    """Every value printed under each name, in order: {name: [values]}."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures.setdefault(match.group(1), []).append(float(match.group(2)))
            except ValueError:
                continue
    return figures


def with_parameters(text, parameters):
    """The deck with a .param line for each parameter after its title line."""
    if not parameters:
        return text
    lines = text.split("\n")
    values = " ".join(f"{name}={value:.6g}" for name, value in sorted(parameters.items()))
    return "\n".join(lines[:1] + [f".param {values}"] + lines[1:])


def run_deck(name, folder, text=None, expect=(), parameters=None, worst=None):
    """Run a deck of model/benches (or the text given) in folder and return its figures.

    Every name in expect must come back as a finite number, or the run counts as failed.
    A name printed more than once takes its last value, or the value that worst (a
    mapping of names to max or min) picks.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    if text is None:
        text = (BENCHES / f"{name}.sp").read_text()
    deck = folder / f"{name}.sp"
    deck.write_text(expand(with_parameters(text, parameters), deck_names()))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {folder / name}.log")
    for pattern in ("Error:", "error:", "Timestep too small", "doAnalyses", "simulation(s) aborted"):
        if pattern in log:
            raise SimulationError(f"{name}: '{pattern}' in {folder / name}.log")
    pick = worst or {}
    figures = {key: pick.get(key, lambda values: values[-1])(values)
               for key, values in parse_figures(log).items()}
    missing = [key for key in expect if key not in figures or figures[key] != figures[key]
               or abs(figures[key]) == float("inf")]
    if missing:
        raise SimulationError(f"{name}: no value for {', '.join(missing)} in {folder / name}.log")
    return figures


def read_deck_text():
    """The read bench's deck with the run's models, cells and kit standard cells ahead of it."""
    lines = (ROOT / "benches" / "read.sp").read_text().splitlines()
    head = [
        "* Esstash read bench as the model's reference, at the run's corner",
        ".include $SIGNOFF_HEADER",
        ".include $SIGNOFF_NETLIST",
        ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
    ]
    return "\n".join(head + lines[1:]) + "\n"


def child_cpu_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system
