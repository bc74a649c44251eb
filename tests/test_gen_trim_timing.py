import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "gen_trim_timing.py"


def generate(netlist, tmp_path, *args):
    output = tmp_path / "deck.sp"
    result = subprocess.run([sys.executable, str(SCRIPT), str(netlist), "-o", str(output), *args],
                            capture_output=True, text=True, cwd=ROOT)
    return result.returncode, output.read_text().splitlines() if output.exists() else []


def saved(lines):
    return next(line for line in lines if line.startswith(".save")).split()[1:]


def test_register_terms_and_outputs_saved(tmp_path):
    code, lines = generate(CASES / "trim_two_registers.spice", tmp_path)
    assert code == 0
    nets = saved(lines)
    assert "v(xtrim.start_n)" in nets and "v(xtrim.term_b)" in nets
    # inputs from the bench and the register's own n3 are not timed
    assert "v(trim_start)" not in nets and "v(xtrim.r_b_n3)" not in nets
    assert "v(own)" in nets and "v(q_we)" in nets


def test_well_source_when_asked(tmp_path):
    code, lines = generate(CASES / "trim_two_registers.spice", tmp_path, "--well-source")
    assert code == 0
    assert any(line.startswith("bwell well_source 0") for line in lines)
    assert not any(line.startswith("xwell") for line in lines)
    assert any(line.startswith("xtrim ") and line.endswith("vnwp vdd vss haisram6_trim") for line in lines)


def test_wrong_ports_fail(tmp_path):
    code, lines = generate(CASES / "v2s_small.v", tmp_path)
    assert code != 0
    assert lines == []
