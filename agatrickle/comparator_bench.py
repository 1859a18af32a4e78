import math
import os
import re
from pathlib import Path

from agatrickle.measure import crossings, value_at
from agatrickle.ngspice_shared import Ngspice, SimulationError, fell_back
from agatrickle import search

# TIMING
# The supply, the trims and clk stand at their levels from t = 0, so the run starts from the
# operating point of the precharge and the first evaluation follows at once.
PERIOD = 10e-9
EDGE = 50e-12
FIRST_EVALUATION = 0.5e-9  # phi2 rises
SECOND_EVALUATION = FIRST_EVALUATION + PERIOD
DECISION_TIME = FIRST_EVALUATION + 3e-9
INPUT_STEP = FIRST_EVALUATION + 5.5e-9  # after the first reset has begun
KICKBACK_AFTER = FIRST_EVALUATION + 7e-9  # 2 ns into the reset that follows the first evaluation
RESOLVE_STOP = SECOND_EVALUATION + 3e-9
READ_LEVEL = 0.9  # of vdd on a read inverter's output: the latch has regenerated
SETTLE = 0.5e-9  # then the read inverter, the set or reset inverter and the SR latch's NANDs
SOURCE = 50  # ohm, in front of each 10 pF input capacitor
FLOATING = 1e8  # ohm, the kickback run's source, so the 10 pF keep their operating-point charge
TRIMS = ("vtrim4", "vtrim3", "vtrim2", "vtrim1", "vtrim0")


def clock_wave(stop=RESOLVE_STOP):
    """PWL of clk: high from t = 0, then a 50 % clock whose falls lead each evaluation by 0.25 ns."""
    points = ["0 {vdd}"]
    edge, level = FIRST_EVALUATION - 0.25e-9, "{vdd}"
    while edge < stop:
        following = "0" if level != "0" else "{vdd}"
        points += [f"{edge:.5g} {level}", f"{edge + EDGE:.5g} {following}"]
        edge, level = edge + PERIOD / 2, following
    return f"pwl({' '.join(points)})"


def input_wave(before, after):
    """PWL points of one input: before until the step inside the first reset, then after."""
    return f"0 {before:.9g} {INPUT_STEP:.4g} {before:.9g} {INPUT_STEP + EDGE:.4g} {after:.9g}"


# SHARED DECK PARTS
# The noise bench repeats the supply, clock and loads of this deck.
SUPPLY = "vsupply vdd 0 {vdd}"

CLOCK = f"""\
* CLOCK THROUGH THE CLOCK GENERATOR
* rst_n is held low, so eq stays closed and phi2 is clk inverted without the release flop.
vclock clocksource 0 {clock_wave()}
rclock clocksource clockin 50
vreset reset 0 0
xclockgen clockin reset qp qn phi1 phi1b phi2 phi2d eq pre fbp fbn dout vdd 0 clockgen
"""

BENCH_CLOCK = f"""\
* CLOCK THROUGH BENCH INVERTERS
* The clock generator's path from clk to phi2 (clkb, phi2_n and the phi2 driver) as three
* inverters of its sizes, so phi2 is clk inverted. clkbuf drives the output flop's gates.
vclock clocksource 0 {clock_wave()}
rclock clocksource clockin 50
xclkbn clkb clockin 0 0 sg13_lv_nmos w=1.5u l=0.13u
xclkbp clkb clockin vdd vdd sg13_lv_pmos w=3u l=0.13u
xclkdn clkbuf clkb 0 0 sg13_lv_nmos w=1u l=0.13u
xclkdp clkbuf clkb vdd vdd sg13_lv_pmos w=2u l=0.13u
xphi2an phi2_n clkb 0 0 sg13_lv_nmos w=1.5u l=0.13u  ; the NAND's two 3 um in series
xphi2ap phi2_n clkb vdd vdd sg13_lv_pmos w=3u l=0.13u
xphi2n phi2 phi2_n 0 0 sg13_lv_nmos w=3u l=0.13u
xphi2p phi2 phi2_n vdd vdd sg13_lv_pmos w=8u l=0.13u

* CLOCK GENERATOR INPUTS ON QP AND QN
* The feedback steering gates on both, and on qp the output flop's master latch as it runs
* with rst_n high. phi1_req_n stays high while clk is low, so the steering gates see vdd there,
* and the master's input gate conducts, so qp carries the master in evaluation.
xfbpsn vdd qp fbp_n 0 sg13_lv_nmos w=2u l=0.13u
xfbpsp vdd qn fbp_n vdd sg13_lv_pmos w=2u l=0.13u
xfbphold fbp_n qp vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xfbpp fbp fbp_n vdd vdd sg13_lv_pmos w=6u l=0.13u
xfbpn fbp fbp_n 0 0 sg13_lv_nmos w=3u l=0.13u
xfbnsn vdd qn fbn_n 0 sg13_lv_nmos w=2u l=0.13u
xfbnsp vdd qp fbn_n vdd sg13_lv_pmos w=2u l=0.13u
xfbnhold fbn_n qn vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xfbnp fbn fbn_n vdd vdd sg13_lv_pmos w=6u l=0.13u
xfbnn fbn fbn_n 0 0 sg13_lv_nmos w=3u l=0.13u
xdmtn qp clkb dout_master 0 sg13_lv_nmos w=0.5u l=0.13u
xdmtp qp clkbuf dout_master vdd sg13_lv_pmos w=0.5u l=0.13u
xdmnn dout_master_n dout_master 0 0 sg13_lv_nmos w=0.5u l=0.13u  ; the NAND's input with rst_n high
xdmnp dout_master_n dout_master vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xdmfn dout_master_fb dout_master_n 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdmfp dout_master_fb dout_master_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xdmkn dout_master_fb clkbuf dout_master 0 sg13_lv_nmos w=0.5u l=0.13u
xdmkp dout_master_fb clkb dout_master vdd sg13_lv_pmos w=0.5u l=0.13u
"""

CLOCKS = {"generator": CLOCK, "bench": BENCH_CLOCK}

LOADS = """\
* COMPARATOR
xdut inp inn phi2 trim4 trim3 trim2 trim1 trim0 qp qn vdd 0 comparator

* ROUTES BETWEEN THE BLOCKS, AS IN THE TOP NETLIST
cw_phi2 phi2 0 30f
cw_qp qp 0 10f
cw_qn qn 0 10f

* SR LATCH STATE
* A nodeset on qp did not survive the gmin stepping of a cold operating point, which may leave the
* SR latch anywhere. The operating point holds qp high, the state that a ramped supply left.
.ic v(qp)={vdd} v(qn)=0
"""

# BENCH
# Every run sets its sources with alter, because a reset parses the kit's models again and took
# about 1 s of each run. The common mode is 0.6 V unless the run sets vcm (signoff sim --at
# vcm=...), and the input moves after the first reset has begun.
DECK = """\
* comparator bench
.include {header}
.include {netlist}

* SUPPLY AND TRIM
{supply}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

{clock}
* INPUTS ON 10 PF
vinp sourcep 0 pwl({plus})
vinn sourcen 0 pwl({minus})
rinp sourcep inp {source}
rinn sourcen inn {source}
cinp inp 0 10p
cinn inn 0 10p

{loads}.include {start}
.save v(phi2) v(qp) v(qn) v(inp) v(inn) v(xdut.tail) v(xdut.readp) v(xdut.readn)
.end
"""

WRITTEN_NODE = re.compile(r"\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)", re.I)


def nodesets(written):
    """.nodeset lines from the .ic lines of node voltages that ngspice's wrnodev writes."""
    lines = []
    for line in written.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = WRITTEN_NODE.fullmatch(line.strip())
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SimulationError(f"not a node voltage: {line.strip()[:60]!r}")
        lines.append(f".nodeset v({match[1]})={match[2]}")
    if not lines:
        raise SimulationError("no node voltage to start from")
    return "\n".join(lines) + "\n"


class ComparatorBench:
    """Decisions, resolve times and kickback of one comparator sample, in one ngspice process."""

    def __init__(self, folder=None, header=None, netlist=None, vdd=None, clock="generator"):
        if clock not in CLOCKS:
            raise ValueError(f"no clocking {clock!r}, only {', '.join(CLOCKS)}")
        self.folder = Path(folder or os.environ["SIGNOFF_DIR"])
        self.vdd = float(vdd if vdd is not None else os.environ["SIGNOFF_VDD"])
        self.common = float(os.environ.get("SIGNOFF_VCM", "0.6"))
        deck = self.folder / "comparator_bench.sp"
        start = self.folder / "comparator_start.sp"
        deck.write_text(DECK.format(header=header or os.environ["SIGNOFF_HEADER"],
                                    netlist=netlist or os.environ["SIGNOFF_NETLIST"],
                                    supply=SUPPLY, clock=CLOCKS[clock], loads=LOADS, start=start, source=SOURCE,
                                    plus=input_wave(self.common, self.common),
                                    minus=input_wave(self.common, self.common)))
        start.write_text("* none yet\n")
        self.log = open(self.folder / "ngspice.log", "w")
        self.spice = Ngspice(log=self.log)
        self.spice.command(f"source {deck}")
        self.runs = 0

        # OPERATING POINT GUESS
        # Newton fails on the precharge from a cold start, and gmin stepping then takes about
        # 220 iterations. The operating point at code 0 and zero input is kept as nodesets, which
        # only steer the start, and later runs converge in 4 to 25 iterations.
        if fell_back(self.spice.command("op")):
            raise SimulationError("the operating point fell back to a transient one")
        written = self.folder / "comparator_operating_point.sp"
        self.spice.command(f"wrnodev {written}")
        guess = nodesets(written.read_text())

        # TAIL AFTER A RESET
        # In precharge the tail floats and creeps up through the pair. It reaches about 0.38 V in
        # a reset phase but 0.65 V at the operating point, where the code 15 threshold read
        # 0.2 mV above that of a later evaluation. Every run therefore starts the tail at its
        # level one period after an evaluation at code 0 and zero input.
        traces = self._run(PERIOD, 0.0, 0.0, 0)
        self.tail = traces["tail"][-1]
        start.write_text(guess + f".ic v(xdut.tail)={self.tail:.6g}\n")
        self.spice.command("remcirc")
        self.spice.command(f"source {deck}")
        self.runs = 0

    def _run(self, stop, differential, precondition, code, source=SOURCE, early=False):
        """One transient to stop. With early, it ends SETTLE after either read inverter of the
        latch has switched, since nothing changes after that but the time step."""
        self.spice.command(f"alter @vinp[pwl] = [ {input_wave(self.common + precondition / 2, self.common + differential / 2)} ]")
        self.spice.command(f"alter @vinn[pwl] = [ {input_wave(self.common - precondition / 2, self.common - differential / 2)} ]")
        for name in ("rinp", "rinn"):
            self.spice.command(f"alter {name} resistance = {source:.6g}")
        for name, bit in zip(TRIMS, search.trim_bits(code)):
            self.spice.command(f"alter {name} dc = {bit * self.vdd:.6g}")
        if early:
            for node in ("readp", "readn"):
                self.spice.command(f"stop when v(xdut.{node}) > {READ_LEVEL * self.vdd:.6g}")
        printed = self.spice.command(f"tran 5p {stop:.4g} 0 20p")
        if early:
            self.spice.command("delete all")
            switched = self.spice.vector("time")[-1]
            if switched < stop * (1 - 1e-6):  # stopped by a read inverter
                self.spice.command(f"stop when time > {switched + SETTLE:.6g}")
                printed += self.spice.command("resume")
                self.spice.command("delete all")
        self.runs += 1
        if fell_back(printed):
            raise SimulationError("the operating point fell back to a transient one, so the precharge is not settled")
        names = ("time", "phi2", "qp", "qn", "inp", "inn", "xdut.tail")
        traces = {name.removeprefix("xdut."): self.spice.vector(name) for name in names}
        self.spice.command("destroy all")
        if abs(traces["qp"][0] - traces["qn"][0]) < self.vdd / 2:
            raise SimulationError("the SR latch starts between its states")
        return traces

    def threshold(self, code, span, steps):
        """Differential input at which the decision turns high, searched from -span to +span."""
        return search.threshold(lambda differential: self.decide(differential, code), -span, span, steps)

    def decide(self, differential, code=0):
        """True when qp is high after the first evaluation with this differential input.

        The run ends SETTLE after the latch has switched, or at DECISION_TIME if it has not.
        """
        traces = self._run(DECISION_TIME, differential, differential, code, early=True)
        final = traces["qp"][-1] - traces["qn"][-1]
        if abs(final) < self.vdd / 2:
            raise SimulationError(f"the latch is unresolved at {differential * 1e3:.4f} mV, code {code}")
        return final > 0

    def resolve_time(self, differential, precondition, high, code=0):
        """Time from phi2 to the slower SR latch output crossing vdd/2 in the second evaluation.

        high is the decision expected there (qp rising). The first evaluation, at precondition,
        must leave the latch in the other state.
        """
        traces = self._run(RESOLVE_STOP, differential, precondition, code)
        times, level = traces["time"], self.vdd / 2
        edges = [time for time in crossings(times, traces["phi2"], level, True) if time > SECOND_EVALUATION - 1e-9]
        if not edges:
            raise SimulationError("no phi2 edge in the second evaluation")
        rise, fall = ("qp", "qn") if high else ("qn", "qp")
        outputs = [[time for time in crossings(times, traces[name], level, rising) if time > edges[0]]
                   for name, rising in ((rise, True), (fall, False))]
        if not all(outputs):
            raise SimulationError(f"the SR latch did not change state at {differential * 1e3:.4f} mV, code {code}")
        return max(output[0] for output in outputs) - edges[0]

    def kickback(self, differential, code=0):
        """Change of the differential input over one evaluation and reset, on floating 10 pF."""
        traces = self._run(KICKBACK_AFTER + 0.1e-9, differential, differential, code, FLOATING)
        times = traces["time"]

        def difference(time):
            return value_at(times, traces["inp"], time) - value_at(times, traces["inn"], time)

        return difference(KICKBACK_AFTER) - difference(FIRST_EVALUATION - 0.1e-9)

    def close(self):
        self.log.close()
