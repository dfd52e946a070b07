import numpy as np
import pytest

from bugle import figures
from bugle.waves import MeasureError

GAIN = 1.18e12  # V/C at the shaper output
HIT = 40e-6
CHARGE = 38.45e-15


def write_strips(folder, scales, hit_charge=CHARGE):
    t = np.arange(0, 48e-6, 10e-9)
    for strip, scale in scales.items():
        x = np.clip((t - HIT) / 1.75e-6, 0, None)
        shout = 1.25 - GAIN * CHARGE * scale * x * np.exp(1 - x)
        np.savetxt(folder / f"charge_{strip}.dat", np.column_stack([t, shout]))
    (folder / "run.log").write_text(
        f"ts_reading_us = 1.9\nhit_time_1 = {HIT!r}\nhit_charge_1 = {hit_charge!r}\n")


def read(folder):
    return dict(figures.charge(folder, folder / "run.log"))


def test_gain_of_each_strip(tmp_path):
    write_strips(tmp_path, {"0p": 1.0, "10p": 0.93, "20p": 0.87})
    lines = read(tmp_path)
    assert lines["gain_0p_mv_fc"] == pytest.approx(1.18, rel=2e-3)
    assert lines["gain_10p_mv_fc"] == pytest.approx(1.18 * 0.93, rel=2e-3)
    assert lines["gain_20p_mv_fc"] == pytest.approx(1.18 * 0.87, rel=2e-3)


def test_loss_against_no_strip(tmp_path):
    write_strips(tmp_path, {"0p": 1.0, "10p": 0.93, "20p": 0.87})
    lines = read(tmp_path)
    assert lines["loss_10p_pct"] == pytest.approx(7, abs=0.05)
    assert lines["loss_20p_pct"] == pytest.approx(13, abs=0.05)


def test_loss_keeps_each_strip_apart(tmp_path):
    write_strips(tmp_path, {"0p": 1.0, "10p": 0.97, "20p": 0.99})
    lines = read(tmp_path)
    assert lines["loss_10p_pct"] == pytest.approx(3, abs=0.05)
    assert lines["loss_20p_pct"] == pytest.approx(1, abs=0.05)


def test_a_strip_that_reads_high_is_a_negative_loss(tmp_path):
    write_strips(tmp_path, {"0p": 0.98, "10p": 1.0, "20p": 0.98})
    lines = read(tmp_path)
    assert lines["loss_10p_pct"] == pytest.approx(-2.04, abs=0.05)
    assert lines["loss_20p_pct"] == pytest.approx(0, abs=0.05)


def test_loss_does_not_depend_on_the_charge_written(tmp_path):
    write_strips(tmp_path, {"0p": 1.0, "10p": 0.95, "20p": 0.9}, hit_charge=2 * CHARGE)
    lines = read(tmp_path)
    assert lines["gain_0p_mv_fc"] == pytest.approx(0.59, rel=2e-3)
    assert lines["loss_20p_pct"] == pytest.approx(10, abs=0.05)


def test_missing_strip_fails(tmp_path):
    write_strips(tmp_path, {"0p": 1.0, "10p": 0.95})
    with pytest.raises(MeasureError):
        read(tmp_path)


def test_garbled_strip_fails(tmp_path):
    write_strips(tmp_path, {"0p": 1.0, "10p": 0.95, "20p": 0.9})
    (tmp_path / "charge_20p.dat").write_text("0 1.25\n1e-8 not-a-number\n")
    with pytest.raises(MeasureError):
        read(tmp_path)


def test_log_without_the_hit_fails(tmp_path):
    write_strips(tmp_path, {"0p": 1.0, "10p": 0.95, "20p": 0.9})
    (tmp_path / "run.log").write_text("ts_reading_us = 1.9\n")
    with pytest.raises(MeasureError):
        read(tmp_path)


def test_no_pulse_fails(tmp_path):
    write_strips(tmp_path, {"0p": 1.0, "10p": 0.95, "20p": 0.0})
    with pytest.raises(MeasureError):
        read(tmp_path)
