import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import gmid  # noqa: E402

BUILD = Path(__file__).resolve().parents[1] / "build" / "gmid"


def synthetic_table():
    # weak-inversion plateau of 25 falling as 1/VGS above 0.5 V, current density rising
    vgs = np.arange(0.0, 1.81, 0.01)
    ratio = np.where(vgs < 0.5, 25.0, 12.5 / np.maximum(vgs, 0.5))
    density = 1e-6 * np.exp(vgs)
    rows = [[2.0, v, d * 10, r * d * 10, 0, 1e-15, r, d, 1e9] for v, r, d in zip(vgs, ratio, density)]
    return np.array(rows)


def test_lookup_interpolates_on_the_strong_side():
    point = gmid.lookup(synthetic_table(), 2.0, 12.5)
    assert point["vgs"] == pytest.approx(1.0, abs=0.011)
    assert point["id_w"] == pytest.approx(1e-6 * np.e, rel=0.02)


def test_lookup_refuses_an_unknown_length_or_ratio():
    with pytest.raises(gmid.TableError):
        gmid.lookup(synthetic_table(), 0.5, 10)
    with pytest.raises(gmid.TableError):
        gmid.lookup(synthetic_table(), 2.0, 40)


def test_wrong_kit_fails_with_its_name(tmp_path):
    with pytest.raises(gmid.TableError, match="nokit"):
        gmid.run_table("nfet", "tt", str(tmp_path / "nokit"))


def test_missing_simulator_fails_clearly(tmp_path):
    with pytest.raises(gmid.TableError, match="ngspice not found"):
        gmid.run_table("nfet", "tt", str(tmp_path), ngspice="ngspice-not-installed")


def test_build_without_a_kit_exits_nonzero(tmp_path, capsys):
    assert gmid.main(["--build", str(tmp_path), "--pdk-root", str(tmp_path / "nokit"), "build"]) == 2
    assert "nokit" in capsys.readouterr().err


def test_garbled_table_is_refused(tmp_path):
    path = tmp_path / "nfet_tt.csv"
    path.write_text("1,2,3\n4,5,6\n")
    with pytest.raises(gmid.TableError):
        gmid.read_table(path)


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_built_tables_look_like_the_kit(device):
    rows = gmid.read_table(gmid.table_path(BUILD, device, "tt"))
    chosen = rows[np.isclose(rows[:, 0], 0.5)]
    peak = np.nanmax(chosen[:, 6])
    # subthreshold slope factor between 1.1 and 1.6
    assert 24 < peak < 35
    strong = chosen[np.isclose(chosen[:, 1], 1.8)][0]
    assert strong[6] < 6
