import os
import stat
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "binned_models.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import binned_models  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def read(name):
    with open(case(name), errors="replace") as handle:
        return handle.read()


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


def fake_ngspice(folder, log, code):
    path = os.path.join(folder, "ngspice")
    with open(path, "w") as handle:
        handle.write(f"#!/bin/sh\ncat '{log}'\nexit {code}\n")
    os.chmod(path, os.stat(path).st_mode | stat.S_IEXEC)
    return path


# with the kit's binned models, about 20 s each, run side by side
def test_a_device_with_no_bin_fails_and_its_split_passes(tmp_path):
    with ThreadPoolExecutor(max_workers=2) as pool:
        wide, split = pool.map(lambda name: run(case(name), "--work", str(tmp_path / name)),
                               ["binned_wide.spice", "binned_split.spice"])
    assert wide.returncode == 1
    assert "xplace0.xup" in wide.stderr
    assert "could not find a valid modelname" in wide.stderr
    assert split.returncode == 0, split.stderr
    assert "1 subcircuits and 1 transistors load at tt" in split.stdout


def test_a_recorded_load_passes_with_its_count():
    assert binned_models.judge(read("binned_split.log"), 1) == []


def test_a_count_that_differs_fails_either_way():
    assert "listed 1 transistors, 2 expected" in " ".join(binned_models.judge(read("binned_split.log"), 2))
    assert binned_models.judge(read("binned_split.log"), 0) != []


def test_the_refused_device_is_named():
    problems = binned_models.judge(read("binned_wide.log"), 1)
    assert any("m.xplace0.xup.msky130_fd_pr__pfet_01v8 could not find a valid modelname" in problem
               for problem in problems)
    assert any("did not reach the end" in problem for problem in problems)


@pytest.mark.parametrize("log", [
    "",
    read("binned_garbled.log"),
    read("binned_split.log").split("binned_models: shown")[0],
    read("binned_split.log").replace("binned_models: loaded", "binned_models: held"),
])
def test_a_garbled_or_cut_log_fails(log):
    assert binned_models.judge(log, 1) != []


def test_markers_out_of_order_fail():
    log = read("binned_split.log")
    swapped = log.replace("binned_models: loaded", "@").replace("binned_models: shown", "binned_models: loaded")
    assert binned_models.judge(swapped.replace("@", "binned_models: shown"), 1) != []


def test_missing_ngspice_fails(tmp_path):
    result = run(case("binned_split.spice"), "--ngspice", str(tmp_path / "no_ngspice"))
    assert result.returncode == 1
    assert "cannot run" in result.stderr


def test_garbled_ngspice_output_fails(tmp_path):
    ngspice = fake_ngspice(str(tmp_path), case("binned_garbled.log"), 0)
    assert run(case("binned_split.spice"), "--ngspice", ngspice).returncode == 1


def test_a_good_log_with_a_failing_exit_fails(tmp_path):
    ngspice = fake_ngspice(str(tmp_path), case("binned_split.log"), 1)
    result = run(case("binned_split.spice"), "--ngspice", ngspice)
    assert result.returncode == 1
    assert "exited with 1" in result.stderr


def test_a_good_log_passes_through_the_command(tmp_path):
    ngspice = fake_ngspice(str(tmp_path), case("binned_split.log"), 0)
    assert run(case("binned_split.spice"), "--ngspice", ngspice).returncode == 0


def test_transistors_are_counted_through_the_hierarchy_without_m():
    subckts = binned_models.read_netlist(case("binned_hierarchy.spice"))
    assert binned_models.transistor_count("binned_inverter", subckts) == 2
    assert binned_models.transistor_count("binned_buffer", subckts) == 4
    assert subckts["binned_buffer"][1][1][-1] == "binned_inverter"


def test_only_subcircuits_with_kit_parts_are_placed(tmp_path):
    placed, expected = binned_models.write_deck(str(tmp_path), [case("binned_hierarchy.spice")], [], "ss",
                                                "kit.lib")
    assert placed == ["binned_inverter"]
    assert expected == 2
    with open(tmp_path / "binned.sp") as handle:
        deck = handle.read()
    assert '.lib "kit.lib" ss' in deck
    assert "xplace0 n0_in n0_out n0_vdd n0_vss binned_inverter" in deck
    assert "quit" in deck
    with open(tmp_path / ".spiceinit") as handle:
        assert "option klu" in handle.read()


def test_a_name_defined_again_is_renamed_in_its_copy(tmp_path):
    netlists = [case("binned_split.spice"), case("binned_split.spice")]
    placed, expected = binned_models.write_deck(str(tmp_path), netlists, [], "tt", "kit.lib")
    assert placed == ["binned_split", "binned_split__1"]
    assert expected == 2
    with open(tmp_path / "1_binned_split.spice") as handle:
        copy = handle.read()
    assert ".subckt binned_split__1 vnwp vdd" in copy
    assert ".ends binned_split__1" in copy


def test_copies_are_included_by_full_path_from_a_relative_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    os.mkdir("run")
    binned_models.write_deck("run", [case("binned_split.spice")] * 2, [], "tt", "kit.lib")
    with open(tmp_path / "run" / "binned.sp") as handle:
        deck = handle.read()
    assert f'.include "{tmp_path / "run" / "1_binned_split.spice"}"' in deck


def test_an_undefined_subcircuit_fails(tmp_path):
    netlist = tmp_path / "open.spice"
    netlist.write_text(".subckt open a\nxn a a a a sky130_fd_pr__nfet_01v8 w=1 l=0.15\nxs a nowhere\n.ends open\n")
    with pytest.raises(binned_models.NetlistError, match="nowhere"):
        binned_models.write_deck(str(tmp_path), [str(netlist)], [], "tt", "kit.lib")


def test_a_missing_netlist_fails(tmp_path):
    result = run(str(tmp_path / "none.spice"))
    assert result.returncode == 1
    assert "does not exist" in result.stderr
