import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from agatrickle import logic

RUNS = {
    "bench": ["model/agatrickle_model.sv", "rtl/decimator.sv", "benches/decimator_tb.sv"],
    "reset": ["rtl/decimator.sv", "benches/decimator_reset_tb.sv"],
}
SECONDS = 300  # each run takes about a second


def simulate(name, sources, folder):
    binary = folder / f"decimator_{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources, cwd=ROOT,
                              capture_output=True, text=True, timeout=SECONDS)
    (folder / f"decimator_{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise logic.LogicError(f"iverilog failed on the {name} run:\n{compiled.stderr.strip()}")

    run = subprocess.run(["vvp", "-n", str(binary)], cwd=ROOT, capture_output=True, text=True, timeout=SECONDS)
    (folder / f"decimator_{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or run.stderr.strip():
        raise logic.LogicError(f"vvp failed on the {name} run (exit {run.returncode}):\n{run.stderr.strip()}")
    return logic.parse(run.stdout)


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"missing tool: {tool}")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)

    try:
        runs = {name: simulate(name, sources, folder) for name, sources in RUNS.items()}
        values = logic.figures(runs["bench"], runs["reset"])
    except (logic.LogicError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic bench: {error}")

    for name, value in values.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
