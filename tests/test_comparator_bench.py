from pathlib import Path

import pytest

from agatrickle import comparator_bench as bench
from agatrickle.ngspice_shared import SimulationError, fell_back

CASES = Path(__file__).parent / "cases"


def clock_edges(wave):
    values = wave[len("pwl("):-1].split()
    points = list(zip(values[::2], values[1::2]))
    return [(float(time), after) for (time, before), (_, after) in zip(points, points[1:]) if before != after]


# TIMING
def test_clock_falls_lead_each_evaluation():
    falls = [time for time, level in clock_edges(bench.clock_wave()) if level == "0"]
    assert falls[:2] == pytest.approx([bench.FIRST_EVALUATION - 0.25e-9, bench.SECOND_EVALUATION - 0.25e-9])


def test_operating_point_is_the_precharge():
    wave = bench.clock_wave()
    assert wave.startswith("pwl(0 {vdd} ")
    assert clock_edges(wave)[0] == (pytest.approx(bench.FIRST_EVALUATION - 0.25e-9), "0")
    assert "pwl" not in bench.SUPPLY


def test_input_moves_inside_the_first_reset():
    reset = bench.FIRST_EVALUATION + bench.PERIOD / 2
    assert bench.DECISION_TIME < reset < bench.INPUT_STEP < bench.SECOND_EVALUATION - 0.25e-9
    assert reset < bench.KICKBACK_AFTER < bench.SECOND_EVALUATION


def test_input_wave_known_answer():
    values = [float(value) for value in bench.input_wave(0.61, 0.59).split()]
    assert values == pytest.approx([0, 0.61, bench.INPUT_STEP, 0.61, bench.INPUT_STEP + bench.EDGE, 0.59])


# OPERATING POINT GUESS
def test_nodesets_known_answer():
    lines = bench.nodesets((CASES / "wrnodev_operating_point.sp").read_text()).splitlines()
    assert len(lines) == 10
    assert lines[0] == ".nodeset v(vdd)=1.08"
    assert ".nodeset v(xdut.tail)=0.648973" in lines
    assert ".nodeset v(qn)=2.7044e-08" in lines


@pytest.mark.parametrize("text", ["", "* only a title\n", ".ic v(qp) = \n", ".ic v(qp) = 1.0x8\n",
                                  ".ic v(qp) = nan\n", ".ic qp = 1.08\n", ".nodeset v(qp) = 1.08\n"])
def test_nodesets_garbled(text):
    with pytest.raises(SimulationError):
        bench.nodesets(text)


def test_fell_back():
    assert not fell_back(["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"])
    assert fell_back(["Warning: source stepping failed", "Note: Transient op started",
                      "Note: Transient op finished successfully"])


# CLOCKING
def transistors(text):
    """(name, drain, gate, source, model, width) of every kit MOS line."""
    found = []
    for line in text.splitlines():
        fields = line.split(";")[0].split()
        if len(fields) > 5 and fields[5].startswith("sg13_lv_"):
            width = next(field for field in fields if field.startswith("w="))
            found.append((fields[0], fields[1], fields[2], fields[3], fields[5], width))
    return found


def stages(text, start, end):
    """Inverters from start to end, following gate to drain."""
    outputs = {}
    for _, drain, gate, _, _, _ in transistors(text):
        outputs.setdefault(gate, set()).add(drain)
    count, nodes = 0, {start}
    while end not in nodes:
        nodes = {drain for node in nodes for drain in outputs.get(node, ())}
        count += 1
        if not nodes or count > 10:
            raise AssertionError(f"no path from {start} to {end}")
    return count


def test_clockings_known():
    assert bench.CLOCKS["generator"] is bench.CLOCK
    assert "clockgen" in bench.CLOCK
    assert "clockgen" not in bench.BENCH_CLOCK


def test_bench_clock_is_the_same_wave_through_50_ohm():
    assert f"vclock clocksource 0 {bench.clock_wave()}" in bench.BENCH_CLOCK
    assert "rclock clocksource clockin 50\n" in bench.BENCH_CLOCK


def test_bench_phi2_is_clk_inverted():
    # Three stages as in the clock generator, so the falls of clk still lead each evaluation.
    assert stages(bench.BENCH_CLOCK, "clockin", "phi2") == 3


def test_bench_phi2_driver_sized_as_the_clock_generator():
    drivers = {(model, width) for _, drain, _, _, model, width in transistors(bench.BENCH_CLOCK) if drain == "phi2"}
    assert drivers == {("sg13_lv_nmos", "w=3u"), ("sg13_lv_pmos", "w=8u")}


def test_bench_clock_loads_qp_and_qn_with_the_clock_generator_gates():
    generator = (Path(__file__).parent.parent / "circuit" / "clockgen.spice").read_text()
    for net in ("qp", "qn"):
        gates = sorted((model, width) for _, _, gate, _, model, width in transistors(generator) if gate == net)
        loads = sorted((model, width) for _, _, gate, _, model, width in transistors(bench.BENCH_CLOCK) if gate == net)
        assert gates and loads == gates


def test_bench_clock_passes_qp_to_the_output_flop_as_the_clock_generator():
    generator = (Path(__file__).parent.parent / "circuit" / "clockgen.spice").read_text()

    def channels(text):
        return sorted((model, width, gate) for _, drain, gate, source, model, width in transistors(text)
                      if "qp" in (drain, source))

    assert channels(generator) == channels(bench.BENCH_CLOCK)
    assert not any("qn" in (drain, source) for _, drain, _, source, _, _ in transistors(bench.BENCH_CLOCK))


def test_unknown_clocking_refused():
    with pytest.raises(ValueError):
        bench.ComparatorBench(folder=".", header="none", netlist="none", vdd=1.2, clock="external")
