#!/usr/bin/env python3
"""Simulates the channel's main curves at tt and plots them for the datasheet."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402

from bugle import figures, measure  # noqa: E402
from bugle.waves import MeasureError, read_scalars, read_wrdata  # noqa: E402

CONFIG = "signoff/bugle_strip.toml"
CORNER = "tt"
BENCHES = ("pulse", "inject", "wakeup", "linearity")
DECKS = {"pulse_ts": "tools/decks/pulse_ts.sp", "inject_sweep": "tools/decks/inject_sweep.sp"}
CORE = ("bs_csa", "bs_shaper")
SCRIPT = "tools/datasheet_plots.py"

BASELINE_SPAN = 200e-9  # as bugle.measure.pulse
SIZE = (6.4, 4.2)
DPI = 100
MAX_BYTES = 80_000


class PlotError(RuntimeError):
    pass


# RUN FOLDERS

def bench_run(runs, bench):
    folder = Path(runs) / bench / "spec" / bench / CORNER
    if not (folder / "run.log").is_file():
        raise PlotError(f"no {bench} run at {CORNER} in {runs}")
    return folder


def deck_run(runs, name):
    folder = Path(runs) / name
    if not (folder / "run.log").is_file():
        raise PlotError(f"no run of {DECKS[name]} in {folder}")
    return folder


def corner_of(folder):
    """The corner line that signoff writes at the top of a deck's header."""
    for name in ("run.sp", "header.spice"):
        path = Path(folder) / name
        if path.is_file():
            for line in path.read_text().splitlines():
                if line.startswith("* run at "):
                    return line[len("* run at "):].strip()
    raise PlotError(f"no corner line in the header of {folder}")


def netlist_of(folder):
    """'extracted' or 'schematic' for the core, from the cells that a run simulated."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise PlotError(f"missing {path}")
    text = path.read_text()
    extracted = set(re.findall(r"(?m)^\* (\w+), extracted by the project$", text))
    defined = set(re.findall(r"(?mi)^\.subckt\s+(\w+)", text))
    absent = [cell for cell in CORE if cell not in defined]
    if absent:
        raise PlotError(f"{path} defines no {', '.join(absent)}")
    kinds = {"extracted" if cell in extracted else "schematic" for cell in CORE}
    if len(kinds) != 1:
        return ", ".join(f"{cell} {'extracted' if cell in extracted else 'schematic'}"
                         for cell in CORE)
    return kinds.pop()


# SIMULATION

LOG_ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                       r"unable to open|undefined parameter|no such command|could not find|"
                       r"too (few|many) parameters", re.I)


def deck_errors(text):
    return [line.strip() for line in text.splitlines() if LOG_ERROR.search(line)]


def header_of(run_sp):
    """The kit header of a signoff deck: every line above its cells."""
    lines = Path(run_sp).read_text().splitlines()
    if ".include cells.spice" not in lines:
        raise PlotError(f"{run_sp} does not include cells.spice")
    body = lines[:lines.index(".include cells.spice")]
    if not any(line.startswith("* run at ") for line in body):
        raise PlotError(f"{run_sp} has no corner line")
    return "\n".join([f"* copied by {SCRIPT} from {run_sp}"] + body) + "\n"


def run_bench(runs, bench):
    start = time.monotonic()
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", "0",
               "-j", "1", "--out", str(Path(runs) / bench)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise PlotError(f"signoff sim {bench} failed: {(result.stderr or result.stdout)[-400:]}")
    return bench, time.monotonic() - start


def run_deck(runs, name, bench, defines=()):
    """ngspice on one of our decks, with the header, cells and start-up file of a bench run."""
    start = time.monotonic()
    source = bench_run(runs, bench)
    init = Path(runs) / bench / "spice"
    folder = Path(runs) / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header_of(source / "run.sp"))
    shutil.copy2(source / "cells.spice", folder / "cells.spice")
    if not (init / ".spiceinit").is_file():
        raise PlotError(f"no .spiceinit in {init}")
    command = ["ngspice", "-b"] + [f"-D{define}" for define in defines] + [str(ROOT / DECKS[name])]
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init.resolve()))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(command, cwd=folder, env=environment, stdout=log,
                                stderr=subprocess.STDOUT)
    errors = deck_errors((folder / "run.log").read_text(errors="replace"))
    if result.returncode != 0 or errors:
        raise PlotError(f"{DECKS[name]} failed (exit {result.returncode}): "
                        f"{'; '.join(errors[:3])}; see {folder / 'run.log'}")
    return name, time.monotonic() - start


def simulate(runs):
    runs = Path(runs).resolve()
    runs.mkdir(parents=True, exist_ok=True)
    # two ngspice runs at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {bench: pool.submit(run_bench, runs, bench) for bench in BENCHES}
        jobs["pulse"].result()
        log = bench_run(runs, "pulse") / "run.log"
        picked = int(read_scalars(log, ["ts_setting"])["ts_setting"])
        jobs["pulse_ts"] = pool.submit(run_deck, runs, "pulse_ts", "pulse", [f"ts={1 - picked}"])
        jobs["inject_sweep"] = pool.submit(run_deck, runs, "inject_sweep", "pulse")
        for job in jobs.values():
            name, seconds = job.result()
            print(f"{name}: {seconds:.0f} s")


# MEASUREMENTS

def pulse_shapes(t, v, schedule, before=0.5e-6, after=8e-6):
    """Each hit's pulse as SHOUT change per charge (mV/fC) against time from the hit.

    Returns (charge, time, change, height, peaking) for each (hit time, charge)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    shapes = []
    for t_hit, charge in schedule:
        if charge <= 0:
            raise MeasureError(f"the hit at {t_hit:g} s has no positive charge")
        height, peaking = measure.pulse(t, v, t_hit, after)
        level = v[(t >= t_hit - BASELINE_SPAN) & (t < t_hit)]
        inside = (t >= t_hit - before) & (t <= t_hit + after)
        if t[-1] < t_hit + after:
            raise MeasureError(f"the run ends {t_hit + after - t[-1]:g} s before the pulse "
                               f"after {t_hit:g} s is drawn")
        change = (v[inside] - np.mean(level)) / charge * 1e-12
        shapes.append((charge, t[inside] - t_hit, change, height, peaking))
    return shapes


def linearity_fit(charges, heights):
    """Slope, offset and each point's distance from the line in % of the largest height.

    The largest distance must be what bugle.measure.inl_percent reports."""
    charges = np.asarray(charges, float)
    heights = np.asarray(heights, float)
    inl = measure.inl_percent(charges, heights)
    slope, offset = np.polyfit(charges, heights, 1)
    residue = (heights - (slope * charges + offset)) / np.max(np.abs(heights)) * 100
    if not np.isclose(np.max(np.abs(residue)), inl, rtol=1e-9, atol=1e-12):
        raise MeasureError("the residues disagree with bugle.measure.inl_percent")
    return float(slope), float(offset), residue, inl


def injection_pairs(folder):
    """(charge, bench peak, test peak) at BUF for every run of the injection sweep."""
    folder = Path(folder)
    log = folder / "run.log"
    count = int(read_scalars(log, ["hit_count"])["hit_count"])
    if count < 1:
        raise MeasureError(f"{log}: no runs in the sweep")
    names = [f"{key}_{index}" for index in range(1, count + 1)
             for key in ("hit_charge", "bench_time", "test_time")]
    values = read_scalars(log, names)
    pairs = []
    for index in range(1, count + 1):
        wave = read_wrdata(folder / f"inject_sweep_{index}.dat", ["buf"])
        bench_time, test_time = values[f"bench_time_{index}"], values[f"test_time_{index}"]
        if test_time - bench_time < figures.PULSE_WINDOW:
            raise MeasureError(f"run {index}: the test injection comes within the bench "
                               f"pulse's window")
        bench = measure.pulse(wave["x"], wave["buf"], bench_time, figures.PULSE_WINDOW)[0]
        test = measure.pulse(wave["x"], wave["buf"], test_time, figures.PULSE_WINDOW)[0]
        pairs.append((values[f"hit_charge_{index}"], bench, test))
    return np.array(pairs)


# PLOTS

def _figure(rows=1, columns=1, **options):
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": SCRIPT}, pil_kwargs={"optimize": True})
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, over {MAX_BYTES}")


def _pulse_run(folder):
    log = folder / "run.log"
    setting = int(read_scalars(log, ["ts_setting"])["ts_setting"])
    wave = read_wrdata(folder / "pulse.dat", ["shout"])
    return setting, pulse_shapes(wave["x"], wave["shout"], figures.hits(log, 3))


def plot_pulses(runs, path):
    picked = bench_run(runs, "pulse")
    forced = deck_run(runs, "pulse_ts")
    figures.check_pick(picked / "run.log")
    sets = dict([_pulse_run(picked), _pulse_run(forced)])
    if sorted(sets) != [0, 1]:
        raise PlotError(f"the pulse runs cover TS = {sorted(sets)}, not 0 and 1")

    figure, axes = _figure()
    styles = {1: ":", 10: "--", 100: "-"}
    found = {}
    for setting, colour in ((0, "tab:blue"), (1, "tab:red")):
        for charge, times, change, height, peaking in sets[setting]:
            mips = int(round(charge / measure.MIP))
            gain = measure.gain_mv_fc(height, charge)
            axes.plot(times * 1e6, change, styles.get(mips, "-"), color=colour, lw=1.1,
                      label=f"TS {setting}, {mips} MIP{'s' * (mips > 1)}: "
                            f"{gain:.3f} mV/fC at {peaking * 1e6:.2f} us")
            found[(setting, mips)] = (gain, peaking)
    axes.set_xlabel("Time from the hit (us)")
    axes.set_ylabel("SHOUT change per charge (mV/fC)")
    axes.set_title("SHOUT pulses, tt, 1.8 V, 27 C")
    axes.legend(loc="lower right", fontsize=7)
    _save(figure, path)
    return found


def plot_linearity(runs, path):
    folder = bench_run(runs, "linearity")
    log = folder / "run.log"
    figures.check_pick(log)
    count = int(read_scalars(log, ["hit_count"])["hit_count"])
    charges, heights = [], []
    for index, (t_hit, charge) in enumerate(figures.hits(log, count), start=1):
        wave = read_wrdata(folder / f"linearity_{index}.dat", ["shout"])
        heights.append(measure.pulse(wave["x"], wave["shout"], t_hit, figures.PULSE_WINDOW)[0])
        charges.append(charge)
    charges, heights = np.array(charges), np.array(heights)
    slope, offset, residue, inl = linearity_fit(charges, heights)

    figure, (top, bottom) = _figure(2, 1, sharex=True, gridspec_kw={"height_ratios": [2.2, 1]})
    femto = charges * 1e15
    line = np.linspace(0, femto.max() * 1.03, 50)
    top.plot(line, (slope * line * 1e-15 + offset) * 1e3, "-", color="0.6", lw=1,
             label=f"fit: {slope * 1e-12:.4f} mV/fC, offset {offset * 1e3:.2f} mV")
    top.plot(femto, heights * 1e3, "o", color="tab:blue", ms=4, label="peak at SHOUT")
    top.set_ylabel("Peak (mV)")
    mips = top.secondary_xaxis("top", functions=(lambda fc: fc / (measure.MIP * 1e15),
                                                 lambda count: count * measure.MIP * 1e15))
    mips.set_xlabel("Charge (MIPs)")
    top.set_title("Linearity, 1 to 100 MIPs, tt, 1.8 V, 27 C")
    top.legend(loc="upper left", fontsize=7)
    _deviation(bottom, femto, residue, "Charge (fC)", "Residue (% FS)")
    bottom.set_xlim(0, femto.max() * 1.03)
    bottom.text(0.99, 0.9, f"INL {inl:.3f}% of {heights.max() * 1e3:.0f} mV",
                transform=bottom.transAxes, ha="right", va="top")
    _save(figure, path)
    return {"inl_pct": inl, "slope_mv_fc": slope * 1e-12, "full_scale_mv": heights.max() * 1e3}


def _deviation(axis, x, y, xlabel, ylabel):
    axis.axhline(0, color="0.6", lw=1)
    axis.plot(x, y, "o-", color="tab:blue", ms=4, lw=0.8)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)


def plot_wakeup(runs, path):
    folder = bench_run(runs, "wakeup")
    log = folder / "run.log"
    figures.check_pick(log)
    results = dict(figures.wakeup(folder, log))
    fixed = read_scalars(log, ["pe_time", "fs_fall", "shout_final", "hit_count"])
    quiet = read_wrdata(folder / "wakeup_quiet.dat", ["shout", "vref_sh", "vref_csa"])
    schedule = figures.hits(log, int(fixed["hit_count"]))
    pe = fixed["pe_time"]
    wake = results["wake_us"]
    final = fixed["shout_final"] * 1e3

    figure, (top, bottom) = _figure(2, 1, sharex=True, gridspec_kw={"height_ratios": [1, 1.6]})
    top.plot((quiet["x"] - pe) * 1e6, quiet["shout"] * 1e3, color="k", lw=1.1)
    top.set_ylabel("SHOUT (mV)")
    top.set_title("Wake-up at SHOUT, tt, 1.8 V, 27 C")
    lowest = final
    for index, (t_hit, _) in enumerate(schedule, start=1):
        wave = read_wrdata(folder / f"wakeup_{index}.dat", ["shout"])
        bottom.plot((wave["x"] - pe) * 1e6, wave["shout"] * 1e3, color="tab:blue", lw=0.7,
                    alpha=0.6, label="10-MIP hits, one run each" if index == 1 else None)
        lowest = min(lowest, float(np.min(wave["shout"][wave["x"] >= t_hit]) * 1e3))
    bottom.plot((quiet["x"] - pe) * 1e6, quiet["shout"] * 1e3, color="k", lw=1.1,
                label="no hit")
    bottom.axhspan(final - 1, final + 1, color="tab:green", alpha=0.25, lw=0,
                   label="final level, 1 mV band")
    span = final - lowest
    bottom.set_ylim(lowest - 0.15 * span, final + 0.45 * span)
    hits_at = [(t_hit - pe) * 1e6 for t_hit, _ in schedule]
    bottom.plot(hits_at, [final + 0.3 * span] * len(hits_at), "v", color="tab:blue", ms=4,
                label="hit times")
    for axes in (top, bottom):
        axes.axvline(0, color="tab:orange", lw=1)
        axes.axvline((fixed["fs_fall"] - pe) * 1e6, color="tab:purple", lw=1)
        axes.axvline(wake, color="tab:red", lw=1, ls="--")
    top.text(0.1, 0.05, "PE rises", color="tab:orange", transform=top.get_xaxis_transform())
    top.text((fixed["fs_fall"] - pe) * 1e6 + 0.1, 0.05, "FS falls", color="tab:purple",
             transform=top.get_xaxis_transform())
    top.text(wake + 0.1, 0.55, f"settled {wake:.1f} us", color="tab:red",
             transform=top.get_xaxis_transform())
    bottom.set_ylabel("SHOUT (mV)")
    bottom.set_xlabel("Time from the PE step (us)")
    bottom.set_xlim((quiet["x"][0] - pe) * 1e6, (quiet["x"][-1] - pe) * 1e6)
    bottom.legend(loc="lower right", fontsize=7, ncol=2)
    _save(figure, path)
    return {"wake_us": wake, "baseline_settle_us": results["baseline_settle_us"],
            "gain_settle_us": results["gain_settle_us"], "settled": "wake_settled" not in results,
            "gain_from_first": np.isclose(results["gain_settle_us"], (schedule[0][0] - pe) * 1e6)}


def plot_injection(runs, path):
    folder = deck_run(runs, "inject_sweep")
    figures.check_pick(folder / "run.log")
    pairs = injection_pairs(folder)
    mips = pairs[:, 0] / measure.MIP
    bench, test = pairs[:, 1] * 1e3, pairs[:, 2] * 1e3
    error = (test / bench - 1) * 100

    figure, (left, right) = _figure(1, 2)
    reach = [bench.min() * 0.8, bench.max() * 1.25]
    left.set_xscale("log")
    left.set_yscale("log")
    right.set_xscale("log")
    left.plot(reach, reach, "-", color="0.6", lw=1, label="equal")
    left.plot(bench, test, "o", color="tab:blue", ms=4, label="test injection")
    for axis in (left.xaxis, left.yaxis, right.xaxis):
        axis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    left.set_xlabel("BUF peak, bench charge (mV)")
    left.set_ylabel("BUF peak, test injection (mV)")
    left.legend(loc="upper left", fontsize=7)
    _deviation(right, mips, error, "Charge (MIPs)", "Test over bench, less 1 (%)")
    bound = max(3.0, 1.3 * float(np.max(np.abs(error))))
    right.set_ylim(-bound, bound)
    figure.suptitle("Test injection at BUF, TE 200 ns, 1.9225 uA of ICAL a MIP, tt, 1.8 V, 27 C",
                    fontsize=8)
    _save(figure, path)
    return {"mips": mips, "error_pct": error, "bench_mv": bench, "test_mv": test}


# README

def readme(runs, found):
    picked, forced = bench_run(runs, "pulse"), deck_run(runs, "pulse_ts")

    def setting(folder):
        return int(read_scalars(folder / "run.log", ["ts_setting"])["ts_setting"])

    rows = [("pulse_shapes.png", f"bench pulse (TS = {setting(picked)}, as picked)", picked),
            ("pulse_shapes.png", f"deck `{DECKS['pulse_ts']}` (TS = {setting(forced)}, forced)",
             forced),
            ("linearity.png", "bench linearity", bench_run(runs, "linearity")),
            ("wakeup.png", "bench wakeup", bench_run(runs, "wakeup")),
            ("injection.png", f"deck `{DECKS['inject_sweep']}`", deck_run(runs, "inject_sweep"))]
    pulses, linear, wake, inject = (found[name] for name in ("pulse", "linearity", "wakeup",
                                                            "injection"))
    text = ["# Datasheet plots", "",
            f"Generated by `{SCRIPT}` (`make datasheet-plots`); do not edit by hand.", "",
            "Each plot is drawn from the waveforms of one or two runs of the whole channel, with "
            "the detector model, a 0.1 pF bench capacitor for the charge and 20 pF on BUF. "
            "The benches run through `signoff sim` on the netlists of "
            f"`{CONFIG}`, and each deck of `tools/decks/` runs in ngspice on the header and "
            "cells of the pulse bench's run.", "",
            "| Plot | Run | Corner | Netlist of the core |", "|---|---|---|---|"]
    text += [f"| `{plot}` | {run} | {corner_of(folder)} | {netlist_of(folder)} |"
             for plot, run, folder in rows]
    text += ["", "## Figures read off the plots", "",
             "| Plot | Figure | Value |", "|---|---|---|"]
    for setting in (0, 1):
        gains = [pulses[key][0] for key in pulses if key[0] == setting]
        times = [pulses[key][1] * 1e6 for key in pulses if key[0] == setting]
        text.append(f"| `pulse_shapes.png` | TS = {setting}, gain at 1 to 100 MIPs | "
                    f"{min(gains):.3f} to {max(gains):.3f} mV/fC |")
        text.append(f"| `pulse_shapes.png` | TS = {setting}, peaking time at 1 to 100 MIPs | "
                    f"{min(times):.2f} to {max(times):.2f} us |")
    text += [f"| `linearity.png` | INL, 1 to 100 MIPs | {linear['inl_pct']:.3f}% FS |",
             f"| `linearity.png` | slope of the fit | {linear['slope_mv_fc']:.4f} mV/fC |",
             f"| `linearity.png` | full scale (100 MIPs) | {linear['full_scale_mv']:.1f} mV |",
             f"| `wakeup.png` | wake-up from the PE step | {wake['wake_us']:.1f} us"
             f"{'' if wake['settled'] else ' (not settled within the run)'} |",
             f"| `wakeup.png` | baseline within 1 mV | {wake['baseline_settle_us']:.1f} us |",
             f"| `wakeup.png` | gain within 2% | {wake['gain_settle_us']:.1f} us"
             f"{' (from the first hit on)' if wake['gain_from_first'] else ''} |"]
    for count, error in zip(inject["mips"], inject["error_pct"]):
        if round(count) in (1, 10):
            text.append(f"| `injection.png` | test over bench at BUF, {count:.0f} "
                        f"MIP{'s' * (round(count) > 1)} | {error:+.2f}% |")
    low, high = inject["mips"].min(), inject["mips"].max()
    text.append(f"| `injection.png` | test over bench at BUF, {low:.0f} to {high:.0f} MIPs | "
                f"{inject['error_pct'].min():+.2f} to {inject['error_pct'].max():+.2f}% |")
    return "\n".join(text) + "\n"


def plot(runs, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    found = {"pulse": plot_pulses(runs, out / "pulse_shapes.png"),
             "linearity": plot_linearity(runs, out / "linearity.png"),
             "wakeup": plot_wakeup(runs, out / "wakeup.png"),
             "injection": plot_injection(runs, out / "injection.png")}
    (out / "README.md").write_text(readme(runs, found))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=("simulate", "plot"))
    parser.add_argument("runs", nargs="?", default=str(ROOT / "build" / "sheet"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    args = parser.parse_args(argv)
    try:
        if args.step == "simulate":
            simulate(args.runs)
        else:
            plot(args.runs, args.out)
            print(f"wrote {args.out}")
    except (PlotError, MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
