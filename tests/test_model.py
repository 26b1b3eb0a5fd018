"""Known answers for the model's equations (model/pudgem_model.py) and its refusal of bad input
(model/blocks.py). Each number below is worked by hand in the comment beside it."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import blocks  # noqa: E402
import pudgem_model as m  # noqa: E402

BETA = 500e-6     # A/V^2, square law I = BETA/2 * Vov^2 for one unit
VT = 0.5
R = 10e3


def square_law(**over):
    """Params of a square-law NMOS unit (no body effect, no drain pull), ideal mirrors, R = 10 kohm."""
    i = np.geomspace(0.05e-6, 200e-6, 400)
    kw = dict(vdd=3.3, temp_c=27.0, i_grid=i, vgs_d=VT + np.sqrt(2 * i / BETA), eta_b=np.zeros_like(i),
              sigma_d=np.zeros_like(i), rs0=R, tc1=0.0, tc2=0.0, vc=0.0, t0_c=27.0, vpg=2.3, m_p=1.0,
              e_p=0.0, e_n=0.0, v_pin0=1.0, r_out=1e15)
    kw.update(over)
    return m.Params(**kw)


def test_core_square_law():
    # I = 2/(BETA R^2) (1 - 1/sqrt(4))^2 = 2/(5e-4 * 1e8) * 0.25 = 10 uA. Check by hand: MN1 at 10 uA has
    # Vov = sqrt(2 * 10u / 500u) = 0.2 V; each MN2 unit at 2.5 uA has 0.1 V; VS = 10 uA * 10 k = 0.1 V.
    assert m.core_current(square_law()) == pytest.approx(10e-6, rel=1e-4)


def test_core_body_effect_sign():
    # eta_b = 0.25 lifts MN2's Vgs by 0.25 * VS: sqrt(2I/BETA)(1 - 1/2) = I R (1 + 0.25), so
    # I = 10 uA / 1.25^2 = 6.4 uA (a swapped sign would give 10 / 0.75^2 = 17.8 uA)
    p = square_law(eta_b=np.full(400, 0.25))
    assert m.core_current(p) == pytest.approx(6.4e-6, rel=1e-3)


def test_core_mirror_ratio():
    # m_p = I1/I2 = 2: sqrt(2 * 2 I2 / BETA) - sqrt(2 I2 / (4 BETA)) = I2 R, so
    # sqrt(I2) * sqrt(2/BETA) * (sqrt(2) - 1/2) = I2 R -> I2 = (2/BETA) (sqrt(2) - 0.5)^2 / R^2
    want = (2 / BETA) * (math.sqrt(2) - 0.5) ** 2 / R ** 2
    assert m.core_current(square_law(m_p=2.0)) == pytest.approx(want, rel=1e-3)


def test_vgs_drain_pull():
    # Vgs_N = Vgs_d - sigma_d (Vds - Vgs_d): at 10 uA Vgs_d = 0.7 V; sigma_d = 0.01, Vds = 2.7 V -> 0.68 V
    p = square_law(sigma_d=np.full(400, 0.01))
    assert float(m.vgs_n(p, 10e-6, vds=2.7)) == pytest.approx(0.68, abs=1e-5)
    # a device 10% stronger (d = 0.1) needs the Vgs of 10/1.1 uA: 0.5 + sqrt(2 * 9.0909u / 500u)
    assert float(m.vgs_n(p, 10e-6, d=0.1)) == pytest.approx(0.5 + math.sqrt(2 * 10e-6 / 1.1 / BETA), abs=1e-5)


def test_rs_coefficients():
    # RS = 10k (1 + 1e-3 * 100 + 1e-6 * 100^2) (1 + 0.01 * 1 V) = 10k * 1.11 * 1.01 = 11211 ohm
    p = square_law(tc1=1e-3, tc2=1e-6, vc=0.01)
    assert m.rs(p, 1.0, temp_c=127.0) == pytest.approx(11211.0, rel=1e-9)


def test_outputs_ratios_and_pin():
    # I_C = 24/48 (1 + 0.02) * 10 uA = 5.1 uA; a = 50/50 (1 - 0.01) * 5.1 uA = 5.049 uA; with r_out = 1 Mohm
    # and V_pin0 = 0.99 V: I = (5.049u + (1.0 - 0.99)/1e6) / (1 + 1e3/1e6) = 5.05899 uA / 1.001 = 5.053986 uA
    p = square_law(e_p=0.02, e_n=-0.01, v_pin0=0.99, r_out=1e6)
    i2, outs = m.outputs(p)
    assert i2 == pytest.approx(10e-6, rel=1e-4)
    for o in outs:
        assert o == pytest.approx(5.053986e-6, rel=2e-4)


def noise_params():
    f = np.geomspace(10, 10e6, 61)
    white = np.full(61, 1e-24)
    n = {"f": f, "gm_mn1": 100e-6, "gm_mn2": 150e-6, "gmb_mn2": 0.0, "gm_mp": 100e-6, "gm_mnr": 100e-6,
         "c_pg": 1e-15, "c_nb": 1e-15, "vs": 0.0}
    for dev in ("mn1", "mn2", "mp1", "mp2", "mpo", "mnr", "mo"):
        n[f"s_{dev}"] = white
    p = square_law()
    p.noise = n
    return p


def test_loop_gain():
    # T = (150u / (1 + 150u * 10k)) / 100u = 60u / 100u = 0.6
    assert m.loop_gain(noise_params()) == pytest.approx(0.6, rel=1e-9)


def test_noise_known_answer():
    # S_vR = 4 k (300.15 K) 10 k = 1.65760e-16 V^2/Hz; gms2^2 S_vR = (150u)^2 * 1.6576e-16 = 3.72960e-24.
    # S_core = [0.36 (1 + 1) + 1 + (1 + 3.7296) / 2.5^2] e-24 / 0.4^2 = (1.72 + 0.756736) e-24 / 0.16
    #        = 1.547960e-23; S_out = 0.25 * 1.547960e-23 + 3e-24 = 6.869900e-24 A^2/Hz -> 2.621049 pA/rtHz
    # (the poles sit near 6 and 16 GHz here, so 10 Hz sees none of them)
    p = noise_params()
    assert float(m.noise_density(p, [10.0])[0]) == pytest.approx(2.621049e-12, rel=1e-5)


def test_noise_bank_pole():
    # at f_b = gm_mnr / (2 pi C_nb) the bank's share halves: with the core's pole far above and
    # s_core's share 3.8699e-24, S = 0.5 (3.8699e-24 + 2e-24) + 1e-24 = 3.93495e-24
    p = noise_params()
    p.noise["c_nb"] = 100e-6 / (2 * math.pi * 1e5)   # f_b = 100 kHz
    p.noise["c_pg"] = 1e-18
    assert float(m.noise_density(p, [1e5])[0]) ** 2 == pytest.approx(3.93495e-24, rel=1e-4)


def test_mismatch_sinks_only():
    # only the sinks mismatched, sigma 1% each: OUT1 - OUT2 has sigma sqrt(2) % of the mean
    p = square_law()
    p.sigma = {k: 0.0 for k in m.MISMATCH_KEYS}
    p.sigma["mo"] = 0.01
    draws = m.mismatch_draws(p, 2000, seed=7)
    d12 = 200 * (draws[:, 0] - draws[:, 1]) / (draws[:, 0] + draws[:, 1])
    assert np.std(d12) == pytest.approx(math.sqrt(2), rel=0.05)
    assert np.mean(draws) == pytest.approx(5e-6, rel=2e-3)


# ---- bad input ----

def test_missing_noise_parameter():
    p = noise_params()
    del p.noise["s_mpo"]
    with pytest.raises(m.ModelError, match="s_mpo"):
        m.noise_density(p, [1e4])


def test_missing_mismatch_parameter():
    p = square_law()
    p.sigma = {"mo": 0.01}
    with pytest.raises(m.ModelError, match="missing"):
        m.mismatch_draws(p, 10, seed=1)


def test_nan_parameter_refused():
    with pytest.raises(m.ModelError, match="rs0"):
        square_law(rs0=float("nan"))


def test_falling_diode_curve_refused():
    i = np.geomspace(1e-7, 1e-4, 10)
    with pytest.raises(m.ModelError, match="rise"):
        square_law(i_grid=i, vgs_d=np.linspace(1.0, 0.5, 10), eta_b=np.zeros(10), sigma_d=np.zeros(10))


def test_current_outside_curve_refused():
    with pytest.raises(m.ModelError, match="outside"):
        m.vgs_n(square_law(), 1e-3)


def test_no_root_refused():
    # a resistor of 1 ohm leaves the law no root inside the NMOS curve's range
    with pytest.raises(m.ModelError, match="no root"):
        m.core_current(square_law(rs0=1.0))


def test_garbled_result_refused():
    with pytest.raises(blocks.BlockError, match="unreadable"):
        blocks.parse_results("RESULT i_c 1.2e-5\nRESULT vpg 2.3x\n", "block_mirror")
    with pytest.raises(blocks.BlockError, match="not finite"):
        blocks.parse_results("RESULT vpg nan\n", "block_mirror")
    with pytest.raises(blocks.BlockError, match="unreadable result line"):
        blocks.parse_results("RESULT vpg\n", "block_mirror")
    assert blocks.parse_results("RESULT vpg 2.3\nother line\n", "x") == {"vpg": 2.3}


def test_garbled_table_refused(tmp_path):
    bad = tmp_path / "nmos_diode.txt"
    bad.write_text("1e-6 0.7 1e-6\n2e-6 0.75 2e-6\n")
    with pytest.raises(blocks.BlockError, match="expected"):
        blocks.read_table(str(bad), 2)
    with pytest.raises(blocks.BlockError, match="unreadable"):
        blocks.read_table(str(tmp_path / "missing.txt"), 1)


def test_header_without_supply_refused(tmp_path):
    h = tmp_path / "header.spice"
    h.write_text(".temp 27\n")
    with pytest.raises(blocks.BlockError, match="vdd"):
        blocks.header_values(str(h))
