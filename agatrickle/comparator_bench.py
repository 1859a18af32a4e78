import os
from pathlib import Path

from agatrickle.measure import crossings, value_at
from agatrickle.ngspice_shared import Ngspice, SimulationError
from agatrickle import search

FIRST_EVALUATION = 3e-9  # phi2 rises, supply settled
SECOND_EVALUATION = 13e-9
DECISION_TIME = 6e-9  # 3 ns into the first evaluation
KICKBACK_AFTER = 10e-9  # 2 ns into the reset that follows the first evaluation
RESOLVE_STOP = 16e-9

# BENCH
# The source resistance is a parameter so that the kickback run can float the 10 pF
# capacitors. At 100 Mohm they keep their operating-point charge for the whole run.
# The input moves to vd at 8.5 ns, after the first reset has begun.
DECK = """\
* comparator bench
.include {header}
.include {netlist}
.param vd=0 vpre=0 rsource=50 t4=0 t3=0 t2=0 t1=0 t0=0 vcm={common}

* SUPPLY AND TRIM
vsupply vdd 0 pwl(0 0 2n {{vdd}})
vtrim4 trim4 0 pwl(0 0 2n {{t4*vdd}})
vtrim3 trim3 0 pwl(0 0 2n {{t3*vdd}})
vtrim2 trim2 0 pwl(0 0 2n {{t2*vdd}})
vtrim1 trim1 0 pwl(0 0 2n {{t1*vdd}})
vtrim0 trim0 0 pwl(0 0 2n {{t0*vdd}})

* CLOCK THROUGH THE CLOCK GENERATOR
* rst_n is held low, so eq stays closed and phi2 is clk inverted without the release flop.
vclock clocksource 0 pwl(0 0 2n {{vdd}} 2.75n {{vdd}} 2.8n 0 7.75n 0 7.8n {{vdd}} 12.75n {{vdd}} 12.8n 0 17.75n 0 17.8n {{vdd}})
rclock clocksource clockin 50
vreset reset 0 0
xclockgen clockin reset qp qn phi1 phi1b phi2 phi2d eq pre fbp fbn dout vdd 0 clockgen

* INPUTS ON 10 PF
* The common mode is 0.6 V unless the run sets vcm (signoff sim --at vcm=...).
vinp sourcep 0 pwl(0 {{vcm+vpre/2}} 8.5n {{vcm+vpre/2}} 8.55n {{vcm+vd/2}})
vinn sourcen 0 pwl(0 {{vcm-vpre/2}} 8.5n {{vcm-vpre/2}} 8.55n {{vcm-vd/2}})
rinp sourcep inp {{rsource}}
rinn sourcen inn {{rsource}}
cinp inp 0 10p
cinn inn 0 10p

* COMPARATOR
xdut inp inn phi2 trim4 trim3 trim2 trim1 trim0 qp qn vdd 0 comparator

* ROUTES BETWEEN THE BLOCKS, AS IN THE TOP NETLIST
cw_phi2 phi2 0 30f
cw_qp qp 0 10f
cw_qn qn 0 10f
.save v(phi2) v(qp) v(qn) v(inp) v(inn)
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
                                    netlist=netlist or os.environ["SIGNOFF_NETLIST"], common=common))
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
