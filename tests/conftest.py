# ----------------------------------------------------------------------------
# conftest.py
# Shared model parameters of the pytest cases
# ----------------------------------------------------------------------------
"""The architecture's nominal array (architecture, section 5): Cu of 6.7 x
6.7 um at 1.5 fF/um2 plus 40 aF/um of edge, Ca = 1.1733 Cu, Ct = Ca/8 in
binary steps, 0.5 Cu of VL parasitic, so that the balance falls at trim
code 7.5, and 25 fF on each top plate. No tracking error, droop, offset
or noise unless a case adds them."""

import pytest

from model import adc

AREA_F_UM2 = 1.5e-15
EDGE_F_UM = 40e-18
UNIT_SIDE_UM = 6.7


def mim(area):
    side = area ** 0.5
    return AREA_F_UM2 * area + EDGE_F_UM * 4 * side


def architecture_side(top_parasitic=25e-15):
    unit_area = UNIT_SIDE_UM ** 2
    unit = mim(unit_area)
    bridge = 1.1733 * unit
    bridge_area = bridge / unit * unit_area
    units = {bit: [unit] * count for bit, count in {**adc.MSB_UNITS, **adc.LSB_UNITS}.items()}
    areas = {bit: [unit_area] * len(values) for bit, values in units.items()}
    return adc.SideCapacitors(
        units=units, unit_areas=areas, dummy=unit, dummy_area=unit_area,
        bridge=bridge, bridge_area=bridge_area,
        trim=[bridge / 8 * 2 ** bit for bit in range(adc.TRIM_BITS)],
        trim_areas=[bridge_area / 8 * 2 ** bit for bit in range(adc.TRIM_BITS)],
        top_parasitic=top_parasitic, vl_parasitic=0.5 * unit)


def architecture():
    return adc.Parameters(positive=architecture_side(), negative=architecture_side(),
                          vrefp=1.0, vrefn=0.0, vmc=0.5, fclk=2.4e6, temperature_c=27.0)


@pytest.fixture
def parameters():
    return architecture()
