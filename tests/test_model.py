import numpy as np
import pytest

from bugle import model
from bugle.measure import ELECTRON
from bugle.waves import MeasureError

CD = 10e-12


def ideal(r_series=100e3, r2=250e3, c1=20e-12, c2=8e-12, cf=1e-12):
    """A CSA and an OTA of unlimited gain and speed: a plain CR-RC after Q/Cf."""
    return model.Channel(cf=cf, c_input=0.0, rf_conductance=0.0, a0=np.inf, csa_unity=np.inf,
                         r_series=r_series, c1=c1, r2=r2, c2=c2, ota_gain=np.inf,
                         ota_unity=np.inf)


def crrc_peak(tau1, tau2):
    """Peak of (e^-t/t2 - e^-t/t1) t2/(t2 - t1) and its time, for unequal time constants."""
    t_peak = tau1 * tau2 * np.log(tau2 / tau1) / (tau2 - tau1)
    return tau2 / (tau2 - tau1) * (np.exp(-t_peak / tau2) - np.exp(-t_peak / tau1)), t_peak


# PULSE

def test_equal_time_constants_peak_at_tau_with_c1_over_e_cf_c2():
    channel = ideal()
    height, t_peak = model.pulse_peak(channel, CD, 1e-15)
    assert height == pytest.approx(1e-15 * 20 / (np.e * 1e-12 * 8), rel=1e-4)
    assert t_peak == pytest.approx(2e-6, rel=1e-3)


@pytest.mark.parametrize("r_series, r2", [(50e3, 250e3), (100e3, 125e3)])
def test_unequal_time_constants_in_both_orders(r_series, r2):
    channel = ideal(r_series=r_series, r2=r2)
    tau1, tau2 = channel.tau1, channel.tau2
    t_peak = tau1 * tau2 * np.log(tau2 / tau1) / (tau2 - tau1)
    shape = tau2 / (tau2 - tau1) * (np.exp(-t_peak / tau2) - np.exp(-t_peak / tau1))
    height, t_model = model.pulse_peak(channel, CD, 1e-15)
    assert height == pytest.approx(1e-15 * 20 / (1e-12 * 8) * shape, rel=1e-4)
    assert t_model == pytest.approx(t_peak, rel=1e-3)


def test_swapped_time_constants_give_another_peak():
    # 1 and 2 us either way round peak at the same time but at heights 2 to 1 apart
    first = crrc_peak(1e-6, 2e-6)
    second = crrc_peak(2e-6, 1e-6)
    assert first[1] == pytest.approx(second[1])
    assert first[0] / second[0] == pytest.approx(2.0)
    channel = ideal(r_series=50e3, r2=250e3)
    swapped = ideal(r_series=100e3, r2=125e3)
    assert model.pulse_peak(channel, CD, 1e-15)[0] / model.pulse_peak(swapped, CD, 1e-15)[0] \
        == pytest.approx(2.0, rel=1e-3)


def test_pulse_is_positive_and_scales_with_charge():
    channel = ideal()
    one = model.pulse_peak(channel, CD, 1e-15)[0]
    ten = model.pulse_peak(channel, CD, 10e-15)[0]
    assert one > 0
    assert ten == pytest.approx(10 * one, rel=1e-9)


def test_loop_gain_leaves_charge_on_the_strip_with_its_sign():
    slow = model.Channel(**{**ideal().__dict__, "a0": 1000.0})
    negative = model.Channel(**{**ideal().__dict__, "a0": -1000.0})
    # beta = 1/11, so 1.1% of the charge stays on the strip and the peak drops by as much
    assert model.charge_kept(slow, CD) == pytest.approx(0.011)
    base = model.pulse_peak(ideal(), CD, 1e-15)[0]
    assert model.pulse_peak(slow, CD, 1e-15)[0] / base == pytest.approx(1 / 1.011, rel=1e-4)
    assert model.pulse_peak(negative, CD, 1e-15)[0] / base == pytest.approx(1 / 0.989, rel=1e-4)


def test_slow_ota_lowers_and_delays_the_peak():
    base = model.pulse_peak(ideal(), CD, 1e-15)
    slow = model.Channel(**{**ideal().__dict__, "ota_gain": 300.0, "ota_unity": 1e6})
    height, t_peak = model.pulse_peak(slow, CD, 1e-15)
    assert height < base[0]
    assert t_peak > base[1]


def test_buffer_gain_scales_the_pulse():
    channel = model.Channel(**{**ideal().__dict__, "buffer_gain": 0.8, "buffer_lag": 1e-9})
    shout = model.pulse_peak(channel, CD, 1e-15)[0]
    buf = model.pulse_peak(channel, CD, 1e-15, output="buf")[0]
    assert buf / shout == pytest.approx(0.8, rel=1e-3)


def test_peak_of_a_garbled_or_unpeaked_pulse_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        model.peak(t, t)
    with pytest.raises(MeasureError):
        model.peak(t, np.full(11, np.nan))


# NOISE

def test_white_series_noise_gives_the_crrc_closed_form():
    channel = ideal()
    c_total = CD + channel.cf
    density = 1e-18
    found = model.enc(channel, model.Noise(density, 0, 0, 0), CD)
    # (e^2/8) C^2 e_n^2 / tau
    assert found == pytest.approx(np.e * c_total * np.sqrt(density / 8 / 2e-6) / ELECTRON,
                                  rel=2e-3)


def test_white_parallel_noise_gives_the_crrc_closed_form():
    density = 1e-28
    found = model.enc(ideal(), model.Noise(0, 0, density, 0), CD)
    assert found == pytest.approx(np.e * np.sqrt(density * 2e-6 / 8) / ELECTRON, rel=2e-3)


def test_flicker_noise_gives_the_crrc_closed_form():
    coefficient = 1e-12
    channel = ideal()
    found = model.enc(channel, model.Noise(0, coefficient, 0, 0), CD)
    assert found == pytest.approx(np.e * (CD + channel.cf) * np.sqrt(coefficient / 2) / ELECTRON,
                                  rel=2e-3)


def test_series_noise_grows_with_the_strip_and_parallel_does_not():
    channel = ideal()
    series = model.Noise(1e-18, 0, 0, 0)
    parallel = model.Noise(0, 0, 1e-28, 0)
    ratio = model.enc(channel, series, 20e-12) / model.enc(channel, series, 10e-12)
    assert ratio == pytest.approx(21 / 11, rel=1e-3)
    assert model.enc(channel, parallel, 20e-12) == pytest.approx(
        model.enc(channel, parallel, 10e-12), rel=1e-6)


def test_densities_invert_the_weights():
    channel = ideal()
    noise = model.Noise(2e-18, 3e-12, 4e-28, 1e-9)
    weights = model.weights(channel, CD)
    powers = {"series_white": noise.series_white * weights["series_white"],
              "series_flicker": noise.series_flicker * weights["series_flicker"],
              "parallel": noise.parallel * weights["parallel"], "fixed": noise.fixed}
    found = model.densities(channel, CD, powers)
    for name in ("series_white", "series_flicker", "parallel", "fixed"):
        assert getattr(found, name) == pytest.approx(getattr(noise, name), rel=1e-9)


def test_densities_need_every_term():
    with pytest.raises(MeasureError):
        model.densities(ideal(), CD, {"series_white": 1e-9, "parallel": 1e-9, "fixed": 0})
    with pytest.raises(MeasureError):
        model.densities(ideal(), CD, {"series_white": -1e-9, "series_flicker": 0,
                                      "parallel": 0, "fixed": 0})


# ENC FIT

def test_fit_line_returns_a_and_b():
    cd = [1, 5, 10, 20]
    a, b = model.fit_line(cd, [300 + 12 * value for value in cd])
    assert a == pytest.approx(300)
    assert b == pytest.approx(12)


def test_fit_line_does_not_depend_on_the_order():
    cd = [1, 5, 10, 20]
    values = [410, 430, 480, 640]
    forward = model.fit_line(cd, values)
    backward = model.fit_line(cd[::-1], values[::-1])
    assert forward == pytest.approx(backward)
    # a least-squares line, not the two end points
    assert forward[1] != pytest.approx((640 - 410) / 19)


def test_fit_line_rejects_garbled_input():
    with pytest.raises(MeasureError):
        model.fit_line([1, 5, 10, 20], [400, np.nan, 480, 640])
    with pytest.raises(MeasureError):
        model.fit_line([10, 10], [480, 490])
    with pytest.raises(MeasureError):
        model.fit_line([1, 5, 10], [400, 480])


# LARGE SIGNAL

def test_static_heights_follow_the_r2_curve():
    channel = ideal()
    current = np.linspace(0, 5e-6, 5001)
    unit = model.pulse_peak(channel, CD, 1.0)[0]
    charges = np.array([1, 10, 100]) * 3.845e-15
    straight = model.static_heights(channel, CD, charges, current, 1.2 - channel.r2 * current)
    assert straight == pytest.approx(unit * charges, rel=1e-6)
    # R2 falling by 10% per uA: the 100-MIP peak draws 1.78 uA and comes out 17.8% low
    bent = model.static_heights(channel, CD, charges, current,
                                1.2 - channel.r2 * current * (1 - 1e5 * current))
    drawn = unit * charges / channel.r2
    assert bent == pytest.approx(unit * charges * (1 - 1e5 * drawn), rel=1e-4)


def test_static_heights_beyond_the_curve_or_garbled_fail():
    channel = ideal()
    current = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        model.static_heights(channel, CD, [100 * 3.845e-15], current, 1.2 - 2.5e5 * current)
    with pytest.raises(MeasureError):
        model.static_heights(channel, CD, [3.845e-15], current[::-1], 1.2 - 2.5e5 * current)
