#!/usr/bin/env python3
"""All 16 trim codes on transistors beside the model's prediction at each: the command bench of
sweeps/trim_sweep.toml (cells pudgem_core, pudgem_casbias, pudgem_outbank, as signoff/pudgem.toml has them),
run at one corner by `make trim-sweep` (sweeps/trim_sweep.sh).

Model: its block simulations (model/blocks.py) at the run's corner, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, give its parameters once; equations (5)-(7) of model/pudgem_model.py then give OUT1 at
each code.
Transistors: one transient of the whole generator ($SIGNOFF_NETLIST). It powers up at code 7, as the model
row does (held 20 us), then walks codes 0, 1, .., 15, each held HOLD_US, the trim pins switched by logic
outputs on the generator's rail (the variant include's en_driver) with 1 ns edges at the inputs. Each state's current is
the mean over the last WINDOW_US of its hold; its drift, the mean over the window's second half less that
over its first half, must stay under DRIFT_MAX_PCT, which holds the state within 0.05 % of its final value
for any time constant up to 5 us (a remainder E e^(-t/tau) drifts E (e^(w/2tau) - 1) between the halves).
The walked code 7 must also agree with the power-up at code 7 within 0.05 %.

Writes trim_walk.csv in $SIGNOFF_DIR (code, OUT1..OUT4 and the model's OUT1 in uA, the model's error in %,
I(code)/I(7) of the transistors' OUT1, the drift in %) and prints the figures:
  trim_model_err_pct   worst |model / transistors - 1| over the codes and the four outputs, in %
  trim_range_lo_pct    100 (I(0)/I(7) - 1), OUT1 on transistors
  trim_range_hi_pct    100 (I(15)/I(7) - 1)
  trim_step_min_pct, trim_step_max_pct   the least and largest step (I(n+1) - I(n)) / I(7) between codes
                       (1/33 = 3.03 % by design)
A failed simulation, a missing or unsettled state, or an unreadable result exits non-zero with no figure.
"""
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
from measure.netlist import NetlistError, generator_deck, run_ngspice, signoff_paths, trim_drivers  # noqa: E402
import blocks  # noqa: E402
import pudgem_model as model  # noqa: E402

T_POWERUP_US = 20.0      # power-up at code 7 held as long as the model row holds it
HOLD_US = 5.0            # each walked code
WINDOW_US = 1.0          # each state's mean: the last microsecond of its hold
DRIFT_MAX_PCT = 0.005    # settled to 0.05 % for time constants up to 5 us (see above)
EDGE_NS = 1.0
WALK = list(model.CODES)
UNTRIMMED = model.DESIGN["code_untrimmed"]


class SweepError(Exception):
    pass


def states():
    """[(code, t_start_us, t_end_us)]: the power-up at code 7, then the walk."""
    out = [(UNTRIMMED, 0.0, T_POWERUP_US)]
    for j, code in enumerate(WALK):
        t0 = T_POWERUP_US + j * HOLD_US
        out.append((code, t0, t0 + HOLD_US))
    return out


def bit_pwl(k):
    """Bit k of the code as a 0/1 PWL over the states, switching in EDGE_NS at each state's start."""
    pts = [(0.0, (UNTRIMMED >> k) & 1)]
    for code, t0, _ in states()[1:]:
        b = (code >> k) & 1
        if b != pts[-1][1]:
            pts += [(t0 * 1e-6, pts[-1][1]), (t0 * 1e-6 + EDGE_NS * 1e-9, b)]
    return " ".join(f"{t:.9g} {v}" for t, v in pts)


def walk_drivers():
    """The four trim pins, each a logic output on the generator's rail (as trim_drivers holds them static),
    its input the complement of bit k on that rail (the driver inverts)."""
    lines = ["* trim pins walked: bit k as a 0/1 waveform, the driver's input its complement on the rail"]
    for k in range(model.SEGMENTS):
        lines.append(f"vb{k} b{k} 0 pwl({bit_pwl(k)})")
        lines.append(f"bin{k} in{k} 0 v=v(vltr)*(1-v(b{k}))")
        lines.append(f"xtrim{k} in{k} trim{k} vltr en_driver")
    lines.append("eltrim vltr 0 vdd 0 1")
    return "\n".join(lines) + "\n"


def deck(header, netlist):
    head = generator_deck("trim sweep: whole generator, power-up at code 7, then codes 0..15 walked",
                          header, netlist, ROOT, UNTRIMMED)
    static = trim_drivers(UNTRIMMED)
    if head.count(static) != 1:
        raise NetlistError("the generator's deck no longer holds its trim drivers as trim_drivers() writes them")
    t_end = states()[-1][2]
    return head.replace(static, walk_drivers()) + f""".control
set wr_singlescale
save i(v.xl1.vcol) i(v.xl2.vcol) i(v.xl3.vcol) i(v.xl4.vcol)
tran 5n {t_end:g}u 0 20n
let o1 = -i(v.xl1.vcol)
let o2 = -i(v.xl2.vcol)
let o3 = -i(v.xl3.vcol)
let o4 = -i(v.xl4.vcol)
wrdata trim_walk.dat o1 o2 o3 o4
echo "RESULT walk_done 1"
.endc
.end
"""


def mean(t, y, a, b):
    """Time average of y over [a, b] (trapezoids on the simulator's own points, ends interpolated)."""
    if a < t[0] or b > t[-1]:
        raise SweepError(f"window {a * 1e6:.3f}..{b * 1e6:.3f} us outside the run")
    inside = (t > a) & (t < b)
    tt = np.concatenate([[a], t[inside], [b]])
    yy = np.concatenate([[np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]])
    return float(np.sum(np.diff(tt) * (yy[1:] + yy[:-1]) / 2) / (b - a))


def transistor_states(workdir):
    """[(code, [OUT1..OUT4] in A, worst drift in %)] for each state, in order."""
    path = os.path.join(workdir, "trim_walk.dat")
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise SweepError(f"trim_walk.dat: unreadable ({exc})") from None
    if data.shape[1] != 5 or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise SweepError(f"trim_walk.dat: expected time and four finite currents, got shape {data.shape}")
    t = data[:, 0]
    out = []
    for code, _, t_end in states():
        b = t_end * 1e-6
        a, m = b - WINDOW_US * 1e-6, b - WINDOW_US * 0.5e-6
        cur, drift = [], 0.0
        for k in range(4):
            y = data[:, 1 + k]
            cur.append(mean(t, y, a, b))
            d = 100 * (mean(t, y, m, b) - mean(t, y, a, m)) / cur[-1]
            drift = max(drift, abs(d))
        if not all(c > 1e-7 for c in cur):
            raise SweepError(f"code {code}: an output did not settle to a current ({cur})")
        out.append((code, cur, drift))
    return out


def main():
    try:
        header, netlist, workdir = signoff_paths()
        p = blocks.extract(header, netlist, workdir)
        predicted = {c: model.outputs(p, code=c)[1] for c in model.CODES}
        log = run_ngspice(deck(header, netlist), "trim_walk", workdir)
        if "RESULT walk_done 1" not in log:
            raise SweepError("trim_walk: the control section did not finish")
        walked = transistor_states(workdir)
    except (blocks.BlockError, model.ModelError, NetlistError, SweepError, OSError,
            subprocess.TimeoutExpired) as exc:
        print(f"trim sweep: no figure: {exc}")
        return 1
    (_, up7, _), walk = walked[0], walked[1:]
    meas = {code: cur for code, cur, _ in walk}
    drift = {code: d for code, _, d in walk}
    bad = [f"code {c}: drift {d:.4f} %" for c, d in drift.items() if d > DRIFT_MAX_PCT]
    again = max(abs(100 * (meas[UNTRIMMED][k] / up7[k] - 1)) for k in range(4))
    if again > 0.05:
        bad.append(f"the walked code {UNTRIMMED} lies {again:.4f} % from the power-up at code {UNTRIMMED}")
    if sorted(meas) != list(model.CODES):
        bad.append(f"codes walked {sorted(meas)}, not 0..15")
    if bad:
        print("trim sweep: no figure, a state did not settle: " + "; ".join(bad))
        return 1
    i7 = meas[UNTRIMMED][0]
    rows, worst = [], 0.0
    for c in model.CODES:
        errs = [100 * (pm / pt - 1) for pm, pt in zip(predicted[c], meas[c])]
        worst = max(worst, max(abs(e) for e in errs))
        rows.append((c, meas[c], predicted[c][0], errs[0], meas[c][0] / i7, drift[c]))
    with open(os.path.join(workdir, "trim_walk.csv"), "w") as f:
        f.write("code,out1_ua,out2_ua,out3_ua,out4_ua,out1_model_ua,model_err_pct,ratio_to_code7,drift_pct\n")
        for c, cur, pm, err, ratio, d in rows:
            f.write(f"{c}," + ",".join(f"{x * 1e6:.4f}" for x in cur)
                    + f",{pm * 1e6:.4f},{err:+.3f},{ratio:.5f},{d:.4f}\n")
    print(f"corner: vdd {p.vdd:g} V, {p.temp_c:g} C; model I2 {p.op['i2'] * 1e6:.4f} uA, e_f {p.e_f * 100:+.3f} %, "
          "e_seg " + " ".join(f"{e * 100:+.3f}" for e in p.e_seg) + " %")
    print(f"power-up at code {UNTRIMMED}: OUT1 {up7[0] * 1e6:.4f} uA; walked code {UNTRIMMED} lies {again:.4f} % "
          f"from it; worst drift {max(drift.values()):.4f} % (limit {DRIFT_MAX_PCT})")
    print("| code | OUT1 | OUT2 | OUT3 | OUT4 | model OUT1 | model err % | I/I(7) |")
    print("|---|---|---|---|---|---|---|---|")
    for c, cur, pm, err, ratio, _ in rows:
        print(f"| {c} | " + " | ".join(f"{x * 1e6:.4f}" for x in cur) + f" | {pm * 1e6:.4f} | {err:+.3f} | "
              f"{ratio:.5f} |")
    r = [meas[c][0] for c in model.CODES]
    steps = [100 * (r[c + 1] - r[c]) / i7 for c in range(len(r) - 1)]
    print(f"trim_model_err_pct = {worst:.4f}")
    print(f"trim_range_lo_pct = {100 * (r[0] / i7 - 1):.4f}")
    print(f"trim_range_hi_pct = {100 * (r[-1] / i7 - 1):.4f}")
    print(f"trim_step_min_pct = {min(steps):.4f}")
    print(f"trim_step_max_pct = {max(steps):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
