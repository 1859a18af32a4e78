import argparse
import dataclasses
import itertools
import math
import os
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

from agatrickle import model, search

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "model" / "trim_bench.sv", ROOT / "model" / "agatrickle_model.sv", ROOT / "rtl" / "decimator.sv", ROOT / "model" / "word_log.sv")
TOP = "trim_bench"
RATIO = 167
FULL_SCALE_WORD = RATIO ** 2
FULL_SCALE = 0.8           # volts, differential
LEVEL = 0.1                # volts, applied with each polarity
WORDS = 3                  # the third word is the first loaded more than 2N cycles after the release
SPAN_LIMITS = (0.9, 1.1)   # accepted (reading at +LEVEL - reading at -LEVEL) / (2 LEVEL)
POLARITY = 1               # a positive code raises the comparator threshold and lowers the input offset
LIMITS_MV = (1.5, 1.0)
SECONDS = 120              # a run takes well under a second


class TrimError(RuntimeError):
    """A trim measurement that can't be made or read."""


# PARAMETERS
@dataclasses.dataclass(frozen=True)
class Parameters:
    a_in: float
    a_fb: float
    beta: float
    c_uv: float
    noise_uv: float                  # comparator rms a decision, an estimate from .noise
    threshold_code_15_mv: float      # comparator threshold at code +15
    threshold_code_minus_15_mv: float
    sigma_mv: float                  # untrimmed comparator offset
    samples: int = 40
    seed: int = 1
    temperature: float = 27.0
    noise: bool = True               # kT/C and comparator noise during the trim

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.name in ("samples", "seed"):
                if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                    raise TrimError(f"{field.name} {value!r} must be a positive whole number")
            elif field.name == "noise":
                if not isinstance(value, bool):
                    raise TrimError(f"noise is {value!r}, not true or false")
            elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TrimError(f"{field.name} is not a finite number: {value!r}")
        if self.threshold_code_15_mv <= 0 or self.threshold_code_minus_15_mv >= 0:
            raise TrimError("code +15 must raise the threshold and code -15 lower it")
        if self.sigma_mv < 0:
            raise TrimError(f"sigma {self.sigma_mv!r} mV is negative")
        self.loop()

    @classmethod
    def read(cls, path, **overrides):
        try:
            with open(path, "rb") as handle:
                values = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TrimError(f"{path}: {error}") from None
        names = {field.name for field in dataclasses.fields(cls)}
        unknown = set(values) - names
        if unknown:
            raise TrimError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
        values.update({name: value for name, value in overrides.items() if value is not None})
        missing = {field.name for field in dataclasses.fields(cls)
                   if field.default is dataclasses.MISSING} - values.keys()
        if missing:
            raise TrimError(f"{path}: missing keys {', '.join(sorted(missing))}")
        return cls(**values)

    @property
    def step_up_mv(self):
        return self.threshold_code_15_mv / search.TRIM_RANGE

    @property
    def step_down_mv(self):
        return -self.threshold_code_minus_15_mv / search.TRIM_RANGE

    def loop(self, noise=None):
        try:
            return model.Loop(a_in=self.a_in, a_fb=self.a_fb, beta=self.beta, c_uv=self.c_uv, noise_uv=self.noise_uv,
                              temperature=self.temperature, noise=self.noise if noise is None else noise,
                              trim_step_mv=self.step_up_mv)
        except model.ModelError as error:
            raise TrimError(str(error)) from None

    def offsets(self):
        """Comparator offsets of the samples in volts, a fixed-seed normal draw."""
        return np.random.default_rng(self.seed).normal(0.0, self.sigma_mv * 1e-3, self.samples)


# WORDS
def read_words(path, count=WORDS):
    """(cycle, word) pairs of the bench's file: 'word CYCLE WORD' lines, then 'end COUNT'."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"the bench wrote no words: {error}") from None
    if len(lines) != count + 1 or lines[-1] != f"end {count}":
        last = lines[-1][:40] if lines else "nothing"
        raise TrimError(f"{path}: {len(lines)} lines ending {last!r}, not {count} words and 'end {count}'")
    words = []
    for number, line in enumerate(lines[:-1], 1):
        fields = line.split(" ")
        if len(fields) != 3 or fields[0] != "word" or not (fields[1].isdigit() and fields[2].isdigit()):
            raise TrimError(f"{path}: line {number} is not a word line: {line[:40]!r}")
        cycle, word = int(fields[1]), int(fields[2])
        if cycle != number * RATIO:
            raise TrimError(f"{path}: word {number} was loaded at cycle {cycle}, not {number * RATIO}")
        if word > FULL_SCALE_WORD:
            raise TrimError(f"{path}: word {word} is above full scale ({FULL_SCALE_WORD})")
        words.append((cycle, word))
    return words


def settled_word(words):
    """The first word loaded more than 2N cycles after the release."""
    for cycle, word in words:
        if cycle > 2 * RATIO:
            return word
    raise TrimError(f"no word was loaded more than {2 * RATIO} cycles after the release")


def word_volts(word):
    if isinstance(word, bool) or not isinstance(word, int) or not 0 <= word <= FULL_SCALE_WORD:
        raise TrimError(f"word {word!r} is not a whole number from 0 to {FULL_SCALE_WORD}")
    return FULL_SCALE * (2 * word / FULL_SCALE_WORD - 1)


def offset_from_words(positive, negative):
    """Input offset in volts from the words read at +LEVEL and at -LEVEL."""
    high, low = word_volts(positive), word_volts(negative)
    span = (high - low) / (2 * LEVEL)
    if not SPAN_LIMITS[0] <= span <= SPAN_LIMITS[1]:
        raise TrimError(f"the words {positive} at +{LEVEL:g} V and {negative} at -{LEVEL:g} V span {span:.3f} of "
                        f"the input step, outside {SPAN_LIMITS[0]:g} to {SPAN_LIMITS[1]:g} (swapped or wrong level)")
    return (high + low) / 2


# CODE SEARCH
def search_code(measure):
    """Signed code whose measured input offset lies nearest zero, and every reading by code.

    measure(code) gives the input offset in volts. The code-0 reading picks the side, and the
    magnitudes 1 to 15 on that side are bisected. Where even code 15 leaves the offset on its
    own side, the full-scale code is returned.
    """
    readings = {0: search._finite(measure(0), "the offset at code 0")}
    before = readings[0]
    if before == 0:
        return 0, readings
    sign = POLARITY if before > 0 else -POLARITY
    low, high = 0, search.TRIM_RANGE + 1
    while high - low > 1:
        middle = (low + high) // 2
        reading = readings[sign * middle] = search._finite(measure(sign * middle), f"the offset at code {sign * middle}")
        if (reading > 0) == (before > 0) and reading != 0:
            low = middle
        else:
            high = middle
    if high > search.TRIM_RANGE:
        return sign * search.TRIM_RANGE, readings
    pair = {sign * low: readings[sign * low], sign * high: readings[sign * high]}
    return search.nearest(pair), readings


# BENCH
class Bench:
    """The trim bench compiled once for one loop, run with plusargs for each part and input."""

    def __init__(self, parameters, folder, noise=None):
        self.parameters = parameters
        self.loop = parameters.loop(noise)
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.runs = 0
        self.program = self._compile()

    def _compile(self):
        try:
            iverilog = model.tool("iverilog")
            model.tool("vvp")
        except model.ModelError as error:
            raise TrimError(str(error)) from None
        values = self.loop.overrides()
        for name in ("OFFSET", "SEED"):
            del values[name]
        values["TRIM_STEP"] = repr(self.parameters.step_up_mv * 1e-3)
        values["TRIM_STEP_NEGATIVE"] = repr(self.parameters.step_down_mv * 1e-3)
        handle, program = tempfile.mkstemp(prefix="trim_", suffix=".vvp", dir=self.folder)
        os.close(handle)
        command = [iverilog, "-g2012", "-s", TOP, "-o", program]
        command += [f"-P{TOP}.{name}={value}" for name, value in values.items()]
        command += [str(source) for source in SOURCES]
        result = subprocess.run(command, capture_output=True, text=True, timeout=SECONDS)
        if result.returncode != 0 or os.path.getsize(program) == 0:
            os.unlink(program)
            raise TrimError(f"iverilog failed ({result.returncode}): {(result.stderr or result.stdout).strip()[:2000]}")
        return Path(program)

    def word(self, offset, code, dc, seed):
        """The settled word of one run."""
        search.trim_bits(code)
        handle, path = tempfile.mkstemp(prefix="words_", suffix=".txt", dir=self.folder)
        os.close(handle)
        plusargs = [f"+words={Path(path).name}", f"+count={WORDS}", f"+trim={code}", f"+seed={seed}",
                    f"+offset={search._finite(offset, 'offset')!r}", f"+dc={search._finite(dc, 'input')!r}"]
        try:
            try:
                result = subprocess.run(["vvp", "-n", str(self.program.resolve())] + plusargs, capture_output=True,
                                        text=True, cwd=self.folder, timeout=SECONDS)
            except subprocess.TimeoutExpired:
                raise TrimError(f"vvp ran longer than {SECONDS} s") from None
            if result.returncode != 0:
                raise TrimError(f"vvp failed ({result.returncode}): {(result.stderr or result.stdout).strip()[:2000]}")
            self.runs += 1
            return settled_word(read_words(path))
        finally:
            os.unlink(path)

    def offset(self, offset, code, seed):
        """Input offset in volts at a code, from one word at +LEVEL and one at -LEVEL."""
        return offset_from_words(self.word(offset, code, LEVEL, seed), self.word(offset, code, -LEVEL, seed + 1))


# PROCEDURE
@dataclasses.dataclass
class Result:
    comparator: float   # threshold at code 0, volts at v1
    before: float       # input offsets, volts
    code: int
    after: float
    quiet_after: float  # the same code read with both noise sources off


def trim_part(bench, comparator, seed, quiet=None):
    """Search and final reading of one part. Every reading gets seeds of its own."""
    seeds = itertools.count(seed, 2)
    code, readings = search_code(lambda candidate: bench.offset(comparator, candidate, next(seeds)))
    after = bench.offset(comparator, code, next(seeds))
    quiet_after = (quiet or bench).offset(comparator, code, seed)
    return Result(comparator, readings[0], code, after, quiet_after)


def within(values, limit_mv):
    return sum(abs(value) * 1e3 <= limit_mv for value in values)


def run(parameters, folder, report=print):
    bench = Bench(parameters, folder)
    quiet = Bench(parameters, folder, noise=False) if parameters.noise else bench
    results = []
    for sample, comparator in enumerate(parameters.offsets(), 1):
        results.append(trim_part(bench, float(comparator), 1000 * sample, quiet))
        report(format_row(sample, results[-1]))
    return results, bench.runs + (quiet.runs if quiet is not bench else 0)


# REPORT
def header(parameters):
    gain = parameters.loop().dc_gain
    noise = (f"on, kT/C at {parameters.temperature:g} C and {parameters.noise_uv:g} uV a decision (.noise estimate)"
             if parameters.noise else "off")
    return "\n".join([
        f"loop dc_gain = {gain:.4f}, trim step {parameters.step_up_mv:.4f} / {parameters.step_down_mv:.4f} mV at the "
        f"comparator, {parameters.step_up_mv / gain:.2f} / {parameters.step_down_mv / gain:.2f} mV at the input",
        f"noise during the trim: {noise}",
        f"{'sample':>6} {'comparator_mv':>13} {'before_mv':>10} {'code':>5} {'after_mv':>9} {'quiet_after_mv':>14}  "
        f"{'1.5 mV':>6} {'1.0 mV':>6}",
    ])


def format_row(sample, result):
    marks = ["ok" if abs(result.after) * 1e3 <= limit else "MISS" for limit in LIMITS_MV]
    return (f"{sample:>6} {result.comparator * 1e3:>13.3f} {result.before * 1e3:>10.3f} {result.code:>5d} "
            f"{result.after * 1e3:>9.3f} {result.quiet_after * 1e3:>14.3f}  {marks[0]:>6} {marks[1]:>6}")


def summary(results):
    count = len(results)
    after = [result.after for result in results]
    quiet = [result.quiet_after for result in results]
    codes = [result.code for result in results]
    lines = []
    for name, values in (("untrimmed", [result.before for result in results]), ("trimmed", after)):
        values = np.array(values) * 1e3
        lines.append(f"{name} input offset: sigma {values.std():.2f} mV, {values.min():.2f} to {values.max():.2f} mV")
    lines += [
        f"codes {min(codes)} to {max(codes)}, {sum(abs(code) == search.TRIM_RANGE for code in codes)} at full scale",
    ]
    for limit in LIMITS_MV:
        name = f"within_{str(limit).replace('.', 'p')}mv"
        lines.append(f"{name} = {within(after, limit)} of {count}")
        lines.append(f"{name}_without_noise = {within(quiet, limit)} of {count}")
    return "\n".join(lines)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m agatrickle.production_trim")
    parser.add_argument("parameters", help="TOML file of the loop, trim step and offset spread")
    for name in ("a_in", "a_fb", "beta", "c_uv", "noise_uv", "sigma_mv"):
        parser.add_argument(f"--{name.replace('_', '-')}", dest=name, type=float)
    parser.add_argument("--samples", type=int)
    parser.add_argument("--seed", type=int)
    parser.add_argument("--no-noise", dest="noise", action="store_const", const=False,
                        help="leave kT/C and the comparator noise out of the trim")
    parser.add_argument("--folder", help="where the bench is compiled, a temporary folder by default")
    arguments = vars(parser.parse_args(argv))
    path, folder = arguments.pop("parameters"), arguments.pop("folder")

    try:
        parameters = Parameters.read(path, **arguments)
        print(header(parameters), flush=True)
        with tempfile.TemporaryDirectory(prefix="agatrickle_trim_") as scratch:
            results, runs = run(parameters, folder or scratch, report=lambda line: print(line, flush=True))
        print(summary(results))
        print(f"simulations = {runs}")
    except (TrimError, model.ModelError, search.SearchError) as error:
        print(f"production_trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
