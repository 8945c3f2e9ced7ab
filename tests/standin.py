"""Runs a bench's own sources and control section on an ideal stand-in, with plain ngspice."""

import math
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s+=\s+(\S+)")
ERROR = re.compile(r"\berror\b", re.IGNORECASE)


class BenchError(Exception):
    pass


def deck(bench, cases, params=None, folder=BENCHES):
    """The bench with its includes dropped and the stand-in cases and parameters in their place."""
    lines = (folder / f"{bench}.sp").read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    standins = [(CASES / f"{case}.sp").read_text() for case in cases]
    values = {"vdd": 1.8, **(params or {})}
    settings = [f".param {name}={value}" for name, value in values.items()]
    return "\n".join([lines[0], *settings, *standins, *body]) + "\n"


def figures(text):
    """Every "name = number" line of an ngspice log, as {name: [values]}."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        found.setdefault(match.group(1).lower(), []).append(value)
    return found


def simulate(bench, cases, params=None, timeout=120, folder=BENCHES, workdir=None):
    """Run the bench on its stand-ins and return ngspice's log, failing on an exit code or an
    error line. The files that the bench writes stay in workdir when one is given."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory() as scratch:
        where = Path(workdir or scratch)
        path = where / f"{bench}.sp"
        path.write_text(deck(bench, cases, params, folder))
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=where, capture_output=True,
                                  text=True, timeout=timeout)
        except subprocess.TimeoutExpired as error:
            raise BenchError(f"{bench}: ngspice did not finish in {timeout} s") from error
    log = done.stdout + done.stderr
    if done.returncode != 0:
        raise BenchError(f"{bench}: ngspice exited with {done.returncode}\n{log[-2000:]}")
    errors = [line for line in log.splitlines() if ERROR.search(line)]
    if errors:
        raise BenchError(f"{bench}: " + "\n".join(errors[:5]))
    return log


def run(bench, cases, expect, params=None, timeout=120, folder=BENCHES, workdir=None):
    """Simulate, and return the single finite value of each name in expect."""
    log = simulate(bench, cases, params, timeout, folder, workdir)
    found = figures(log)
    result = {}
    for name in expect:
        values = found.get(name)
        if not values:
            raise BenchError(f"{bench}: no value printed for {name}")
        if len(values) > 1:
            raise BenchError(f"{bench}: {name} printed {len(values)} times")
        if not math.isfinite(values[0]):
            raise BenchError(f"{bench}: {name} = {values[0]}")
        result[name] = values[0]
    return result
