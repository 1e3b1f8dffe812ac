# ----------------------------------------------------------------------------
# test_array_bridge.py
# Extracted-load sums of the array bench's post script
# ----------------------------------------------------------------------------

import pytest

from benches import array_bridge_post as post

NETLIST = """\
* extracted
.subckt cdac_array TOPP TOPN VLP VLN VSSA
X0 TOPP BP8 cap_cmim l=6.7u w=6.7u
Cw0 TOPP VSSA 6f
Cw1 VSSA TOPP 2.5e-15
Cw2 TOPP TOPN 250a
Cw3 VLP
+ TOPP 0.78f
.ends
Cother TOPP VSSA 1p
"""


def test_capacitances_sum_in_both_orders(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    capacitors = post.array_capacitors(path)
    assert len(capacitors) == 4
    # Both orders of the nodes count, the device and the line outside do not.
    assert post.between(capacitors, "TOPP", {"VSSA"}) == pytest.approx(8.5)
    assert post.between(capacitors, "TOPP", {"TOPN"}) == pytest.approx(0.25)
    assert post.between(capacitors, "VLP", {"TOPP"}) == pytest.approx(0.78)
    assert post.between(capacitors, "VLN", {"VSSA"}) == 0.0


def test_unreadable_or_missing_capacitance_fails(tmp_path):
    with pytest.raises(ValueError):
        post.spice_value("6 fF")
    path = tmp_path / "cells.spice"
    path.write_text(".subckt other A B\nC1 A B 1f\n.ends\n")
    with pytest.raises(SystemExit):
        post.array_capacitors(path)
