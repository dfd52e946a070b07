"""The model bench: block simulations at one corner, the model built from them, and both compared.

Run by signoff as a command bench, from the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_TEMP set.
"""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from bugle import measure, model
from bugle import noise as bugle_noise
from bugle.waves import MeasureError, read_assignments, read_scalars, read_wrdata, read_wrdata_complex

DECK = Path("benches/model.sp")
STRIPS_PF = (1, 5, 10, 20)
REFERENCE_PF = 10
LINEARITY_CHARGES = np.array([1, 2, 5, 10, 20, 40, 70, 100]) * measure.MIP
WIDE_PF = 20
BENCH_CAP = 0.1e-12  # cq of the deck
PULSE_WINDOW = 8e-6

# Nets of the drawn capacitors, inside their cells
CAPACITORS = {
    "cf": ("bs_csa", "in", "drive"),
    "c1": ("bs_shaper", "input", "x"),
    "c2": ("bs_shaper", "x", "shout"),
    "c1_ts": ("bs_shaper", "input", "c1_ts"),
    "c2_ts": ("bs_shaper", "shout", "c2_ts"),
}
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Nets of the CSA's input stage, whose devices act in series at its input. A device on IN
# other than the input transistor is a current into IN.
INPUT_DEVICE = "xpair_in"
INPUT_STAGE_NETS = {"in", "tail", "reference", "reference_1", "fold_out", "fold_mirror",
                    "sink_out_foot", "sink_mirror_foot", "mirror", "head_out", "head_mirror",
                    "load_out_top", "load_mirror_top", "stage1", "comp_mid", "drive", "shift",
                    "shift_foot"}
OUTPUT_NETS = {"drive", "csa_out", "vss"}

# Bands of the small-signal fits, Hz
CF_BAND = (1e3, 5e3)
LOOP_BAND = (20e3, 300e3)
R2_PASSES = 4
RF_BAND = (10, 30)
SERIES_BAND = (20e3, 200e3)
R2_BAND = (50, 200)
OTA_PLATEAU = (10, 40)
OTA_BAND = (10e3, 600e3)
X_BAND = (30e3, 300e3)
BUFFER_BAND = (10e3, 1e6)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


# NETLIST

def subcircuit(text, name):
    """Lines of one .subckt, continuation lines joined and comments dropped."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside:
            lines.append(line)
    raise MeasureError(f"the netlist has no complete subcircuit {name}")


def capacitor_parts(text):
    """For each capacitor of CAPACITORS: its MIM sizes (w, l) and the wiring capacitance in F."""
    parts = {}
    for key, (cell, net_a, net_b) in CAPACITORS.items():
        pair = {net_a, net_b}
        mims, wiring = [], 0.0
        for line in subcircuit(text, cell):
            words = line.split()
            name = words[0].lower()
            if name.startswith("x") and MIM in words:
                nodes = words[1:words.index(MIM)]
                if len(nodes) != 2:
                    raise MeasureError(f"unreadable MIM line '{line}'")
                if set(nodes) == pair:
                    sizes = dict(re.findall(r"(\w+)=([0-9.eE+-]+)", line))
                    try:
                        mims.append((float(sizes["w"]), float(sizes["l"])))
                    except (KeyError, ValueError) as error:
                        raise MeasureError(f"MIM without w and l: '{line}'") from error
            elif name.startswith("c") and len(words) >= 4 and set(words[1:3]) == pair:
                try:
                    wiring += float(words[3])
                except ValueError as error:
                    raise MeasureError(f"unreadable capacitor line '{line}'") from error
        if not mims:
            raise MeasureError(f"no MIM between {net_a} and {net_b} in {cell}")
        parts[key] = {"mims": mims, "wiring": wiring}
    return parts


def capacitor_deck(sizes):
    lines = ["bugle-strip model: MIM capacitance of each size at the corner",
             ".include header.spice"]
    for index, (width, length) in enumerate(sizes):
        lines += [f"vk{index} t{index} 0 dc 0 ac 1",
                  f"xk{index} t{index} 0 {MIM} w={width} l={length}"]
    lines += [".control", "ac lin 1 1meg 1meg"]
    for index in range(len(sizes)):
        lines += [f"let c{index} = -imag(i(vk{index})) / (2 * pi * 1e6)",
                  f'echo "mim_{index} = $&c{index}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# RUNS

def run_ngspice(folder, deck, log):
    with open(folder / log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT, timeout=3600)
    text = (folder / log).read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE):
        raise MeasureError(f"ngspice failed on {deck}; see {folder / log}")
    return folder / log


def prepare(folder, root):
    for variable, name in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        source = Path(os.environ[variable])
        if not source.is_file():
            raise MeasureError(f"{variable} names no file")
        if source.resolve() != (folder / name).resolve():
            shutil.copyfile(source, folder / name)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=root))


def capacitors(folder):
    parts = capacitor_parts((folder / "cells.spice").read_text())
    sizes = sorted({size for part in parts.values() for size in part["mims"]})
    (folder / "caps.sp").write_text(capacitor_deck(sizes))
    log = run_ngspice(folder, "caps.sp", "caps.log")
    values = read_scalars(log, [f"mim_{k}" for k in range(len(sizes))])
    unit = {size: values[f"mim_{k}"] for k, size in enumerate(sizes)}
    if any(value <= 0 for value in unit.values()):
        raise MeasureError("a MIM reads no capacitance")
    return {key: sum(unit[size] for size in part["mims"]) + part["wiring"]
            for key, part in parts.items()}


# SMALL-SIGNAL PARAMETERS

def _band(f, band):
    inside = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two AC points between {band[0]:g} and {band[1]:g} Hz")
    return inside


def first_order(f, values, band):
    """g0 and the pole (Hz) of g0 / (1 + j f/fp), fitted to values in band through 1/g."""
    inside = _band(f, band)
    inverse = 1 / values[inside]
    reciprocal = float(np.mean(inverse.real))
    slope = float(np.sum(inverse.imag * f[inside]) / np.sum(f[inside] ** 2))
    if reciprocal <= 0 or slope <= 0:
        raise MeasureError("the response does not fall like one pole in the fit band")
    return 1 / reciprocal, reciprocal / slope


def transimpedance(ac):
    """drive over the charge current into IN; V(qstep) = 1 V drives 0.1 pF."""
    s = 2j * np.pi * ac["x"]
    return ac["drive"] / (s * BENCH_CAP * (1 - ac["in"]))


def integrator_unity(f, loop, band):
    """Unity frequency (Hz) of a loop gain that falls as f_u / (j f) in band, from Im(1/T)."""
    inside = _band(f, band)
    reciprocal = 1 / loop[inside]
    unity = float(np.sum(f[inside] ** 2) / np.sum(f[inside] * reciprocal.imag))
    if unity <= 0:
        raise MeasureError("the loop gain does not fall like an integrator in its band")
    return unity


def parameters(ac, ac_wide, caps, ts, cd, cd_wide):
    """Channel parameters from the AC runs at strips cd and cd_wide."""
    f = ac["x"]
    s = 2j * np.pi * f
    drive, node, x, shout, buf = ac["drive"], ac["input"], ac["summing"], ac["shout"], ac["buf"]
    c1 = caps["c1"] + (caps["c1_ts"] if ts else 0.0)
    c2 = caps["c2"] + (caps["c2_ts"] if ts else 0.0)

    # CSA: its closed loop's admittance on two strips,
    #   -1/Z = (s Cf + G)(1 + k + s/wt) = G(1 + k) + s (Cf (1 + k) + G/wt) + s^2 Cf/wt,
    # with k = (Cd + c_input + Cf)/(A0 Cf), the charge left on the strip, and wt = beta w_u.
    # Cf k moves with the strip by 1/A0, and wt falls with it, which gives c_input.
    terms = {}
    for strip, data in ((cd, ac), (cd_wide, ac_wide)):
        admittance = -1 / transimpedance(data)
        omega = 2 * np.pi * data["x"]
        real = float(np.mean(admittance[_band(f, RF_BAND)].real))
        inside = _band(f, LOOP_BAND)
        drop = real - admittance[inside].real
        lag = float(np.sum(drop * omega[inside] ** 2) / np.sum(omega[inside] ** 4))  # Cf/wt
        inside = _band(f, CF_BAND)
        capacitance = float(np.mean(admittance[inside].imag / omega[inside]))
        if lag <= 0 or capacitance <= 0:
            raise MeasureError("the CSA's closed loop does not look like a charge amplifier")
        terms[strip] = (real, lag, capacitance - real * lag / capacitance)
    ratio = terms[cd_wide][1] / terms[cd][1]
    shift = terms[cd_wide][2] - terms[cd][2]
    if ratio <= 1 or shift == 0:
        raise MeasureError("the CSA's loop does not move with the strip")
    around = (cd_wide - ratio * cd) / (ratio - 1)  # c_input + cf
    a0 = (cd_wide - cd) / shift
    cf = terms[cd][2] - (cd + around) / a0
    c_input = float(around - cf)
    kept = (cd + around) / (a0 * cf)
    conductance = terms[cd][0] / (1 + kept)
    csa_unity = cf / terms[cd][1] * (cd + around) / cf / (2 * np.pi)

    # shaper: series resistance to C1, R2, and the OTA's lag
    inside = _band(f, SERIES_BAND)
    r_series = float(np.mean(((drive - node) / (s * c1 * (node - x)))[inside].real))
    if min(cf, c_input, conductance, r_series) <= 0:
        raise MeasureError("a small-signal parameter came out negative")

    # OTA from X to SHOUT
    gain = -shout / x
    ota_gain = float(np.mean(np.abs(gain[_band(f, OTA_PLATEAU)])))
    ota_unity = integrator_unity(f, gain, OTA_BAND)

    # R2 from the closed loop at low frequency, where it is s C1 R2 less the OTA's error,
    # and the admittance that the current balance leaves at X, which that error holds
    closed = -shout / drive
    low = _band(f, R2_BAND)
    r2 = float(np.mean((closed / (s * c1))[low].real))
    for _ in range(R2_PASSES):
        admittance = ((node - x) * s * c1 + (shout - x) * (1 / r2 + s * c2)) / x
        inside = _band(f, X_BAND)
        x_conductance = float(np.mean(admittance[inside].real))
        x_capacitance = float(np.mean((admittance[inside] / s[inside]).real))
        trial = model.Channel(cf=cf, c_input=c_input, rf_conductance=conductance, a0=a0,
                              csa_unity=csa_unity, r_series=r_series, c1=c1, r2=r2, c2=c2,
                              ota_gain=ota_gain, ota_unity=ota_unity,
                              x_conductance=x_conductance, x_capacitance=x_capacitance)
        predicted = model.response(*model.shaper(trial), f[low])
        r2 *= float(np.mean((closed[low] / predicted).real))
    if r2 <= 0:
        raise MeasureError("R2 came out negative")

    buffer_gain, buffer_pole = first_order(f, buf / shout, BUFFER_BAND)
    return model.Channel(cf=cf, c_input=c_input, rf_conductance=conductance, a0=a0,
                         csa_unity=csa_unity, r_series=r_series, c1=c1, r2=r2, c2=c2,
                         ota_gain=ota_gain, ota_unity=ota_unity, x_conductance=x_conductance,
                         x_capacitance=x_capacitance, buffer_gain=buffer_gain,
                         buffer_lag=1 / (2 * np.pi * buffer_pole))


# NOISE

def csa_nets(text):
    """Nets of every instance of the CSA, by lower-case instance name."""
    nets = {}
    for line in subcircuit(text, "bs_csa"):
        words = line.split()
        if words[0].lower().startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word][:-1]
            nets[words[0].lower()] = set(nodes)
    return nets


def noise_group(device, nets):
    """The model term of a device: parallel at IN, series at the CSA input, or fixed.

    The CSA's bias network and its output resistor act from outside the input stage, so
    they go with the fixed sources, whose power at SHOUT the model holds at its 10 pF value.
    """
    path = bugle_noise.instance_path(device)
    block = bugle_noise.block_of(path)
    if block == "detector":
        return "parallel"
    if block != "csa":
        return "fixed"
    if path[2] not in nets:
        raise MeasureError(f"{device} is not an instance of the CSA's netlist")
    own = nets[path[2]]
    if "in" in own and path[2] != INPUT_DEVICE:
        return "parallel"
    if own <= OUTPUT_NETS or not own & INPUT_STAGE_NETS:
        return "fixed"
    return "series"


def noise_powers(total, devices, nets):
    """Output noise power at SHOUT of each model term, V^2."""
    powers = {"series_white": 0.0, "series_flicker": 0.0, "parallel": 0.0, "fixed": 0.0}
    for device, (rms, flicker) in devices.items():
        group = noise_group(device, nets)
        if group == "series":
            powers["series_white"] += rms ** 2 - flicker ** 2
            powers["series_flicker"] += flicker ** 2
        else:
            powers[group] += rms ** 2
    bugle_noise.check_sum(powers, total, "model's noise terms")
    return powers


# FIGURES

def transistor_pulse(folder, strip_pf, t_hit):
    wave = read_wrdata(folder / f"pulse_{strip_pf}p.dat", ["shout", "buf"])
    shout = measure.pulse(wave["x"], wave["shout"], t_hit, PULSE_WINDOW)
    buf = measure.pulse(wave["x"], wave["buf"], t_hit, PULSE_WINDOW)
    return shout, buf


def r2_curve(path, log):
    """SHOUT against the current into X, from the deck's slow ramp."""
    ramp = read_scalars(log, ["ramp_start", "ramp_stop", "ramp_current"])
    wave = read_wrdata(path, ["shout"])
    inside = (wave["x"] >= ramp["ramp_start"]) & (wave["x"] <= ramp["ramp_stop"])
    if np.count_nonzero(inside) < 3 or ramp["ramp_stop"] <= ramp["ramp_start"]:
        raise MeasureError(f"{path}: the ramp holds fewer than three samples")
    share = (wave["x"][inside] - ramp["ramp_start"]) / (ramp["ramp_stop"] - ramp["ramp_start"])
    current, shout = share * ramp["ramp_current"], wave["shout"][inside]
    keep = np.concatenate(([True], np.diff(current) > 0))
    return {"x": current[keep], "shout": shout[keep]}


def error_pct(model_value, transistor_value):
    if transistor_value == 0:
        raise MeasureError("the transistors' figure is zero")
    return (model_value - transistor_value) / transistor_value * 100


def evaluate(folder):
    """Every figure of the bench from the files of one run folder."""
    log = folder / "run.log"
    scalars = read_scalars(log, ["ts_setting", "hit_time", "hit_charge"])
    ts = bool(round(scalars["ts_setting"]))
    t_hit, charge = scalars["hit_time"], scalars["hit_charge"]
    caps = json.loads((folder / "capacitors.json").read_text())
    names = ["in", "drive", "input", "summing", "shout", "buf"]
    ac = read_wrdata_complex(folder / f"ac_{REFERENCE_PF}p.dat", names)
    ac_wide = read_wrdata_complex(folder / f"ac_{WIDE_PF}p.dat", names)
    channel = parameters(ac, ac_wide, caps, ts, REFERENCE_PF * 1e-12, WIDE_PF * 1e-12)

    figures = {"ts_setting": int(ts)}
    pulses = {}
    for strip in STRIPS_PF:
        pulses[strip] = transistor_pulse(folder, strip, t_hit)
    (height, peaking), (buf_height, _) = pulses[REFERENCE_PF]
    reference = REFERENCE_PF * 1e-12
    model_height, model_peaking = model.pulse_peak(channel, reference, charge)
    model_buf, _ = model.pulse_peak(channel, reference, charge, output="buf")
    signed = error_pct(model_height, height)
    figures.update({
        "gain_mv_fc": measure.gain_mv_fc(height, charge),
        "model_gain_mv_fc": measure.gain_mv_fc(model_height, charge),
        "peaking_us": peaking * 1e6,
        "model_peaking_us": model_peaking * 1e6,
        "peak_error_pct": abs(signed),
        "peak_error_signed_pct": signed,
        "buf_gain_mv_fc": measure.gain_mv_fc(buf_height, charge),
        "model_buf_gain_mv_fc": measure.gain_mv_fc(model_buf, charge),
        "buf_error_signed_pct": error_pct(model_buf, buf_height),
    })

    powers = {}
    transistor_enc, model_enc = [], []
    nets = csa_nets((folder / "cells.spice").read_text())
    for strip in STRIPS_PF:
        total, devices = bugle_noise.read_parts(folder / f"noise_{strip}p.txt")
        powers[strip] = noise_powers(total, devices, nets)
        transistor_enc.append(measure.enc_electrons(total, pulses[strip][0][0], charge))
    terms = model.densities(channel, reference, powers[REFERENCE_PF])
    for strip in STRIPS_PF:
        model_enc.append(model.enc(channel, terms, strip * 1e-12))
    a, b = model.fit_line(STRIPS_PF, transistor_enc)
    model_a, model_b = model.fit_line(STRIPS_PF, model_enc)
    for strip, value, predicted in zip(STRIPS_PF, transistor_enc, model_enc):
        figures[f"enc_{strip}p_e"] = value
        figures[f"model_enc_{strip}p_e"] = predicted
    figures.update({"enc_a_e": a, "enc_slope_e_pf": b,
                    "model_enc_a_e": model_a, "model_enc_slope_e_pf": model_b})

    # the INL is taken over the charges whose peak the R2 curve reaches, and says up to where
    curve = r2_curve(folder / "r2_curve.dat", log)
    unit, _ = model.pulse_peak(channel, reference, measure.MIP)
    covered = LINEARITY_CHARGES[unit * LINEARITY_CHARGES / measure.MIP / channel.r2 <= curve["x"][-1]]
    heights = model.static_heights(channel, reference, covered, curve["x"], curve["shout"])
    figures["model_inl_pct"] = measure.inl_percent(covered, heights)
    figures["model_inl_top_mips"] = covered[-1] / measure.MIP

    figures.update({
        "cf_pf": channel.cf * 1e12, "c_input_pf": channel.c_input * 1e12,
        "cf_netlist_pf": caps["cf"] * 1e12,
        "open_loop_gain": channel.a0, "csa_unity_mhz": channel.csa_unity / 1e6,
        "charge_kept_10p_pct": 100 * model.charge_kept(channel, reference),
        "rf_conductance_ns": channel.rf_conductance * 1e9,
        "r_series_kohm": channel.r_series / 1e3, "c1_pf": channel.c1 * 1e12,
        "r2_kohm": channel.r2 / 1e3, "c2_pf": channel.c2 * 1e12,
        "tau1_us": channel.tau1 * 1e6, "tau2_us": channel.tau2 * 1e6,
        "ota_gain": channel.ota_gain, "ota_unity_mhz": channel.ota_unity / 1e6,
        "x_conductance_us": channel.x_conductance * 1e6,
        "x_capacitance_pf": channel.x_capacitance * 1e12,
        "buffer_gain": channel.buffer_gain, "buffer_lag_ns": channel.buffer_lag * 1e9,
        "series_white_nv_rthz": np.sqrt(terms.series_white) * 1e9,
        "series_flicker_af_v2": terms.series_flicker,
        "parallel_fa_rthz": np.sqrt(terms.parallel) * 1e15,
        "fixed_noise_uv": np.sqrt(terms.fixed) * 1e6,
    })
    record = {"channel": channel.__dict__, "noise": terms.__dict__,
              "capacitors": caps, "ts_setting": int(ts), "figures": figures,
              "strips_pf": list(STRIPS_PF), "enc_e": transistor_enc, "model_enc_e": model_enc,
              "r2_curve": {"current": curve["x"].tolist(), "shout": curve["shout"].tolist()}}
    (folder / "model.json").write_text(json.dumps(record, indent=1, default=float))
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    root = Path.cwd()
    try:
        prepare(folder, root)
        caps = capacitors(folder)
        (folder / "capacitors.json").write_text(json.dumps(caps, indent=1))
        shutil.copyfile(root / DECK, folder / "run.sp")
        run_ngspice(folder, "run.sp", "run.log")
        figures = evaluate(folder)
    except (MeasureError, OSError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
