# ----------------------------------------------------------------------------
# tests/test_measure.py : known-answer tests of the testbench post-processing
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import function, separation, spectrum
from measure.waves import WaveError, Waves, crossings, read

CASES = "tests/cases"


# ---------------------------------------------------------------- waveform files

def test_read_named_columns():
    waves = read(f"{CASES}/waves_good.txt")
    assert list(waves.time) == [0.0, 1e-9, 2e-9]
    assert waves["v(out)"][2] == pytest.approx(0.9)
    assert waves.at("v(out)", 1.5e-9)[0] == pytest.approx(0.65)


@pytest.mark.parametrize("name", ["waves_missing.txt", "waves_garbled.txt", "waves_short_row.txt",
                                  "waves_no_header.txt", "waves_nan.txt"])
def test_bad_files_fail(name):
    with pytest.raises(WaveError):
        read(f"{CASES}/{name}")


def test_unknown_vector_fails():
    with pytest.raises(WaveError):
        read(f"{CASES}/waves_good.txt")["v(nothing)"]


def test_crossings_by_edge():
    time = np.linspace(0, 4, 401)
    wave = np.where((time > 1) & (time < 3), 1.0, 0.0)
    assert crossings(time, wave, 0.5, "rise") == pytest.approx([1.005], abs=0.006)
    assert crossings(time, wave, 0.5, "fall") == pytest.approx([3.0], abs=0.006)
    with pytest.raises(ValueError):
        crossings(time, wave, 0.5, "both")


# ---------------------------------------------------------------- spectrum

def tone(bins, amplitudes, length=64):
    index = np.arange(length)
    return sum(amplitude * np.sin(2 * np.pi * k * index / length + 0.3 * k) for k, amplitude in zip(bins, amplitudes))


def test_sfdr_known_spur():
    record = tone([31, 29], [0.7, 0.7 * 10 ** (-70 / 20)])
    assert spectrum.sfdr_db(record, 31) == pytest.approx(70, abs=0.01)


def test_sfdr_factor_of_two_in_amplitude():
    record = tone([31, 2], [0.7, 2 * 0.7 * 10 ** (-70 / 20)])
    assert spectrum.sfdr_db(record, 31) == pytest.approx(70 - 6.02, abs=0.02)


@pytest.mark.parametrize("order", [(-70, -75), (-75, -70)])
def test_sfdr_takes_largest_spur_in_either_order(order):
    record = tone([31, 2, 29], [0.7, *(0.7 * 10 ** (level / 20) for level in order)])
    assert spectrum.sfdr_db(record, 31) == pytest.approx(70, abs=0.01)


def test_harmonics_fold_to_their_bins():
    index = np.arange(64)
    record = np.sin(2 * np.pi * 31 * index / 64) + 1e-3 * np.cos(2 * np.pi * 62 * index / 64) \
        + 1e-2 * np.sin(2 * np.pi * 93 * index / 64)
    assert spectrum.harmonic_dbc(record, 31, 2) == pytest.approx(-60, abs=0.01)
    assert spectrum.harmonic_dbc(record, 31, 3) == pytest.approx(-40, abs=0.01)


def test_sfdr_wrong_carrier_fails():
    record = tone([31, 2], [0.7, 0.01])
    with pytest.raises(WaveError):
        spectrum.sfdr_db(record, 2)


@pytest.mark.parametrize("record", [np.zeros(4), np.full(64, np.nan)])
def test_sfdr_garbled_record_fails(record):
    with pytest.raises(WaveError):
        spectrum.sfdr_db(record, 31)


# ---------------------------------------------------------------- function figures

SLOT = 62.5e-9
SUPPLY = 1.8


def logic_run(held_error=0.5e-3, current=-40e-6, gap=31.25e-9):
    """The transistor-logic run: three conversions at +0.4 V, then CLK stopped in hold."""
    time = np.arange(0, 4 * 16 * SLOT, SLOT / 20)
    columns = {name: np.zeros_like(time) for name in ("ph1e", "ph1", "ph2", "hold", "voutp", "voutn")}
    columns["srcp"], columns["srcn"] = np.full_like(time, 1.1), np.full_like(time, 0.7)
    for index in range(4):
        start = index * 16 * SLOT
        stopped = index == 3
        columns["ph1e"][(time >= start + SLOT) & (time < start + 3 * SLOT)] = SUPPLY
        columns["ph1"][(time >= start + SLOT) & (time < start + 3.5 * SLOT)] = SUPPLY
        columns["hold"][(time >= start + 5 * SLOT) & (stopped | (time < start + 16 * SLOT))] = SUPPLY
        columns["ph2"][(time >= start + 5 * SLOT) & (stopped | (time < start + 17 * SLOT - gap))] = SUPPLY
    columns["voutp"][:] = 0.9 + (0.4 + held_error) / 2
    columns["voutn"][:] = 0.9 - (0.4 + held_error) / 2
    columns["vdda"] = np.full_like(time, SUPPLY)
    columns["vddd"] = np.full_like(time, SUPPLY)
    columns["ivdda"] = np.full_like(time, current)
    columns["ivddd"] = np.zeros_like(time)
    columns["time"] = time
    return Waves(columns)


def synthetic(errors, vgs, step_settle=0.3e-3, range_errors=(0.0, 0.0)):
    """2 warm-up, 16 levels, a held step, 8 rail-and-next conversions, two common-mode segments."""
    levels = np.linspace(-0.8, 0.8, 16)
    rails = [(0.0, 0.9), (0.9, 0.0), (1.8, 0.9), (0.9, 1.8)]
    plan = [(0.9, 0.9)] * 2 + [(0.9 + v / 2, 0.9 - v / 2) for v in levels] + [(0.5, 1.3)]
    steps = [len(plan) - 1]
    for rail in rails:
        plan += [rail, (0.95, 0.85)]
    for offset in (0.1, -0.1):
        plan += [(0.9 + offset + v / 2, 0.9 + offset - v / 2) for v in (-0.8, 0.0, 0.8)]
        plan += [(0.5 + offset, 1.3 + offset)]
        steps.append(len(plan) - 1)
    extended = 5e-6
    time = np.arange(0, (len(plan) + 1) * 16 * SLOT + 3 * extended, SLOT / 20)
    names = ["ph1e", "ph1", "hold", "srcp", "srcn", "voutp", "voutn", "gp", "botp", "gn", "botn", "ccp", "vinp"]
    columns = {name: np.zeros_like(time) for name in names}
    start = 0.0
    for index, (pin_p, pin_n) in enumerate(plan):
        sample, rise = start + 3 * SLOT, start + 5 * SLOT
        fall = start + 16 * SLOT + (extended if index in steps else 0)
        track = (time >= start) & (time < start + 16 * SLOT)
        for name, value in (("srcp", pin_p), ("srcn", pin_n), ("vinp", pin_p), ("ccp", pin_p - 0.002),
                            ("botp", pin_p), ("botn", pin_n), ("gn", pin_n + 1.5),
                            ("gp", pin_p + (vgs[index - 2] if 2 <= index < 18 else 1.5))):
            columns[name][track] = value
        columns["ph1e"][(time >= start + SLOT) & (time < sample)] = SUPPLY
        columns["ph1"][(time >= start + SLOT) & (time < sample + SLOT / 2)] = SUPPLY
        columns["hold"][(time >= rise) & (time < fall)] = SUPPLY
        held = pin_p - pin_n
        if 2 <= index < 18:
            held += errors[index - 2]
        elif steps[1] - 3 <= index < steps[1]:
            held += range_errors[0]
        elif steps[2] - 3 <= index < steps[2]:
            held += range_errors[1]
        shown = (time >= rise) & (time < fall + SLOT)
        columns["voutp"][shown], columns["voutn"][shown] = 0.9 + held / 2, 0.9 - held / 2
        if index == steps[0]:
            columns["voutp"][(time >= rise) & (time < rise + 12 * SLOT)] += step_settle
        start = fall
    columns["vdda"] = np.full_like(time, SUPPLY)
    columns["vddd"] = np.full_like(time, SUPPLY)
    columns["ivdda"] = np.zeros_like(time)
    columns["ivddd"] = np.zeros_like(time)
    columns["testpin"] = np.where(time > time[-1] - 3e-6, SUPPLY, 0.0)
    after = time > start + SLOT
    columns["voutp"][after], columns["voutn"][after] = 0.9, 0.9
    columns["time"] = time
    return Waves(columns)


def test_function_known_answers():
    errors = np.zeros(16)
    errors[5], errors[11] = 1.2e-3, -2.0e-3
    vgs = np.full(16, 1.5)
    vgs[3], vgs[9] = 1.49, 1.52
    result = function.figures(synthetic(errors, vgs))
    assert result["held_error_mv"] == pytest.approx(2.0, abs=0.01)
    assert result["vgs_spread_mv"] == pytest.approx(30, abs=0.1)
    assert result["settling_error_mv"] == pytest.approx(0.3, abs=0.01)
    assert result["ccomp_precharge_mv"] == pytest.approx(-2.0, abs=0.01)
    assert result["rail_sign_errors"] == 0
    assert result["rail_next_error_mv"] == pytest.approx(0, abs=0.01)
    assert result["test_entry_cm_mv"] == pytest.approx(0, abs=0.01)
    assert result["range_error_mv"] == pytest.approx(0, abs=0.01)
    assert result["range_settling_mv"] == pytest.approx(0, abs=0.01)


def test_logic_known_answers():
    result = function.logic_figures(logic_run())
    assert result["power_uw"] == pytest.approx(72, rel=1e-3)
    assert result["phase_gap_ns"] == pytest.approx(31.25, abs=3.2)
    assert result["logic_held_error_mv"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("gap", [-20e-9, 10e-9])
def test_logic_gap_sign_and_size(gap):
    assert function.logic_figures(logic_run(gap=gap))["phase_gap_ns"] == pytest.approx(gap * 1e9, abs=3.2)


@pytest.mark.parametrize("high, low", [(2.0e-3, -0.7e-3), (-0.7e-3, 2.0e-3)])
def test_function_range_worst_end_in_either_order(high, low):
    result = function.figures(synthetic(np.zeros(16), np.full(16, 1.5), range_errors=(high, low)))
    assert result["range_error_mv"] == pytest.approx(2.0, abs=0.01)
    assert result["range_high_error_mv"] == pytest.approx(abs(high) * 1e3, abs=0.01)
    assert result["range_low_error_mv"] == pytest.approx(abs(low) * 1e3, abs=0.01)


def test_logic_needs_three_conversions():
    waves = logic_run()
    waves.columns["hold"][:] = 0
    with pytest.raises(WaveError):
        function.logic_figures(waves)


@pytest.mark.parametrize("first, second", [(2.5e-3, -1.0e-3), (-1.0e-3, 2.5e-3)])
def test_function_worst_error_in_either_order(first, second):
    errors = np.zeros(16)
    errors[2], errors[13] = first, second
    assert function.figures(synthetic(errors, np.full(16, 1.5)))["held_error_mv"] == pytest.approx(2.5, abs=0.01)


def test_function_sign_error_is_counted():
    waves = synthetic(np.zeros(16), np.full(16, 1.5))
    start = 20 * 16 * SLOT + 5e-6
    wrong = (waves.time >= start - 11 * SLOT) & (waves.time < start + SLOT)
    waves.columns["voutp"][wrong], waves.columns["voutn"][wrong] = 1.3, 0.5
    assert function.figures(waves)["rail_sign_errors"] == 1


def test_function_needs_the_extended_hold():
    waves = synthetic(np.zeros(16), np.full(16, 1.5))
    waves.columns["hold"][waves.time > 18 * 16 * SLOT] = 0
    with pytest.raises(WaveError):
        function.figures(waves)


# ---------------------------------------------------------------- device stress

from measure import stress
from measure.netlist import NetlistError, mosfets


def stress_run(first, second):
    time = np.arange(0, 100e-9, 0.05e-9)
    gate = np.full_like(time, first)
    gate[(time > 40e-9) & (time < 43e-9)] = 2.5
    drain = np.full_like(time, second)
    return Waves({"time": time, "v(a.g)": gate, "v(a.d)": drain, "v(b.g)": drain, "v(b.d)": gate})


def test_sustained_ignores_short_spike():
    waves = stress_run(1.9, 0.0)
    assert stress.sustained(waves.time, waves["v(a.g)"]) == pytest.approx(1.9, abs=1e-6)


@pytest.mark.parametrize("first, second", [(1.9, 0.0), (0.0, 1.9)])
def test_stress_worst_device_in_either_order(first, second):
    waves = stress_run(first, second)
    devices = [("a.m", "a.d", "a.g", "0", "0"), ("b.m", "b.d", "b.g", "0", "0")]
    (steady, _), (edge, _), over = stress.figures(waves, devices)
    assert steady == pytest.approx(1.9, abs=1e-6)
    assert edge == pytest.approx(2.5, abs=1e-6)
    assert {"a.m gs", "b.m ds"} <= {pair for pair, _, _ in over}
    assert all(edge > stress.EDGE_LIMIT or steady > stress.STEADY_LIMIT for _, steady, edge in over)


def test_stress_without_devices_fails():
    with pytest.raises(WaveError):
        stress.figures(stress_run(1.0, 0.0), [])


def test_netlist_flattens_ports(tmp_path):
    (tmp_path / "leaf.spice").write_text(
        ".subckt leaf a b vss\nxm1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    (tmp_path / "top.spice").write_text(
        ".include leaf.spice\n.subckt top in out vss\nx1 in mid vss leaf\nx2 mid out vss leaf\n.ends\n")
    found = mosfets(tmp_path / "top.spice", ("xdut", "top", ["pin", "pout", "0"]), root=tmp_path)
    assert found == [("xdut.x1.xm1", "pin", "xdut.mid", "0", "0"), ("xdut.x2.xm1", "xdut.mid", "pout", "0", "0")]


def test_netlist_port_count_mismatch_fails(tmp_path):
    (tmp_path / "top.spice").write_text(".subckt top in out\n.ends\n")
    with pytest.raises(NetlistError):
        mosfets(tmp_path / "top.spice", ("xdut", "top", ["pin"]), root=tmp_path)


# ---------------------------------------------------------------- switch Vgs separation

def order_run(input_slope=-0.027, bottom_slope=-0.005, precharge_slope=0.030, lag=0.3, levels=None):
    """Static levels in a scrambled order, each applied in slot 12, Vgs built from known slopes."""
    if levels is None:
        levels = 0.9 + 0.4 * np.array([0.1, -0.9, 0.7, -0.3, 1.0, -0.6, 0.3, -1.0, 0.5, -0.1, 0.9, -0.5, 0.0,
                                       0.8, -0.7, 0.2, -0.4, 0.6])
    conversion = 16 * SLOT
    time = np.arange(0, (len(levels) + 1) * conversion, SLOT / 100)
    slot = (time / SLOT) % 16
    index = np.clip(((time - 12 * SLOT) // conversion).astype(int) + 1, 0, len(levels))
    padded = np.concatenate([[0.9], levels])
    level, previous = padded[index], padded[np.maximum(index - 1, 0)]
    tracking = (slot >= 1) & (slot < 3.5)
    columns = {"time": time, "vdda": np.full_like(time, SUPPLY),
               "ph1": np.where(tracking, SUPPLY, 0.0),
               "ph1e": np.where((slot >= 1) & (slot < 3), SUPPLY, 0.0),
               "ph2": np.where((slot >= 5) | (slot < 0.5), SUPPLY, 0.0),
               "vinp": level}
    precharge = level - 0.008 - lag * np.maximum(level - previous, 0)
    columns["botp"] = np.where(tracking, level, previous)
    columns["ccp"] = np.where(tracking, 2.5, precharge)
    vgs = 1.6 + input_slope * level + bottom_slope * previous + precharge_slope * precharge
    columns["gp"] = np.where(tracking, level + vgs, 0.0)
    return Waves(columns)


def test_separation_recovers_known_slopes():
    results = separation.figures(order_run())
    assert results["slope_input_mv_per_v"] == pytest.approx(-27 + 30, abs=0.5)
    assert results["slope_bottom_mv_per_v"] == pytest.approx(-5, abs=0.5)
    assert results["slope_precharge_mv_per_v"] == pytest.approx(30, abs=0.5)
    assert results["precharge_short_mv"] == pytest.approx(8 + 0.3 * 0.4 * 1.6 * 1000, abs=1)


def test_separation_tells_bottom_from_input():
    results = separation.figures(order_run(input_slope=-0.005, bottom_slope=-0.027))
    assert results["slope_input_mv_per_v"] == pytest.approx(-5 + 30, abs=0.5)
    assert results["slope_bottom_mv_per_v"] == pytest.approx(-27, abs=0.5)


def test_separation_leaves_out_a_steady_precharge():
    results = separation.figures(order_run(lag=0.0))
    assert "slope_precharge_mv_per_v" not in results
    assert results["slope_input_mv_per_v"] == pytest.approx(-27 + 30, abs=0.5)
    assert results["precharge_short_mv"] == pytest.approx(8, abs=0.1)


def test_separation_refuses_a_monotonic_record():
    with pytest.raises(WaveError):
        separation.figures(order_run(levels=np.linspace(0.5, 1.3, 18)))


def test_sine_figures_spread_of_a_known_vgs():
    results = separation.sine_figures(order_run(bottom_slope=0.0, precharge_slope=0.0, lag=0.0))
    assert results["vgs_spread_sine_mv"] == pytest.approx(0.027 * 0.8 * 1000, abs=0.05)
    assert results["precharge_short_mv"] == pytest.approx(8, abs=0.1)


def test_separation_needs_its_mode():
    with pytest.raises(SystemExit):
        separation.main([f"{CASES}/waves_good.txt"])
