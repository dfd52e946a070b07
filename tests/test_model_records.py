import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import model_records  # noqa: E402
from bugle import model  # noqa: E402
from bugle.waves import MeasureError  # noqa: E402


def channel(r_series=82e3, r2=205e3):
    return model.Channel(cf=0.86e-12, c_input=1.4e-12, rf_conductance=9e-9, a0=-1100.0,
                         csa_unity=20e6, r_series=r_series, c1=20.6e-12, r2=r2, c2=7.7e-12,
                         ota_gain=370.0, ota_unity=2.5e6, buffer_gain=0.83, buffer_lag=30e-9)


def record(ts=0):
    current = np.linspace(0, 3.2e-6, 321)
    return {"ts_setting": ts, "capacitors": {"c1_ts": 6.8e-12, "c2_ts": 2.6e-12},
            "r2_curve": {"current": current.tolist(), "shout": (1.2 - 205e3 * current).tolist()}}


def test_tester_reading_is_the_buf_peak_plus_half_of_te():
    part = channel()
    _, t_peak = model.pulse_peak(part, 10e-12, 38.45e-15, output="buf")
    assert model_records.tester_reading_us(part) == pytest.approx(t_peak * 1e6 + 0.1)


@pytest.fixture(autouse=True)
def few_factors(monkeypatch):
    monkeypatch.setattr(model_records, "RC_FACTORS", np.array([0.74, 1.0, 1.3]))


def flatten(rows):
    return [value for factor, reading, ts, peaking in rows for value in (factor, reading, ts, *peaking)]


def test_ts_pick_turns_on_for_fast_parts_only():
    flat = {t: 1.0 for t in model_records.TEMPERATURES}
    rows = model_records.ts_record(record(), channel(), flat)
    picks = {factor: ts for factor, _, ts, _ in rows}
    assert picks[0.74] == 1 and picks[1.3] == 0
    # the pick moves the peaking time up, so a TS = 1 part peaks later than its reading
    for factor, reading, ts, peaking in rows:
        assert (reading < model_records.TS_THRESHOLD_US) == bool(ts)
        assert peaking[0] == pytest.approx(peaking[2])


def test_ts_record_starts_from_the_parts_without_ts():
    flat = {t: 1.0 for t in model_records.TEMPERATURES}
    with_ts = model.with_ts(channel(), 6.8e-12, 2.6e-12)
    assert flatten(model_records.ts_record(record(1), with_ts, flat)) == pytest.approx(
        flatten(model_records.ts_record(record(0), channel(), flat)))


def test_straight_r2_curve_gives_no_inl():
    inl, heights = model_records.linearity_record(record(), channel())
    assert inl == pytest.approx(0, abs=1e-6)
    assert heights[-1] == pytest.approx(100 * heights[0], rel=1e-6)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_records.run_folder(tmp_path, "tt")
