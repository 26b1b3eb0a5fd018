"""Known-answer runs for the noise bench's method (design review R4), in ngspice itself: the CCVS reading of
a load source's current gives a resistor's 4kT/R current noise, and the kit's rppd makes that noise.
ngspice and the kit must be installed; a missing one fails these tests, it does not skip them."""
import math
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
K_B = 1.380649e-23
T = 300.15
PDK = os.environ.get("PDK_ROOT", "")


def ngspice(deck, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert PDK, "PDK_ROOT is not set: the kit is found under it"
    osdi = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "ngspice", "osdi", "r3_cmc.osdi")
    assert os.path.isfile(osdi), f"the kit's r3_cmc model is missing: {osdi}"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
    p = subprocess.run(["ngspice", "-b", os.path.join(CASES, deck)], cwd=tmp_path, capture_output=True,
                       text=True, timeout=120, env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    log = p.stdout + p.stderr
    assert p.returncode == 0 and not re.search(r"^\s*error", log, re.I | re.M), log
    return {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)", log, re.M)}


def test_ccvs_reads_resistor_thermal_noise(tmp_path):
    out = ngspice("noise_resistor.sp", tmp_path)
    expect = math.sqrt(4 * K_B * T / 100e3) * 1e12
    assert out["in_pa_rthz"] == pytest.approx(expect, rel=1e-3)


def test_rppd_makes_thermal_noise(tmp_path):
    out = ngspice("noise_rppd.sp", tmp_path)
    assert 6e3 < out["r_ohm"] < 9e3
    expect = math.sqrt(4 * K_B * T / (1e3 + out["r_ohm"])) * 1e12
    assert out["in_pa_rthz"] == pytest.approx(expect, rel=0.02)
