import numpy as np
import pytest

from bugle import figures
from bugle.waves import MeasureError

GAIN = 1.18e12  # V/C at the shaper output


def cr_rc(t, hits, tau=1.75e-6, base=1.25):
    v = np.full_like(t, base)
    for t_hit, charge in hits:
        x = np.clip((t - t_hit) / tau, 0, None)
        v -= GAIN * charge * x * np.exp(1 - x)
    return v


def write_wave(path, t, *columns):
    data = np.column_stack([value for column in columns for value in (t, column)])
    np.savetxt(path, data)


def write_log(path, **values):
    lines = ["ts_reading_us = 1.9"] + [f"{name} = {value!r}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


def test_chain_reads_gain_and_peaking(tmp_path):
    t = np.arange(0, 22e-6, 10e-9)
    write_wave(tmp_path / "chain.dat", t, cr_rc(t, [(14e-6, 38.45e-15)]))
    write_log(tmp_path / "run.log", hit_time_1=14e-6, hit_charge_1=38.45e-15)
    lines = dict(figures.chain(tmp_path, tmp_path / "run.log"))
    assert lines["gain_mv_fc"] == pytest.approx(1.18, rel=2e-3)
    assert lines["peaking_us"] == pytest.approx(1.75, rel=5e-3)


def test_pulse_reads_each_hit(tmp_path):
    t = np.arange(0, 54e-6, 10e-9)
    schedule = [(14e-6, 3.845e-15), (30e-6, 38.45e-15), (46e-6, 384.5e-15)]
    write_wave(tmp_path / "pulse.dat", t, cr_rc(t, schedule))
    log = {f"hit_time_{k}": h[0] for k, h in enumerate(schedule, 1)}
    log.update({f"hit_charge_{k}": h[1] for k, h in enumerate(schedule, 1)})
    write_log(tmp_path / "run.log", **log)
    gains = [value for name, value in figures.pulse(tmp_path, tmp_path / "run.log")
             if name == "gain_mv_fc"]
    assert gains == pytest.approx([1.18] * 3, rel=3e-3)


def test_linearity_of_a_compressed_top(tmp_path):
    charges = [3.845e-15 * m for m in (1, 2, 5, 10, 20, 40, 70, 100)]
    t = np.arange(0, 20e-6, 10e-9)
    log = {"hit_count": 8}
    heights = []
    for index, charge in enumerate(charges, 1):
        # the top hit loses 2% of its height
        scale = 0.98 if index == 8 else 1.0
        write_wave(tmp_path / f"linearity_{index}.dat", t, cr_rc(t, [(14e-6, charge * scale)]))
        log[f"hit_time_{index}"] = 14e-6
        log[f"hit_charge_{index}"] = charge
        heights.append(GAIN * charge * scale)
    write_log(tmp_path / "run.log", **log)
    lines = dict(figures.linearity(tmp_path, tmp_path / "run.log"))
    slope, offset = np.polyfit(charges, heights, 1)
    expected = np.max(np.abs(np.array(heights) - slope * np.array(charges) - offset)) / max(heights) * 100
    assert lines["inl_pct"] == pytest.approx(expected, rel=0.02)
    assert 0.5 < lines["inl_pct"] < 2


def write_noise(folder, listed_total=1e-4):
    """A 1-MIP pulse, a spectrum of 1e-4 V rms split 36:48:16 in power over the bands, and a
    device listing of 6e-5, 8e-5 and 2e-6 V rms in bias, shaper and each other block."""
    t = np.arange(0, 10e-6, 10e-9)
    write_wave(folder / "noise.dat", t, cr_rc(t, [(2e-6, 3.845e-15)]))
    write_log(folder / "run.log", hit_time_1=2e-6, hit_charge_1=3.845e-15, onoise_total=listed_total)
    f, power = [], []
    for low, high, band in ((1, 1e4, 0.36e-8), (1e4, 1e6, 0.48e-8), (1e6, 1e8, 0.16e-8)):
        # each band flat, with a step just above the edge below it
        f.append(np.logspace(np.log10(low), np.log10(high), 41) * np.r_[1 + 1e-9, np.ones(40)])
        power.append(np.full(41, band / (high - low)))
    f, power = np.concatenate(f), np.concatenate(power)
    np.savetxt(folder / "noise_spectrum.dat", np.column_stack([f, np.sqrt(power)]))
    devices = {"m.xdut.xbias.xcoren1.m0": 6e-5, "m.xdut.xshaper.xout.m0": 8e-5}
    for block in ("csa", "inject", "buffer"):
        devices[f"m.xdut.x{block}.xa.m0"] = 2e-6
    devices["r.xdetector.rshot"] = 2e-6
    total = np.sqrt(sum(value ** 2 for value in devices.values()))
    lines = [f"onoise_total = {listed_total:.10e}"]
    lines += [f"onoise_total{'.' if name.startswith('m.') else '_'}{name} = {value:.10e}"
              for name, value in devices.items()]
    (folder / "noise_devices.txt").write_text("\n".join(lines) + "\n")
    return total


def test_noise_divides_by_the_gain_per_electron(tmp_path):
    total = write_noise(tmp_path, listed_total=1e-4)
    assert total == pytest.approx(1e-4, rel=2e-3)
    lines = dict(figures.noise(tmp_path, tmp_path / "run.log"))
    per_electron = GAIN * 3.845e-15 / 24000
    assert lines["enc_e"] == pytest.approx(1e-4 / per_electron, rel=3e-3)
    assert lines["enc_band_low_e"] == pytest.approx(0.6e-4 / per_electron, rel=3e-3)
    assert lines["enc_band_mid_e"] == pytest.approx(0.6928e-4 / per_electron, rel=3e-3)
    assert lines["enc_band_high_e"] == pytest.approx(0.4e-4 / per_electron, rel=3e-3)
    assert lines["enc_block_bias_e"] == pytest.approx(6e-5 / per_electron, rel=3e-3)
    assert lines["enc_block_shaper_e"] == pytest.approx(8e-5 / per_electron, rel=3e-3)
    assert lines["enc_block_detector_e"] == pytest.approx(2e-6 / per_electron, rel=3e-3)
    assert lines["enc_device_shaper_out_e"] > lines["enc_device_bias_coren1_e"]


def test_noise_that_does_not_add_up_fails(tmp_path):
    write_noise(tmp_path, listed_total=1.1e-4)
    with pytest.raises(MeasureError):
        figures.noise(tmp_path, tmp_path / "run.log")
    write_noise(tmp_path)
    (tmp_path / "noise_devices.txt").unlink()
    with pytest.raises(MeasureError):
        figures.noise(tmp_path, tmp_path / "run.log")


def startup_settle(folder, tau_p, tau_n):
    t = np.linspace(0, 25e-6, 2501)
    on = np.clip(t - 1e-6, 0, None)
    write_wave(folder / "startup.dat", t, -5e-6 * (1 - np.exp(-on / tau_p)),
               -5e-6 * (1 - np.exp(-on / tau_n)))
    write_log(folder / "run.log", pe_time=1e-6, fs_fall=4.0025e-6)
    return dict(figures.startup(folder, folder / "run.log"))["settle_us"]


def test_startup_takes_the_slower_unit(tmp_path):
    assert startup_settle(tmp_path, 0.2e-6, 0.4e-6) == pytest.approx(0.4 * np.log(100), rel=0.01)


def test_startup_reads_past_the_release_when_unsettled(tmp_path):
    assert startup_settle(tmp_path, 2e-6, 0.4e-6) == pytest.approx(2 * np.log(100), rel=0.01)


def test_power_averages_the_window(tmp_path):
    t = np.linspace(0, 20e-6, 2001)
    write_wave(tmp_path / "power.dat", t, np.where(t > 1e-6, -370e-6, -1e-9))
    write_log(tmp_path / "run.log", from_time=15e-6, to_time=20e-6, supply=1.8)
    lines = dict(figures.power(tmp_path, tmp_path / "run.log"))
    assert lines["power_mw"] == pytest.approx(0.666, rel=1e-3)


def test_inject_compares_with_the_bench_hits(tmp_path):
    t = np.arange(0, 566e-6, 20e-9)
    times = {"bench_1_time": 14e-6, "bench_10_time": 30e-6, "test_first_time": 58e-6,
             "test_last_time": 538e-6, "test_1_time": 558e-6}
    schedule = [(14e-6, 3.845e-15), (30e-6, 38.45e-15), (58e-6, 38.45e-15 * 1.05),
                (538e-6, 38.45e-15 * 0.97), (558e-6, 3.845e-15 * 1.08)]
    write_wave(tmp_path / "inject.dat", t, cr_rc(t, schedule, base=0.5))
    write_log(tmp_path / "run.log", **times)
    errors = [value for name, value in figures.inject(tmp_path, tmp_path / "run.log")
              if name == "error_pct"]
    # the 1-MIP test sits 20 us behind a 10-MIP pulse, whose tail costs it 0.2%
    assert errors[:2] == pytest.approx([5, 3], abs=0.05)
    assert errors[2] == pytest.approx(8, abs=0.3)


def write_no_strip(folder, strip_charge, bare_charge):
    t = np.arange(0, 27e-6, 10e-9)
    write_wave(folder / "inject_10p.dat", t, cr_rc(t, [(20e-6, strip_charge)], base=0.5))
    write_wave(folder / "inject_0p.dat", t, cr_rc(t, [(20e-6, bare_charge)], base=0.5))
    write_log(folder / "run.log", inject_time=20e-6)


def test_no_strip_against_the_strip(tmp_path):
    write_no_strip(tmp_path, 38.45e-15, 38.45e-15 * 1.06)
    lines = dict(figures.no_strip(tmp_path, tmp_path / "run.log"))
    assert lines["no_strip_error_pct"] == pytest.approx(6, abs=0.05)
    assert lines["no_strip_signed_pct"] == pytest.approx(6, abs=0.05)


def test_no_strip_low_and_doubled(tmp_path):
    write_no_strip(tmp_path, 38.45e-15 * 1.06, 38.45e-15)
    lines = dict(figures.no_strip(tmp_path, tmp_path / "run.log"))
    assert lines["no_strip_error_pct"] == pytest.approx(5.66, abs=0.05)
    assert lines["no_strip_signed_pct"] == pytest.approx(-5.66, abs=0.05)
    write_no_strip(tmp_path, 38.45e-15, 38.45e-15 * 2)
    lines = dict(figures.no_strip(tmp_path, tmp_path / "run.log"))
    assert lines["no_strip_error_pct"] == pytest.approx(100, abs=0.5)


def test_no_strip_without_its_run_fails(tmp_path):
    write_no_strip(tmp_path, 38.45e-15, 38.45e-15)
    (tmp_path / "inject_0p.dat").unlink()
    with pytest.raises(MeasureError):
        figures.no_strip(tmp_path, tmp_path / "run.log")
    (tmp_path / "run.log").write_text("ts_reading_us = 1.9\n")
    with pytest.raises(MeasureError):
        figures.no_strip(tmp_path, tmp_path / "run.log")


def write_complex(path, f, *columns):
    data = np.column_stack([value for column in columns
                            for value in (f, column.real, column.imag)])
    np.savetxt(path, data)


def loop_margin(unity, second):
    """Phase margin of unity/s/(1 + s/second), from |T| = 1."""
    y = second ** 2 / 2 * (-1 + np.sqrt(1 + 4 * unity ** 2 / second ** 2))
    return 90 - np.degrees(np.arctan(np.sqrt(y) / second))


CSA_LOOPS = {"20p": (2e6, 8e6), "10p": (4e6, 6e6), "1p": (20e6, 60e6), "0p": (30e6, 40e6)}


def write_stability(folder, loops=CSA_LOOPS):
    f = np.logspace(2, 9, 701)
    s = 2j * np.pi * f
    ideal = -1 / (1 / 100e6 + s * 0.8e-12)
    for strip, (unity, second) in loops.items():
        loop = 2 * np.pi * unity / s / (1 + s / (2 * np.pi * second))
        write_complex(folder / f"csa_{strip}.dat", f, ideal * loop / (1 + loop))
    shaper = -s * 20e-12 * 224e3 / (1 + s * 1.75e-6) ** 2
    loop = 2 * np.pi * 40e6 / s / (1 + s / (2 * np.pi * 40e6))
    csa_out = np.full(f.shape, 2.0 + 0j)
    write_complex(folder / "shaper.dat", f, csa_out * shaper * loop / (1 + loop), csa_out)
    write_no_strip(folder, 38.45e-15, 38.45e-15 * 1.02)


def test_stability_prints_both_large_strips(tmp_path):
    write_stability(tmp_path)
    lines = figures.stability(tmp_path, tmp_path / "run.log")
    large = [value for name, value in lines if name == "csa_pm_deg"]
    small = [value for name, value in lines if name == "csa_pm_small_deg"]
    assert large == pytest.approx([loop_margin(2e6, 8e6), loop_margin(4e6, 6e6)], abs=1.0)
    assert small == pytest.approx([loop_margin(20e6, 60e6), loop_margin(30e6, 40e6)], abs=1.0)
    assert large[0] - large[1] > 10
    shaper = dict(lines)["shaper_pm_deg"]
    assert shaper == pytest.approx(loop_margin(40e6, 40e6), abs=1.0)


def test_stability_reads_a_poor_loop_at_20p(tmp_path):
    loops = dict(CSA_LOOPS, **{"20p": (4e6, 2e6)})
    write_stability(tmp_path, loops)
    large = [value for name, value in figures.stability(tmp_path, tmp_path / "run.log")
             if name == "csa_pm_deg"]
    assert large[0] == pytest.approx(loop_margin(4e6, 2e6), abs=1.0)
    assert large[0] < 45 < large[1]


def test_stability_without_the_20p_run_fails(tmp_path):
    write_stability(tmp_path)
    (tmp_path / "csa_20p.dat").unlink()
    with pytest.raises(MeasureError):
        figures.stability(tmp_path, tmp_path / "run.log")
    write_stability(tmp_path)
    (tmp_path / "csa_20p.dat").write_text("1e2 garbled\n")
    with pytest.raises(MeasureError):
        figures.stability(tmp_path, tmp_path / "run.log")


def test_wakeup_from_a_late_baseline(tmp_path):
    t = np.arange(0, 19e-6, 10e-9)
    # the baseline reaches 1 mV of its final value at 7 us after PE
    quiet = 1.25 + 4e-3 * np.exp(-np.clip(t - 3e-6, 0, None) / (5e-6 / np.log(4)))
    write_wave(tmp_path / "wakeup_quiet.dat", t, quiet, np.full_like(t, 1.0), np.full_like(t, 0.33))
    ts = np.arange(0, 10e-6, 10e-9)
    write_wave(tmp_path / "wakeup_steady.dat", ts, cr_rc(ts, [(3e-6, 38.45e-15)]))
    log = {"hit_count": 10, "pe_time": 1e-6, "fs_fall": 3.0025e-6, "shout_final": 1.25,
           "vref_sh_final": 1.0, "vref_csa_final": 0.33, "steady_hit_time": 3e-6,
           "steady_hit_charge": 38.45e-15}
    for index in range(1, 11):
        start = (3 + index) * 1e-6
        scale = 0.95 if index < 3 else 1.0
        write_wave(tmp_path / f"wakeup_{index}.dat", t,
                   quiet + cr_rc(t, [(start, 38.45e-15 * scale)]) - 1.25)
        log[f"hit_time_{index}"] = start
        log[f"hit_charge_{index}"] = 38.45e-15
    write_log(tmp_path / "run.log", **log)
    lines = dict(figures.wakeup(tmp_path, tmp_path / "run.log"))
    assert lines["baseline_settle_us"] == pytest.approx(7.0, abs=0.05)
    assert lines["gain_settle_us"] == pytest.approx(5.0)
    assert lines["wake_us"] == pytest.approx(7.0, abs=0.05)
    assert lines["vref_sh_held_error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert lines["vref_csa_released_error_mv"] == pytest.approx(0.0, abs=1e-9)


def test_wakeup_reads_the_references_around_release(tmp_path):
    t = np.arange(0, 19e-6, 10e-9)
    fall = 4.0025e-6
    quiet = np.full_like(t, 1.25)
    # 0.4 mV low while held and 0.15 mV high after release; 0.25 mV high, then 0.05 mV low
    vref_sh = np.where(t < fall, 0.9996, 1.00015) + 3e-3 * ((t > fall) & (t < fall + 50e-9))
    vref_csa = np.where(t < fall, 0.33025, 0.32995)
    write_wave(tmp_path / "wakeup_quiet.dat", t, quiet, vref_sh, vref_csa)
    ts = np.arange(0, 10e-6, 10e-9)
    write_wave(tmp_path / "wakeup_steady.dat", ts, cr_rc(ts, [(3e-6, 38.45e-15)]))
    log = {"hit_count": 1, "pe_time": 1e-6, "fs_fall": fall, "shout_final": 1.25,
           "vref_sh_final": 1.0, "vref_csa_final": 0.33, "steady_hit_time": 3e-6,
           "steady_hit_charge": 38.45e-15, "hit_time_1": 6e-6, "hit_charge_1": 38.45e-15}
    write_wave(tmp_path / "wakeup_1.dat", t, cr_rc(t, [(6e-6, 38.45e-15)]))
    write_log(tmp_path / "run.log", **log)
    lines = dict(figures.wakeup(tmp_path, tmp_path / "run.log"))
    assert lines["vref_sh_held_error_mv"] == pytest.approx(-0.4, abs=1e-6)
    assert lines["vref_sh_released_error_mv"] == pytest.approx(0.15, abs=1e-6)
    assert lines["vref_csa_held_error_mv"] == pytest.approx(0.25, abs=1e-6)
    assert lines["vref_csa_released_error_mv"] == pytest.approx(-0.05, abs=1e-6)


def test_missing_files_fail(tmp_path):
    write_log(tmp_path / "run.log", hit_time_1=14e-6, hit_charge_1=38.45e-15)
    with pytest.raises(MeasureError):
        figures.chain(tmp_path, tmp_path / "run.log")
    with pytest.raises(MeasureError):
        figures.power(tmp_path, tmp_path / "run.log")


def test_pick_without_a_pulse_fails(tmp_path):
    (tmp_path / "run.log").write_text("ts_reading_us = 6\n")
    with pytest.raises(MeasureError):
        figures.check_pick(tmp_path / "run.log")


def test_main_reports_a_failed_measure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("ts_reading_us = 1.9\n")
    assert figures.main(["chain"]) == 1
    assert "figures:" in capsys.readouterr().err
    assert figures.main(["nothing"]) == 2
