"""Block simulations that give the model (model/pudgem_model.py) its device-level numbers at one corner.

Each block is a small ngspice deck on the run's header (the kit's corner sections, temperature, supply):
  devices   the NMOS unit (MN1's size) as a diode, as a diode with its source lifted by the operating
            point's VS (the body effect is curved: a slope taken at another lift misses MN2's Vgs by up to
            0.6 mV, 0.5 % of the current at fast_hot), and at a fixed drain; RS's four rppd strips against
            current and against temperature.
  mirror    the core's PMOS mirror, the bank's copy, reference and one sink at the design's sizes (finger
            counts as drawn), with the cascode bias from the pudgem_casbias cell of the run's netlist (VPC
            and VNC set where the circuit sets them), at the core current that the law gives. The copy is
            its fixed part and the four trim segments, each unit its own instance and the series stacks as
            drawn, each segment under its own cascode on VPC and its steering pair (PMOS, common source on
            the cascode's drain, the steer switch on and the dump off, gates at the rails): a segment whose
            bit is set at the block's code (7 unless given) is steered into VNB, the others into a buffer
            that holds VNB's voltage. So the block reads the fixed part's and every segment's current, as it
            reaches VNB, at the block's VPG and VPC. A current added into VNB is then swept over the
            codes' range, for the sink's error against the reference current, and the sink's drain over the
            pin's voltage, for its output resistance. The same deck gives the devices' transconductances and
            gate capacitances.
  mismatch  (records only) many copies of each device at its operating point under the kit's mismatch
            sections: each device's relative current sigma.
Design sizes come from pudgem_model.DESIGN, never from the netlist, so that the model holds the circuit to
its intent. Any failed simulation or missing result raises BlockError.
"""
import os
import re
import subprocess

import numpy as np

import pudgem_model as model
from pudgem_model import DESIGN, ModelError, Params, core_current, source_voltage, vgs_n

N, P = "sg13_hv_nmos", "sg13_hv_pmos"
T0_C = 27.0
VSB_LIFT = 0.15          # first source lift for the body effect; then the law's VS (extract)
LIFT_TOL = 0.002         # V: the lift and the law's VS agree this closely
DEVICES = ("mn1", "mn2", "mp1", "mp2", "mpo", "mnr", "mo")
MODELS = {"mn1": N, "mn2": N, "mp1": P, "mp2": P, "mpo": P, "mnr": N, "mo": N, "seg": P}
SIZES = {"mn1": "mn_unit", "mn2": "mn_unit", "mp1": "mp", "mp2": "mp", "mpo": "mpo", "mnr": "mnr", "mo": "mo",
         "seg": "seg_unit"}
# the mismatch block's devices: those of the noise block and the trim segments' unit finger (at segment 2's
# point, the one unit alone under its cascode)
MISMATCH_DEVICES = DEVICES + ("seg",)
# the sink table's reference currents, as fractions of the untrimmed copy: codes 0..15 span 26/33..41/33,
# with room for a mismatch draw of the copy
REF_SPAN = (0.75, 1.28, 54)
OP_QUANTITIES = ("gm", "gmb", "cgg", "ids", "vgs", "vds", "vsb")
NOISE_F = (10, 10e6, 10)  # .noise: from, to, points a decade


class BlockError(Exception):
    """A block simulation failed or gave no result."""


def _wl(w, l, ng=1):
    return f"w={w * 1e6:g}u l={l * 1e6:g}u" + (f" ng={ng}" if ng > 1 else "")


def _size(key):
    return _wl(*DESIGN[key])


def run(deck, name, workdir, timeout=600):
    """Run a deck in batch; return {NAME: value} of its 'RESULT NAME value' lines and the log."""
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    try:
        p = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True,
                           timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise BlockError(f"{name}: ngspice did not run: {exc}") from None
    log = p.stdout + p.stderr
    with open(os.path.join(workdir, name + ".log"), "w") as f:
        f.write(log)
    if p.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise BlockError(f"{name}: ngspice failed (see {name}.log)")
    return parse_results(log, name)


def parse_results(log, name):
    """{NAME: value} of a log's 'RESULT NAME value' lines; a value that is not a finite number is an error."""
    found = {}
    for line in re.findall(r"^RESULT .*$", log, re.M):
        parts = line.split()
        if len(parts) != 3:
            raise BlockError(f"{name}: unreadable result line {line!r}")
        try:
            val = float(parts[2])
        except ValueError:
            raise BlockError(f"{name}: unreadable result {parts[1]} = {parts[2]!r}") from None
        if not np.isfinite(val):
            raise BlockError(f"{name}: result {parts[1]} is not finite ({parts[2]})")
        found[parts[1]] = val
    return found


def read_table(path, ncols):
    """A wrdata file: pairs of (scale, value) columns; returns the scale and the values."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise BlockError(f"{os.path.basename(path)}: unreadable ({exc})") from None
    if data.shape[1] != 2 * ncols or data.shape[0] < 4 or not np.all(np.isfinite(data)):
        raise BlockError(f"{os.path.basename(path)}: expected {ncols} finite curves, got shape {data.shape}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(ncols)]


def header_values(header):
    """(vdd, temp) that the header sets."""
    with open(header) as f:
        text = f.read()
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M | re.I)
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M | re.I)
    if not vdd or not temp:
        raise BlockError(f"{header}: no .param vdd or .temp line")
    return float(vdd.group(1)), float(temp.group(1))


# ---- devices block --------------------------------------------------------------------------------------

def devices_deck(header, vdd, lift=VSB_LIFT):
    unit = _size("mn_unit")
    strip = _size("rs_strip")
    vds2 = vdd - 1.15           # MN2's drain: VPG sits about 1.0 V under the supply, its source ~0.15 V up
    chain = "\n".join(f"xrs{k} r{k} r{k + 1} 0 rppd {strip}" for k in range(DESIGN["rs_strips"]))
    n = DESIGN["rs_strips"]
    return f"""model block: NMOS unit and RS
.include {header}
* NMOS unit as a diode; a copy of the same current into a diode whose source is lifted by {lift:.4f} V
ia 0 ma dc 20u
va ma da 0
xna da da 0 0 {N} {unit}
fb 0 db va 1
vsb sb 0 {lift:.6f}
xnb db db sb 0 {N} {unit}
* NMOS unit with its drain held at MN2's voltage, gate swept
vgc gc 0 0.8
vdc dc 0 {vds2:.4f}
xnc dc gc 0 0 {N} {unit}
* RS: the four strips, driven by a current
ir 0 r0 dc 20u
{chain}
vrend r{n} 0 0
.control
dc ia 50n 100u 50n
wrdata nmos_diode.txt v(da) v(db)
dc vgc 0.2 1.8 0.5m
let idc = -i(vdc)
wrdata nmos_drain.txt idc
dc ir 5u 40u 1u
wrdata rs_current.txt v(r0)
dc temp -40 125 5
wrdata rs_temp.txt v(r0)
echo "RESULT vds2 {vds2:.6f}"
.endc
.end
"""


def devices_block(header, vdd, temp_c, workdir, lift=VSB_LIFT):
    """NMOS curves and RS's coefficients; eta_b is the body effect's secant from 0 to `lift` V."""
    res = run(devices_deck(header, vdd, lift), "block_devices", workdir)
    if "vds2" not in res:
        raise BlockError("block_devices: no RESULT vds2 (the control section did not finish)")
    i, (vda, vdb) = read_table(os.path.join(workdir, "nmos_diode.txt"), 2)
    vg, (idc,) = read_table(os.path.join(workdir, "nmos_drain.txt"), 1)
    ir, (vr,) = read_table(os.path.join(workdir, "rs_current.txt"), 1)
    tt, (vt,) = read_table(os.path.join(workdir, "rs_temp.txt"), 1)
    # (4): body effect and drain pull at constant current
    eta_b = (vdb - lift - vda) / lift
    if np.any(np.diff(idc) <= 0):
        keep = np.concatenate([[True], np.diff(idc) > 0])
        vg, idc = vg[keep], idc[keep]
    vgs_at_drain = np.interp(np.log(i), np.log(np.maximum(idc, 1e-15)), vg)
    sigma_d = (vda - vgs_at_drain) / (res["vds2"] - vda)
    # (2): R = V/I against V at the run's temperature; R(T) at 20 uA, quadratic about T0
    r_v = vr / ir
    vc_fit = np.polyfit(vr, r_v, 1)                 # R = a V + b -> vc = a / b
    r_t = vt / 20e-6
    c2, c1, c0 = np.polyfit(tt - T0_C, r_t, 2)
    v20 = np.interp(20e-6, ir, vr)
    r0_at_t0 = c0 / (1 + vc_fit[0] / vc_fit[1] * v20)   # refer the fit's R at 20 uA back to 0 V
    return {"i_grid": i, "vgs_d": vda, "eta_b": eta_b, "sigma_d": sigma_d,
            "rs0": float(r0_at_t0), "tc1": float(c1 / c0), "tc2": float(c2 / c0),
            "vc": float(vc_fit[0] / vc_fit[1]), "t0_c": T0_C}


# ---- mirror block ---------------------------------------------------------------------------------------

def _op_lines(devs):
    lines = []
    for name, model in devs:
        for q in OP_QUANTITIES:
            lines.append(f"let v_ = @n.x{name}.n{model}[{q}]\necho \"RESULT {q}_{name} $&v_\"")
    return "\n".join(lines)


# nodes of the mirror block whose voltages the noise and mismatch blocks hold: result name -> node
MIRROR_NODES = {"vpg": "vpg", "vpc": "vpc", "vnc": "vnc", "vnb": "vnb", "vdn1": "dn1", "vp1": "p1",
                "vp2": "p2", "vnpc": "npc", "vnr": "nr", "vno": "no", "vns2": "ns2"}


def _node_lines(nodes):
    return "\n".join(f"let v_ = v({node})\necho \"RESULT {name} $&v_\"" for name, node in nodes.items())


def segment_lines(code):
    """The copy's trim segments as drawn, each unit its own instance (its own mismatch draw), each segment
    under its own cascode and steered by its PMOS pair (steer switch on, gate at VSS; dump switch off, gate at
    VDD); a segment whose bit is set is steered into VNB, the others into a buffer that holds VNB's voltage.
    Returns the netlist lines and the units' instance names."""
    lines, units = [], []
    unit, steer = _size("seg_unit"), _size("steer")
    for k, ((n, how), segc) in enumerate(zip(DESIGN["segments"], DESIGN["segc"])):
        on = (code >> k) & 1
        lines.append(f"* segment {k}: {n} unit(s) in {how}, {'steered into VNB' if on else 'into a buffer at VNB'}")
        if how == "parallel":
            lines += [f"xs{k}_{j} ns{k} vpg vdd vdd {P} {unit}" for j in range(n)]
        elif how == "series":     # from VDD up: unit 0 has its source on VDD, the last its drain on ns{k}
            nodes = ["vdd"] + [f"ns{k}_{j}" for j in range(1, n)] + [f"ns{k}"]
            lines += [f"xs{k}_{j} {nodes[j + 1]} vpg {nodes[j]} vdd {P} {unit}" for j in range(n)]
        else:
            raise BlockError(f"segment {k}: arrangement {how!r} is neither parallel nor series")
        units += [f"xs{k}_{j}" for j in range(n)]
        lines.append(f"xsc{k} ds{k} vpc ns{k} vdd {P} {_wl(*segc)}")
        lines.append(f"xst{k} ts{k} 0 ds{k} vdd {P} {steer}")
        lines.append(f"xdu{k} 0 vdd ds{k} vdd {P} {steer}")
        if on:
            lines.append(f"vis{k} ts{k} vnb 0")
        else:
            lines.append(f"vis{k} ts{k} hs{k} 0\nehs{k} hs{k} 0 vnb 0 1")
    return lines, units


def mirror_deck(header, netlist, vdd, i2, i1, vng, vs, vpg_guess, code=DESIGN["code_untrimmed"]):
    devs = [("mn1", N), ("mn2", N), ("mp1", P), ("mp2", P), ("mpo", P), ("mnr", N), ("mo", N)]
    K = DESIGN["K"]
    seg, units = segment_lines(code)
    i_c = i2 * model.copy_ratio(DESIGN["code_untrimmed"])      # the untrimmed copy, by design
    lo, hi, n_ref = REF_SPAN
    step = (hi - lo) * i_c / (n_ref - 1)
    i_now = i2 * model.copy_ratio(code)                          # the copy at the block's code
    return f"""model block: mirrors at the design's sizes, cascode bias from the run's pudgem_casbias, trim code {code}
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
ven en 0 {vdd}
* the cascode bias as the circuit has it, its VNG and VPG inputs at the operating point
vng vng 0 {vng:.6f}
xcas vdd 0 en 0 vpg vpc vng vnc pudgem_casbias
* MP2 through its cascode, carrying I2: sets VPG
ip2 vpg 0 dc {i2:.6e}
xmp2 p2 vpg vdd vdd {P} {_size("mp")}
xmp2c vpg vpc p2 vdd {P} {_size("mpc")}
* MP1 through its cascode into MN1's diode voltage
xmp1 p1 vpg vdd vdd {P} {_size("mp")}
xmp1c ng1 vpc p1 vdd {P} {_size("mpc")}
vng1 ng1 0 {vng:.6f}
* the bank: the copy's fixed part into the NMOS reference, one sink into the pin
xmpo npc vpg vdd vdd {P} {_size("mpo")}
xmpoc nb1 vpc npc vdd {P} {_size("mpoc")}
vic nb1 vnb 0
{chr(10).join(seg)}
* a current added into VNB (0 at the operating point) sweeps the reference over the codes' range
iref 0 vnb dc 0
xmnrc vnb vnc nr 0 {N} {_size("mnrc")}
xmnr nr vnb snr 0 {N} {_size("mnr")}
vmnr snr 0 0
xmo no vnb 0 0 {N} {_size("mo")}
xmoc pin vnc no 0 {N} {_size("moc")}
vpin pin 0 {DESIGN["v_col"] - DESIGN["r_col"] * i_now:.6f}
* the core's NMOS pair at the law's point, for their noise and transconductances (MN2 as one of K units,
* its drain held at VPG's voltage by a buffer)
ipn1 0 dn1 dc {i1:.6e}
xmn1 dn1 dn1 0 0 {N} {_size("mn_unit")}
vgn2 gn2 0 {vng:.6f}
vsn2 sn2 0 {vs:.6f}
emn2 dn2 0 vpg 0 1
xmn2 dn2 gn2 sn2 0 {N} {_size("mn_unit")}
.nodeset v(vpg)={vpg_guess:.4f}
.control
op
let i_mp1 = i(vng1)
let i_c = i(vic)
let i_r = i(vmnr)
let i_o = -i(vpin)
let vpin0 = v(pin)
echo "RESULT i_mp1 $&i_mp1"
echo "RESULT i_c $&i_c"
echo "RESULT i_r $&i_r"
echo "RESULT i_o $&i_o"
echo "RESULT vpin0 $&vpin0"
""" + "".join(f"""let v_ = i(vis{k})
echo "RESULT i_s{k} $&v_"
""" for k in range(model.SEGMENTS)) + f"""{_node_lines(MIRROR_NODES)}
{_op_lines(devs)}
""" + "".join(f"""let v_ = @n.{u}.n{P}[cgg]
echo "RESULT cgg_{u} $&v_"
""" for u in units) + f"""dc iref {(lo * i_c - i_now):.6e} {(hi * i_c - i_now + step / 2):.6e} {step:.6e}
let ir = i(vmnr)
let io = -i(vpin)
wrdata sink_ref.txt ir io
dc vpin {DESIGN["v_col"] - 0.3:.3f} {DESIGN["v_col"] + 0.3:.3f} 0.01
let io = -i(vpin)
wrdata sink_pin.txt io
echo "RESULT k_units {K}"
.endc
.end
"""


def mirror_block(header, netlist, vdd, point, workdir, tag, code=DESIGN["code_untrimmed"]):
    """The mirror block's results, the sink's output resistance and its error table (i_ref, e_n_ref)."""
    res = run(mirror_deck(header, netlist, vdd, code=code, **point), f"block_mirror_{tag}", workdir)
    _, units = segment_lines(code)
    need = ["i_mp1", "i_c", "i_r", "i_o", "vpin0", "k_units"] + list(MIRROR_NODES) + \
        [f"i_s{k}" for k in range(model.SEGMENTS)] + [f"cgg_{u}" for u in units] + \
        [f"{q}_{d}" for d in DEVICES for q in OP_QUANTITIES]
    missing = [k for k in need if k not in res]
    if missing:
        raise BlockError(f"block_mirror_{tag}: missing results {', '.join(missing[:6])}")
    res["cgg_seg"] = sum(res[f"cgg_{u}"] for u in units)
    v, (io,) = read_table(os.path.join(workdir, "sink_pin.txt"), 1)
    slope = np.polyfit(v, io, 1)[0]
    if not slope > 0:
        raise BlockError(f"block_mirror_{tag}: the sink's current does not rise with its pin's voltage")
    _, (i_ref, i_o) = read_table(os.path.join(workdir, "sink_ref.txt"), 2)
    i_ref, i_o = np.abs(i_ref), np.abs(i_o)
    if np.any(np.diff(i_ref) <= 0):
        raise BlockError(f"block_mirror_{tag}: the reference current does not rise along the sweep")
    return res, 1.0 / slope, (i_ref, i_o / i_ref - 1.0)


# ---- noise block ----------------------------------------------------------------------------------------

def terminals(vdd, res, vng, vs):
    """(drain, gate, source, bulk) voltages of each device in the mirror block."""
    return {"mn1": (res["vdn1"], res["vdn1"], 0.0, 0.0), "mn2": (res["vpg"], vng, vs, 0.0),
            "mp1": (res["vp1"], res["vpg"], vdd, vdd), "mp2": (res["vp2"], res["vpg"], vdd, vdd),
            "mpo": (res["vnpc"], res["vpg"], vdd, vdd), "mnr": (res["vnr"], res["vnb"], 0.0, 0.0),
            "mo": (res["vno"], res["vnb"], 0.0, 0.0), "seg": (res["vns2"], res["vpg"], vdd, vdd)}


def noise_deck(header, vdd, res, vng, vs):
    """Each device alone, every terminal held at its voltage in the mirror block, its drain current read by
    a 1 V/A sense: .noise then gives the device's own drain-current noise (channel, flicker, induced gate)."""
    term = terminals(vdd, res, vng, vs)
    lines, ctrl = [], []
    for k, dev in enumerate(DEVICES):
        d, g, s_, b = term[dev]
        lines.append(f"vd_{dev} d_{dev} 0 {d:.6f}\nvg_{dev} g_{dev} 0 {g:.6f}\nvs_{dev} s_{dev} 0 {s_:.6f}\n"
                     f"x{dev} d_{dev} g_{dev} s_{dev} {'vdd' if b else '0'} {MODELS[dev]} {_size(SIZES[dev])}\n"
                     f"h_{dev} o_{dev} 0 vd_{dev} 1")
        ctrl.append(f"noise v(o_{dev}) vdd dec {NOISE_F[2]} {NOISE_F[0]:g} {NOISE_F[1]:g}\n"
                    f"setplot noise{2 * k + 1}\nwrdata noise_{dev}.txt onoise_spectrum")
    return f"""model block: each device's drain-current noise at its operating point
.include {header}
vdd vdd 0 {vdd} ac 1
{chr(10).join(lines)}
.control
{chr(10).join(ctrl)}
echo "RESULT noise_done 1"
.endc
.end
"""


def noise_block(header, vdd, res, vng, vs, workdir):
    """{device: (f, S)}: each device's drain-current noise density in A^2/Hz."""
    out = run(noise_deck(header, vdd, res, vng, vs), "block_noise", workdir)
    if "noise_done" not in out:
        raise BlockError("block_noise: the control section did not finish")
    spectra = {}
    for dev in DEVICES:
        f, (a,) = read_table(os.path.join(workdir, f"noise_{dev}.txt"), 1)
        if np.any(a <= 0):
            raise BlockError(f"block_noise: {dev}'s noise is not positive")
        spectra[dev] = (f, a * a)
    return spectra


# ---- mismatch block (records) ---------------------------------------------------------------------------

def mismatch_header(header_text):
    """The run's header with the kit's mismatch sections (mos_tt -> mos_tt_mismatch and so on)."""
    out = []
    for line in header_text.splitlines():
        if line.strip().lower().startswith(".lib") and not line.rstrip().endswith("_mismatch") \
                and re.search(r"\b(mos|res|cap)_\w+$", line.strip()):
            line = line.rstrip() + "_mismatch"
        out.append(line)
    return "\n".join(out) + "\n"


def mismatch_deck(header_mm, p, copies):
    op = p.op
    term = terminals(p.vdd, op["res"], op["vng"], op["vs"])
    lines, ctrl = [f"vdd vdd 0 {p.vdd}"], []
    for dev in MISMATCH_DEVICES:
        d, g, s_, b = term[dev]
        lines.append(f"vd_{dev} d_{dev} 0 {d:.6f}\nvg_{dev} g_{dev} 0 {g:.6f}\nvs_{dev} s_{dev} 0 {s_:.6f}")
        for k in range(copies):
            lines.append(f"vm_{dev}_{k} d_{dev} d_{dev}_{k} 0\n"
                         f"x{dev}_{k} d_{dev}_{k} g_{dev} s_{dev} {'vdd' if b else '0'} {MODELS[dev]} "
                         f"{_size(SIZES[dev])}")
            ctrl.append(f"let v_ = i(vm_{dev}_{k})\necho \"RESULT {dev}_{k} $&v_\"")
    strip = _size("rs_strip")
    n = DESIGN["rs_strips"]
    for k in range(copies):
        chain = " ".join(f"r{k}_{j}" for j in range(n))
        nodes = chain.split() + ["0"]
        lines.append(f"ir_{k} 0 r{k}_0 dc {op['i2']:.6e}")
        lines += [f"xrs{k}_{j} {nodes[j]} {nodes[j + 1]} 0 rppd {strip}" for j in range(n)]
        ctrl.append(f"let v_ = v(r{k}_0)\necho \"RESULT rs_{k} $&v_\"")
    return f"""model block: {copies} copies of each device under the kit's mismatch sections
.include {header_mm}
{chr(10).join(lines)}
.control
op
{chr(10).join(ctrl)}
.endc
.end
"""


def mismatch_block(header, p, workdir, copies=200):
    """p.sigma: each device's relative current sigma (RS: its resistance's) over `copies` draws."""
    with open(header) as f:
        path = os.path.join(workdir, "header_mismatch.spice")
        with open(path, "w") as g:
            g.write(mismatch_header(f.read()))
    res = run(mismatch_deck(path, p, copies), "block_mismatch", workdir)
    sigma = {}
    for dev in MISMATCH_DEVICES + ("rs",):
        vals = np.array([res.get(f"{dev}_{k}", np.nan) for k in range(copies)])
        if not np.all(np.isfinite(vals)):
            raise BlockError(f"block_mismatch: {dev} has missing results")
        sigma[dev] = float(np.std(np.abs(vals), ddof=1) / np.mean(np.abs(vals)))
    # the model's mismatch keys: MN1 and each MN2 unit are unit NMOS; MP1, MP2 the mirror unit; seg the
    # trim segments' unit finger
    return {k: sigma[k] for k in model.MISMATCH_KEYS}


# ---- the whole extraction -------------------------------------------------------------------------------

def extract(header, netlist, workdir, log=print, code=DESIGN["code_untrimmed"]):
    """Params at the header's corner: devices block, the law, the devices block again with the source lifted by
    the law's VS until the two agree within LIFT_TOL, the mirror block at the law's point (at trim code
    `code`, 7 unless given), the law again with the mirror's numbers (and the mirror block once more if the
    current moved by over 0.5%)."""
    vdd, temp_c = header_values(header)
    n_seg = model.SEGMENTS
    lift = VSB_LIFT
    try:
        code = model.check_code(code)
        for _ in range(4):          # the body effect's secant at the law's VS: usually one more pass
            dev = devices_block(header, vdd, temp_c, workdir, lift)
            base = dict(vdd=vdd, temp_c=temp_c, vpg=vdd - 1.0, m_p=1.0, e_f=0.0, e_n=0.0, e_seg=(0.0,) * n_seg,
                        v_pin0=DESIGN["v_col"], r_out=1e12, **dev)
            p = Params(**base)
            vs = float(source_voltage(p, core_current(p)))
            log(f"body effect: lift {lift:.4f} V, the law's VS {vs:.4f} V")
            if abs(vs - lift) < LIFT_TOL:
                break
            lift = vs
        else:
            raise BlockError("the body effect's lift and the law's VS did not agree in four passes")
        i2 = core_current(p)
        for it in range(3):
            vs = source_voltage(p, i2)
            i1 = p.m_p * i2
            point = dict(i2=i2, i1=i1, vng=float(vgs_n(p, i1)), vs=float(vs), vpg_guess=p.vpg)
            res, r_out, (i_ref, e_n_ref) = mirror_block(header, netlist, vdd, point, workdir, str(it + 1), code)
            # (5): the fixed part and each segment against their design ratios to MP2's current I2
            e_seg = tuple(res[f"i_s{k}"] / (r_k * i2) - 1.0 for k, r_k in enumerate(model.ratio_segments()))
            p = Params(**{**base, "vpg": res["vpg"], "m_p": res["i_mp1"] / i2,
                          "e_f": res["i_c"] / (model.ratio_fixed() * i2) - 1.0, "e_seg": e_seg,
                          "e_n": res["i_o"] / ((DESIGN["mo"][0] / DESIGN["mnr"][0]) * res["i_r"]) - 1.0,
                          "i_ref": i_ref, "e_n_ref": e_n_ref, "v_pin0": res["vpin0"], "r_out": r_out})
            i2_new = core_current(p)
            log(f"law pass {it + 1}: I2 {i2 * 1e6:.4f} -> {i2_new * 1e6:.4f} uA, VPG {res['vpg']:.4f} V, "
                f"VPC {res['vpc']:.4f} V, VNC {res['vnc']:.4f} V, VNB {res['vnb']:.4f} V, m_p {p.m_p:.5f}, "
                f"e_f {p.e_f * 100:+.3f}%, e_seg " + " ".join(f"{e * 100:+.3f}" for e in p.e_seg)
                + f" %, e_n {p.e_n * 100:+.3f}% (from {e_n_ref[0] * 100:+.3f} at {i_ref[0] * 1e6:.2f} uA to "
                f"{e_n_ref[-1] * 100:+.3f} at {i_ref[-1] * 1e6:.2f} uA), r_out {r_out / 1e6:.1f} Mohm")
            moved = abs(i2_new / i2 - 1)
            i2 = i2_new
            if moved < 0.005:
                break
        else:
            raise BlockError("the law and the mirror block did not agree within 0.5% in three passes")
    except ModelError as exc:
        raise BlockError(f"model: {exc}") from None
    K = DESIGN["K"]
    p.op = {"res": res, "vng": point["vng"], "vs": point["vs"], "i2": i2}
    spectra = noise_block(header, vdd, res, point["vng"], point["vs"], workdir)
    p.noise = {"f": spectra["mn1"][0]}
    for dev in DEVICES:
        p.noise[f"s_{dev}"] = spectra[dev][1]
    # MN2 is K units in parallel: K times one unit's density and transconductances
    p.noise["s_mn2"] = K * p.noise["s_mn2"]
    p.noise.update(gm_mn1=res["gm_mn1"], gm_mn2=K * res["gm_mn2"], gmb_mn2=K * res["gmb_mn2"],
                   gm_mp=res["gm_mp2"], gm_mnr=res["gm_mnr"], vs=float(source_voltage(p, i2)))
    # VPG: its cmim, MP1, MP2, the copy's fixed part and every segment unit's gate, and the 1:10 and 1:8
    # copies in the start-up and the cascode bias (as fractions of MP's gate); VNB: its cmim, the reference
    # and the four sinks
    p.noise["c_pg"] = DESIGN["c_pg_cmim"] + res["cgg_mp1"] + res["cgg_mp2"] + res["cgg_mpo"] + res["cgg_seg"] \
        + res["cgg_mp2"] * (1 / 10 + 1 / 8)
    p.noise["c_nb"] = DESIGN["c_nb_cmim"] + res["cgg_mnr"] + DESIGN["outputs"] * res["cgg_mo"]
    return p
