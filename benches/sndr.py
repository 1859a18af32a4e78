import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from agatrickle import batch, model

# COMPARATOR NOISE ON THE SCHEMATIC
# The noise bench probes the comparator's devices by their schematic names, which the
# extraction renumbers, so it runs on the schematic comparator and clock generator.
SCHEMATICS = ("circuit/comparator.spice", "circuit/clockgen.spice")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    # FIT AND NOISE SIDE BY SIDE
    fit = batch.LoopFit(folder)
    noise_folder = folder / "noise"
    noise_folder.mkdir(exist_ok=True)
    schematic = noise_folder / "schematic.spice"
    schematic.write_text("".join(f".include {batch.ROOT / name}\n" for name in SCHEMATICS))
    noise = batch.Script("benches/noise.py", noise_folder, SIGNOFF_NETLIST=str(schematic))
    parameters = fit.result()
    estimate = noise.finish()["noise_estimate_uv"]

    # MODEL
    loop = model.Loop(a_in=parameters["a_in"], a_fb=parameters["a_fb"], beta=parameters["beta"],
                      c_uv=parameters["c"] * 1e6, noise_uv=estimate, temperature=temperature, seed=seed)
    figures, details = model.evaluate(loop, folder / "model")
    model.plot(details, folder)

    print(f"comparator_noise_estimate_uv = {estimate:.1f}")
    print(f"c_uv = {loop.c_uv:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.9g}" if name in ("a_in", "a_fb", "beta") else f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
