import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet_plots as plots  # noqa: E402
from bugle.waves import MeasureError  # noqa: E402

MIP = 3.845e-15
STEP = 20e-9


def cr_rc(t, t_hit, height, tau):
    x = np.clip((t - t_hit) / tau, 0, None)
    return -height * x * np.exp(1 - x)


def write_wave(path, t, *columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    data = np.column_stack([value for column in columns for value in (t, column)])
    np.savetxt(path, data)


def write_log(path, values):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{key} = {value}\n" for key, value in values.items()))


HEADER = """* run at tt, 1.8 V, 27 C
.include /pdk/models.spice
.temp 27
.param vdd=1.8
"""

EXTRACTED = """* The cells of bench pulse
* bs_csa, extracted by the project
* bs_csa
.subckt bs_csa in csa_out
.ends bs_csa
* bs_shaper, extracted by the project
* bs_shaper
.subckt bs_shaper csa_out shout
.ends bs_shaper
* bs_bias
.subckt bs_bias pe fs
.ends bs_bias
"""

SCHEMATIC = EXTRACTED.replace(", extracted by the project", "")


# PULSE SHAPES

def test_pulse_shapes_scale_each_hit_by_its_own_charge():
    t = np.arange(0, 60e-6, STEP)
    for first, second in ((MIP, 10 * MIP), (10 * MIP, MIP)):
        v = 1.2 + cr_rc(t, 5e-6, first * 1.17e12, 1.8e-6) + cr_rc(t, 45e-6, second * 1.17e12, 1.8e-6)
        shapes = plots.pulse_shapes(t, v, [(5e-6, first), (45e-6, second)])
        for (charge, times, change, height, peaking), expected in zip(shapes, (first, second)):
            assert charge == expected
            assert height == pytest.approx(expected * 1.17e12, rel=1e-3)
            assert np.min(change) == pytest.approx(-1.17, rel=1e-3)
            assert peaking == pytest.approx(1.8e-6, rel=5e-3)
            assert times[np.argmin(change)] == pytest.approx(1.8e-6, abs=STEP)
            assert times[0] == pytest.approx(-0.5e-6, abs=STEP)
            assert change[times < 0] == pytest.approx(0, abs=1e-4)


def test_pulse_shapes_tell_the_longer_peaking_time():
    t = np.arange(0, 20e-6, STEP)
    short = plots.pulse_shapes(t, 1.2 + cr_rc(t, 5e-6, 4.5e-3, 1.8e-6), [(5e-6, MIP)])[0]
    long = plots.pulse_shapes(t, 1.2 + cr_rc(t, 5e-6, 4.5e-3, 2.4e-6), [(5e-6, MIP)])[0]
    assert long[4] / short[4] == pytest.approx(2.4 / 1.8, rel=5e-3)


def test_pulse_shapes_refuse_no_charge():
    t = np.arange(0, 20e-6, STEP)
    with pytest.raises(MeasureError):
        plots.pulse_shapes(t, 1.2 + cr_rc(t, 5e-6, 4.5e-3, 1.8e-6), [(5e-6, 0)])


def test_pulse_shapes_refuse_a_run_that_ends_early():
    t = np.arange(0, 12e-6, STEP)
    with pytest.raises(MeasureError):
        plots.pulse_shapes(t, 1.2 + cr_rc(t, 5e-6, 4.5e-3, 1.8e-6), [(5e-6, MIP)])


def test_pulse_shapes_refuse_a_hit_before_the_run():
    t = np.arange(0, 20e-6, STEP)
    with pytest.raises(MeasureError):
        plots.pulse_shapes(t, 1.2 + cr_rc(t, 0, 4.5e-3, 1.8e-6), [(0, MIP)])


# LINEARITY

def test_linearity_fit_returns_each_residue():
    charges = np.array([1.0, 2, 3, 4, 5])
    # a bend orthogonal to the line, so the fit stays 10 x
    bend = 0.25 * np.array([1, -2, 0, 2, -1])
    slope, offset, residue, inl = plots.linearity_fit(charges, 10 * charges + bend)
    assert slope == pytest.approx(10)
    assert offset == pytest.approx(0, abs=1e-9)
    assert residue == pytest.approx(bend / 49.75 * 100)
    assert inl == pytest.approx(0.5 / 49.75 * 100)


def test_linearity_fit_keeps_the_order_of_the_points():
    charges = np.array([1.0, 2, 3, 4, 5])
    bend = 0.25 * np.array([1, -2, 0, 2, -1])
    order = [4, 2, 0, 3, 1]
    _, _, residue, _ = plots.linearity_fit(charges[order], (10 * charges + bend)[order])
    assert residue == pytest.approx(bend[order] / 49.75 * 100)


def test_linearity_fit_refuses_two_points():
    with pytest.raises(MeasureError):
        plots.linearity_fit([1, 2], [10, 20])


def test_linearity_fit_refuses_unpaired_heights():
    with pytest.raises(MeasureError):
        plots.linearity_fit([1, 2, 3], [10, 20])


# INJECTION PAIRS

def sweep_folder(folder, runs):
    """runs: (charge, bench height, test height) each."""
    t = np.arange(0, 68e-6, STEP)
    values = {"hit_count": len(runs)}
    for index, (charge, bench, test) in enumerate(runs, start=1):
        buf = 0.48 + cr_rc(t, 37e-6, bench, 1.9e-6) + cr_rc(t, 61e-6, test, 1.9e-6)
        write_wave(folder / f"inject_sweep_{index}.dat", t, buf)
        values.update({f"hit_charge_{index}": charge, f"bench_time_{index}": 37e-6,
                       f"test_time_{index}": 61e-6})
    write_log(folder / "run.log", values)
    return folder


def test_injection_pairs_keep_bench_and_test_apart(tmp_path):
    folder = sweep_folder(tmp_path, [(MIP, 4e-3, 4.4e-3), (10 * MIP, 40e-3, 36e-3)])
    pairs = plots.injection_pairs(folder)
    assert pairs[:, 0] == pytest.approx([MIP, 10 * MIP])
    assert pairs[:, 1] == pytest.approx([4e-3, 40e-3], rel=1e-3)
    assert pairs[:, 2] == pytest.approx([4.4e-3, 36e-3], rel=1e-3)


def test_injection_pairs_refuse_a_missing_run(tmp_path):
    folder = sweep_folder(tmp_path, [(MIP, 4e-3, 4.4e-3), (10 * MIP, 40e-3, 36e-3)])
    (folder / "inject_sweep_2.dat").unlink()
    with pytest.raises(MeasureError):
        plots.injection_pairs(folder)


def test_injection_pairs_refuse_a_garbled_run(tmp_path):
    folder = sweep_folder(tmp_path, [(MIP, 4e-3, 4.4e-3)])
    (folder / "inject_sweep_1.dat").write_text("0 0.48\n2e-8 nonsense\n")
    with pytest.raises(MeasureError):
        plots.injection_pairs(folder)


def test_injection_pairs_refuse_a_log_without_times(tmp_path):
    folder = sweep_folder(tmp_path, [(MIP, 4e-3, 4.4e-3)])
    write_log(folder / "run.log", {"hit_count": 1, "hit_charge_1": MIP, "bench_time_1": 37e-6})
    with pytest.raises(MeasureError):
        plots.injection_pairs(folder)


def test_injection_pairs_refuse_a_test_inside_the_bench_window(tmp_path):
    folder = sweep_folder(tmp_path, [(MIP, 4e-3, 4.4e-3)])
    write_log(folder / "run.log", {"hit_count": 1, "hit_charge_1": MIP, "bench_time_1": 37e-6,
                                   "test_time_1": 40e-6})
    with pytest.raises(MeasureError):
        plots.injection_pairs(folder)


# RUN FOLDERS

def test_header_stops_at_the_cells(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(HEADER + ".include cells.spice\nxdut in out bugle_strip\n")
    header = plots.header_of(deck)
    assert header.splitlines()[1:] == HEADER.splitlines()
    assert ".include cells.spice" not in header and "xdut" not in header


def test_header_refuses_a_deck_without_cells(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(HEADER)
    with pytest.raises(plots.PlotError):
        plots.header_of(deck)


def test_netlist_tells_extracted_from_schematic(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    assert plots.netlist_of(tmp_path) == "extracted"
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    assert plots.netlist_of(tmp_path) == "schematic"


def test_netlist_refuses_cells_without_the_core(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED.replace(".subckt bs_shaper", ".subckt bs_other"))
    with pytest.raises(plots.PlotError):
        plots.netlist_of(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(plots.PlotError):
        plots.netlist_of(tmp_path)


def test_corner_is_read_from_the_header(tmp_path):
    (tmp_path / "header.spice").write_text("* copied\n" + HEADER)
    assert plots.corner_of(tmp_path) == "tt, 1.8 V, 27 C"
    (tmp_path / "header.spice").write_text(".temp 27\n")
    with pytest.raises(plots.PlotError):
        plots.corner_of(tmp_path)


def test_deck_errors_catch_ngspice_failures():
    clean = "ts_setting = 1\nDoing analysis at TEMP = 27.000000\n"
    assert plots.deck_errors(clean) == []
    assert plots.deck_errors(clean + "Error: no such vector v(shout)\n")
    assert plots.deck_errors(clean + "doAnalyses: TRAN:  Timestep too small\n")


# WHOLE PLOT ON MADE-UP RUNS

def bench_folder(runs, bench, log, cells=EXTRACTED):
    folder = runs / bench / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(HEADER + ".include cells.spice\n")
    (folder / "cells.spice").write_text(cells)
    write_log(folder / "run.log", {"ts_reading_us": 1.99, **log})
    return folder


def three_hits(folder, tau, setting):
    t = np.arange(0, 80e-6, STEP)
    v = np.full_like(t, 1.2)
    log = {"ts_setting": setting}
    for index, (t_hit, charge) in enumerate(((40e-6, MIP), (56e-6, 10 * MIP),
                                             (72e-6, 100 * MIP)), start=1):
        v += cr_rc(t, t_hit, 1.17e-3 * charge * 1e15, tau)
        log.update({f"hit_time_{index}": t_hit, f"hit_charge_{index}": charge})
    write_wave(folder / "pulse.dat", t, v)
    return log


@pytest.fixture
def runs(tmp_path):
    runs = tmp_path / "sheet"
    pulse = bench_folder(runs, "pulse", {})
    write_log(pulse / "run.log", {"ts_reading_us": 1.99, **three_hits(pulse, 1.8e-6, 0)})
    forced = runs / "pulse_ts"
    forced.mkdir()
    (forced / "header.spice").write_text("* copied\n" + HEADER)
    (forced / "cells.spice").write_text(EXTRACTED)
    write_log(forced / "run.log", three_hits(forced, 2.3e-6, 1))

    charges = [MIP * count for count in (1, 2, 5, 10, 20, 40, 70, 100)]
    linear = {"hit_count": len(charges)}
    folder = bench_folder(runs, "linearity", {})
    t = np.arange(0, 20e-6, STEP)
    for index, charge in enumerate(charges, start=1):
        # a gain that sags by 0.5% over the range
        height = 1.17e-3 * charge * 1e15 * (1 - 0.005 * charge / charges[-1])
        write_wave(folder / f"linearity_{index}.dat", t, 1.2 + cr_rc(t, 14e-6, height, 1.8e-6))
        linear.update({f"hit_time_{index}": 14e-6, f"hit_charge_{index}": charge})
    write_log(folder / "run.log", {"ts_reading_us": 1.99, **linear})

    final = 1.205
    wake = {"pe_time": 1e-6, "fs_fall": 4.0025e-6, "shout_final": final, "vref_sh_final": 1.0,
            "vref_csa_final": 0.34, "steady_hit_time": 3e-6, "steady_hit_charge": 10 * MIP,
            "hit_count": 10}
    folder = bench_folder(runs, "wakeup", {})
    t = np.arange(0, 19e-6, STEP)
    # SHOUT comes within 1 mV of its final level 0.5 us ln(1205) = 3.55 us after PE
    shout = np.where(t > 1e-6, final * (1 - np.exp(-(t - 1e-6) / 0.5e-6)), 0)
    write_wave(folder / "wakeup_quiet.dat", t, shout, np.full_like(t, 1.0), np.full_like(t, 0.34))
    write_wave(folder / "wakeup_steady.dat", t[t <= 10e-6],
               final + cr_rc(t[t <= 10e-6], 3e-6, 45e-3, 1.8e-6))
    for index in range(1, 11):
        t_hit = (3 + index) * 1e-6
        write_wave(folder / f"wakeup_{index}.dat", t, shout + cr_rc(t, t_hit, 45e-3, 1.8e-6))
        wake.update({f"hit_time_{index}": t_hit, f"hit_charge_{index}": 10 * MIP})
    write_log(folder / "run.log", {"ts_reading_us": 1.99, **wake})

    sweep = runs / "inject_sweep"
    sweep_folder(sweep, [(MIP, 4.5e-3, 4.6e-3), (10 * MIP, 45e-3, 44e-3)])
    (sweep / "header.spice").write_text("* copied\n" + HEADER)
    (sweep / "cells.spice").write_text(EXTRACTED)
    with open(sweep / "run.log", "a") as log:
        log.write("ts_reading_us = 1.99\n")
    return runs


def png_size(path):
    width, height = struct.unpack(">II", path.read_bytes()[16:24])
    return width, height


def test_plot_writes_every_figure_and_the_readme(runs, tmp_path):
    out = tmp_path / "plots"
    found = plots.plot(runs, out)
    for name in ("pulse_shapes", "linearity", "wakeup", "injection"):
        path = out / f"{name}.png"
        assert png_size(path) == (640, 420)
        assert path.stat().st_size < plots.MAX_BYTES
    assert found["wakeup"]["wake_us"] == pytest.approx(3.55, abs=0.05)
    assert found["linearity"]["inl_pct"] > 0
    assert found["pulse"][(1, 10)][1] == pytest.approx(2.3e-6, rel=5e-3)
    assert found["pulse"][(0, 10)][1] == pytest.approx(1.8e-6, rel=5e-3)
    assert found["injection"]["error_pct"] == pytest.approx([100 / 45, -100 / 45], rel=1e-2)
    readme = (out / "README.md").read_text()
    assert "Generated by `tools/datasheet_plots.py`" in readme
    assert readme.count("| tt, 1.8 V, 27 C | extracted |") == 5


def test_plot_refuses_two_pulse_runs_at_one_setting(runs, tmp_path):
    log = runs / "pulse_ts" / "run.log"
    log.write_text(log.read_text().replace("ts_setting = 1", "ts_setting = 0"))
    with pytest.raises(plots.PlotError):
        plots.plot(runs, tmp_path / "plots")


def test_plot_refuses_a_missing_run(runs, tmp_path):
    (runs / "wakeup" / "spec" / "wakeup" / "tt" / "run.log").unlink()
    with pytest.raises(plots.PlotError):
        plots.plot(runs, tmp_path / "plots")
