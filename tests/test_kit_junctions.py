import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

import kit_junctions  # noqa: E402



def device(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_a_kit_width_gets_the_diffusions_of_a_finger():
    line = "X4 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u"
    values = device(kit_junctions.with_junctions(line))
    assert float(values["as"]) == pytest.approx(0.29)
    assert float(values["ad"]) == pytest.approx(0.29)
    assert float(values["ps"]) == pytest.approx(2.58)


def test_narrow_nmos_scales_with_its_width():
    line = "X0 a A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
    values = device(kit_junctions.with_junctions(line))
    assert float(values["as"]) == pytest.approx(0.1885)
    assert float(values["pd"]) == pytest.approx(1.88)


def test_a_device_with_areas_and_other_lines_stay_as_they_are():
    drawn = "X1 a b c d sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1 as=0.1 pd=1 ps=1"
    assert kit_junctions.with_junctions(drawn) == drawn
    assert kit_junctions.with_junctions(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y") == \
        ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y"


def test_a_garbled_width_fails():
    with pytest.raises(ValueError):
        kit_junctions.with_junctions("X0 a b c d sky130_fd_pr__nfet_01v8 w=wide l=150000u")
    with pytest.raises(ValueError):
        kit_junctions.with_junctions("X0 a b c d sky130_fd_pr__nfet_01v8 w=650u l=150000u")


def test_a_netlist_without_transistors_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt nokit_cell A Y\n.ends\n")
    result = subprocess.run([sys.executable, os.path.join(os.path.dirname(kit_junctions.__file__), "kit_junctions.py"),
                             str(empty), "-o", str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    missing = subprocess.run([sys.executable, os.path.join(os.path.dirname(kit_junctions.__file__), "kit_junctions.py"),
                              str(tmp_path / "none.spice"), "-o", str(tmp_path / "out.spice")],
                             capture_output=True, text=True)
    assert missing.returncode != 0
