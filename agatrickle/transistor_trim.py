import dataclasses
import os
import subprocess
import tempfile
from pathlib import Path

from agatrickle import batch, measure, model, search
from agatrickle.ngspice_shared import SimulationError
from agatrickle.production_trim import LEVEL, RATIO, TrimError, offset_from_words, read_words, search_code, settled_word

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "trim_transistors.sp"
DRIVE = ROOT / "benches" / "modulator_drive.spi"
WORD_BENCH = (ROOT / "benches" / "bitstream_words_tb.sv", ROOT / "rtl" / "decimator.sv", ROOT / "model" / "word_log.sv")
TOP = "bitstream_words_tb"

# BITSTREAM
# The comparator holds v1 at its threshold from the first decisions on, so the loop needs no long
# settling after the preset. The word's window opens SKIP cycles after the release. With the slow
# fit in the model, such words read the offset within 0.1 mV of a window opened 300 cycles after
# the release, at comparator offsets of 0, +5 and -8 mV. The decimator bench reads two bits past
# the window.
SKIP = 20
BITS = SKIP + 2 * RATIO + 2
FIRST_DECISION = 187e-9  # dout holds the first decision from the clk rise at 185 ns, as in tb
PERIOD = 10e-9
WORDS = 3
LEAD = RATIO - 1 - SKIP  # zero bits that put the third word's window on bits SKIP to SKIP + 2N - 2
SECONDS = 120

# TRIM PORTS
# The drive ties the five trim ports to ground in one instance line. Here each port goes to vdd or
# ground as the code's bit asks, the way the SoC ties them.
TIED = "xdut vinp vinn vrefp vrefn clk rst_n 0 0 0 0 0 dout vdd 0 agatrickle"


def drive(code, source=DRIVE):
    """The modulator drive with the trim ports tied for a signed code."""
    text = Path(source).read_text()
    if text.count(TIED) != 1:
        raise TrimError(f"{source} does not hold the instance line with the trim ports at ground exactly once")
    ports = " ".join("vdd" if bit else "0" for bit in search.trim_bits(code))
    return text.replace("* trim code 0\n", f"* trim code {code}\n").replace(
        TIED, f"xdut vinp vinn vrefp vrefn clk rst_n {ports} dout vdd 0 agatrickle")


def read_bits(path, vdd, count=BITS):
    """The decisions on dout in a wrdata file, one a cycle from the first after the release."""
    try:
        times, traces = measure.read_traces(path, ["dout"])
        return measure.sample_bits(times, traces["dout"], FIRST_DECISION, PERIOD, count, vdd)
    except (OSError, measure.TraceError) as error:
        raise TrimError(f"no bitstream in {path}: {error}") from None


# WORDS FROM THE DECIMATOR RTL
class Decimator:
    """The decimator bench compiled once, run on one bit file at a time."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        try:
            iverilog = model.tool("iverilog")
            self.vvp = model.tool("vvp")
        except model.ModelError as error:
            raise TrimError(str(error)) from None
        self.program = self.folder / "bitstream_words.vvp"
        command = [iverilog, "-g2012", "-s", TOP, "-o", str(self.program)] + [str(source) for source in WORD_BENCH]
        result = subprocess.run(command, capture_output=True, text=True, timeout=SECONDS)
        if result.returncode != 0 or not self.program.is_file() or self.program.stat().st_size == 0:
            raise TrimError(f"iverilog failed ({result.returncode}): {(result.stderr or result.stdout).strip()[:2000]}")

    def word(self, bits):
        """The settled sinc2 word of a bitstream whose first bit is the first decision after the release."""
        bits = list(bits)
        if any(bit not in (0, 1) or isinstance(bit, bool) for bit in bits):
            raise TrimError("a bitstream holds only the whole numbers 0 and 1")
        handle, bit_path = tempfile.mkstemp(prefix="bits_", suffix=".txt", dir=self.folder)
        os.close(handle)
        handle, word_path = tempfile.mkstemp(prefix="words_", suffix=".txt", dir=self.folder)
        os.close(handle)
        try:
            Path(bit_path).write_text("".join(f"{bit}\n" for bit in bits))
            plusargs = [f"+bits={Path(bit_path).name}", f"+words={Path(word_path).name}", f"+lead={LEAD}",
                        f"+count={WORDS}"]
            try:
                result = subprocess.run([self.vvp, "-n", str(self.program.resolve())] + plusargs, capture_output=True,
                                        text=True, cwd=self.folder, timeout=SECONDS)
            except subprocess.TimeoutExpired:
                raise TrimError(f"vvp ran longer than {SECONDS} s") from None
            if result.returncode != 0:
                raise TrimError(f"vvp failed ({result.returncode}): {(result.stderr or result.stdout).strip()[:2000]}")
            try:
                return settled_word(read_words(word_path, WORDS))
            except TrimError as error:
                said = " ".join(line for line in result.stdout.splitlines() if line.startswith(TOP))
                raise TrimError(f"{error} {said}".strip()) from None
        finally:
            os.unlink(bit_path)
            os.unlink(word_path)


# TRANSISTOR READINGS
class Modulator:
    """Offset readings of one mismatch sample: two ngspice runs side by side for each code."""

    def __init__(self, folder, vdd, header=None, netlist=None):
        self.folder = Path(folder)
        self.vdd = float(vdd)
        self.header, self.netlist = header, netlist
        self.decimator = Decimator(self.folder / "decimator")
        self.runs = 0

    def start(self, code, vin, name):
        """One ngspice run of the whole modulator in a folder of its own."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "trim_drive.spi").write_text(drive(code))
        deck = batch.write_deck(DECK, folder, "trim_transistors", {"vin": vin}, self.header, self.netlist)
        return batch.Batch(deck)

    def finish(self, run):
        try:
            run.finish()
        except SimulationError as error:
            raise TrimError(str(error)) from None
        self.runs += 1
        return self.decimator.word(read_bits(run.deck.parent / "dout.txt", self.vdd))

    def word(self, code, vin):
        """The settled word of a single run, for a first look at the bench."""
        return self.finish(self.start(code, vin, f"single_{code:+d}"))

    def offset(self, code):
        """Input offset in volts at a code, from the words at +LEVEL and -LEVEL."""
        plus = self.start(code, LEVEL, f"code_{code:+d}_plus")
        minus = self.start(code, -LEVEL, f"code_{code:+d}_minus")
        try:
            positive = self.finish(plus)
        finally:
            minus.process.wait()
        return offset_from_words(positive, self.finish(minus))


# ONE SAMPLE
@dataclasses.dataclass
class Result:
    before: float   # input offsets, volts
    code: int
    after: float
    readings: dict  # input offset by code, in the order read


def trim(measure_offset):
    """Search of one sample. Transient noise is not simulated, so a second reading of the chosen
    code would repeat the search's own, and that reading is the trimmed offset."""
    code, readings = search_code(measure_offset)
    return Result(readings[0], code, readings[code], readings)


def figures(result):
    """The sample's figures as name = value lines."""
    lines = [f"offset_before_mv = {result.before * 1e3:.4f}",
             f"offset_after_mv = {result.after * 1e3:.4f}",
             f"code = {result.code}"]
    for number, (code, offset) in enumerate(result.readings.items(), 1):
        lines += [f"reading{number}_code = {code}", f"reading{number}_mv = {offset * 1e3:.4f}"]
    return lines
