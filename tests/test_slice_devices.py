import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "slice"

spec = importlib.util.spec_from_file_location("resolve_post", ROOT / "benches" / "resolve_post.py")
resolve_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(resolve_post)


def count(path, top="flash_slice"):
    lines = resolve_post.read_lines(path)
    return resolve_post.count_devices(resolve_post.parse_subcircuits(lines), top)


# KNOWN ANSWERS
def test_hierarchy_counts_each_child_once_per_instance():
    assert count(CASES / "hierarchy.spice") == 8


def test_child_alone():
    assert count(CASES / "hierarchy.spice", top="pair") == 3


def test_wire_capacitors_and_top_instance_are_not_devices():
    subcircuits = resolve_post.parse_subcircuits(resolve_post.read_lines(CASES / "hierarchy.spice"))
    assert sorted(subcircuits["flash_slice"]) == ["pair", "pair", "sky130_fd_pr__cap_mim_m3_1",
                                                  "sky130_fd_pr__res_high_po"]


# BAD INPUT
def test_missing_file():
    with pytest.raises(resolve_post.NetlistError, match="missing"):
        count(CASES / "absent.spice")


def test_missing_include():
    with pytest.raises(resolve_post.NetlistError, match="absent_cells.spice is missing"):
        count(CASES / "missing_include.spice")


def test_open_subcircuit():
    with pytest.raises(resolve_post.NetlistError, match="starts inside|no .ends"):
        count(CASES / "no_ends.spice")


def test_unknown_cell():
    with pytest.raises(resolve_post.NetlistError, match="strongarm"):
        count(CASES / "unknown_cell.spice")


def test_missing_top():
    with pytest.raises(resolve_post.NetlistError, match="flash_slice is not in the netlist"):
        count(CASES / "hierarchy_cells.spice")


def test_post_script_without_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert resolve_post.main() != 0
    assert "slice_devices" not in capsys.readouterr().out


# THE SLICE
def test_slice_within_device_limit():
    netlist = ROOT / "build" / "xschem" / "flash_slice.spice"
    assert netlist.is_file(), "build/xschem/flash_slice.spice is missing: run make netlists first"
    assert count(netlist) == 145
