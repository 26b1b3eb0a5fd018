"""Known-answer tests of the measurement scripts in benches/measure/ on the waveforms in tests/cases/
(written by tests/cases/make_cases.py; the answers below follow from how each case is built there)."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import opcount, ripple, settle  # noqa: E402
from measure.wave import MeasureError, read  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
TAU = 0.5e-6
LN100 = math.log(100)


def case(name):
    return os.path.join(CASES, name)


def run(script, *args):
    """Run a measurement script as signoff does, from the project root; return (exit code, stdout)."""
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure", script), *args],
                       cwd=ROOT, capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": CASES})
    return p.returncode, p.stdout


def figure(out, name):
    vals = [ln.split("=")[1] for ln in out.splitlines() if ln.startswith(name + " =")]
    assert len(vals) == 1, out
    return float(vals[0])


# --- start-up time ---------------------------------------------------------------------------------

def settle_case(name, level=1.0, t_end_us=None):
    t_end = t_end_us if t_end_us is not None else {"settle_touch.dat": 25, "settle_touch_late.dat": 25,
                                                    "settle_moving.dat": 105, "settle_brownout.dat": 33,
                                                    "settle_brownout_first.dat": 39,
                                                    "settle_releases_first.dat": 56,
                                                    "settle_releases_last.dat": 56}.get(name, 16)
    return run("settle.py", "--level", str(level), "--stim", case(name), "--held", case("held_10u.dat"),
               "--t-end-us", str(t_end))


def starts(out):
    """(reference us, settle us, slowest output) of each start that settle.py prints."""
    rows = []
    for ln in out.splitlines():
        if ln.startswith("start "):
            head, tail = ln.split(": ")
            t_s, name = tail.split(", ")
            rows.append((float(head.split(" at ")[1].split()[0]), float(t_s.split()[0]), name))
    return rows


@pytest.mark.parametrize("name, slow", [("settle_step.dat", "iout4"), ("settle_step_first.dat", "iout1")])
def test_step_settles_with_slowest_output(name, slow):
    # the slowest output last, then first: the worst is picked whichever comes first
    code, out = settle_case(name)
    assert code == 0
    assert figure(out, "t_settle_us") == pytest.approx((2 * TAU * LN100 - 1e-9) * 1e6, rel=5e-4)
    assert [s[2] for s in starts(out)] == [slow]


def test_touch_only_supply_gives_a_reference_and_zero():
    code, out = settle_case("settle_touch.dat")
    assert code == 0
    assert figure(out, "t_settle_us") == 0.0


def test_touch_only_supply_late_start():
    code, out = settle_case("settle_touch_late.dat")
    assert code == 0
    assert figure(out, "t_settle_us") == pytest.approx((9e-6 + TAU * LN100 - 10e-6) * 1e6, rel=2e-3)


@pytest.mark.parametrize("name, refs, each", [
    ("settle_brownout.dat", [1.01, 17.0], [TAU * LN100 - 10e-9, 3 * TAU * LN100]),
    ("settle_brownout_first.dat", [1.001, 23.0], [3 * TAU * LN100 - 1e-9, TAU * LN100]),
])
def test_brown_out_takes_the_worse_start(name, refs, each):
    # the slower start second, then first (in settle_brownout.dat the step's end falls between samples, so
    # the power-on's reference is the first sample at the top, 10 ns after the outputs start)
    code, out = settle_case(name)
    assert code == 0
    got = starts(out)
    assert [r[0] for r in got] == pytest.approx(refs, abs=1e-6)
    assert [r[1] for r in got] == pytest.approx([e * 1e6 for e in each], rel=2e-3)
    assert figure(out, "t_settle_us") == pytest.approx(3 * TAU * LN100 * 1e6, rel=2e-3)


@pytest.mark.parametrize("name, each", [("settle_releases_last.dat", (1.5, 2, 3)),
                                        ("settle_releases_first.dat", (3, 2, 1.5))])
def test_releases_each_open_a_start(name, each):
    # a release control with three holds, low from the start: three starts at the releases, none at t=0;
    # the slowest release last, then first, and within each the slow output (iout2) is the one named
    code, out = settle_case(name, level=0.5)
    assert code == 0
    got = starts(out)
    assert [r[0] for r in got] == pytest.approx([1.0005, 19.3005, 38.0005], abs=1e-6)
    assert [r[1] for r in got] == pytest.approx([(k * TAU * LN100 + 0.5e-9) * 1e6 for k in each], rel=5e-4)
    assert [r[2] for r in got] == ["iout2", "iout2", "iout2"]
    assert figure(out, "t_settle_us") == pytest.approx(3 * TAU * LN100 * 1e6, rel=2e-3)


@pytest.mark.parametrize("name, why", [
    ("settle_moving.dat", "still moves"),
    ("settle_wrong.dat", "wrong operating point"),
    ("settle_stuck.dat", "stuck near zero"),
    ("settle_ringing.dat", "not settled"),
    ("settle_nocol.dat", "no column 'iout4'"),
    ("empty.dat", "empty file"),
    ("no_such_file.dat", "no such file"),
])
def test_settle_refuses_bad_runs(name, why):
    code, out = settle_case(name)
    assert code != 0
    assert "t_settle_us" not in out
    assert why in out


def test_settle_level_never_reached():
    code, out = settle_case("settle_step.dat", level=1.5)
    assert code != 0 and "never reaches" in out


# --- supply ripple ----------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["psr_known.dat", "psr_known_first.dat"])
def test_ripple_known_sinusoid_and_harmonic(name):
    # folded waveform of output k: I0 + (1 + k/2) * (A sin(wt) + B cos(2wt)); its peak-to-peak, from a
    # dense evaluation of that formula, over I0 (the mean of the folded wave is I0). The largest ripple is
    # on iout4 in psr_known.dat and on iout1 in psr_known_first.dat.
    a, b, i0 = 0.1e-6, 0.02e-6, 10e-6
    ph = np.linspace(0, 2 * np.pi, 200001)
    wave = a * np.sin(ph) + b * np.cos(2 * ph)
    expect = 2.5 * np.ptp(wave) / i0 * 100
    code, out = run("ripple.py", "--start-us", "20", "--t-end-us", "30", "--data", case(name))
    assert code == 0
    assert figure(out, "ripple_pct") == pytest.approx(expect, rel=0.01)


def test_ripple_needs_enough_periods():
    code, out = run("ripple.py", "--start-us", "26", "--t-end-us", "30", "--data", case("psr_known.dat"))
    assert code != 0 and "ripple_pct" not in out


def test_ripple_bad_input():
    code, out = run("ripple.py", "--start-us", "1", "--t-end-us", "30", "--data", case("empty.dat"))
    assert code != 0 and "empty file" in out


# --- operating-point count ------------------------------------------------------------------------

@pytest.mark.parametrize("name, n", [("op_one.dat", 1), ("op_two.dat", 2), ("op_three.dat", 3),
                                     ("op_endzero.dat", 2)])
def test_crossings(name, n):
    assert len(opcount.count([case(name)])) == n


def test_crossing_places():
    pts = opcount.count([case("op_three.dat")])
    assert sorted(round(p[0], 3) for p in pts) == [0.7, 1.6, 2.9]


def test_points_merge_across_sweeps():
    files = [case("op_one.dat"), case("op_one_down.dat"), case("op_one_vpc.dat")]
    code, out = run("opcount.py", "--expect", "3", *files)
    assert code == 0 and figure(out, "op_count") == 1


def test_points_of_different_sweeps_stay_apart():
    files = [case("op_one.dat"), case("op_two.dat"), case("op_one_vpc.dat")]
    code, out = run("opcount.py", "--expect", "3", *files)
    # op_one's 2.3 V and op_two's 2.5 V and 1.0 V: 2.3 V is also op_one_vpc's point
    assert code == 0 and figure(out, "op_count") == 3


def test_opcount_wrong_number_of_files():
    code, out = run("opcount.py", case("op_one.dat"))
    assert code != 0 and "op_count" not in out


# --- reader ------------------------------------------------------------------------------------------

def test_reader_rejects_headerless(tmp_path):
    p = tmp_path / "x.dat"
    p.write_text("0 1\n1 2\n2 3\n")
    with pytest.raises(MeasureError, match="no header"):
        read(str(p), ["time"])


def test_reader_rejects_nan(tmp_path):
    p = tmp_path / "x.dat"
    p.write_text("time iout1\n0 1\n1 nan\n")
    with pytest.raises(MeasureError, match="not finite"):
        read(str(p), ["time"])


def test_settle_prints_the_settled_current():
    code, out = settle_case("settle_step.dat")
    assert code == 0 and figure(out, "i_final_ua") == pytest.approx(10.0, rel=1e-6)


def test_opcount_prints_the_running_point():
    code, out = run("opcount.py", "--expect", "1", case("op_two.dat"))
    assert code == 0 and figure(out, "vpg_op_v") == pytest.approx(1.0, abs=1e-3)


def test_opcount_refuses_a_sweep_that_stopped_early():
    code, out = run("opcount.py", "--expect", "2", case("op_one.dat"), case("op_cut.dat"))
    assert code != 0 and "stopped early" in out and "op_count" not in out


def test_settle_refuses_a_cut_short_run():
    # the step case ends at 16 us; a deck whose stop time is 31.2 us would have been aborted
    code, out = settle_case("settle_step.dat", t_end_us=31.2)
    assert code != 0 and "cut short" in out and "t_settle_us" not in out


def test_ripple_refuses_a_cut_short_run():
    code, out = run("ripple.py", "--start-us", "20", "--t-end-us", "40", "--data", case("psr_known.dat"))
    assert code != 0 and "cut short" in out
