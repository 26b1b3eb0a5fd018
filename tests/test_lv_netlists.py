"""The 1.2 V variant's netlists and the decks it runs (architecture, "The 1.2 V variant"; design review R20, R24).

- R20: the kit's low-voltage model does not scale with one finger's width past ~10 um, so every sg13_lv device
  of the variant is drawn in fingers of at most 10 um (w/ng); the check refuses a wider finger
  (tests/cases/lv_wide_finger.spice holds one).
- Every MOS of the variant is sg13_lv; no cell holds an sg13_hv device.
- R24: every deck that signoff/pudgem_lv.toml runs, with the files it includes and the variant include, holds no
  sg13_hv device and no 3.3 V level outside comments, and startup_enable's EN dips sit between 0.3 and 0.7 of vdd.
"""
import glob
import os
import re
import sys
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure.netlist import NetlistError, _device, _logical_lines  # noqa: E402

LV_CELLS = ("pudgem_lv", "pudgem_lv_core", "pudgem_lv_casbias", "pudgem_lv_outbank")
MAX_FINGER = 10e-6
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not m:
        raise NetlistError(f"unreadable value {text!r}")
    return float(m.group(1)) * SCALE[m.group(2)]


def lv_devices(text):
    """(name, model, w, ng) of every sg13 MOS call in a netlist's text."""
    out = []
    for line in _logical_lines(text):
        if line.startswith("."):
            continue
        name, kind, _, model, params = _device(line)
        if kind == "x" and model.startswith("sg13_") and model.endswith(("_nmos", "_pmos")):
            out.append((name, model, value(params.get("w", "0")), int(value(params.get("ng", "1")))))
    return out


def wide_fingers(text):
    """The sg13_lv devices whose finger (w/ng) is wider than 10 um."""
    return [(n, w / ng) for n, model, w, ng in lv_devices(text)
            if model.startswith("sg13_lv_") and w / ng > MAX_FINGER * (1 + 1e-9)]


def read(path):
    with open(path) as f:
        return f.read()


def test_the_check_refuses_a_wide_finger():
    found = wide_fingers(read(os.path.join(ROOT, "tests", "cases", "lv_wide_finger.spice")))
    assert [n for n, _ in found] == ["xwide"]
    assert found[0][1] == pytest.approx(20e-6)


@pytest.mark.parametrize("cell", LV_CELLS)
def test_lv_fingers_at_most_10um(cell):
    assert wide_fingers(read(os.path.join(ROOT, "spice", f"{cell}.spice"))) == []


@pytest.mark.parametrize("cell", LV_CELLS)
def test_lv_cells_hold_only_lv_mos(cell):
    devs = lv_devices(read(os.path.join(ROOT, "spice", f"{cell}.spice")))
    assert [d for d in devs if not d[1].startswith("sg13_lv_")] == []


def flattened(path, seen=()):
    """A deck's lines with its .include files read in (relative to the including file's folder, else the
    project's root), comments and ';' remarks dropped."""
    out = []
    for raw in read(path).splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        m = re.match(r"""\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if m:
            name = m.group(1)
            here = os.path.join(os.path.dirname(path), name)
            inc = here if os.path.exists(here) else os.path.join(ROOT, name)
            if inc not in seen:
                out += flattened(inc, (*seen, path))
        else:
            out.append(line)
    return out


def lv_config():
    with open(os.path.join(ROOT, "signoff", "pudgem_lv.toml"), "rb") as f:
        return tomllib.load(f)


def test_lv_decks_hold_no_hv_device_or_level():
    conf = lv_config()
    files = [os.path.join(ROOT, inc) for inc in conf["spice"]["include"]]
    files += [os.path.join(ROOT, b["deck"]) for b in conf["bench"] if "deck" in b]
    assert len(files) > 20
    for path in files:
        lines = flattened(path)
        text = "\n".join(lines[1:] if path.endswith(".sp") else lines)   # a deck's first line is its title
        assert "sg13_hv" not in text.lower(), path
        assert not re.search(r"(?<![\w.])3\.3(?![\d])", text), path   # the 3.3 V nominal; vmin and vmax come from the corner


def test_enable_dips_between_0_3_and_0_7_of_vdd():
    text = "\n".join(flattened(os.path.join(ROOT, "benches", "startup_enable.sp")))
    fr = dict(re.findall(r"\b(fhi|flo)\s*=\s*([0-9.]+)", text))
    assert set(fr) == {"fhi", "flo"}
    assert all(0.3 <= float(v) <= 0.7 for v in fr.values())
    # every dip's floor is one of the fractions, or 0 V (a full low)
    floors = set(re.findall(r"\{(lhi|llo|l0)\}", text))
    assert floors == {"lhi", "llo", "l0"}
