import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from agatrickle import noise
from agatrickle.comparator_bench import CLOCK, LOADS, SECOND_EVALUATION, SUPPLY
from agatrickle.ngspice_shared import Ngspice, SimulationError, fell_back

EVALUATION = SECOND_EVALUATION - 1e-9  # the second evaluation, after a whole reset phase
STOP = SECOND_EVALUATION + 1e-9
OVERDRIVE = 1e-3
GRID = "dec 20 1e3 1e12"
PAIR = ("n.xdut.xinputp.nsg13_lv_nmos", "n.xdut.xinputn.nsg13_lv_nmos")
LATCH_PMOS = "n.xdut.xlatchpp.nsg13_lv_pmos"
LATCH_NMOS = ("n.xdut.xlatchnp.nsg13_lv_nmos", "n.xdut.xlatchnn.nsg13_lv_nmos")
LATCH_LEAK = 0.01  # latch current as a share of the pair's, below which the latch is not regenerating

# TRANSIENT
# Supply, clock, inputs and loads as in the comparator bench, with the drain nodes saved.
TRANSIENT = """\
* comparator noise bench, drain integration time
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
vinp sourcep 0 {plus}
vinn sourcen 0 {minus}
rinp sourcep inp 50
rinn sourcen inn 50
cinp inp 0 10p
cinn inn 0 10p

{loads}.save v(phi2) v(xdut.drainp) v(xdut.drainn)
.end
"""

# EVALUATION OPERATING POINT
# Sources hold the drain nodes at the level that the transient passes through in the middle of
# the integration, and the latch outputs at their precharge level, so the tail and the pair
# conduct as in evaluation and the latch cannot regenerate. A CCVS of 1 ohm on each drain
# source turns the drain current into the output of the noise analysis.
# ngspice refuses .noise on KLU, so this deck selects Sparse.
OPERATING_POINT = """\
* comparator noise bench, evaluation operating point
.include {header}
.include {netlist}
.option sparse
.param vdrain={vdd}
.nodeset v(qp)={vdd} v(qn)=0  ; one state for the SR latch, not its metastable point

* SUPPLY, CLOCK AND TRIM
vsupply vdd 0 {vdd}
vclock phi2 0 {vdd}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* DIFFERENTIAL INPUT AT 0.6 V
vcommon common 0 0.6
vdifferential differential 0 dc 0 ac 1
einp inp common differential 0 0.5
einn inn common differential 0 -0.5

* COMPARATOR
xdut inp inn phi2 trim4 trim3 trim2 trim1 trim0 qp qn vdd 0 comparator

* HOLD AND SENSE
vdrainp xdut.drainp 0 {{vdrain}}
vdrainn xdut.drainn 0 {{vdrain}}
vlatchp xdut.outp 0 {vdd}
vlatchn xdut.outn 0 {vdd}
hsensep sensep 0 vdrainp 1
hsensen sensen 0 vdrainn 1
.end
"""


class NoiseBench:
    def __init__(self):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.files = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"]}
        self.log = open(self.folder / "ngspice.log", "w")
        self.spice = Ngspice(log=self.log)

    def _deck(self, name, text, **values):
        path = self.folder / name
        path.write_text(text.format(**self.files, **values))
        self.spice.command(f"source {path}")

    def _value(self, device, parameter):
        self.spice.command(f"let probe = @{device}[{parameter}]")
        return self.spice.vector("probe")[0]

    def _operating_point(self):
        if fell_back(self.spice.command("op")):
            raise SimulationError("the operating point fell back to a transient one")

    def transient(self):
        self._deck("noise_transient.sp", TRANSIENT, supply=SUPPLY, clock=CLOCK, loads=LOADS,
                   plus=0.6 + OVERDRIVE / 2, minus=0.6 - OVERDRIVE / 2)
        if fell_back(self.spice.command(f"tran 5p {STOP:.4g} 0 20p")):
            raise SimulationError("the transient started from a transient operating point, so the precharge is not settled")
        path = self.folder / "noise_transient.txt"
        self.spice.command(f"wrdata {path} v(phi2) v(xdut.drainp) v(xdut.drainn)")
        self.spice.command("destroy all")
        return path

    def latch_threshold(self):
        """|V_TP| of a latch PMOS, whose terminals all sit at vdd whatever the drains do."""
        self._deck("noise_operating_point.sp", OPERATING_POINT, vdd=self.vdd)
        self._operating_point()
        threshold = abs(self._value(LATCH_PMOS, "vth"))
        self.spice.command("destroy all")
        return threshold

    def spectrum(self, vdrain):
        self.spice.command(f"alterparam vdrain={vdrain:.6g}")
        self.spice.command("reset")
        self._operating_point()
        state = {device: {name: self._value(device, name) for name in ("ids", "vds", "vdss", "sid", "sfl")}
                 for device in PAIR}
        for device, values in state.items():
            if values["vds"] <= values["vdss"]:
                raise SimulationError(f"{device} is not saturated: vds {values['vds']:.4g} V, vdsat {values['vdss']:.4g} V")
        current = min(values["ids"] for values in state.values())
        for device in LATCH_NMOS:
            if abs(self._value(device, "ids")) > LATCH_LEAK * current:
                raise SimulationError(f"{device} conducts, so the latch is regenerating at vdrain = {vdrain:.4g} V")
        self.spice.command(f"noise v(sensep,sensen) vdifferential {GRID}")
        # noise leaves its integrated plot current and the spectra just before it. Their names
        # count every plot of the process, so the spectra are reached as the previous plot.
        self.spice.command("setplot previous")
        path = self.folder / "noise_spectrum.txt"
        self.spice.command(f"wrdata {path} inoise_spectrum onoise_spectrum")
        self.spice.command("destroy all")
        thermal = sum(values["sid"] for values in state.values())
        flicker = sum(values["sfl"] for values in state.values())
        return path, thermal, flicker, current

    def close(self):
        self.log.close()


def main():
    bench = NoiseBench()

    # INTEGRATION TIME
    traces = bench.transient()
    threshold = bench.latch_threshold()
    times, phi2, drainp, drainn = noise.read_drains(traces)
    start, duration = noise.integration_time(times, phi2, drainp, drainn, bench.vdd, threshold, EVALUATION)
    vdrain = noise.drain_level(times, drainp, drainn, start + duration / 2)

    # SPECTRUM AT THE EVALUATION OPERATING POINT
    spectrum, thermal, flicker, current = bench.spectrum(vdrain)
    frequencies, inputs, outputs = noise.read_spectrum(spectrum)
    middle = noise.mid_band(duration)
    density = noise.density_at(frequencies, inputs, middle)
    share = noise.pair_share(middle, noise.density_at(frequencies, outputs, middle), thermal, flicker)
    sigma = noise.decision_sigma(frequencies, inputs, duration)
    bench.close()

    # FIGURES
    print(f"t_int_ps = {duration * 1e12:.2f}")
    print(f"latch_threshold_mv = {threshold * 1e3:.1f}")
    print(f"drain_hold_mv = {vdrain * 1e3:.1f}")
    print(f"pair_current_ua = {current * 1e6:.2f}")
    print(f"density_estimate_nv = {density * 1e9:.3f}")
    print(f"pair_share_estimate_pct = {share * 100:.1f}")
    print(f"noise_estimate_uv = {sigma * 1e6:.1f}")


if __name__ == "__main__":
    main()
