"""The curve scripts refuse what they can't read: doc/plot_curves.py writes no PNG and exits non-zero on a
missing run or a malformed model file; sweeps/iout_temp.py writes no table when a point lacks its figure or
a temperature is missing; doc/plot_trim.py writes no PNG from a trim record that lacks a corner, a code or its
run's header lines. Their inputs are written here, in pytest's temporary folder."""
import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, path))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


plot_curves = load("doc/plot_curves.py", "plot_curves")
iout_temp = load("sweeps/iout_temp.py", "iout_temp")


def test_plot_refuses_missing_runs(tmp_path):
    (tmp_path / "runs").mkdir()
    (tmp_path / "runs" / "run.txt").write_text("commit abc1234\ndate 2026-01-01T00:00Z\nsignoff x\nngspice y\n")
    assert plot_curves.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "png")]) == 1
    assert not (tmp_path / "png").exists()


def test_plot_refuses_runs_without_run_txt(tmp_path):
    assert plot_curves.main(["--runs", str(tmp_path), "--out", str(tmp_path / "png")]) == 1
    assert not (tmp_path / "png").exists()


def test_model_noise_reader(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("frequency_hz noise_pa_rthz\n10 100\n1e4 4.0\n1e7 1.0\n")
    f, n = plot_curves.read_model_noise(str(good))
    assert list(f) == [10, 1e4, 1e7] and list(n) == [100, 4.0, 1.0]
    csv = tmp_path / "good.csv"
    csv.write_text("f,n\n10,100\n1e4,4.0\n")
    assert list(plot_curves.read_model_noise(str(csv))[1]) == [100, 4.0]
    for name, body in [("nohdr", "10 100\n1e4 4\n1e7 1\n"), ("short", "f n\n10 100\n"),
                       ("word", "f n\n10 100\n1e4 x\n"), ("onecol", "f n\n10 100\n1e4\n"),
                       ("falling", "f n\n1e4 4\n10 100\n"), ("nan", "f n\n10 nan\n1e4 4\n")]:
        bad = tmp_path / f"{name}.txt"
        bad.write_text(body)
        with pytest.raises(plot_curves.CurveError):
            plot_curves.read_model_noise(str(bad))
    with pytest.raises(plot_curves.CurveError):
        plot_curves.read_model_noise(str(tmp_path / "absent.txt"))


def point(run, temp, vdd, log="outputs: 9.9 9.9 9.9 9.9 uA\ndev_pct = -1\n", mos="mos_tt"):
    folder = run / "spec" / "iout_temp" / f"tt_temp_{temp:.1f}_vdd_{vdd}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* t\n.lib /k/cornerMOShv.lib {mos}\n.temp {temp:.1f}\n.param vdd={vdd}\n")
    (folder / "run.log").write_text(log)
    (folder / "cells.spice").write_text("* pudgem_core, extracted by Magic\n")


def table(tmp_path, run):
    out = tmp_path / "t.csv"
    code = iout_temp.main(["--commit", "abc1234", "--command", "make temp-sweep", "--temps", "20:25:5",
                           "--out", str(out), str(run)])
    return code, out


def test_iout_temp_table(tmp_path):
    run = tmp_path / "run"
    point(run, 25, 3.3)
    point(run, 20, 3.3)
    code, out = table(tmp_path, run)
    assert code == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# written by sweeps/iout_temp.py") and "abc1234" in lines[0]
    assert lines[1:] == ["temp_c,vdd_v,iout1_ua,iout2_ua,iout3_ua,iout4_ua",
                         "20,3.30,9.9000,9.9000,9.9000,9.9000", "25,3.30,9.9000,9.9000,9.9000,9.9000"]


@pytest.mark.parametrize("case", ["no_outputs", "missing_temp", "mismatch_lib", "stuck"])
def test_iout_temp_refuses(tmp_path, case):
    run = tmp_path / "run"
    point(run, 20, 3.3)
    if case == "no_outputs":
        point(run, 25, 3.3, log="dev_pct = -1\n")
    elif case == "mismatch_lib":
        point(run, 25, 3.3, mos="mos_tt_mismatch")
    elif case == "stuck":
        point(run, 25, 3.3, log="outputs: 0.0001 0.0001 0.0001 0.0001 uA\n")
    code, out = table(tmp_path, run)
    assert code == 1 and not out.exists()


plot_trim = load("doc/plot_trim.py", "plot_trim")
TRIM_HEAD = ("# written by sweeps/trim_sweep_table.py from `make trim-sweep`; commit abc1234, 2026-01-01T00:00Z\n"
             "# netlists: every block extracted from its layout\n"
             "corner,code,out1_ua,out2_ua,out3_ua,out4_ua,out1_model_ua,model_err_pct,ratio_to_code7\n")


def trim_record(tmp_path, corners=("tt", "slow_cold", "fast_hot"), codes=range(16), head=TRIM_HEAD):
    rows = "".join(f"{c},{k},{8 + k * 0.3:.4f},{8 + k * 0.3:.4f},{8 + k * 0.3:.4f},{8 + k * 0.3:.4f},"
                   f"{8 + k * 0.3:.4f},+0.000,{(8 + k * 0.3) / 10.1:.5f}\n" for c in corners for k in codes)
    path = tmp_path / "trim.csv"
    path.write_text(head + rows)
    return str(path)


def test_trim_plot_draws_a_whole_record(tmp_path):
    out = tmp_path / "trim.png"
    assert plot_trim.main(["--record", trim_record(tmp_path), "--out", str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("kw", [{"corners": ("tt", "slow_cold")}, {"codes": range(15)},
                                {"head": TRIM_HEAD.replace("commit abc1234, ", "")},
                                {"head": TRIM_HEAD.replace("# netlists: every block extracted from its layout\n", "")}])
def test_trim_plot_refuses_an_incomplete_record(tmp_path, kw):
    out = tmp_path / "trim.png"
    assert plot_trim.main(["--record", trim_record(tmp_path, **kw), "--out", str(out)]) == 1
    assert not out.exists()


def test_trim_plot_refuses_a_missing_record(tmp_path):
    assert plot_trim.main(["--record", str(tmp_path / "none.csv"), "--out", str(tmp_path / "t.png")]) == 1
