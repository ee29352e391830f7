import numpy as np
import pytest

from donvec import quadgen

F_IN = 800e6
PERIOD = 2 / F_IN
VDD = 1.8
RESET = 5e-9
STEP = RESET + 262.5e-9
STOP = STEP + 40e-9
SAMPLE = 5e-12
RISE = 0.05
CURRENT = 1.5e-3


def trapezoid(theta, rise):
    """Symmetric trapezoid of period 2 pi, +1 around theta = 0, each edge a fraction rise of the period."""
    x = np.mod(np.asarray(theta) / (2 * np.pi) + 0.5, 1.0) - 0.5
    return np.clip((0.25 - np.abs(x)) / (rise / 2), -1.0, 1.0)


def lines(t, error_deg, rises=None):
    """The four lines with Q leading I by 90 deg + error_deg, each edge of line n a fraction rises[n] of the period."""
    rises = rises or {}
    # an eighth of a cycle on, so that every line is flat where the profile jumps, on the cycle boundaries
    angle = 2 * np.pi * t / PERIOD + np.pi / 4
    angles = {"ip": angle, "in": angle + np.pi,
              "qp": angle + np.pi / 2 + np.radians(error_deg), "qn": angle + 3 * np.pi / 2 + np.radians(error_deg)}
    return {f"v(lo_{name})": VDD - 0.25 + 0.25 * trapezoid(angle, rises.get(name, RISE)) for name, angle in angles.items()}


def profile(t, before, after, lock, kick, swing, overshoot):
    """D against time, constant over each output cycle: before + swing until lock from reset, then before;
    from the step, after + kick for three cycles, then after - overshoot x kick for three, then after."""
    error = np.full_like(t, before)
    error[t < RESET + lock] = before + swing
    since = t - STEP
    error[since >= 0] = after
    error[(since >= 0) & (since < 3 * PERIOD)] = after + kick
    error[(since >= 3 * PERIOD) & (since < 6 * PERIOD)] = after - overshoot * kick
    return error


def write_lock_run(folder, error, rises=None, stop=STOP, current=CURRENT, logged=True, tran_stop=STOP):
    t = np.arange(0, stop + SAMPLE / 2, SAMPLE)
    columns = {"time": t, **lines(t, error(t), rises), "i(vgen)": np.full_like(t, -current)}
    with open(folder / "quadgen.dat", "w") as stream:
        stream.write(" ".join(columns) + "\n")
        np.savetxt(stream, np.column_stack(list(columns.values())), fmt="%.12e")
    (folder / "run.sp").write_text(f"donvec quadgen case\n.control\ntran 10p {tran_stop:.6e} 0 20p\n"
                                   "wrdata quadgen.dat v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) i(vgen)\n.endc\n.end\n")
    log = [f"lo2_hz = {F_IN:e}", f"supply_v = {VDD:e}", f"reset_s = {RESET:e}", f"step_s = {STEP:e}"]
    (folder / "run.log").write_text("\n".join(log if logged else log[:2]) + "\n")


def run_lock_with(folder, capsys, error):
    write_lock_run(folder, error)
    quadgen.quadgen(folder)
    return figures(capsys.readouterr().out)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def run_lock(folder, capsys, **settings):
    shape = dict(before=0.4, after=-0.3, lock=100e-9, kick=18.0, swing=9.0, overshoot=0.3)
    shape.update(settings.pop("shape", {}))
    write_lock_run(folder, lambda t: profile(t, **shape), **settings)
    quadgen.quadgen(folder)
    return figures(capsys.readouterr().out)


def test_known_errors_lock_and_overshoot(tmp_path, capsys):
    found = run_lock(tmp_path, capsys)
    assert found["quadrature_error_before_deg"] == pytest.approx(0.4, abs=0.01)
    assert found["quadrature_error_after_deg"] == pytest.approx(-0.3, abs=0.01)
    assert found["quadrature_error_deg"] == pytest.approx(0.4, abs=0.01)

    # the first cycle wholly after the lock ends one cycle after it
    assert found["lock_ns"] == pytest.approx(100 + PERIOD * 1e9, abs=0.01)
    assert found["overshoot_pct"] == pytest.approx(30.0, abs=0.2)
    assert found["step_settle_ns"] == pytest.approx(7 * PERIOD * 1e9, abs=0.01)
    assert found["power_mw"] == pytest.approx(CURRENT * VDD * 1e3, rel=1e-6)
    assert found["line_high_min_v"] == pytest.approx(VDD, abs=1e-6)
    assert found["line_low_max_v"] == pytest.approx(VDD - 0.5, abs=1e-6)


@pytest.mark.parametrize("before, after, worst", [(0.6, -0.2, 0.6), (-0.2, 0.6, 0.6), (0.2, -0.7, 0.7)])
def test_larger_error_in_either_order(tmp_path, capsys, before, after, worst):
    found = run_lock(tmp_path, capsys, shape=dict(before=before, after=after))
    assert found["quadrature_error_before_deg"] == pytest.approx(before, abs=0.01)
    assert found["quadrature_error_after_deg"] == pytest.approx(after, abs=0.01)
    assert found["quadrature_error_deg"] == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("kick, overshoot", [(18.0, 0.15), (-18.0, 0.15), (-9.0, 0.4), (9.0, 0.0)])
def test_overshoot_either_direction(tmp_path, capsys, kick, overshoot):
    found = run_lock(tmp_path, capsys, shape=dict(kick=kick, overshoot=overshoot))
    assert found["overshoot_pct"] == pytest.approx(100 * overshoot, abs=0.2)


@pytest.mark.parametrize("lock", [40e-9, 180e-9])
def test_lock_time_follows_the_profile(tmp_path, capsys, lock):
    found = run_lock(tmp_path, capsys, shape=dict(lock=lock))
    assert found["lock_ns"] == pytest.approx(lock * 1e9 + PERIOD * 1e9, abs=0.01)


def test_swapped_lines_read_far_off(tmp_path, capsys):
    def swapped(t):
        return profile(t, 0.4, -0.3, 100e-9, 18.0, 9.0, 0.3) - 180.0

    write_lock_run(tmp_path, swapped)
    quadgen.quadgen(tmp_path)
    found = figures(capsys.readouterr().out)
    assert abs(found["quadrature_error_before_deg"]) > 170


@pytest.mark.parametrize("slow", ["ip", "qn"])
def test_worst_edge_of_any_line(tmp_path, capsys, slow):
    found = run_lock(tmp_path, capsys, rises={slow: 2 * RISE})

    # a linear edge spends 0.8 of its length between 10 and 90 %
    assert found["edge_ps"] == pytest.approx(0.8 * 2 * RISE * PERIOD * 1e12, abs=2 * SAMPLE * 1e12)


@pytest.mark.parametrize("drift", [0.05, 0.06])
def test_drift_up_to_the_step_reads_over_the_budget(tmp_path, capsys, drift):
    def drifting(t):
        cycles = np.floor((t - RESET) / PERIOD)
        return np.where(t < STEP, 0.4 + drift * cycles, profile(t, 0.0, -0.3, 0.0, 18.0, 0.0, 0.3))

    found = run_lock_with(tmp_path, capsys, drifting)
    assert found["lock_ns"] > quadgen.LOCK_BUDGET * 1e9


def test_steep_drift_up_to_the_step_fails(tmp_path):
    def drifting(t):
        cycles = np.floor((t - RESET) / PERIOD)
        return np.where(t < STEP, 0.4 + 0.2 * cycles, profile(t, 0.0, -0.3, 0.0, 18.0, 0.0, 0.3))

    write_lock_run(tmp_path, drifting)
    with pytest.raises(SystemExit):
        quadgen.quadgen(tmp_path)


def test_oscillation_up_to_the_step_reads_over_the_budget(tmp_path, capsys):
    found = run_lock_with(tmp_path, capsys, lambda t: np.where(t < STEP, 0.4 + 0.3 * np.sin(2 * np.pi * t / (3 * PERIOD)),
                                                               profile(t, 0.0, -0.3, 0.0, 18.0, 0.0, 0.3)))
    assert found["lock_ns"] > quadgen.LOCK_BUDGET * 1e9


def test_lock_stretch_too_short_fails(tmp_path):
    write_lock_run(tmp_path, lambda t: profile(t, 0.4, -0.3, 100e-9, 18.0, 9.0, 0.3))
    (tmp_path / "run.log").write_text(f"lo2_hz = {F_IN:e}\nsupply_v = {VDD:e}\nreset_s = {RESET + 20e-9:e}\n"
                                      f"step_s = {STEP:e}\n")
    with pytest.raises(SystemExit):
        quadgen.lock_result(tmp_path)


def test_cut_off_run_fails(tmp_path):
    write_lock_run(tmp_path, lambda t: profile(t, 0.4, -0.3, 100e-9, 18.0, 9.0, 0.3), stop=STOP - 10e-9)
    with pytest.raises(SystemExit):
        quadgen.lock_result(tmp_path)


def test_aborted_run_fails(tmp_path):
    write_lock_run(tmp_path, lambda t: profile(t, 0.4, -0.3, 100e-9, 18.0, 9.0, 0.3))
    with open(tmp_path / "run.log", "a") as stream:
        stream.write("doAnalyses: TRAN:  Timestep too small; time = 2e-07, timestep = 1.25e-22\ntran simulation(s) aborted\n")
    with pytest.raises(SystemExit):
        quadgen.lock_result(tmp_path)


def test_missing_waveforms_fail(tmp_path):
    write_lock_run(tmp_path, lambda t: profile(t, 0.4, -0.3, 100e-9, 18.0, 9.0, 0.3))
    (tmp_path / "quadgen.dat").unlink()
    with pytest.raises(SystemExit):
        quadgen.lock_result(tmp_path)


def test_missing_schedule_fails(tmp_path):
    write_lock_run(tmp_path, lambda t: profile(t, 0.4, -0.3, 100e-9, 18.0, 9.0, 0.3), logged=False)
    with pytest.raises(SystemExit):
        quadgen.lock_result(tmp_path)


def test_garbled_waveforms_fail(tmp_path):
    write_lock_run(tmp_path, lambda t: profile(t, 0.4, -0.3, 100e-9, 18.0, 9.0, 0.3))
    text = (tmp_path / "quadgen.dat").read_text().splitlines()
    text[5000] = text[5000].replace("e", "x", 2)
    (tmp_path / "quadgen.dat").write_text("\n".join(text) + "\n")
    with pytest.raises((SystemExit, ValueError)):
        quadgen.lock_result(tmp_path)


# start-up

START_STOP = 2.0e-6 + 4 * PERIOD + 1e-9


def write_startup_run(folder, settled, final=0.2, stop=START_STOP):
    """Lines that are flat until 0.5 us, then carry final + 5 deg until settled, then final."""
    t = np.concatenate((np.arange(0, 0.5e-6, 1e-9), np.arange(0.5e-6, stop + SAMPLE / 2, SAMPLE)))
    error = np.where(t < settled, final + 5.0, final)
    columns = {"time": t, **lines(t, error)}
    for name in quadgen.LINES:
        columns[name] = np.where(t < 0.5e-6, VDD * t / 1e-6, columns[name])
    with open(folder / "startup.dat", "w") as stream:
        stream.write(" ".join(columns) + "\n")
        np.savetxt(stream, np.column_stack(list(columns.values())), fmt="%.12e")
    (folder / "run.sp").write_text(f"donvec quadgen_startup case\n.control\ntran 10p {START_STOP:.6e} 0 20p\n"
                                   "wrdata startup.dat v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)\n.endc\n.end\n")
    (folder / "run.log").write_text(f"lo2_hz = {F_IN:e}\nsupply_v = {VDD:e}\nramp_s = 1e-06\n")


@pytest.mark.parametrize("settled", [0.6e-6, 1.3e-6])
def test_startup_known_time(tmp_path, capsys, settled):
    write_startup_run(tmp_path, settled)
    quadgen.startup(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["quadrature_error_deg"] == pytest.approx(0.2, abs=0.01)

    # cycles run from t = 0, so the first good one ends on the next boundary past settled plus a cycle
    assert found["startup_us"] * 1e-6 == pytest.approx((np.ceil(settled / PERIOD) + 1) * PERIOD, abs=1e-12)


def test_startup_ending_before_the_budget_fails(tmp_path):
    write_startup_run(tmp_path, 0.6e-6, stop=1.9e-6)
    with pytest.raises(SystemExit):
        quadgen.startup_result(tmp_path)


def test_startup_flat_lines_fail(tmp_path):
    write_startup_run(tmp_path, 0.6e-6)
    text = (tmp_path / "startup.dat").read_text().splitlines()
    names = text[0].split()
    rows = np.loadtxt(text[1:])
    rows[:, 1:] = VDD
    with open(tmp_path / "startup.dat", "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, rows, fmt="%.12e")
    with pytest.raises(SystemExit):
        quadgen.startup_result(tmp_path)


# sweep on donvec_top_gen

LO = 250e6
LOCK = 250e-9
SWEEP_ERRORS = np.array([0.3, -0.2, 0.1, 0.0, -0.4, 0.2, 0.0, 0.1, -0.1, 0.05, 0.0, -0.05, 0.15, 0.0, -0.1, 0.25])


def sweep_gen_record(folder, quadrature, stop=600e-9):
    """Bench sweep's known record 250 ns later, with the generator's lines carrying quadrature[code] in each symbol."""
    from donvec import post

    first_edge = post.SWEEP_FIRST_EDGE + LOCK
    t = np.linspace(0, stop, int(round(stop / 10e-12)) + 1)
    phases = np.full_like(t, 9 * 22.5)
    error = np.full_like(t, quadrature[9])
    for n, code in enumerate(post.SWEEP_CODES):
        # the output moves 1 ns after the clock edge, as behind the logic's flip-flops
        phases[t >= first_edge + n * post.SYMBOL + 1e-9] = code * 22.5 - 48.0 + SWEEP_ERRORS[code]
        error[t >= first_edge + n * post.SYMBOL] = quadrature[code]
    out = 0.18 * np.cos(2 * np.pi * LO * t + np.radians(phases))

    angle = 2 * np.pi * LO * t + np.pi / 4
    columns = {"time": t, "v(op)": 0.6 + out / 2, "v(on)": 0.6 - out / 2,
               "v(xdut.ip)": np.full_like(t, 0.9), "v(xdut.in)": np.full_like(t, 0.8),
               "v(xdut.qp)": np.full_like(t, 0.7), "v(xdut.qn)": np.full_like(t, 0.95)}
    for name, shift in (("ip", 0.0), ("in", np.pi), ("qp", np.pi / 2), ("qn", 3 * np.pi / 2)):
        turn = shift + (np.radians(error) if name[0] == "q" else 0.0)
        columns[f"v(xdut.lo_{name})"] = VDD - 0.25 + 0.25 * trapezoid(angle + turn, RISE)
    columns["i(vvdd)"] = np.full_like(t, -3e-3)
    with open(folder / "sweep_gen.dat", "w") as stream:
        stream.write(" ".join(columns) + "\n")
        np.savetxt(stream, np.column_stack(list(columns.values())), fmt="%.12e")
    (folder / "run.sp").write_text("donvec sweep_gen case\n.control\ntran 10p 600n 0 100p\nwrdata sweep_gen.dat v(op)\n.endc\n.end\n")
    (folder / "run.log").write_text(f"lo_hz = {LO:e}\nsupply_v = {VDD:e}\nfirst_edge_s = {first_edge:e}\n")


@pytest.mark.parametrize("largest", [0, 7])
def test_sweep_gen_known_record(tmp_path, capsys, largest):
    from donvec import post

    quadrature = np.full(16, 0.5)
    quadrature[largest] = 0.9
    quadrature[12] = 0.3
    sweep_gen_record(tmp_path, quadrature)
    post.sweep_gen(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["codes_correct"] == 16
    assert found["max_phase_error_deg"] == pytest.approx(np.max(np.abs(SWEEP_ERRORS - np.mean(SWEEP_ERRORS))), abs=2e-3)
    assert found["power_mw"] == pytest.approx(3e-3 * VDD * 1e3, rel=1e-6)
    assert found["quadrature_error_deg"] == pytest.approx(np.mean(quadrature), abs=0.01)
    assert found["quadrature_spread_deg"] == pytest.approx(0.6, abs=0.01)


def test_sweep_gen_cut_off_fails(tmp_path):
    sweep_gen_record(tmp_path, np.full(16, 0.5), stop=560e-9)
    from donvec import post

    with pytest.raises(SystemExit):
        post.sweep_gen(tmp_path)
