#!/usr/bin/env python3
"""Generator of the known-answer waveforms in tests/cases/ for the measurement scripts (benches/measure/).

Run from anywhere: `python3 tests/cases/make_cases.py`. It rewrites every *.dat file in this folder; the
files are committed with this generator, and the expected answers are in tests/test_measure.py.
Formats follow ngspice's `wrdata` with wr_singlescale and wr_vecnames: a header of names, then rows.
"""
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
I0 = 10e-6          # a settled sink current, A
TAU = 0.5e-6        # settling time constant of the synthetic outputs, s
OUTS = ["iout1", "iout2", "iout3", "iout4"]


def write(name, cols):
    names = list(cols)
    data = np.column_stack([np.asarray(cols[n], dtype=float) for n in names])
    with open(os.path.join(HERE, name), "w") as f:
        f.write(" ".join(names) + "\n")
        for row in data:
            f.write(" ".join(f"{v:.9e}" for v in row) + "\n")


def step_output(t, t0, tau, final, scale=1.0):
    """Zero before t0, then final*(1 - exp(-(t - t0)/(scale*tau)))."""
    y = final * (1 - np.exp(-np.clip(t - t0, 0, None) / (scale * tau)))
    return np.where(t < t0, 0.0, y)


def held(name, final=I0):
    t = np.linspace(0, 20e-6, 201)
    write(name, {"time": t, **{n: np.full_like(t, final) for n in OUTS}})


def supply_step(name="settle_step.dat", slow="iout4"):
    """1 ns step at 1 us (the edge's end is a sample, as an ngspice breakpoint is); outputs settle with tau,
    the slowest (`slow`) with 2 tau, from 1 us. Answer 2 tau ln 100 - 1 ns, whichever output is slowest."""
    t = np.union1d(np.linspace(0, 16e-6, 1601), [1.001e-6])
    stim = np.clip((t - 1e-6) / 1e-9, 0, 1)
    outs = {n: step_output(t, 1e-6, TAU, I0, 2.0 if n == slow else 1.0) for n in OUTS}
    write(name, {"time": t, "stim": stim, **outs})


def supply_step_first():
    """As supply_step, with the first output the slowest."""
    supply_step("settle_step_first.dat", slow="iout1")


def touch_only():
    """A 10 us ramp to exactly the reference level (vdd = 3.0 V): touched at 10 us, never crossed.
    Outputs follow from 5 us with tau; answer: last band exit is at 5 us + tau ln 100 = 7.30 us, before
    the reference instant, so t_settle = 0."""
    t = np.linspace(0, 25e-6, 2501)
    stim = np.clip(t / 10e-6, 0, 1) * 3.0 / 3.0
    outs = {n: step_output(t, 5e-6, TAU, I0) for n in OUTS}
    write("settle_touch.dat", {"time": t, "stim": stim, **outs})


def touch_late():
    """As touch_only, but the outputs start at 9 us: answer 9 + tau ln 100 - 10 = 1.3026 us."""
    t = np.linspace(0, 25e-6, 2501)
    stim = np.clip(t / 10e-6, 0, 1)
    outs = {n: step_output(t, 9e-6, TAU, I0) for n in OUTS}
    write("settle_touch_late.dat", {"time": t, "stim": stim, **outs})


def moving_ramp():
    """A 100 us ramp to 3.3 V over a 3.0 V reference, cut at 105 us: the supply still moves 5 us before
    the end. Must fail (the final would be mid-ramp)."""
    t = np.linspace(0, 105e-6, 2101)
    stim = np.clip(t / 100e-6, 0, 1) * 3.3 / 3.0
    outs = {n: step_output(t, 50e-6, TAU, I0) for n in OUTS}
    write("settle_moving.dat", {"time": t, "stim": stim, **outs})


def wrong_state():
    """Settles cleanly, but to 0.95 I0 while the held supply gives I0: a wrong operating point, must fail."""
    t = np.linspace(0, 16e-6, 1601)
    stim = np.clip((t - 1e-6) / 1e-9, 0, 1)
    outs = {n: step_output(t, 1e-6, TAU, 0.95 * I0) for n in OUTS}
    write("settle_wrong.dat", {"time": t, "stim": stim, **outs})


def stuck():
    """The supply steps but the outputs stay at leakage (1 pA): must fail, printing no time."""
    t = np.linspace(0, 16e-6, 1601)
    stim = np.clip((t - 1e-6) / 1e-9, 0, 1)
    write("settle_stuck.dat", {"time": t, "stim": stim, **{n: np.full_like(t, 1e-12) for n in OUTS}})


def never_settles():
    """Outputs ring at 5% amplitude to the end: must fail as not settled."""
    t = np.linspace(0, 16e-6, 1601)
    stim = np.clip((t - 1e-6) / 1e-9, 0, 1)
    y = I0 * (1 + 0.05 * np.sin(2 * np.pi * 2e6 * t)) * (t > 1e-6)
    write("settle_ringing.dat", {"time": t, "stim": stim, **{n: y for n in OUTS}})


def brown_out(name="settle_brownout.dat", scales=(1.0, 3.0), t_fall=16e-6, t_end=33e-6, extra=()):
    """Power-on at 1 us, brown-out: falls at t_fall, back 1 us later; the two starts settle with scales[0] and
    scales[1] times tau. Answer: the worse start, 3 tau ln 100 = 6.9078 us, second (default) or first."""
    t = np.union1d(np.linspace(0, t_end, int(round(t_end / 10e-9)) + 1), extra)
    stim = np.clip((t - 1e-6) / 1e-9, 0, 1)
    stim = np.where((t >= t_fall) & (t < t_fall + 1e-6), 0.0, stim)
    y = np.where(t < t_fall, step_output(t, 1e-6, TAU, I0, scales[0]), 0.0)
    y = np.where(t >= t_fall + 1e-6, step_output(t, t_fall + 1e-6, TAU, I0, scales[1]), y)
    write(name, {"time": t, "stim": stim, **{n: y for n in OUTS}})


def brown_out_first():
    """As brown_out, with the power-on the slower start; the brown-out comes later (22 us), so that the
    slow power-on has settled fully before its final window, and the step's end is a sample (1.001 us).
    Answers: 3 tau ln 100 - 1 ns from 1.001 us, tau ln 100 from 23 us."""
    brown_out("settle_brownout_first.dat", scales=(3.0, 1.0), t_fall=22e-6, t_end=39e-6, extra=[1.001e-6])


def releases(name, scales):
    """A release control as the forced-rail benches write it: 0 while rails are held, 1 otherwise, and 0 from
    the start until the first release (power-up is no start). Holds 0-1 us, 19-19.3 us and 37-38 us; the
    outputs drop to zero while held and settle after release k, iout2 with scales[k] times tau, the others
    with tau. Answers: each start's reference half-way through its 1 ns release edge, scales[k] tau ln 100
    after it (the outputs start at the edge's end, 0.5 ns later), from iout2."""
    rel = [1.001e-6, 19.301e-6, 38.001e-6]
    hold = [(0.0, rel[0]), (19e-6, rel[1]), (37e-6, rel[2])]
    t = np.union1d(np.linspace(0, 56e-6, 5601), rel)
    stim = np.ones_like(t)
    for a, b in hold:
        stim = np.where((t >= a) & (t < b), 0.0, stim)
    outs = {}
    for n in OUTS:
        y = np.zeros_like(t)
        for k, t0 in enumerate(rel):
            t1 = rel[k + 1] if k + 1 < len(rel) else np.inf
            y = np.where((t >= t0) & (t < t1), step_output(t, t0, TAU, I0, scales[k] if n == "iout2" else 1.0), y)
        for a, b in hold:
            y = np.where((t >= a) & (t < b), 0.0, y)
        outs[n] = y
    write(name, {"time": t, "stim": stim, **outs})


def missing_column():
    t = np.linspace(0, 16e-6, 101)
    write("settle_nocol.dat", {"time": t, "stim": np.ones_like(t), "iout1": t, "iout2": t, "iout3": t})


def empty():
    open(os.path.join(HERE, "empty.dat"), "w").close()


def psr(name="psr_known.dat", worst_last=True):
    """10 uA with a 1 MHz ripple of 0.1 uA amplitude and a 0.02 uA second harmonic in phase at the peaks,
    plus 1 nA of a fast, non-repeating disturbance standing in for numerical noise (it averages out in the
    fold), on an uneven time grid as the simulator's; ripple starts at 20 us. Output k carries (1 + k/2) times
    the ripple, k = 0..3 from iout1 (worst last) or from iout4 (worst first). Answer computed analytically
    in the test."""
    k = np.arange(600)
    extra = (k + 0.5) / 600 * 30e-6 + 10e-9 * np.sin(1.7 * k)
    t = np.unique(np.concatenate([np.linspace(0, 30e-6, 3001), extra]))
    w = 2 * np.pi * 1e6
    r = np.where(t >= 20e-6, 0.1e-6 * np.sin(w * t) + 0.02e-6 * np.cos(2 * w * t), 0.0)
    noise = 1e-9 * np.sin(2 * np.pi * 37.3e6 * t + 0.61 * np.arange(len(t)))
    order = OUTS if worst_last else OUTS[::-1]
    outs = {n: I0 + r * (1 + 0.5 * k) + noise for k, n in enumerate(order)}
    write(name, {"time": t, **{n: outs[n] for n in OUTS}})


def psr_first():
    psr("psr_known_first.dat", worst_last=False)


def releases_cases():
    releases("settle_releases_last.dat", (1.5, 2.0, 3.0))
    releases("settle_releases_first.dat", (3.0, 2.0, 1.5))


def sweep(name, x, i, vpg, vpc, vng):
    write(name, {"v-sweep": x, "iforce": i, "vpg": vpg, "vpc": vpc, "vng": vng})


def opcount_cases():
    x = np.linspace(0, 3.3, 661)
    vpc = 0.5 * x
    vng = 3.3 - x
    # one crossing at 2.3 V
    sweep("op_one.dat", x, 1e-5 * (x - 2.3), x, vpc, vng)
    # two crossings, at 1.0 and 2.5 V
    sweep("op_two.dat", x, 1e-5 * (x - 1.0) * (x - 2.5), x, vpc, vng)
    # three crossings, at 0.7, 1.6 and 2.9 V
    sweep("op_three.dat", x, 1e-5 * (x - 0.7) * (x - 1.6) * (x - 2.9), x, vpc, vng)
    # one crossing at 1.2 V and a zero-current state at the sweep's end (3.3 V: forcing current ~0)
    i_end = np.where(x < 3.2, 1e-5 * (x - 1.2) * (3.3 - x), 1e-5 * (3.2 - 1.2) * 0.1 * (3.3 - x) / 0.1)
    i_end[-1] = 1e-13
    sweep("op_endzero.dat", x, i_end, x, vpc, vng)
    # the same single point seen by a second sweep (down) and a third forcing VPC: one distinct point
    sweep("op_one_down.dat", x[::-1], 1e-5 * (x[::-1] - 2.3), x[::-1], vpc[::-1], vng[::-1])
    # a sweep that stopped at 2.2 V (an ngspice DC sweep that failed to converge): must be refused
    sweep("op_cut.dat", x[:441], 1e-5 * (x[:441] - 1.0), x[:441], vpc[:441], vng[:441])
    y = np.linspace(0, 3.3, 661)
    # forcing VPC: the free VPG follows; the point is where VPC = 1.15 (VPG 2.3, VNG 1.0)
    sweep("op_one_vpc.dat", y, -1e-5 * (y - 1.15), 2 * y, y, 3.3 - 2 * y)


# --- trim (benches/measure/trim.py, and settle.py with one held run a segment) --------------------------

WALK_T0, WALK_HOLD = 20e-6, 5e-6     # as benches/trim_walk.sp: code n held from t0 + n hold
WALK_STEP = 1 / 33                   # design step, a share of code 7's current


def walk_current(code, k):
    """Output k's (0..3) steady current at a code: I7 (1 + (code - 7) s), I7 = 10 uA (1 + k/100); step 7 -> 8
    is 0.4 of a design step on output 2 (k = 2), so its codes 8..15 sit 0.6 s lower (a DNL of -0.6)."""
    i7 = I0 * (1 + k / 100)
    low = 0.6 if (k == 2 and code >= 8) else 0.0
    return i7 * (1 + ((code - 7) - low) * WALK_STEP)


def trim_walk(name="trim_walk_known.dat", skew=False):
    """A walk as benches/trim_walk.sp writes it: power-up at code 0 to 20 us, then each code 5 us with a 1 ns
    edge; each output settles with tau toward its code's value. With skew, the code column reads one code late
    in code 9's hold (a run off its schedule). Answers computed in the test from walk_current."""
    edges = WALK_T0 + WALK_HOLD * np.arange(1, 16)
    t = np.unique(np.concatenate([np.linspace(0, 100e-6, 5001), edges + 1e-9]))
    code = np.clip(np.floor((t - WALK_T0) / WALK_HOLD), 0, 15)
    code = np.where(t < WALK_T0, 0, code)
    outs = {}
    for k, n in enumerate(OUTS):
        y = np.full_like(t, walk_current(0, k))
        for c in range(1, 16):
            t0 = WALK_T0 + c * WALK_HOLD
            d = walk_current(c, k) - walk_current(c - 1, k)
            y = y + np.where(t >= t0, d * (1 - np.exp(-(t - t0) / TAU)), 0.0)
        outs[n] = y
    if skew:
        code = np.where((t >= WALK_T0 + 9 * WALK_HOLD) & (t < WALK_T0 + 10 * WALK_HOLD), 8, code)
    write(name, {"time": t, "code": code, **outs})


def trim_dc(k):
    """Pin k's run as benches/trim_dc.sp writes it (VDD 3.3 V): the pin kicked to 40 mV for 0.1 us at 0.2 us
    (the supply step), at 0 V to 20 us, then rising at 50 mV/us to 3.3 V at 86 us, held to 102 us. VPG sits at
    2.3 V with a bump of 0.2 (k + 1) mV while the pin is between 1.0 and 2.0 V; VNG at 1.0 V with a bump of
    0.1 mV; OUT1 rises by 0.3 uA x 2^k (k < 3) through a smooth step centred at 1.65 V, with a dip of
    1 % of that rise at 1.0-1.1 V on pin 1 (k = 1). Answers: dv_core_mv = 0.8 (pin 3), nonmono_pct = 1.0."""
    t = np.union1d(np.linspace(0, 102e-6, 2041), [20e-6, 86e-6])
    pin = np.clip((t - 20e-6) / 1e-6 * 0.05, 0, 3.3)
    pin = np.where((t >= 0.2e-6) & (t < 0.3e-6), 0.04, pin)
    mid = (pin > 1.0) & (pin < 2.0)
    vpg = 2.3 + np.where(mid, 0.2e-3 * (k + 1), 0.0)
    vng = 1.0 + np.where(mid, 0.1e-3, 0.0)
    rise = 0.3e-6 * 2 ** k if k < 3 else 2.4e-6
    i1 = I0 + rise / (1 + np.exp(-(pin - 1.65) / 0.02))
    if k == 1:
        i1 = i1 - np.where((pin >= 1.0) & (pin <= 1.1), 0.01 * rise, 0.0)
    write(f"trim_dc_{k}.dat", {"time": t, "pin": pin, "vpg": vpg, "vng": vng, "iout1": i1})


def trim_change():
    """Three code changes as benches/trim_change.sp makes them: the reference control rises at 20, 40 and 60 us
    (1 ns edges) and dips 1 ns before each next change. Outputs start at 10 uA (code 7), then settle with tau
    toward 7.9, 12.4 and 10 uA; iout3 with 2 tau after the second change. Held runs: held_code0.dat 7.9 uA,
    held_code15.dat 12.4 uA, held_code7.dat 10 uA. Answer: the second change, where iout3 comes within 1 % of
    12.4 uA from 4.5 uA away: 2 tau ln(4.5 / 0.124) after 40 us, less the half-edge to the reference 40.0005 us."""
    t = np.unique(np.concatenate([np.linspace(0, 80e-6, 4001), [20.001e-6, 40.001e-6, 60.001e-6,
                                                               39.999e-6, 59.999e-6]]))
    stim = np.zeros_like(t)
    for a in (20e-6, 40e-6, 60e-6):
        stim = np.where(t >= a, np.clip((t - a) / 1e-9, 0, 1), stim)
    stim = np.where(((t > 39.999e-6) & (t < 40e-6)) | ((t > 59.999e-6) & (t < 60e-6)), 0.0, stim)
    levels = [(20e-6, 7.9e-6), (40e-6, 12.4e-6), (60e-6, 10e-6)]
    outs = {}
    for n in OUTS:
        y = np.full_like(t, I0)
        prev = I0
        for j, (a, lv) in enumerate(levels):
            sc = 2.0 if (n == "iout3" and j == 1) else 1.0
            y = np.where(t >= a, lv + (prev - lv) * np.exp(-np.clip(t - a, 0, None) / (sc * TAU)), y)
            prev = lv
        outs[n] = y
    write("trim_change_known.dat", {"time": t, "stim": stim, **outs})
    held("held_code0.dat", 7.9e-6)
    held("held_code15.dat", 12.4e-6)
    held("held_code7.dat", 10e-6)


def trim_cases():
    trim_walk()
    trim_walk("trim_walk_skew.dat", skew=True)
    for k in range(4):
        trim_dc(k)
    trim_change()


if __name__ == "__main__":
    for f in (supply_step, supply_step_first, touch_only, touch_late, moving_ramp, wrong_state, stuck,
              never_settles, brown_out, brown_out_first, releases_cases, missing_column, empty, psr, psr_first,
              opcount_cases, trim_cases):
        f()
    held("held_10u.dat")
