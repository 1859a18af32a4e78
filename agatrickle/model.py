import argparse
import dataclasses
import hashlib
import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from agatrickle import spectrum

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "model" / "model_bench.sv", ROOT / "model" / "agatrickle_model.sv")
TOP = "model_bench"
PRESET = 16
TRIM_RANGE = 15
SETTLE = 1024             # cycles dropped ahead of the spectrum record
IDLE_CYCLES = 8192        # run of each dead-zone step
IDLE_WINDOW = 4096        # last bits that must alternate
DEAD_ZONE_SPAN = 0.1      # volts searched either side of zero
DEAD_ZONE_RESOLUTION = 1e-6
COUNT_CYCLES = 256


class ModelError(RuntimeError):
    """The model could not be built or run, or its output can't be read."""


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{what} is not a finite number: {value!r}")
    return float(value)


# LOOP PARAMETERS
@dataclasses.dataclass(frozen=True)
class Loop:
    a_in: float
    a_fb: float
    beta: float
    c_uv: float = 0.0          # fixed charge a cycle, on v1
    noise_uv: float = 0.0      # comparator rms a decision, an estimate from .noise
    temperature: float = 27.0
    seed: int = 1
    noise: bool = True         # kT/C and comparator noise
    offset_mv: float = 0.0     # comparator threshold at code 0
    trim_step_mv: float = 1.45
    vfb: float = 0.8

    def __post_init__(self):
        for field in dataclasses.fields(self):
            if field.name not in ("seed", "noise"):
                _number(getattr(self, field.name), field.name)
        if self.a_in <= 0 or self.a_fb <= 0:
            raise ModelError(f"a_in {self.a_in!r} and a_fb {self.a_fb!r} must be positive")
        if not 0 < self.beta <= 1:
            raise ModelError(f"beta {self.beta!r} lies outside (0, 1]")
        if self.noise_uv < 0 or self.vfb <= 0:
            raise ModelError("the comparator noise can't be negative, and vfb must be positive")
        if self.temperature <= -273.15:
            raise ModelError(f"temperature {self.temperature!r} C is below absolute zero")
        if isinstance(self.seed, bool) or not isinstance(self.seed, int) or not 0 < self.seed < 2 ** 31:
            raise ModelError(f"seed {self.seed!r} must be a whole number from 1 to 2^31 - 1")
        if not isinstance(self.noise, bool):
            raise ModelError(f"noise is {self.noise!r}, not True or False")

    @classmethod
    def from_figures(cls, figures, **more):
        """A loop from the figures of the step fit (a_in, a_fb, beta, c_uv) and more keys.

        Other figures of the fit (dc_gain, hold_pct) are left out.
        """
        names = {field.name for field in dataclasses.fields(cls)}
        merged = {**figures, **more}
        missing = {"a_in", "a_fb", "beta"} - merged.keys()
        if missing:
            raise ModelError(f"the figures lack {', '.join(sorted(missing))}")
        return cls(**{name: value for name, value in merged.items() if name in names})

    def quiet(self):
        return dataclasses.replace(self, noise=False)

    @property
    def dc_gain(self):
        return spectrum.dc_gain(self.a_in, self.beta)

    def overrides(self):
        """Parameters of the bench, as iverilog -P values."""
        values = {
            "A_IN": self.a_in, "A_FB": self.a_fb, "BETA": self.beta, "FIXED_CHARGE": self.c_uv * 1e-6,
            "VFB": self.vfb, "OFFSET": self.offset_mv * 1e-3, "TRIM_STEP": self.trim_step_mv * 1e-3,
            "COMPARATOR_NOISE": self.noise_uv * 1e-6, "TEMPERATURE": self.temperature,
        }
        text = {name: repr(float(value)) for name, value in values.items()}
        text["NOISE"] = "1" if self.noise else "0"
        text["SEED"] = str(self.seed)
        return text


# BENCH
def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} is not on the PATH")
    return path


def read_bits(path, cycles):
    """Bits from the bench's file: lines of 0 and 1, then 'end N' with N the count."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"the bench wrote no bits: {error}") from None
    lines = text.split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if not lines or lines[-1] != f"end {cycles}":
        last = lines[-1][:40] if lines else "nothing"
        raise ModelError(f"{path}: the bench did not reach 'end {cycles}' (last line {last!r})")
    body = "".join(lines[:-1])
    if len(body) != cycles or body.strip("01"):
        raise ModelError(f"{path}: {len(body)} characters where {cycles} bits were expected, or not all 0 and 1")
    return np.frombuffer(body.encode(), dtype=np.uint8) - ord("0")


class Model:
    """The bench compiled once for one loop, run with plusargs for each stimulus."""

    def __init__(self, loop, folder):
        self.loop = loop
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.program = self._compile()

    def _compile(self):
        iverilog = tool("iverilog")
        tool("vvp")
        overrides = self.loop.overrides()
        digest = hashlib.sha256()
        for source in SOURCES:
            digest.update(source.read_bytes())
        digest.update(repr(sorted(overrides.items())).encode())
        program = self.folder / f"model_{digest.hexdigest()[:16]}.vvp"
        if program.exists():
            return program
        # Compile under a name of its own and rename, so a run beside this one never finds half a program.
        handle, partial = tempfile.mkstemp(prefix="compile_", suffix=".vvp", dir=self.folder)
        os.close(handle)
        command = [iverilog, "-g2012", "-s", TOP, "-o", partial]
        command += [f"-P{TOP}.{name}={value}" for name, value in overrides.items()]
        command += [str(source) for source in SOURCES]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0 or os.path.getsize(partial) == 0:
            os.unlink(partial)
            raise ModelError(f"iverilog failed ({result.returncode}): {(result.stderr or result.stdout).strip()[:2000]}")
        os.replace(partial, program)
        return program

    def bits(self, cycles, dc=0.0, amplitude=0.0, frequency=0.0, trim=0, preset=PRESET):
        """Counted bits of one run, the first decision first."""
        for value, what in ((cycles, "cycles"), (preset, "preset"), (trim, "trim")):
            if isinstance(value, bool) or not isinstance(value, int):
                raise ModelError(f"{what} must be a whole number, not {value!r}")
        if cycles < 1 or preset < 1 or abs(trim) > TRIM_RANGE:
            raise ModelError(f"cycles {cycles} and preset {preset} must be positive, trim within +-{TRIM_RANGE}")
        plusargs = [f"+cycles={cycles}", f"+preset={preset}", f"+trim={trim}"]
        for name, value in (("dc", dc), ("amplitude", amplitude), ("frequency", frequency)):
            plusargs.append(f"+{name}={_number(value, name)!r}")
        handle, path = tempfile.mkstemp(prefix="bits_", suffix=".txt", dir=self.folder)
        os.close(handle)
        try:
            result = subprocess.run([tool("vvp"), "-n", str(self.program.resolve()), f"+bits={Path(path).name}"] + plusargs,
                                    capture_output=True, text=True, cwd=self.folder)
            if result.returncode != 0:
                raise ModelError(f"vvp failed ({result.returncode}): {(result.stderr or result.stdout).strip()[:2000]}")
            return read_bits(path, cycles)
        finally:
            os.unlink(path)

    def ones_count(self, vin, cycles=COUNT_CYCLES, trim=0):
        return int(self.bits(cycles, dc=vin, trim=trim).sum())

    def idle(self, vin):
        return spectrum.is_idle(self.bits(IDLE_CYCLES, dc=vin), IDLE_WINDOW)

    def tone_record(self, dbfs, tone):
        """The last 2^15 bits of a run with a coherent sine in bin tone."""
        frequency = tone * spectrum.CLOCK / spectrum.POINTS
        bits = self.bits(SETTLE + spectrum.POINTS, amplitude=spectrum.dbfs_to_volts(dbfs), frequency=frequency)
        return bits[-spectrum.POINTS:]


# FIGURES
def ones_count(loop, folder, vin, cycles=COUNT_CYCLES):
    """Ones in the first cycles decisions at a DC input with both noise sources off (tb agreement)."""
    return Model(loop.quiet(), folder).ones_count(vin, cycles)


def evaluate(loop, folder, amplitudes=spectrum.AMPLITUDES_DBFS):
    """Figures of the sndr bench, with the sweep and the record at the peak for plots."""
    model = Model(loop, folder)
    tone = spectrum.signal_bin()
    records = {}

    def measure(dbfs):
        records[dbfs] = model.tone_record(dbfs, tone)
        return spectrum.sndr_db(spectrum.bits_to_volts(records[dbfs]), tone)

    pairs = spectrum.sweep(measure, amplitudes)
    peak_sndr, peak_dbfs = spectrum.peak(pairs)
    zone, low, high = spectrum.dead_zone(Model(loop.quiet(), folder).idle, DEAD_ZONE_SPAN, DEAD_ZONE_RESOLUTION)
    figures = {
        "a_in": loop.a_in,
        "a_fb": loop.a_fb,
        "beta": loop.beta,
        "dc_gain": loop.dc_gain,
        "dead_zone_mv": zone * 1e3,
        "peak_sndr_db": peak_sndr,
        "peak_dbfs": peak_dbfs,
    }
    details = {"sweep": pairs, "tone": tone, "peak_dbfs": peak_dbfs, "peak_record": records[peak_dbfs], "edges": (low, high)}
    return figures, details


# PLOTS
def plot(details, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    record = spectrum.bits_to_volts(details["peak_record"])
    levels = spectrum.spectrum_dbfs(record)
    frequencies = np.arange(len(levels)) * spectrum.CLOCK / len(record)

    figure, axes = pyplot.subplots(figsize=(6, 4))
    axes.semilogx(frequencies[1:], levels[1:], linewidth=0.6)
    axes.axvline(spectrum.BAND, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power (dBFS, Hann window)")
    axes.set_title(f"Model bitstream at {details['peak_dbfs']:g} dBFS, the peak SNDR")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(folder / "spectrum.png", dpi=100)
    pyplot.close(figure)

    amplitudes, values = zip(*details["sweep"])
    figure, axes = pyplot.subplots(figsize=(6, 4))
    axes.plot(amplitudes, values, marker="o", markersize=3)
    axes.set_xlabel("Input amplitude (dBFS, full scale 0.8 V)")
    axes.set_ylabel("SNDR in 300 kHz (dB)")
    axes.set_title("Model SNDR against amplitude")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(folder / "sndr.png", dpi=100)
    pyplot.close(figure)


# COMMAND LINE
def loop_from(arguments):
    return Loop(a_in=arguments.a_in, a_fb=arguments.a_fb, beta=arguments.beta, c_uv=arguments.c_uv,
                noise_uv=arguments.noise_estimate_uv, temperature=arguments.temperature, seed=arguments.seed,
                noise=not arguments.no_noise, offset_mv=arguments.offset_mv, trim_step_mv=arguments.trim_step_mv)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m agatrickle.model")
    commands = parser.add_subparsers(dest="command", required=True)
    sndr = commands.add_parser("sndr", help="amplitude sweep, peak SNDR and dead zone")
    count = commands.add_parser("count", help="ones count at a DC input, both noise sources off")
    for command in (sndr, count):
        command.add_argument("--a-in", type=float, required=True)
        command.add_argument("--a-fb", type=float, required=True)
        command.add_argument("--beta", type=float, required=True)
        command.add_argument("--c-uv", type=float, default=0.0, help="fixed charge a cycle on v1, uV")
        command.add_argument("--noise-estimate-uv", type=float, default=0.0,
                             help="comparator noise a decision, uV rms, an estimate from .noise")
        command.add_argument("--temperature", type=float, default=27.0, help="degrees C, for kT/C")
        command.add_argument("--seed", type=int, default=1)
        command.add_argument("--offset-mv", type=float, default=0.0)
        command.add_argument("--trim-step-mv", type=float, default=1.45)
        command.add_argument("--folder", help="where the bench is compiled; a temporary folder by default")
    sndr.add_argument("--no-noise", action="store_true", help="leave kT/C and the comparator noise out")
    sndr.add_argument("--plots", help="folder for spectrum.png and sndr.png")
    count.add_argument("--vin", type=float, required=True, help="DC differential input, V")
    count.add_argument("--cycles", type=int, default=COUNT_CYCLES)
    count.set_defaults(no_noise=True)
    arguments = parser.parse_args(argv)

    try:
        loop = loop_from(arguments)
        with tempfile.TemporaryDirectory(prefix="agatrickle_model_") as scratch:
            folder = arguments.folder or scratch
            if arguments.command == "count":
                print(f"model_ones_count = {ones_count(loop, folder, arguments.vin, arguments.cycles)}")
                return 0
            figures, details = evaluate(loop, folder)
            if loop.noise:
                print(f"comparator_noise_estimate_uv = {loop.noise_uv:g}")
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
            if arguments.plots:
                plot(details, arguments.plots)
    except (ModelError, spectrum.SpectrumError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
