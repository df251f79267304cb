import pytest

from figrix.netlist import missing_subckts, subckt_names

NETLIST = """* corner netlist
.subckt flash_slice a b vdd vss
x1 a n vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.SUBCKT rx_ctle a y vdd vss
m1 y a vss vss nfet
.ends rx_ctle
* .subckt nokit_cell a
"""


def test_names_in_order_and_case():
    assert subckt_names(NETLIST) == ["flash_slice", "rx_ctle"]


def test_no_subckt_gives_empty_list():
    assert subckt_names("* nothing\nr1 a b 1k\n") == []


def test_missing_subckts_of_a_file(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert missing_subckts(path, ["flash_slice", "RX_CTLE"]) == []
    assert missing_subckts(path, ["rx_ctle", "strongarm", "nokit_cell"]) == ["strongarm", "nokit_cell"]


def test_missing_subckts_of_an_absent_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        missing_subckts(tmp_path / "absent.spice", ["flash_slice"])
