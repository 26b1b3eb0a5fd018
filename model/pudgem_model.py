"""Pudgem's model of errors and noise: the equations, with every device-level number taken from block
simulations at the same corner (model/blocks.py) and the design's intent (ratios, K, sizes) from DESIGN.

Names follow the netlists: MN1 the core's diode, MN2 its K-unit degenerated device, RS the source resistor,
MP1/MP2 the core's cascoded PMOS mirror, MPO the bank's PMOS copy of MP2, MNR the bank's NMOS reference
and MO the four sinks, each under a cascode. I1 and I2 are the currents of the core's two branches (MN1 and
MN2); VPG mirrors I2.

Core, the constant-gm law with the pair's real characteristic:
    Vgs_N(I1, Vds = Vgs, Vsb = 0) = Vgs_N(I2/K, Vds = VPG - VS, Vsb = VS) + VS           (1)
    VS = I2 * RS(VS, T),  RS(V, T) = RS0 * (1 + tc1*(T - T0) + tc2*(T - T0)^2) * (1 + vc*V)   (2)
    I1 = m_p * I2                     (the cascoded PMOS mirror; m_p = 1 by design)           (3)
  with the NMOS unit's characteristic written about its diode curve Vgs_d(i) (simulated, tabulated):
    Vgs_N(i, Vds, Vsb) = Vgs_d(i) + eta_b(i) * Vsb - sigma_d(i) * (Vds - Vgs_d(i))            (4)
  eta_b is the body effect (dVgs/dVsb at constant current), sigma_d the drain's pull (DIBL and channel-length
  modulation, -dVgs/dVds at constant current). In square law with eta_b = sigma_d = 0 and m_p = 1, (1)
  gives I = 2 / (beta * RS^2) * (1 - 1/sqrt(K))^2.
Copy and bank, design ratio times the mirror error found in the mirror block:
    I_C = (W_MPO / W_MP) * (1 + e_p) * I2                                                      (5)
    I_k = (W_MO / W_MNR) * (1 + e_n) * I_C + (V_pin - V_pin0) / r_out                            (6)
    V_pin = V_col - R_col * I_k          (the column load: 1.0 V behind 1 kohm)                  (7)
  e_n and r_out are taken at V_pin0, the pin's voltage in the block.

Noise (current densities S in A^2/Hz; each device's S(f) is its own drain-current noise, every terminal held
at its operating point, from the noise block: channel and flicker noise and the induced gate noise):
    loop gain T = G2 / gm1,  G2 = gm2 / (1 + gms2 * RS),  gms2 = gm2 + gmb2                      (8)
    S_core = [T^2 (S_MP1 + S_MN1) + S_MP2 + (S_MN2 + gms2^2 * S_vR) / (1 + gms2 RS)^2] / (1 - T)^2  (9)
      (the noise of MP2's current as VPG carries it; S_vR = 4 k T RS, the resistor's thermal noise)
    S_out = |Hc|^2 |Hb|^2 (W_MPO/W_MP)^2 S_core + |Hb|^2 (S_MPO + S_MNR) + S_MO                  (10)
    Hc = 1 / (1 + j f / f_c),  f_c = (1 - T) gm_MP / (2 pi C_PG)      (VPG's pole, the core closed)
    Hb = 1 / (1 + j f / f_b),  f_b = gm_MNR / (2 pi C_NB)             (VNB's pole, the bank's mirror)
  The cascodes' own noise reaches the outputs divided by their gain (gm * ro, over 100) and is left out, as
  are the cascode bias and the start-up, which carry no signal current into the outputs.

Mismatch (relative current errors d of single devices at fixed terminal voltages, from the mismatch block):
  each enters (1)-(6) as a scale on its device's current: MN1 and the MN2 units in (4) as
  Vgs_d(i / (1 + d)), MP1 against MP2 in m_p, MPO against MP2 in e_p, MO_k against MNR in e_n, RS in RS0.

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
    "mp": (48e-6, 4e-6),            # MP1, MP2
    "mpc": (40e-6, 1e-6),           # MP1C, MP2C
    "mpo": (24e-6, 4e-6),           # the bank's PMOS copy: half of MP
    "mpoc": (20e-6, 1e-6),          # its cascode
    "mnr": (60e-6, 12e-6),          # the bank's reference
    "mnrc": (20e-6, 1e-6),          # its cascode
    "mo": (60e-6, 12e-6),           # each sink: equal to MNR
    "moc": (20e-6, 1e-6),           # each sink's cascode
    "c_pg_cmim": 2.0e-12,           # XCPG on VPG (36.5 um square cmim)
    "c_nb_cmim": 2.0e-12,           # XCNB on VNB
    "v_col": 1.0,                   # the column load's level
    "r_col": 1e3,                   # the column line
    "outputs": 4,
}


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
    e_p: float
    e_n: float
    v_pin0: float
    r_out: float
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
        for name in ("vdd", "temp_c", "rs0", "tc1", "tc2", "vc", "t0_c", "vpg", "m_p", "e_p", "e_n",
                     "v_pin0", "r_out"):
            v = getattr(self, name)
            if not isinstance(v, (int, float)) or not np.isfinite(v):
                raise ModelError(f"parameter {name} is not a finite number: {v!r}")
        if self.rs0 <= 0 or self.r_out <= 0 or self.m_p <= 0:
            raise ModelError("rs0, r_out and m_p must be positive")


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


def outputs(p, d=None):
    """(5)-(7): I2 and the output currents [I_1 .. I_4]; d may hold per-output sink errors mo1..mo4."""
    d = d or {}
    i2 = core_current(p, d)
    w_mp, w_mpo = DESIGN["mp"][0], DESIGN["mpo"][0]
    w_mnr, w_mo = DESIGN["mnr"][0], DESIGN["mo"][0]
    i_c = (w_mpo / w_mp) * (1.0 + p.e_p + d.get("mpo", 0.0) - d.get("mp2", 0.0)) * i2
    v_col, r_col = DESIGN["v_col"], DESIGN["r_col"]
    out = []
    for k in range(1, DESIGN["outputs"] + 1):
        a = (w_mo / w_mnr) * (1.0 + p.e_n + d.get(f"mo{k}", 0.0) - d.get("mnr", 0.0)) * i_c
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


def noise_density(p, f):
    """(8)-(10): OUTk's current noise density in A/rtHz at frequencies f."""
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
    ratio = DESIGN["mpo"][0] / DESIGN["mp"][0]
    s_out = hc2 * hb2 * ratio ** 2 * s_core + hb2 * (device_psd(n, "mpo", f) + device_psd(n, "mnr", f)) \
        + device_psd(n, "mo", f)
    return np.sqrt(s_out)


MISMATCH_KEYS = ("mn1", "mn2", "rs", "mp1", "mp2", "mpo", "mnr", "mo")


def mismatch_draws(p, n_draws, seed):
    """Monte Carlo of (1)-(7) over the devices' mismatch: an array (n_draws, outputs) of output currents.
    MN2's four units draw apart (their mean has sigma / 2); each sink draws its own."""
    s = _need(p.sigma, MISMATCH_KEYS)
    rng = np.random.default_rng(seed)
    out = np.empty((n_draws, DESIGN["outputs"]))
    for j in range(n_draws):
        d = {"mn1": rng.normal(0, s["mn1"]),
             "mn2": rng.normal(0, s["mn2"], DESIGN["K"]).mean(),
             "rs": rng.normal(0, s["rs"]), "mp1": rng.normal(0, s["mp1"]), "mp2": rng.normal(0, s["mp2"]),
             "mpo": rng.normal(0, s["mpo"]), "mnr": rng.normal(0, s["mnr"])}
        for k in range(1, DESIGN["outputs"] + 1):
            d[f"mo{k}"] = rng.normal(0, s["mo"])
        out[j] = outputs(p, d)[1]
    return out
