import numpy as np
import pytest

from bugle import measure
from bugle.waves import MeasureError, read_scalars, read_wrdata


def cr_rc(t, t_hit, height, tau, base=1.2):
    x = np.clip((t - t_hit) / tau, 0, None)
    return base - height * x * np.exp(1 - x)


# PULSE

def test_pulse_reads_height_and_peaking_time():
    t = np.arange(0, 20e-6, 20e-9)
    v = cr_rc(t, 5e-6, 4.5e-3, 1.75e-6)
    height, peaking = measure.pulse(t, v, 5e-6, 10e-6)
    assert height == pytest.approx(4.5e-3, rel=1e-3)
    assert peaking == pytest.approx(1.75e-6, rel=5e-3)


def test_pulse_tells_a_longer_shaping_time():
    t = np.arange(0, 30e-6, 20e-9)
    _, peaking = measure.pulse(t, cr_rc(t, 5e-6, 4.5e-3, 3.5e-6), 5e-6, 20e-6)
    assert peaking == pytest.approx(3.5e-6, rel=5e-3)


def test_pulse_refuses_an_upward_pulse():
    t = np.arange(0, 20e-6, 20e-9)
    v = 2 * 1.2 - cr_rc(t, 5e-6, 4.5e-3, 1.75e-6)
    with pytest.raises(MeasureError):
        measure.pulse(t, v, 5e-6, 10e-6)


def test_pulse_refuses_a_pulse_cut_by_the_window():
    t = np.arange(0, 20e-6, 20e-9)
    with pytest.raises(MeasureError):
        measure.pulse(t, cr_rc(t, 5e-6, 4.5e-3, 1.75e-6), 5e-6, 1e-6)


def test_pulse_needs_a_baseline():
    t = np.arange(5e-6, 20e-6, 20e-9)
    with pytest.raises(MeasureError):
        measure.pulse(t, cr_rc(t, 5e-6, 4.5e-3, 1.75e-6), 5e-6, 10e-6)


def test_gain_in_mv_per_fc():
    assert measure.gain_mv_fc(4.5e-3, 3.845e-15) == pytest.approx(1.1704, rel=1e-4)
    with pytest.raises(MeasureError):
        measure.gain_mv_fc(4.5e-3, -3.845e-15)


# LINEARITY

def test_inl_of_a_bowed_middle_point():
    # line through the ends of [1, 2 + d, 3] has residues -d/3, 2d/3, -d/3
    assert measure.inl_percent([1, 2, 3], [1, 2.09, 3]) == pytest.approx(2 * 0.09 / 3 / 3 * 100)


def test_inl_is_zero_for_a_line_and_ignores_order():
    assert measure.inl_percent([1, 10, 100], [0.0045, 0.045, 0.45]) == pytest.approx(0, abs=1e-9)
    forward = measure.inl_percent([1, 2, 3, 4], [1, 2.1, 2.9, 4.2])
    backward = measure.inl_percent([4, 3, 2, 1], [4.2, 2.9, 2.1, 1])
    assert forward == pytest.approx(backward)


def test_inl_needs_matching_points():
    with pytest.raises(MeasureError):
        measure.inl_percent([1, 2, 3], [1, 2])


# NOISE

def test_enc_of_a_known_gain():
    height = 4.5e-3
    assert measure.enc_electrons(1e-3, height, measure.MIP) == pytest.approx(24000 / 4.5)


def test_enc_refuses_a_missing_pulse():
    with pytest.raises(MeasureError):
        measure.enc_electrons(1e-3, 0.0, measure.MIP)


# SETTLING

def test_settle_time_of_an_exponential():
    t = np.linspace(0, 20e-6, 20001)
    y = 5e-6 * (1 - np.exp(-np.clip(t - 1e-6, 0, None) / 0.3e-6))
    assert measure.settle_time(t, y, 1e-6, 0.01) == pytest.approx(0.3e-6 * np.log(100), rel=2e-3)


def test_settle_time_fails_when_never_settled():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.settle_time(t, t, 0, 0.01, final=5.0)


def test_baseline_settle_finds_the_last_excursion():
    t = np.arange(0, 10e-6, 1e-7)
    v = np.full_like(t, 1.2)
    v[(t > 3e-6) & (t < 4e-6)] += 2e-3
    v[(t > 6e-6) & (t < 6.5e-6)] -= 1.5e-3
    assert measure.baseline_settle(t, v, 1.2, 1e-6, 1e-3) == pytest.approx(5.5e-6, abs=1.1e-7)


def test_baseline_settle_reports_a_baseline_still_off():
    t = np.arange(0, 10e-6, 1e-7)
    assert measure.baseline_settle(t, 1.2 + t * 1e3, 1.2, 1e-6, 1e-3) is None


def test_gain_settle_in_both_orders():
    times = [3e-6, 4e-6, 5e-6, 6e-6, 7e-6]
    ratios = [0.90, 0.99, 0.97, 0.995, 1.01]
    assert measure.gain_settle(times, ratios, 1e-6, 0.02) == pytest.approx(5e-6)
    assert measure.gain_settle(times[::-1], ratios[::-1], 1e-6, 0.02) == pytest.approx(5e-6)
    assert measure.gain_settle(times, [1.0, 1.0, 1.0, 1.0, 0.9], 1e-6, 0.02) is None


# LOOP GAIN

def two_pole_loop(f, unity):
    s = 2j * np.pi * f
    omega = 2 * np.pi * unity
    return omega / s / (1 + s / omega)


# |T| = 1 at x^2 = (sqrt(5) - 1)/2 of the unity frequency; PM = 90 - atan(x)
TWO_POLE_PM = 90 - np.degrees(np.arctan(np.sqrt((np.sqrt(5) - 1) / 2)))


def test_phase_margin_of_a_transimpedance_loop():
    f = np.logspace(1, 9, 801)
    s = 2j * np.pi * f
    ideal = -1 / (1 / 100e6 + s * 0.8e-12)
    loop = two_pole_loop(f, 2e6)
    closed = ideal * loop / (1 + loop)
    fitted = measure.ideal_transimpedance(f, closed, 20e3)
    crossing, margin = measure.phase_margin(f, closed, fitted, 20e3)
    assert margin == pytest.approx(TWO_POLE_PM, abs=0.5)
    assert crossing == pytest.approx(2e6 * np.sqrt((np.sqrt(5) - 1) / 2), rel=0.02)


def test_phase_margin_of_a_shaper_loop():
    f = np.logspace(2, 9, 701)
    s = 2j * np.pi * f
    ideal = -s * 20e-12 * 224e3 / ((1 + s * 1.75e-6) * (1 + s * 1.75e-6))
    loop = two_pole_loop(f, 40e6)
    closed = ideal * loop / (1 + loop)
    fitted = measure.ideal_shaper(f, closed, 20e3, 60e3)
    _, margin = measure.phase_margin(f, closed, fitted, 20e3)
    assert margin == pytest.approx(TWO_POLE_PM, abs=1.0)


def test_phase_margin_tells_a_poor_loop():
    f = np.logspace(1, 9, 801)
    s = 2j * np.pi * f
    ideal = -1 / (1 / 100e6 + s * 0.8e-12)
    omega = 2 * np.pi * 2e6
    loop = omega / s / (1 + s / omega) ** 2 * 4
    closed = ideal * loop / (1 + loop)
    _, margin = measure.phase_margin(f, closed, measure.ideal_transimpedance(f, closed, 20e3), 20e3)
    assert margin < 20


def test_phase_margin_needs_a_crossing():
    f = np.logspace(1, 3, 21)
    ideal = np.full(f.shape, -1.0 + 0j)
    loop = np.full(f.shape, 1e3 + 0j)
    with pytest.raises(MeasureError):
        measure.phase_margin(f, ideal * loop / (1 + loop), ideal, 10)


# FILES

def test_read_wrdata_pairs_columns(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("0 1.0 0 2.0\n1e-9 1.5 1e-9 2.5\n")
    columns = read_wrdata(path, ["a", "b"])
    assert list(columns["b"]) == [2.0, 2.5]
    assert list(columns["x"]) == [0.0, 1e-9]


def test_read_wrdata_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.dat", ["a"])
    path = tmp_path / "bad.dat"
    path.write_text("0 1.0\n1e-9 oops\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["a"])
    path.write_text("0 1.0 0\n1 2 1\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["a"])


def test_read_scalars_takes_named_lines(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("noise\nonoise_total = 1.5e-04\nother = 3\n")
    assert read_scalars(path, ["onoise_total"]) == {"onoise_total": 1.5e-4}
    with pytest.raises(MeasureError):
        read_scalars(path, ["missing"])
    path.write_text("onoise_total = nothing\n")
    with pytest.raises(MeasureError):
        read_scalars(path, ["onoise_total"])
