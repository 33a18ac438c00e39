# ----------------------------------------------------------------------
# test_blocks.py  fits and checks of the model's block runs
# ----------------------------------------------------------------------
import json
import math
import os
from pathlib import Path

import numpy as np
import pytest

from model import blocks
from model.equations import settling_error

CASES = Path(__file__).parent / "cases" / "blocks"
UNIT  = 13.44 * 13.44                    # um^2 of one array unit
HALF  = 1.65


# ======================================================================
# Synthetic waveforms
# ======================================================================

def step_response(slew=2e7, tau=20e-9, step=1.8, jump=0.0, start=260e-9, stop=500e-9):
    """Slew-limited ramp into a single pole, with an optional jump at the start."""
    time = np.arange(0.0, stop, 0.05e-9)
    t = time - start
    ramp_end = max(abs(step) - slew * tau - abs(jump), 0.0) / slew
    direction = math.copysign(1.0, step)
    v = np.where(t < ramp_end, jump + direction * slew * t,
                 step - direction * slew * tau * np.exp(-(t - ramp_end) / tau))
    v = np.where(t < 0.0, 0.0, v)
    return time, v - 0.9 * direction


def pulse(time, rise, fall, edge=1e-9):
    """0 to 2 HALF between rise and fall, with linear edges."""
    up = np.clip((time - rise) / edge + 0.5, 0.0, 1.0)
    down = np.clip((time - fall) / edge + 0.5, 0.0, 1.0)
    return 2 * HALF * (up - down)


def phases(stop=1020e-9, late=0.0):
    """ph1 and ph2 of two cycles, clk rising at t = 0 from the phi2 state.

    late delays the falls of the second cycle only.
    """
    time = np.arange(0.0, stop, 0.1e-9)
    ph1 = pulse(time, 11e-9, 253.4e-9) + pulse(time, 511e-9, 753.4e-9 + late)
    ph2 = (pulse(time, -1e-6, 3.4e-9) + pulse(time, 260.9e-9, 503.4e-9)
           + pulse(time, 760.9e-9 + late, 1003.4e-9 + late))
    return time, ph1, ph2


def ringing(period=60e-9, envelope=50e-9, start=260e-9, stop=500e-9):
    """Unit step of a damped cosine: 1 - exp(-t / envelope) cos(2 pi t / period)."""
    time = np.arange(0.0, stop, 0.05e-9)
    t = np.clip(time - start, 0.0, None)
    return time, 1.0 - np.exp(-t / envelope) * np.cos(2 * math.pi * t / period) - 0.5


# ======================================================================
# Crossings and phase falls
# ======================================================================

def test_crossing_edges_and_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert blocks.crossing(time, wave, 1.0, "rise") == pytest.approx(0.5)
    assert blocks.crossing(time, wave, 1.0, "fall") == pytest.approx(2.5)
    assert blocks.crossing(time, wave, 0.5, "fall") == pytest.approx(2.75)
    with pytest.raises(blocks.BlockError):
        blocks.crossing(time, wave, 1.0, "rise", after=1.0)
    with pytest.raises(ValueError):
        blocks.crossing(time, wave, 1.0, "up")


def test_phase_falls_known_answer():
    time, ph1, ph2 = phases()
    t_phi1, t_phi2 = blocks.phase_falls(time, ph1, ph2, HALF)
    assert t_phi1 == pytest.approx(253.4e-9, abs=0.05e-9)
    assert t_phi2 == pytest.approx(503.4e-9, abs=0.05e-9)


def test_phase_falls_of_a_later_cycle():
    time, ph1, ph2 = phases(late=2e-9)
    t_phi1, t_phi2 = blocks.phase_falls(time, ph1, ph2, HALF, cycle=1)
    assert t_phi1 == pytest.approx(255.4e-9, abs=0.05e-9)
    assert t_phi2 == pytest.approx(505.4e-9, abs=0.05e-9)
    assert blocks.phase_falls(time, ph1, ph2, HALF)[0] == pytest.approx(253.4e-9, abs=0.05e-9)


def test_swapped_phases_fail():
    time, ph1, ph2 = phases()
    with pytest.raises(blocks.BlockError):
        blocks.phase_falls(time, ph2, ph1, HALF)


def test_phase_that_never_falls_fails():
    time, ph1, ph2 = phases(stop=700e-9)
    with pytest.raises(blocks.BlockError):
        blocks.phase_falls(time, ph1, ph2, HALF, cycle=1)


def test_clkgen_deck_starts_without_operating_point_and_runs_past_the_read_cycle():
    text = (blocks.DECKS / "clkgen.sp").read_text()
    tran = [line.split() for line in text.splitlines() if line.strip().startswith("tran ")]
    assert len(tran) == 1 and tran[0][-1] == "uic"
    stop = float(tran[0][2].rstrip("n")) * 1e-9
    assert stop > (blocks.CLKGEN_CYCLE + 1) * blocks.PERIOD + 10e-9
    assert ".ic v(ph2)={vdd}" in text


# ======================================================================
# Settling
# ======================================================================

def test_slew_and_tau_known_answer():
    time, v = step_response()
    result = blocks.settling(time, v, 260e-9, 499e-9)
    assert result["method"] == "tail"
    assert result["step_v"] == pytest.approx(1.8, rel=1e-4)
    assert result["slew_v_per_s"] == pytest.approx(2e7, rel=1e-3)
    assert result["tau_s"] == pytest.approx(20e-9, rel=0.02)


def test_feedthrough_is_not_taken_for_slew():
    time, v = step_response(jump=0.3)
    result = blocks.settling(time, v, 260e-9, 499e-9)
    assert result["slew_v_per_s"] == pytest.approx(2e7, rel=1e-3)


def test_falling_step_and_other_values():
    time, v = step_response(slew=4e7, tau=10e-9, step=-1.2)
    result = blocks.settling(time, v, 260e-9, 499e-9)
    assert result["step_v"] == pytest.approx(-1.2, rel=1e-4)
    assert result["slew_v_per_s"] == pytest.approx(4e7, rel=1e-3)
    assert result["tau_s"] == pytest.approx(10e-9, rel=0.02)


def test_tail_after_overshoot():
    # a fast pole to the final value and a small opposite slow one
    time = np.arange(0.0, 300e-9, 0.05e-9)
    v = 1.0 - np.exp(-time / 5e-9) + 0.01 * np.exp(-time / 30e-9)
    result = blocks.settling(time, v, 0.0, 299e-9)
    assert result["tau_s"] == pytest.approx(30e-9, rel=0.05)
    assert result["tail_start_s"] > 40e-9


@pytest.mark.parametrize("window", [(300e-9, 300e-9), (400e-9, 300e-9)])
def test_empty_window_fails(window):
    time, v = step_response()
    with pytest.raises(blocks.BlockError):
        blocks.settling(time, v, *window)


def test_flat_response_fails():
    time = np.arange(0.0, 500e-9, 0.1e-9)
    with pytest.raises(blocks.BlockError):
        blocks.settling(time, np.full_like(time, 1.5), 260e-9, 499e-9)


# ======================================================================
# Unsettled responses
# ======================================================================
# Each gives the tau at which the model's settling_error leaves the
# residual that the waveform has at the sample instant.

def test_slow_single_pole_known_answer():
    # 1.8 exp(-239 / 200) = 0.545 V still missing
    time = np.arange(0.0, 500e-9, 0.05e-9)
    v = 1.8 * (1.0 - np.exp(-np.clip(time - 260e-9, 0.0, None) / 200e-9))
    result = blocks.settling(time, v, 260e-9, 499e-9)
    assert result["method"] != "tail"
    assert result["residual_v"] == pytest.approx(1.8 * math.exp(-239 / 200), rel=0.01)

    # the mean slope from 30 % to 60 % counts as slewing in the model, which
    # shortens its tau for the same residual
    error = settling_error(1.8, result["tau_s"], result["slew_v_per_s"], 239e-9)
    assert error == pytest.approx(1.8 * math.exp(-239 / 200), rel=0.01)
    assert result["tau_s"] == pytest.approx(200e-9, rel=0.15)


@pytest.mark.parametrize("knee", [8e-9, 30e-9])
def test_late_slewing_known_answer(knee):
    # slews at SR until knee before the sample instant, then tau = 20 ns
    slew = 1.8 / (239e-9 - knee + 20e-9)
    time, v = step_response(slew=slew, tau=20e-9)
    result = blocks.settling(time, v, 260e-9, 499e-9)
    residual = slew * 20e-9 * math.exp(-knee / 20e-9)
    assert result["slew_v_per_s"] == pytest.approx(slew, rel=1e-3)
    assert result["residual_v"] == pytest.approx(residual, rel=0.02)
    assert result["tau_s"] == pytest.approx(20e-9, rel=0.05)
    error = settling_error(1.8, result["tau_s"], result["slew_v_per_s"], 239e-9)
    assert error == pytest.approx(residual, rel=0.02)


def test_slewing_through_the_window_fails():
    time, v = step_response(slew=5e6)
    with pytest.raises(blocks.BlockError, match="slews up to the sample instant"):
        blocks.settling(time, v, 260e-9, 499e-9)


@pytest.mark.parametrize("period, envelope", [(60e-9, 50e-9), (80e-9, 60e-9)])
def test_ringing_known_answer(period, envelope):
    time, v = ringing(period, envelope)
    result = blocks.settling(time, v, 260e-9, 499e-9)
    assert result["method"] == "envelope"
    residual = math.exp(-239e-9 / envelope)
    assert abs(result["residual_v"]) == pytest.approx(residual, rel=0.05)
    error = settling_error(1.0, result["tau_s"], result["slew_v_per_s"], 239e-9)
    assert abs(error) == pytest.approx(residual, rel=0.05)


def test_small_overshoot_is_not_taken_for_the_tail():
    # an overshoot lobe of 2.5e-4, just above the lower band, after a
    # 12 ns decay
    time = np.arange(0.0, 260e-9, 0.05e-9)
    v = 1.0 - np.exp(-time / 12e-9) + 2.5e-4 * (np.exp(-time / 40e-9) - np.exp(-time / 12e-9)) / 0.478
    result = blocks.settling(time, v, 0.0, 250e-9)
    assert result["method"] == "tail"
    assert result["tau_s"] == pytest.approx(12e-9, rel=0.05)


def test_slope_residual_known_answer():
    # slope SR / 2 at 100 ns falling with tau = 20 ns to the end at 160 ns
    grid = np.arange(0.0, 160e-9, 0.1e-9)
    slew, tau, t_half = 1e7, 20e-9, 100e-9
    slope = np.where(grid < t_half, slew, 0.5 * slew * np.exp(-(grid - t_half) / tau))
    end_slope = 0.5 * slew * math.exp(-60e-9 / tau)
    residual = blocks.slope_residual(grid, slope, end_slope, slew, 20e-9, 160e-9, 1.0)
    assert residual == pytest.approx(tau * end_slope, rel=0.02)
    assert blocks.slope_residual(grid, slope, -end_slope, slew, 20e-9, 160e-9, 1.0) < 0.0


@pytest.mark.parametrize("size, tau, slew", [(1.0, 100e-9, 1e9), (1.8, 20e-9, 8e6), (0.5, 30e-9, 2e7)])
def test_model_tau_inverts_settling_error(size, tau, slew):
    residual = settling_error(size, tau, slew, 240e-9)
    assert blocks.model_tau(size, slew, 240e-9, residual) == pytest.approx(tau, rel=1e-6)
    assert blocks.model_tau(size, slew, 240e-9, 2 * residual) > tau


def test_transfer_window_and_sample():
    time, v = step_response(stop=520e-9)
    phase = pulse(time, 260e-9, 503e-9)
    early = pulse(time, 260e-9, 497e-9)
    result = blocks.transfer(time, v, phase, early, HALF)
    assert result["window_s"] == pytest.approx(243e-9, abs=0.05e-9)
    assert result["tau_s"] == pytest.approx(20e-9, rel=0.02)


# ======================================================================
# Noise, impedance and mismatch
# ======================================================================

def test_noise_power_white_and_flicker():
    frequency = np.geomspace(1e3, 1e9, 121)
    white = np.full_like(frequency, 5e-9)
    assert blocks.noise_power(frequency, white, 1e7) == pytest.approx(25e-18 * (1e7 - 1e3), rel=1e-4)

    # 1/f density: S = a / f integrates to a ln(f2 / f1)
    flicker = np.sqrt(1e-14 / frequency)
    assert blocks.noise_power(frequency, flicker, 1e5) == pytest.approx(1e-14 * math.log(100), rel=1e-4)


def test_noise_outside_spectrum_fails():
    frequency = np.geomspace(1e3, 1e8, 101)
    with pytest.raises(blocks.BlockError):
        blocks.noise_power(frequency, np.full_like(frequency, 5e-9), 1e9)
    with pytest.raises(blocks.BlockError):
        blocks.noise_power(frequency, -np.ones_like(frequency), 1e7)


def test_sampled_variance_of_v1():
    # 300 nV/sqrt(Hz) to 10 MHz, then falling as 1/f: 9e-14 (1e7 - 1e5) in
    # the flat part and 9e-14 1e7 (1 - 1e7 / 1e9) above it
    frequency = np.geomspace(1e3, 1e9, 121)
    density = 300e-9 * np.minimum(1.0, 1e7 / frequency)
    expected = 9e-14 * (1e7 - 1e5) + 9e-14 * 1e7 * (1.0 - 1e-2)
    assert blocks.sampled_variance(frequency, density) == pytest.approx(expected, rel=2e-3)

    # flat to the top of the sweep, falling by less than 20 dB, or a sweep
    # short of the band
    with pytest.raises(blocks.BlockError, match="fallen away"):
        blocks.sampled_variance(frequency, np.full_like(frequency, 300e-9))
    with pytest.raises(blocks.BlockError, match="fallen away"):
        blocks.sampled_variance(frequency, 300e-9 * np.minimum(1.0, 3e8 / frequency))
    with pytest.raises(blocks.BlockError):
        blocks.sampled_variance(frequency[:-10], density[:-10])


def test_vcm_impedance():
    z = blocks.vcm_impedance()
    assert z.real == pytest.approx(14.420, abs=1e-3)
    assert z.imag == pytest.approx(-22.651, abs=1e-3)
    assert blocks.vcm_impedance(100.0, 10e-9).real == pytest.approx(100 / (1 + math.pi ** 2), rel=1e-9)


def test_array_areas_extracted():
    areas = blocks.array_areas((CASES / "caps_int1.spice").read_text())
    assert areas["c_i1"] == pytest.approx(10 * UNIT)
    assert areas["c_fb"] == pytest.approx(5 * UNIT)
    assert areas["c_dac"] == pytest.approx(2 * UNIT)


def test_array_areas_schematic_multiplier():
    areas = blocks.array_areas((CASES / "caps_int1_schematic.spice").read_text())
    assert (areas["c_i1"], areas["c_fb"], areas["c_dac"]) == pytest.approx((10 * UNIT, 5 * UNIT, 2 * UNIT))


@pytest.mark.parametrize("name", ["caps_int1_no_dac.spice", "ngspice_ok.log"])
def test_array_areas_incomplete_fail(name):
    with pytest.raises(blocks.BlockError):
        blocks.array_areas((CASES / name).read_text())


def test_ratio_sigma():
    # 1 % / sqrt(area) for each capacitor, added in quadrature
    expected = 0.01 * math.sqrt(1 / (5 * UNIT) + 1 / (10 * UNIT))
    assert blocks.ratio_sigma(5 * UNIT, 10 * UNIT) == pytest.approx(expected, rel=1e-12)
    assert blocks.ratio_sigma(10 * UNIT, 5 * UNIT) == pytest.approx(expected, rel=1e-12)
    assert blocks.ratio_sigma(2 * UNIT, 10 * UNIT) > expected
    with pytest.raises(blocks.BlockError):
        blocks.ratio_sigma(0.0, UNIT)


# ======================================================================
# ngspice decks and logs
# ======================================================================

def test_compose_order_and_levels():
    deck = "* title line\n.include $ROOT/spice/int1.spice\nR1 a 0 1k\n.end\n"
    text = blocks.compose(deck, "/run/header.spice", "/run/cells.spice", root="/repo")
    lines = text.splitlines()
    assert lines[:4] == ["* title line", '.include "/run/header.spice"', '.include "/run/cells.spice"',
                         '.include "/repo/spice/int1.spice"']
    assert lines[4:] == ["R1 a 0 1k", ".end"]
    with pytest.raises(blocks.BlockError):
        blocks.compose("R1 a 0 1k\n", "h", "n")


def test_every_deck_has_a_title_and_no_netlist_of_its_own():
    for name in blocks.DECK_FIGURES:
        text = (blocks.DECKS / f"{name}.sp").read_text()
        assert text.startswith("* ") and "build/netlist" not in text, name
        assert "rusage all" in text and "num_threads=1" in text, name


def test_log_figures_and_iterations():
    text = (CASES / "ngspice_ok.log").read_text()
    assert blocks.log_errors(text) == []
    values = blocks.figures(text, ["ota1_gain_db", "ota2_gain_db"])
    assert values == {"ota1_gain_db": 78.2058, "ota2_gain_db": 78.2057}
    assert blocks.iterations(text) == 959


@pytest.mark.parametrize("name", ["ngspice_timestep.log", "ngspice_failed_measure.log", "ngspice_transient_op.log"])
def test_log_errors_found(name):
    assert blocks.log_errors((CASES / name).read_text())


@pytest.mark.parametrize("text", ["", "a_db = \n", "a_db = 1\na_db = 2\n", "a_db = nan\n", "a_db = x1\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(blocks.BlockError):
        blocks.figures(text, ["a_db"])


def test_missing_iterations_fail():
    with pytest.raises(blocks.BlockError):
        blocks.iterations("a_db = 1\n")


@pytest.mark.parametrize("text", ["", "1 2 3\n" * 20, "1 2\n" * 20, "1 x 2 3\n" * 20, "1 nan 1 2\n" * 20])
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(blocks.BlockError):
        blocks.load_waveform(path, 2)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.load_waveform(tmp_path / "none.txt", 1)


# ======================================================================
# Parameter file and the runner
# ======================================================================

def test_check_needs_every_key():
    values = json.loads((Path(__file__).parent / "cases" / "blocks" / "parameters.json").read_text())
    assert blocks.check(dict(values)) == values
    for key in ("ota1_noise_v2", "v1_noise_v2", "corner"):
        broken = dict(values)
        del broken[key]
        with pytest.raises(blocks.BlockError):
            blocks.check(broken)
    for key in ("int1_tau_s", "v1_noise_v2"):
        broken = dict(values, **{key: math.nan})
        with pytest.raises(blocks.BlockError, match=key):
            blocks.check(broken)
    broken = dict(values, c_xin_chip_f=values["c_xin_chip_f"][:3])
    with pytest.raises(blocks.BlockError):
        blocks.check(broken)


def test_runner_without_environment_fails(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert blocks.main([str(tmp_path / "out.json")]) == 1
    assert not (tmp_path / "out.json").exists()


def test_runner_stops_on_ngspice_error(tmp_path, monkeypatch, capsys):
    # a stand-in ngspice that stops as a failed transient does
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'Total iterations = 10'\n"
                                  "echo 'doAnalyses: TRAN:  Timestep too small; time = 3e-07'\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{os.environ['PATH']}")
    for name, value in (("HEADER", "h.spice"), ("NETLIST", "cells.spice"), ("DIR", tmp_path),
                        ("CORNER", "tt"), ("TEMP", "27"), ("VDD", "3.3")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    assert blocks.main([str(tmp_path / "out.json")]) == 1
    assert "deck caps" in capsys.readouterr().err
    assert not (tmp_path / "out.json").exists()


def write_runs(folder):
    """Waveform files of the five waveform decks, in wrdata's column pairs."""
    time, ph1, ph2 = phases(late=1e-9)
    np.savetxt(folder / "clkgen.txt", np.column_stack((time, ph1, time, ph2)))
    time, v = step_response(stop=520e-9)
    np.savetxt(folder / "int1_settle.txt", np.column_stack(
        (time, v, time, pulse(time, 260e-9, 503e-9), time, pulse(time, 260e-9, 497e-9))))
    time, v = step_response(slew=4e7, tau=10e-9, step=1.36, start=11e-9, stop=270e-9)
    np.savetxt(folder / "int2_settle.txt", np.column_stack(
        (time, v, time, pulse(time, 11e-9, 253e-9), time, pulse(time, 11e-9, 249e-9))))
    frequency = np.geomspace(1e3, 1e9, 121)
    np.savetxt(folder / "ota_noise.txt", np.column_stack((frequency, np.full_like(frequency, 6e-9))))
    fall = np.minimum(1.0, 1e7 / frequency)
    np.savetxt(folder / "v1_noise.txt", np.column_stack((frequency, 300e-9 * fall, frequency, 100e-9 * fall)))


RESULTS = {
    "caps":       {"c_i1_f": 2.745e-12, "c_fb_f": 1.3727e-12, "c_dac_f": 5.491e-13,
                   "c_s2_f": 1.098e-12, "c_i2_f": 5.491e-13, "c_off_f": 2.4750e-12},
    "ota_gain":   {"ota1_gain_db": 78.2, "ota2_gain_db": 78.1},
    "z_sum":      {"z_sum_re_ohm": 1411.0, "z_sum_im_ohm": -35.0},
    "c_xin":      {f"c_xin_pos{k}_f": value for k, value in enumerate((5.6e-12, 3.2e-12, 3.5e-12, 5.4e-12))},
    "comparator": {"comparator_offset_v": 1e-4},
}


def environment_of(netlist):
    return {"SIGNOFF_VDD": "3.3", "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_NETLIST": str(netlist)}


def test_parameters_from_runs(tmp_path):
    write_runs(tmp_path)
    values = blocks.parameters(tmp_path, environment_of(CASES / "caps_int1.spice"), RESULTS)
    assert list(values) == blocks.KEYS
    assert values["mim_scale"] == pytest.approx(1.1)
    assert values["t_phi1_fall_s"] == pytest.approx(254.4e-9, abs=0.05e-9)
    assert values["t_phi2_fall_s"] == pytest.approx(504.4e-9, abs=0.05e-9)
    assert values["int1_tau_s"] == pytest.approx(20e-9, rel=0.02)
    assert values["int2_tau_s"] == pytest.approx(10e-9, rel=0.02)
    assert values["int1_slew_v_per_s"] == pytest.approx(2e7, rel=1e-3)
    assert values["int2_slew_v_per_s"] == pytest.approx(4e7, rel=1e-3)
    assert values["int1_window_s"] == pytest.approx(243e-9, abs=0.05e-9)
    assert values["int2_window_s"] == pytest.approx(242e-9, abs=0.05e-9)
    bandwidth = 1 / (2 * math.pi * values["int1_tau_s"])
    assert values["ota1_noise_v2"] == pytest.approx(36e-18 * (bandwidth - 1e3), rel=1e-3)
    # phi2 and phi1 samples add: (9e-14 + 1e-14) V^2/Hz over the band
    assert values["v1_noise_v2"] == pytest.approx(1e-13 * 2.0 * (1e7 - 1e5), rel=2e-3)
    assert values["c_xin_chip_f"] == [5.6e-12, 3.2e-12, 3.5e-12, 5.4e-12]
    assert values["c_dac_sigma_rel"] == pytest.approx(0.01 * math.sqrt(1 / (2 * UNIT) + 1 / (10 * UNIT)))


@pytest.mark.parametrize("name", ["clkgen.txt", "int1_settle.txt", "int2_settle.txt", "ota_noise.txt",
                                  "v1_noise.txt"])
def test_parameters_name_the_deck_of_a_missing_run(tmp_path, name):
    write_runs(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(blocks.BlockError, match=f"deck {name[:-4]}"):
        blocks.parameters(tmp_path, environment_of(CASES / "caps_int1.spice"), RESULTS)
