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


def supply_step():
    """1 ns step at 1 us (the edge's end is a sample, as an ngspice breakpoint is); outputs settle with tau,
    the slowest (iout4) with 2 tau, from 1 us. Answer 2 tau ln 100 - 1 ns."""
    t = np.union1d(np.linspace(0, 16e-6, 1601), [1.001e-6])
    stim = np.clip((t - 1e-6) / 1e-9, 0, 1)
    outs = {n: step_output(t, 1e-6, TAU, I0, 2.0 if n == "iout4" else 1.0) for n in OUTS}
    write("settle_step.dat", {"time": t, "stim": stim, **outs})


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


def brown_out():
    """Power-on at 1 us (settles with tau), brown-out: falls at 16 us, back at 17 us, settles with 3 tau.
    Answer: worst segment, 3 tau ln 100 = 6.9078 us."""
    t = np.linspace(0, 33e-6, 3301)
    stim = np.clip((t - 1e-6) / 1e-9, 0, 1)
    stim = np.where((t >= 16e-6) & (t < 17e-6), 0.0, stim)
    y = np.where(t < 16e-6, step_output(t, 1e-6, TAU, I0), 0.0)
    y = np.where(t >= 17e-6, step_output(t, 17e-6, TAU, I0, 3.0), y)
    write("settle_brownout.dat", {"time": t, "stim": stim, **{n: y for n in OUTS}})


def missing_column():
    t = np.linspace(0, 16e-6, 101)
    write("settle_nocol.dat", {"time": t, "stim": np.ones_like(t), "iout1": t, "iout2": t, "iout3": t})


def empty():
    open(os.path.join(HERE, "empty.dat"), "w").close()


def psr():
    """10 uA with a 1 MHz ripple of 0.1 uA amplitude and a 0.02 uA second harmonic in phase at the peaks,
    plus 1 nA of a fast, non-repeating disturbance standing in for numerical noise (it averages out in the
    fold), on an uneven time grid as the simulator's; ripple starts at 20 us. Answer computed analytically
    in the test."""
    k = np.arange(600)
    extra = (k + 0.5) / 600 * 30e-6 + 10e-9 * np.sin(1.7 * k)
    t = np.unique(np.concatenate([np.linspace(0, 30e-6, 3001), extra]))
    w = 2 * np.pi * 1e6
    r = np.where(t >= 20e-6, 0.1e-6 * np.sin(w * t) + 0.02e-6 * np.cos(2 * w * t), 0.0)
    noise = 1e-9 * np.sin(2 * np.pi * 37.3e6 * t + 0.61 * np.arange(len(t)))
    outs = {n: I0 + r * (1 + 0.5 * k) + noise for k, n in enumerate(OUTS)}
    write("psr_known.dat", {"time": t, **outs})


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


if __name__ == "__main__":
    for f in (supply_step, touch_only, touch_late, moving_ramp, wrong_state, stuck, never_settles, brown_out,
              missing_column, empty, psr, opcount_cases):
        f()
    held("held_10u.dat")
