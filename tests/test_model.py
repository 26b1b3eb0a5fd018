"""Known answers for the model's equations (model/pudgem_model.py) and its refusal of bad input
(model/blocks.py). Each number below is worked by hand in the comment beside it.

The trim tests run on a design of round sizes (the fixture below), so that the answers are exact by hand:
MP 66u/4u, the copy's fixed part 26u/4u and the segments' unit finger 4u/4u, so r_F = 26/66 and
r_0..r_3 = 1/66, 2/66, 4/66, 8/66 (four units in series, two in series, one, two in parallel); r_C(7) = 33/66.
The drawn sizes differ (the unit finger is sized by simulation against the narrow-width effect), which the
equations hold in their errors e_f and e_k, not in the ratios."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import blocks  # noqa: E402
import pudgem_model as m  # noqa: E402

@pytest.fixture(autouse=True)
def round_design(monkeypatch):
    """The copy at round sizes: r_F = 26/66, unit 4/66."""
    monkeypatch.setitem(m.DESIGN, "mp", (66e-6, 4e-6, 4))
    monkeypatch.setitem(m.DESIGN, "mpo", (26e-6, 4e-6, 2))
    monkeypatch.setitem(m.DESIGN, "seg_unit", (4e-6, 4e-6))


BETA = 500e-6     # A/V^2, square law I = BETA/2 * Vov^2 for one unit
VT = 0.5
R = 10e3


def square_law(**over):
    """Params of a square-law NMOS unit (no body effect, no drain pull), ideal mirrors, R = 10 kohm."""
    i = np.geomspace(0.05e-6, 200e-6, 400)
    kw = dict(vdd=3.3, temp_c=27.0, i_grid=i, vgs_d=VT + np.sqrt(2 * i / BETA), eta_b=np.zeros_like(i),
              sigma_d=np.zeros_like(i), rs0=R, tc1=0.0, tc2=0.0, vc=0.0, t0_c=27.0, vpg=2.3, m_p=1.0,
              e_f=0.0, e_n=0.0, e_seg=(0.0, 0.0, 0.0, 0.0), v_pin0=1.0, r_out=1e15)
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
    # code 7, every part of the copy 2 % strong: I_C = 1.02 * 33/66 * 10 uA = 5.1 uA; a = 50/50 (1 - 0.01) I_C
    # = 5.049 uA; with r_out = 1 Mohm and V_pin0 = 0.99 V: I = (5.049u + (1.0 - 0.99)/1e6) / (1 + 1e3/1e6)
    # = 5.059 uA / 1.001 = 5.053946 uA
    p = square_law(e_f=0.02, e_seg=(0.02, 0.02, 0.02, 0.02), e_n=-0.01, v_pin0=0.99, r_out=1e6)
    i2, outs = m.outputs(p)
    assert i2 == pytest.approx(10e-6, rel=1e-4)
    for o in outs:
        assert o == pytest.approx(5.053946e-6, rel=2e-4)


# ---- the trim code, (5) ----

def test_code_untrimmed_range_and_step():
    # zero errors: code 7 gives the untrimmed 1:2 copy, 33/66 I2 = 5 uA; code 0 the fixed part alone, 26/33 of
    # it (3.939394 uA); code 15 41/33 of it (6.212121 uA); each code adds 1/33 of it, 0.1515152 uA
    p = square_law()
    out = {c: m.outputs(p, code=c)[1][0] for c in range(16)}
    assert out[7] == pytest.approx(5e-6, rel=1e-4)
    assert out[0] == pytest.approx(5e-6 * 26 / 33, rel=1e-4)
    assert out[15] == pytest.approx(5e-6 * 41 / 33, rel=1e-4)
    for c in range(15):
        assert out[c + 1] - out[c] == pytest.approx(5e-6 / 33, rel=2e-4)
    assert m.outputs(p)[1] == m.outputs(p, code=7)[1]      # code 7 unless given


def test_code_bits_and_segment_errors():
    # code 5 = 0101: the fixed part, segment 0 (1 % strong) and segment 2 (3 % strong); segments 1 and 3 (2 %
    # and 4 % strong) are dumped and count nothing: I_C = 10 uA (26 + 1.01 * 1 + 1.03 * 4) / 66
    # = 10 uA * 31.13 / 66 = 4.716667 uA
    p = square_law(e_seg=(0.01, 0.02, 0.03, 0.04))
    assert m.bits(5) == [1, 0, 1, 0]
    assert m.copy_current(p, 10e-6, 5) == pytest.approx(4.716667e-6, rel=1e-6)
    # the fixed part's error scales the fixed part alone: code 0 with e_f = 5 %: 1.05 * 26/66 * 10 uA
    # = 4.136364 uA
    assert m.copy_current(square_law(e_f=0.05), 10e-6, 0) == pytest.approx(4.136364e-6, rel=1e-6)


def test_design_ratios():
    # r_F = 26/66; r_k = 4/66 times 1/4, 1/2, 1, 2 (four in series, two in series, one, two in parallel)
    assert m.ratio_fixed() == pytest.approx(26 / 66, rel=1e-12)
    assert m.ratio_segments() == pytest.approx([1 / 66, 2 / 66, 4 / 66, 8 / 66], rel=1e-12)
    assert m.copy_ratio(7) == pytest.approx(0.5, rel=1e-12)
    assert m.copy_ratio(0) == pytest.approx(26 / 66, rel=1e-12)


def test_segment_error_series_and_parallel():
    # two units 10 % strong and two 10 % weak: in parallel the mean, 0; in series the strengths add as
    # resistances: 1 / ((1/1.1 + 1/0.9) / 2) - 1 = 1 / 1.010101 - 1 = -0.01
    d = [0.1, 0.1, -0.1, -0.1]
    assert m.segment_error(d, "parallel") == pytest.approx(0.0, abs=1e-12)
    assert m.segment_error(d, "series") == pytest.approx(-0.01, rel=1e-9)


def test_sink_error_table():
    # e_n tabulated 0 at 4 uA and 2 % at 6 uA: at I_C = 5 uA (code 7, zero copy errors), e_n = 1 %, so each
    # output is 1.01 * 5 uA = 5.05 uA
    p = square_law(i_ref=[4e-6, 6e-6], e_n_ref=[0.0, 0.02])
    assert m.outputs(p)[1][0] == pytest.approx(5.05e-6, rel=1e-4)
    # code 15 puts 6.21 uA into the reference, past the table's end: refused, not extrapolated
    with pytest.raises(m.ModelError, match="outside the sink table"):
        m.outputs(p, code=15)


def test_mismatch_segment_units():
    # only the segment units mismatched, 1 % each. Code 0 steers none of them: no spread. Code 15: segment k's
    # error has variance (1 %)^2 / n_k (n = 4, 2, 1, 2 units; to first order in series too), so I_C's relative
    # sigma is 1 % sqrt(1/4 + 4/2 + 16/1 + 64/2) / 41 = 1 % * 7.088723 / 41 = 0.1729 %
    p = square_law()
    p.sigma = {k: 0.0 for k in m.MISMATCH_KEYS}
    p.sigma["seg"] = 0.01
    assert np.std(m.mismatch_draws(p, 50, seed=3, code=0)) == pytest.approx(0.0, abs=1e-15)
    draws = m.mismatch_draws(p, 1500, seed=3, code=15)[:, 0]
    assert 100 * np.std(draws) / np.mean(draws) == pytest.approx(0.1729, rel=0.06)


def test_mismatch_each_unit_draws():
    # every unit its own draw: segment 3's two units in parallel average out, so with only segment 3 on
    # (code 8) and sigma 1 %, I_C's sigma is 8 * 1 % / sqrt(2) / (26 + 8) = 0.1664 % (one draw for the
    # segment would give 0.2353 %)
    p = square_law()
    p.sigma = {k: 0.0 for k in m.MISMATCH_KEYS}
    p.sigma["seg"] = 0.01
    draws = m.mismatch_draws(p, 1500, seed=5, code=8)[:, 0]
    assert 100 * np.std(draws) / np.mean(draws) == pytest.approx(0.1664, rel=0.06)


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
    #        = 1.547960e-23. Code 7: r_C = 1/2, the copy's density S_C = 1e-24 * 33/26 = 1.269231e-24;
    # S_out = 0.25 * 1.547960e-23 + 1.269231e-24 + 2e-24 = 3.869900e-24 + 3.269231e-24 = 7.139131e-24 A^2/Hz
    #       -> 2.671915 pA/rtHz (the poles sit near 6 and 16 GHz here, so 10 Hz sees none of them)
    p = noise_params()
    assert float(m.noise_density(p, [10.0])[0]) == pytest.approx(2.671915e-12, rel=1e-5)
    # code 0: r_C = r_F = 26/66, S_C = 1e-24: S_out = 0.1551882 * 1.547960e-23 + 3e-24 = 5.402252e-24
    assert float(m.noise_density(p, [10.0], code=0)[0]) ** 2 == pytest.approx(5.402252e-24, rel=1e-5)


def test_noise_bank_pole():
    # at f_b = gm_mnr / (2 pi C_nb) the bank's share halves: with the core's pole far above, the core's share
    # 3.869900e-24 and the copy's 1.269231e-24 (as above), S = 0.5 (3.869900 + 1.269231 + 1) e-24 + 1e-24
    # = 4.069566e-24
    p = noise_params()
    p.noise["c_nb"] = 100e-6 / (2 * math.pi * 1e5)   # f_b = 100 kHz
    p.noise["c_pg"] = 1e-18
    assert float(m.noise_density(p, [1e5])[0]) ** 2 == pytest.approx(4.069566e-24, rel=1e-4)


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


@pytest.mark.parametrize("code", [-1, 16, 7.0, "7", None, True])
def test_code_outside_refused(code):
    with pytest.raises(m.ModelError, match="trim code"):
        m.outputs(square_law(), code=code)


def test_code_refused_everywhere():
    p = noise_params()
    with pytest.raises(m.ModelError, match="trim code"):
        m.noise_density(p, [1e4], code=16)
    with pytest.raises(m.ModelError, match="trim code"):
        m.copy_ratio(-1)


def test_missing_segment_parameter_refused():
    with pytest.raises(m.ModelError, match="missing parameter e_seg"):
        square_law(e_seg=None)
    with pytest.raises(m.ModelError, match="a segment is missing"):
        square_law(e_seg=(0.0, 0.0, 0.0))
    with pytest.raises(m.ModelError, match="e_seg is not finite"):
        square_law(e_seg=(0.0, float("nan"), 0.0, 0.0))
    with pytest.raises(m.ModelError, match="i_ref and e_n_ref"):
        square_law(i_ref=[4e-6, 6e-6])


def test_missing_segment_sigma_refused():
    p = square_law()
    p.sigma = {k: 0.01 for k in m.MISMATCH_KEYS if k != "seg"}
    with pytest.raises(m.ModelError, match="seg"):
        m.mismatch_draws(p, 10, seed=1)


def test_segment_block_as_drawn():
    # the mirror block's segments: segment 0 four units in series from VDD, segment 3 two in parallel, each
    # under its own cascode and its PMOS steering pair (steer on, dump off); at code 7 segments 0..2 are
    # steered into VNB and segment 3 into a buffer at VNB's level
    lines, units = blocks.segment_lines(7)
    text = "\n".join(lines)
    assert len(units) == 9
    assert "xs0_0 ns0_1 vpg vdd vdd" in text and "xs0_1 ns0_2 vpg ns0_1 vdd" in text
    assert "xs0_3 ns0 vpg ns0_3 vdd" in text
    assert "xs3_0 ns3 vpg vdd vdd" in text and "xs3_1 ns3 vpg vdd vdd" in text
    assert "xsc0 ds0 vpc ns0 vdd sg13_hv_pmos w=0.61u l=1u" in text
    assert "xst0 ts0 0 ds0 vdd" in text and "xdu0 0 vdd ds0 vdd" in text
    assert "vis0 ts0 vnb 0" in text and "vis2 ts2 vnb 0" in text
    assert "vis3 ts3 hs3 0" in text and "ehs3 hs3 0 vnb 0 1" in text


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
