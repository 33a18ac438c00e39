# ----------------------------------------------------------------------
# test_model.py  behavioural model against known answers
# ----------------------------------------------------------------------
import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from meas import loop
from model import equations, figures, params

CASES = Path(__file__).parent / "cases" / "model"
OMEGA = 2.0 * math.pi * 500e3
IDEAL = params.ideal()
LATE = dataclasses.replace(IDEAL, t_phi1_fall_s=256.7e-9, t_phi2_fall_s=506.7e-9)


def replace(base=IDEAL, **changes):
    return dataclasses.replace(base, **changes)


# ======================================================================
# Parameter file
# ======================================================================

def test_example_file_loads_and_round_trips(tmp_path):
    corner = params.load(CASES / "tt.json")
    assert corner.corner == "tt"
    assert corner.c_xin_chip_f[1] == pytest.approx(2.30e-12)
    assert corner.z_sum == complex(1600.0, -15.0)

    params.write(tmp_path / "copy.json", corner)
    assert params.load(tmp_path / "copy.json") == corner


@pytest.mark.parametrize("name, words", [
    ("absent.json", "no such parameter file"),
    ("bad_json.json", "not valid JSON"),
    ("missing_key.json", "missing key z_sum_re_ohm"),
    ("string_value.json", "ota1_gain_db"),
    ("nan_value.json", "ota2_gain_db"),
    ("short_list.json", "c_xin_chip_f"),
    ("extra_key.json", "unknown key _source"),
    ("zero_tau.json", "int1_tau_s"),
])
def test_garbled_file_fails(name, words):
    with pytest.raises(ValueError, match=words) as error:
        params.load(CASES / name)
    assert name in str(error.value)


def test_garbled_values_fail(tmp_path):
    data = json.loads((CASES / "tt.json").read_text())
    for key, value in [("c_dac_f", -1e-13), ("c_xin_chip_f", [1e-12, 2e-12, 0.0, 3e-12]),
                       ("temp_c", True), ("t_phi2_fall_s", 2.0e-7), ("corner", "")]:
        broken = dict(data, **{key: value})
        (tmp_path / "broken.json").write_text(json.dumps(broken))
        with pytest.raises(ValueError, match=key):
            params.load(tmp_path / "broken.json")


def test_command_line_prints_every_figure(capsys):
    assert figures.main([str(CASES / "tt.json")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert {"sndr_db", "sndr_dcfs_db", "noise_ff", "ratio_err_pct_fs", "g_to_i_pct",
            "tracking_i_dc100", "fixed_i_dc000", "square_law_pct_fs"} <= set(printed)

    corner = params.load(CASES / "tt.json")
    square = figures.ratio_error_pct(figures.square_law_term(corner, 1.0, theta_deg=25.0), 0.0)
    assert float(printed["square_law_pct_fs"]) == pytest.approx(square, rel=1e-8)


def test_command_line_fails_on_missing_file(tmp_path, capsys):
    assert figures.main([str(tmp_path / "none.json")]) == 1
    assert "no such parameter file" in capsys.readouterr().err


# ======================================================================
# Ideal limit
# ======================================================================

def test_ideal_model_equals_ideal_loop_bit_for_bit():
    rng = np.random.default_rng(5)
    x = 0.7 * rng.uniform(-1.0, 1.0, 3000)
    reference = loop.run(x)

    ideal_loop = equations.loop_constants(IDEAL, 5e-12)
    assert ideal_loop.leak1 == ideal_loop.gain1 == ideal_loop.leak2 == ideal_loop.transfer2 == 1.0
    for model, expected in zip(equations.run(x, ideal_loop), reference):
        assert np.array_equal(model, expected)

    # the same through the input stage, with every effect on
    branch = figures.sensor_branch(IDEAL, 1, 0.8, tracking=True)
    x = figures.branch_input(IDEAL, 1, branch, 22.5, 2000)
    for model, expected in zip(figures.conversion(IDEAL, 1, branch, 22.5, 2000), loop.run(x)):
        assert np.array_equal(model, expected)


def test_ideal_sndr_is_the_behavioural_figure():
    value = figures.sndr_db(IDEAL)
    assert value == pytest.approx(80.6, abs=0.5)
    assert value == loop.behavioural_sndr(-3.0, offset_hz=305.0)[0]


def test_loop_coefficient_is_two_at_the_design_ratios():
    assert 2.0 * equations.resonator_coefficient(IDEAL) == 2.0

    # C_fb one part in a thousand high moves it by as much
    high = replace(c_fb_f=IDEAL.c_fb_f * 1.001)
    assert 2.0 * equations.resonator_coefficient(high) == pytest.approx(2.002, rel=1e-12)
    corner = replace(c_fb_sigma_rel=1e-3)
    assert equations.resonator_coefficient(corner, mismatch=True) == pytest.approx(1.003, rel=1e-12)


# ======================================================================
# Blocks
# ======================================================================

def test_finite_gain_known_answers():
    # A = 1000, beta = 0.25: g = 1/(1 + 0.004), p = 1.001/1.004
    assert equations.charge_gain(1000.0, 0.25) == pytest.approx(1.0 / 1.004, rel=1e-12)
    assert equations.pole(1000.0, 0.25) == pytest.approx(1.001 / 1.004, rel=1e-12)
    assert equations.open_loop_gain(60.0) == pytest.approx(1000.0)
    assert equations.open_loop_gain(60.0, single_ended=True) == pytest.approx(500.0)

    # beta1 = 2.73 / (2.73 + 0.546 + 1.365 + 4.75)
    assert equations.integrator1_beta(IDEAL, 4.75e-12) == pytest.approx(2.73 / 9.391, rel=1e-9)
    assert equations.integrator2_beta(IDEAL) == pytest.approx(1.0 / 3.0)


def test_settling_error_known_answers():
    # linear: 0.5 V exp(-200/20)
    assert equations.settling_error(0.5, 20e-9, 100e6, 200e-9) == pytest.approx(0.5 * math.exp(-10.0))
    assert equations.settling_error(-0.5, 20e-9, 100e6, 200e-9) == pytest.approx(-0.5 * math.exp(-10.0))

    # 3 V at 100 V/us: 10 ns of slewing to 2 V, then 190 ns of settling
    assert equations.settling_error(3.0, 20e-9, 100e6, 200e-9) == pytest.approx(2.0 * math.exp(-9.5))

    # still slewing at the end: 3 V less 100 V/us x 20 ns
    assert equations.settling_error(-3.0, 1e-9, 100e6, 20e-9) == pytest.approx(-1.0)


def test_window_charge_lands_in_its_quadrant():
    # ideal timing at 22.5 degrees: C in odd cycles, G in even ones
    start, end = equations.cycle_times(IDEAL, 8)
    theta = math.radians(22.5)
    capacitive = equations.window_charge(1e-12, 0.0, theta, start, end)
    conductive = equations.window_charge(0.0, 1e-6, theta, start, end)
    half = 2.0 * math.sin(math.pi / 8.0)

    assert np.allclose(capacitive, 1e-12 * half * np.array([0, -1, 0, 1, 0, -1, 0, 1]), rtol=0, atol=1e-25)
    assert np.allclose(conductive, 1e-6 * half / OMEGA * np.array([1, 0, -1, 0, 1, 0, -1, 0]),
                       rtol=0, atol=1e-25)


def test_current_phasor_matches_the_time_domain():
    theta = math.radians(40.0)
    capacitance, conductance = 0.7e-12, 2e-6
    current = equations.branch_current(capacitance, conductance, theta)
    time = np.array([0.0, 130e-9, 777e-9])
    direct = capacitance * OMEGA * np.cos(OMEGA * time + theta) + conductance * np.sin(OMEGA * time + theta)

    # loss C_xin Z i(t2) and vcm charge C_xin z i(t1), for a resistive Z
    assert np.allclose(equations.sense_node_loss(current, 5e-12, 1000.0, time), 5e-12 * 1000.0 * direct,
                       rtol=1e-12, atol=0)
    assert np.allclose(equations.vcm_charge(current, 5e-12, 50.0, time), 5e-12 * 50.0 * direct,
                       rtol=1e-12, atol=0)


def test_vcm_charge_adds_and_loss_subtracts():
    # a current into xin at t1 leaves xin above vcm, which the transfer adds
    # to the window charge; at t2 it leaves xin above vcm, which is lost
    x = equations.input_units(IDEAL, window=1e-15, loss=0.0, vcm=0.2e-15)
    assert x == pytest.approx(1.2e-15 / IDEAL.c_dac_f)
    x = equations.input_units(IDEAL, window=1e-15, loss=0.2e-15, vcm=0.0)
    assert x == pytest.approx(0.8e-15 / IDEAL.c_dac_f)


def test_branch_input_takes_the_vcm_charge_at_t1_and_the_loss_at_t2():
    corner = replace(LATE, z_sum_re_ohm=1500.0, z_vcm_re_ohm=40.0)
    branch = figures.sensor_branch(corner, 1, 0.75, g_x=1e-6)
    theta = math.radians(30.0)
    start, end = equations.cycle_times(corner, 12)
    net = branch.net_capacitance

    def current(time):
        # i = C w A cos(w t + theta) + G A sin(w t + theta)
        return net * OMEGA * np.cos(OMEGA * time + theta) + 1e-6 * np.sin(OMEGA * time + theta)

    capacitance = figures.c_xin(corner, 1, branch)
    window = equations.window_charge(net, 1e-6, theta, start, end)
    expected = (window - capacitance * 1500.0 * current(end) + capacitance * 40.0 * current(start)) / corner.c_dac_f
    assert np.allclose(figures.branch_input(corner, 1, branch, 30.0, 12), expected, rtol=1e-12, atol=0)


def test_loop_constants_use_each_integrator_own_gain():
    corner = replace(ota1_gain_db=60.0, ota2_gain_db=80.0)
    constants = equations.loop_constants(corner, 4.75e-12, {"gain"})
    beta1 = equations.integrator1_beta(corner, 4.75e-12)
    assert constants.leak1 == pytest.approx(equations.pole(500.0, beta1), rel=1e-12)
    assert constants.gain1 == pytest.approx(equations.charge_gain(500.0, beta1), rel=1e-12)
    assert constants.leak2 == pytest.approx(equations.pole(1e4, 1.0 / 3.0), rel=1e-12)
    assert constants.transfer2 == pytest.approx(equations.charge_gain(1e4, 1.0 / 3.0), rel=1e-12)


def test_one_slow_transfer_of_integrator_1():
    # x = 0.5 and the DAC's +1 step v1 by 1.5 units, 0.6 V differential;
    # 243 ns at tau = 50 ns leaves exp(-4.86) of it
    corner = replace(int1_tau_s=50e-9)
    constants = equations.loop_constants(corner, 4.75e-12, {"settling"})
    _, v1, v2 = equations.run([0.5, 0.0], constants)
    assert v1[1] == pytest.approx(1.5 * (1.0 - math.exp(-243.0 / 50.0)), rel=1e-12)
    assert v2[1] == v1[1]

    # at 10 V/us it slews 10 ns down to SR tau = 0.5 V, 1.25 units
    corner = replace(int1_tau_s=50e-9, int1_slew_v_per_s=10e6)
    constants = equations.loop_constants(corner, 4.75e-12, {"settling"})
    _, v1, _ = equations.run([0.5, 0.0], constants)
    assert v1[1] == pytest.approx(1.5 - 1.25 * math.exp(-233.0 / 50.0), rel=1e-12)


def test_comparator_offset_sign_and_scale():
    # 1 mV with C_fb = 2.5 C_dac is 1.25 mV of Q_FS units
    corner = replace(comparator_offset_v=1e-3)
    assert equations.comparator_offset(corner) == pytest.approx(1.25e-3)

    # v2 = -0.5 mV units after phi1: the offset turns the bit to +1
    with_offset = equations.loop_constants(corner, 5e-12, {"offset"})
    without = equations.loop_constants(corner, 5e-12, ())
    assert equations.run([0.0], with_offset, v2=-0.5e-3)[0][0] == 1.0
    assert equations.run([0.0], without, v2=-0.5e-3)[0][0] == -1.0


def test_noise_estimate_and_seed():
    corner = replace(temp_c=27.0, ota1_noise_v2=1e-10)
    node = 4.75e-12 + IDEAL.c_dac_f + IDEAL.c_fb_f
    kt = 1.380649e-23 * 300.15
    expected = math.sqrt(2 * kt * node + 1e-10 * node ** 2) / IDEAL.c_dac_f
    assert equations.integrator1_noise(corner, 4.75e-12) == pytest.approx(expected, rel=1e-12)
    assert equations.integrator1_noise(IDEAL, 4.75e-12) == 0.0

    x = np.zeros(400)
    first = figures.step(corner, x, 4.75e-12, seed=3)[2]
    again = figures.step(corner, x, 4.75e-12, seed=3)[2]
    other = figures.step(corner, x, 4.75e-12, seed=4)[2]
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_sampled_v1_noise_in_units_of_v2():
    # 1 mV rms of v1_diff is 1 mV / (2 Q_FS / C_I1) = 1 mV / 0.4 V of v1,
    # which the ideal transfer 1 and a transfer of 0.9 carry into v2
    corner = replace(v1_noise_v2=1e-6)
    assert equations.v1_volts(corner) == pytest.approx(0.4, rel=1e-12)
    assert equations.sampled_v1_noise(corner, 1.0) == pytest.approx(2.5e-3, rel=1e-12)
    assert equations.sampled_v1_noise(corner, 0.9) == pytest.approx(2.25e-3, rel=1e-12)
    assert equations.sampled_v1_noise(replace(v1_noise_v2=4e-6), 1.0) == pytest.approx(5e-3, rel=1e-12)
    assert equations.sampled_v1_noise(IDEAL, 1.0) == 0.0


def test_step_adds_the_v1_noise_to_integrator_2():
    corner = replace(temp_c=27.0, v1_noise_v2=1e-6)
    x = np.zeros(400)
    constants = equations.loop_constants(corner, 4.75e-12)
    generator = np.random.default_rng(3)
    noise1 = generator.normal(0.0, equations.integrator1_noise(corner, 4.75e-12), len(x))
    sigma2 = math.hypot(equations.integrator2_noise(corner), 2.5e-3 * constants.transfer2)
    noise2 = generator.normal(0.0, sigma2, len(x))
    for model, expected in zip(figures.step(corner, x, 4.75e-12, seed=3),
                               equations.run(x + noise1, constants, noise2)):
        assert np.array_equal(model, expected)


@pytest.mark.parametrize("value, words", [
    (None, "missing key v1_noise_v2"),
    (math.nan, "v1_noise_v2 is nan, not a finite number"),
    (math.inf, "v1_noise_v2 is inf, not a finite number"),
    (-1e-6, "v1_noise_v2 is -1e-06, negative"),
    ("1e-6", "v1_noise_v2 is '1e-6', not a number"),
])
def test_missing_or_garbled_v1_noise_fails(value, words):
    data = json.loads((CASES / "tt.json").read_text())
    if value is None:
        del data["v1_noise_v2"]
    else:
        data["v1_noise_v2"] = value
    with pytest.raises(ValueError, match=words):
        params.from_dict(data)


def test_v1_noise_lowers_sndr():
    corner = params.load(CASES / "tt.json")
    quiet = dataclasses.replace(corner, v1_noise_v2=0.0)
    assert figures.sndr_db(corner) < figures.sndr_db(quiet) - 3.0


def test_unknown_effect_fails():
    with pytest.raises(ValueError, match="unknown effect"):
        figures.tracking_i(IDEAL, 0.5, effects={"gian"})


# ======================================================================
# Sensor words and phase
# ======================================================================

@pytest.mark.parametrize("dc", [0.25, 0.75])
def test_ideal_tracking_word_is_the_design_i(dc):
    assert figures.tracking_i(IDEAL, dc, 22.5) == pytest.approx(0.70 * (dc - 0.5), abs=1e-3)


def test_conductance_goes_to_q_with_positive_sign():
    branch = figures.Branch(capacitance=0.0, conductance=1e-6, offset=0.0, pad=0.2e-12)
    y, _, v2 = figures.conversion(IDEAL, 1, branch, 22.5, 100)
    i, q = figures.corrected_iq(y, v2, 32, 64)
    # q = 2 sin(pi/8) G / (w C_dac)
    assert q == pytest.approx(2 * math.sin(math.pi / 8) * 1e-6 / (OMEGA * IDEAL.c_dac_f), rel=1e-9)
    assert abs(i) < 1e-9
    assert abs(figures.g_to_i_pct(IDEAL, 22.5)) < 1e-6


def test_clock_delay_moves_the_g_only_phase():
    # a later window sees the excitation 360 deg x 6.7 ns / 2 us further on
    assert figures.g_only_theta_deg(IDEAL) == pytest.approx(22.5, abs=1e-3)
    assert figures.g_only_theta_deg(LATE) == pytest.approx(22.5 - 1.206, abs=2e-3)

    # above the G-only phase, G leaks into i with a positive sign
    assert figures.g_to_i_pct(LATE, 23.0) > 0.0 > figures.g_to_i_pct(LATE, 20.0)


# ======================================================================
# Agreement
# ======================================================================

def test_agreement_figure():
    assert figures.agree_pct_fs(0.35 * 1.06, 0.35) == pytest.approx(3.0)
    assert figures.agree_pct_fs(0.35, 0.35 * 1.06) == pytest.approx(3.0)
    assert figures.agree_pct_fs(0.35 * 0.94, 0.35) == pytest.approx(3.0)


def test_model_copy_with_six_percent_gain_fails_agreement():
    reference = figures.tracking_i(IDEAL, 1.0, 22.5)
    copy = replace(c_dac_f=IDEAL.c_dac_f / 1.06)
    model = figures.tracking_i(copy, 1.0, 22.5)
    assert model / reference == pytest.approx(1.06, rel=1e-3)
    assert figures.agree_pct_fs(model, reference) > 2.0


# ======================================================================
# Ratiometric error
# ======================================================================

def test_gain_of_one_position_moves_the_ratio_by_its_own_size():
    # the reference branch nets to nothing, so the ratio is u1 / u3 = j
    reference = figures.Branch(IDEAL.mim_scale * 2.25e-12, 0.0, IDEAL.mim_scale * 2.25e-12, 0.2e-12)
    sensing = figures.Branch(2.75e-12, 0.0, IDEAL.mim_scale * 2.25e-12, 0.2e-12)
    resistor = figures.sensor_branch(IDEAL, 3)

    def ratio(scale1=1.0, scale3=1.0):
        u1 = figures.position_u(IDEAL, 1, sensing, 22.5, scale=scale1)
        u2 = figures.position_u(IDEAL, 2, reference, 22.5)
        u3 = figures.position_u(IDEAL, 3, resistor, 22.5, scale=scale3)
        return figures.ratio(u1, u2, u3)

    base = ratio()
    assert base == pytest.approx(1j, abs=2e-3)
    assert abs(ratio(scale1=1.01) / base - 1.0) == pytest.approx(0.01, abs=2e-3)
    assert (ratio(scale1=1.01) / base).real == pytest.approx(1.01, abs=2e-3)
    assert (ratio(scale3=1.01) / base).real == pytest.approx(1.0 / 1.01, abs=2e-3)


def test_ratio_error_takes_the_larger_part():
    assert figures.ratio_error_pct(complex(0.003, -0.001), 0.0) == pytest.approx(0.3)
    assert figures.ratio_error_pct(complex(0.001, -0.003), 0.0) == pytest.approx(0.3)


@pytest.mark.parametrize("bad_dc", [0.0, 1.0])
def test_ratio_figure_reports_the_worst_point(monkeypatch, bad_dc):
    # u = the expected ratio, off by 0.4 % of full scale at bad_dc and 0.1 % elsewhere
    def fake_u(corner, position, branch, *rest, **options):
        if position != 1:
            return {2: 0.0, 3: 1.0}[position]
        dc = (branch.capacitance - 2.0e-12) / 0.5e-12
        offset = 0.004 if abs(dc - bad_dc) < 1e-9 else 0.001
        return figures.expected_ratio(dc, branch.conductance) + offset

    monkeypatch.setattr(figures, "position_u", fake_u)
    worst = figures.ratio_err_pct_fs(IDEAL, 22.5)
    assert worst["ratio_err_pct_fs"] == pytest.approx(0.4)
    assert worst["dc"] == pytest.approx(bad_dc)


def test_null_points_sit_at_the_design_i():
    corner = replace(mim_scale=1.1)
    for i in figures.RATIO_NULL_I:
        dc = figures.null_dc(corner, i)
        assert 0.70 * (2.0e-12 + dc * 0.5e-12 - 1.1 * 2.25e-12) / (1.1 * 0.5e-12) == pytest.approx(i)
    assert figures.null_dc(corner, 0.0) == pytest.approx(0.95)


def square_law_corner(z=1600.0):
    # reference branch carrier-free (s C_off = C_N), C_xin of positions 2 and 3 equal
    scale = 2.0 / 2.25
    chip = 2.3e-12
    return replace(mim_scale=scale, z_sum_re_ohm=z, c_xin_chip_f=(4.5e-12, chip, chip, chip + 2.0e-12))


@pytest.mark.parametrize("dc", [0.5, 1.0])
def test_square_law_known_answer(dc):
    # With C_xin3 = C_xin2 = C and C_xin1 = C + dC, u_p = K I_p (1 - C_p rho):
    #   (u1 - u2)/u3 - ideal = -R Y1 dC rho / (1 - C rho)
    # rho = Z w e^(j pi/8) / (2 sin(pi/8)) for the window of pi/4, and with
    # G_X = G_N and no carrier R Y1 = R G_N + j R w dC, so the error is
    #   -rho dC (R G_N + j R w dC) / (1 - C rho)
    corner = square_law_corner()
    rho = 1600.0 * OMEGA * complex(math.cos(math.pi / 8), math.sin(math.pi / 8)) / (2 * math.sin(math.pi / 8))
    c = 2.3e-12 + 2.0e-12 + 0.2e-12
    delta = dc * 0.5e-12
    expected = -rho * delta * complex(636.6e3 * 0.2e-6, 636.6e3 * OMEGA * delta) / (1 - c * rho)

    ideal_ratio = figures.sense_node_ratio(corner, dc, g_x=0.2e-6, theta_deg=22.5, effects=())
    assert ideal_ratio == pytest.approx(figures.expected_ratio(dc, 0.2e-6), abs=1e-12)
    assert figures.square_law_term(corner, dc, g_x=0.2e-6, theta_deg=22.5) == pytest.approx(expected, rel=1e-9)


def test_loop_words_match_the_phasor_ratio():
    # the ideal loop demodulates each position's input exactly, losses included
    corner = square_law_corner()
    u = {}
    for position in (1, 2, 3):
        branch = figures.sensor_branch(corner, position, 1.0, g_x=0.5e-6)
        y, _, v2 = figures.conversion(corner, position, branch, 22.5, 100)
        i, q = figures.corrected_iq(y, v2, 32, 64)
        u[position] = complex(q, i)
    loop_ratio = figures.ratio(u[1], u[2], u[3])
    assert loop_ratio == pytest.approx(figures.sense_node_ratio(corner, 1.0, g_x=0.5e-6, theta_deg=22.5),
                                       abs=1e-9)


# ======================================================================
# Directions of the effects
# ======================================================================

def test_lower_gain_lowers_sndr():
    low = replace(ota1_gain_db=40.0, ota2_gain_db=40.0)
    assert figures.sndr_db(low) < figures.sndr_db(IDEAL) - 20.0


def test_larger_sense_node_impedance_lowers_i():
    small = abs(figures.tracking_i(replace(z_sum_re_ohm=1600.0), 1.0, 22.5))
    large = abs(figures.tracking_i(replace(z_sum_re_ohm=3200.0), 1.0, 22.5))
    assert large < small < abs(figures.tracking_i(IDEAL, 1.0, 22.5))

    # with no G the loss takes cos(pi/8) / (2 sin(pi/8)) w kappa of i, the
    # in-phase part of the 1.31 w kappa that the current at the fall carries
    kappa = 1600.0 * figures.c_xin(IDEAL, 1, figures.sensor_branch(IDEAL, 1, 1.0, tracking=True))
    lossy = figures.tracking_i(replace(z_sum_re_ohm=1600.0), 1.0, 22.5, g_x=0.0)
    loss = 1.0 - lossy / figures.tracking_i(IDEAL, 1.0, 22.5, g_x=0.0)
    assert loss == pytest.approx(OMEGA * kappa / (2.0 * math.tan(math.pi / 8)), rel=1e-6)


def test_slow_settling_lowers_i():
    slow = replace(int1_tau_s=60e-9, int1_slew_v_per_s=75e6)
    assert figures.tracking_i(slow, 1.0, 22.5) < figures.tracking_i(IDEAL, 1.0, 22.5) - 0.003


def test_noise_and_mismatch_lower_sndr():
    noisy = replace(temp_c=27.0, ota1_noise_v2=1e-6)
    assert figures.sndr_db(noisy) < figures.sndr_db(IDEAL) - 10.0

    # C_fb three sigma of 1 % off moves the notch 9.5 kHz
    mismatched = replace(c_fb_sigma_rel=0.01)
    assert figures.sndr_db(mismatched) < figures.sndr_db(IDEAL) - 10.0
    assert figures.sndr_db(mismatched, effects=equations.EFFECTS - {"mismatch"}) == figures.sndr_db(IDEAL)


def test_dc_full_scale_noise_in_femtofarad():
    # 69 dB below a tone of 0.35 peak: 0.35 / sqrt 2 x 10^(-69/20) x 500 fF / 0.70
    expected = 0.35 / math.sqrt(2.0) * 10 ** (-69.0 / 20.0) * 500.0 / 0.70
    assert figures.noise_ff(IDEAL, sndr=69.0) == pytest.approx(expected, rel=1e-12)
