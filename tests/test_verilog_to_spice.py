import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "verilog_to_spice.py"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def convert(case, tmp_path, library=LIBRARY):
    output = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), "-o", str(output),
                             "--cells", str(library)], capture_output=True, text=True)
    lines = output.read_text().splitlines() if output.exists() else []
    return result.returncode, lines, result.stderr


def instance(lines, name):
    matches = [line.split() for line in lines if line.startswith(name + " ")]
    assert len(matches) == 1
    return matches[0][1:]


def test_subckt_ports_in_module_order(tmp_path):
    code, lines, _ = convert("v2s_small.v", tmp_path)
    assert code == 0
    assert ".subckt small_logic clk a0 a1 b y q tie vnwp vdd vss" in lines
    assert lines[-1].startswith(".ends")


# kit order: nand2 A B VGND VNB VPB VPWR Y, a21oi A1 A2 B1 VGND VNB VPB VPWR Y,
# dfxtp CLK D VGND VNB VPB VPWR Q, conb VGND VNB VPB VPWR HI LO
def test_pins_mapped_by_name(tmp_path):
    _, lines, _ = convert("v2s_small.v", tmp_path)
    assert instance(lines, "xg1") == ["a1", "b", "vss", "vss", "vnwp", "vdd", "n1", "sky130_fd_sc_hd__nand2_1"]
    assert instance(lines, "xg2") == ["a0", "vss", "n1", "vss", "vss", "vnwp", "vdd", "y",
                                      "sky130_fd_sc_hd__a21oi_1"]


def test_assign_merges_into_port(tmp_path):
    _, lines, _ = convert("v2s_small.v", tmp_path)
    assert instance(lines, "xr1") == ["clk", "y", "vss", "vss", "vnwp", "vdd", "q", "sky130_fd_sc_hd__dfxtp_1"]


def test_unused_tie_output_left_open(tmp_path):
    _, lines, _ = convert("v2s_small.v", tmp_path)
    nets = instance(lines, "xt1")
    assert nets[:5] == ["vss", "vss", "vnwp", "vdd", "tie"]
    assert nets[5] not in ("vss", "vdd", "tie")


@pytest.mark.parametrize("case", ["v2s_missing_cell.v", "v2s_garbled.v", "v2s_unknown_pin.v",
                                  "v2s_open_input.v", "v2s_port_alias.v", "v2s_absent.v",
                                  "v2s_supply_port.v"])
def test_bad_netlist_fails(case, tmp_path):
    code, lines, error = convert(case, tmp_path)
    assert code != 0
    assert lines == []
    assert "error" in error


def test_missing_library_fails(tmp_path):
    code, lines, _ = convert("v2s_small.v", tmp_path, library=tmp_path / "nokit.spice")
    assert code != 0
    assert lines == []


# kit order: inv A VGND VNB VPB VPWR Y, nor2 A B VGND VNB VPB VPWR Y
def test_vectors_and_concatenation(tmp_path):
    code, lines, _ = convert("v2s_vector.v", tmp_path)
    assert code == 0
    assert ".subckt vector_logic a0 a1 y0 y1 y2 vnwp vdd vss" in lines
    assert instance(lines, "xg1") == ["a0", "a1", "vss", "vss", "vnwp", "vdd", "w1", "sky130_fd_sc_hd__nand2_1"]
    assert instance(lines, "xg3") == ["vss", "y2", "vss", "vss", "vnwp", "vdd", "y0", "sky130_fd_sc_hd__nor2_1"]


# VPB is the fourth supply pin of every cell in the kit's order (VGND VNB VPB VPWR)
def test_every_well_on_vnwp(tmp_path):
    code, lines, _ = convert("v2s_small.v", tmp_path)
    assert code == 0
    cells = [line.split() for line in lines if line.startswith("x")]
    assert cells
    ports = {"sky130_fd_sc_hd__nand2_1": 2, "sky130_fd_sc_hd__a21oi_1": 3, "sky130_fd_sc_hd__dfxtp_1": 2,
             "sky130_fd_sc_hd__conb_1": 0}
    for fields in cells:
        first = 1 + ports[fields[-1]]
        assert fields[first:first + 4] == ["vss", "vss", "vnwp", "vdd"]
