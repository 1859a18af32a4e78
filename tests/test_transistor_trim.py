import random

import pytest

from agatrickle import search
from agatrickle import transistor_trim as trim
from agatrickle.production_trim import RATIO, TrimError
from test_production_trim import CASES, linear

WEIGHTS = list(range(1, RATIO + 1)) + list(range(RATIO - 1, 0, -1))


# TRIM PORTS
def test_drive_ties_each_port_as_its_bit():
    assert "clk rst_n 0 0 vdd 0 vdd dout vdd 0 agatrickle" in trim.drive(5)
    assert "clk rst_n vdd vdd vdd 0 0 dout vdd 0 agatrickle" in trim.drive(-12)
    assert "* trim code -12\n" in trim.drive(-12)
    assert trim.drive(0) == trim.DRIVE.read_text()


def test_drive_without_its_instance_line_or_code_fails():
    with pytest.raises(TrimError):
        trim.drive(3, CASES / "trim_drive_untied.spi")
    with pytest.raises(search.SearchError):
        trim.drive(16)


# BITS FROM THE TRACE
def test_bits_are_read_after_each_clk_rise():
    # dout moves 0.3 ns after the rises at 185, 195, 205 and 215 ns. Reading on the rises
    # themselves would give 0, 1, 0, 0.
    assert trim.read_bits(CASES / "trim_dout_trace.txt", 1.08, 4) == [1, 0, 0, 1]


@pytest.mark.parametrize("name, count", [("trim_dout_trace.txt", 5), ("garbled_trace.txt", 1),
                                         ("nan_trace.txt", 1), ("none.txt", 1)])
def test_short_or_garbled_trace_fails(name, count):
    with pytest.raises(TrimError):
        trim.read_bits(CASES / name, 1.08, count)


# WORD FROM THE DECIMATOR RTL
@pytest.fixture(scope="module")
def decimator(tmp_path_factory):
    return trim.Decimator(tmp_path_factory.mktemp("decimator"))


def test_word_is_the_sinc2_sum_from_bit_skip(decimator):
    bits = [random.Random(7).randint(0, 1) for _ in range(trim.BITS)]
    expected = sum(weight * bit for weight, bit in zip(WEIGHTS, bits[trim.SKIP:]))
    assert decimator.word(bits) == expected
    assert decimator.word([1] * trim.BITS) == RATIO ** 2


@pytest.mark.parametrize("position, word", [(trim.SKIP - 1, 0), (trim.SKIP, 1), (trim.SKIP + RATIO - 1, RATIO),
                                            (trim.SKIP + 2 * RATIO - 2, 1), (trim.SKIP + 2 * RATIO - 1, 0)])
def test_window_edges(decimator, position, word):
    bits = [0] * trim.BITS
    bits[position] = 1
    assert decimator.word(bits) == word


def test_short_or_wrong_bitstream_fails(decimator):
    with pytest.raises(TrimError, match="ended"):
        decimator.word([1] * (trim.BITS - 1))
    with pytest.raises(TrimError):
        decimator.word([1] * 100 + [2] + [1] * trim.BITS)


# ONE SAMPLE
def test_sample_keeps_the_search_reading_of_its_code():
    measure, asked = linear(13.0)
    result = trim.trim(measure)
    assert (result.code, len(asked)) == (1, 5)
    assert result.before == pytest.approx(13.0e-3) and result.after == pytest.approx(3.8e-3)
    lines = trim.figures(result)
    assert lines[:3] == ["offset_before_mv = 13.0000", "offset_after_mv = 3.8000", "code = 1"]
    assert lines[3:5] == ["reading1_code = 0", "reading1_mv = 13.0000"]
    assert len(lines) == 3 + 2 * 5


def test_sample_of_the_other_sign():
    measure, _ = linear(-16.0)
    result = trim.trim(measure)
    assert result.code == -2 and result.after == pytest.approx(2.4e-3)


def test_sample_fails_on_a_missing_reading():
    with pytest.raises(search.SearchError):
        trim.trim(lambda code: float("nan") if code else 0.02)


def test_deck_runs_past_the_last_bit():
    stop = next(line.split()[2] for line in trim.DECK.read_text().splitlines() if line.startswith("tran "))
    assert stop.endswith("n") and float(stop[:-1]) * 1e-9 >= trim.FIRST_DECISION + (trim.BITS - 1) * trim.PERIOD
