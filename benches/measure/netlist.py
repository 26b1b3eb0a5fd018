"""Devices of a cell netlist found by their nets, so that a bench finds the same devices in the schematic and
in an extracted netlist (extraction renumbers devices but keeps the port names and the labelled nets).

A device is (name, kind, nets, model, params): kind 'x' for a subcircuit call (the kit's MOS and rppd
wrappers), nets in the order of the line, model the wrapper's name. Any line this can't read is an error.
"""
import re
import subprocess
import os


class NetlistError(Exception):
    """The netlist lacks what a bench needs: a subcircuit, a device, or a readable line."""


def _logical_lines(text):
    out = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise NetlistError(f"continuation line with nothing before it: {raw!r}")
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def subckt(text, name):
    """(ports, devices) of subcircuit `name`; net names are lower-cased."""
    lines = _logical_lines(text)
    for k, line in enumerate(lines):
        toks = line.split()
        if toks[0].lower() == ".subckt" and toks[1].lower() == name.lower():
            ports = [t.lower() for t in toks[2:] if "=" not in t]
            devs = []
            for body in lines[k + 1:]:
                if body.lower().startswith(".ends"):
                    return ports, devs
                devs.append(_device(body))
            raise NetlistError(f"subcircuit {name} has no .ends")
    raise NetlistError(f"no subcircuit {name} in the netlist")


def _device(line):
    toks = line.split()
    head = toks[0]
    if head.startswith("."):
        return (head.lower(), "dot", [], "", {})
    pos = [t for t in toks[1:] if "=" not in t]
    params = dict(t.lower().split("=", 1) for t in toks[1:] if "=" in t)
    kind = head[0].lower()
    if kind == "x":
        if len(pos) < 2:
            raise NetlistError(f"unreadable subcircuit call: {line!r}")
        return (head.lower(), "x", [n.lower() for n in pos[:-1]], pos[-1].lower(), params)
    if kind in "rc":
        return (head.lower(), kind, [n.lower() for n in pos[:2]], "", params)
    return (head.lower(), kind, [n.lower() for n in pos], "", params)


def mos(devs, model, d=None, g=None, s=None):
    """MOS calls of `model` (the variant's nmos or pmos wrapper) whose drain, gate and source match where given;
    drain and source may be swapped (a drawn device has no fixed orientation)."""
    found = []
    for name, kind, nets, mod, params in devs:
        if kind != "x" or mod != model or len(nets) != 4:
            continue
        dn, gn, sn, _ = nets
        if g is not None and gn != g:
            continue
        for a, b in ((dn, sn), (sn, dn)):
            if (d is None or a == d) and (s is None or b == s):
                found.append((name, a, gn, b))
                break
    return found


def run_ngspice(deck_text, name, workdir, timeout=900):
    """Run one deck in batch; return its log. A non-zero exit or an error line raises NetlistError."""
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as f:
        f.write(deck_text)
    p = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True, timeout=timeout)
    log = p.stdout + p.stderr
    with open(os.path.join(workdir, name + ".log"), "w") as f:
        f.write(log)
    if p.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise NetlistError(f"ngspice failed on {name} (see {name}.log)")
    return log


def trim_drivers(code):
    """The four trim pins held at `code` (0..15, TRIM3 the most significant), each by a logic output on the
    generator's rail, as benches/trim_pins.inc holds them at 7 (the driver inverts: an input at VSS drives
    its pin high)."""
    if not 0 <= code <= 15:
        raise NetlistError(f"trim code {code} is outside 0..15")
    lines = [f"* trim pins at code {code}"]
    for k in range(4):
        inp = "0" if (code >> k) & 1 else "vltr"
        lines.append(f"xtrim{k} {inp} trim{k} vltr en_driver")
    lines.append("eltrim vltr 0 vdd 0 1")
    return "\n".join(lines) + "\n"


def trim_schedule(codes, first=20e-6, hold=10e-6):
    """[(code, t_end)]: the first code from power-up to `first`, each next one `hold` more (the end of each
    code's hold, in seconds)."""
    return [(c, first + k * hold) for k, c in enumerate(codes)]


def trim_walk_sources(codes, first=20e-6, hold=10e-6):
    """Bit sources b0..b3 that step the trim pins through `codes` on trim_schedule's times (1 ns edges), for
    benches/trim_bits.inc."""
    sched = trim_schedule(codes, first, hold)
    lines = []
    for k in range(4):
        pts = [f"0 {(sched[0][0] >> k) & 1}"]
        for (c_old, t_end), (c_new, _) in zip(sched[:-1], sched[1:]):
            pts.append(f"{t_end * 1e6:.6g}u {(c_old >> k) & 1} {t_end * 1e6 + 1e-3:.6g}u {(c_new >> k) & 1}")
        lines.append(f"vb{k} b{k} 0 pwl({' '.join(pts)})")
    return "\n".join(lines) + "\n"


def generator_deck(title, header, netlist, root, code=7):
    """The head of a command bench's deck: the run's header (which includes the variant include that the
    configuration chooses: subcircuit dut, the logic driver en_driver) and cells, the whole generator powered up
    through 1 ohm with EN tied high and the trim pins at `code` (7, the untrimmed current, unless given) through
    logic outputs, and the four column loads (as benches/dut.inc). Its nets are xdut.xg.NET. A list of codes
    steps the pins through them on trim_schedule's times."""
    if isinstance(code, int):
        pins = trim_drivers(code)
    else:
        if not all(0 <= c <= 15 for c in code):
            raise NetlistError(f"trim codes {code} are not all within 0..15")
        pins = f"* trim pins stepped through codes {', '.join(map(str, code))}\n" + trim_walk_sources(code) + \
            f".include {root}/benches/trim_bits.inc\n"
    return f"""{title}
.include {header}
.include {netlist}
.include {root}/benches/generator.inc
.include {root}/benches/colamp_load.sp
vsup src 0 pwl(0 0 0.2u 0 0.201u {{vdd}})
rsup src vdd 1 ; source resistance of the supply
xdut vdd 0 en trim0 trim1 trim2 trim3 out1 out2 out3 out4 dut
{pins}xl1 out1 colamp_load
xl2 out2 colamp_load
xl3 out3 colamp_load
xl4 out4 colamp_load
* en tied high through a logic output on the same rail
xen 0 en vl en_driver
elog vl 0 vdd 0 1
"""


def variant(header_path):
    """The variant that the run's header includes (the configuration's [spice] include): its names, from the
    include's `*@ key=value ...` line (top, core, casbias, outbank, nmos, pmos), and its supply range from the
    header's vmin and vmax params (3.0 and 3.6 V where the corner sets none, as the decks' defaults), with
    vnom = (vmin + vmax)/2. NetlistError if no included file carries the names."""
    with open(header_path) as f:
        header = f.read()
    names = None
    for inc in re.findall(r'^\s*\.include\s+"?([^"\s]+)"?', header, re.M | re.I):
        try:
            with open(inc) as f:
                for line in f:
                    if line.startswith("*@"):
                        names = dict(t.split("=", 1) for t in line[2:].split())
                        break
        except OSError:
            continue
        if names:
            break
    if not names or not {"top", "core", "casbias", "outbank", "nmos", "pmos"} <= set(names):
        raise NetlistError(f"the header {header_path} includes no variant include with its names (a '*@' line)")
    params = {}
    for m in re.finditer(r"^\s*\.param\s+(.*)$", header, re.M | re.I):
        for k, v in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", m.group(1)):
            params[k.lower()] = float(v)
    names["vmin"] = params.get("vmin", 3.0)
    names["vmax"] = params.get("vmax", 3.6)
    names["vnom"] = round((names["vmin"] + names["vmax"]) / 2, 6)
    return names


def signoff_paths():
    """($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR) of a command bench's run; NetlistError outside signoff."""
    try:
        return tuple(os.environ[k] for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as exc:
        raise NetlistError(f"{exc.args[0]} is not set (run under signoff)") from None
