"""Pudgem's model of errors and noise: the equations, with every device-level number taken from block
simulations at the same corner (model/blocks.py) and the design's intent (ratios, K, sizes) from DESIGN.

Names follow the netlists: MN1 the core's diode, MN2 its K-unit degenerated device, RS the source resistor,
MP1/MP2 the core's cascoded PMOS mirror, MPO the fixed part of the bank's PMOS copy of MP2, S_0..S_3 its four
trim segments, MNR the bank's NMOS reference and MO the four sinks, each under a cascode. I1 and I2 are the
currents of the core's two branches (MN1 and MN2); VPG mirrors I2. The trim code is
code = b_0 + 2 b_1 + 4 b_2 + 8 b_3 (b_k the level of pin TRIMk, 0 or 1); code 7 is the untrimmed current.

Core, the constant-gm law with the pair's real characteristic:
    Vgs_N(I1, Vds = Vgs, Vsb = 0) = Vgs_N(I2/K, Vds = VPG - VS, Vsb = VS) + VS           (1)
    VS = I2 * RS(VS, T),  RS(V, T) = RS0 * (1 + tc1*(T - T0) + tc2*(T - T0)^2) * (1 + vc*V)   (2)
    I1 = m_p * I2                     (the cascoded PMOS mirror; m_p = 1 by design)           (3)
  with the NMOS unit's characteristic written about its diode curve Vgs_d(i) (simulated, tabulated):
    Vgs_N(i, Vds, Vsb) = Vgs_d(i) + eta_b(i) * Vsb - sigma_d(i) * (Vds - Vgs_d(i))            (4)
  eta_b is the body effect as a secant, (Vgs(Vsb) - Vgs(0)) / Vsb at constant current, taken at the operating
  point's VS (the characteristic is curved: a secant taken at 0.15 V where VS is 0.19 V puts MN2's Vgs 0.6 mV
  high and the current 0.5 % low), sigma_d the drain's pull (DIBL and channel-length modulation, -dVgs/dVds
  at constant current). In square law with eta_b = sigma_d = 0 and m_p = 1, (1) gives
    I = 2 / (beta * RS^2) * (1 - 1/sqrt(K))^2.
Copy at a code, and bank: design ratios times the errors found in the mirror block:
    I_C(code) = I2 * [ r_F (1 + e_f) + sum_k b_k r_k (1 + e_k) ]                               (5)
      r_F = (W/L)_MPO / (W/L)_MP,  r_k = n_k (W/L)_U / (W/L)_MP for n_k units U in parallel and
      (W/L)_U / (n_k (W/L)_MP) for n_k in series. The design aims at r_F (1 + e_f) = 26/66 and
      r_k (1 + e_k) = 2^k/66, so that I_C(code) = I_C(7) (1 + (code - 7)/33); e_k is not e_f, because a
      narrow finger carries more current per um than a wide one (narrow-width effect) and a series stack
      is not one long channel, so the unit is sized against the fixed part by simulation, not by width.
    I_k = (W_MO / W_MNR) * (1 + e_n(I_C)) * I_C + (V_pin - V_pin0) / r_out                      (6)
    V_pin = V_col - R_col * I_k          (the column load: 1.0 V behind 1 kohm)                  (7)
  e_n(i) is the sink's error against the reference at reference current i, tabulated over the codes'
  range (MNRC and MOC differ in width, so MNR's drain moves against MO's with the current); r_out is taken
  at V_pin0, the pin's voltage in the block.

Noise (current densities S in A^2/Hz; each device's S(f) is its own drain-current noise, every terminal held
at its operating point, from the noise block: channel and flicker noise and the induced gate noise):
    loop gain T = G2 / gm1,  G2 = gm2 / (1 + gms2 * RS),  gms2 = gm2 + gmb2                      (8)
    S_core = [T^2 (S_MP1 + S_MN1) + S_MP2 + (S_MN2 + gms2^2 * S_vR) / (1 + gms2 RS)^2] / (1 - T)^2  (9)
      (the noise of MP2's current as VPG carries it; S_vR = 4 k T RS, the resistor's thermal noise)
    S_out = |Hc|^2 |Hb|^2 r_C^2 S_core + |Hb|^2 (S_C + S_MNR) + S_MO                            (10)
    r_C = r_F + sum_k b_k r_k, the copy's design ratio at the code; S_C = S_MPO r_C / r_F, the fixed
      part's density scaled by the copy's share (the segments taken at the fixed part's current density)
    Hc = 1 / (1 + j f / f_c),  f_c = (1 - T) gm_MP / (2 pi C_PG)      (VPG's pole, the core closed)
    Hb = 1 / (1 + j f / f_b),  f_b = gm_MNR / (2 pi C_NB)             (VNB's pole, the bank's mirror)
  The cascodes' own noise reaches the outputs divided by their gain (gm * ro, over 100) and is left out, as
  are the cascode bias and the start-up, which carry no signal current into the outputs.

Mismatch (relative current errors d of single devices at fixed terminal voltages, from the mismatch block):
  each enters (1)-(6) as a scale on its device's current: MN1 and the MN2 units in (4) as
  Vgs_d(i / (1 + d)), MP1 against MP2 in m_p, the fixed part MPO against MP2 in e_f, each segment against
  MP2 in e_k, MO_k against MNR in e_n, RS in RS0. Every segment unit draws its own d_kj: a segment of units
  in parallel has the mean, one of units in series the series sum of their strengths,
    d_k = 1 / mean_j(1 / (1 + d_kj)) - 1                                                        (11)
  (channels in series add as resistances; to first order both are the mean).

Everything here is plain numpy; the block simulations that fill Params are in model/blocks.py.
"""
from dataclasses import dataclass, field

import numpy as np

K_BOLTZ = 1.380649e-23

# The design's intent, read from the netlists' sizes (spice/pudgem_core.spice, pudgem_casbias.spice,
# pudgem_outbank.spice) and fixed here: the model holds the circuit to these, so that a device drawn at
# another size shows as a difference between the model and the transistors.
DESIGN = {
    "K": 4,                         # MN2 = four MN1 units
    "mn_unit": (30e-6, 8e-6),       # MN1 and each MN2 unit
    "rs_strip": (2e-6, 13.6e-6),    # rppd strip
    "rs_strips": 4,                 # RS = four strips in series
    "mp": (48e-6, 4e-6, 4),         # MP1, MP2: (w, l, fingers), four 12u fingers as the core's layout draws
                                    # them (its schematic leaves them one 48u finger)
    "mpc": (40e-6, 1e-6, 4),        # MP1C, MP2C: four 10u fingers
    "mpo": (18.91e-6, 4e-6, 2),     # the bank's copy, fixed part: 26/33 of the 24u/4u copy, two 9.45u fingers
    "mpoc": (15.76e-6, 1e-6, 2),    # its cascode: 26/33 of the 20u/1u cascode
    "seg_unit": (2.80e-6, 4e-6),    # the trim segments' one unit finger, 4/33 of the 10 uA copy: narrower
                                    # than 4/33 of 24u (2.909u) by its narrow-width excess
    # segments, bit 0 first: how many units, and how they are joined (from VDD up for a series stack)
    "segments": ((4, "series"), (2, "series"), (1, "parallel"), (2, "parallel")),
    # each segment's own cascode on VPC, at the fixed part's density (20u/1u per 10 uA)
    "segc": ((0.61e-6, 1e-6), (1.21e-6, 1e-6), (2.42e-6, 1e-6), (4.85e-6, 1e-6)),
    "steer": (2e-6, 0.5e-6),        # each segment's steering pair: two PMOS, common source on its cascode drain
    "code_untrimmed": 7,            # 0111: 26 + 7 = 33/33 of the copy into MNR
    "mnr": (60e-6, 12e-6),          # the bank's reference
    "mnrc": (17e-6, 1e-6),          # its cascode: 0.85 of MOC, so MNR sits ~8 mV under the sinks' vds
    "mo": (60e-6, 12e-6),           # each sink: equal to MNR
    "moc": (20e-6, 1e-6),           # each sink's cascode
    "c_pg_cmim": 2.0e-12,           # XCPG on VPG (36.5 um square cmim)
    "c_nb_cmim": 2.0e-12,           # XCNB on VNB
    "v_col": 1.0,                   # the column load's level
    "r_col": 1e3,                   # the column line
    "outputs": 4,
}
SEGMENTS = len(DESIGN["segments"])
CODES = range(2 ** SEGMENTS)


class ModelError(Exception):
    """A parameter is missing or out of its range, or an equation has no solution."""


@dataclass
class Params:
    """Every number the equations use, at one corner (process, supply, temperature)."""
    vdd: float
    temp_c: float
    # NMOS unit's characteristic, (4): current grid, diode curve, body effect, drain pull
    i_grid: np.ndarray
    vgs_d: np.ndarray
    eta_b: np.ndarray
    sigma_d: np.ndarray
    # RS, (2)
    rs0: float                      # ohm at T0 and 0 V
    tc1: float
    tc2: float
    vc: float
    t0_c: float
    # the mirror block, (3), (5), (6)
    vpg: float                      # MN2's drain (VPG) at the block's current
    m_p: float
    e_f: float                      # the copy's fixed part MPO against r_F
    e_n: float                      # the sink against the reference, at the block's code
    v_pin0: float
    r_out: float
    # each segment's error against r_k, bit 0 first (one a segment; none may be missing)
    e_seg: tuple = None
    # e_n(i) over the reference current, (6): a rising current grid and e_n on it; empty: e_n at any current
    i_ref: np.ndarray = None
    e_n_ref: np.ndarray = None
    # noise, (8)-(10): the frequency grid f (Hz), each device's drain-current density s_DEV (A^2/Hz) on it,
    # transconductances gm_* (S), node capacitances c_* (F) and RS's voltage vs
    noise: dict = field(default_factory=dict)
    # mismatch: relative current sigma of one device at fixed terminal voltages
    sigma: dict = field(default_factory=dict)
    # the blocks' operating point (node voltages, currents), kept for the records' blocks
    op: dict = field(default_factory=dict)

    def __post_init__(self):
        for name in ("i_grid", "vgs_d", "eta_b", "sigma_d"):
            arr = np.asarray(getattr(self, name), dtype=float)
            if arr.ndim != 1 or arr.size < 4 or not np.all(np.isfinite(arr)):
                raise ModelError(f"parameter {name}: needs a finite curve of at least 4 points")
            setattr(self, name, arr)
        if not (self.i_grid.size == self.vgs_d.size == self.eta_b.size == self.sigma_d.size):
            raise ModelError("the NMOS characteristic's curves differ in length")
        if np.any(np.diff(self.i_grid) <= 0) or np.any(np.diff(self.vgs_d) <= 0):
            raise ModelError("the NMOS diode curve must rise with current")
        for name in ("vdd", "temp_c", "rs0", "tc1", "tc2", "vc", "t0_c", "vpg", "m_p", "e_f", "e_n",
                     "v_pin0", "r_out"):
            v = getattr(self, name)
            if not isinstance(v, (int, float)) or not np.isfinite(v):
                raise ModelError(f"parameter {name} is not a finite number: {v!r}")
        if self.rs0 <= 0 or self.r_out <= 0 or self.m_p <= 0:
            raise ModelError("rs0, r_out and m_p must be positive")
        if self.e_seg is None:
            raise ModelError(f"missing parameter e_seg: one error a trim segment ({SEGMENTS})")
        try:
            e_seg = tuple(float(e) for e in self.e_seg)
        except (TypeError, ValueError):
            raise ModelError(f"parameter e_seg is not a list of numbers: {self.e_seg!r}") from None
        if len(e_seg) != SEGMENTS:
            raise ModelError(f"parameter e_seg: {len(e_seg)} segment error(s), {SEGMENTS} needed "
                             f"(a segment is missing)" if len(e_seg) < SEGMENTS else
                             f"parameter e_seg: {len(e_seg)} segment errors, {SEGMENTS} needed")
        if not all(np.isfinite(e_seg)):
            raise ModelError(f"parameter e_seg is not finite: {e_seg}")
        self.e_seg = e_seg
        if (self.i_ref is None) != (self.e_n_ref is None):
            raise ModelError("parameters i_ref and e_n_ref go together")
        if self.i_ref is not None:
            i = np.asarray(self.i_ref, dtype=float)
            e = np.asarray(self.e_n_ref, dtype=float)
            if i.ndim != 1 or i.size < 2 or i.size != e.size or not np.all(np.isfinite(i)) \
                    or not np.all(np.isfinite(e)) or np.any(np.diff(i) <= 0):
                raise ModelError("parameters i_ref and e_n_ref: need a rising, finite grid of equal length")
            self.i_ref, self.e_n_ref = i, e


def vgs_n(p, i, vds=None, vsb=0.0, d=0.0):
    """(4): the NMOS unit's Vgs at current i, drain at vds (the diode's own Vgs if None), source lifted by vsb;
    d scales the unit's current (mismatch)."""
    i_eff = np.asarray(i, dtype=float) / (1.0 + d)
    if np.any(i_eff < p.i_grid[0]) or np.any(i_eff > p.i_grid[-1]):
        raise ModelError(f"current {np.min(i_eff):.3g}..{np.max(i_eff):.3g} A is outside the NMOS curve "
                         f"({p.i_grid[0]:.3g}..{p.i_grid[-1]:.3g} A)")
    x = np.log(p.i_grid)
    vd = np.interp(np.log(i_eff), x, p.vgs_d)
    eta = np.interp(np.log(i_eff), x, p.eta_b)
    sig = np.interp(np.log(i_eff), x, p.sigma_d)
    if vds is None:
        return vd + eta * vsb
    return vd + eta * vsb - sig * (vds - vd)


def rs(p, v, temp_c=None, d=0.0):
    """(2): RS at voltage v across it and temperature temp_c (the run's by default); d scales it (mismatch)."""
    t = p.temp_c if temp_c is None else temp_c
    dt = t - p.t0_c
    return p.rs0 * (1.0 + p.tc1 * dt + p.tc2 * dt * dt) * (1.0 + p.vc * v) * (1.0 + d)


def source_voltage(p, i2, d_rs=0.0):
    """VS = I2 * RS(VS), by fixed-point iteration (RS moves by well under 1% over VS)."""
    vs = i2 * rs(p, 0.0, d=d_rs)
    for _ in range(30):
        vs = i2 * rs(p, vs, d=d_rs)
    return vs


def core_residual(p, i2, d=None):
    """(1) as f(I2) = Vgs_N(MN1) - Vgs_N(MN2) - VS: positive below the operating point, negative above."""
    d = d or {}
    K = DESIGN["K"]
    m_p = p.m_p * (1.0 + d.get("mp1", 0.0) - d.get("mp2", 0.0))
    vs = source_voltage(p, i2, d.get("rs", 0.0))
    v1 = vgs_n(p, m_p * i2, d=d.get("mn1", 0.0))
    v2 = vgs_n(p, i2 / K, vds=p.vpg - vs, vsb=vs, d=d.get("mn2", 0.0))
    return v1 - v2 - vs


def core_current(p, d=None):
    """I2, the solution of (1)-(4) by bisection over the NMOS curve's range (f falls through zero once)."""
    K = DESIGN["K"]
    lo = p.i_grid[0] * K * 1.1                      # 10% inside the curve: room for a mismatch draw
    hi = p.i_grid[-1] * 0.9 / max(1.0, p.m_p * 1.05)
    f_lo, f_hi = core_residual(p, lo, d), core_residual(p, hi, d)
    if not (f_lo > 0 > f_hi):
        raise ModelError(f"the core law has no root in {lo:.3g}..{hi:.3g} A "
                         f"(f = {f_lo:.4g} V, {f_hi:.4g} V)")
    for _ in range(60):
        mid = np.sqrt(lo * hi)
        if core_residual(p, mid, d) > 0:
            lo = mid
        else:
            hi = mid
    return np.sqrt(lo * hi)


def check_code(code):
    """The trim code as an int in 0..15, or ModelError."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < len(CODES):
        raise ModelError(f"trim code {code!r} is outside 0..{len(CODES) - 1}")
    return int(code)


def bits(code):
    """b_0..b_3 of a code: [b_k], bit 0 first (TRIM0 the least significant pin)."""
    code = check_code(code)
    return [(code >> k) & 1 for k in range(SEGMENTS)]


def ratio_fixed():
    """r_F, (5): the copy's fixed part against MP, by W/L."""
    (w_f, l_f), (w_mp, l_mp) = DESIGN["mpo"][:2], DESIGN["mp"][:2]
    return (w_f / l_f) / (w_mp / l_mp)


def ratio_segments():
    """r_k, (5): each segment against MP, bit 0 first, from the unit finger and how its units are joined."""
    (w_u, l_u), (w_mp, l_mp) = DESIGN["seg_unit"][:2], DESIGN["mp"][:2]
    unit = (w_u / l_u) / (w_mp / l_mp)
    out = []
    for n, how in DESIGN["segments"]:
        if how == "parallel":
            out.append(unit * n)
        elif how == "series":
            out.append(unit / n)
        else:
            raise ModelError(f"segment arrangement {how!r}: 'parallel' or 'series'")
    return out


def copy_ratio(code):
    """r_C = r_F + sum_k b_k r_k: the copy's design ratio against MP at a code, (10)."""
    return ratio_fixed() + sum(b * r for b, r in zip(bits(code), ratio_segments()))


def segment_error(d_units, how):
    """(11): a segment's relative current error from its units' own errors d_kj."""
    d = np.atleast_1d(np.asarray(d_units, dtype=float))
    if how == "parallel":
        return float(np.mean(d))
    if how == "series":
        return float(1.0 / np.mean(1.0 / (1.0 + d)) - 1.0)
    raise ModelError(f"segment arrangement {how!r}: 'parallel' or 'series'")


def copy_current(p, i2, code=DESIGN["code_untrimmed"], d=None):
    """(5): I_C at a code. d may hold mismatch draws: mp2 (the mirror's reference), mpo (the fixed part) and
    seg0..seg3, each a list of its units' draws."""
    d = d or {}
    b = bits(code)
    d_mp2 = d.get("mp2", 0.0)
    total = ratio_fixed() * (1.0 + p.e_f + d.get("mpo", 0.0) - d_mp2)
    for k, (r_k, e_k, (n, how)) in enumerate(zip(ratio_segments(), p.e_seg, DESIGN["segments"])):
        if b[k]:
            d_k = segment_error(d[f"seg{k}"], how) if f"seg{k}" in d else 0.0
            total += r_k * (1.0 + e_k + d_k - d_mp2)
    return i2 * total


def sink_error(p, i_c):
    """e_n(I_C), (6): from the block's table over the reference current, or its one value without a table."""
    if p.i_ref is None:
        return p.e_n
    if not p.i_ref[0] * (1 - 1e-9) <= i_c <= p.i_ref[-1] * (1 + 1e-9):
        raise ModelError(f"reference current {i_c * 1e6:.4f} uA is outside the sink table "
                         f"({p.i_ref[0] * 1e6:.4f}..{p.i_ref[-1] * 1e6:.4f} uA)")
    return float(np.interp(i_c, p.i_ref, p.e_n_ref))


def outputs(p, d=None, code=DESIGN["code_untrimmed"]):
    """(5)-(7) at a trim code (7, the untrimmed current, unless given): I2 and the output currents
    [I_1 .. I_4]; d may hold mismatch draws (copy_current's, and per-output sink errors mo1..mo4, mnr)."""
    d = d or {}
    code = check_code(code)
    i2 = core_current(p, d)
    w_mnr, w_mo = DESIGN["mnr"][0], DESIGN["mo"][0]
    i_c = copy_current(p, i2, code, d)
    e_n = sink_error(p, i_c)
    v_col, r_col = DESIGN["v_col"], DESIGN["r_col"]
    out = []
    for k in range(1, DESIGN["outputs"] + 1):
        a = (w_mo / w_mnr) * (1.0 + e_n + d.get(f"mo{k}", 0.0) - d.get("mnr", 0.0)) * i_c
        # (6) with (7): I_k = a + (V_col - R_col I_k - V_pin0) / r_out
        out.append((a + (v_col - p.v_pin0) / p.r_out) / (1.0 + r_col / p.r_out))
    return i2, out


def loop_gain(p):
    """(8): T at the operating point, from the transconductances of the noise block."""
    n = _need(p.noise, ("gm_mn1", "gm_mn2", "gmb_mn2"))
    r = rs(p, p.noise.get("vs", 0.0))
    gms2 = n["gm_mn2"] + n["gmb_mn2"]
    return (n["gm_mn2"] / (1.0 + gms2 * r)) / n["gm_mn1"]


def _need(dct, keys):
    missing = [k for k in keys if k not in dct]
    if missing:
        raise ModelError(f"missing parameter(s): {', '.join(missing)}")
    bad = [k for k in keys if not np.all(np.isfinite(np.asarray(dct[k], dtype=float)))]
    if bad:
        raise ModelError(f"parameter(s) not finite: {', '.join(bad)}")
    return dct


def device_psd(n, name, f):
    """A device's drain-current noise density at f, A^2/Hz, interpolated in log-log on the block's grid."""
    f = np.asarray(f, dtype=float)
    if np.any(f < n["f"][0] * 0.999) or np.any(f > n["f"][-1] * 1.001):
        raise ModelError(f"frequency outside the noise block's {n['f'][0]:g}..{n['f'][-1]:g} Hz")
    return np.exp(np.interp(np.log(f), np.log(n["f"]), np.log(n[f"s_{name}"])))


NOISE_KEYS = ("f",) + tuple(f"s_{dev}" for dev in ("mn1", "mn2", "mp1", "mp2", "mpo", "mnr", "mo")) + \
    ("gm_mn1", "gm_mn2", "gmb_mn2", "gm_mp", "gm_mnr", "c_pg", "c_nb")


def noise_density(p, f, code=DESIGN["code_untrimmed"]):
    """(8)-(10): OUTk's current noise density in A/rtHz at frequencies f, at a trim code."""
    n = _need(p.noise, NOISE_KEYS)
    f = np.asarray(f, dtype=float)
    r = rs(p, p.noise.get("vs", 0.0))
    t = loop_gain(p)
    if not 0 <= t < 1:
        raise ModelError(f"loop gain {t:.3f} outside 0..1: the core would not hold an operating point")
    gms2 = n["gm_mn2"] + n["gmb_mn2"]
    s_vr = 4 * K_BOLTZ * (p.temp_c + 273.15) * r
    s_core = (t * t * (device_psd(n, "mp1", f) + device_psd(n, "mn1", f)) + device_psd(n, "mp2", f)
              + (device_psd(n, "mn2", f) + gms2 ** 2 * s_vr) / (1 + gms2 * r) ** 2) / (1 - t) ** 2
    f_c = (1 - t) * n["gm_mp"] / (2 * np.pi * n["c_pg"])
    f_b = n["gm_mnr"] / (2 * np.pi * n["c_nb"])
    hc2 = 1.0 / (1.0 + (f / f_c) ** 2)
    hb2 = 1.0 / (1.0 + (f / f_b) ** 2)
    r_c = copy_ratio(code)
    s_copy = device_psd(n, "mpo", f) * r_c / ratio_fixed()
    s_out = hc2 * hb2 * r_c ** 2 * s_core + hb2 * (s_copy + device_psd(n, "mnr", f)) + device_psd(n, "mo", f)
    return np.sqrt(s_out)


MISMATCH_KEYS = ("mn1", "mn2", "rs", "mp1", "mp2", "mpo", "seg", "mnr", "mo")


def mismatch_draws(p, n_draws, seed, code=DESIGN["code_untrimmed"]):
    """Monte Carlo of (1)-(7) and (11) over the devices' mismatch at a trim code: an array (n_draws, outputs)
    of output currents. MN2's four units draw apart (their mean has sigma / 2); each sink draws its own, and
    so does every unit of every segment (sigma 'seg', the unit finger's); the fixed part MPO draws once."""
    s = _need(p.sigma, MISMATCH_KEYS)
    code = check_code(code)
    rng = np.random.default_rng(seed)
    out = np.empty((n_draws, DESIGN["outputs"]))
    for j in range(n_draws):
        d = {"mn1": rng.normal(0, s["mn1"]),
             "mn2": rng.normal(0, s["mn2"], DESIGN["K"]).mean(),
             "rs": rng.normal(0, s["rs"]), "mp1": rng.normal(0, s["mp1"]), "mp2": rng.normal(0, s["mp2"]),
             "mpo": rng.normal(0, s["mpo"]), "mnr": rng.normal(0, s["mnr"])}
        for k, (n, _) in enumerate(DESIGN["segments"]):
            d[f"seg{k}"] = rng.normal(0, s["seg"], n)
        for k in range(1, DESIGN["outputs"] + 1):
            d[f"mo{k}"] = rng.normal(0, s["mo"])
        out[j] = outputs(p, d, code)[1]
    return out
