import pytest

from bugle import figures
from bugle.waves import MeasureError

RP = 36.4e3


def write_log(path, **values):
    path.write_text("\n".join(f"{name} = {value!r}" for name, value in values.items()) + "\n")


def run(tmp_path, shout, mirror_in, demagnification=6, drop=0.1, current=0.1 / RP):
    write_log(tmp_path / "run.log", shout_v=shout, mirror_in_v=mirror_in, replica_drop_v=drop,
              replica_current_a=current, demagnification=demagnification)
    return dict(figures.imbalance(tmp_path, tmp_path / "run.log"))


def test_excess_current_into_x_reads_positive(tmp_path):
    # 1 mV of SHOUT below mirror_in across R2 = 6 Rp = 218.4 kOhm
    lines = run(tmp_path, shout=1.149, mirror_in=1.150)
    assert lines["x_imbalance_na"] == pytest.approx(4.579, rel=1e-3)
    assert lines["rp_kohm"] == pytest.approx(36.4, rel=1e-6)
    assert lines["baseline_offset_mv"] == pytest.approx(-1.0, rel=1e-6)


def test_swapped_levels_read_negative(tmp_path):
    lines = run(tmp_path, shout=1.1525, mirror_in=1.150)
    assert lines["x_imbalance_na"] == pytest.approx(-11.45, rel=1e-3)


def test_demagnification_scales_the_current(tmp_path):
    six = run(tmp_path, shout=1.149, mirror_in=1.150)["x_imbalance_na"]
    three = run(tmp_path, shout=1.149, mirror_in=1.150, demagnification=3)["x_imbalance_na"]
    assert three == pytest.approx(2 * six, rel=1e-9)


def test_rp_at_the_corner_sets_the_current(tmp_path):
    high = run(tmp_path, shout=1.149, mirror_in=1.150, current=0.1 / (1.14 * RP))
    assert high["rp_kohm"] == pytest.approx(1.14 * 36.4, rel=1e-6)
    assert high["x_imbalance_na"] == pytest.approx(4.579 / 1.14, rel=1e-3)


def test_missing_value_fails(tmp_path):
    (tmp_path / "run.log").write_text("shout_v = 1.149\nmirror_in_v = 1.15\n")
    with pytest.raises(MeasureError):
        figures.imbalance(tmp_path, tmp_path / "run.log")


def test_garbled_value_fails(tmp_path):
    (tmp_path / "run.log").write_text(
        "shout_v = 1.149\nmirror_in_v = nope\nreplica_drop_v = 0.1\n"
        "replica_current_a = 2.7e-6\ndemagnification = 6\n")
    with pytest.raises(MeasureError):
        figures.imbalance(tmp_path, tmp_path / "run.log")


def test_value_that_is_not_a_number_fails(tmp_path):
    with pytest.raises(MeasureError):
        run(tmp_path, shout=float("nan"), mirror_in=1.150)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures.imbalance(tmp_path, tmp_path / "run.log")


@pytest.mark.parametrize("current", [0.0, -2.7e-6])
def test_replica_without_current_fails(tmp_path, current):
    with pytest.raises(MeasureError):
        run(tmp_path, shout=1.149, mirror_in=1.150, current=current)


def test_ratio_below_one_fails(tmp_path):
    with pytest.raises(MeasureError):
        run(tmp_path, shout=1.149, mirror_in=1.150, demagnification=0)
