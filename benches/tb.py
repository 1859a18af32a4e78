import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from agatrickle import batch, measure, model

FIRST_DECISION = 187e-9  # dout holds the first counted decision from the clk rise at 185 ns
PERIOD = 10e-9
COUNT = 256
DEFAULT_INPUT = 0.4


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vin = float(os.environ.get("SIGNOFF_VIN", DEFAULT_INPUT))

    # TRANSISTORS AND FIT SIDE BY SIDE
    # The fit is far shorter than the 256 cycles, so the chain is the transistor run alone.
    transistors = batch.Batch(batch.write_deck(batch.ROOT / "benches/tb.sp", folder, "tb", {"vin": vin}))
    fit = batch.LoopFit(folder).result()
    transistors.finish()
    times, traces = measure.read_traces(folder / "dout.txt", ["dout"])
    bits = measure.sample_bits(times, traces["dout"], FIRST_DECISION, PERIOD, COUNT, vdd)

    # MODEL OVER THE SAME CYCLES, NOISE OFF
    loop = model.Loop(a_in=fit["a_in"], a_fb=fit["a_fb"], beta=fit["beta"], c_uv=fit["c"] * 1e6)
    model_count = model.ones_count(loop, folder / "model", vin, COUNT)

    print(f"ones_count = {sum(bits)}")
    print(f"ones_density = {measure.ones_density(bits):.6f}")
    print(f"model_ones_count = {model_count}")
    print(f"count_difference = {abs(sum(bits) - model_count)}")
    for name in ("a_in", "a_fb", "beta"):
        print(f"{name} = {fit[name]:.7f}")


if __name__ == "__main__":
    main()
