import math

import numpy as np
import pytest

from shaper import model

# published ideal filter: Lp = Ls = 100 uH, M = 50 uH, Cp = Cs = 100 pF, Rp = Rs = 5 kOhm
INVERSE_GMF = 422.83
C1 = C2 = 280e-12
GMS = C1 * INVERSE_GMF / 50e-6


def published(resistance=INVERSE_GMF, **changes):
    arguments = dict(c1=C1, c2=C2, gmf1=1 / INVERSE_GMF, gmf2=1 / INVERSE_GMF, gms1=GMS, gms2=GMS,
                     resistance=resistance, rp=5e3, cp=100e-12, rs=5e3, cs=100e-12)
    arguments.update(changes)
    return model.ideal(**arguments)


def coupled_inductors(freq, lp, ls, m, rp, cp, rs, cs):
    """OUT over the drive current of two parallel RC tanks joined by a transformer, by nodal analysis."""
    s = 2j * math.pi * np.asarray(freq)
    out = []
    for point in s:
        matrix = np.linalg.inv(point * np.array([[lp, m], [m, ls]]))
        matrix += np.diag([1 / rp + point * cp, 1 / rs + point * cs])
        out.append(np.linalg.solve(matrix, np.array([1.0, 0.0]))[1])
    return np.array(out)


def test_published_inductances():
    found = model.inductances(published(), 1e6)
    assert found["lp"] == pytest.approx(100e-6, rel=1e-9)
    assert found["ls"] == pytest.approx(100e-6, rel=1e-9)
    assert found["m12"] == pytest.approx(50e-6, rel=1e-9)
    assert found["m21"] == pytest.approx(50e-6, rel=1e-9)
    assert found["k"] == pytest.approx(0.5, rel=1e-9)


def test_published_tanks():
    values = published()
    found = model.inductances(values, 1e6)
    omega = 1 / math.sqrt(found["lp"] * values["cp_f"])
    assert omega == pytest.approx(1e7, rel=1e-9)
    assert omega * values["cp_f"] * values["front_r_ohm"] == pytest.approx(5, rel=1e-9)
    assert 1 / math.sqrt(found["ls"] * values["cs_f"]) == pytest.approx(1e7, rel=1e-9)


def test_published_response():
    freq = np.geomspace(0.3e6, 5e6, 41)
    found = model.transfer(published(), freq)
    expected = coupled_inductors(freq, 100e-6, 100e-6, 50e-6, 5e3, 100e-12, 5e3, 100e-12)
    np.testing.assert_allclose(np.abs(found), np.abs(expected), rtol=1e-9)


@pytest.mark.parametrize("resistance, k", [(105.7, 0.2), (281.89, 0.4)])
def test_published_coupling(resistance, k):
    assert model.inductances(published(resistance), 1e6)["k"] == pytest.approx(k, abs=2e-4)


def test_unequal_sides_follow_eqs_8_to_13():
    c1, c2, gmf1, gmf2, gms1, gms2, resistance = 10e-12, 4e-12, 1.4e-3, 0.45e-3, 0.3e-3, 0.12e-3, 1e3
    values = model.ideal(c1, c2, gmf1, gmf2, gms1, gms2, resistance, 4e3, 20e-12, 16e3, 10e-12)
    found = model.inductances(values, 5e6)
    assert found["lp"] == pytest.approx(c1 * (1 + gmf1 * resistance) / (gmf1 * gms1), rel=1e-9)
    assert found["ls"] == pytest.approx(c2 * (1 + gmf2 * resistance) / (gmf2 * gms2), rel=1e-9)
    assert found["m12"] == pytest.approx(c1 * resistance / gms1, rel=1e-9)
    assert found["m21"] == pytest.approx(c2 * resistance / gms2, rel=1e-9)


def random_nonideal(seed):
    generator = np.random.default_rng(seed)
    values = model.ideal(10e-12, 4e-12, 1.4e-3, 0.45e-3, 0.3e-3, 0.12e-3, 1e3, 4e3, 20e-12, 16e3, 10e-12)
    for vdta in ("vdta1", "vdta2"):
        beta_f = generator.uniform(0.9, 1.1)
        values[f"{vdta}_beta_fp_p"] = values[f"{vdta}_beta_fp_n"] = values[f"{vdta}_beta_fn"] = beta_f
        values[f"{vdta}_beta_sp"] = generator.uniform(0.9, 1.1)
        values[f"{vdta}_xp_g_s"] = generator.uniform(10e-6, 50e-6)
        values[f"{vdta}_xp_c_f"] = generator.uniform(0.1e-12, 1e-12)
    values["cpl_g_s"] = generator.uniform(50e-6, 200e-6)
    values["cpl_c_f"] = generator.uniform(0.2e-12, 0.8e-12)
    return values


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_parasitics_follow_eqs_25_and_26(seed):
    values = random_nonideal(seed)
    freq = 5e6
    s = 2j * math.pi * freq
    y1 = s * values["c1_f"] + values["vdta1_xp_g_s"] + s * values["vdta1_xp_c_f"]
    y2 = s * values["c2_f"] + values["vdta2_xp_g_s"] + s * values["vdta2_xp_c_f"]
    y3 = values["coupling_g_s"] + values["cpl_g_s"] + s * values["cpl_c_f"]
    gf1 = values["vdta1_beta_fp_n"] * values["vdta1_gmf_s"]
    gf2 = values["vdta2_beta_fp_n"] * values["vdta2_gmf_s"]
    gs1 = values["vdta1_beta_sp"] * values["vdta1_gms_s"]
    gs2 = values["vdta2_beta_sp"] * values["vdta2_gms_s"]
    expected = np.array([
        [y1 * (gf1 + y3) / (gf1 * gs1 * y3), y1 / (gs1 * y3)],
        [y2 / (gs2 * y3), y2 * (gf2 + y3) / (gf2 * gs2 * y3)],
    ])
    np.testing.assert_allclose(model.mcc_impedance(values, freq), expected, rtol=1e-9)


def test_coupling_follows_eq_36():
    values = random_nonideal(4)
    s = 2j * math.pi * 5e6
    y3 = values["coupling_g_s"] + values["cpl_g_s"] + s * values["cpl_c_f"]
    gf1 = values["vdta1_beta_fp_n"] * values["vdta1_gmf_s"]
    gf2 = values["vdta2_beta_fp_n"] * values["vdta2_gmf_s"]
    impedance = model.mcc_impedance(values, 5e6)
    k = np.sqrt(impedance[0, 1] * impedance[1, 0] / (impedance[0, 0] * impedance[1, 1]))
    assert k == pytest.approx(1 / np.sqrt((1 + y3 / gf1) * (1 + y3 / gf2)), rel=1e-9)


def test_port_conductance_is_a_shunt():
    values = random_nonideal(5)
    bare = model.mcc_impedance(values, 5e6)
    values["vdta1_zp_g_s"] = 100e-6
    loaded = model.mcc_impedance(values, 5e6)
    np.testing.assert_allclose(np.linalg.inv(loaded), np.linalg.inv(bare) + np.diag([100e-6, 0]), rtol=1e-9, atol=1e-12)


def test_centre_at_critical_coupling():
    # R = 105.7 Ohm gives k = 0.2 and kQ near 1; Lp falls to 62.5 uH with R (eq. 8), so the centre moves up
    values = published(105.7)
    found = model.band(values, np.geomspace(0.5e6, 5e6, 2001))
    lp = model.inductances(values, 1e6)["lp"]
    assert lp == pytest.approx(62.5e-6, rel=1e-3)
    assert found.fc == pytest.approx(1 / (2 * math.pi * math.sqrt(lp * values["cp_f"])), rel=5e-3)


def test_noise_of_the_published_filter_is_its_resistors():
    # with noiseless actives only Rp and Rs are left: at the centre both tanks are matched
    values = published()
    freq = 1e7 / (2 * math.pi)
    density = model.noise(values, [freq])[0]
    thermal = 4 * model.BOLTZMANN * values["temperature_k"]
    assert density ** 2 >= thermal / 5e3
    assert density ** 2 < 4 * thermal / 5e3


def test_parameter_file_round_trip(tmp_path):
    values = published()
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, values, ["published ideal filter"])
    assert model.read_parameters(path) == values


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", "is no number"),
    ("short.txt", "missing"),
    ("twice.txt", "given twice"),
    ("no_equals.txt", "not 'name = value'"),
])
def test_bad_parameter_files(cases, name, message):
    with pytest.raises(model.ParameterError, match=message):
        model.read_parameters(cases / "model" / name)


def test_missing_parameter_file(tmp_path):
    with pytest.raises(model.ParameterError, match="no such parameter file"):
        model.read_parameters(tmp_path / "absent.txt")


def test_unknown_parameter_fails(tmp_path):
    values = dict(published(), vdta3_gms_s=1e-3)
    with pytest.raises(model.ParameterError, match="unknown vdta3_gms_s"):
        model.check(values)


def test_factor_of_two_is_seen():
    halved = published(gms1=GMS / 2)
    assert model.inductances(halved, 1e6)["lp"] == pytest.approx(200e-6, rel=1e-9)


def test_capacitive_drive_keeps_the_port_capacitance():
    values = model.capacitive_drive(published(), 40e-12, 5e3)
    assert values["cp_f"] + values["front_c_f"] == pytest.approx(100e-12)
    assert values["damping_g_s"] == pytest.approx(1 / 5e3)
    s = 2j * math.pi * 1e6
    assert model.front_admittance(values, s) == pytest.approx(1 / (1.0 + 1 / (s * 40e-12)), rel=1e-9)
    with pytest.raises(model.ParameterError, match="below cp_f"):
        model.capacitive_drive(published(), 100e-12, 5e3)


def test_capacitive_drive_adds_a_factor_s():
    # far below the band both drives see the same tanks, so the ratio of the outputs is s Cin Rp
    resistive = published()
    capacitive = model.capacitive_drive(resistive, 1e-12, 5e3)
    freq = np.array([1e3, 2e3])
    ratio = model.transfer(capacitive, freq) / model.transfer(resistive, freq)
    np.testing.assert_allclose(np.abs(ratio), 2 * math.pi * freq * 1e-12 * 5e3, rtol=1e-3)


def test_tia_output_of_an_ideal_tia_is_its_transimpedance():
    values = published()
    freq = np.array([1e6, 1.6e6])
    _, tia = model.node_voltages(values, freq)
    np.testing.assert_allclose(tia, model.tia_transimpedance(values, 2j * math.pi * freq), rtol=1e-12)


def test_own_losses_against_their_nodes():
    values = dict(published(), vdta1_xp_g_s=0.1 * GMS, vdta2_xp_g_s=0.05 * GMS, vdta1_zp_g_s=30e-6)
    omega = 2 * math.pi * 5e6
    found = model.own_losses(values)
    assert found["loss_cn1_pct"] == pytest.approx(10)
    assert found["loss_cn2_pct"] == pytest.approx(5)
    assert found["loss_port1_pct"] == pytest.approx(100 * 30e-6 / (omega * 100e-12))
    assert found["loss_port2_pct"] == 0


def coupled_inductor_nodes(freq, injected, lp=100e-6, ls=100e-6, m=50e-6, rp=5e3, cp=100e-12, rs=5e3, cs=100e-12):
    """Both port voltages of the published tanks and transformer for currents injected into the primary and the secondary."""
    found = []
    for point in 2j * math.pi * np.asarray(freq):
        matrix = np.linalg.inv(point * np.array([[lp, m], [m, ls]])) + np.diag([1 / rp + point * cp, 1 / rs + point * cs])
        found.append(np.linalg.solve(matrix, np.asarray(injected, dtype=complex)))
    return np.array(found)


@pytest.mark.parametrize("node, injected", [("port1", [1, 0]), ("port2", [0, 1])])
def test_injection_to_out_of_the_published_filter(node, injected):
    freq = np.array([2e6, 3.2e6, 4.8e6])
    found = model.injection_to_out(published(), freq, node)
    np.testing.assert_allclose(found, coupled_inductor_nodes(freq, injected)[:, 1], rtol=1e-7)


def test_injection_to_out_follows_the_follower_gain():
    values = dict(published(), buffer_gain=0.5)
    freq = np.array([2e6, 3e6])
    np.testing.assert_allclose(model.injection_to_out(values, freq, "port2"),
                               0.5 * coupled_inductor_nodes(freq, [0, 1])[:, 1], rtol=1e-7)


def test_tia_voltage_through_a_resistive_front():
    # the published front is Rp itself, so a volt at the tia drives 1 / Rp into the primary
    freq = np.array([2e6, 4e6])
    found = model.tia_voltage_to_out(published(), freq)
    np.testing.assert_allclose(found, coupled_inductor_nodes(freq, [1 / 5e3, 0])[:, 1], rtol=1e-7)


def test_tia_voltage_through_a_capacitive_front_gives_the_transfer():
    # with no output impedance the tia's output is its open-circuit voltage, so the transfer is that voltage carried to OUT
    values = model.capacitive_drive(published(), 8e-12, 5e3, series_ohm=400.0)
    freq = np.array([1e6, 5e6, 10e6, 15e6])
    s = 2j * math.pi * freq
    np.testing.assert_allclose(model.tia_transimpedance(values, s) * model.tia_voltage_to_out(values, freq),
                               model.transfer(values, freq), rtol=1e-9)


def test_injection_into_an_unknown_node_fails():
    with pytest.raises(ValueError, match="no node 'drive'"):
        model.injection_to_out(published(), 5e6, "drive")


# the published filter tunes each tank to 1 / sqrt(100 uH 100 pF), 1.59 MHz, with Q = Rp sqrt(Cp / Lp) = 5
F_TANK = 1 / (2 * math.pi * math.sqrt(100e-6 * 100e-12))


def test_tank_q_of_the_published_filter():
    found = model.tank_q(published(), F_TANK)
    assert found["qp"] == pytest.approx(5.0, rel=1e-9)
    assert found["qs"] == pytest.approx(5.0, rel=1e-9)
    assert found["k"] == pytest.approx(0.5, rel=1e-9)
    assert found["kq"] == pytest.approx(2.5, rel=1e-9)


def test_tank_q_follows_each_side_alone():
    found = model.tank_q(published(rs=2e3, cs=200e-12), 2e6)
    omega = 2 * math.pi * 2e6
    assert found["qp"] == pytest.approx(omega * 100e-12 * 5e3, rel=1e-9)
    assert found["qs"] == pytest.approx(omega * 200e-12 * 2e3, rel=1e-9)
    assert found["kq"] == pytest.approx(0.5 * math.sqrt(found["qp"] * found["qs"]), rel=1e-9)


def test_tank_q_at_the_centre_by_default():
    values = published()
    assert model.tank_q(values) == pytest.approx(model.tank_q(values, model.band(values).fc), rel=1e-12)


def test_c_node_loss_is_seen_through_the_gyrator():
    # a conductance g on CN1 puts r = g (1/gmF1 + R) / gmS1 in series with Lp, which loads the port as r / (r^2 + (w Lp)^2)
    conductance = 20e-6
    values = dict(published(), vdta1_xp_g_s=conductance)
    loads = model.tank_loads(values, F_TANK)
    series = conductance * 2 * INVERSE_GMF / GMS
    reactance = 2 * math.pi * F_TANK * 100e-6
    shunt = series / (series**2 + reactance**2)
    assert loads["primary"]["mcc_s"] == pytest.approx(shunt, rel=1e-6)
    assert loads["secondary"]["mcc_s"] == pytest.approx(0.0, abs=1e-12)
    assert model.tank_q(values, F_TANK)["qp"] == pytest.approx(2 * math.pi * F_TANK * 100e-12 / (1 / 5e3 + shunt), rel=1e-6)


def test_tank_q_counts_the_drive_capacitor_and_its_resistor():
    values = model.capacitive_drive(published(), 40e-12, 8e3, series_ohm=400.0)
    omega = 2 * math.pi * F_TANK
    drive = 1 / (400.0 + 1 / (1j * omega * 40e-12))
    assert model.tank_loads(values, F_TANK)["primary"]["drive_s"] == pytest.approx(drive.real, rel=1e-9)
    assert model.tank_q(values, F_TANK)["qp"] == pytest.approx(omega * 100e-12 / (1 / 8e3 + drive.real), rel=1e-9)


def test_port_conductance_lowers_its_own_tank_only():
    values = dict(published(), vdta2_zp_g_s=200e-6)
    found = model.tank_q(values, F_TANK)
    assert found["qp"] == pytest.approx(5.0, rel=1e-9)
    assert found["qs"] == pytest.approx(2 * math.pi * F_TANK * 100e-12 / (1 / 5e3 + 200e-6), rel=1e-9)
