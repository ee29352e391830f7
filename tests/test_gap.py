import numpy as np
import pytest

from donvec import gap

VDD = 1.62
STEP = 1e-12
T = np.arange(0, 162e-9, STEP)


def ramp(t, start, width, rising):
    level = np.clip((t - start) / width, 0, 1)
    return VDD * (level if rising else 1 - level)


def record(moves):
    """Clock, reset and 24 lines with every group in its dump, and the listed groups moving
    from the positive line to the dump at (edge number, fall delay, rise delay)."""
    edges = gap.FIRST_EDGE + gap.PERIOD * np.arange(gap.EDGES)
    clk = np.zeros_like(T)
    for edge in edges:
        clk = np.maximum(clk, ramp(T, edge - 50e-12, 100e-12, True) * (T < edge + 4e-9))
    reset = ramp(T, gap.RESET_EDGE - 50e-12, 100e-12, False)
    lines = np.zeros((24, len(T)))
    for group in range(8):
        lines[3 * group + 2] = VDD
    for group, edge_number, fall, rise in moves:
        edge = edges[edge_number]
        lines[3 * group] = np.where(T < edge, VDD, ramp(T, edge + fall, 100e-12, False))
        lines[3 * group + 2] = np.where(T < edge, 0, ramp(T, edge + rise, 100e-12, True))
    return clk, reset, lines


def expected(fall, rise):
    switch = rise - fall + 100e-12 * (gap.SWITCH_ON_V / VDD) - 100e-12 * (1 - gap.SWITCH_ON_V / VDD)
    return (rise - fall) * 1e9, switch * 1e9


@pytest.mark.parametrize("moves", [[(2, 3, 0.5e-9, 0.8e-9), (5, 9, 0.5e-9, 0.6e-9)],
                                   [(5, 3, 0.5e-9, 0.6e-9), (2, 9, 0.5e-9, 0.8e-9)]])
def test_known_gaps_in_both_orders(moves):
    clk, reset, lines = record(moves)
    found = gap.figures(T, clk, reset, lines, VDD)
    half, switch = expected(0.5e-9, 0.8e-9)
    assert found["gap_half_ns"] == pytest.approx(half, abs=2e-3)
    assert found["gap_switch_ns"] == pytest.approx(switch, abs=2e-3)
    assert found["clk_to_steering_ns"] == pytest.approx(0.85, abs=2e-3)


def test_overlapping_lines_leave_no_gap():
    clk, reset, lines = record([(1, 4, 0.8e-9, 0.5e-9)])
    found = gap.figures(T, clk, reset, lines, VDD)
    assert found["gap_half_ns"] == 0
    assert found["gap_switch_ns"] == 0


def test_a_group_left_without_a_path_counts_to_the_window_end():
    clk, reset, lines = record([(6, 2, 0.5e-9, 5e-9)])
    found = gap.figures(T, clk, reset, lines, VDD)
    assert found["gap_half_ns"] == pytest.approx((gap.WINDOW - 0.55e-9) * 1e9, abs=2e-3)


def test_a_run_cut_short_fails():
    clk, reset, lines = record([(2, 3, 0.5e-9, 0.8e-9)])
    short = T < 148e-9
    with pytest.raises(SystemExit):
        gap.figures(T[short], clk[short], reset[short], lines[:, short], VDD)


def test_a_missing_clock_edge_fails():
    clk, reset, lines = record([])
    clk[(T > 40e-9) & (T < 45e-9)] = 0
    with pytest.raises(SystemExit):
        gap.figures(T, clk, reset, lines, VDD)


def test_missing_waveforms_fail(tmp_path):
    (tmp_path / "run.log").write_text("supply_v = 1.62\n")
    with pytest.raises(SystemExit):
        gap.gap(tmp_path)
