import pytest

from agatrickle import measure

VDD = 1.2
PERIOD = 10e-9
FIRST = 4.5e-9
VFB = 0.8
LOOP = {"a_in": 0.0034, "a_fb": 0.0033, "beta": 0.99655, "c": 2e-6}


def step_run(vin, preload, loop=LOOP, cycles=14, drift=0.0, high_first=True):
    """phi1, v1 and qp of a step run that follows the loop equation exactly.

    qp alternates, starting high when high_first, and v1 ramps while phi1 is high and
    moves by drift in each hold.
    """
    times, phi1, v1p, v1n, qp = [], [], [], [], []
    differential, bit = preload, high_first

    def point(time, phase, value, decision):
        times.append(time)
        phi1.append(phase * VDD)
        v1p.append(0.6 + value / 2)
        v1n.append(0.6 - value / 2)
        qp.append(decision * VDD)

    for k in range(cycles + 1):
        start = FIRST + k * PERIOD
        feedback = VFB if bit else -VFB
        after = (loop["beta"] * differential + loop["a_in"] * vin - loop["a_fb"] * feedback + loop["c"]) - drift
        point(start, 0, differential, bit)
        point(start + 0.75e-9, 0, differential, bit)
        point(start + 0.85e-9, 1, differential, bit)
        point(start + 5.4e-9, 1, after, bit)
        point(start + 5.5e-9, 0, after, bit)
        point(start + 7.0e-9, 0, after + drift * 0.3, bit)
        point(start + 7.05e-9, 0, after + drift * 0.3, not bit)
        differential, bit = after + drift, not bit
    return times, phi1, v1p, v1n, qp


def rows_of(vin, preload, **options):
    times, _, v1p, v1n, qp = step_run(vin, preload, **options)
    return measure.cycle_rows(times, v1p, v1n, qp, vin, VFB, FIRST, PERIOD, 12, VDD, 3e-9)


def write_run(path, run):
    times, *columns = run
    with open(path, "w") as trace:
        for index, time in enumerate(times):
            trace.write(" ".join(f"{time:.12e} {column[index]:.12e}" for column in columns) + "\n")


# FIT
def test_fit_known_answer():
    rows = rows_of(0.0, 0.1) + rows_of(0.0, -0.1) + rows_of(0.4, 0.1) + rows_of(0.4, -0.1)
    fit = measure.fit_loop(rows)
    assert fit["a_in"] == pytest.approx(0.0034, rel=1e-4)
    assert fit["a_fb"] == pytest.approx(0.0033, rel=1e-4)  # positive: qp high subtracts
    assert fit["beta"] == pytest.approx(0.99655, abs=1e-7)
    assert fit["c"] == pytest.approx(2e-6, rel=1e-3)
    assert fit["residual"] < 1e-9


def test_fit_reads_the_decision_inside_phi1():
    # Read after the qp change, each decision would be the next cycle's and a_fb would flip sign.
    times, _, v1p, v1n, qp = step_run(0.0, 0.1)
    late = measure.cycle_rows(times, v1p, v1n, qp, 0.0, VFB, FIRST, PERIOD, 12, VDD, 8e-9)
    on_time = rows_of(0.0, 0.1)
    assert [row[2] for row in late] == [-row[2] for row in on_time]


def test_fit_separates_the_input_from_the_constant():
    loop = dict(LOOP, c=-5e-6)
    rows = [row for vin in (0.0, 0.4) for preload in (0.1, -0.1) for row in rows_of(vin, preload, loop=loop)]
    fit = measure.fit_loop(rows)
    assert fit["c"] == pytest.approx(-5e-6, rel=1e-3)
    assert fit["a_in"] == pytest.approx(0.0034, rel=1e-4)


def test_fit_refuses_one_input_only():
    with pytest.raises(measure.TraceError):
        measure.fit_loop(rows_of(0.0, 0.1) + rows_of(0.0, -0.1))


def test_cycle_rows_refuse_an_undecided_bit():
    times, _, v1p, v1n, qp = step_run(0.0, 0.1)
    qp = [0.5 * VDD] * len(qp)
    with pytest.raises(measure.TraceError):
        measure.cycle_rows(times, v1p, v1n, qp, 0.0, VFB, FIRST, PERIOD, 12, VDD, 3e-9)


# COMMAND LINE
def run_step(tmp_path, monkeypatch, runs, extra=()):
    names = []
    for index, (vin, preload, options) in enumerate(runs):
        name = f"step_{index}.txt"
        write_run(tmp_path / name, step_run(vin, preload, **options))
        names.append(f"{name}={vin}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VREFP", "1.0")
    monkeypatch.setenv("SIGNOFF_VREFN", "0.2")
    measure.main(["step", *names, "--first-ns", "4.5", "--count", "12", *extra])


def hold_runs(count):
    return [option for index in range(count) for option in ("--hold", f"step_{index}.txt")]


def test_step_command_line(tmp_path, monkeypatch, capsys):
    run_step(tmp_path, monkeypatch, [(0.0, 0.1, {}), (0.0, -0.1, {}), (0.4, 0.1, {}), (0.4, -0.1, {})], hold_runs(1))
    out = capsys.readouterr().out
    assert "a_in = 0.0034000" in out
    assert "a_fb = 0.0033000" in out
    assert "gain_ratio = 1.03030" in out
    assert "c_uv = 2.000" in out
    assert "loop_offset_mv = 0.5882" in out


@pytest.mark.parametrize("order", [0, 1])
def test_step_hold_takes_the_worst_run(tmp_path, monkeypatch, capsys, order):
    quiet, noisy = {"drift": 1e-6}, {"drift": 40e-6}
    first, second = (quiet, noisy) if order == 0 else (noisy, quiet)
    run_step(tmp_path, monkeypatch, [(0.0, 0.1, first), (0.0, -0.1, second), (0.4, 0.1, {}), (0.4, -0.1, {})],
             hold_runs(2))
    out = capsys.readouterr().out
    # the smallest step of the noisy run is 0.0033 * 0.8 - 0.00345 * 0.1 - 40 uV - 2 uV, about 2.3 mV
    worst = float(out.split("hold_pct = ")[1].split()[0])
    assert 1.5 < worst < 2.0


def test_step_refuses_a_garbled_trace(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "tests/cases")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(measure.TraceError):
        measure.main(["step", "garbled_trace.txt=0", "--hold", "garbled_trace.txt", "--first-ns", "4.5", "--count", "12", "--vfb", "0.8"])


def test_step_refuses_a_missing_trace(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(FileNotFoundError):
        measure.main(["step", "step_none.txt=0", "--hold", "step_none.txt", "--first-ns", "4.5", "--count", "12", "--vfb", "0.8"])


def test_step_refuses_a_run_without_its_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(ValueError):
        measure.main(["step", "step_0.txt", "--hold", "step_0.txt", "--first-ns", "4.5", "--count", "12", "--vfb", "0.8"])


def test_step_hold_reads_a_run_outside_the_fit(tmp_path, monkeypatch, capsys):
    write_run(tmp_path / "idle.txt", step_run(0.0, 0.0, drift=30e-6))
    run_step(tmp_path, monkeypatch, [(0.0, 0.1, {}), (0.0, -0.1, {}), (0.4, 0.1, {}), (0.4, -0.1, {})],
             ["--hold", "idle.txt"])
    out = capsys.readouterr().out
    assert "c_uv = 2.000" in out  # the drifting idle run stays out of the fit
    # 30 uV against the smaller idle step, 2.621 mV once the leak of the first step is counted
    assert float(out.split("hold_pct = ")[1].split()[0]) == pytest.approx(100 * 30 / 2621, rel=0.01)


def test_hold_command_reads_the_step_hold_figure(tmp_path, monkeypatch, capsys):
    idle = step_run(0.0, 0.0, drift=30e-6)
    write_run(tmp_path / "idle.txt", idle)
    write_run(tmp_path / "idle_hold.txt", idle[:4])
    run_step(tmp_path, monkeypatch, [(0.0, 0.1, {}), (0.0, -0.1, {}), (0.4, 0.1, {}), (0.4, -0.1, {})],
             ["--hold", "idle.txt"])
    step_figure = capsys.readouterr().out.split("hold_pct = ")[1].split()[0]
    measure.main(["hold", "idle_hold.txt", "--after-ns", "4.5", "--cycles", "12", "--worst-name", "hold_pct"])
    assert f"hold_pct = {step_figure}" in capsys.readouterr().out


def test_step_refuses_a_missing_hold_run(tmp_path, monkeypatch):
    with pytest.raises(FileNotFoundError):
        run_step(tmp_path, monkeypatch, [(0.0, 0.1, {}), (0.0, -0.1, {}), (0.4, 0.1, {}), (0.4, -0.1, {})],
                 ["--hold", "step_9.txt"])


# COMMON MODE IN THE LOOP
def loop_trace(bottom_cms, top_cm=0.59, v1_cms=None):
    """phi1 and the plates of cycles whose bottom common mode is bottom_cms[k] in track."""
    v1_cms = v1_cms or [0.6] * len(bottom_cms)
    names = ["phi1", "bp", "bn", "shp", "shn", "v1p", "v1n", "vrefp", "vrefn"]
    times, traces = [], {name: [] for name in names}

    def point(time, phase, bottom, top, v1):
        times.append(time)
        for name, value in zip(names, (phase * VDD, bottom + 0.01, bottom - 0.01, top + 0.2, top - 0.2,
                                       v1 + 1e-3, v1 - 1e-3, 1.0, 0.2)):
            traces[name].append(value)

    for k, (bottom, v1) in enumerate(zip(bottom_cms, v1_cms)):
        rise = 10e-9 + k * PERIOD
        point(rise - 1e-9, 0, bottom, 0.6, v1)
        point(rise, 0, bottom, 0.6, v1)
        point(rise + 0.1e-9, 1, 0.6, top_cm, v1)
        point(rise + 4.9e-9, 1, 0.6, top_cm, v1)
        point(rise + 5e-9, 0, 0.6, 0.6, v1)
    return times, traces


def test_common_mode_known_answer():
    times, traces = loop_trace([0.62, 0.57, 0.61], v1_cms=[0.6, 0.63, 0.58])
    found = measure.common_mode(times, traces, 9.9e-9, PERIOD, 3, 0.5e-9, 0.1e-9)
    assert found["bottom"] == pytest.approx((-0.03, 0.02), abs=1e-9)  # against the 0.6 V midpoint
    assert found["top"] == pytest.approx((0.59, 0.59), abs=1e-9)
    assert found["v1"] == pytest.approx((0.58, 0.63), abs=1e-9)


def test_common_mode_needs_every_cycle():
    times, traces = loop_trace([0.6, 0.6])
    with pytest.raises(measure.TraceError):
        measure.common_mode(times, traces, 9.9e-9, PERIOD, 3, 0.5e-9, 0.1e-9)
