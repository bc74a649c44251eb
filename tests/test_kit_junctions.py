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


def test_parallel_fingers_merge_with_their_count_and_swapped_diffusions():
    cell = [".subckt nokit_inv A VGND VNB VPB VPWR Y",
            "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
            "X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
            "X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u",
            "X3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
            ".ends"]
    merged = kit_junctions.merge_fingers(cell)
    assert merged[1].endswith("m=3 mult=3")
    assert merged[2] == cell[3]
    assert len(merged) == 4


def test_fingers_of_other_gate_width_or_nets_stay_apart():
    cell = ["X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
            "X1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
            "X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u",
            "X3 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"]
    assert kit_junctions.merge_fingers(cell) == cell


def test_a_device_already_multiplied_fails():
    with pytest.raises(ValueError):
        kit_junctions.merge_fingers(["X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u m=2"])


def test_the_kit_netlist_keeps_its_cells_and_loses_fingers(tmp_path):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                       "sky130_fd_sc_hd.spice")
    if not os.path.exists(kit):
        pytest.fail(f"the kit's cell netlist is missing: {kit}")
    text = open(kit).read()
    out = kit_junctions.convert(text)
    assert out.count(".subckt") == text.count(".subckt")
    inv16 = out.split(".subckt sky130_fd_sc_hd__inv_16 ")[1].split(".ends")[0]
    assert [line.split()[-2:] for line in inv16.splitlines()[1:] if line] == [["m=16", "mult=16"]] * 2
