import pytest

from figrix.netlist import count_devices, strip_subckts, subckt_names

PARENT = """* parent
.subckt flash_slice a b vdd vss
x1 a n vdd vss strongarm
x2 n b vdd vss sr_latch
r1 a b 1k
.ends

.subckt strongarm a y vdd vss
m1 y a vss vss nfet
.ends
.subckt sr_latch a y vdd vss
m1 y a vss vss nfet
m2 y a vdd vdd pfet
+ w=1
.ends sr_latch
"""


def test_strip_keeps_parent_and_drops_cells():
    text = strip_subckts(PARENT, ["strongarm", "sr_latch"])
    assert subckt_names(text) == ["flash_slice"]
    assert "x2 n b vdd vss sr_latch" in text


def test_strip_of_an_absent_name_changes_nothing():
    assert subckt_names(strip_subckts(PARENT, ["nokit_cell"])) == ["flash_slice", "strongarm", "sr_latch"]


def test_strip_fails_on_unclosed_subckt():
    with pytest.raises(ValueError, match="no .ends"):
        strip_subckts(".subckt strongarm a b\nm1 a b 0 0 n\n", ["strongarm"])


def test_device_count_folds_continuations():
    assert count_devices(PARENT, "flash_slice") == 3
    assert count_devices(PARENT, "sr_latch") == 2


def test_device_count_of_missing_subckt_fails():
    with pytest.raises(ValueError, match="no subckt"):
        count_devices(PARENT, "rx_ctle")
