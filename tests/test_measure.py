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


# --- trim ------------------------------------------------------------------------------------------------

def walk_answers():
    """Range and steps of tests/cases/trim_walk_known.dat, from the generator's own formula."""
    sys.path.insert(0, CASES)
    import make_cases  # noqa: E402
    vals = np.array([[make_cases.walk_current(c, k) for c in range(16)] for k in range(4)])
    lo = max(100 * (v[0] / v[7] - 1) for v in vals)
    hi = min(100 * (v[15] / v[7] - 1) for v in vals)
    ratios = np.concatenate([np.diff(v) / ((v[15] - v[0]) / 15) for v in vals])
    return lo, hi, ratios


def test_trim_walk_known_range_and_steps():
    code, out = run("trim.py", "walk", "--file", case("trim_walk_known.dat"), "--t0-us", "20", "--hold-us", "5",
                    "--t-end-us", "100")
    assert code == 0, out
    lo, hi, ratios = walk_answers()
    # each synthetic code has settled to within exp(-8) of a step (tau 0.5 us, window 4-5 us after its edge)
    assert figure(out, "range_lo_pct") == pytest.approx(lo, abs=1e-3)
    assert figure(out, "range_hi_pct") == pytest.approx(hi, abs=1e-3)
    # output 3's step 7 -> 8 is 0.4 of a design step: the worst step, below 0.5 of its own mean step
    worst = ratios[np.argmax(np.abs(ratios - 1))]
    assert figure(out, "step_lsb_worst") == pytest.approx(worst, abs=2e-4)
    assert worst < 0.5
    assert figure(out, "step_min_lsb") == pytest.approx(ratios.min(), abs=2e-4)
    assert figure(out, "step_max_lsb") == pytest.approx(ratios.max(), abs=2e-4)


def test_trim_walk_refuses_a_run_off_its_schedule():
    code, out = run("trim.py", "walk", "--file", case("trim_walk_skew.dat"), "--t0-us", "20", "--hold-us", "5",
                    "--t-end-us", "100")
    assert code == 1 and "code 9" in out and "=" not in out.replace("no figure", "")


def test_trim_walk_refuses_a_cut_short_run():
    code, out = run("trim.py", "walk", "--file", case("trim_walk_known.dat"), "--t0-us", "20", "--hold-us", "5",
                    "--t-end-us", "120")
    assert code == 1 and "before" in out


def test_trim_dc_known_core_and_monotonic():
    files = ",".join(case(f"trim_dc_{k}.dat") for k in range(4))
    code, out = run("trim.py", "dc", "--files", files, "--t-end-us", "102")
    assert code == 0, out
    assert figure(out, "dv_core_mv") == pytest.approx(0.8, abs=1e-6)
    # pin 1's dip is 1 % of its rise; a smooth rise gives none (the power-up kick is before the plateau)
    assert figure(out, "nonmono_pct") == pytest.approx(1.0, abs=0.02)


def test_trim_dc_refuses_a_pin_that_never_rises(tmp_path):
    d = read(case("trim_dc_0.dat"), ["time", "pin", "vpg", "vng", "iout1"])
    path = tmp_path / "flat.dat"
    with open(path, "w") as f:
        f.write("time pin vpg vng iout1\n")
        for row in zip(d["time"], 0 * d["pin"], d["vpg"], d["vng"], d["iout1"]):
            f.write(" ".join(f"{v:.9e}" for v in row) + "\n")
    code, out = run("trim.py", "dc", "--files", str(path), "--t-end-us", "102")
    assert code == 1 and "never rises" in out


def test_trim_dc_smooth_rise_is_monotonic():
    # pin 3 alone: a smooth rise, no dip
    code, out = run("trim.py", "dc", "--files", case("trim_dc_3.dat"), "--t-end-us", "102")
    assert code == 0 and figure(out, "nonmono_pct") < 0.01


def test_trim_dc_a_falling_pin_is_its_whole_fall(tmp_path):
    # pin 3's run with OUT1 falling where it should rise: the excursion is the whole fall, over 100 %
    d = read(case("trim_dc_3.dat"), ["time", "pin", "vpg", "vng", "iout1"])
    path = tmp_path / "backwards.dat"
    with open(path, "w") as f:
        f.write("time pin vpg vng iout1\n")
        for row in zip(d["time"], d["pin"], d["vpg"], d["vng"], 2 * d["iout1"][0] - d["iout1"]):
            f.write(" ".join(f"{v:.9e}" for v in row) + "\n")
    code, out = run("trim.py", "dc", "--files", str(path), "--t-end-us", "102")
    assert code == 0 and figure(out, "nonmono_pct") > 100


def held_case(*names):
    return ",".join(case(n) for n in names)


def test_settle_each_change_against_its_own_held_state():
    code, out = run("settle.py", "--level", "0.5", "--stim", case("trim_change_known.dat"), "--held",
                    held_case("held_code0.dat", "held_code15.dat", "held_code7.dat"), "--t-end-us", "80")
    assert code == 0, out
    rows = starts(out)
    assert len(rows) == 3
    # iout3 leaves 7.9 uA at the change (40 us) for 12.4 uA with 2 tau; the reference is mid-edge (40.0005 us)
    answer = 2 * TAU * 1e6 * math.log(4.5 / 0.124) - 0.5e-3
    assert rows[1][1] == pytest.approx(answer, abs=2e-3) and rows[1][2] == "iout3"
    assert figure(out, "t_settle_us") == pytest.approx(answer, abs=2e-3)


def test_settle_refuses_a_change_that_misses_its_held_state():
    code, out = run("settle.py", "--level", "0.5", "--stim", case("trim_change_known.dat"), "--held",
                    held_case("held_code0.dat", "held_code7.dat", "held_code7.dat"), "--t-end-us", "80")
    assert code == 1 and "segment 2" in out and "wrong operating point" in out


def test_settle_refuses_a_held_count_unlike_the_segments():
    code, out = run("settle.py", "--level", "0.5", "--stim", case("trim_change_known.dat"), "--held",
                    held_case("held_code0.dat", "held_code15.dat"), "--t-end-us", "80")
    assert code == 1 and "2 held runs for 3 segments" in out
