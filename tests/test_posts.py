"""Post scripts end to end on self-made records: figures, and non-zero exits."""

import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

import make_cases
from recon import central_grid, score_edges

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases")


def run(script, run_dir, env_dir=True):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if env_dir:
        env["SIGNOFF_DIR"] = str(run_dir)
    p = subprocess.run([sys.executable, os.path.join("benches", script)], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=120)
    figures = {}
    for line in p.stdout.splitlines():
        m = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        assert m, f"not a figure line: {line!r}"
        figures[m.group(1)] = float(m.group(2))
    return p.returncode, figures, p.stderr


def write_main(tmp_path, **kw):
    cols, truth = make_cases.main_record(**kw)
    make_cases.write_wrdata(str(tmp_path / "main.dat"), cols)
    return cols, truth


@pytest.mark.parametrize("fast", [False, True], ids=["slow", "fast"])
def test_main_post_figures(tmp_path, fast):
    _, truth = write_main(tmp_path, fast=fast)
    rc, fig, err = run("main_post.py", tmp_path)
    assert rc == 0, err
    mode = truth["mode"]
    grid = central_grid(mode.f_sig)
    expected = score_edges(truth["k"], mode, grid, 0.1 * np.sin(2 * np.pi * mode.f_sig * grid))
    assert fig["ser_db"] == pytest.approx(expected, abs=0.05)
    assert fig["ser_db"] > 30
    assert fig["power_nw"] == pytest.approx(truth["power_nw"], rel=1e-5)   # 36.54 nW
    assert fig["spikes_per_period"] == truth["spikes_per_period"]
    assert 14 <= fig["spikes_per_period"] <= 30


@pytest.mark.parametrize("fast", [False, True], ids=["slow", "fast"])
def test_main_post_sub_mode_figures(tmp_path, fast):
    _, truth = write_main(tmp_path, fast=fast, sub=True)
    rc, fig, err = run("main_post.py", tmp_path)
    assert rc == 0, err
    mode = truth["mode"]
    grid = central_grid(mode.f_sig)
    ref = 0.1 * np.sin(2 * np.pi * mode.f_sig * grid)
    expected = score_edges(truth["k"], mode, grid, ref, reset="sub")
    assert fig["ser_db"] == pytest.approx(expected, abs=0.05)
    # 49.5 / 55.1 dB; the basic windows on the same edges give 36.7 / 39.1 dB
    assert fig["ser_db"] > score_edges(truth["k"], mode, grid, ref) + 10
    assert fig["power_nw"] == pytest.approx(truth["power_nw"], rel=1e-5)
    assert fig["spikes_per_period"] == truth["spikes_per_period"]
    assert fig["bad_decisions"] == 0 and fig["decisions_judged"] == 999
    assert fig["false_under"] == 0
    assert fig["tau_g_us"] == pytest.approx(mode.tau_g * 1e6, abs=0.03 * mode.T * 1e6)
    assert not any(name.startswith("tau_r") for name in fig)


def test_main_post_sub_record_with_sub_pin_low_fails(tmp_path):
    # RST never falls, so the basic mode finds no refractory delay
    cols, _ = make_cases.main_record(sub=True)
    cols["sub"] = np.zeros_like(cols["sub"])
    make_cases.write_wrdata(str(tmp_path / "main.dat"), cols)
    rc, fig, err = run("main_post.py", tmp_path)
    assert rc != 0 and "ser_db" not in fig and "RST" in err


@pytest.mark.parametrize("rising", [True, False], ids=["rises", "falls"])
def test_main_post_sub_pin_changing_fails(tmp_path, rising):
    cols, _ = make_cases.main_record(sub=not rising)
    cols["sub"][cols["time"] > 0.05] = 1.8 if rising else 0.0
    make_cases.write_wrdata(str(tmp_path / "main.dat"), cols)
    rc, fig, err = run("main_post.py", tmp_path)
    assert rc != 0 and not fig and "SUB pin" in err


def test_main_post_power_follows_supply(tmp_path):
    _, truth = write_main(tmp_path, vsup=1.62, i_idle=40e-9)
    rc, fig, err = run("main_post.py", tmp_path)
    assert rc == 0, err
    assert fig["power_nw"] == pytest.approx(truth["power_nw"], rel=1e-5)
    assert fig["power_nw"] == pytest.approx(1.62 * 40.3, rel=1e-5)


def test_main_post_wrong_mode_fails(tmp_path):
    # a fast-mode record whose FAST pin reads low: the clock is 10x off
    cols, _ = make_cases.main_record(fast=True)
    cols["fast"] = np.zeros_like(cols["fast"])
    make_cases.write_wrdata(str(tmp_path / "main.dat"), cols)
    rc, fig, _ = run("main_post.py", tmp_path)
    assert rc != 0 and "ser_db" not in fig


def test_main_post_no_spikes_fails(tmp_path):
    write_main(tmp_path, spikes=False)
    rc, fig, err = run("main_post.py", tmp_path)
    assert rc != 0 and "ser_db" not in fig
    assert fig.get("spikes_per_period") == 0


def test_main_post_spikes_below_half_supply_fail(tmp_path):
    write_main(tmp_path, spike_high=0.8)      # 0.8 V < 0.9 V: no spike seen
    rc, fig, _ = run("main_post.py", tmp_path)
    assert rc != 0 and "ser_db" not in fig


def test_main_post_short_record_fails(tmp_path):
    cols, _ = make_cases.main_record()
    keep = cols["time"] < 0.06
    make_cases.write_wrdata(str(tmp_path / "main.dat"), {n: v[keep] for n, v in cols.items()})
    rc, fig, _ = run("main_post.py", tmp_path)
    assert rc != 0 and not fig


def test_main_post_missing_column_fails(tmp_path):
    cols, _ = make_cases.main_record()
    del cols["sig"]
    make_cases.write_wrdata(str(tmp_path / "main.dat"), cols)
    rc, fig, _ = run("main_post.py", tmp_path)
    assert rc != 0 and not fig


def test_main_post_missing_file_fails(tmp_path):
    rc, fig, err = run("main_post.py", tmp_path)
    assert rc != 0 and not fig and "no such file" in err


def test_main_post_garbled_file_fails():
    rc, fig, err = run("main_post.py", os.path.join(CASES, "main_garbled"))
    assert rc != 0 and not fig and "fields" in err


def test_main_post_without_run_dir_fails():
    rc, fig, _ = run("main_post.py", None, env_dir=False)
    assert rc != 0 and not fig


def test_ota_dc_post_figures():
    rc, fig, err = run("ota_dc_post.py", os.path.join(CASES, "ota_dc_cubic"))
    assert rc == 0, err
    truth = make_cases.ota_cubic_truth()
    assert set(fig) == set(truth)
    assert fig["gm0_ns"] == pytest.approx(truth["gm0_ns"], rel=1e-5)
    assert fig["gm_dev_pct"] == pytest.approx(truth["gm_dev_pct"], rel=1e-4)        # 5.54%
    assert fig["gm_dev165_pct"] == pytest.approx(truth["gm_dev165_pct"], rel=1e-4)  # 6.69%
    assert fig["hd3_dbc"] == pytest.approx(truth["hd3_dbc"], abs=1e-3)              # -53.9 dBc
    assert fig["offset_mv"] == pytest.approx(truth["offset_mv"], abs=1e-3)          # +2 mV


def test_ota_dc_cases_are_current(tmp_path):
    # the committed cubic case is what the generator writes today
    vid, iout = make_cases.ota_cubic()
    make_cases.write_wrdata(str(tmp_path / "ota_dc.dat"), {"v-sweep": vid, "vid": vid, "iout": iout})
    with open(os.path.join(CASES, "ota_dc_cubic", "ota_dc.dat")) as a, open(tmp_path / "ota_dc.dat") as b:
        assert a.read() == b.read()


@pytest.mark.parametrize("case", ["ota_dc_garbled", "ota_dc_narrow"])
def test_ota_dc_post_bad_cases_fail(case):
    rc, fig, err = run("ota_dc_post.py", os.path.join(CASES, case))
    assert rc != 0 and not fig and err


def test_ota_dc_post_missing_file_fails(tmp_path):
    rc, fig, err = run("ota_dc_post.py", tmp_path)
    assert rc != 0 and not fig and "no such file" in err


def test_ota_dc_post_swapped_sign_fails(tmp_path):
    vid, iout = make_cases.ota_cubic()
    make_cases.write_wrdata(str(tmp_path / "ota_dc.dat"), {"vid": vid, "iout": -iout})
    rc, fig, err = run("ota_dc_post.py", tmp_path)
    assert rc != 0 and not fig and "sign" in err
