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
