#!/usr/bin/env python3
"""Records too long for CI, made by the model at one corner: a signoff command bench of
sweeps/model_records.toml (cells pudgem_core, pudgem_casbias, pudgem_outbank), run by `make model-records`.

    python3 model/records.py point      the model's OUT1..OUT4 at the run's point (run over temperature and
                                        supply by `make temp-sweep`, beside the transistors)
    python3 model/records.py noise      OUTk's current noise from 10 Hz to 10 MHz: model_noise.csv
    python3 model/records.py mismatch   10,000 draws of the model over the devices' mismatch (each device's
                                        sigma from 200 copies under the kit's mismatch sections):
                                        model_mismatch.csv (OUT1..OUT4 of each draw) and its summary

Both work in $SIGNOFF_DIR on $SIGNOFF_HEADER and $SIGNOFF_NETLIST, as the model bench does, and print
their summary as figures. No transistor-level run of the whole generator is made here.
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import blocks  # noqa: E402
import pudgem_model as model  # noqa: E402

DRAWS = 10000
SEED = 1


def paths():
    try:
        return tuple(os.environ[k] for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as exc:
        raise blocks.BlockError(f"{exc.args[0]} is not set (run under signoff)") from None


def point(p):
    i2, outs = model.outputs(p)
    print(f"model: vdd {p.vdd:g} V, {p.temp_c:g} C: core I2 {i2 * 1e6:.4f} uA, outputs "
          + " ".join(f"{o * 1e6:.4f}" for o in outs) + " uA")
    print(f"iout1_model_ua = {outs[0] * 1e6:.4f}")


def noise(p, workdir):
    f = np.geomspace(10, 10e6, 61)
    s = model.noise_density(p, f)
    with open(os.path.join(workdir, "model_noise.csv"), "w") as fh:
        fh.write(f"f_hz, in_pa_rthz (OUTk current noise of the model, written by model/records.py noise; "
                 f"vdd {p.vdd:g} V, {p.temp_c:g} C)\n")
        for fi, si in zip(f, s):
            fh.write(f"{fi:.6g}, {si * 1e12:.6g}\n")
    print(f"model noise: {float(model.noise_density(p, [10.0])[0]) * 1e12:.3f} pA/rtHz at 10 Hz, "
          f"{float(model.noise_density(p, [1e4])[0]) * 1e12:.3f} at 10 kHz, "
          f"{float(model.noise_density(p, [1e6])[0]) * 1e12:.3f} at 1 MHz")
    print(f"in_10k_pa_rthz = {float(model.noise_density(p, [1e4])[0]) * 1e12:.4f}")


def mismatch(p, header, workdir):
    p.sigma = blocks.mismatch_block(header, p, workdir)
    print("device sigma (% of current, RS of resistance): "
          + ", ".join(f"{k} {v * 100:.3f}" for k, v in p.sigma.items()))
    draws = model.mismatch_draws(p, DRAWS, SEED)
    np.savetxt(os.path.join(workdir, "model_mismatch.csv"), draws * 1e6, fmt="%.6f", delimiter=", ",
               header=f"OUT1..OUT4 in uA, {DRAWS} draws of the model over mismatch (seed {SEED}), "
                      f"vdd {p.vdd:g} V, {p.temp_c:g} C (model/records.py mismatch)")
    d12 = 200 * (draws[:, 0] - draws[:, 1]) / (draws[:, 0] + draws[:, 1])
    out1 = draws[:, 0] * 1e6
    print(f"d12: sigma {np.std(d12):.4f}%, from {d12.min():+.3f} to {d12.max():+.3f}%")
    print(f"OUT1: mean {out1.mean():.4f} uA, sigma {np.std(out1) / out1.mean() * 100:.3f}%, "
          f"from {out1.min():.4f} to {out1.max():.4f} uA")
    print(f"d12_sigma_pct = {np.std(d12):.4f}")
    print(f"out1_sigma_pct = {np.std(out1) / out1.mean() * 100:.4f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("point", "noise", "mismatch"):
        print("usage: records.py point|noise|mismatch")
        return 2
    try:
        header, netlist, workdir = paths()
        p = blocks.extract(header, netlist, workdir)
        if argv[1] == "point":
            point(p)
        elif argv[1] == "noise":
            noise(p, workdir)
        else:
            mismatch(p, header, workdir)
    except (blocks.BlockError, model.ModelError, OSError) as exc:
        print(f"records: no figure: {exc}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
