import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import crossings  # noqa: E402
import rc_case  # noqa: E402

INSIDE = ("pulse warm: buf_low_at=1.6e-05, ts_reading_us=2.3, ts_setting=0, "
          "gain_mv_fc=1.05..1.03, peaking_us=2.45..2.2")
OUTSIDE = ("pulse hot: buf_low_at=1.6e-05, ts_reading_us=2.5, ts_setting=0, "
           "gain_mv_fc=1.03..1.06, peaking_us=2.4..2.513")
LOW = ("pulse cold: buf_low_at=1.5e-05, ts_reading_us=1.5, ts_setting=1, "
       "gain_mv_fc=1.33, peaking_us=1.59..1.7")


def result(corner, line, code=0, bench="pulse"):
    return bench, corner, code, [line, "Not a sign-off."], ""


def test_window_read_from_the_specification():
    assert crossings.window("peaking") == (1.6, 2.5)
    with pytest.raises(SystemExit):
        crossings.window("no_such_row")


def test_peaking_judged_at_both_ends_in_either_order():
    rows, misses = crossings.pulse_table(
        [result("warm", INSIDE), result("hot", OUTSIDE), result("cold", LOW),
         result("hot", "startup hot: settle_us=1", bench="startup")], (1.6, 2.5))
    assert misses == ["hot", "cold"]
    assert "| warm | 0 | 1.030 to 1.050 | 2.200 to 2.450 | yes |" in rows
    assert "| hot | 0 | 1.030 to 1.060 | 2.400 to 2.513 | no |" in rows
    assert "| cold | 1 | 1.330 to 1.330 | 1.590 to 1.700 | no |" in rows
    assert len(rows) == 5


def test_failed_or_garbled_run_fails():
    with pytest.raises(rc_case.CaseError):
        crossings.pulse_table([result("hot", OUTSIDE, code=2)], (1.6, 2.5))
    with pytest.raises(rc_case.CaseError):
        crossings.pulse_table([result("hot", "Error: no such bench", code=1)], (1.6, 2.5))
    with pytest.raises(rc_case.CaseError):
        crossings.pulse_table([result("hot", OUTSIDE.replace("peaking_us", "peak"))], (1.6, 2.5))


def test_every_crossing_is_described():
    corners = crossings.crossings()
    names = [corner["name"] for corner in corners]
    assert "ff_passives_high_hot_1v89" in names and "passives_high_hot_1v89" in names
    assert crossings.describe(corners[0]).startswith(f"| {names[0]} | ")


def test_a_missed_row_is_a_run_that_ran():
    missed = "row peaking, missed on the schematic: 2.513 us (at most 2.5) at hot"
    rows, misses = crossings.pulse_table([result("hot", OUTSIDE, code=1)], (1.6, 2.5))
    assert misses == ["hot"]
    assert crossings.ran("pulse", "hot", 1, [OUTSIDE, missed])
    assert not crossings.ran("pulse", "hot", 1, [missed])
    assert not crossings.ran("startup", "hot", 0, [OUTSIDE])
    lines = [missed, "row charge_kept_20p, not measured: loss_20p_pct is -115.94",
             "row gain, met on the schematic: 1.03 mV/fC (at least 1) at hot"]
    assert crossings.missed_rows(lines) == ["peaking", "charge_kept_20p"]
    assert crossings.missed_rows(lines[2:]) == []
