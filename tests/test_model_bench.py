from pathlib import Path

import numpy as np
import pytest

from bugle import model, model_bench
from bugle import noise as bugle_noise
from bugle.waves import MeasureError

CASES = Path(__file__).parent / "cases"
F = np.logspace(1, 8, 141)


def channel(a0=-1200.0):
    return model.Channel(cf=0.86e-12, c_input=1.4e-12, rf_conductance=9e-9, a0=a0,
                         csa_unity=20e6, r_series=82e3, c1=20.6e-12, r2=204e3, c2=7.7e-12,
                         ota_gain=370.0, ota_unity=2.5e6, x_conductance=-20e-6,
                         x_capacitance=8e-12, buffer_gain=0.83, buffer_lag=30e-9)


def synthetic_ac(truth, cd):
    """The deck's AC vectors as the model's own equations give them, IN held at ground."""
    s = 2j * np.pi * F
    current = s * model_bench.BENCH_CAP
    loop_unity = 2 * np.pi * truth.csa_unity * model.beta(truth, cd)
    drive = -current / ((s * truth.cf + truth.rf_conductance)
                        * (1 + model.charge_kept(truth, cd) + s / loop_unity))
    shout = -drive * model.response(*model.shaper(truth), F)
    ota = 1 / (1 / truth.ota_gain + s / (2 * np.pi * truth.ota_unity))
    x = -shout / ota
    node = (drive + truth.r_series * s * truth.c1 * x) / (1 + truth.r_series * s * truth.c1)
    buf = shout * truth.buffer_gain / (1 + s * truth.buffer_lag)
    return {"x": F, "in": np.zeros_like(s), "drive": drive, "input": node, "summing": x,
            "shout": shout, "buf": buf}


def caps(truth):
    return {"cf": truth.cf, "c1": truth.c1, "c2": truth.c2, "c1_ts": 6.8e-12, "c2_ts": 2.6e-12}


@pytest.mark.parametrize("a0", [-1200.0, 900.0])
def test_parameters_come_back_from_the_channels_own_response(a0):
    truth = channel(a0)
    found = model_bench.parameters(synthetic_ac(truth, 10e-12), synthetic_ac(truth, 20e-12),
                                   caps(truth), False, 10e-12, 20e-12)
    for name in ("cf", "c_input", "a0", "csa_unity", "rf_conductance", "r_series", "c1", "r2",
                 "c2", "ota_gain", "ota_unity", "buffer_gain", "buffer_lag"):
        assert getattr(found, name) == pytest.approx(getattr(truth, name), rel=0.01), name
    assert found.x_conductance == pytest.approx(truth.x_conductance, rel=0.02)
    assert found.x_capacitance == pytest.approx(truth.x_capacitance, rel=0.05)
    assert model.pulse_peak(found, 10e-12, 3.845e-15)[0] == pytest.approx(
        model.pulse_peak(truth, 10e-12, 3.845e-15)[0], rel=1e-3)


def test_ts_adds_its_capacitors():
    truth = channel()
    found = model_bench.parameters(synthetic_ac(truth, 10e-12), synthetic_ac(truth, 20e-12),
                                   caps(truth), True, 10e-12, 20e-12)
    assert found.c1 == pytest.approx(truth.c1 + 6.8e-12)
    assert found.c2 == pytest.approx(truth.c2 + 2.6e-12)


def test_strips_given_the_wrong_way_round_fail():
    truth = channel()
    with pytest.raises(MeasureError):
        model_bench.parameters(synthetic_ac(truth, 20e-12), synthetic_ac(truth, 10e-12),
                               caps(truth), False, 10e-12, 20e-12)


def test_a_missing_band_fails():
    truth = channel()
    short = {key: value[:40] for key, value in synthetic_ac(truth, 10e-12).items()}
    wide = {key: value[:40] for key, value in synthetic_ac(truth, 20e-12).items()}
    with pytest.raises(MeasureError):
        model_bench.parameters(short, wide, caps(truth), False, 10e-12, 20e-12)


def test_first_order_and_integrator_fits():
    gain, pole = model_bench.first_order(F, 0.8 / (1 + 1j * F / 5e6), (10e3, 1e6))
    assert gain == pytest.approx(0.8)
    assert pole == pytest.approx(5e6)
    assert model_bench.integrator_unity(F, 2e6 / (1j * F), (10e3, 1e6)) == pytest.approx(2e6)
    with pytest.raises(MeasureError):
        model_bench.integrator_unity(F, -2e6 / (1j * F), (10e3, 1e6))


# NETLIST

def test_capacitor_parts_read_sizes_and_wiring():
    parts = model_bench.capacitor_parts((CASES / "model_cells.spice").read_text())
    assert parts["cf"] == {"mims": [(20.0, 20.0)], "wiring": pytest.approx(2e-15)}
    assert sorted(parts["c1"]["mims"]) == [(10.0, 10.0), (20.0, 20.0), (20.0, 20.0)]
    assert parts["c1"]["wiring"] == pytest.approx(1e-15)
    assert parts["c2"] == {"mims": [(20.0, 20.0)], "wiring": pytest.approx(5e-16)}
    assert parts["c1_ts"]["mims"] == [(20.0, 20.0)]


def test_a_missing_capacitor_or_cell_fails():
    text = (CASES / "model_cells.spice").read_text()
    with pytest.raises(MeasureError):
        model_bench.capacitor_parts(text.replace("X9 x shout", "X9 x vss"))
    with pytest.raises(MeasureError):
        model_bench.capacitor_parts(text.replace(".ends bs_shaper", ""))


def test_capacitor_deck_lists_every_size():
    deck = model_bench.capacitor_deck([(10.0, 10.0), (20.0, 20.0)])
    assert deck.splitlines()[0].startswith("bugle-strip")
    assert "xk1 t1 0 sky130_fd_pr__cap_mim_m3_1 w=20.0 l=20.0" in deck
    assert 'echo "mim_1 = $&c1"' in deck


# NOISE

def test_noise_groups_follow_the_csa_nets():
    nets = model_bench.csa_nets((CASES / "model_cells.spice").read_text())
    total, devices = bugle_noise.read_parts(CASES / "model_noise.txt")
    groups = {device: model_bench.noise_group(device, nets) for device in devices}
    assert groups["m.xdut.xcsa.xpair_in.msky130_fd_pr__pfet_01v8"] == "series"
    assert groups["m.xdut.xcsa.xrf.msky130_fd_pr__nfet_01v8"] == "parallel"
    assert groups["m.xdut.xcsa.xsink_source.msky130_fd_pr__pfet_01v8"] == "fixed"
    assert groups["r.xdut.xcsa.x7.x0.rbody"] == "fixed"
    assert groups["r.xdut.xcsa.x8.x0.rbody"] == "series"
    assert groups["r.xdetector.rshot"] == "parallel"
    assert groups["m.xdut.xshaper.xpair_x.msky130_fd_pr__nfet_01v8"] == "fixed"


def test_noise_powers_split_white_and_flicker():
    nets = model_bench.csa_nets((CASES / "model_cells.spice").read_text())
    total, devices = bugle_noise.read_parts(CASES / "model_noise.txt")
    powers = model_bench.noise_powers(total, devices, nets)
    assert powers["series_flicker"] == pytest.approx(18e-6 ** 2)
    assert powers["series_white"] == pytest.approx(30e-6 ** 2 - 18e-6 ** 2 + 10e-6 ** 2)
    assert powers["parallel"] == pytest.approx(20e-6 ** 2 + 10e-6 ** 2)
    assert powers["fixed"] == pytest.approx(10e-6 ** 2 + 10e-6 ** 2 + 20e-6 ** 2)


def test_noise_that_does_not_add_up_or_is_missing_fails(tmp_path):
    nets = model_bench.csa_nets((CASES / "model_cells.spice").read_text())
    text = (CASES / "model_noise.txt").read_text()
    short = tmp_path / "short.txt"
    short.write_text(text.replace("onoise_total = 4.5825756950e-05", "onoise_total = 9e-05"))
    with pytest.raises(MeasureError):
        model_bench.noise_powers(*bugle_noise.read_parts(short), nets)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(text.replace("= 2.0000000000e-05", "= twenty", 1))
    with pytest.raises(MeasureError):
        bugle_noise.read_parts(garbled)
    with pytest.raises(MeasureError):
        bugle_noise.read_parts(tmp_path / "absent.txt")
    stranger = tmp_path / "stranger.txt"
    stranger.write_text(text.replace("xsink_source", "xnowhere"))
    with pytest.raises(MeasureError):
        model_bench.noise_powers(*bugle_noise.read_parts(stranger), nets)


# FIGURES

def test_error_is_signed_against_the_transistors():
    assert model_bench.error_pct(1.03, 1.0) == pytest.approx(3.0)
    assert model_bench.error_pct(1.0, 1.03) == pytest.approx(-2.9126, rel=1e-4)
    with pytest.raises(MeasureError):
        model_bench.error_pct(1.0, 0.0)


def test_an_empty_run_folder_fails(tmp_path):
    (tmp_path / "run.log").write_text("ts_setting = 0\n")
    with pytest.raises(MeasureError):
        model_bench.evaluate(tmp_path)
