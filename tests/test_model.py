from pathlib import Path

import pytest

from agatrickle import model

CASES = Path(__file__).parent / "cases"
IDEAL = model.Loop(a_in=0.0036, a_fb=0.0036, beta=1.0, noise=False)


# BITS FILE
def test_bits_file_known_answer():
    bits = model.read_bits(CASES / "model_bits_good.txt", 256)
    assert bits.size == 256 and int(bits.sum()) == 192
    assert list(bits[:4]) == [1, 1, 1, 0]


@pytest.mark.parametrize("name", ["model_bits_garbled.txt", "model_bits_short.txt", "model_bits_unfinished.txt"])
def test_bits_file_refuses_a_bad_output(name):
    with pytest.raises(model.ModelError):
        model.read_bits(CASES / name, 256)


def test_bits_file_refuses_another_count_and_a_missing_file(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_bits(CASES / "model_bits_good.txt", 255)
    with pytest.raises(model.ModelError):
        model.read_bits(tmp_path / "none.txt", 256)


# BUILD AND RUN
def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model.ModelError, match="iverilog"):
        model.Model(IDEAL, tmp_path / "build")


def test_compile_error_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "SOURCES", (model.SOURCES[0], CASES / "model_syntax_error.sv"))
    with pytest.raises(model.ModelError, match="iverilog failed"):
        model.Model(IDEAL, tmp_path)
    assert not list(tmp_path.glob("*.vvp"))


def test_run_without_its_program_fails(tmp_path):
    bench = model.Model(IDEAL, tmp_path)
    bench.program.unlink()
    with pytest.raises(model.ModelError):
        bench.bits(16)


def test_one_compile_serves_every_run(tmp_path):
    first = model.Model(IDEAL, tmp_path)
    assert model.Model(IDEAL, tmp_path).program == first.program
    assert model.Model(IDEAL.quiet(), tmp_path).program == first.program
    assert model.Model(model.Loop(a_in=0.0036, a_fb=0.0036, beta=1.0), tmp_path).program != first.program


def test_bad_stimulus_fails(tmp_path):
    bench = model.Model(IDEAL, tmp_path)
    for arguments in ({"cycles": 0}, {"cycles": 16, "trim": 16}, {"cycles": 16, "dc": float("nan")}):
        with pytest.raises(model.ModelError):
            bench.bits(**arguments)


# IDEAL LOOP
def test_ideal_loop_counts(tmp_path):
    bench = model.Model(IDEAL, tmp_path)
    assert bench.ones_count(0.4) in (191, 192)
    assert bench.ones_count(-0.6) in (32, 33)


def test_first_bit_is_the_first_decision(tmp_path):
    # From the preset (v1 = 0, last decision 0) the first step is a_in * 0.4 + a_fb * 0.8, so
    # the first decision is 1. A bench that counted dout one edge early would read the preset 0.
    assert list(model.Model(IDEAL, tmp_path).bits(8, dc=0.4)) == [1, 1, 1, 0, 1, 1, 1, 0]


def test_trim_moves_the_threshold(tmp_path):
    # Each step moves v1 by 2.88 mV. Code +3 puts the threshold at +4.35 mV, above the first
    # step, and code -3 at -4.35 mV, which v1 passes only on its third fall.
    bench = model.Model(IDEAL, tmp_path)
    assert list(bench.bits(4, dc=0.0)) == [1, 0, 1, 0]
    assert list(bench.bits(4, dc=0.0, trim=3)) == [0, 1, 0, 1]
    assert list(bench.bits(4, dc=0.0, trim=-3)) == [1, 1, 1, 0]


def test_noise_follows_the_seed(tmp_path):
    noisy = model.Loop(a_in=0.0036, a_fb=0.0036, beta=1.0, noise_uv=464.0)
    first = model.Model(noisy, tmp_path).bits(512, dc=0.1)
    again = model.Model(noisy, tmp_path).bits(512, dc=0.1)
    other = model.Model(model.Loop(a_in=0.0036, a_fb=0.0036, beta=1.0, noise_uv=464.0, seed=2), tmp_path).bits(512, dc=0.1)
    quiet = model.Model(IDEAL, tmp_path).bits(512, dc=0.1)
    assert list(first) == list(again)
    assert list(first) != list(other) and list(first) != list(quiet)


# DEAD ZONE ON THE MODEL
def test_dead_zone_of_a_leaky_loop(tmp_path):
    # Idle while |u| <= (1 - beta) / (1 + beta), u = a_in vin / (a_fb 0.8): edges at +-8.0808 mV,
    # shifted by c / a_in = -1 mV, so the nearer edge is +7.0808 mV.
    loop = model.Loop(a_in=0.01, a_fb=0.01, beta=0.98, c_uv=10.0, noise=False)
    zone, low, high = model.spectrum.dead_zone(model.Model(loop, tmp_path).idle)
    assert high == pytest.approx(7.0808e-3, abs=5e-6)
    assert low == pytest.approx(-9.0808e-3, abs=5e-6)
    assert zone == high


# FIGURES
def test_fit_figures_make_a_loop():
    figures = {"a_in": 0.00258, "a_fb": 0.002585, "beta": 0.9893, "c_uv": 0.01, "dc_gain": 0.24, "hold_pct": 0.35}
    loop = model.Loop.from_figures(figures, noise_uv=464.0, temperature=27.0)
    assert loop.c_uv == 0.01 and loop.noise_uv == 464.0 and loop.noise
    assert loop.dc_gain == pytest.approx(0.2411, abs=1e-4)
    with pytest.raises(model.ModelError):
        model.Loop.from_figures({"a_in": 0.00258, "beta": 0.9893})
    with pytest.raises(model.ModelError):
        model.Loop(a_in=0.00258, a_fb=0.00258, beta=1.2)


def test_evaluate_prints_every_figure(tmp_path):
    loop = model.Loop(a_in=0.00258, a_fb=0.00258, beta=0.9893, noise=False)
    figures, details = model.evaluate(loop, tmp_path, amplitudes=(-6.0, -2.0))
    assert list(figures) == ["a_in", "a_fb", "beta", "dc_gain", "dead_zone_mv", "peak_sndr_db", "peak_dbfs"]
    assert figures["peak_dbfs"] in (-6.0, -2.0)
    assert 40 < figures["peak_sndr_db"] < 80
    assert figures["dead_zone_mv"] == pytest.approx(0.8e3 * 0.0107 / 1.9893, rel=1e-3)
    assert len(details["peak_record"]) == 2 ** 15


def test_command_line_count(capsys):
    arguments = ["count", "--a-in", "0.0036", "--a-fb", "0.0036", "--beta", "1", "--vin", "0.4"]
    assert model.main(arguments) == 0
    assert capsys.readouterr().out in ("model_ones_count = 191\n", "model_ones_count = 192\n")


def test_command_line_fails_on_a_bad_loop(capsys):
    assert model.main(["count", "--a-in", "-1", "--a-fb", "0.0036", "--beta", "1", "--vin", "0.4"]) == 1
    assert "a_in" in capsys.readouterr().err

