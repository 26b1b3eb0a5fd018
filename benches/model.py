#!/usr/bin/env python3
"""The model against the transistors: a signoff command bench (cells pudgem_core, pudgem_casbias,
pudgem_outbank).

At the run's corner ($SIGNOFF_HEADER: process sections, supply, temperature) the model's block simulations
(model/blocks.py) give its parameters, and its equations (model/pudgem_model.py) predict OUT1..OUT4. The
whole generator then powers up on transistors at the same corner ($SIGNOFF_NETLIST: the core extracted from
its layout, the other cells as they stand) and settles for 20 us; each output's current is its mean over
the last 2 us. The figure is the worst output's error:
  err_pct = max_k |100 * (I_model,k / I_transistor,k - 1)|
The model's noise at 10 kHz and its loop gain are printed beside, for comparison with the noise and
loop_gain rows (not judged here). Any failed simulation or unreadable result exits non-zero and prints no
figure.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
from measure.netlist import NetlistError, generator_deck, run_ngspice, signoff_paths  # noqa: E402
import blocks  # noqa: E402
import pudgem_model as model  # noqa: E402

OUTS = ("out1", "out2", "out3", "out4")


def transistor_outputs(header, netlist, workdir):
    """OUT1..OUT4 of the whole generator, settled, in amperes."""
    deck = generator_deck("model: whole generator power-up", header, netlist, ROOT) + """.control
save i(v.xl1.vcol) i(v.xl2.vcol) i(v.xl3.vcol) i(v.xl4.vcol)
tran 5n 20u 0 50n
""" + "".join(f"""meas tran a{k} avg i(v.xl{k}.vcol) from=18u to=20u
let i_a = -a{k}
echo "RESULT iout{k} $&i_a"
""" for k in range(1, 5)) + """.endc
.end
"""
    log = run_ngspice(deck, "whole_generator", workdir)
    found = dict(re.findall(r"^RESULT (iout\d) (\S+)", log, re.M))
    try:
        vals = [float(found[f"i{o}"]) for o in OUTS]
    except (KeyError, ValueError):
        raise NetlistError("whole_generator: an output current is missing or unreadable") from None
    if not all(v > 1e-7 for v in vals):
        raise NetlistError(f"whole_generator: an output did not settle to a current ({vals})")
    return vals


def main():
    try:
        header, netlist, workdir = signoff_paths()
        p = blocks.extract(header, netlist, workdir)
        i2, predicted = model.outputs(p)
        measured = transistor_outputs(header, netlist, workdir)
        noise_10k = float(model.noise_density(p, [1e4])[0])
        t_loop = model.loop_gain(p)
    except (blocks.BlockError, model.ModelError, NetlistError, OSError, subprocess.TimeoutExpired) as exc:
        print(f"model: no figure: {exc}")
        return 1
    print(f"corner: vdd {p.vdd:g} V, {p.temp_c:g} C; RS {model.rs(p, p.noise['vs']) / 1e3:.4f} kohm "
          f"(RS0 {p.rs0 / 1e3:.4f} kohm at {p.t0_c:g} C, tc1 {p.tc1 * 1e6:.1f} ppm/K, tc2 {p.tc2 * 1e9:.1f} ppb/K2, "
          f"vc {p.vc * 1e6:.1f} ppm/V), core I1 {p.m_p * i2 * 1e6:.4f} uA, I2 {i2 * 1e6:.4f} uA")
    errs = []
    for name, pm, pt in zip(OUTS, predicted, measured):
        err = 100 * (pm / pt - 1)
        errs.append(err)
        print(f"{name}: model {pm * 1e6:.4f} uA, transistors {pt * 1e6:.4f} uA, error {err:+.3f}%")
    print(f"model's loop gain {t_loop:.3f}; model's OUTk noise at 10 kHz {noise_10k * 1e12:.3f} pA/rtHz")
    print(f"err_pct = {max(abs(e) for e in errs):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
