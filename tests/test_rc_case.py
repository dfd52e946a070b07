import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import rc_case  # noqa: E402

SHAPER = """.subckt bs_shaper csa_out shout
xr1 csa_out r1_tap vss sky130_fd_pr__res_high_po w=1.41 l=300  $ R1
xr1_end r1_tap input vss sky130_fd_pr__res_high_po w=1.41 l=10
xc1_1 input x sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ C1
xc1_2 input x sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc2_1 x shout sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrp shout mirror_in vss sky130_fd_pr__res_high_po w=1.41 l=100
xc1_ts_1 input c1_ts sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc2_ts_1 shout c2_ts sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc2_ts_small shout c2_ts sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcl shout vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60
.ends bs_shaper
"""

PRINTED = """pulse tt temp=-20.0: buf_low_at=1.6e-05, ts_reading_us=1.9589, ts_setting=0, gain_mv_fc=1.172..1.1789, peaking_us=1.7386..1.8363
pulse tt temp=70.0: buf_low_at=1.6e-05, ts_reading_us=1.9589, ts_setting=1, gain_mv_fc=1.1739, peaking_us=2.05..1.9183
Not a sign-off.
"""


def lines_of(text):
    return {line.split()[0]: line for line in text.splitlines() if line.strip()}


def test_rc_product_lands_on_the_factor():
    lines = lines_of(rc_case.scaled_schematic(SHAPER, 0.81))
    # R and C each at 0.9: R1 takes the length, a unit's side goes with the square root of 0.9
    assert "l=270 " in lines["xr1"] and "w=1.41" in lines["xr1"]
    assert "l=90" in lines["xrp"]
    side = round(20 * 0.9 ** 0.5, 3)
    for name in ("xc1_1", "xc1_2", "xc2_1", "xc1_ts_1", "xc2_ts_1"):
        assert f"w={side:g} l={side:g}" in lines[name]
    small = round(12 * 0.9 ** 0.5, 3)
    assert f"w={small:g} l={small:g}" in lines["xc2_ts_small"]
    assert "w=60 l=60" in lines["xcl"]


def test_comment_and_nets_stay():
    lines = lines_of(rc_case.scaled_schematic(SHAPER, 0.87))
    assert lines["xr1"].startswith("xr1 csa_out r1_tap vss") and lines["xr1"].endswith("$ R1")


def test_missing_part_fails():
    with pytest.raises(rc_case.CaseError):
        rc_case.scaled_schematic(SHAPER.replace("xrp ", "xrq "), 0.87)
    with pytest.raises(rc_case.CaseError):
        rc_case.scaled_schematic(SHAPER, 0)


def test_printed_runs_read_with_ranges_in_both_orders():
    runs = rc_case.read_figures(PRINTED)
    assert runs["tt temp=-20.0"]["gain_mv_fc"] == (1.172, 1.1789)
    assert runs["tt temp=70.0"]["ts_setting"] == (1.0, 1.0)
    assert runs["tt temp=70.0"]["peaking_us"] == (2.05, 1.9183)
    assert rc_case._span((1.9183, 2.05), 3) == "1.918 to 2.050"


def test_garbled_output_fails():
    with pytest.raises(rc_case.CaseError):
        rc_case.read_figures("Not a sign-off.\n")
    with pytest.raises(rc_case.CaseError):
        rc_case.read_figures(PRINTED.replace("peaking_us", "peak"))
