import sys
from pathlib import Path

import numpy as np
import pytest

from bugle import user_measures as um
from bugle.waves import MeasureError

T_HIT = 40e-6
TAU = 300e-6


def shaped(t, t_hit, height, peaking=1.8e-6):
    """A CR-RC pulse that goes down by height, peaking after peaking."""
    x = np.clip(t - t_hit, 0, None) / peaking
    return -height * x * np.exp(1 - x)


def test_difference_interpolates_the_reference():
    t = np.linspace(0, 10, 11)
    t_other = np.linspace(0, 10, 6)
    assert np.allclose(um.difference(t, 3 * t, t_other, 2 * t_other), t)


def test_difference_needs_a_reference_that_spans_the_run():
    t = np.linspace(0, 10, 11)
    with pytest.raises(MeasureError):
        um.difference(t, t, np.linspace(1, 10, 10), np.linspace(1, 10, 10))
    with pytest.raises(MeasureError):
        um.difference(t, t, np.linspace(0, 9, 10), np.linspace(0, 9, 10))


def test_garbled_traces_fail():
    t = np.linspace(0, 10, 11)
    bad = t.copy()
    bad[4] = np.nan
    with pytest.raises(MeasureError):
        um.difference(t, bad, t, t)
    with pytest.raises(MeasureError):
        um.difference(t[::-1], t, t, t)
    with pytest.raises(MeasureError):
        um.difference(t, t[:5], t, t)


@pytest.mark.parametrize("sign", [1, -1])
def test_baseline_recovery_of_an_exponential_tail(sign):
    t = np.linspace(0, 4e-3, 40001)
    quiet = np.full_like(t, 1.2)
    tail = np.where(t >= T_HIT, sign * 5e-3 * np.exp(-(t - T_HIT) / TAU), 0)
    large = quiet + shaped(t, T_HIT, 0.46) + tail
    # a quiet run on its own coarser grid
    t_quiet = np.linspace(0, 4e-3, 4001)
    recovery = um.baseline_recovery(t, large, t_quiet, np.full_like(t_quiet, 1.2), T_HIT, 1e-3)
    assert recovery == pytest.approx(TAU * np.log(5), abs=2e-7)


def test_baseline_never_back_reads_none():
    t = np.linspace(0, 1e-3, 1001)
    large = np.where(t >= T_HIT, 1.2 + 3e-3, 1.2)
    assert um.baseline_recovery(t, large, t, np.full_like(t, 1.2), T_HIT, 1e-3) is None


def test_offset_before_each_probe():
    t = np.linspace(0, 1e-3, 10001)
    large = 1.2 + np.where(t >= T_HIT, -2e-3 * np.exp(-(t - T_HIT) / TAU), 0)
    values = um.offset_at(t, large, t, np.full_like(t, 1.2), [100e-6, 600e-6], 200e-9)
    assert values[0] == pytest.approx(-2e-3 * np.exp(-60e-6 / TAU), rel=1e-3)
    assert values[1] == pytest.approx(-2e-3 * np.exp(-560e-6 / TAU), rel=1e-3)


def test_probe_heights_on_a_moving_baseline():
    t = np.linspace(0, 1e-3, 100001)
    base = 1.2 - 0.46 * np.exp(-np.clip(t - T_HIT, 0, None) / TAU) * (t >= T_HIT)
    times = [60e-6, 140e-6, 540e-6]
    heights = [4.4e-3, 4.6e-3, 4.5e-3]
    run = base + sum(shaped(t, time, height) for time, height in zip(times, heights))
    found = um.probe_heights(t, run, t, base, times, 6e-6, 2e-6)
    assert found == pytest.approx(heights, rel=1e-3)


def test_probe_recovery_picks_the_first_of_the_good_run_in_any_order():
    times = np.array([60e-6, 90e-6, 140e-6, 540e-6, 1.04e-3])
    ratios = np.array([0.90, 1.03, 0.99, 1.005, 1.0])
    assert um.probe_recovery(times, ratios, T_HIT, 0.02) == pytest.approx(100e-6)
    order = np.array([3, 0, 4, 2, 1])
    assert um.probe_recovery(times[order], ratios[order], T_HIT, 0.02) == pytest.approx(100e-6)
    # a good probe before a bad one does not count
    assert um.probe_recovery(times, [1.0, 0.95, 1.0, 1.0, 1.0], T_HIT, 0.02) == pytest.approx(100e-6)
    assert um.probe_recovery(times, [1.0, 1.0, 1.0, 1.0, 1.0], T_HIT, 0.02) == pytest.approx(20e-6)


def test_probe_recovery_late_probe_off_reads_none():
    assert um.probe_recovery([60e-6, 90e-6], [1.0, 0.97], T_HIT, 0.02) is None


def test_probe_recovery_bad_input_fails():
    with pytest.raises(MeasureError):
        um.probe_recovery([30e-6, 90e-6], [1.0, 1.0], T_HIT, 0.02)
    with pytest.raises(MeasureError):
        um.probe_recovery([60e-6, 90e-6], [1.0], T_HIT, 0.02)
    with pytest.raises(MeasureError):
        um.probe_recovery([60e-6, 90e-6], [1.0, -1.0], T_HIT, 0.02)
    with pytest.raises(MeasureError):
        um.probe_recovery([60e-6, 90e-6], [1.0, np.nan], T_HIT, 0.02)


MIPS = np.array([1, 2, 5, 10, 20, 30, 40, 50, 60, 70, 80, 90, 100], float)


def compressed(mips, knee):
    """Linear to the knee, then a quarter of the slope."""
    return np.where(mips <= knee, mips, knee + (mips - knee) / 4) * 1e-3


def test_linear_range_ends_before_the_first_bent_point():
    top, inl = um.linear_range(MIPS, compressed(MIPS, 50), 1.0)
    assert top == 50
    assert [charge for charge, _ in inl] == list(MIPS[2:])
    assert max(value for charge, value in inl if charge <= 50) < 1e-9
    # the first bent point at 60 MIPs: 2.5 MIPs low, most of it left over after the fit
    assert dict(inl)[60] > 1.0


def test_linear_range_in_any_order():
    heights = compressed(MIPS, 30)
    order = np.argsort(-MIPS)
    assert um.linear_range(MIPS[order], heights[order], 1.0)[0] == 30
    assert um.linear_range(MIPS, heights, 1.0)[0] == 30


def test_linear_range_takes_the_whole_sweep_when_straight():
    assert um.linear_range(MIPS, 1.2e-3 * MIPS + 1e-4, 1.0)[0] == 100


def test_linear_range_limit_is_a_percent_of_the_largest_height():
    heights = 1e-3 * MIPS
    heights[-1] *= 1.015
    # the last point alone is off: a 1.5% step at 100 MIPs shows up as about 1% after the fit
    _, inl = um.linear_range(MIPS, heights, 1.0)
    last = inl[-1][1]
    assert 0.7 < last < 1.5
    assert um.linear_range(MIPS, heights, last * 1.01)[0] == 100
    assert um.linear_range(MIPS, heights, last * 0.99)[0] == 90


def test_linear_range_bad_input_fails():
    with pytest.raises(MeasureError):
        um.linear_range(MIPS[:2], MIPS[:2], 1.0)
    with pytest.raises(MeasureError):
        um.linear_range(MIPS, MIPS[:-1], 1.0)
    with pytest.raises(MeasureError):
        um.linear_range([1, 2, 2, 5], [1, 2, 2, 5], 1.0)
    with pytest.raises(MeasureError):
        um.linear_range([1, 2, 5], [1, np.nan, 5], 1.0)
    with pytest.raises(MeasureError):
        um.linear_range([1, 2, 5], [1, -2, 5], 1.0)
    with pytest.raises(MeasureError):
        um.linear_range([1, 2, 5, 10], [1, 4, 5, 10], 1.0)


def test_gain_db_at_sweep_points():
    f = 100 * 10 ** (np.arange(61) / 10)
    response = np.where(f < 1e5, 0.1, 10) * np.exp(1j * f / 1e6)
    assert um.gain_db(f, response, [1e3, 1e6]) == pytest.approx([-20, 20], abs=1e-9)


def test_gain_db_bad_input_fails():
    f = np.array([1e3, 1e4, 1e5])
    with pytest.raises(MeasureError):
        um.gain_db(f, [0.1, 0.1, 0.1], [3e3])
    with pytest.raises(MeasureError):
        um.gain_db(f, [0.1, 0, 0.1], [1e3])
    with pytest.raises(MeasureError):
        um.gain_db(f, [0.1, np.nan, 0.1], [1e3])
    with pytest.raises(MeasureError):
        um.gain_db(f, [0.1, 0.1], [1e3])


def test_operating_point_check_either_side():
    assert um.check_operating_point(1.2053, 1.2051, 2e-3) == pytest.approx(2e-4)
    for op, settled in ((1.21, 1.205), (1.205, 1.21)):
        with pytest.raises(MeasureError):
            um.check_operating_point(op, settled, 2e-3)
    with pytest.raises(MeasureError):
        um.check_operating_point(np.nan, 1.2, 2e-3)


def test_mean_current_known_answer():
    t = np.linspace(0, 1e-3, 1001)
    current = np.where(t < 0.5e-3, 2e-9, 6e-9)
    assert um.mean_current(t, current, 0, 1e-3) == pytest.approx(4e-9, rel=1e-2)
    assert um.mean_current(t, current, 0.6e-3, 1e-3) == pytest.approx(6e-9)
    with pytest.raises(MeasureError):
        um.mean_current(t, current, 2e-3, 3e-3)


def test_settled_current_takes_the_late_half():
    t = np.linspace(0, 2e-3, 4001)
    current = 5.94e-9 + 2e-9 * np.exp(-t / 50e-6)
    assert um.settled_current(t, current, 1e-3, 2e-3, 0.01) == pytest.approx(5.94e-9, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_current_still_moving_fails_either_way(sign):
    # 20% over the run, so the halves of the last millisecond differ by 2.5%
    t = np.linspace(0, 2e-3, 4001)
    current = 6e-9 * (1 + sign * 0.2 * t / 2e-3)
    with pytest.raises(MeasureError):
        um.settled_current(t, current, 1e-3, 2e-3, 0.01)


def test_settled_current_must_come_from_the_supply():
    t = np.linspace(0, 2e-3, 4001)
    with pytest.raises(MeasureError):
        um.settled_current(t, np.full_like(t, -6e-9), 1e-3, 2e-3, 0.01)


# THE SCRIPT'S READERS

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import user_figures  # noqa: E402

CORNERS = {"ss_cold": {"name": "ss_cold", "vdd": 1.71, "temp": -20}}
RUN = """* run at ss_cold, 1.71 V, -20 C
.include /pdk/corners/ss.spice
.temp -20
.param vdd=1.71
.include cells.spice
.subckt bugle_strip in shout
"""


def test_kit_header_stops_at_the_cells():
    header = user_figures.kit_header(RUN, "ss_cold", CORNERS)
    assert header.endswith(".param vdd=1.71\n")
    assert "cells.spice" not in header


@pytest.mark.parametrize("change", [(".temp -20", ".temp 27"), (".param vdd=1.71", ".param vdd=1.8"),
                                    (".include cells.spice", ".include other.spice"),
                                    (".param vdd=1.71\n", "")])
def test_kit_header_of_another_corner_or_garbled_fails(change):
    with pytest.raises(user_figures.RunError):
        user_figures.kit_header(RUN.replace(*change), "ss_cold", CORNERS)


def test_cells_must_hold_the_extracted_core(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* bs_csa, extracted by the project\n* bs_shaper, extracted by the project\n")
    user_figures.check_extracted(cells)
    cells.write_text("* bs_csa, extracted by the project\n* bs_shaper, schematic\n")
    with pytest.raises(user_figures.RunError):
        user_figures.check_extracted(cells)


def test_missing_run_files_fail(tmp_path):
    (tmp_path / "run.log").write_text("ts_reading_us = 1.9\nts_setting = 0\n")
    for figures in user_figures.FIGURES.values():
        with pytest.raises(MeasureError):
            figures(tmp_path)
