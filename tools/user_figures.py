#!/usr/bin/env python3
"""Runs the datasheet figures that no row covers and writes doc/user_figures.md."""
import argparse
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bugle import figures, measure  # noqa: E402
from bugle import user_measures as um  # noqa: E402
from bugle.waves import MeasureError, read_scalars, read_wrdata, read_wrdata_complex  # noqa: E402

CONFIG = "signoff/bugle_strip.toml"
CORNER_FILE = "signoff/corners.limits.toml"
# a short bench; its run folder gives each corner's cells and kit header
SOURCE_BENCH = "power"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
MAIN_CORNERS = ["tt", "ss_cold", "ff_hot"]
DECKS = {"recovery": MAIN_CORNERS, "buf": MAIN_CORNERS, "psrr": MAIN_CORNERS,
         "standby": CORNERS}
DRAWN = ("bs_csa", "bs_shaper")

MIP = 3.845e-15
PULSE_WINDOW = 6e-6
PROBE_SPAN = 2e-6  # the step grows to 200 ns between hits
BASELINE_LIMIT = 1e-3
GAIN_LIMIT = 0.02
LINEAR_LIMIT_PERCENT = 1.0
PSRR_FREQUENCIES = [1e3, 1e4, 1e5, 1e6, 1e7]
OP_LIMIT = 2e-3
SETTLE_TOLERANCE = 0.01
STANDBY_WINDOW = (1.04e-3, 2.04e-3)
DC_WINDOW = (0.2e-6, 0.9e-6)
LOG_TROUBLE = re.compile(r"error|failed|too small|transient op", re.IGNORECASE)


class RunError(RuntimeError):
    pass


# CORNER FOLDERS

def corner_folder(corner):
    out = ROOT / "build" / "user" / corner
    command = ["signoff", "sim", CONFIG, SOURCE_BENCH, "--corner", corner, "--samples", "0",
               "-j", "2", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # signoff sim also exits 1 when a row misses its limit (power away from tt), so the
    # bench's own line is what tells that it ran
    ran = any(line.startswith(f"{SOURCE_BENCH} {corner}: ") for line in result.stdout.splitlines())
    if result.returncode not in (0, 1) or not ran:
        message = (result.stderr.strip() or result.stdout.strip())[-400:]
        raise RunError(f"signoff sim at {corner} failed (exit {result.returncode}): {message}")
    return out


def source_run(out, corner):
    runs = list(out.glob(f"spec/{SOURCE_BENCH}/*/run.sp"))
    if len(runs) != 1:
        raise RunError(f"{out}: expected one run of {SOURCE_BENCH}, found {len(runs)}")
    cells = runs[0].parent / "cells.spice"
    init = out / "spice" / ".spiceinit"
    for path in (cells, init):
        if not path.is_file():
            raise RunError(f"missing {path}")
    return runs[0], cells, init


def kit_header(run_text, corner, corners):
    """The lines of a run deck before its cells, checked against the corner's supply and temperature."""
    lines = run_text.splitlines()
    try:
        end = lines.index(".include cells.spice")
    except ValueError as error:
        raise RunError("the run deck does not include cells.spice") from error
    header = lines[:end]
    temps = [float(line.split()[1]) for line in header if line.startswith(".temp ")]
    supplies = [float(match.group(1)) for line in header
                for match in [re.match(r"\.param vdd=(\S+)$", line)] if match]
    wanted = corners[corner]
    if temps != [wanted["temp"]] or supplies != [wanted["vdd"]]:
        raise RunError(f"the header of {corner} sets temp {temps} and vdd {supplies}, "
                       f"not {wanted['temp']} and {wanted['vdd']}")
    if not any(".lib" in line or ".include" in line for line in header):
        raise RunError(f"the header of {corner} holds no models")
    return "\n".join(header) + "\n"


def check_extracted(cells):
    text = cells.read_text(errors="replace")
    for block in DRAWN:
        if f"* {block}, extracted by the project" not in text:
            raise RunError(f"{cells}: {block} is not the extracted netlist")


def read_corners():
    with open(ROOT / CORNER_FILE, "rb") as handle:
        return {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}


# DECK RUNS

def run_deck(deck, corner, header, cells, init):
    folder = ROOT / "build" / "user" / corner / deck
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        old.unlink()
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").symlink_to(cells.resolve())
    (folder / ".spiceinit").symlink_to(init.resolve())
    source = ROOT / "tools" / "decks" / f"user_{deck}.sp"
    start = time.monotonic()
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(source)], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if result.returncode != 0:
        raise RunError(f"ngspice exited {result.returncode} on {deck} at {corner}")
    trouble = log_trouble(folder)
    if trouble:
        raise RunError(f"{deck} at {corner}: {trouble[0]}")
    (folder / "seconds").write_text(f"{seconds:.1f}\n")
    return folder, seconds


def check_pick(log):
    figures.check_pick(log)
    return int(read_scalars(log, ["ts_setting"])["ts_setting"])


# FIGURES

def recovery(folder):
    log = folder / "run.log"
    ts = check_pick(log)
    fixed = read_scalars(log, ["large_time", "probe_charge", "probe_count"])
    names = [f"probe_time_{k}" for k in range(1, int(fixed["probe_count"]) + 1)]
    values = read_scalars(log, names)
    times = [values[name] for name in names]
    runs = {name: read_wrdata(folder / f"recovery_{name}.dat", ["shout"])
            for name in ("quiet", "probes", "large", "both")}
    t_hit = fixed["large_time"]
    settle = um.baseline_recovery(runs["large"]["x"], runs["large"]["shout"],
                                  runs["quiet"]["x"], runs["quiet"]["shout"], t_hit, BASELINE_LIMIT)
    offsets = um.offset_at(runs["large"]["x"], runs["large"]["shout"], runs["quiet"]["x"],
                           runs["quiet"]["shout"], times, PROBE_SPAN)
    with_hit = um.probe_heights(runs["both"]["x"], runs["both"]["shout"], runs["large"]["x"],
                                runs["large"]["shout"], times, PULSE_WINDOW, PROBE_SPAN)
    alone = um.probe_heights(runs["probes"]["x"], runs["probes"]["shout"], runs["quiet"]["x"],
                             runs["quiet"]["shout"], times, PULSE_WINDOW, PROBE_SPAN)
    ratios = [a / b for a, b in zip(with_hit, alone)]
    gain = um.probe_recovery(times, ratios, t_hit, GAIN_LIMIT)
    large, _ = measure.pulse(runs["large"]["x"], runs["large"]["shout"], t_hit, PULSE_WINDOW)
    return {"ts": ts, "settle": settle, "gain": gain, "delays": [t - t_hit for t in times],
            "offsets": offsets, "ratios": ratios, "end": runs["large"]["x"][-1] - t_hit,
            "large_height": large,
            "probe_gain": alone[0] / fixed["probe_charge"] * 1e-12}


def buf(folder):
    log = folder / "run.log"
    ts = check_pick(log)
    count = int(read_scalars(log, ["hit_count"])["hit_count"])
    names = [f"hit_time_{k}" for k in range(1, count + 1)]
    names += [f"hit_charge_{k}" for k in range(1, count + 1)]
    values = read_scalars(log, names)
    charges, buf_heights, shout_heights, rest = [], [], [], []
    for k in range(1, count + 1):
        wave = read_wrdata(folder / f"buf_{k}.dat", ["buf", "shout"])
        t_hit = values[f"hit_time_{k}"]
        charges.append(values[f"hit_charge_{k}"])
        buf_heights.append(measure.pulse(wave["x"], wave["buf"], t_hit, PULSE_WINDOW)[0])
        shout_heights.append(measure.pulse(wave["x"], wave["shout"], t_hit, PULSE_WINDOW)[0])
        rest.append(float(np.interp(t_hit - 1e-9, wave["x"], wave["buf"])))
    top, inl = um.linear_range(charges, buf_heights, LINEAR_LIMIT_PERCENT)
    return {"ts": ts, "charges": charges, "buf": buf_heights, "shout": shout_heights,
            "top": top, "inl": dict(inl), "rest": float(np.mean(rest)),
            "full_inl": inl[-1][1]}


def psrr(folder):
    log = folder / "run.log"
    ts = check_pick(log)
    levels = read_scalars(log, ["shout_op_v", "shout_settled_v"])
    um.check_operating_point(levels["shout_op_v"], levels["shout_settled_v"], OP_LIMIT)
    data = read_wrdata_complex(folder / "psrr.dat", ["shout"])
    return {"ts": ts, "db": um.gain_db(data["x"], data["shout"], PSRR_FREQUENCIES),
            "shout_op": levels["shout_op_v"], "settled": levels["shout_settled_v"]}


def standby(folder):
    log = folder / "run.log"
    times = read_scalars(log, ["pe_fall", "run_end"])
    if times["run_end"] < STANDBY_WINDOW[1] or times["pe_fall"] >= STANDBY_WINDOW[0]:
        raise MeasureError("the standby window is not inside the run after PE falls")
    wave = read_wrdata(folder / "standby.dat", ["supply"])
    # the source's current flows into its positive node
    supply = -wave["supply"]
    settled = um.settled_current(wave["x"], supply, *STANDBY_WINDOW, SETTLE_TOLERANCE)
    dc = um.mean_current(wave["x"], supply, *DC_WINDOW)
    return {"settled": settled, "dc": dc}


FIGURES = {"recovery": recovery, "buf": buf, "psrr": psrr, "standby": standby}


# RECORD

def delay_label(seconds):
    seconds = round(seconds, 9)
    return f"{seconds * 1e3:g} ms" if seconds >= 1e-3 else f"{seconds * 1e6:g} us"


def record(results, seconds, corners, sharing="two runs at a time", waived=()):
    deck_of = {name: f"`tools/decks/user_{name}.sp`" for name in DECKS}
    text = ["# Datasheet figures outside the rows", "",
            "Generated by `tools/user_figures.py` (`make user-figures`); do not edit by hand.", "",
            "These figures go in the datasheet but have no row in the specification. Every run",
            "is a plain ngspice deck on the whole channel, with the cells and the kit header of",
            f"a `signoff sim` run of the {SOURCE_BENCH} bench at that corner, so bs_csa and",
            "bs_shaper are their extracted netlists and the other blocks their schematics. The",
            "decks follow the benches: pins through 1 kOhm with 5 ns edges, charge through a",
            "0.1 pF bench capacitor, the detector model on IN, BUF into 20 pF, and TS picked at",
            "27 C from the tester's reading. Mismatch is off (no samples).", "",
            "| Corner | Process | Supply | Temperature | Resistors and capacitors |",
            "|---|---|---|---|---|"]
    for name in CORNERS:
        entry = corners[name]
        text.append(f"| {name} | {entry['process']} | {entry['vdd']:g} V | {entry['temp']:g} C | "
                    f"{entry.get('res', 'typical')} |")

    # recovery
    text += ["", "## Recovery after a 100-MIP hit", "",
             f"Deck {deck_of['recovery']}. After PE and FS, a 100-MIP hit comes at 40 us and",
             "1-MIP probes follow it. Four runs from power-enable share the times: quiet, the",
             "probes alone, the 100-MIP hit alone, and both. The baseline is the run with the",
             "hit against the quiet run, and is back when it stays within 1 mV. Each probe is",
             "read on the run with both, less the run with the hit alone, against the same",
             "probe in the run of the probes alone, less the quiet run. The gain is back from",
             "the earliest probe on which it and every later probe read within 2%. Between",
             "hits the step may grow to 200 ns, which reads a 1-MIP peak 0.3% high at tt",
             "against the 20 ns of the benches, alike in the runs that are compared.", "",
             "| Corner | TS | 100-MIP peak (mV) | 1-MIP gain alone (mV/fC) | Baseline within 1 mV after | 1-MIP gain within 2% from the probe at |",
             "|---|---|---|---|---|---|"]
    detail = {}
    for corner in DECKS["recovery"]:
        result = results[("recovery", corner)]
        settle = (f"{result['settle'] * 1e3:.2f} ms" if result["settle"] is not None
                  else f"not within the {result['end'] * 1e3:.2f} ms of the run")
        gain = result["gain"]
        if gain is None:
            gain_text = "no probe (the last is still off)"
        elif math.isclose(gain, result["delays"][0]):
            gain_text = f"{delay_label(gain)}, the first probe"
        else:
            gain_text = delay_label(gain)
        text.append(f"| {corner} | {result['ts']} | {result['large_height'] * 1e3:.1f} | "
                    f"{result['probe_gain']:.3f} | {settle} | {gain_text} |")
        detail[corner] = result
    text += ["", "Baseline offset before each probe and the probe's gain against the same probe",
             "with no prior hit:", "",
             "| Delay | " + " | ".join(f"{c} offset (mV) | {c} gain error (%)" for c in detail) + " |",
             "|---|" + "---|---|" * len(detail)]
    delays = detail[DECKS["recovery"][0]]["delays"]
    for index, delay in enumerate(delays):
        cells = []
        for result in detail.values():
            # rounded first, so a zero never prints with a sign of its own
            cells.append(f"{round(result['offsets'][index] * 1e3, 3) + 0.0:+.3f}")
            cells.append(f"{round((result['ratios'][index] - 1) * 100, 2) + 0.0:+.2f}")
        text.append(f"| {delay_label(delay)} | " + " | ".join(cells) + " |")

    # buf
    text += ["", "## Linear range at BUF", "",
             f"Deck {deck_of['buf']}. One run a charge from power-enable, the hit at 40 us,",
             "BUF into 20 pF. For each charge of the sweep a least-squares line is fitted",
             "through the BUF peaks from 1 MIP up to that charge, and its largest residue is",
             "taken in % of the largest of those peaks. The range is the largest charge before",
             "the first one whose residue exceeds 1%. The residue is checked only at the swept",
             "charges.", "",
             "| Corner | TS | BUF at rest (V) | Linear to 1% FS up to | Residue there (%) | Residue at the next charge (%) | Residue, 1 to 100 MIPs (%) |",
             "|---|---|---|---|---|---|---|"]
    for corner in DECKS["buf"]:
        result = results[("buf", corner)]
        top = result["top"]
        order = sorted(result["inl"])
        following = [charge for charge in order if charge > top]
        next_text = (f"{result['inl'][following[0]]:.2f} at {following[0] / MIP:g} MIPs"
                     if following else "none swept")
        text.append(f"| {corner} | {result['ts']} | {result['rest']:.3f} | {top / MIP:g} MIPs "
                    f"({top * 1e15:.1f} fC) | {result['inl'][top]:.2f} | {next_text} | "
                    f"{result['full_inl']:.2f} |")
    first = results[("buf", DECKS["buf"][0])]
    text += ["", "BUF peak against charge, with SHOUT for comparison:", "",
             "| Charge (MIPs) | Charge (fC) | " +
             " | ".join(f"{c} BUF (mV) | {c} SHOUT (mV)" for c in DECKS["buf"]) + " |",
             "|---|---|" + "---|---|" * len(DECKS["buf"])]
    for index, charge in enumerate(first["charges"]):
        cells = []
        for corner in DECKS["buf"]:
            result = results[("buf", corner)]
            if not math.isclose(result["charges"][index], charge, rel_tol=1e-9):
                raise MeasureError("the corners did not sweep the same charges")
            cells += [f"{result['buf'][index] * 1e3:.2f}", f"{result['shout'][index] * 1e3:.2f}"]
        text.append(f"| {charge / MIP:g} | {charge * 1e15:.2f} | " + " | ".join(cells) + " |")

    # psrr
    text += ["", "## Supply ripple at SHOUT", "",
             f"Deck {deck_of['psrr']}. Small-signal gain from VDD to SHOUT, in dB, at the",
             "operating point with PE high and FS low. Only VDD carries the ripple, and the",
             "tester's pins hold their levels. The operating point must agree within 2 mV with",
             "SHOUT at 40 us of a transient from power-enable.", "",
             "| Corner | TS | SHOUT (V) | " + " | ".join(f"{f / 1e3:g} kHz" if f < 1e6 else f"{f / 1e6:g} MHz"
                                                  for f in PSRR_FREQUENCIES) + " |",
             "|---|---|---|" + "---|" * len(PSRR_FREQUENCIES)]
    for corner in DECKS["psrr"]:
        result = results[("psrr", corner)]
        text.append(f"| {corner} | {result['ts']} | {result['shout_op']:.4f} | " +
                    " | ".join(f"{value:.1f}" for value in result["db"]) + " |")

    # standby
    text += ["", "## Supply current with PE low", "",
             f"Deck {deck_of['standby']}. PE low, FS high, TE and TS low, ICAL through 1 kOhm",
             "to VSS. The channel wakes and runs first, and the tester raises FS at 40 us and",
             "drops PE at 41 us. The current is the mean of the last half of 1.04 to 2.04 ms,",
             "which must be within 1% of the first half. The current from the operating point",
             "with PE low (the power bench's reading, 0.2 to 0.9 us) is given for comparison.", "",
             "| Corner | Settled (nA) | From the operating point (nA) |", "|---|---|---|"]
    for corner in DECKS["standby"]:
        result = results[("standby", corner)]
        text.append(f"| {corner} | {result['settled'] * 1e9:.2f} | {result['dc'] * 1e9:.2f} |")

    # run times
    text += ["", "## Runs", "",
             "The cells and the kit header of each corner come from",
             f"`signoff sim {CONFIG} {SOURCE_BENCH} --corner CORNER --samples 0 -j 2 --out build/user/CORNER`,",
             "and the script stops unless they hold the extracted bs_csa and bs_shaper and the",
             "corner's supply and temperature. Each deck runs with `ngspice -b` in",
             "`build/user/CORNER/DECK/`, which keeps its log and waveforms. Wall time of each",
             f"ngspice run, one thread, {sharing} on this machine:", "",
             "| Deck | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for deck, corners_of in DECKS.items():
        cells = [f"{seconds[(deck, c)]:.0f} s" if (deck, c) in seconds
                 else "waived, no time" if (deck, c) in [w[:2] for w in waived] else "not run"
                 for c in CORNERS]
        text.append(f"| {deck_of[deck]} | " + " | ".join(cells) + " |")
    if waived:
        text += ["", "## Waived", "",
                 "These runs ended with trouble in their log, which stops the script; their",
                 "figures above are read from them all the same, by `--reuse --waive`:", ""]
        text += [f"- {deck} at {corner}: the log says \"{trouble}\". {reason}"
                 for deck, corner, trouble, reason in waived]
    return "\n".join(text) + "\n"


def log_trouble(folder):
    """The lines of a run's log that stop the script, or [] for a clean run."""
    return [line.strip() for line in (folder / "run.log").read_text(errors="replace").splitlines()
            if LOG_TROUBLE.search(line)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--reuse", action="store_true",
                        help="read the runs already in build/user instead of running them")
    parser.add_argument("--waive", action="append", default=[], metavar="DECK:CORNER",
                        help="with --reuse, accept this run although its log holds trouble")
    parser.add_argument("--reason", default="", help="why the waived runs are accepted")
    parser.add_argument("--sharing", default=None,
                        help="how many runs shared the machine, for the record's run times")
    parser.add_argument("--out", default=str(ROOT / "doc" / "user_figures.md"))
    args = parser.parse_args(argv)
    if args.waive and not (args.reuse and args.reason):
        parser.error("--waive needs --reuse and a --reason")
    waive = {tuple(item.split(":", 1)) for item in args.waive}
    waived = []
    corners = read_corners()
    tasks = [(deck, corner) for deck, names in DECKS.items() for corner in names]
    seconds = {}
    try:
        if args.reuse:
            unknown = waive - set(tasks)
            if unknown:
                raise RunError(f"no such run to waive: {sorted(unknown)}")
            for deck, corner in tasks:
                folder = ROOT / "build" / "user" / corner / deck
                path = folder / "seconds"
                if (deck, corner) in waive:
                    trouble = log_trouble(folder)
                    if not trouble:
                        raise RunError(f"{deck} at {corner} has no trouble in its log to waive")
                    waived.append((deck, corner, trouble[0], args.reason))
                elif not path.is_file():
                    raise RunError(f"no finished run of {deck} at {corner} to reuse")
                else:
                    seconds[(deck, corner)] = float(path.read_text())
        else:
            with ThreadPoolExecutor(max_workers=args.jobs) as pool:
                folders = dict(zip(CORNERS, pool.map(corner_folder, CORNERS)))
            setups = {}
            for corner, out in folders.items():
                run_sp, cells, init = source_run(out, corner)
                check_extracted(cells)
                setups[corner] = (kit_header(run_sp.read_text(), corner, corners), cells, init)

            def one(task):
                deck, corner = task
                _, spent = run_deck(deck, corner, *setups[corner])
                print(f"{deck} at {corner}: {spent:.0f} s", flush=True)
                return task, spent

            # the longest runs first
            with ThreadPoolExecutor(max_workers=args.jobs) as pool:
                seconds = dict(pool.map(one, tasks))
        results = {(deck, corner): FIGURES[deck](ROOT / "build" / "user" / corner / deck)
                   for deck, corner in tasks}
    except (RunError, MeasureError, OSError) as error:
        print(f"user_figures: {error}", file=sys.stderr)
        return 1
    sharing = args.sharing or f"{args.jobs} runs at a time"
    Path(args.out).write_text(record(results, seconds, corners, sharing, waived))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
