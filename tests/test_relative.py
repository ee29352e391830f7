import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from donvec import model, relative

LO = 250e6
DECK = Path(__file__).resolve().parents[1] / "benches" / "phase.sp"
STOP = model.run_ends(DECK.read_text())[0][2]
ROTATION = -45.2


def phase_run(runs, name, code, degrees, mvpp=400.0, stop=STOP):
    """A run folder of bench phase whose output is a cosine of the given phase against the LO."""
    folder = runs / name
    folder.mkdir(parents=True)
    shutil.copy(DECK, folder / "run.sp")
    (folder / "run.log").write_text(f"lo_hz = {LO:e}\nsymbol = {code:e}\naccepted_points = 1.2e+03\n")
    t = np.arange(0, stop + 1e-15, 5e-12)
    out = mvpp / 2e3 * np.cos(2 * np.pi * LO * t + np.radians(degrees))
    with open(folder / "phase.dat", "w") as stream:
        stream.write("time v(op) v(on)\n")
        np.savetxt(stream, np.column_stack((t, 0.8 + out / 2, 0.8 - out / 2)))
    return folder


def pair(runs, code, offset, reference=ROTATION, corner="tt_027C_1v80"):
    phase_run(runs, f"{corner}_code_0.0", 0, reference, mvpp=410.0)
    return phase_run(runs, f"{corner}_code_{code}.0", code, reference + offset)


def numbers(line):
    found = re.fullmatch(r"code (\d{4}) at (\S+): (\S+) deg from code 0000 \(nominal (\S+) deg, off by (\S+) deg\), "
                         r"(\S+) deg from the LO, fundamental (\S+) mVpp", line)
    assert found, line
    return found.group(1), found.group(2), [float(value) for value in found.groups()[2:]]


def test_code_against_code_0000(tmp_path):
    pair(tmp_path, 5, 112.7)
    [line] = relative.report(tmp_path, 5)
    assert line == ("code 0101 at tt_027C_1v80: 112.70 deg from code 0000 (nominal 112.50 deg, off by +0.20 deg), "
                    "67.50 deg from the LO, fundamental 400.0 mVpp")


def test_code_behind_its_nominal(tmp_path):
    pair(tmp_path, 3, 67.5 - 0.35)
    code, _, values = numbers(relative.report(tmp_path, 3)[0])
    assert code == "0011"
    assert values[:3] == pytest.approx([67.15, 67.5, -0.35], abs=1e-6)


def test_code_0000_alone(tmp_path):
    phase_run(tmp_path, "tt_027C_1v80_code_0.0", 0, ROTATION, mvpp=410.0)
    code, _, values = numbers(relative.report(tmp_path, 0)[0])
    assert code == "0000"
    assert values == pytest.approx([0.0, 0.0, 0.0, ROTATION, 410.0], abs=1e-6)


@pytest.mark.parametrize("code, offset, reference, expected", [
    (8, 180.4, ROTATION, [-179.6, 180.0, 0.4, 135.2]),
    (8, 179.7, ROTATION, [179.7, 180.0, -0.3, 134.5]),
    (9, 202.2, ROTATION, [-157.8, -157.5, -0.3, 157.0]),
    (1, 22.6, 170.0, [22.6, 22.5, 0.1, -167.4]),
    (15, 337.3, -170.0, [-22.7, -22.5, -0.2, 167.3]),
])
def test_phase_wrapped_across_180(tmp_path, code, offset, reference, expected):
    pair(tmp_path, code, offset, reference)
    _, _, values = numbers(relative.report(tmp_path, code)[0])
    assert values[:4] == pytest.approx(expected, abs=1e-6)


def test_each_corner_against_its_own_code_0000(tmp_path):
    pair(tmp_path, 2, 45.3, reference=-40.0, corner="tt_027C_1v80")
    pair(tmp_path, 2, 44.6, reference=-46.0, corner="ss_n40C_1v62_temp_-40.0_vdd_1.62")
    lines = relative.report(tmp_path, 2)
    assert [numbers(line)[1] for line in lines] == ["ss_n40C_1v62_temp_-40.0_vdd_1.62", "tt_027C_1v80"]
    assert [numbers(line)[2][:4] for line in lines] == [pytest.approx([44.6, 45.0, -0.4, -1.4], abs=1e-6),
                                                         pytest.approx([45.3, 45.0, 0.3, 5.3], abs=1e-6)]


def test_missing_waveforms_fail(tmp_path):
    pair(tmp_path, 5, 112.7)
    (tmp_path / "tt_027C_1v80_code_0.0" / "phase.dat").unlink()
    with pytest.raises(SystemExit, match="missing"):
        relative.report(tmp_path, 5)


def test_missing_symbol_fails(tmp_path):
    folder = pair(tmp_path, 5, 112.7)
    (folder / "run.log").write_text(f"lo_hz = {LO:e}\n")
    with pytest.raises(SystemExit, match="symbol"):
        relative.report(tmp_path, 5)


def test_missing_code_0000_fails(tmp_path):
    phase_run(tmp_path, "tt_027C_1v80_code_5.0", 5, 67.5)
    with pytest.raises(SystemExit, match="no run of code 0000"):
        relative.report(tmp_path, 5)


def test_missing_code_fails(tmp_path):
    pair(tmp_path, 5, 112.7)
    with pytest.raises(SystemExit, match="no run of code 0110"):
        relative.report(tmp_path, 6)


def test_no_runs_fail(tmp_path):
    with pytest.raises(SystemExit, match="no runs"):
        relative.report(tmp_path / "absent", 5)


def test_cut_off_run_fails(tmp_path):
    phase_run(tmp_path, "tt_027C_1v80_code_0.0", 0, ROTATION)
    phase_run(tmp_path, "tt_027C_1v80_code_5.0", 5, ROTATION + 112.7, stop=STOP - 10e-9)
    with pytest.raises(SystemExit, match="short of the tran"):
        relative.report(tmp_path, 5)


def test_dead_output_fails(tmp_path):
    phase_run(tmp_path, "tt_027C_1v80_code_0.0", 0, ROTATION, mvpp=0.0)
    phase_run(tmp_path, "tt_027C_1v80_code_5.0", 5, ROTATION + 112.7)
    with pytest.raises(SystemExit, match="quarter"):
        relative.report(tmp_path, 5)


def test_code_digits():
    assert relative.parse_code("0101") == 5
    for text in ("101", "0121", "00101", "5"):
        with pytest.raises(SystemExit):
            relative.parse_code(text)
