"""Bench decks of the project run as ngspice batch jobs from a command bench."""

import os
import re
import subprocess
import sys
from pathlib import Path

from agatrickle import measure
from agatrickle.ngspice_shared import SimulationError, errors

ROOT = Path(__file__).resolve().parent.parent


def write_deck(source, folder, name, parameters=None, header=None, netlist=None):
    """Copy a bench deck into folder as NAME.sp, on the corner's header and netlist.

    The title stays first and $ROOT points at the project. The parameters go last, because
    ngspice keeps the last value of a .param, so they override the deck's own.
    """
    lines = Path(source).read_text().replace("$ROOT", str(ROOT)).splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if len(lines) < 2 or lines[-1].strip().lower() != ".end":
        raise SimulationError(f"{source} is not a deck that ends in .end")
    text = [lines[0],
            f".include {header or os.environ['SIGNOFF_HEADER']}",
            f".include {netlist or os.environ['SIGNOFF_NETLIST']}"]
    text += lines[1:-1]
    text += [f".param {key}={float(value):.9g}" for key, value in (parameters or {}).items()]
    text.append(".end")
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(text) + "\n")
    return path


class Batch:
    """One ngspice -b run of a deck, started at once and judged by finish()."""

    def __init__(self, deck):
        self.deck = Path(deck)
        self.log_path = self.deck.with_suffix(".log")
        with open(self.log_path, "w") as log:
            # ngspice reads $ROOT of the includes inside included files from the environment.
            self.process = subprocess.Popen(["ngspice", "-b", self.deck.name], cwd=self.deck.parent,
                                            stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                            env={**os.environ, "ROOT": str(ROOT)})

    def finish(self):
        """Wait for the run. A non-zero exit or an error line in its log raises."""
        status = self.process.wait()
        found = errors(self.log_path.read_text(errors="replace").splitlines())
        if status or found:
            raise SimulationError(f"{self.deck.name} failed (exit {status}): {'; '.join(found[:3]) or 'no error line'}")
        return self.log_path


# SCRIPT BENCHES
FIGURE = re.compile(r"([a-z_][a-z0-9_]*) = (\S+)")


def figures(text):
    """The name = value lines that a bench script prints. Any other line raises."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE.fullmatch(line.strip())
        try:
            found[match[1]] = float(match[2])
        except (TypeError, ValueError):
            raise SimulationError(f"not a figure line: {line.strip()[:80]!r}") from None
    if not found:
        raise SimulationError("the script printed no figure")
    return found


class Script:
    """A bench script of the project run in a folder of its own, with some of its environment changed."""

    def __init__(self, script, folder, **environment):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name = Path(script).name
        self.log_path = self.folder / "script.log"
        with open(self.log_path, "w") as log:
            self.process = subprocess.Popen([sys.executable, str(ROOT / script)], cwd=ROOT, stdout=subprocess.PIPE,
                                            stderr=log, stdin=subprocess.DEVNULL, text=True,
                                            env={**os.environ, "SIGNOFF_DIR": str(self.folder), **environment})

    def finish(self):
        """The script's figures. A non-zero exit raises."""
        printed, _ = self.process.communicate()
        if self.process.returncode:
            raise SimulationError(f"{self.name} exited with {self.process.returncode}, see {self.log_path}")
        return figures(printed)


# LOOP FIT
# The runs of benches/step_runs.ctl with their DC inputs, and the cycles that the fit deck keeps.
FIT_RUNS = (("zero_plus", 0.0), ("zero_minus", 0.0), ("input_plus", 0.4), ("input_minus", -0.4))
FIT_FIRST = 34.5e-9
FIT_PERIOD = 10e-9
FIT_CYCLES = 6


class LoopFit:
    """The fit deck of the step bench at this corner, run beside whatever the caller starts next."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.run = Batch(write_deck(ROOT / "benches/fit.sp", self.folder, "fit"))

    def result(self):
        """a_in, a_fb, beta and c of the loop, as measure.fit_loop gives them."""
        self.run.finish()
        vdd = float(os.environ["SIGNOFF_VDD"])
        vfb = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
        runs = [(self.folder / f"fit_{name}.txt", vin) for name, vin in FIT_RUNS]
        return measure.fit_runs(runs, vfb, FIT_FIRST, FIT_PERIOD, FIT_CYCLES, vdd)
