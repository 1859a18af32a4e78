import pytest

from agatrickle import comparator_bench as bench


def clock_edges(wave):
    values = wave[len("pwl("):-1].split()
    points = list(zip(values[::2], values[1::2]))
    return [(float(time), after) for (time, before), (_, after) in zip(points, points[1:]) if before != after]


def test_clock_falls_lead_each_evaluation():
    falls = [time for time, level in clock_edges(bench.clock_wave()) if level == "0"]
    assert falls[:2] == pytest.approx([bench.FIRST_EVALUATION - 0.25e-9, bench.SECOND_EVALUATION - 0.25e-9])


def test_first_evaluation_waits_a_whole_reset_after_the_ramp():
    first_fall = min(time for time, level in clock_edges(bench.clock_wave()) if level == "0")
    assert first_fall - bench.RAMP >= bench.PERIOD / 2


def test_input_moves_inside_the_first_reset():
    reset = bench.FIRST_EVALUATION + bench.PERIOD / 2
    assert bench.DECISION_TIME < reset < bench.INPUT_STEP < bench.SECOND_EVALUATION - 0.25e-9
    assert reset < bench.KICKBACK_AFTER < bench.SECOND_EVALUATION
