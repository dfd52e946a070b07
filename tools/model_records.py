#!/usr/bin/env python3
"""Records too long for CI, through the model built by the model bench at each corner."""
import argparse
import json
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from bugle import measure, model  # noqa: E402
from bugle import noise as bugle_noise  # noqa: E402
from bugle.waves import MeasureError, read_scalars  # noqa: E402

CONFIG = "signoff/bugle_strip.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
STRIPS = np.linspace(0, 20e-12, 21)
CHARGES_MIP = np.linspace(1, 100, 100)
RC_FACTORS = np.round(np.linspace(0.74, 1.30, 29), 3)
TEMPERATURES = (-20, 27, 70)
TS_THRESHOLD_US = 1.85  # the tester's TS pick
TE_WIDTH = 200e-9  # the test charge arrives over the TE pulse
PEAKING_WINDOW_US = (1.6, 2.5)
ENC_LIMIT = 500
OUTPUT = ROOT / "doc" / "model_records.md"
PLOT = ROOT / "doc" / "plots" / "enc_vs_cd.png"
RESISTOR_DECK = """bugle-strip model records: res_high_po against temperature
.include header.spice
vr t 0 dc 1
xr t 0 0 sky130_fd_pr__res_high_po w=1.41 l=100
.control
set num_threads=1
foreach temp {temps}
  option temp=$temp
  op
  let r = -1 / i(vr)
  echo "r_$temp = $&r"
end
.endc
.end
"""


# RUNS

def run_folder(runs, corner):
    folder = Path(runs) / "spec" / "model" / corner
    if not (folder / "model.json").is_file():
        raise MeasureError(f"no model bench run at {corner} in {runs}")
    return folder


def load(folder):
    record = json.loads((folder / "model.json").read_text())
    channel = model.Channel(**record["channel"])
    noise = model.Noise(**record["noise"])
    return record, channel, noise


def resistor_temperature(folder):
    """R(T)/R(27 C) of res_high_po, from ngspice on the corner's header."""
    deck = folder / "resistor.sp"
    deck.write_text(RESISTOR_DECK.format(temps=" ".join(str(t) for t in TEMPERATURES)))
    log = folder / "resistor.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT, timeout=600)
    if done.returncode != 0:
        raise MeasureError(f"ngspice failed on {deck}")
    values = read_scalars(log, [f"r_{t}" for t in TEMPERATURES])
    return {t: values[f"r_{t}"] / values["r_27"] for t in TEMPERATURES}


# RECORDS

def enc_record(channel, noise):
    return [model.enc(channel, noise, cd) for cd in STRIPS]


def linearity_record(record, channel):
    curve = record["r2_curve"]
    charges = CHARGES_MIP * measure.MIP
    heights = model.static_heights(channel, 10e-12, charges, curve["current"], curve["shout"])
    return measure.inl_percent(charges, heights), heights


def scaled(channel, factor):
    return replace(channel, r_series=channel.r_series * factor, r2=channel.r2 * factor)


def tester_reading_us(channel):
    """TE rise to the BUF peak of a 10-MIP test injection, with the charge spread over TE."""
    _, t_peak = model.pulse_peak(channel, 10e-12, 10 * measure.MIP, output="buf")
    return (t_peak + TE_WIDTH / 2) * 1e6


def ts_record(record, channel, temperature_factor):
    caps = record["capacitors"]
    nominal = channel if not record["ts_setting"] else replace(
        channel, c1=channel.c1 - caps["c1_ts"], c2=channel.c2 - caps["c2_ts"])
    rows = []
    for factor in RC_FACTORS:
        part = scaled(nominal, factor)
        reading = tester_reading_us(part)
        ts = reading < TS_THRESHOLD_US
        if ts:
            part = model.with_ts(part, caps["c1_ts"], caps["c2_ts"])
        peaking = [model.pulse_peak(scaled(part, temperature_factor[t]), 10e-12,
                                    measure.MIP)[1] * 1e6 for t in TEMPERATURES]
        rows.append((factor, reading, int(ts), peaking))
    return rows


# OUTPUT

def enc_plot(results, blocks, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 4.2), dpi=100,
                                         gridspec_kw={"width_ratios": [3, 2]})
    for corner, result in results.items():
        line, = left.plot(STRIPS * 1e12, result["enc"], label=f"{corner}, model")
        left.plot(result["strips_pf"], result["transistors"], "o", color=line.get_color(),
                  markersize=4)
    a, b = results["tt"]["fit"]
    left.plot(STRIPS * 1e12, a + b * STRIPS * 1e12, "k:", label=f"tt fit {a:.0f} + {b:.1f} Cd")
    left.axhline(ENC_LIMIT, color="grey", linewidth=0.8)
    left.set_xlabel("Strip capacitance (pF)")
    left.set_ylabel("ENC (electrons)")
    left.set_title("ENC, model lines, transistor dots", fontsize=9)
    left.legend(fontsize=6)
    left.grid(alpha=0.3)
    names = list(blocks)
    right.barh(names, [blocks[name] for name in names], color="tab:blue")
    right.set_xlabel("ENC at 10 pF, tt (e)")
    right.set_title("Noise by block", fontsize=9)
    right.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "tools/model_records.py"})
    plt.close(figure)


def block_enc(folder, record):
    total, devices = bugle_noise.read_totals(folder / "noise_10p.txt")
    powers = bugle_noise.block_powers(devices)
    bugle_noise.check_sum(powers, total, "blocks")
    height = record["figures"]["gain_mv_fc"] * measure.MIP * 1e12
    order = ("csa", "shaper", "bias", "detector", "inject", "buffer")
    return {name: measure.enc_electrons(np.sqrt(powers[name]), height, measure.MIP)
            for name in order}


def write(results, ts_rows, temperature_factor, blocks, path):
    lines = ["# Long records through the model", "",
             "Generated by `tools/model_records.py` (`make model-records`). Every figure here comes",
             "from the model, built by the model bench (`bugle/model_bench.py`) at each corner on the",
             "extracted core, so it is an estimate: the model is small-signal with R2's DC curve as",
             "its only large-signal part, and it holds each corner's CSA and OTA as the bench found",
             "them. The dots of the ENC plot and the 1, 5, 10 and 20 pF columns are the transistors'",
             "own `.noise`, from the same bench run.", "",
             "## ENC against the strip", "",
             "| Corner | 0 pF | 5 pF | 10 pF | 15 pF | 20 pF | model a + b Cd | transistors a + b Cd |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, result in results.items():
        enc = result["enc"]
        picks = [enc[int(round(cd))] for cd in (0, 5, 10, 15, 20)]
        model_a, model_b = model.fit_line(STRIPS[1:] * 1e12, enc[1:])
        a, b = result["fit"]
        lines.append(f"| {corner} | " + " | ".join(f"{value:.0f}" for value in picks)
                     + f" | {model_a:.0f} + {model_b:.1f} Cd | {a:.0f} + {b:.1f} Cd |")
    lines += ["", "![ENC against the strip](plots/enc_vs_cd.png)", "",
              "The bars give the transistors' noise at 10 pF and tt by block, from the same run.",
              "", "| Block | ENC at 10 pF, tt (e) |", "|---|---|"]
    lines += [f"| {name} | {value:.0f} |" for name, value in blocks.items()]
    lines += ["", "## Linearity from 1 to 100 MIPs", "",
              "The peak at SHOUT at 100 charges from 1 to 100 MIPs, each on R2's DC curve, on a",
              "10 pF strip. The linearity bench reads 8 of these charges on the transistors.", "",
              "| Corner | INL (% of full scale) | full scale (mV) |", "|---|---|---|"]
    for corner, result in results.items():
        lines.append(f"| {corner} | {result['inl']:.3f} | {result['full_scale'] * 1e3:.0f} |")
    factors = ", ".join(f"{t} C: {value:.4f}" for t, value in temperature_factor.items())
    lines += ["", "## TS pick over the RC range", "",
              "Every resistor of the shaper's time constants is scaled by the part's RC factor at",
              "27 C, the tester picks TS from its reading (TE rise to the BUF peak of a 10-MIP",
              f"injection, TS = 1 below {TS_THRESHOLD_US} us), and the peaking time is read at -20,",
              f"27 and 70 C with res_high_po's temperature factor from the kit ({factors}).",
              "The CSA and the OTA are held as the model bench found them at tt.", "",
              "| RC factor | reading (us) | TS | t_p at -20 C (us) | t_p at 27 C (us) | t_p at 70 C (us) | in 1.6 to 2.5 us |",
              "|---|---|---|---|---|---|---|"]
    misses = 0
    for factor, reading, ts, peaking in ts_rows:
        inside = all(PEAKING_WINDOW_US[0] <= value <= PEAKING_WINDOW_US[1] for value in peaking)
        misses += not inside
        lines.append(f"| {factor:.3f} | {reading:.3f} | {ts} | "
                     + " | ".join(f"{value:.3f}" for value in peaking)
                     + f" | {'yes' if inside else 'no'} |")
    lines += ["", f"{misses} of {len(ts_rows)} RC factors leave the peaking window at one of the "
              "three temperatures.", ""]
    path.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="out folder of signoff sim ... model at every corner")
    args = parser.parse_args(argv)
    results = {}
    for corner in CORNERS:
        folder = run_folder(args.runs, corner)
        record, channel, noise = load(folder)
        inl, heights = linearity_record(record, channel)
        transistors = record["enc_e"]
        results[corner] = {"enc": enc_record(channel, noise), "inl": inl,
                           "full_scale": float(heights[-1]), "strips_pf": record["strips_pf"],
                           "transistors": transistors,
                           "fit": model.fit_line(record["strips_pf"], transistors)}
    tt_folder = run_folder(args.runs, "tt")
    record, channel, _ = load(tt_folder)
    temperature_factor = resistor_temperature(tt_folder)
    ts_rows = ts_record(record, channel, temperature_factor)
    blocks = block_enc(tt_folder, record)
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    enc_plot(results, blocks, PLOT)
    write(results, ts_rows, temperature_factor, blocks, OUTPUT)
    print(f"wrote {OUTPUT.relative_to(ROOT)} and {PLOT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
