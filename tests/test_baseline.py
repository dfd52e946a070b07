import numpy as np
import pytest

from bugle import figures
from bugle.waves import MeasureError

FINAL = {"shout_final": 1.25, "vref_sh_final": 1.0, "vref_csa_final": 0.33}


def write_run(folder, shout, vref_sh=None, vref_csa=None, t=None, **log):
    t = np.arange(0, 19e-6, 10e-9) if t is None else t
    vref_sh = np.full_like(t, 1.0) if vref_sh is None else vref_sh
    vref_csa = np.full_like(t, 0.33) if vref_csa is None else vref_csa
    data = np.column_stack([t, shout(t), t, vref_sh, t, vref_csa])
    np.savetxt(folder / "baseline_quiet.dat", data)
    values = {"ts_reading_us": 1.9, "pe_time": 1e-6, "fs_fall": 4.0025e-6, **FINAL, **log}
    (folder / "run.log").write_text("".join(f"{name} = {value!r}\n" for name, value in values.items()))
    return t


def decay(start, span, level):
    """A baseline that starts 4 mV off at start and is within level mV at start + span."""
    return lambda t: 1.25 + 4e-3 * np.exp(-np.clip(t - start, 0, None) / (span / np.log(4 / level)))


def test_settle_from_pe(tmp_path):
    t = write_run(tmp_path, decay(4e-6, 4e-6, 1))
    lines = dict(figures.baseline(tmp_path, tmp_path / "run.log"))
    # 4 us after the FS fall, 3 us after PE to the fall
    assert lines["baseline_settle_us"] == pytest.approx(7.0, abs=0.02)
    assert "baseline_settled" not in lines
    assert lines["late_baseline_error_mv"] == pytest.approx(4 * 0.25 ** ((t[-1] - 4e-6) / 4e-6), rel=1e-3)


def test_settle_below_and_above(tmp_path):
    # 3 mV low until 6 us, then 1.5 mV high until 9 us, then on the final value
    shout = lambda t: 1.25 - 3e-3 * (t < 6e-6) + 1.5e-3 * ((t >= 6e-6) & (t < 9e-6))
    write_run(tmp_path, shout)
    assert dict(figures.baseline(tmp_path, tmp_path / "run.log"))["baseline_settle_us"] == \
        pytest.approx(8.0, abs=0.02)
    shout = lambda t: 1.25 + 3e-3 * (t < 6e-6) - 1.5e-3 * ((t >= 6e-6) & (t < 9e-6))
    write_run(tmp_path, shout)
    assert dict(figures.baseline(tmp_path, tmp_path / "run.log"))["baseline_settle_us"] == \
        pytest.approx(8.0, abs=0.02)


def test_reference_errors_before_and_after_release(tmp_path):
    t = np.arange(0, 19e-6, 10e-9)
    fall = 4.0025e-6
    kick = (t > fall - 5e-9) & (t < fall + 60e-9)
    # held 0.2 mV high and 0.1 mV low, a 5 mV kick at the edge, then 0.1 mV low and 0.3 mV high
    vref_sh = np.where(t < fall, 1.0002, 0.9999) + 5e-3 * kick
    vref_csa = np.where(t < fall, 0.3299, 0.3303) - 5e-3 * kick
    write_run(tmp_path, decay(4e-6, 2e-6, 1), vref_sh, vref_csa, t)
    lines = dict(figures.baseline(tmp_path, tmp_path / "run.log"))
    assert lines["vref_sh_held_error_mv"] == pytest.approx(0.2, abs=1e-6)
    assert lines["vref_sh_released_error_mv"] == pytest.approx(-0.1, abs=1e-6)
    assert lines["vref_csa_held_error_mv"] == pytest.approx(-0.1, abs=1e-6)
    assert lines["vref_csa_released_error_mv"] == pytest.approx(0.3, abs=1e-6)


def test_run_that_stops_in_the_kick_fails(tmp_path):
    write_run(tmp_path, lambda t: np.full_like(t, 1.25), t=np.arange(0, 4.05e-6, 10e-9))
    with pytest.raises(MeasureError):
        figures.baseline(tmp_path, tmp_path / "run.log")


def test_unsettled_baseline_reads_the_end_of_the_run(tmp_path):
    write_run(tmp_path, lambda t: 1.25 + 2e-3 * (t > 1e-6))
    lines = dict(figures.baseline(tmp_path, tmp_path / "run.log"))
    assert lines["baseline_settled"] == 0
    assert lines["baseline_settle_us"] == pytest.approx(19 - 0.01 - 1, abs=0.02)


def test_missing_or_garbled_runs_fail(tmp_path):
    write_run(tmp_path, decay(4e-6, 4e-6, 1))
    (tmp_path / "baseline_quiet.dat").unlink()
    with pytest.raises(MeasureError):
        figures.baseline(tmp_path, tmp_path / "run.log")
    write_run(tmp_path, decay(4e-6, 4e-6, 1))
    (tmp_path / "baseline_quiet.dat").write_text("0 1.25 0 1.0\n1e-8 1.25 1e-8 nan\n")
    with pytest.raises(MeasureError):
        figures.baseline(tmp_path, tmp_path / "run.log")
    write_run(tmp_path, decay(4e-6, 4e-6, 1))
    (tmp_path / "run.log").write_text("ts_reading_us = 1.9\npe_time = 1e-6\n")
    with pytest.raises(MeasureError):
        figures.baseline(tmp_path, tmp_path / "run.log")


def test_run_that_ends_before_release_fails(tmp_path):
    write_run(tmp_path, lambda t: np.full_like(t, 1.25), t=np.arange(0, 3e-6, 10e-9))
    with pytest.raises(MeasureError):
        figures.baseline(tmp_path, tmp_path / "run.log")
