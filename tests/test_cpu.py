import sys
from pathlib import Path

import pytest

from agatrickle import cpu

PROC = Path(__file__).parent / "cases" / "proc"


def test_nearest_ngspice_above_a_shell():
    # 300 (python) -> 200 (sh) -> 150 (ngspice, 30 + 10 ticks) -> 100 (ngspice, 250 + 50 ticks)
    assert cpu.ancestor_seconds("ngspice", start=300, proc=PROC, ticks_per_second=100) == pytest.approx(0.40)


def test_user_and_system_ticks_add():
    assert cpu.ancestor_seconds("ngspice", start=100, proc=PROC, ticks_per_second=100) == pytest.approx(3.00)
    assert cpu.ancestor_seconds("ngspice", start=100, proc=PROC, ticks_per_second=50) == pytest.approx(6.00)


def test_name_with_parentheses():
    assert cpu.ancestor_seconds("python3 (x)", start=300, proc=PROC, ticks_per_second=100) == pytest.approx(0.09)


def test_no_such_ancestor_fails():
    with pytest.raises(cpu.CpuError):
        cpu.ancestor_seconds("vvp", start=300, proc=PROC, ticks_per_second=100)


def test_garbled_stat_fails():
    with pytest.raises(cpu.CpuError):
        cpu.ancestor_seconds("ngspice", start=400, proc=PROC, ticks_per_second=100)


def test_command_status_is_passed_on(capsys):
    assert cpu.main([sys.executable, "-c", "raise SystemExit(3)"]) == 3
    assert capsys.readouterr().out.startswith("cpu_seconds = ")


def test_missing_command_fails():
    assert cpu.main(["/nonexistent/command"]) == 1
