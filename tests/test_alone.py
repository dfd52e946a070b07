import numpy as np
import pytest

from bugle import figures
from bugle.waves import MeasureError

TWO_POLE_PM = 90 - np.degrees(np.arctan(np.sqrt((np.sqrt(5) - 1) / 2)))


def two_pole_loop(f, unity):
    # T = w0^2 / (s (s + w0)) crosses unity below w0 with a known margin
    s = 2j * np.pi * f
    omega = 2 * np.pi * unity
    return omega * omega / (s * (s + omega))


def write_complex(path, f, *columns):
    data = np.column_stack([part for column in columns
                            for part in (f, column.real, column.imag)])
    np.savetxt(path, data)


def test_csa_alone_reads_the_transimpedance_loop(tmp_path):
    f = np.logspace(1, 9, 801)
    s = 2j * np.pi * f
    ideal = -1 / (1 / 100e6 + s * 0.83e-12)
    for unity, expected in ((2e6, TWO_POLE_PM), (0.5e6, TWO_POLE_PM)):
        loop = two_pole_loop(f, unity)
        write_complex(tmp_path / "csa_alone.dat", f, ideal * loop / (1 + loop))
        lines = dict(figures.csa_alone(tmp_path, tmp_path / "run.log"))
        assert lines["csa_pm_deg"] == pytest.approx(expected, abs=0.5)
        assert lines["csa_unity_mhz"] == pytest.approx(
            unity * np.sqrt((np.sqrt(5) - 1) / 2) / 1e6, rel=0.02)


def test_csa_alone_tells_a_poor_loop(tmp_path):
    f = np.logspace(1, 9, 801)
    s = 2j * np.pi * f
    ideal = -1 / (1 / 100e6 + s * 0.83e-12)
    omega = 2 * np.pi * 2e6
    loop = omega / s / (1 + s / omega) ** 2 * 4
    write_complex(tmp_path / "csa_alone.dat", f, ideal * loop / (1 + loop))
    margin = dict(figures.csa_alone(tmp_path, tmp_path / "run.log"))["csa_pm_deg"]
    assert margin < 20


def test_shaper_alone_divides_by_the_drive(tmp_path):
    f = np.logspace(2, 9, 701)
    s = 2j * np.pi * f
    ideal = -s * 20e-12 * 224e3 / ((1 + s * 1.75e-6) * (1 + s * 1.75e-6))
    loop = two_pole_loop(f, 40e6)
    drive = np.full(f.shape, 0.5 + 0j)
    write_complex(tmp_path / "shaper_alone.dat", f, drive * ideal * loop / (1 + loop), drive)
    lines = dict(figures.shaper_alone(tmp_path, tmp_path / "run.log"))
    assert lines["shaper_pm_deg"] == pytest.approx(TWO_POLE_PM, abs=1.0)


def test_alone_benches_need_their_files(tmp_path):
    with pytest.raises(MeasureError):
        figures.csa_alone(tmp_path, tmp_path / "run.log")
    (tmp_path / "shaper_alone.dat").write_text("100 1 0\n200 oops 0\n")
    with pytest.raises(MeasureError):
        figures.shaper_alone(tmp_path, tmp_path / "run.log")
