import os
from pathlib import Path

from agatrickle.measure import crossings, value_at
from agatrickle.ngspice_shared import Ngspice, SimulationError
from agatrickle import search

# TIMING
# The clock stays high for 5.75 ns after the supply and trim ramps, so the first evaluation starts
# from a precharge as settled as that of every later one. With 0.8 ns there, trim units 1.5
# times larger left the first threshold up to 1.4 mV under the second.
RAMP = 2e-9
PERIOD = 10e-9
EDGE = 50e-12
FIRST_EVALUATION = 8e-9  # phi2 rises
SECOND_EVALUATION = FIRST_EVALUATION + PERIOD
DECISION_TIME = FIRST_EVALUATION + 3e-9
INPUT_STEP = FIRST_EVALUATION + 5.5e-9  # after the first reset has begun
KICKBACK_AFTER = FIRST_EVALUATION + 7e-9  # 2 ns into the reset that follows the first evaluation
RESOLVE_STOP = SECOND_EVALUATION + 3e-9


def clock_wave(stop=RESOLVE_STOP):
    """PWL of clk: high from the supply ramp, then a 50 % clock whose falls lead each evaluation by 0.25 ns."""
    points = ["0 0", f"{RAMP:.4g} {{vdd}}"]
    edge, level = FIRST_EVALUATION - 0.25e-9, "{vdd}"
    while edge < stop:
        following = "0" if level != "0" else "{vdd}"
        points += [f"{edge:.5g} {level}", f"{edge + EDGE:.5g} {following}"]
        edge, level = edge + PERIOD / 2, following
    return f"pwl({' '.join(points)})"


# SHARED DECK PARTS
# The noise bench repeats the supply, clock and loads of this deck.
SUPPLY = f"vsupply vdd 0 pwl(0 0 {RAMP:.4g} {{vdd}})"

CLOCK = f"""\
* CLOCK THROUGH THE CLOCK GENERATOR
* rst_n is held low, so eq stays closed and phi2 is clk inverted without the release flop.
vclock clocksource 0 {clock_wave()}
rclock clocksource clockin 50
vreset reset 0 0
xclockgen clockin reset qp qn phi1 phi1b phi2 phi2d eq pre fbp fbn dout vdd 0 clockgen
"""

LOADS = """\
* COMPARATOR
xdut inp inn phi2 trim4 trim3 trim2 trim1 trim0 qp qn vdd 0 comparator

* ROUTES BETWEEN THE BLOCKS, AS IN THE TOP NETLIST
cw_phi2 phi2 0 30f
cw_qp qp 0 10f
cw_qn qn 0 10f
"""

# BENCH
# The source resistance is a parameter so that the kickback run can float the 10 pF
# capacitors. At 100 Mohm they keep their operating-point charge for the whole run.
# The input moves to vd after the first reset has begun.
DECK = """\
* comparator bench
.include {header}
.include {netlist}
.param vd=0 vpre=0 rsource=50 t4=0 t3=0 t2=0 t1=0 t0=0 vcm={common}

* SUPPLY AND TRIM
{supply}
vtrim4 trim4 0 pwl(0 0 {ramp} {{t4*vdd}})
vtrim3 trim3 0 pwl(0 0 {ramp} {{t3*vdd}})
vtrim2 trim2 0 pwl(0 0 {ramp} {{t2*vdd}})
vtrim1 trim1 0 pwl(0 0 {ramp} {{t1*vdd}})
vtrim0 trim0 0 pwl(0 0 {ramp} {{t0*vdd}})

{clock}
* INPUTS ON 10 PF
* The common mode is 0.6 V unless the run sets vcm (signoff sim --at vcm=...).
vinp sourcep 0 pwl(0 {{vcm+vpre/2}} {step} {{vcm+vpre/2}} {moved} {{vcm+vd/2}})
vinn sourcen 0 pwl(0 {{vcm-vpre/2}} {step} {{vcm-vpre/2}} {moved} {{vcm-vd/2}})
rinp sourcep inp {{rsource}}
rinn sourcen inn {{rsource}}
cinp inp 0 10p
cinn inn 0 10p

{loads}.save v(phi2) v(qp) v(qn) v(inp) v(inn)
.end
"""


class ComparatorBench:
    """Decisions, resolve times and kickback of one comparator sample, in one ngspice process."""

    def __init__(self, folder=None, header=None, netlist=None, vdd=None):
        self.folder = Path(folder or os.environ["SIGNOFF_DIR"])
        self.vdd = float(vdd if vdd is not None else os.environ["SIGNOFF_VDD"])
        deck = self.folder / "comparator_bench.sp"
        common = float(os.environ.get("SIGNOFF_VCM", "0.6"))
        deck.write_text(DECK.format(header=header or os.environ["SIGNOFF_HEADER"],
                                    netlist=netlist or os.environ["SIGNOFF_NETLIST"], common=common,
                                    supply=SUPPLY, clock=CLOCK, loads=LOADS, ramp=f"{RAMP:.4g}",
                                    step=f"{INPUT_STEP:.4g}", moved=f"{INPUT_STEP + EDGE:.4g}"))
        self.log = open(self.folder / "ngspice.log", "w")
        self.spice = Ngspice(log=self.log)
        self.spice.command(f"source {deck}")
        self.runs = 0

    def _run(self, stop, **parameters):
        for name, value in parameters.items():
            self.spice.command(f"alterparam {name}={value:.9g}")
        self.spice.command("reset")
        self.spice.command(f"tran 5p {stop:.4g} 0 20p")
        self.runs += 1
        names = ("time", "phi2", "qp", "qn", "inp", "inn")
        traces = {name: self.spice.vector(name) for name in names}
        self.spice.command("destroy all")
        return traces

    def _code(self, code):
        return dict(zip(("t4", "t3", "t2", "t1", "t0"), search.trim_bits(code)))

    def threshold(self, code, span, steps):
        """Differential input at which the decision turns high, searched from -span to +span."""
        return search.threshold(lambda differential: self.decide(differential, code), -span, span, steps)

    def decide(self, differential, code=0):
        """True when qp is high after the first evaluation with this differential input."""
        traces = self._run(DECISION_TIME, vd=differential, vpre=differential, rsource=50, **self._code(code))
        final = traces["qp"][-1] - traces["qn"][-1]
        if abs(final) < self.vdd / 2:
            raise SimulationError(f"the latch is unresolved at {differential * 1e3:.4f} mV, code {code}")
        return final > 0

    def resolve_time(self, differential, precondition, high, code=0):
        """Time from phi2 to the slower SR latch output crossing vdd/2 in the second evaluation.

        high is the decision expected there (qp rising). The first evaluation, at precondition,
        must leave the latch in the other state.
        """
        traces = self._run(RESOLVE_STOP, vd=differential, vpre=precondition, rsource=50, **self._code(code))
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
        traces = self._run(KICKBACK_AFTER + 0.1e-9, vd=differential, vpre=differential, rsource=1e8, **self._code(code))
        times = traces["time"]

        def difference(time):
            return value_at(times, traces["inp"], time) - value_at(times, traces["inn"], time)

        return difference(KICKBACK_AFTER) - difference(FIRST_EVALUATION - 0.1e-9)

    def close(self):
        self.log.close()
