"""Prints the figures of one bench run from the files its deck left in SIGNOFF_DIR."""
import os
import sys
from pathlib import Path

import numpy as np

from bugle import measure
from bugle import noise as bugle_noise
from bugle.waves import MeasureError, read_scalars, read_wrdata, read_wrdata_complex

PULSE_WINDOW = 6e-6
FS_EDGE_LEAD = 20e-9  # the FS edge starts 2.5 ns before its mid-point
FS_KICK = 100e-9  # the charge of the FS switches has left the references by then


def hits(log, count):
    names = [f"hit_time_{k}" for k in range(1, count + 1)]
    names += [f"hit_charge_{k}" for k in range(1, count + 1)]
    values = read_scalars(log, names)
    return [(values[f"hit_time_{k}"], values[f"hit_charge_{k}"]) for k in range(1, count + 1)]


def pulse_lines(wave, schedule):
    lines = []
    for t_hit, charge in schedule:
        height, peaking = measure.pulse(wave["x"], wave["shout"], t_hit, PULSE_WINDOW)
        lines.append(("gain_mv_fc", measure.gain_mv_fc(height, charge)))
        lines.append(("peaking_us", peaking * 1e6))
    return lines


def chain(folder, log):
    return pulse_lines(read_wrdata(folder / "chain.dat", ["shout"]), hits(log, 1))


def pulse(folder, log):
    return pulse_lines(read_wrdata(folder / "pulse.dat", ["shout"]), hits(log, 3))


def linearity(folder, log):
    count = int(read_scalars(log, ["hit_count"])["hit_count"])
    heights, charges = [], []
    for index, (t_hit, charge) in enumerate(hits(log, count), start=1):
        wave = read_wrdata(folder / f"linearity_{index}.dat", ["shout"])
        height, _ = measure.pulse(wave["x"], wave["shout"], t_hit, PULSE_WINDOW)
        heights.append(height)
        charges.append(charge)
    lines = [("inl_pct", measure.inl_percent(charges, heights))]
    lines.append(("full_scale_mv", max(heights) * 1e3))
    return lines


def noise(folder, log):
    (t_hit, charge), = hits(log, 1)
    wave = read_wrdata(folder / "noise.dat", ["shout"])
    height, _ = measure.pulse(wave["x"], wave["shout"], t_hit, PULSE_WINDOW)
    rms = read_scalars(log, ["onoise_total"])["onoise_total"]
    lines = [("enc_e", measure.enc_electrons(rms, height, charge)),
             ("gain_mv_fc", measure.gain_mv_fc(height, charge))]

    total, devices = bugle_noise.read_totals(folder / "noise_devices.txt")
    if abs(total / rms - 1) > 1e-5:
        raise MeasureError("the device listing and the log disagree on onoise_total")
    bands = bugle_noise.band_powers(*bugle_noise.read_spectrum(folder / "noise_spectrum.dat"))
    bugle_noise.check_sum(bands, total, "bands")
    blocks = bugle_noise.block_powers(devices)
    bugle_noise.check_sum(blocks, total, "blocks")

    def enc(power):
        return measure.enc_electrons(np.sqrt(power), height, charge)

    lines += [(f"enc_band_{name}_e", enc(bands[name])) for name in bugle_noise.BANDS]
    lines += [(f"enc_block_{name}_e", enc(blocks[name])) for name in sorted(blocks)]
    lines += [(f"enc_device_{name}_e", enc(value ** 2))
              for name, value in bugle_noise.largest(devices, 5)]
    return lines


def wakeup(folder, log):
    count = int(read_scalars(log, ["hit_count"])["hit_count"])
    fixed = read_scalars(log, ["pe_time", "fs_fall", "shout_final", "vref_sh_final",
                               "vref_csa_final", "steady_hit_time", "steady_hit_charge"])
    quiet = read_wrdata(folder / "wakeup_quiet.dat", ["shout", "vref_sh", "vref_csa"])
    steady = read_wrdata(folder / "wakeup_steady.dat", ["shout"])
    reference, _ = measure.pulse(steady["x"], steady["shout"], fixed["steady_hit_time"],
                                 PULSE_WINDOW)
    times, ratios = [], []
    for index, (t_hit, _) in enumerate(hits(log, count), start=1):
        wave = read_wrdata(folder / f"wakeup_{index}.dat", ["shout"])
        if not np.allclose(wave["x"], quiet["x"]):
            raise MeasureError(f"wakeup_{index}.dat is not on the time grid of the quiet run")
        # the hit alone: the quiet run is subtracted, and its level before the hit restored
        level = np.interp(t_hit - 1e-9, quiet["x"], quiet["shout"])
        alone = wave["shout"] - quiet["shout"] + level
        height, _ = measure.pulse(wave["x"], alone, t_hit, PULSE_WINDOW)
        times.append(t_hit)
        ratios.append(height / reference)
    base = measure.baseline_settle(quiet["x"], quiet["shout"], fixed["shout_final"],
                                   fixed["pe_time"], 1e-3)
    gain = measure.gain_settle(times, ratios, fixed["pe_time"], 0.02)
    lines = []
    end = quiet["x"][-1] - fixed["pe_time"]
    if gain is None or base is None:
        # not settled within the run: the figure is the end of the run, and it says so
        lines.append(("wake_settled", 0))
        gain = end if gain is None else gain
        base = end if base is None else base
    lines.append(("wake_us", max(base, gain) * 1e6))
    lines.append(("baseline_settle_us", base * 1e6))
    lines.append(("gain_settle_us", gain * 1e6))
    lines.append(("worst_late_gain_error_pct", float(np.max(np.abs(np.array(ratios[-3:]) - 1))) * 100))
    return lines + reference_errors(quiet, fixed)


def baseline(folder, log):
    fixed = read_scalars(log, ["pe_time", "fs_fall", "shout_final", "vref_sh_final",
                               "vref_csa_final"])
    quiet = read_wrdata(folder / "baseline_quiet.dat", ["shout", "vref_sh", "vref_csa"])
    if quiet["x"][-1] < fixed["fs_fall"]:
        raise MeasureError("the quiet run ends before FS falls")
    settle = measure.baseline_settle(quiet["x"], quiet["shout"], fixed["shout_final"],
                                     fixed["pe_time"], 1e-3)
    lines = []
    if settle is None:
        # still off at the end of the run: the figure is the end of the run, and it says so
        lines.append(("baseline_settled", 0))
        settle = quiet["x"][-1] - fixed["pe_time"]
    lines.append(("baseline_settle_us", settle * 1e6))
    lines.append(("late_baseline_error_mv",
                  abs(quiet["shout"][-1] - fixed["shout_final"]) * 1e3))
    return lines + reference_errors(quiet, fixed)


def reference_errors(quiet, fixed):
    """Signed errors of the references against their final values at the FS release."""
    # held: the last sample before the FS edge starts; released: once the switch kick
    # of the edge has passed
    t = quiet["x"]
    held = t < fixed["fs_fall"] - FS_EDGE_LEAD
    released = t >= fixed["fs_fall"] + FS_KICK
    if not np.any(held) or not np.any(released):
        raise MeasureError("the quiet run does not span the FS release")
    at_held = int(np.nonzero(held)[0][-1])
    at_released = int(np.argmax(released))
    lines = []
    for name in ("vref_sh", "vref_csa"):
        error = (quiet[name] - fixed[f"{name}_final"]) * 1e3
        lines.append((f"{name}_held_error_mv", float(error[at_held])))
        lines.append((f"{name}_released_error_mv", float(error[at_released])))
    return lines


def startup(folder, log):
    times = read_scalars(log, ["pe_time", "fs_fall"])
    wave = read_wrdata(folder / "startup.dat", ["unit_p", "unit_n"])
    # settling is judged up to the FS fall, against the end of the run; the step that
    # the release itself makes is printed apart
    # the FS edge starts 2.5 ns before its mid-point, and its charge is no part of start-up
    before = wave["x"] < times["fs_fall"] - 20e-9
    after = wave["x"] > times["fs_fall"] + 8e-6
    lines = []
    settle = []
    for name in ("unit_p", "unit_n"):
        current = np.abs(wave[name])
        final = current[-1]
        try:
            settle.append(measure.settle_time(wave["x"][before], current[before],
                                              times["pe_time"], 0.01, final=final))
        except MeasureError:
            # still moving at the release: read on, past the FS fall
            settle.append(measure.settle_time(wave["x"], current, times["pe_time"], 0.01))
        lines.append((f"{name}_ua", final * 1e6))
        lines.append((f"{name}_late_error_pct",
                      float(np.max(np.abs(current[after] / final - 1))) * 100))
    return [("settle_us", max(settle) * 1e6)] + lines


def inject(folder, log):
    names = ["bench_10_time", "bench_1_time", "test_first_time", "test_last_time", "test_1_time"]
    times = read_scalars(log, names)
    wave = read_wrdata(folder / "inject.dat", ["buf"])

    def height(name):
        return measure.pulse(wave["x"], wave["buf"], times[name], PULSE_WINDOW)[0]

    bench_10, bench_1 = height("bench_10_time"), height("bench_1_time")
    lines = []
    for name, bench in (("test_first_time", bench_10), ("test_last_time", bench_10),
                        ("test_1_time", bench_1)):
        lines.append(("error_pct", abs(height(name) / bench - 1) * 100))
    lines.append(("signed_error_10_pct", (height("test_last_time") / bench_10 - 1) * 100))
    lines.append(("signed_error_1_pct", (height("test_1_time") / bench_1 - 1) * 100))
    return lines


def charge(folder, log):
    (t_hit, hit_charge), = hits(log, 1)
    gains = {}
    for strip in ("0p", "10p", "20p"):
        wave = read_wrdata(folder / f"charge_{strip}.dat", ["shout"])
        height, _ = measure.pulse(wave["x"], wave["shout"], t_hit, PULSE_WINDOW)
        gains[strip] = measure.gain_mv_fc(height, hit_charge)
    lines = [(f"gain_{strip}_mv_fc", gain) for strip, gain in gains.items()]
    # charge left on the strip, against the same hit with no strip bonded
    lines += [(f"loss_{strip}_pct", (1 - gains[strip] / gains["0p"]) * 100)
              for strip in ("10p", "20p")]
    return lines


def power(folder, log):
    window = read_scalars(log, ["from_time", "to_time", "supply"])
    wave = read_wrdata(folder / "power.dat", ["supply_current"])
    inside = (wave["x"] >= window["from_time"]) & (wave["x"] <= window["to_time"])
    if np.count_nonzero(inside) < 3:
        raise MeasureError("no samples in the power window")
    current = np.trapezoid(np.abs(wave["supply_current"][inside]), wave["x"][inside])
    current /= wave["x"][inside][-1] - wave["x"][inside][0]
    return [("power_mw", current * window["supply"] * 1e3), ("supply_ua", current * 1e6)]


def stability(folder, log):
    lines = []
    for name, label in (("csa_20p", "csa_pm_deg"), ("csa_10p", "csa_pm_deg"),
                        ("csa_1p", "csa_pm_small_deg"), ("csa_0p", "csa_pm_small_deg")):
        data = read_wrdata_complex(folder / f"{name}.dat", ["drive"])
        # the bench drives IN with 1 A of AC current, so the driver output is the
        # transimpedance
        ideal = measure.ideal_transimpedance(data["x"], data["drive"], 20e3)
        # the phase is read from a decade above the fit, where the fit itself no longer
        # sets it
        crossing, margin = measure.phase_margin(data["x"], data["drive"], ideal, 200e3)
        lines += [(label, margin), (label.replace("pm_", "unity_").replace("_deg", "_mhz"),
                                    crossing / 1e6)]
    data = read_wrdata_complex(folder / "shaper.dat", ["shout", "csa_out"])
    closed = data["shout"] / data["csa_out"]
    ideal = measure.ideal_shaper(data["x"], closed, 10e3, 30e3)
    crossing, margin = measure.phase_margin(data["x"], closed, ideal, 300e3)
    lines += [("shaper_pm_deg", margin), ("shaper_unity_mhz", crossing / 1e6)]
    return lines + no_strip(folder, log)


def csa_alone(folder, log):
    """Phase margin of the CSA loop on a 10 pF strip, with the shaper's input network as load."""
    data = read_wrdata_complex(folder / "csa_alone.dat", ["drive"])
    ideal = measure.ideal_transimpedance(data["x"], data["drive"], 20e3)
    crossing, margin = measure.phase_margin(data["x"], data["drive"], ideal, 200e3)
    return [("csa_pm_deg", margin), ("csa_unity_mhz", crossing / 1e6)]


def shaper_alone(folder, log):
    """Phase margin of the shaper loop driven from an ideal source, loaded by the buffer."""
    data = read_wrdata_complex(folder / "shaper_alone.dat", ["shout", "csa_out"])
    closed = data["shout"] / data["csa_out"]
    ideal = measure.ideal_shaper(data["x"], closed, 10e3, 30e3)
    crossing, margin = measure.phase_margin(data["x"], closed, ideal, 300e3)
    return [("shaper_pm_deg", margin), ("shaper_unity_mhz", crossing / 1e6)]


def no_strip(folder, log):
    t_inject = read_scalars(log, ["inject_time"])["inject_time"]
    heights = {}
    for strip in ("10p", "0p"):
        wave = read_wrdata(folder / f"inject_{strip}.dat", ["buf"])
        heights[strip] = measure.pulse(wave["x"], wave["buf"], t_inject, PULSE_WINDOW)[0]
    ratio = heights["0p"] / heights["10p"]
    return [("no_strip_error_pct", abs(ratio - 1) * 100),
            ("no_strip_signed_pct", (ratio - 1) * 100)]


def imbalance(folder, log):
    values = read_scalars(log, ["shout_v", "mirror_in_v", "replica_drop_v", "replica_current_a",
                                "demagnification"])
    if not np.all(np.isfinite(list(values.values()))):
        raise MeasureError("the imbalance bench printed values that are not numbers")
    if values["replica_drop_v"] <= 0 or values["replica_current_a"] <= 0:
        raise MeasureError("the Rp replica must carry current in the direction of its drop")
    if values["demagnification"] < 1:
        raise MeasureError(f"a demagnification of {values['demagnification']:g} is not a ratio")
    rp = values["replica_drop_v"] / values["replica_current_a"]
    # at DC C1 blocks, so the loop sets SHOUT where the Rp current, divided by the output
    # mirror, takes up the current that the standing currents leave at X
    left = (values["mirror_in_v"] - values["shout_v"]) / (values["demagnification"] * rp)
    return [("x_imbalance_na", left * 1e9), ("rp_kohm", rp * 1e-3),
            ("baseline_offset_mv", (values["shout_v"] - values["mirror_in_v"]) * 1e3)]


# benches whose deck picks TS from the tester's reading
PICKED = {"chain", "pulse", "linearity", "noise", "wakeup", "baseline", "inject", "stability",
          "charge"}


def check_pick(log):
    """The reading must come from a real pulse, not from the end of its window."""
    reading = read_scalars(log, ["ts_reading_us"])["ts_reading_us"]
    if not 0.5 < reading < 5.5:
        raise MeasureError(f"the TS reading of {reading:g} us is not a pulse peak")


BENCHES = {name: globals()[name] for name in
           ("chain", "pulse", "linearity", "noise", "wakeup", "baseline", "startup", "inject",
            "power", "stability", "imbalance", "charge", "csa_alone", "shaper_alone")}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m bugle.figures {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("figures: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        if argv[0] in PICKED:
            check_pick(folder / "run.log")
        lines = BENCHES[argv[0]](folder, folder / "run.log")
    except MeasureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
