import math

import pytest

from agatrickle import measure

VDD = 1.2
PERIOD = 10e-9


def square_bits(bits, first=3e-9, edge=50e-12):
    """A dout trace that changes 1 ns after each clk edge, as the flip-flop does."""
    times, values = [0.0], [0.0]
    level = 0.0
    for k, bit in enumerate(bits):
        change = first - 2e-9 + k * PERIOD
        times += [change, change + edge]
        values += [level, bit * VDD]
        level = bit * VDD
    times.append(first + len(bits) * PERIOD)
    values.append(level)
    return times, values


def write_trace(path, times, *columns):
    with open(path, "w") as trace:
        for index, time in enumerate(times):
            trace.write(" ".join(f"{time:.12e} {column[index]:.12e}" for column in columns) + "\n")


# ONES DENSITY
def test_density_known_answer():
    bits = [1, 1, 1, 0] * 64
    times, values = square_bits(bits)
    sampled = measure.sample_bits(times, values, 3e-9, PERIOD, 256, VDD)
    assert sampled == bits
    assert measure.ones_density(sampled) == 0.75


def test_density_samples_after_the_edge_not_before():
    # Sampling 1 ns early would read every bit one cycle late: 0 then 1 1 1.
    bits = [0, 1, 1, 1]
    times, values = square_bits(bits)
    assert measure.sample_bits(times, values, 3e-9, PERIOD, 4, VDD) == bits


def test_density_refuses_a_level_between_rails():
    times, values = [0.0, 1e-6], [0.6, 0.6]
    with pytest.raises(measure.TraceError):
        measure.sample_bits(times, values, 1e-9, PERIOD, 4, VDD)


def test_density_refuses_samples_past_the_trace():
    times, values = square_bits([1, 0])
    with pytest.raises(measure.TraceError):
        measure.sample_bits(times, values, 3e-9, PERIOD, 4, VDD)


def test_density_command_line(tmp_path, monkeypatch, capsys):
    bits = [1, 0, 0, 0, 0, 0, 0, 0] * 4
    times, values = square_bits(bits)
    write_trace(tmp_path / "dout.txt", times, values)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    measure.main(["density", "dout.txt", "--first-ns", "3", "--count", "32"])
    out = capsys.readouterr().out
    assert "ones_count = 4\n" in out
    assert "ones_density = 0.125000" in out


# TRACE FILES
def test_garbled_trace_fails():
    with pytest.raises(measure.TraceError):
        measure.read_traces("tests/cases/garbled_trace.txt", ["dout"])


def test_trace_with_nan_fails():
    with pytest.raises(measure.TraceError):
        measure.read_traces("tests/cases/nan_trace.txt", ["dout"])


def test_missing_trace_fails():
    with pytest.raises(FileNotFoundError):
        measure.read_traces("tests/cases/no_such_trace.txt", ["dout"])


def test_trace_with_wrong_column_count_fails():
    with pytest.raises(measure.TraceError):
        measure.read_traces("tests/cases/two_vector_trace.txt", ["dout"])
    times, traces = measure.read_traces("tests/cases/two_vector_trace.txt", ["a", "b"])
    assert traces["a"] == [0.0, 1.0, 2.0]
    assert traces["b"] == [5.0, 4.0, 3.0]


# HOLD DRIFT
def hold_cycles(steps, drifts, common=0.6, edge=0.1e-9):
    """phi1 and v1 for cycles that integrate steps[k] and then drift by drifts[k]."""
    times, phi1, v1p, v1n = [0.0], [0.0], [common], [common]
    differential = 0.0
    for k, (step, drift) in enumerate(zip(steps, drifts)):
        rise = 1e-9 + k * PERIOD
        fall = rise + 5e-9
        # integration: v1 ramps while phi1 is high
        times += [rise, rise + edge, fall - edge, fall]
        phi1 += [0.0, VDD, VDD, 0.0]
        v1p += [common + differential / 2] * 2 + [common + (differential + step) / 2] * 2
        v1n += [common - differential / 2] * 2 + [common - (differential + step) / 2] * 2
        differential += step
        # hold: v1 drifts linearly until the next rise
        end = rise + PERIOD - edge / 2
        differential += drift
        times.append(end)
        phi1.append(0.0)
        v1p.append(common + differential / 2)
        v1n.append(common - differential / 2)
    return times, phi1, v1p, v1n


def test_hold_known_answer():
    steps = [2e-3, -2e-3, 2e-3, -2e-3, 2e-3]
    drifts = [40e-6, -20e-6, 40e-6, -20e-6, 40e-6]
    times, phi1, v1p, v1n = hold_cycles(steps, drifts)
    worst, fixed, common = measure.hold_drift(times, phi1, v1p, v1n, VDD, 0.0, 4)
    assert worst == pytest.approx(2.0, rel=0.02)  # 40 uV of a 2 mV step
    assert fixed == pytest.approx(10e-6, rel=0.02)  # (40 - 20) / 2, sign kept
    assert common == pytest.approx(0.6, abs=1e-9)


@pytest.mark.parametrize("drifts", [[10e-6, 90e-6, 10e-6, 10e-6, 10e-6], [10e-6, 10e-6, 10e-6, 90e-6, 10e-6]])
def test_hold_worst_found_in_either_order(drifts):
    steps = [3e-3, -3e-3, 3e-3, -3e-3, 3e-3]
    times, phi1, v1p, v1n = hold_cycles(steps, drifts)
    worst, _, _ = measure.hold_drift(times, phi1, v1p, v1n, VDD, 0.0, 4)
    assert worst == pytest.approx(3.0, rel=0.02)


def test_hold_needs_enough_cycles():
    times, phi1, v1p, v1n = hold_cycles([1e-3, -1e-3, 1e-3], [0, 0, 0])
    with pytest.raises(measure.TraceError):
        measure.hold_drift(times, phi1, v1p, v1n, VDD, 0.0, 4)


def run_hold(tmp_path, monkeypatch, steps, drifts, extra=()):
    write_trace(tmp_path / "hold.txt", *hold_cycles(steps, drifts))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    measure.main(["--vdd", "1.2", "hold", "hold.txt", "--after-ns", "0", "--cycles", "4", *extra])


def test_hold_command_line_names_the_worst(tmp_path, monkeypatch, capsys):
    steps = [2e-3, -2e-3, 2e-3, -2e-3, 2e-3]
    run_hold(tmp_path, monkeypatch, steps, [40e-6, -20e-6, 40e-6, -20e-6, 40e-6], ["--worst-name", "hold_pct"])
    out = capsys.readouterr().out
    assert "hold_pct = 2.0000" in out
    assert "drift_pct" not in out
    assert "drift_fixed_uv = 10.000" in out


def test_hold_command_line_keeps_its_default_name(tmp_path, monkeypatch, capsys):
    steps = [2e-3, -2e-3, 2e-3, -2e-3, 2e-3]
    run_hold(tmp_path, monkeypatch, steps, [-10e-6, 30e-6, -10e-6, 30e-6, -10e-6])
    out = capsys.readouterr().out
    assert "drift_pct = 1.5000" in out
    assert "drift_fixed_uv = 10.000" in out


def test_hold_command_line_refuses_too_few_cycles(tmp_path, monkeypatch):
    with pytest.raises(measure.TraceError):
        run_hold(tmp_path, monkeypatch, [1e-3, -1e-3, 1e-3], [0, 0, 0], ["--worst-name", "hold_pct"])


def test_hold_command_line_refuses_a_garbled_trace(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "tests/cases")
    with pytest.raises(measure.TraceError):
        measure.main(["--vdd", "1.2", "hold", "garbled_trace.txt", "--after-ns", "0", "--cycles", "4",
                      "--worst-name", "hold_pct"])


def test_hold_command_line_refuses_a_missing_trace(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        measure.main(["--vdd", "1.2", "hold", "none.txt", "--after-ns", "0", "--cycles", "4", "--worst-name", "hold_pct"])


# BOOT CAPACITORS
def boot_trace(levels):
    times = [k * PERIOD for k in range(len(levels))]
    return times, levels


def test_boot_cycles_known_answer():
    times, fast = boot_trace([0.3, 0.8, 1.0, 1.05, 1.06, 1.06])
    # 95 % of 1.06 V is 1.007 V, first held at the fourth sample
    assert measure.boot_cycles(times, [fast], times) == 4


@pytest.mark.parametrize("order", [0, 1])
def test_boot_cycles_takes_the_slower_capacitor(order):
    times, fast = boot_trace([0.9, 1.0, 1.0, 1.0, 1.0, 1.0])
    _, slow = boot_trace([0.2, 0.4, 0.6, 0.8, 0.99, 1.0])
    boots = [fast, slow] if order == 0 else [slow, fast]
    assert measure.boot_cycles(times, boots, times) == 5


def test_boot_cycles_refuses_an_uncharged_capacitor():
    times, flat = boot_trace([0.0, 0.0, 0.0])
    with pytest.raises(measure.TraceError):
        measure.boot_cycles(times, [flat], times)


# POWER
def test_power_known_answer(tmp_path, monkeypatch, capsys):
    times = [k * 1e-9 for k in range(600)]
    vdd = [1.2] * 600
    isupply = [-100e-6 if k % 2 else -50e-6 for k in range(600)]  # 75 uA mean, drawn from the source
    vrefp, irefp = [1.0] * 600, [-5e-6] * 600
    vrefn, irefn = [0.2] * 600, [5e-6] * 600  # vrefn sinks the same current
    write_trace(tmp_path / "power.txt", times, vdd, isupply, vrefp, irefp, vrefn, irefn)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    measure.main(["--vdd", "1.2", "power", "power.txt", "--start-ns", "10", "--cycles", "48"])
    out = capsys.readouterr().out
    assert "supply_uw = 90.000" in out
    assert "reference_uw = 4.000" in out
    assert "total_uw = 94.000" in out


def test_mean_over_refuses_a_window_outside_the_trace():
    with pytest.raises(measure.TraceError):
        measure.mean_over([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


def test_crossings_direction():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 0.0, 1.0]
    assert measure.crossings(times, values, 0.5, rising=True) == [0.5, 2.5]
    assert measure.crossings(times, values, 0.5, rising=False) == [1.5]
    assert not math.isnan(measure.value_at(times, values, 1.5))
