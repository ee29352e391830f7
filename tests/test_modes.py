import re
from pathlib import Path

import numpy as np
import pytest

from donvec import phase, post

LO = 250e6
PERIOD = 1 / LO
STEP = 5e-12
AMPLITUDE = 0.2
ROTATION = 37.0
DELAY = 1e-9
DECK = Path(__file__).parent.parent / "benches" / "modes.sp"


def write_run(folder, t, out, stop=post.MODES_STOP):
    with open(folder / "modes.dat", "w") as stream:
        stream.write("time v(op) v(on)\n")
        np.savetxt(stream, np.column_stack([t, 0.6 + out / 2, 0.6 - out / 2]))
    (folder / "run.log").write_text(f"lo_hz = {LO:e}\nstop_s = {stop:e}\n")


def modes_pieces(errors=None, weak=None, on_after=1.5e-9, off_after=1.2e-9, residue_db=60.0):
    """Tones (start, stop, amplitude, phase in deg): the symbols at their nominal phase plus
    errors, the squelch down to residue_db, and the release into code 2."""
    errors = np.zeros(len(post.MODE_SYMBOLS)) if errors is None else errors
    pieces = []
    for n, (_, code) in enumerate(post.MODE_SYMBOLS):
        edge = post.MODES_FIRST_EDGE + n * post.SYMBOL
        amplitude = 0.0 if n == weak else AMPLITUDE * (1 + 0.01 * n)
        stop = edge + post.SYMBOL + (on_after if n == len(errors) - 1 else DELAY)
        pieces.append((edge + DELAY, stop, amplitude, code * 22.5 + ROTATION + errors[n]))
    pieces.append((post.SQUELCH_EDGE + on_after, post.RELEASE_EDGE + off_after,
                   AMPLITUDE * 10 ** (-residue_db / 20), 100.0))
    pieces.append((post.RELEASE_EDGE + off_after, np.inf, AMPLITUDE, 2 * 22.5 + ROTATION))
    return pieces


def overlay(pieces, start, stop, level_db, deg):
    """The pieces with the tone between start and stop scaled by level_db and turned by deg."""
    changed = []
    for a, b, amplitude, phi in pieces:
        for low, high, inside in ((a, min(b, start), False), (max(a, start), min(b, stop), True),
                                  (max(a, stop), b, False)):
            if high > low:
                changed.append((low, high, amplitude * 10 ** (level_db / 20 * inside), phi + deg * inside))
    return changed


def write_pieces(folder, pieces, stop=post.MODES_STOP):
    t = np.arange(0, stop + STEP / 2, STEP)
    out = np.zeros_like(t)
    for a, b, amplitude, deg in pieces:
        inside = (t >= a) & (t < b)
        out[inside] = amplitude * np.cos(2 * np.pi * LO * t[inside] + np.radians(deg))
    write_run(folder, t, out, stop)


def exact_phasor(pieces, start):
    """Fundamental over [start, start + 1/f] against t = 0, integrated in closed form."""
    start = np.asarray(start, dtype=float)
    omega = 2 * np.pi * LO
    total = np.zeros(start.shape, dtype=complex)
    for a, b, amplitude, deg in pieces:
        low, high = np.maximum(a, start), np.minimum(b, start + PERIOD)
        high = np.maximum(high, low)
        phi = np.radians(deg)
        total += amplitude / PERIOD * (np.exp(1j * phi) * (high - low) + np.exp(-1j * phi)
                                       * (np.exp(-2j * omega * low) - np.exp(-2j * omega * high)) / (2j * omega))
    return total


def exact_time(pieces, edge, last, good):
    """Time from edge to the first 10 ps window start from which good holds to last."""
    starts = edge + 10e-12 * np.arange(int(round((last - edge) / 10e-12)) + 1)
    bad = np.flatnonzero(~good(exact_phasor(pieces, starts)))
    return (starts[bad[-1] + 1] if bad.size else starts[0]) - edge


def exact_on_ns(pieces):
    before = abs(exact_phasor(pieces, post.SQUELCH_EDGE - PERIOD))
    return 1e9 * exact_time(pieces, post.SQUELCH_EDGE, post.RELEASE_EDGE - PERIOD,
                            lambda phasor: np.abs(phasor) <= before / 100)


def exact_off_ns(pieces):
    final = exact_phasor(pieces, post.MODES_STOP - PERIOD)

    def good(phasor):
        ratio = phasor / final
        return (np.abs(20 * np.log10(np.abs(ratio))) <= 0.1) & (np.abs(np.degrees(np.angle(ratio))) <= 2.0)
    return 1e9 * exact_time(pieces, post.RELEASE_EDGE, post.MODES_STOP - PERIOD, good)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def run(folder, capsys, pieces):
    write_pieces(folder, pieces)
    post.modes(folder)
    return figures(capsys.readouterr().out)


def test_known_record(tmp_path, capsys):
    found = run(tmp_path, capsys, modes_pieces())
    assert found["symbols_correct_8psk"] == 8
    assert found["symbols_correct_qpsk"] == 4
    assert found["symbols_correct_bpsk"] == 2
    assert found["max_phase_error_deg"] == pytest.approx(0, abs=1e-3)

    # an ideal switch reads the time at which it acts, less the part of a cycle that it hides in
    assert found["squelch_on_ns"] == pytest.approx(1.5, abs=0.05)
    assert found["squelch_off_ns"] == pytest.approx(1.2, abs=0.05)


def test_schedule():
    assert [code for _, code in post.MODE_SYMBOLS] == [0, 6, 12, 2, 8, 14, 4, 10, 0, 8, 12, 4, 8, 0]
    assert post.SQUELCH_EDGE == pytest.approx(290e-9)
    assert post.RELEASE_EDGE == pytest.approx(330e-9)
    assert post.MODES_STOP == pytest.approx(360e-9)


@pytest.mark.parametrize("wrong, counts", [
    ({3: 15.0, 9: -12.5}, (7, 3, 2)),
    ({9: -12.5, 3: 15.0, 13: 170.0}, (7, 3, 1)),
    ({0: 11.0, 12: -11.0}, (8, 4, 2)),
])
def test_wrong_symbols_counted_in_their_mode(tmp_path, capsys, wrong, counts):
    errors = np.zeros(len(post.MODE_SYMBOLS))
    for n, deg in wrong.items():
        errors[n] = deg
    found = run(tmp_path, capsys, modes_pieces(errors))
    assert (found["symbols_correct_8psk"], found["symbols_correct_qpsk"], found["symbols_correct_bpsk"]) == counts


@pytest.mark.parametrize("first, second", [(2, 6.0), (6, 2.0)])
def test_largest_error_in_either_order(tmp_path, capsys, first, second):
    errors = np.zeros(len(post.MODE_SYMBOLS))
    errors[first], errors[10] = -4.0, second
    found = run(tmp_path, capsys, modes_pieces(errors))
    rotation = np.degrees(np.angle(np.sum(np.exp(1j * np.radians(errors)))))
    assert found["max_phase_error_deg"] == pytest.approx(np.max(np.abs(errors - rotation)), abs=2e-3)


def test_weak_symbol_is_wrong(tmp_path, capsys):
    found = run(tmp_path, capsys, modes_pieces(weak=5))
    assert found["symbols_correct_8psk"] == 7


@pytest.mark.parametrize("on_after, residue_db", [(1.5e-9, 41.2), (4.3e-9, 60.0), (0.4e-9, 45.0)])
def test_squelch_time_known_answer(tmp_path, capsys, on_after, residue_db):
    pieces = modes_pieces(on_after=on_after, residue_db=residue_db)
    found = run(tmp_path, capsys, pieces)
    assert exact_on_ns(pieces) == pytest.approx(on_after * 1e9, abs=0.1)
    assert found["squelch_on_ns"] == pytest.approx(exact_on_ns(pieces), abs=0.03)


@pytest.mark.parametrize("level_db", [0.0, -20.0])
def test_squelch_burst_sets_the_time(tmp_path, capsys, level_db):
    # the output comes back from 11 to 12 ns after the squelch edge, at full level or 20 dB down
    pieces = overlay(modes_pieces(), post.SQUELCH_EDGE + 11e-9, post.SQUELCH_EDGE + 12e-9, 0.0, 0.0)
    pieces.append((post.SQUELCH_EDGE + 11e-9, post.SQUELCH_EDGE + 12e-9, AMPLITUDE * 10 ** (level_db / 20), 0.0))
    pieces = [piece for piece in pieces if not (piece[0] == post.SQUELCH_EDGE + 11e-9 and piece[3] == 100.0)]
    found = run(tmp_path, capsys, pieces)
    assert 11.5 < exact_on_ns(pieces) <= 12.0
    assert found["squelch_on_ns"] == pytest.approx(exact_on_ns(pieces), abs=0.03)


def test_squelch_residue_over_40_db_fails(tmp_path, capsys):
    write_pieces(tmp_path, modes_pieces(residue_db=38.8))
    with pytest.raises(SystemExit, match="squelch_on"):
        post.modes(tmp_path)
    assert "squelch_on_ns" not in capsys.readouterr().out


@pytest.mark.parametrize("level_db, deg, late", [
    (0.15, 0.0, True), (-0.15, 0.0, True), (0.0, 2.5, True), (0.0, -2.5, True), (6.0, 90.0, True),
    (0.07, 0.0, False), (-0.07, 1.5, False), (0.0, -1.5, False),
])
def test_release_held_to_level_and_phase(tmp_path, capsys, level_db, deg, late):
    # the released tone is off by level_db and deg until 8 ns after the edge
    pieces = overlay(modes_pieces(), post.RELEASE_EDGE + 1.2e-9, post.RELEASE_EDGE + 8e-9, level_db, deg)
    found = run(tmp_path, capsys, pieces)
    expected = exact_off_ns(pieces)
    assert (expected > 3.5) == late
    assert found["squelch_off_ns"] == pytest.approx(expected, abs=0.03)


def test_release_that_goes_on_moving_reads_late(tmp_path, capsys):
    # the release goes on stepping by 0.3 dB every 4 ns up to 6 ns before the end
    pieces = modes_pieces()
    for n in range(6):
        start = post.RELEASE_EDGE + 1.2e-9 + n * 4e-9
        pieces = overlay(pieces, start, start + 2e-9, 0.3 * (n % 2), 0.0)
    found = run(tmp_path, capsys, pieces)
    assert exact_off_ns(pieces) > 20
    assert found["squelch_off_ns"] == pytest.approx(exact_off_ns(pieces), abs=0.03)


def test_missing_waveforms_fail(tmp_path):
    (tmp_path / "run.log").write_text(f"lo_hz = {LO:e}\nstop_s = {post.MODES_STOP:e}\n")
    with pytest.raises(SystemExit):
        post.modes(tmp_path)


def test_cut_off_run_fails(tmp_path):
    write_pieces(tmp_path, modes_pieces())
    text = (tmp_path / "modes.dat").read_text().splitlines()
    (tmp_path / "modes.dat").write_text("\n".join(text[:-200]) + "\n")
    with pytest.raises(SystemExit, match="short"):
        post.modes(tmp_path)


def test_other_stop_time_fails(tmp_path):
    write_pieces(tmp_path, modes_pieces())
    (tmp_path / "run.log").write_text(f"lo_hz = {LO:e}\nstop_s = 3.5e-7\n")
    with pytest.raises(SystemExit, match="schedule"):
        post.modes(tmp_path)


def test_missing_lo_frequency_fails(tmp_path):
    write_pieces(tmp_path, modes_pieces())
    (tmp_path / "run.log").write_text(f"stop_s = {post.MODES_STOP:e}\n")
    with pytest.raises(SystemExit):
        post.modes(tmp_path)


def deck_sources():
    """{source name: [(time, level 0 or 1), ...]} of the deck's pwl sources."""
    text = re.sub(r"\n\+", " ", DECK.read_text())
    sources = {}
    for name, body in re.findall(r"(?m)^(v\w+) \w+ 0 pwl\(([^)]*)\)", text):
        words = body.split()
        points = []
        for time, level in zip(words[::2], words[1::2]):
            assert time.endswith("n") or time == "0"
            points.append((float(time.rstrip("n")) * 1e-9, {"0": 0, "{vdd}": 1}[level]))
        sources[name] = points
    return sources


def level_at(points, time):
    return round(np.interp(time, [p[0] for p in points], [p[1] for p in points]))


def test_deck_plays_the_schedule():
    sources = deck_sources()
    points = {"8psk": 8, "qpsk": 4, "bpsk": 2}
    mode_bits = {"8psk": 1, "qpsk": 2, "bpsk": 3}
    edges = post.MODES_FIRST_EDGE + post.SYMBOL * np.arange(18)
    unused = 0
    for n, edge in enumerate(edges):
        sym = sum(level_at(sources[f"vsym{bit}"], edge) << bit for bit in range(4))
        mode = level_at(sources["vmode0"], edge) + 2 * level_at(sources["vmode1"], edge)
        squelch = level_at(sources["vsquelch"], edge)
        assert level_at(sources["vrst"], edge) == 1
        if n < len(post.MODE_SYMBOLS):
            scheme, code = post.MODE_SYMBOLS[n]
            assert (mode, squelch) == (mode_bits[scheme], 0)
            assert sym % points[scheme] * 16 // points[scheme] == code
            unused += sym >= points[scheme]
        else:
            assert squelch == (1 if edge < post.RELEASE_EDGE else 0)
    assert edges[len(post.MODE_SYMBOLS)] == pytest.approx(post.SQUELCH_EDGE)
    assert unused == 9

    # every input settles 5 ns after the falling clock edge, clear of the rising one
    for name, times in sources.items():
        for time, _ in times[1:]:
            offset = np.mod(time - 5e-9 + post.SYMBOL / 2, post.SYMBOL) - post.SYMBOL / 2
            assert abs(offset) < 0.2e-9, name


def test_deck_stop_time():
    text = DECK.read_text()
    assert float(re.search(r"\.csparam stop_s=(\S+)", text).group(1)) == pytest.approx(post.MODES_STOP)
    assert re.search(r"(?m)^tran 10p 360n 0 100p$", text)
