import numpy as np
import pytest

from bugle import noise
from bugle.waves import MeasureError

F = np.logspace(0, 8, 161)

# integrated noise of each made-up device, V rms
DEVICES = {
    "m.xdut.xbias.xcoren1.msky130_fd_pr__nfet_01v8": 4e-5,
    "m.xdut.xbias.xcorep2.msky130_fd_pr__pfet_01v8": 3e-5,
    "r.xdut.xbias.xrstringa.rbody": 2e-6,
    "m.xdut.xcsa.xpair_in.msky130_fd_pr__pfet_01v8": 5e-5,
    "r.xdut.xcsa.xsink_in_res.rbody": 1.2e-5,
    "r.xdut.xcsa.xsink_in_res.rhead": 5e-6,
    "m.xdut.xshaper.xout.msky130_fd_pr__nfet_01v8": 6e-5,
    "m.xdut.xinject.xsink.msky130_fd_pr__nfet_01v8": 1e-7,
    "m.xdut.xbuffer.xfollow.msky130_fd_pr__nfet_01v8": 5e-7,
    "r.xdetector.rshot": 8e-6,
    "rfs": 2.6e-7,
}


def listing(devices, total=None):
    """A 'print all' of the integrated noise plot, with parts after each device."""
    if total is None:
        total = np.sqrt(sum(value ** 2 for value in devices.values()))
    lines = [f"inoise_total = {total * 5e7:.10e}", f"onoise_total = {total:.10e}"]
    for name, value in devices.items():
        if name.startswith("m."):
            lines.append(f"inoise_total.{name} = {value * 5e7:.10e}")
            lines.append(f"onoise_total.{name} = {value:.10e}")
            for part, share in (("1overf", 0.8), ("id", 0.6), ("igb", 0), ("rd", 0)):
                lines.append(f"onoise_total.{name}.{part} = {value * share:.10e}")
        else:
            lines.append(f"onoise_total_{name} = {value:.10e}")
            lines.append(f"onoise_total_{name}_1overf = {0:.10e}")
            lines.append(f"onoise_total_{name}_thermal = {value:.10e}")
    return "\n".join(lines) + "\n"


def write(path, text):
    path.write_text(text)
    return path


def test_white_noise_by_band():
    density = np.full_like(F, 2e-9)
    bands = noise.band_powers(F, density)
    assert bands["low"] == pytest.approx(4e-18 * (1e4 - 1), rel=1e-9)
    assert bands["mid"] == pytest.approx(4e-18 * (1e6 - 1e4), rel=1e-9)
    assert bands["high"] == pytest.approx(4e-18 * (1e8 - 1e6), rel=1e-9)


def test_flicker_noise_by_band():
    density = np.sqrt(1e-12 / F)
    bands = noise.band_powers(F, density)
    assert bands["low"] == pytest.approx(1e-12 * np.log(1e4), rel=1e-9)
    assert bands["mid"] == pytest.approx(1e-12 * np.log(1e2), rel=1e-9)
    assert bands["high"] == pytest.approx(1e-12 * np.log(1e2), rel=1e-9)


def test_band_edges_between_points():
    f = np.logspace(np.log10(3), 8, 53)
    density = np.sqrt(1e-12 / f + 1e-16 * (f / 1e5) ** 2)
    low = noise.band_power(f, density, 3, 1e4)
    assert low == pytest.approx(1e-12 * np.log(1e4 / 3) + 1e-26 * (1e12 - 27) / 3, rel=0.02)
    bands = noise.band_powers(f, density)
    whole = noise.band_power(f, density, 0, np.inf)
    assert sum(bands.values()) == pytest.approx(whole, rel=1e-12)
    assert bands["low"] == pytest.approx(low, rel=1e-12)
    assert bands["mid"] == pytest.approx(1e-12 * np.log(1e2) + 1e-26 * (1e18 - 1e12) / 3, rel=0.02)
    assert bands["high"] == pytest.approx(1e-12 * np.log(1e2) + 1e-26 * (1e24 - 1e18) / 3, rel=0.02)


def test_bad_spectra_fail():
    with pytest.raises(MeasureError):
        noise.band_power(F[::-1], np.ones_like(F), 0, 1e4)
    with pytest.raises(MeasureError):
        noise.band_power(F, np.full_like(F, np.nan), 0, 1e4)
    with pytest.raises(MeasureError):
        noise.band_power(F, -np.ones_like(F), 0, 1e4)
    with pytest.raises(MeasureError):
        noise.band_power(F[:1], np.ones(1), 0, 1e4)


def test_spectrum_file(tmp_path):
    path = tmp_path / "noise_spectrum.dat"
    np.savetxt(path, np.column_stack([F, np.full_like(F, 2e-9)]))
    f, density = noise.read_spectrum(path)
    assert f[-1] == pytest.approx(1e8)
    assert density[0] == pytest.approx(2e-9)
    (tmp_path / "garbled.dat").write_text("1 2e-9\n10 oops\n")
    with pytest.raises(MeasureError):
        noise.read_spectrum(tmp_path / "garbled.dat")
    with pytest.raises(MeasureError):
        noise.read_spectrum(tmp_path / "missing.dat")


def test_listing_keeps_devices_and_drops_parts(tmp_path):
    total, devices = noise.read_totals(write(tmp_path / "all.txt", listing(DEVICES)))
    assert set(devices) == set(DEVICES)
    assert devices["r.xdut.xcsa.xsink_in_res.rhead"] == pytest.approx(5e-6)
    assert total ** 2 == pytest.approx(sum(v ** 2 for v in DEVICES.values()), rel=1e-9)


def test_blocks_add_their_devices(tmp_path):
    total, devices = noise.read_totals(write(tmp_path / "all.txt", listing(DEVICES)))
    blocks = noise.block_powers(devices)
    assert blocks["bias"] == pytest.approx(16e-10 + 9e-10 + 4e-12, rel=1e-9)
    assert blocks["csa"] == pytest.approx(25e-10 + 1.44e-10 + 0.25e-10, rel=1e-9)
    assert blocks["shaper"] == pytest.approx(36e-10, rel=1e-9)
    assert blocks["detector"] == pytest.approx(64e-12, rel=1e-9)
    assert blocks["bench"] == pytest.approx(2.6e-7 ** 2, rel=1e-9)
    noise.check_sum(blocks, total, "blocks")


def test_blocks_that_do_not_add_up_fail(tmp_path):
    text = listing(DEVICES, total=1.05 * np.sqrt(sum(v ** 2 for v in DEVICES.values())))
    total, devices = noise.read_totals(write(tmp_path / "all.txt", text))
    with pytest.raises(MeasureError):
        noise.check_sum(noise.block_powers(devices), total, "blocks")
    # within 1% passes
    noise.check_sum({"a": 0.995}, 1.0, "blocks")


def test_largest_in_both_orders():
    for devices in ({"m.xdut.xbias.xa.m0": 2.0, "m.xdut.xcsa.xb.m0": 3.0, "m.xdut.xcsa.xc.m0": 1.0},
                    {"m.xdut.xcsa.xc.m0": 1.0, "m.xdut.xcsa.xb.m0": 3.0, "m.xdut.xbias.xa.m0": 2.0}):
        assert noise.largest(devices, 2) == [("csa_b", 3.0), ("bias_a", 2.0)]
    # two elements of one poly resistor count as one instance
    devices = {"r.xdut.xshaper.xr1.rbody": 3.0, "r.xdut.xshaper.xr1.rhead": 4.0,
               "m.xdut.xcsa.xpair_in.m0": 4.5}
    assert noise.largest(devices, 1) == [("shaper_r1", pytest.approx(5.0))]


def test_garbled_or_missing_listings_fail(tmp_path):
    with pytest.raises(MeasureError):
        noise.read_totals(tmp_path / "missing.txt")
    with pytest.raises(MeasureError):
        noise.read_totals(write(tmp_path / "a.txt", listing(DEVICES).replace("onoise_total =", "onoise =")))
    with pytest.raises(MeasureError):
        noise.read_totals(write(tmp_path / "b.txt", listing(DEVICES) + "onoise_total.m.x = nan\n"))
    with pytest.raises(MeasureError):
        noise.read_totals(write(tmp_path / "c.txt", listing(DEVICES) + "onoise_total.m.x = oops\n"))
    with pytest.raises(MeasureError):
        noise.read_totals(write(tmp_path / "d.txt", "onoise_total = 1e-4\n"))


def test_device_outside_the_blocks_fails(tmp_path):
    devices = dict(DEVICES)
    devices["m.xdut.m1"] = 1e-6
    _, read = noise.read_totals(write(tmp_path / "all.txt", listing(devices)))
    with pytest.raises(MeasureError):
        noise.block_powers(read)
    devices = {name: value for name, value in DEVICES.items() if "xinject" not in name}
    _, read = noise.read_totals(write(tmp_path / "all.txt", listing(devices)))
    with pytest.raises(MeasureError):
        noise.block_powers(read)
