import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from agatrickle import logic

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def run(name):
    return logic.parse((CASES / name).read_text())


def bench_script():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# COUNTS
def test_known_answer():
    # Seven words, of which one is off by one, one is missing and two are unknown, and a strobe out of turn.
    bench = run("logic_bench_run.txt")
    assert (bench.checks, bench.failures, bench.unknown, bench.edges) == (7, 5, 2, 1190)


def test_reset_run():
    reset = run("logic_reset_run.txt")
    assert (reset.checks, reset.failures, reset.unknown, reset.edges) == (0, 0, 2, 1339)


def test_figures_add_both_runs():
    values = logic.figures(run("logic_bench_run.txt"), run("logic_reset_run.txt"))
    assert values == {"failures": 5, "checks": 7, "unknown_outputs": 4}


def test_clean_run():
    text = "word 183 0 0\nword 350 27889 27889\nend 400\n"
    assert logic.figures(logic.parse(text), run("logic_reset_run.txt"))["failures"] == 0


# BROKEN OUTPUT
@pytest.mark.parametrize("line", (CASES / "logic_garbled_lines.txt").read_text().splitlines())
def test_garbled_line_fails(line):
    with pytest.raises(logic.LogicError):
        logic.parse(f"word 10 0 0\n{line}\nend 2000\n")


def test_missing_end_fails():
    with pytest.raises(logic.LogicError, match="no end line"):
        run("logic_truncated_run.txt")


def test_empty_output_fails():
    with pytest.raises(logic.LogicError, match="no end line"):
        logic.parse("")


def test_output_after_end_fails():
    with pytest.raises(logic.LogicError, match="after the end"):
        logic.parse("word 183 0 0\nend 200\nword 350 0 0\n")


def test_edges_running_backwards_fail():
    with pytest.raises(logic.LogicError, match="comes after"):
        logic.parse("word 350 0 0\nword 183 0 0\nend 400\n")


def test_run_without_words_fails():
    with pytest.raises(logic.LogicError, match="no output word"):
        logic.figures(run("logic_reset_run.txt"), run("logic_reset_run.txt"))


def test_reset_run_without_edges_fails():
    with pytest.raises(logic.LogicError, match="no edge"):
        logic.figures(run("logic_bench_run.txt"), logic.Run())


# BENCH COMMAND
def test_missing_simulator_fails():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], cwd=ROOT,
                            env={"PATH": "/nonexistent"}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing tool: iverilog" in result.stderr
    assert " = " not in result.stdout


def test_compile_error_fails(tmp_path, monkeypatch, capsys):
    bench = bench_script()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "RUNS", {"bench": [str(CASES / "logic_broken.sv")], "reset": [str(CASES / "logic_broken.sv")]})
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert stop.value.code not in (0, None)
    assert "iverilog failed" in str(stop.value.code)
    assert " = " not in capsys.readouterr().out
