# ----------------------------------------------------------------------------
# test_converter.py
# Reading codes and currents from whole-converter runs
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches import converter

VDDD = 1.2


def write_codes_data(folder, codes, period=5e-6, rows_per_period=50, levels=None):
    """A codes.dat as ngspice's wrdata writes it: time, DRDY, DOUT9..DOUT0."""
    rows = []
    for index, code in enumerate(codes):
        for step in range(rows_per_period):
            time = index * period + step * period / rows_per_period
            drdy = VDDD if step < rows_per_period // 2 else 0.0
            bits = [VDDD * ((code >> (9 - bit)) & 1) for bit in range(10)]
            rows.append([time, drdy, *bits])
    data = np.array(rows)
    if levels is not None:
        data[:, 2] = levels
    header = "time v(drdy) " + " ".join(f"v(dout{bit})" for bit in range(9, -1, -1))
    np.savetxt(folder / "codes.dat", data, header=header, comments="")


def test_codes_read_at_each_drdy_fall(tmp_path):
    write_codes_data(tmp_path, [512, 1, 1023, 300])
    codes, times = converter.read_codes(tmp_path, VDDD)
    assert codes == [512, 1, 1023, 300]
    assert times[1] - times[0] == pytest.approx(5e-6, rel=1e-3)


def test_codes_between_levels_fail(tmp_path):
    write_codes_data(tmp_path, [512, 1, 1023], levels=0.6)
    with pytest.raises(converter.RunError, match="between levels"):
        converter.read_codes(tmp_path, VDDD)


def test_missing_or_garbled_code_data_fails(tmp_path):
    with pytest.raises(converter.RunError, match="no code data"):
        converter.read_codes(tmp_path, VDDD)
    (tmp_path / "codes.dat").write_text("time v(drdy)\n0 1\n1 0\n")
    with pytest.raises(converter.RunError, match="columns"):
        converter.read_codes(tmp_path, VDDD)


def test_segment_drops_the_lead_in(tmp_path):
    write_codes_data(tmp_path, [7, 512, 513, 514, 0])
    codes, times = converter.segment_codes(tmp_path, VDDD, 3)
    assert codes == [512, 513, 514]
    assert len(times) == 4
    with pytest.raises(converter.RunError, match="expected"):
        converter.segment_codes(tmp_path, VDDD, 5)


def test_mean_currents_known_answer(tmp_path):
    time = np.linspace(0, 10e-6, 1001)
    # VDDA draws 1 uA for the first half and 3 uA for the second: 2 uA mean.
    vdda = np.where(time < 5e-6, -1e-6, -3e-6)
    data = np.column_stack([time, vdda, np.full_like(time, -2e-7),
                            np.zeros_like(time), np.full_like(time, 4e-9)])
    np.savetxt(tmp_path / "currents.dat", data, header="time i(vdda) i(vrp) i(vrn) i(vmcs)",
               comments="")
    currents = converter.mean_currents(tmp_path, 0.0, 10e-6)
    assert currents["vdda"] == pytest.approx(-2e-6, rel=1e-3)
    assert currents["vrefp"] == pytest.approx(-2e-7)
    assert currents["vmc"] == pytest.approx(4e-9)
    assert converter.mean_currents(tmp_path, 6e-6, 9e-6)["vdda"] == pytest.approx(-3e-6)
    with pytest.raises(converter.RunError, match="outside"):
        converter.mean_currents(tmp_path, 5e-6, 11e-6)


def test_figures_need_every_name():
    log = "release_time = 4.0205e-06\nsample_time=4.8e-06\n"
    values = converter.figures(log, ["release_time", "sample_time"])
    assert values["sample_time"] - values["release_time"] == pytest.approx(0.7795e-6)
    with pytest.raises(converter.RunError, match="printed no"):
        converter.figures(log, ["release_time", "first_code"])


def test_step_inputs_hold_each_value_for_a_conversion():
    text = converter.step_inputs([0.5, -0.25], 2.4e6)
    positive = text.splitlines()[0]
    assert "0 {vmc+0.250000}" in positive
    assert "{vmc-0.125000}" in positive
    negative = text.splitlines()[1]
    assert "0 {vmc-0.250000}" in negative and "{vmc+0.125000}" in negative


def test_timing_check_catches_a_late_conversion():
    fclk = 2.4e6
    period = converter.conversion_period(fclk)
    first = converter.first_sample_ns(fclk) * 1e-9
    planned = [first + (index + 1) * period + 1 / fclk for index in range(3)]
    converter.check_timing(planned, fclk, "here")
    late = planned[:2] + [planned[2] + 1 / fclk]
    with pytest.raises(converter.RunError, match="planned"):
        converter.check_timing(late, fclk, "here")
