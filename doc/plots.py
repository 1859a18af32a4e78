import argparse
import sys
import tempfile
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
from matplotlib import pyplot

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from agatrickle import batch, model, spectrum

CORNERS = ("tt", "slow", "fast")
TEMPERATURES = {"tt": 27.0, "slow": -20.0, "fast": 85.0}
DENSITY_INPUTS = np.linspace(-0.75, 0.75, 31)
DENSITY_CYCLES = 4096
SIZE = (5.0, 3.4)
NOTE = "made by doc/plots.py from the runs of one signoff run"


def read(run, bench, case):
    """Figures of one run of a command bench, from the lines that it printed."""
    log = run / "spec" / bench / case / "command.log"
    if not log.exists():
        sys.exit(f"plots.py: {log} is missing; run make test first")
    return batch.figures(log.read_text())


def loop_at(run, corner):
    figures = read(run, "sndr", corner)
    return model.Loop(a_in=figures["a_in"], a_fb=figures["a_fb"], beta=figures["beta"], c_uv=figures["c_uv"],
                      noise_uv=figures["comparator_noise_estimate_uv"], temperature=TEMPERATURES[corner])


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Description": NOTE})
    pyplot.close(figure)


def sndr_plots(loops, folder, scratch):
    results = {corner: model.evaluate(loop, scratch / corner) for corner, loop in loops.items()}

    figure, axes = pyplot.subplots(figsize=SIZE)
    for corner, (_, details) in results.items():
        amplitudes, values = zip(*details["sweep"])
        axes.plot(amplitudes, values, marker="o", markersize=2.5, linewidth=1, label=corner)
    axes.axhline(56, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Input amplitude (dBFS, full scale ±0.8 V)")
    axes.set_ylabel("SNDR in 300 kHz (dB)")
    axes.set_title("Model, fitted to the extracted core", fontsize=10)
    axes.legend()
    axes.grid(True, linewidth=0.3)
    save(figure, folder / "sndr.png")

    worst = min(results, key=lambda corner: results[corner][0]["peak_sndr_db"])
    figures, details = results[worst]
    record = spectrum.bits_to_volts(details["peak_record"])
    levels = spectrum.spectrum_dbfs(record)
    frequencies = np.arange(len(levels)) * spectrum.CLOCK / len(record)
    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.semilogx(frequencies[1:], levels[1:], linewidth=0.5)
    axes.axvline(spectrum.BAND, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power (dBFS, Hann window)")
    axes.set_title(f"Model at {worst}, {details['peak_dbfs']:g} dBFS: {figures['peak_sndr_db']:.1f} dB", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, folder / "spectrum.png")
    return {corner: figures for corner, (figures, _) in results.items()}


def density_plot(run, loops, folder, scratch):
    figure, axes = pyplot.subplots(figsize=SIZE)
    for corner, loop in loops.items():
        runner = model.Model(loop.quiet(), scratch / f"density_{corner}")
        densities = [runner.ones_count(float(vin), DENSITY_CYCLES) / DENSITY_CYCLES for vin in DENSITY_INPUTS]
        axes.plot(DENSITY_INPUTS, densities, linewidth=1, label=f"model, {corner}")
    for case, vin in (("tt", 0.4), ("slow", 0.4), ("fast", 0.4), ("tt_vin_-0.6", -0.6)):
        axes.plot(vin, read(run, "tb", case)["ones_density"], "kx", markersize=6)
    axes.plot([], [], "kx", label="transistors, extracted core")
    axes.set_xlabel("DC input (V differential)")
    axes.set_ylabel("Ones density")
    axes.set_title("Ones density, 256 transistor cycles and 4096 model cycles", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    save(figure, folder / "density.png")


def trim_plot(run, folder):
    samples = sorted((run / "spec" / "trim").glob("*/command.log"))
    if len(samples) < 2:
        sys.exit(f"plots.py: no trim samples under {run / 'spec' / 'trim'}")
    figures = [batch.figures(log.read_text()) for log in samples]
    before = [values["offset_before_mv"] for values in figures]
    after = [values["offset_after_mv"] for values in figures]
    figure, axes = pyplot.subplots(figsize=SIZE)
    bins = np.arange(-12, 12.5, 0.5)
    axes.hist(before, bins=bins, alpha=0.6, label="before trim")
    axes.hist(after, bins=bins, alpha=0.8, label="after trim")
    for edge in (-1.5, 1.5):
        axes.axvline(edge, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Comparator offset (mV)")
    axes.set_ylabel("Samples")
    axes.set_title(f"{len(samples)} mismatch samples, slow, 27 °C, extracted comparator", fontsize=10)
    axes.legend(fontsize=8)
    save(figure, folder / "trim.png")


def main():
    parser = argparse.ArgumentParser(description="the datasheet's plots, from one signoff run of the modulator")
    parser.add_argument("--run", default="build/signoff/agatrickle", help="the signoff run folder")
    parser.add_argument("--out", default="doc", help="folder of the PNG files")
    arguments = parser.parse_args()
    run, folder = Path(arguments.run), Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)

    loops = {corner: loop_at(run, corner) for corner in CORNERS}
    with tempfile.TemporaryDirectory(prefix="agatrickle_plots_") as scratch:
        figures = sndr_plots(loops, folder, Path(scratch))
        density_plot(run, loops, folder, Path(scratch))
    trim_plot(run, folder)
    for corner, values in figures.items():
        print(f"{corner}: peak {values['peak_sndr_db']:.2f} dB at {values['peak_dbfs']:g} dBFS")


if __name__ == "__main__":
    main()
