from pathlib import Path

import numpy as np
import pytest

from model import dac as dac_model
from model import decay, diode, fit_host, netlist
from model import sensor as sensor_model

ROOT = Path(__file__).resolve().parents[1]
KIT_LIKE = diode.Diode(7.6e-18, 1.0065, 7.7e-16, 1.64, 1.125, 5.0, 1.69)
EMISSION = 1.01 * 0.02585


def constant(farads):
    return lambda voltage: np.full_like(np.asarray(voltage, dtype=float), farads)


def ideal_dac(base=0.038, lsb=1.15e-4, step_codes=620):
    weights = tuple(lsb * (1 << bit) for bit in range(10))
    return dac_model.Dac((0.3, 0.9), (base, base), (weights, weights), (step_codes * lsb,) * 2)


# DECAY

def test_decay_matches_the_closed_form():
    current = lambda v: 1e-17 * np.exp(v / EMISSION)
    found = decay.decay(current, constant(13e-12), 1.8, [1e-6, 8e-6])
    exact = decay.exponential_decay(1.8, [1e-6, 8e-6], 1e-17, EMISSION, 13e-12)
    assert found == pytest.approx(exact, abs=2e-6)
    assert exact[0] - exact[1] == pytest.approx(EMISSION * np.log(8), rel=1e-4)


def test_doubled_capacitance_raises_the_held_voltage_by_n_vt_ln2():
    current = lambda v: 1e-17 * np.exp(v / EMISSION)
    small = decay.decay(current, constant(13e-12), 1.8, [1e-6])[0]
    large = decay.decay(current, constant(26e-12), 1.8, [1e-6])[0]
    assert large - small == pytest.approx(EMISSION * np.log(2), rel=1e-3)


def test_decay_beyond_the_grid_fails():
    with pytest.raises(ValueError):
        decay.decay(constant(1.0), constant(13e-12), 1.8, [1e-6])


# DIODE FIT

def synthetic_sweeps(device, temps=(-40, -15, 10, 35, 60, 85, 110, 125)):
    voltage = np.arange(0.2, 1.0, 0.005)
    return {t: (voltage, diode.emitter_current(device, voltage, t)) for t in temps}


def test_fit_recovers_known_parameters():
    fitted, worst_error = diode.fit(synthetic_sweeps(KIT_LIKE))
    assert worst_error < 1e-5
    assert fitted.ideality == pytest.approx(KIT_LIKE.ideality, abs=1e-4)
    assert fitted.saturation == pytest.approx(KIT_LIKE.saturation, rel=0.02)


def test_fit_sees_a_doubled_ideality():
    doubled = diode.Diode(7.6e-18, 2.013, 7.7e-16, 3.28, 1.125, 5.0, 1.69)
    voltage = np.arange(0.2, 1.8, 0.005)
    sweeps = {t: (voltage, diode.emitter_current(doubled, voltage, t)) for t in (-40, -15, 10, 35, 60, 85, 110, 125)}
    fitted, _ = diode.fit(sweeps, start=doubled.scaled(saturation=1.3))
    assert fitted.ideality == pytest.approx(2.013, rel=1e-3)


def write_sweep(path, rows):
    path.write_text(" v-sweep current\n" + "\n".join(f" {v} {i}" for v, i in rows) + "\n")


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(diode.SweepError):
        diode.read_sweep(tmp_path / "iv_-40")


def test_garbled_sweep_file_fails(tmp_path):
    path = tmp_path / "iv_25"
    path.write_text(" v-sweep current\n 0.2 1e-13\n 0.205 nan\n 0.21 1.2e-13\n")
    with pytest.raises(diode.SweepError):
        diode.read_sweep(path)
    path.write_text(" v-sweep current\n 0.2 1e-13\n 0.205 high\n 0.21 1.2e-13\n")
    with pytest.raises(diode.SweepError):
        diode.read_sweep(path)


def test_sweep_that_does_not_rise_fails(tmp_path):
    path = tmp_path / "iv_25"
    write_sweep(path, [(0.3, 1e-12), (0.25, 1e-13), (0.35, 1e-11)])
    with pytest.raises(diode.SweepError):
        diode.read_sweep(path)


def test_too_few_temperatures_fail():
    sweeps = synthetic_sweeps(KIT_LIKE, temps=(-40, 27, 125))
    with pytest.raises(diode.SweepError):
        diode.fit(sweeps)


# DAC AND SAR

def test_sar_returns_the_code_below_the_balance():
    dac = ideal_dac()
    target = 0.038 + 10.9 * 1.15e-4
    v_b = 0.6
    code, range_bit, continuous = dac_model.search(dac, v_b * (1 + target), v_b, range_bit=0)
    assert (code, range_bit) == (10, 0)
    assert continuous == pytest.approx(10.9, abs=1e-6)


def test_sar_picks_the_high_window_above_the_range_trial():
    dac = ideal_dac()
    high = 0.038 + (620 + 300.5) * 1.15e-4
    code, range_bit, _ = dac_model.search(dac, 0.6 * (1 + high), 0.6)
    assert (code, range_bit) == (300, 1)
    low = 0.038 + 500.5 * 1.15e-4
    code, range_bit, _ = dac_model.search(dac, 0.6 * (1 + low), 0.6)
    assert (code, range_bit) == (500, 0)


def test_positive_offset_lowers_the_code():
    dac = ideal_dac()
    v_a, v_b = 0.6 * (1 + 0.038 + 400 * 1.15e-4), 0.6
    assert dac_model.search(dac, v_a, v_b, 3e-3)[0] < dac_model.search(dac, v_a, v_b)[0]


# TRIM

def test_ideal_diode_trims_to_zero():
    kelvin = np.arange(-40.0, 126.0) + 273.15
    slope_a, slope_dv = 2.0e-3, 0.185e-3  # lambda (V/K) and kappa (V/K)
    v_a = 1.25 - slope_a * kelvin
    v_b = v_a - slope_dv * kelvin
    ratios = v_a / v_b - 1
    errors = sensor_model.trimmed_errors_from_ratio(kelvin - 273.15, ratios, slope_a / slope_dv)
    assert np.max(np.abs(errors)) < 1e-9
    detuned = sensor_model.trimmed_errors_from_ratio(kelvin - 273.15, ratios, 2 * slope_a / slope_dv)
    assert np.max(np.abs(detuned)) > 0.5


def test_best_alpha_finds_lambda_over_kappa():
    kelvin = np.arange(-40.0, 126.0) + 273.15
    v_a = 1.25 - 2.0e-3 * kelvin
    ratios = v_a / (v_a - 0.185e-3 * kelvin) - 1
    alpha, error = sensor_model.best_alpha(kelvin - 273.15, ratios)
    assert alpha == pytest.approx(2.0 / 0.185, abs=0.01)
    assert error < 0.01


def test_worst_in_both_orders():
    assert sensor_model.worst([0.1, -0.3]) == 0.3
    assert sensor_model.worst([-0.3, 0.1]) == 0.3
    assert sensor_model.worst([0.2, 0.5]) == 0.5
    assert sensor_model.worst([0.5, 0.2]) == 0.5


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(ValueError):
        sensor_model.worst([])
    with pytest.raises(ValueError):
        sensor_model.worst([0.1, float("nan")])


# WHOLE SENSOR

def simple_sensor(device=KIT_LIKE, farads=14.4e-12):
    return sensor_model.Sensor(device, device, constant(farads), constant(farads), ideal_dac(), 1.8)


def test_doubled_n_moves_the_code():
    single = diode.Diode(7.6e-18, 1.0065, 1e-30, 1.64, 1.125, 5.0, 1.69)
    doubled = diode.Diode(7.6e-18, 2.013, 1e-30, 1.64, 1.125, 5.0, 1.69)
    base = sensor_model.conversion(simple_sensor(single), 25.0)
    moved = sensor_model.conversion(simple_sensor(doubled), 25.0)
    assert (moved["v_a"] - moved["v_b"]) / (base["v_a"] - base["v_b"]) == pytest.approx(2.0, rel=0.03)
    # X is nearly ratiometric in n, so the code moves far less than the voltages
    assert abs(moved["continuous_full"] - base["continuous_full"]) > 10


def test_doubled_capacitance_moves_the_held_voltages():
    base = sensor_model.held_voltages(simple_sensor(), 25.0)
    doubled = sensor_model.held_voltages(simple_sensor(farads=28.8e-12), 25.0)
    step = KIT_LIKE.ideality * diode.thermal_voltage(25.0) * np.log(2)
    assert doubled[0] - base[0] == pytest.approx(step, rel=0.05)
    assert doubled[1] - base[1] == pytest.approx(step, rel=0.05)


def test_stop_step_is_added_to_the_held_voltages():
    plain = simple_sensor()
    stopped = plain.with_changes(stop_c=(-40.0, 125.0), stop_a=(1e-3, 2e-3), stop_b=(0.5e-3, 0.5e-3))
    before = sensor_model.held_voltages(plain, 42.5)
    after = sensor_model.held_voltages(stopped, 42.5)
    assert after[0] - before[0] == pytest.approx(1.5e-3)
    assert after[1] - before[1] == pytest.approx(0.5e-3)


def test_window_margins_shrink_with_the_offset():
    sensor = simple_sensor()
    cold, hot = sensor_model.window_margins(sensor, offset_v=0.0)
    cold_off, hot_off = sensor_model.window_margins(sensor, offset_v=3e-3)
    assert cold_off < cold
    assert hot_off < hot


# NETLIST

CDAC_TEXT = """.subckt cdac vdda_g vss top bot9
xc9 top bot9 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=256 mult=256 $ 512 LSB
xcoff top vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 m=123
+ mult=123
cwire top vss 20f
.ends cdac
"""


def test_mim_groups_and_units():
    groups = netlist.mim_groups(CDAC_TEXT, "cdac")
    assert netlist.units_on(groups, "top", "bot9") == (256, (1.1, 1.1))
    assert netlist.units_on(groups, "top", "vss")[0] == 123
    assert netlist.mim_capacitance((1.1, 1.1), 1) == pytest.approx(3.125e-15)
    assert netlist.mim_sigma((1.1, 1.1), 4) == pytest.approx(0.0047 / (1.5625 * 4) ** 0.5)


def test_missing_group_or_cell_fails():
    groups = netlist.mim_groups(CDAC_TEXT, "cdac")
    with pytest.raises(netlist.NetlistError):
        netlist.units_on(groups, "top", "bot8")
    with pytest.raises(netlist.NetlistError):
        netlist.mim_groups(CDAC_TEXT, "sense_pair")


def test_top_level_wires():
    wires = netlist.wire_capacitance(ROOT / "cells" / "ammdiodethermal.spice", ("cap_a", "cap_b", "dac_top"))
    assert wires == {"cap_a": pytest.approx(40e-15), "cap_b": pytest.approx(40e-15), "dac_top": 0.0}


# HOST CONSTANTS

PRINTOUT = "alpha = 11.62\nstep_lsb = 620.04\noffset_lsb = 332.14\nlsb_per_ca = 0.000114587\n"


def test_generated_block_replaces_the_constants():
    text = f"x = 1\n{fit_host.BEGIN}\nALPHA = 1\n{fit_host.END}\ny = 2\n"
    new = fit_host.rewrite_host(text, fit_host.read_printout(PRINTOUT))
    assert "ALPHA = 11.62" in new and "LSB_PER_CA = 1.1459e-04" in new and "STEP_LSB = 620.0" in new
    assert new.startswith("x = 1\n") and new.endswith("y = 2\n")
    assert "generated by" in new.lower()


def test_printout_without_a_constant_fails():
    with pytest.raises(fit_host.PrintoutError):
        fit_host.read_printout("alpha = 11.6\nstep_lsb = 620\n")
    with pytest.raises(fit_host.PrintoutError):
        fit_host.read_printout(PRINTOUT.replace("11.62", "eleven"))


def test_host_file_holds_one_generated_block():
    text = (ROOT / "model" / "host.py").read_text()
    assert text.count(fit_host.BEGIN) == 1 and text.count(fit_host.END) == 1


def test_share_deck_line_is_rewritten():
    text = "let value = low/1.1496e-4\necho \"window_lsb = $&value\"\n"
    assert "low/1.1446e-04" in fit_host.rewrite_share(text, 1.1446e-4)
    with pytest.raises(fit_host.PrintoutError):
        fit_host.rewrite_share("echo nothing\n", 1.1446e-4)


# BENCH PRINTOUTS

def load_bench():
    import importlib.util

    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_missing_or_garbled_bench_figure_fails():
    bench = load_bench()
    from conversion import ConversionError, read_figures

    figures = read_figures("c_a_0 = 1.43e-11\nc_b_0 = nan\n")
    assert bench.figure(figures, "c_a_0") == pytest.approx(1.43e-11)
    with pytest.raises(ConversionError):
        bench.figure(figures, "c_b_0")
    with pytest.raises(ConversionError):
        bench.figure(figures, "c_a_1")
    with pytest.raises(ConversionError):
        read_figures("held_base_0 = -1V?\n")


# CAP CORNER OF THE BENCH

def load_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_bench_reads_the_cap_corner(monkeypatch, tmp_path):
    bench = load_bench()
    netlist_file = tmp_path / "cells.spice"
    netlist_file.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist_file))
    assert bench.CAP_CORNERS["typ"] == "typical"
    for value in ("medium", "", "nokit"):
        monkeypatch.setenv("SIGNOFF_CAP", value)
        with pytest.raises(bench.ConversionError):
            bench.mim_groups(14e-12)
    monkeypatch.delenv("SIGNOFF_CAP")
    with pytest.raises(bench.ConversionError):
        bench.mim_groups(14e-12)
