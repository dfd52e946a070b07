#!/usr/bin/env python3
"""Merges the transistor fingers of an extracted block back into its schematic devices."""
import argparse
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import LayoutError, read_schematic  # noqa: E402

MOS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
GEOMETRY = ("ad", "as", "pd", "ps")


class ReduceError(RuntimeError):
    pass


def join_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


def spice_number(text):
    text = text.strip().lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if text.endswith(suffix):
            return float(text[:-len(suffix)]) * SUFFIX[suffix]
    return float(text)


def parse_mos(line):
    words = line.split()
    params = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep:
            raise ReduceError(f"unreadable parameter '{word}' in: {line}")
        try:
            params[key.lower()] = spice_number(value)
        except ValueError as error:
            raise ReduceError(f"unreadable value '{word}' in: {line}") from error
    for key in ("w", "l") + GEOMETRY:
        if key not in params:
            raise ReduceError(f"no {key} in: {line}")
    drain, gate, source, body = words[1:5]
    return words[5], drain, gate, source, body, params


def device_class(model, drain, gate, source, body, length):
    return model, round(length, 4), frozenset((drain, source)), gate, body


def reduce_netlist(extracted, schematic_devices):
    """Text of the extracted netlist with each schematic device's fingers in one instance."""
    lines = join_lines(extracted)
    kept, fingers = [], defaultdict(list)
    inside = False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = True
        if inside and words and words[0][0] in "xX" and len(words) > 5 and words[5] in MOS:
            model, drain, gate, source, body, params = parse_mos(line)
            key = device_class(model, drain, gate, source, body, params["l"])
            fingers[key].append((drain, source, params))
            continue
        kept.append(line)
    if not fingers:
        raise ReduceError("the extracted netlist holds no transistor")

    wanted = defaultdict(list)
    for device in schematic_devices.values():
        if device.kind in ("n", "p"):
            model = "sky130_fd_pr__nfet_01v8" if device.kind == "n" else "sky130_fd_pr__pfet_01v8"
            wanted[device_class(model, device.drain, device.gate, device.source, device.body,
                                device.length)].append(device)

    merged = []
    for key in sorted(fingers, key=lambda k: (k[0], k[3], sorted(k[2]), k[1])):
        model, length, _, gate, body = key
        group = fingers[key]
        width = sum(params["w"] for _, _, params in group)
        totals = {name: sum(params[name] for _, _, params in group) for name in GEOMETRY}
        devices = wanted.pop(key, [])
        if not devices:
            # a shorted dummy or a device the schematic does not name: one instance
            drain, source, _ = group[0]
            share = [(f"Xmerged{len(merged)}", drain, source, width, len(group), 1, 1.0)]
        else:
            drawn = sum(d.width for d in devices)
            if abs(width - drawn) > 0.01 * drawn:
                names = ", ".join(d.name for d in devices)
                raise ReduceError(f"{names}: drawn width {width:g} against {drawn:g} in the schematic")
            # m copies keep the schematic's m, since the corner models treat one wide
            # instance differently from several narrow ones
            share = [(f"X{d.name[1:]}", d.drain, d.source, d.width / d.copies,
                      d.fingers // d.copies, d.copies, d.width / drawn) for d in devices]
        for name, drain, source, each_width, count, copies, part in share:
            geometry = " ".join(f"{k}={totals[k] * part / copies:.6g}" for k in GEOMETRY)
            multiple = f" m={copies}" if copies > 1 else ""
            merged.append(f"{name} {drain} {gate} {source} {body} {model} "
                          f"w={each_width:.6g} l={length:.6g} nf={count} {geometry}{multiple}")
    if wanted:
        missing = sorted(d.name for devices in wanted.values() for d in devices)
        raise ReduceError(f"schematic devices with no fingers in the layout: {', '.join(missing)}")

    out = []
    for line in kept:
        if line.split() and line.split()[0].lower() == ".ends":
            out += merged
        out.append(line)
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("extracted")
    parser.add_argument("schematic")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        _, devices = read_schematic(args.schematic, args.cell)
        text = Path(args.extracted).read_text()
        Path(args.out).write_text(reduce_netlist(text, devices))
    except (OSError, LayoutError, ReduceError) as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
