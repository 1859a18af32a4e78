import pytest

from agatrickle import batch
from agatrickle.ngspice_shared import SimulationError


def write(path, text):
    path.write_text(text)
    return path


# RUN DECKS
def test_deck_keeps_its_title_first_and_its_parameters_last(tmp_path):
    source = write(tmp_path / "source.sp", "Title line\n.include $ROOT/benches/x.spi\n.param vin=0.4\n.end\n")
    deck = batch.write_deck(source, tmp_path, "run", {"vin": -0.6}, header="header.spice", netlist="cells.spice")
    lines = deck.read_text().splitlines()
    assert lines[:3] == ["Title line", ".include header.spice", ".include cells.spice"]
    assert lines[3] == f".include {batch.ROOT}/benches/x.spi"
    assert lines[-2:] == [".param vin=-0.6", ".end"]
    assert lines.index(".param vin=0.4") < lines.index(".param vin=-0.6")


def test_deck_without_end_is_refused(tmp_path):
    source = write(tmp_path / "source.sp", "Title line\nr1 a 0 1k\n")
    with pytest.raises(SimulationError):
        batch.write_deck(source, tmp_path, "run", header="h", netlist="n")


def test_missing_deck_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        batch.write_deck(tmp_path / "none.sp", tmp_path, "run", header="h", netlist="n")


# BATCH RUNS
def test_clean_run_passes_and_an_error_line_fails(tmp_path):
    clean = write(tmp_path / "clean.sp", "clean\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n")
    assert batch.Batch(clean).finish().read_text().count("v(a) = 1") == 1
    broken = write(tmp_path / "broken.sp", "broken\nv1 a 0 1\nr1 a 0 1k\n.control\nnosuchcommand\n.endc\n.end\n")
    with pytest.raises(SimulationError):
        batch.Batch(broken).finish()


# SCRIPT FIGURES
def test_figures_read_every_line():
    assert batch.figures("noise_estimate_uv = 463.5\n\nt_int_ps = -1e2\n") == {"noise_estimate_uv": 463.5, "t_int_ps": -100.0}


@pytest.mark.parametrize("text", ["noise_estimate_uv = 463.5\nTraceback (most recent call last):\n",
                                  "noise_estimate_uv = nope\n", "", "noise_estimate_uv 463.5\n"])
def test_figures_refuse_anything_else(text):
    with pytest.raises(SimulationError):
        batch.figures(text)


def test_script_that_fails_raises(tmp_path):
    script = batch.Script("tests/cases/no_such_script.py", tmp_path / "run")
    with pytest.raises(SimulationError):
        script.finish()


def test_nested_includes_reach_the_project(tmp_path):
    inner = write(tmp_path / "inner.spi", ".include $ROOT/tests/cases/resistor_divider.spi\n")
    deck = write(tmp_path / "nested.sp", f"nested\n.include {inner}\n.control\nop\nprint v(half)\n.endc\n.end\n")
    assert "v(half) = 5.000000e-01" in batch.Batch(deck).finish().read_text()
