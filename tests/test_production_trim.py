from pathlib import Path

import pytest

from agatrickle import production_trim as trim

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SLOW = trim.Parameters.read(ROOT / "runs" / "trim_slow.toml", noise=False)


# WORDS TO VOLTS
def test_word_ends_are_full_scale():
    assert trim.word_volts(0) == -0.8
    assert trim.word_volts(27889) == 0.8
    for word in (-1, 27890, 1.5, "13952", True):
        with pytest.raises(trim.TrimError):
            trim.word_volts(word)


def test_known_offset_from_two_words():
    # The mean of the two readings is 0.8 * ((16000 + 12600) / 27889 - 1) = +20.395 mV, and
    # 0.8 * ((15000 + 11600) / 27889 - 1) = -36.975 mV.
    assert trim.offset_from_words(16000, 12600) == pytest.approx(20.395e-3, abs=2e-6)
    assert trim.offset_from_words(15000, 11600) == pytest.approx(-36.975e-3, abs=2e-6)


def test_swapped_words_are_caught():
    with pytest.raises(trim.TrimError, match="swapped"):
        trim.offset_from_words(12600, 16000)


def test_words_of_one_level_are_caught():
    with pytest.raises(trim.TrimError):
        trim.offset_from_words(16000, 15990)
    with pytest.raises(trim.TrimError):
        trim.offset_from_words(19000, 12600)


# BENCH FILE
def test_settled_word_is_the_third():
    words = trim.read_words(CASES / "trim_words_good.txt")
    assert words == [(167, 7001), (334, 15102), (501, 15114)]
    assert trim.settled_word(words) == 15114


@pytest.mark.parametrize("name, count", [("trim_words_garbled.txt", 3), ("trim_words_gap.txt", 2),
                                         ("trim_words_unfinished.txt", 3), ("trim_words_good.txt", 4),
                                         ("none.txt", 3)])
def test_bad_word_file_fails(name, count):
    with pytest.raises(trim.TrimError):
        trim.read_words(CASES / name, count)


def test_no_settled_word_fails():
    with pytest.raises(trim.TrimError):
        trim.settled_word([(167, 7001), (334, 15102)])


# CODE SEARCH
def linear(start_mv, step_mv=9.2):
    """Input offset of a part whose code moves it by step_mv, and the codes it was read at."""
    asked = []

    def measure(code):
        asked.append(code)
        return (start_mv - step_mv * code) * 1e-3

    return measure, asked


@pytest.mark.parametrize("start_mv, code", [(13.0, 1), (16.0, 2), (-13.0, -1), (-16.0, -2), (4.0, 0), (-4.0, 0),
                                            (130.0, 14), (-131.0, -14)])
def test_search_finds_the_nearest_code(start_mv, code):
    measure, asked = linear(start_mv)
    found, readings = trim.search_code(measure)
    assert found == code
    assert readings[found] == pytest.approx((start_mv - 9.2 * code) * 1e-3)
    assert len(asked) == 5 and asked[0] == 0


def test_search_beyond_the_range_ends_at_full_scale():
    for start_mv, code in ((200.0, 15), (-200.0, -15)):
        measure, asked = linear(start_mv)
        found, readings = trim.search_code(measure)
        assert found == code and asked[-1] == code
        assert readings[code] == pytest.approx((start_mv - 9.2 * code) * 1e-3)


def test_search_fails_on_a_missing_reading():
    with pytest.raises(trim.search.SearchError):
        trim.search_code(lambda code: None if code else 0.01)


# PARAMETERS
def test_parameters_of_the_slow_fit():
    assert SLOW.step_up_mv == pytest.approx(21.85 / 15) and SLOW.step_down_mv == pytest.approx(21.98 / 15)
    assert SLOW.loop().dc_gain == pytest.approx(0.1588, abs=1e-4)
    offsets = SLOW.offsets()
    assert len(offsets) == 40 and list(offsets) == list(SLOW.offsets())


def test_short_or_wrong_parameters_fail(tmp_path):
    with pytest.raises(trim.TrimError, match="noise_uv"):
        trim.Parameters.read(CASES / "trim_parameters_short.toml")
    wrong = tmp_path / "wrong.toml"
    wrong.write_text((ROOT / "runs" / "trim_slow.toml").read_text() + "gain = 1.0\n")
    with pytest.raises(trim.TrimError, match="gain"):
        trim.Parameters.read(wrong)
    with pytest.raises(trim.TrimError):
        trim.Parameters.read(ROOT / "runs" / "trim_slow.toml", threshold_code_15_mv=-21.85)


# ON THE MODEL AND THE DECIMATOR RTL
@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return trim.Bench(SLOW, tmp_path_factory.mktemp("trim"))


def test_bench_reads_a_comparator_offset_at_the_input(bench):
    # A +5 mV threshold is -5 mV * (1 - beta) / a_fb + c / a_fb = -30.92 mV at the input. One word
    # of a first-order loop reads within about 0.3 mV of that, the bit pattern's own ripple.
    assert bench.offset(5e-3, 0, 1) == pytest.approx(-30.92e-3, abs=0.5e-3)
    assert bench.offset(-5e-3, 0, 1) == pytest.approx(31.37e-3, abs=0.5e-3)


def test_part_beyond_the_range_keeps_its_residual(bench):
    # -30 mV at code +15 leaves -8.15 mV at the comparator, +51.0 mV at the input.
    result = trim.trim_part(bench, -30e-3, 1)
    assert result.code == 15
    assert result.after == pytest.approx(51.0e-3, abs=0.5e-3)
    assert "MISS" in trim.format_row(1, result)


def test_run_without_its_program_fails(tmp_path):
    bench = trim.Bench(SLOW, tmp_path)
    bench.program.unlink()
    with pytest.raises(trim.TrimError):
        bench.word(0.0, 0, 0.1, 1)
