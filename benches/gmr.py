#!/usr/bin/env python3
"""gm*R of a replica NMOS: a signoff command bench (cell pudgem_core).

Pudgem's core sets gm1 * RS = 2 * (1 - 1/sqrt(4)) = 1 by its 1:4 pair (square law). The figure checks how
well that holds: the whole generator powers up on transistors at the run's point (corner, vdd, temp), its
settled OUT1 current is scaled to MN1's current (the bank copies the core at 1:2, so I_MN1 = 2 * I_OUT1),
and that current biases

  - a replica NMOS of MN1's size, diode-connected like MN1: gm from the model's operating point;
  - a bench copy of RS (the same rppd strips, wired as in the core from MN2's source to VSS): R = V / I at
    that current.

The same is done at tt, 3.3 V, 27 C in this command (a reference header made from the run's own header by
setting the typical sections, temperature and supply), and the figure is
  dev_pct = 100 * (gmR / gmR_ref - 1).
Any failed simulation, unreadable result or missing device exits non-zero and prints no figure.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COPY_RATIO = 2.0  # I_MN1 / I_OUT1: the output bank's PMOS copy runs at half the core's branch current


class BenchError(Exception):
    pass


def reference_header(text):
    """The run's header set to tt, 3.3 V, 27 C, keeping its seed and any _mismatch suffixes."""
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
            line = ".param vdd=3.3"
        out.append(line)
    return "\n".join(out) + "\n"


def core_devices(netlist):
    """MN1's instance line and the RS strip lines of the pudgem_core subcircuit in the cell netlist."""
    m = re.search(r"^\.subckt\s+pudgem_core\b.*?^\.ends", netlist, re.I | re.S | re.M)
    if not m:
        raise BenchError("no pudgem_core subcircuit in $SIGNOFF_NETLIST")
    body = m.group(0).replace("\n+", " ")
    mn1 = [ln for ln in body.splitlines() if re.match(r"\s*xmn1\s", ln, re.I)]
    rs = [ln for ln in body.splitlines() if re.match(r"\s*xrs\w*\s", ln, re.I)]
    if len(mn1) != 1:
        raise BenchError("pudgem_core has no single instance XMN1")
    if not rs:
        raise BenchError("pudgem_core has no XRS* resistor")
    return mn1[0], rs


def params(line):
    """The instance's model and its parameter text (everything after the model name)."""
    toks = line.split(";")[0].split()
    for k, tok in enumerate(toks):
        if "=" in tok:
            return toks[k - 1], " ".join(toks[k:])
    return toks[-1], ""


def copy_strip(line):
    """A bench copy of one RS strip, wired as in the core: MN2's common source `ns` becomes the bench
    node rtop, VSS becomes ground, inner joins between strips keep their names under a prefix."""
    toks = line.split(";")[0].split()
    name, n1, n2, bn = toks[:4]
    rest = " ".join(toks[4:])

    def node(n):
        low = n.lower()
        return "rtop" if low == "ns" else "0" if low == "vss" else "rs_" + low
    return f"{name}_copy {node(n1)} {node(n2)} {node(bn)} {rest}"


def run(deck_text, name, workdir):
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as f:
        f.write(deck_text)
    p = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True, timeout=900)
    log = p.stdout + p.stderr
    with open(os.path.join(workdir, name + ".log"), "w") as f:
        f.write(log)
    if p.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise BenchError(f"ngspice failed on {name} (see {name}.log)")
    found = dict(re.findall(r"^RESULT (\w+) (\S+)", log, re.M))
    return {k: float(v) for k, v in found.items()}


def circuit_deck(header, netlist):
    return f"""gmr: whole generator power-up
.include {header}
.include {netlist}
.include {ROOT}/spice/pudgem.spice
.include {ROOT}/benches/colamp_load.sp
.include {ROOT}/benches/en_driver.sp
vsup src 0 pwl(0 0 0.2u 0 0.201u {{vdd}})
rsup src vdd 1 ; source resistance of the supply
xdut vdd 0 en out1 out2 out3 out4 pudgem
xl1 out1 colamp_load
xl2 out2 colamp_load
xl3 out3 colamp_load
xl4 out4 colamp_load
* en tied high through a logic output on the same rail
xen 0 en vl en_driver
elog vl 0 vdd 0 1
.control
save i(v.xl1.vcol)
tran 5n 20u 0 50n
meas tran iout1 avg i(v.xl1.vcol) from=18u to=20u
let i_a = -iout1
echo "RESULT iout1 $&i_a"
.endc
.end
"""


def replica_deck(header, mn1, rs_lines, i_mn1):
    model, mpar = params(mn1)
    strips = "\n".join(copy_strip(line) for line in rs_lines)
    return f"""gmr: replica NMOS of MN1's size and a bench copy of RS at MN1's current
.include {header}
irep 0 g {i_mn1:.6e}
xrep g g 0 0 {model} {mpar}
irs 0 rtop {i_mn1:.6e}
{strips}
.control
op
let gm = @n.xrep.n{model}[gm]
let r = v(rtop) / {i_mn1:.6e}
echo "RESULT gm $&gm"
echo "RESULT r $&r"
.endc
.end
"""


def gm_r(tag, header_text, netlist_path, mn1, rs, workdir):
    header = os.path.join(workdir, f"header_{tag}.spice")
    with open(header, "w") as f:
        f.write(header_text)
    i_out1 = run(circuit_deck(header, netlist_path), f"circuit_{tag}", workdir).get("iout1")
    if i_out1 is None or not i_out1 > 1e-7:
        raise BenchError(f"{tag}: OUT1 did not settle to a current ({i_out1})")
    res = run(replica_deck(header, mn1, rs, COPY_RATIO * i_out1), f"replica_{tag}", workdir)
    if "gm" not in res or "r" not in res:
        raise BenchError(f"{tag}: replica results missing")
    print(f"{tag}: OUT1 {i_out1 * 1e6:.4f} uA, gm {res['gm'] * 1e6:.3f} uS, R {res['r'] / 1e3:.4f} kohm, "
          f"gm*R {res['gm'] * res['r']:.4f}")
    return res["gm"] * res["r"]


def main():
    try:
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
    except KeyError as exc:
        print(f"gmr: no figure: {exc.args[0]} is not set (run under signoff)")
        return 2
    try:
        with open(header_path) as f:
            header_text = f.read()
        with open(netlist_path) as f:
            mn1, rs = core_devices(f.read())
        point = gm_r("point", header_text, netlist_path, mn1, rs, workdir)
        ref = gm_r("ref", reference_header(header_text), netlist_path, mn1, rs, workdir)
    except (BenchError, OSError, subprocess.TimeoutExpired) as exc:
        print(f"gmr: no figure: {exc}")
        return 1
    print(f"dev_pct = {100 * (point / ref - 1):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
