import math
from pathlib import Path

import pytest

from agatrickle import search
from agatrickle.ngspice_shared import Ngspice, SimulationError, errors

CASES = Path(__file__).parent / "cases"
LSB = 1.6e-3


def comparator(offset):
    """Decision of an ideal comparator whose threshold is offset."""
    return lambda differential: differential > offset


def trimmed(offset, lsb=LSB, polarity=1):
    """Decision at zero input of a comparator whose threshold moves by lsb a code."""
    return lambda code: 0 > offset + polarity * lsb * code


# THRESHOLD
@pytest.mark.parametrize("offset", [7.3e-3, -7.3e-3, 0.0, 39e-3])
def test_threshold_known_answer(offset):
    step = 80e-3 / 2 ** 12
    found = search.threshold(comparator(offset), -40e-3, 40e-3, 12)
    assert abs(found - offset) <= step


def test_threshold_uses_the_step_count():
    calls = []

    def decide(differential):
        calls.append(differential)
        return differential > 1e-3

    search.threshold(decide, -40e-3, 40e-3, 10)
    assert len(calls) == 12


def test_threshold_never_flips():
    with pytest.raises(search.SearchError, match="never goes high"):
        search.threshold(comparator(50e-3), -40e-3, 40e-3, 12)


def test_threshold_high_at_low_end():
    with pytest.raises(search.SearchError, match="already high"):
        search.threshold(comparator(-50e-3), -40e-3, 40e-3, 12)


def test_threshold_reversed_comparator():
    with pytest.raises(search.SearchError):
        search.threshold(lambda differential: differential < 2e-3, -40e-3, 40e-3, 12)


@pytest.mark.parametrize("answer", [None, 1, "1", 0.0])
def test_threshold_garbled_decision(answer):
    with pytest.raises(search.SearchError, match="not True or False"):
        search.threshold(lambda differential: answer, -40e-3, 40e-3, 12)


@pytest.mark.parametrize("low, high, steps", [(1e-3, -1e-3, 8), (0.0, 0.0, 8), (-1e-3, 1e-3, 0), (-1e-3, math.nan, 8)])
def test_threshold_bad_bracket(low, high, steps):
    with pytest.raises(search.SearchError):
        search.threshold(comparator(0.0), low, high, steps)


# TRIM BITS
@pytest.mark.parametrize("code, bits", [(0, (0, 0, 0, 0, 0)), (5, (0, 0, 1, 0, 1)), (-5, (1, 0, 1, 0, 1)),
                                        (15, (0, 1, 1, 1, 1)), (-8, (1, 1, 0, 0, 0))])
def test_trim_bits(code, bits):
    assert search.trim_bits(code) == bits


@pytest.mark.parametrize("code", [16, -16, 1.0, True, None])
def test_trim_bits_out_of_range(code):
    with pytest.raises(search.SearchError):
        search.trim_bits(code)


# TRIM CODE
@pytest.mark.parametrize("offset, code", [(7.3e-3, -5), (-7.3e-3, 5), (0.5e-3, -1), (-2.0e-3, 2), (23.5e-3, -15)])
def test_trim_code_sign_and_size(offset, code):
    # First code past the offset: 7.3 mV needs 4.56 LSB, so -5 flips the decision and -4 does not.
    assert search.trim_code(trimmed(offset), offset) == code


def test_trim_code_other_polarity():
    assert search.trim_code(trimmed(7.3e-3, polarity=-1), 7.3e-3, polarity=-1) == 5


def test_trim_code_out_of_range_saturates():
    assert search.trim_code(trimmed(40e-3), 40e-3) == -15
    assert search.trim_code(trimmed(-40e-3), -40e-3) == 15


def test_trim_code_zero_offset():
    assert search.trim_code(lambda code: pytest.fail("no decision is needed"), 0.0) == 0


def test_trim_code_garbled():
    with pytest.raises(search.SearchError):
        search.trim_code(lambda code: "high", 5e-3)
    with pytest.raises(search.SearchError):
        search.trim_code(trimmed(5e-3), math.inf)
    with pytest.raises(search.SearchError):
        search.trim_code(trimmed(5e-3), 5e-3, polarity=2)


def test_trim_code_then_nearest_leaves_half_a_step():
    for offset in [x * 0.37e-3 for x in range(-60, 61)]:
        code = search.trim_code(trimmed(offset), offset)
        neighbour = code - (1 if code > 0 else -1) if code else 0
        candidates = {candidate: offset + LSB * candidate for candidate in {code, neighbour}}
        best = search.nearest(candidates)
        assert abs(candidates[best]) <= LSB / 2 + 1e-12


# NEAREST
def test_nearest_both_orders():
    assert search.nearest({-3: 0.9e-3, -4: -0.4e-3}) == -4
    assert search.nearest({-4: -0.4e-3, -3: 0.9e-3}) == -4
    assert search.nearest({2: -0.2e-3, 3: 1.1e-3}) == 2
    assert search.nearest({3: 1.1e-3, 2: -0.2e-3}) == 2


def test_nearest_tie_goes_to_smaller_code():
    assert search.nearest({5: 0.5e-3, 6: -0.5e-3}) == 5
    assert search.nearest({6: -0.5e-3, 5: 0.5e-3}) == 5


def test_nearest_bad_input():
    with pytest.raises(search.SearchError):
        search.nearest({})
    with pytest.raises(search.SearchError):
        search.nearest({1: math.nan})
    with pytest.raises(search.SearchError):
        search.nearest({20: 0.1e-3})


# SLOWEST
def test_slowest_both_orders():
    assert search.slowest([1.1e-9, 1.4e-9, 0.9e-9]) == 1.4e-9
    assert search.slowest([1.4e-9, 0.9e-9, 1.1e-9]) == 1.4e-9
    assert search.slowest([0.9e-9, 1.1e-9, 1.4e-9]) == 1.4e-9


@pytest.mark.parametrize("times", [[], [1e-9, math.nan], [1e-9, None], [math.inf]])
def test_slowest_missing(times):
    with pytest.raises(search.SearchError):
        search.slowest(times)


# NGSPICE OUTPUT
def test_errors_found_in_log():
    found = errors((CASES / "ngspice_error_log.txt").read_text().splitlines())
    assert any("Error on line 2049" in line for line in found)
    assert any("interrupted due to error" in line for line in found)


def test_clean_log_has_no_errors():
    assert errors((CASES / "ngspice_clean_log.txt").read_text().splitlines()) == []


@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spiceinit")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    patch = pytest.MonkeyPatch()
    patch.setenv("SPICE_USERINIT_DIR", str(folder))
    try:
        yield Ngspice()
    finally:
        patch.undo()


def test_shared_library_known_answer(spice, tmp_path):
    # An RC of 1 ns charged from 1 V: at 1 ns the node is at 1 - 1/e.
    deck = tmp_path / "rc.sp"
    deck.write_text("* rc\nv1 in 0 1\nr1 in out 1k\nc1 out 0 1p ic=0\n.end\n")
    spice.command(f"source {deck}")
    spice.command("tran 1p 1n uic")
    times, values = spice.vector("time"), spice.vector("out")
    assert times[-1] == pytest.approx(1e-9)
    assert values[-1] == pytest.approx(1 - math.exp(-1), abs=2e-3)
    spice.command("destroy all")


def test_shared_library_missing_vector(spice):
    with pytest.raises(SimulationError, match="no vector"):
        spice.vector("nothing_by_this_name")


def test_shared_library_bad_command(spice):
    with pytest.raises(SimulationError):
        spice.command("source /nonexistent/deck.sp")


# THRESHOLD FROM ZERO
@pytest.mark.parametrize("offset", [1.234e-3, -1.234e-3, 3.9e-3, -0.02e-3])
def test_threshold_from_zero_matches_the_full_bisection(offset):
    near, steps = 4e-3, 7
    found = search.threshold_from_zero(comparator(offset), near, steps)
    assert found == search.threshold(comparator(offset), -near, near, steps + 1)
    assert abs(found - offset) <= 2 * near / 2 ** (steps + 1)


def test_threshold_from_zero_searches_one_side():
    calls = []

    def decide(differential):
        calls.append(differential)
        return differential > -1.5e-3

    search.threshold_from_zero(decide, 4e-3, 7)
    assert calls[:3] == [0.0, -4e-3, 0.0]
    assert all(-4e-3 <= differential <= 0 for differential in calls)
    assert len(calls) == 10


@pytest.mark.parametrize("offset", [4.5e-3, -4.5e-3])
def test_threshold_from_zero_beyond_near(offset):
    with pytest.raises(search.SearchError):
        search.threshold_from_zero(comparator(offset), 4e-3, 7)


@pytest.mark.parametrize("near", [0.0, -4e-3, math.nan, None])
def test_threshold_from_zero_garbled_near(near):
    with pytest.raises(search.SearchError):
        search.threshold_from_zero(comparator(1e-3), near, 7)


# DECISIONS OF ONE SAMPLE
def test_decisions_run_each_once():
    calls = []

    def decide(differential, code):
        calls.append((differential, code))
        return differential > 1e-3 - code * LSB

    decisions = search.Decisions(decide)
    assert [decisions(0.0, 0), decisions(2e-3, 0), decisions(0.0, 0), decisions(-0.0, 0), decisions(0.0, 1)] == \
        [False, True, False, False, True]
    assert calls == [(0.0, 0), (2e-3, 0), (0.0, 1)]


@pytest.mark.parametrize("answer", [None, 1, "yes"])
def test_decisions_garbled(answer):
    with pytest.raises(search.SearchError, match="not True or False"):
        search.Decisions(lambda differential, code: answer)(0.0, 0)


def test_decisions_garbled_input():
    with pytest.raises(search.SearchError, match="not a finite number"):
        search.Decisions(lambda differential, code: True)(math.nan, 0)
