# ----------------------------------------------------------------------------
# test_converter.py
# Reading codes and currents from whole-converter runs
# ----------------------------------------------------------------------------

import os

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


def test_segment_keeps_its_first_conversions(tmp_path):
    write_codes_data(tmp_path, [7, 512, 513, 514, 0])
    codes, times = converter.segment_codes(tmp_path, VDDD, 3)
    assert codes == [7, 512, 513]
    assert len(times) == 3
    with pytest.raises(converter.RunError, match="expected"):
        converter.segment_codes(tmp_path, VDDD, 6)


def test_segment_stop_follows_the_last_drdy_fall():
    fclk = 2.4e6
    stop = converter.segment_stop_ns(fclk, 4)
    last_fall = converter.first_sample_ns(fclk) + 1e9 * (4 * 12 + 1) / fclk
    assert stop == pytest.approx(last_fall + converter.TAIL_NS)
    assert converter.segment_stop_ns(fclk, 7) - stop == pytest.approx(3 * 5000.0)


def header(tmp_path, vdd, vddd):
    path = tmp_path / "header.spice"
    path.write_text(f"* corner\n.temp 27\n.param vdd={vdd}\n.param vddd={vddd}\n"
                    ".param vmc=0.5\n")
    return path


def test_supplies_apart_by_more_than_50_mv_are_refused(tmp_path):
    with pytest.raises(converter.RunError, match="VDDA 1.08 V and VDDD 1.32 V"):
        converter.check_supplies(header(tmp_path, 1.08, 1.32))
    with pytest.raises(converter.RunError, match="differ by 60 mV"):
        converter.check_supplies(header(tmp_path, 1.32, 1.26))


def test_supplies_within_50_mv_pass(tmp_path):
    assert converter.check_supplies(header(tmp_path, 1.08, 1.08))["vddd"] == 1.08
    assert converter.check_supplies(header(tmp_path, 1.2, 1.25))["vdd"] == 1.2


def test_header_without_vddd_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".param vdd=1.2\n")
    with pytest.raises(converter.RunError, match="no .param vddd"):
        converter.check_supplies(path)


def test_block_runs_refuse_a_split_supply(tmp_path, monkeypatch):
    from benches import model_blocks
    monkeypatch.setenv("SIGNOFF_HEADER", str(header(tmp_path, 1.08, 1.32)))
    with pytest.raises(converter.RunError, match="differ by 240 mV"):
        model_blocks.parameters(str(tmp_path / "blocks"), 1)
    assert not (tmp_path / "blocks").exists()


def test_pool_takes_a_share_of_the_cores(monkeypatch):
    cores = len(os.sched_getaffinity(0))
    monkeypatch.setenv("BENCH_JOBS", "1")
    assert converter.pool_size() == cores
    monkeypatch.setenv("BENCH_JOBS", str(cores * 4))
    assert converter.pool_size() == 1
    monkeypatch.setenv("BENCH_JOBS", "two")
    with pytest.raises(converter.RunError, match="BENCH_JOBS"):
        converter.pool_size()


def test_supply_charges_known_answer(tmp_path):
    time = np.linspace(0, 10e-6, 1001)
    # VDDA draws 1 uA for the first half and 3 uA for the second: 20 pC.
    vdda = np.where(time < 5e-6, -1e-6, -3e-6)
    data = np.column_stack([time, vdda, np.full_like(time, -2e-7),
                            np.zeros_like(time), np.full_like(time, 4e-9)])
    np.savetxt(tmp_path / "currents.dat", data, header="time i(vdda) i(vrp) i(vrn) i(vmcs)",
               comments="")
    charges = converter.supply_charges(tmp_path, 0.0, 10e-6)
    assert charges["vdda"][0] == pytest.approx(20e-12, rel=1e-3)
    assert charges["vrefp"] == pytest.approx((2e-12, 2e-12, 0.0))
    assert charges["vmc"] == pytest.approx((-4e-14, 0.0, 4e-14))
    assert converter.supply_charges(tmp_path, 6e-6, 9e-6)["vdda"][0] == pytest.approx(9e-12)
    with pytest.raises(converter.RunError, match="outside"):
        converter.supply_charges(tmp_path, 5e-6, 11e-6)


def pulse_train(count, period, width, height, offset):
    """Solver-like points of a train of triangular current pulses, each of
    charge height x width / 2, placed off any uniform grid."""
    time, current = [0.0], [0.0]
    for index in range(count):
        start = offset + index * period
        time += [start, start + width / 2, start + width]
        current += [0.0, height, 0.0]
    time.append(count * period + offset)
    current.append(0.0)
    return np.array(time), np.array(current)


def test_narrow_pulses_between_grid_points_keep_their_charge():
    # 100 pulses of 0.1 ns and -20 uA (1 fC each) every 400 ns, off the
    # 0.2 ns steps of a uniform grid of 200001 points over 40 us: the grid
    # samples them at a few phases only, the solver's points give 100 fC.
    time, current = pulse_train(100, 400e-9, 0.1e-9, -20e-6, 13.37e-9)
    drawn, sourced, returned = converter.window_charge(time, current, 0.0, time[-1])
    assert drawn == pytest.approx(100e-15, rel=1e-9)
    assert sourced == pytest.approx(100e-15, rel=1e-9)
    assert returned == 0.0
    grid = np.linspace(0.0, time[-1], 200001)
    on_grid = -np.mean(np.interp(grid, time, current)) * time[-1]
    assert abs(on_grid - 100e-15) > 10e-15


def test_sourced_and_returned_charge_cut_at_zero():
    # +1 uA to -1 uA in a straight line over 2 ns: 0.5 fC returned, then
    # 0.5 fC sourced, net zero; a swapped sign would read them the other way.
    time = np.array([0.0, 2e-9])
    current = np.array([1e-6, -1e-6])
    drawn, sourced, returned = converter.window_charge(time, current, 0.0, 2e-9)
    assert drawn == pytest.approx(0.0, abs=1e-24)
    assert returned == pytest.approx(0.5e-15)
    assert sourced == pytest.approx(0.5e-15)
    # The first nanosecond alone: only the returned part
    drawn, sourced, returned = converter.window_charge(time, current, 0.0, 1e-9)
    assert (drawn, sourced, returned) == pytest.approx((-0.5e-15, 0.0, 0.5e-15))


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


def test_timestep_stops_fall_back_in_order(tmp_path, monkeypatch):
    (tmp_path / "segment.sp").write_text(".option method=gear reltol=1e-4 rshunt=1e12\n")
    calls = []

    def stops_unless_trapezoidal(folder, deck):
        calls.append(deck)
        if deck != "segment_trap.sp":
            raise converter.TimestepError(f"{deck}: timestep too small")
        return "log"

    monkeypatch.setattr(converter, "_simulate_once", stops_unless_trapezoidal)
    log = converter.simulate(tmp_path)
    assert calls == ["segment.sp", "segment_reltol.sp", "segment_trap.sp"]
    assert "reltol=5e-5" in (tmp_path / "segment_reltol.sp").read_text()
    assert "method=gear" not in (tmp_path / "segment_trap.sp").read_text()
    assert log.startswith("fallback:") and converter.fallbacks([log]) == 1


def test_a_stop_in_every_deck_fails(tmp_path, monkeypatch):
    (tmp_path / "segment.sp").write_text(".option method=gear reltol=1e-4 rshunt=1e12\n")

    def always_stops(folder, deck):
        raise converter.TimestepError(f"{deck}: timestep too small")

    monkeypatch.setattr(converter, "_simulate_once", always_stops)
    with pytest.raises(converter.RunError, match="segment_tight.sp"):
        converter.simulate(tmp_path)
