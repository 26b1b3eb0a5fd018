#!/usr/bin/env python3
"""gm*R of a replica NMOS: a signoff command bench (the variant's core cell).

Pudgem's core sets gm1 * RS = 2 * (1 - 1/sqrt(4)) = 1 by its 1:4 pair (square law). The figure checks how
well that holds: the whole generator powers up on transistors at the run's point (corner, vdd, temp), MN1's
own drain current is read at the end (the core's current, whatever the trim code: design review R18), and
that current biases

  - a replica NMOS of MN1's size, diode-connected like MN1: gm from the model's operating point. MN1 is every
    NMOS finger on (VNG, VNG, VSS): a schematic gives one line (w, ng), an extracted cell one device a finger
    (design review R27), so its drain currents are summed and the replica is built of the same lines, the
    same finger count and width, its gm summed;
  - a bench copy of RS (the same rppd strips, wired as in the core from MN2's source to VSS): R = V / I at
    that current.

The same is done at tt, the nominal supply (vmin + vmax)/2, 27 C in this command (a reference header made from
the run's own header by setting the typical sections, temperature and supply), and the figure is
  dev_pct = 100 * (gmR / gmR_ref - 1).
The trim pins are at code 7 (the untrimmed current) unless --codes names others; with several codes, each is
judged against its own reference at tt, nominal supply, 27 C, and dev_pct is the one farthest from 0 (the trim
scales the delivered current, so gm*R moves with the code by design; at any fixed code the core holds it).
Any failed simulation, unreadable result or missing device exits non-zero and prints no figure.
"""
import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure.netlist import (NetlistError, generator_deck, run_ngspice, signoff_paths, subckt,  # noqa: E402
                             trim_schedule, variant)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class BenchError(Exception):
    pass


def reference_header(text, vnom):
    """The run's header set to tt, the nominal supply vnom, 27 C, keeping its seed, its includes (the variant
    include among them) and any _mismatch suffixes."""
    subs = [(r"\bmos_(tt|ss|ff|sf|fs)\b", "mos_tt"), (r"\bres_(typ|bcs|wcs)\b", "res_typ"),
            (r"\bcap_(typ|bcs|wcs)\b", "cap_typ"), (r"\bhbt_(typ|bcs|wcs)\b", "hbt_typ"),
            (r"\bdio_(tt|ss|ff|sf|fs)\b", "dio_tt")]
    out = []
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".lib"):
            for pat, rep in subs:
                line = re.sub(pat, rep, line)
        elif low.startswith(".temp"):
            line = ".temp 27"
        elif re.match(r"\.param\s+vdd\s*=", low):
            line = f".param vdd={vnom:g}"
        out.append(line)
    return "\n".join(out) + "\n"


def core_devices(netlist, names):
    """MN1 and the RS strips of the variant's core cell, found by their nets (the names change on extraction): MN1 is
    every NMOS diode finger on VNG with its source on VSS (one line a finger once extracted); RS is every rppd
    strip reached from MN2's common source ns through rppd strips (a dummy strip with both ends on one net is
    left out). MN1 comes back as [(nets, params, name)] a line, RS as [(nets, params)], nets in the order of the
    line."""
    core = names["core"]
    _, devs = subckt(netlist, core)
    mn1 = [(d[2], d[4], d[0]) for d in devs if d[1] == "x" and d[3] == names["nmos"] and d[2][1] == "vng"
           and {d[2][0], d[2][2]} == {"vng", "vss"}]
    if not mn1:
        raise BenchError(f"{core} has no NMOS diode from VNG to VSS (MN1)")
    strips = [d for d in devs if d[1] == "x" and d[3] == "rppd" and d[2][0] != d[2][1]]
    chain, reach, grew = [], {"ns"}, True
    while grew:
        grew = False
        for d in strips:
            if d not in chain and (d[2][0] in reach or d[2][1] in reach):
                chain.append(d)
                reach |= {d[2][0], d[2][1]} - {"vss"}
                grew = True
    if not chain or "vss" not in {n for d in chain for n in d[2][:2]}:
        raise BenchError(f"{core} has no rppd path from ns to VSS (RS)")
    return mn1, [(d[2], d[4]) for d in chain]


def param_text(params):
    return " ".join(f"{k}={v}" for k, v in params.items())


def copy_strip(k, strip):
    """A bench copy of one RS strip, wired as in the core: MN2's common source ns becomes the bench node
    rtop, VSS becomes ground, inner joins between strips keep their names under a prefix."""
    nets, params = strip

    def node(n):
        return "rtop" if n == "ns" else "0" if n == "vss" else "rs_" + n
    return f"xrs{k}_copy {node(nets[0])} {node(nets[1])} {node(nets[2])} rppd {param_text(params)}"


def run(deck_text, name, workdir):
    log = run_ngspice(deck_text, name, workdir)
    found = dict(re.findall(r"^RESULT (\w+) (\S+)", log, re.M))
    return {k: float(v) for k, v in found.items()}


def circuit_deck(header, netlist, mn1_names, codes, nmos):
    """The whole generator at the run's point, its trim pins stepped through `codes` (the first from power-up to
    20 us, each next 10 us more); OUT1 and each of MN1's fingers' drain current averaged over the last 2 us of
    each code (RESULT imn1_K_J: code K, finger line J)."""
    devs = [f"@n.xdut.xg.xcore.{name}.n{nmos}[ids]" for name in mn1_names]
    sched = trim_schedule(codes)
    meas = "".join(f"""meas tran iout1_{k} avg i(v.xl1.vcol) from={t * 1e6 - 2:.6g}u to={t * 1e6:.6g}u
let i_a = -iout1_{k}
echo "RESULT iout1_{k} $&i_a"
""" + "".join(f"""meas tran imn1_{k}_{j} avg {dev} from={t * 1e6 - 2:.6g}u to={t * 1e6:.6g}u
echo "RESULT imn1_{k}_{j} $&imn1_{k}_{j}"
""" for j, dev in enumerate(devs)) for k, (_, t) in enumerate(sched))
    dev = " ".join(devs)
    return generator_deck(f"gmr: whole generator power-up, trim codes {', '.join(map(str, codes))}", header,
                          netlist, ROOT, list(codes)) + f""".control
save i(v.xl1.vcol) {dev}
tran 5n {sched[-1][1] * 1e6:.6g}u 0 50n
{meas}.endc
.end
"""


def replica_lines(mn1, model):
    """The replica of MN1: one diode-connected line for each of MN1's lines (its fingers once extracted), with that
    line's parameters, all in parallel on g; and the sum of their gm, for the deck's control block."""
    lines = [f"xrep{j} g g 0 0 {model} {param_text(params)}" for j, (_, params, _) in enumerate(mn1)]
    gm = " + ".join(f"@n.xrep{j}.n{model}[gm]" for j in range(len(mn1)))
    return "\n".join(lines), gm


def replica_deck(header, mn1, rs_lines, i_mn1, nmos):
    rep, gm = replica_lines(mn1, nmos)
    strips = "\n".join(copy_strip(k, strip) for k, strip in enumerate(rs_lines))
    return f"""gmr: replica NMOS of MN1's size and a bench copy of RS at MN1's current
.include {header}
irep 0 g {i_mn1:.6e}
{rep}
irs 0 rtop {i_mn1:.6e}
{strips}
.control
op
let gm = {gm}
let r = v(rtop) / {i_mn1:.6e}
echo "RESULT gm $&gm"
echo "RESULT r $&r"
.endc
.end
"""


def mn1_current(results, k, fingers):
    """MN1's drain current at code index k: the sum of its finger lines' currents (each taken by its size, since a
    drawn finger may list its source first), or None if any is missing."""
    parts = [results.get(f"imn1_{k}_{j}") for j in range(fingers)]
    return None if any(p is None for p in parts) else sum(abs(p) for p in parts)


def gm_r(tag, header_text, netlist_path, mn1, rs, workdir, codes, nmos):
    """{code: gm*R} at the header's point, one transient for all codes and a replica run at each code's MN1
    current."""
    header = os.path.join(workdir, f"header_{tag}.spice")
    with open(header, "w") as f:
        f.write(header_text)
    circ = run(circuit_deck(header, netlist_path, [m[2] for m in mn1], codes, nmos), f"circuit_{tag}", workdir)
    out = {}
    for k, code in enumerate(codes):
        i_out1, i_mn1 = circ.get(f"iout1_{k}"), mn1_current(circ, k, len(mn1))
        if i_out1 is None or not i_out1 > 1e-7:
            raise BenchError(f"{tag}: OUT1 did not settle to a current at code {code} ({i_out1})")
        if i_mn1 is None or not i_mn1 > 1e-7:
            raise BenchError(f"{tag}: MN1's current is missing or not a running core's at code {code} ({i_mn1})")
        res = run(replica_deck(header, mn1, rs, i_mn1, nmos), f"replica_{tag}_code{code}", workdir)
        if "gm" not in res or "r" not in res:
            raise BenchError(f"{tag}: replica results missing at code {code}")
        print(f"{tag}_code{code}: code {code}, OUT1 {i_out1 * 1e6:.4f} uA, MN1 {i_mn1 * 1e6:.4f} uA, "
              f"gm {res['gm'] * 1e6:.3f} uS, R {res['r'] / 1e3:.4f} kohm, gm*R {res['gm'] * res['r']:.4f}")
        out[code] = res["gm"] * res["r"]
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description="gm*R of a replica NMOS against its value at tt, nominal supply, 27 C")
    ap.add_argument("--codes", default="7", help="trim codes, comma-separated (default 7, the untrimmed current)")
    a = ap.parse_args(argv)
    devs = {}
    try:
        codes = [int(c) for c in a.codes.split(",")]
        header_path, netlist_path, workdir = signoff_paths()
        with open(header_path) as f:
            header_text = f.read()
        names = variant(header_path)
        with open(netlist_path) as f:
            mn1, rs = core_devices(f.read(), names)
        if len(set(codes)) != len(codes):
            raise BenchError(f"a code is named twice in {codes}")
        point = gm_r("point", header_text, netlist_path, mn1, rs, workdir, codes, names["nmos"])
        ref = gm_r("ref", reference_header(header_text, names["vnom"]), netlist_path, mn1, rs, workdir, codes,
                   names["nmos"])
        for code in codes:
            devs[code] = 100 * (point[code] / ref[code] - 1)
            print(f"code {code}: gm*R {devs[code]:+.4f} % against its own reference")
    except (BenchError, NetlistError, OSError, ValueError, subprocess.TimeoutExpired) as exc:
        print(f"gmr: no figure: {exc}")
        return 1
    print(f"dev_pct = {max(devs.values(), key=abs):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
