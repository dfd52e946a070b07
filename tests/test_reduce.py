import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
from draw import Device  # noqa: E402
from reduce import ReduceError, reduce_netlist, spice_number  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def extracted(*devices, caps=("Cw0 a vss 1.5e-15",)):
    return "\n".join(["* test", ".subckt blk a b c vdd vss", *devices, *caps, ".ends blk"]) + "\n"


def finger(index, drain, gate, source, body, model=NFET, w=1, l=0.5, area=0.29):
    return (f"X{index} {drain} {gate} {source} {body} {model} ad={area} pd=2.58 as={area} "
            f"ps=2.58 w={w} l={l}")


def merged_lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def params(line):
    return dict(word.split("=") for word in line.split() if "=" in word)


def test_fingers_merge_into_the_schematic_device():
    text = extracted(finger(1, "a", "b", "vss", "vss"), finger(2, "vss", "b", "a", "vss"),
                     finger(3, "a", "b", "vss", "vss"))
    devices = {"xn": Device("xn", "n", ["a", "b", "vss", "vss"], 3.0, 0.5, 3)}
    lines = merged_lines(reduce_netlist(text, devices))
    assert len(lines) == 1
    words = lines[0].split()
    assert words[:6] == ["Xn", "a", "b", "vss", "vss", NFET]
    values = params(lines[0])
    assert float(values["w"]) == pytest.approx(3.0)
    assert int(values["nf"]) == 3
    assert float(values["ad"]) == pytest.approx(0.87)
    assert float(values["ps"]) == pytest.approx(7.74)


def test_wiring_capacitance_is_kept():
    text = extracted(finger(1, "a", "b", "vss", "vss"),
                     caps=("Cw0 a vss 1.5e-15", "Cw1 a b 2.5e-16"))
    devices = {"xn": Device("xn", "n", ["a", "b", "vss", "vss"], 1.0, 0.5, 1)}
    out = reduce_netlist(text, devices)
    assert "Cw0 a vss 1.5e-15" in out and "Cw1 a b 2.5e-16" in out
    assert out.index("Cw1") < out.index(".ends")


def test_two_devices_in_parallel_share_by_width():
    # a small and a large device on the same nets keep their own sizes, in both orders
    fingers = [finger(k, "a", "b", "vss", "vss") for k in range(4)]
    for order in (("xsmall", "xlarge"), ("xlarge", "xsmall")):
        devices = {}
        for name in order:
            width = 1.0 if name == "xsmall" else 3.0
            devices[name] = Device(name, "n", ["a", "b", "vss", "vss"], width, 0.5, int(width))
        lines = merged_lines(reduce_netlist(extracted(*fingers), devices))
        sizes = {line.split()[0]: float(params(line)["w"]) for line in lines}
        assert sizes == {"Xsmall": 1.0, "Xlarge": 3.0}
        areas = {line.split()[0]: float(params(line)["ad"]) for line in lines}
        assert areas["Xlarge"] == pytest.approx(3 * areas["Xsmall"])


def test_copies_keep_their_m():
    fingers = [finger(k, "a", "b", "vdd", "vdd", model=PFET) for k in range(8)]
    devices = {"xp": Device("xp", "p", ["a", "b", "vdd", "vdd"], 8.0, 0.5, 8, copies=8)}
    line, = merged_lines(reduce_netlist(extracted(*fingers), devices))
    values = params(line)
    assert (float(values["w"]), int(values["nf"]), int(values["m"])) == (1.0, 1, 8)
    assert float(values["ad"]) == pytest.approx(0.29)


def test_gate_and_length_tell_devices_apart():
    text = extracted(finger(1, "a", "b", "vss", "vss"), finger(2, "a", "c", "vss", "vss"),
                     finger(3, "a", "b", "vss", "vss", l=2))
    devices = {"xb": Device("xb", "n", ["a", "b", "vss", "vss"], 1.0, 0.5, 1),
               "xc": Device("xc", "n", ["a", "c", "vss", "vss"], 1.0, 0.5, 1),
               "xlong": Device("xlong", "n", ["a", "b", "vss", "vss"], 1.0, 2.0, 1)}
    lines = merged_lines(reduce_netlist(text, devices))
    assert sorted(line.split()[0] for line in lines) == ["Xb", "Xc", "Xlong"]


def test_shorted_dummy_stays_one_instance():
    text = extracted(finger(1, "a", "b", "vss", "vss"), finger(2, "a", "a", "a", "vss"),
                     finger(3, "a", "a", "a", "vss"))
    devices = {"xn": Device("xn", "n", ["a", "b", "vss", "vss"], 1.0, 0.5, 1)}
    lines = merged_lines(reduce_netlist(text, devices))
    dummy, = [line for line in lines if line.startswith("Xmerged")]
    assert int(params(dummy)["nf"]) == 2


def test_width_that_differs_from_the_schematic_fails():
    text = extracted(finger(1, "a", "b", "vss", "vss"))
    devices = {"xn": Device("xn", "n", ["a", "b", "vss", "vss"], 2.0, 0.5, 2)}
    with pytest.raises(ReduceError, match="drawn width"):
        reduce_netlist(text, devices)


def test_device_missing_from_the_layout_fails():
    text = extracted(finger(1, "a", "b", "vss", "vss"))
    devices = {"xn": Device("xn", "n", ["a", "b", "vss", "vss"], 1.0, 0.5, 1),
               "xp": Device("xp", "p", ["a", "c", "vdd", "vdd"], 1.0, 0.5, 1)}
    with pytest.raises(ReduceError, match="xp"):
        reduce_netlist(text, devices)


def test_garbled_or_empty_netlist_fails():
    devices = {"xn": Device("xn", "n", ["a", "b", "vss", "vss"], 1.0, 0.5, 1)}
    with pytest.raises(ReduceError):
        reduce_netlist(extracted(f"X1 a b vss vss {NFET} ad=0.29 pd=2.58 w=1 l=0.5"), devices)
    with pytest.raises(ReduceError):
        reduce_netlist(extracted(f"X1 a b vss vss {NFET} ad=x as=1 pd=1 ps=1 w=1 l=0.5"), devices)
    with pytest.raises(ReduceError, match="no transistor"):
        reduce_netlist(extracted(), devices)


def test_spice_suffixes():
    assert spice_number("2.56336k") == pytest.approx(2563.36)
    assert spice_number("1.5meg") == pytest.approx(1.5e6)
    assert spice_number("3m") == pytest.approx(3e-3)
    assert spice_number("0.29") == pytest.approx(0.29)
