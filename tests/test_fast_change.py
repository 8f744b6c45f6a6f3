"""fast_change post script on self-made records: the current's settling
after the FAST edge against the known 1% times of an ideal clocked IF, and
failures."""

import os

import numpy as np
import pytest

import make_cases
from test_posts import run

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def write(tmp_path, **kw):
    cols, truth = make_cases.fast_change_record(**kw)
    make_cases.write_wrdata(str(tmp_path / "fast_change.dat"), cols)
    return cols, truth


def window_ms(fast):
    """One window at zero input plus its reset, in ms."""
    T = make_cases.MC_T[bool(fast)]
    i = make_cases.MC_I_FIN[bool(fast)]
    return (make_cases.MC_C_INT * (make_cases.MC_VTH - make_cases.MC_VRST) / i + 2.2 * T) * 1e3


@pytest.mark.parametrize("fast_first", [False, True], ids=["rising", "falling"])
def test_known_settling_both_edges(tmp_path, fast_first):
    _, truth = write(tmp_path, fast_first=fast_first)
    rc, fig, err = run("fast_change_post.py", tmp_path)
    assert rc == 0, err
    # 1% at 1.17 ms after a rising edge (tau 0.3 ms), 3.13 ms after a falling one (0.8 ms)
    settle = (truth["t_settle"][1] - truth["t_edge"]) * 1e3
    # the end of the fitted part of the first settled window: no earlier than
    # the 1% time (less 3% for the final value's own residual), no later than
    # a window and the fitted part of the next after it
    assert 0.97 * settle <= fig["fast_settle_ms"] <= settle + 1.5 * window_ms(not fast_first)
    assert fig["fast_edge"] == truth["sense"]
    assert fig["i_final_na"] == pytest.approx(truth["i_final"][1] * 1e9, rel=2e-3)


def test_twice_the_time_constant_shows(tmp_path):
    write(tmp_path, tau=(None, 0.3e-3))
    rc, fig1, err = run("fast_change_post.py", tmp_path)
    assert rc == 0, err
    _, truth2 = write(tmp_path, tau=(None, 0.6e-3))
    rc, fig2, err = run("fast_change_post.py", tmp_path)
    assert rc == 0, err
    assert fig2["fast_settle_ms"] > 1.6 * fig1["fast_settle_ms"]
    assert fig2["fast_settle_ms"] >= 0.97 * (truth2["t_settle"][1] - truth2["t_edge"]) * 1e3


@pytest.mark.parametrize("bumps", [((1.0e-3, 0.05), (2.6e-3, 0.02)), ((1.0e-3, 0.02), (2.6e-3, 0.05))],
                         ids=["large-then-small", "small-then-large"])
def test_late_excursion_sets_the_time(tmp_path, bumps):
    # two 0.2 ms bumps of the current after the edge, 5% and 2% in either
    # order: either way the later one decides, through the first window whose
    # fitted part starts after it
    t_edge = 0.4e-3
    spans = tuple((t_edge + t0, t_edge + t0 + 0.2e-3, b) for t0, b in bumps)
    write(tmp_path, bumps=spans)
    rc, fig, err = run("fast_change_post.py", tmp_path)
    assert rc == 0, err
    assert 2.6 < fig["fast_settle_ms"] < 2.8 + 1.5 * window_ms(True)


def test_rising_current_settles_too(tmp_path):
    _, truth = write(tmp_path, amp=(0.0, -0.5))
    rc, fig, err = run("fast_change_post.py", tmp_path)
    assert rc == 0, err
    settle = (truth["t_settle"][1] - truth["t_edge"]) * 1e3
    assert 0.97 * settle <= fig["fast_settle_ms"] <= settle + window_ms(True)


def test_missing_file_fails(tmp_path):
    rc, fig, err = run("fast_change_post.py", tmp_path)
    assert rc != 0 and not fig and "no such file" in err


def test_no_run_dir_fails(tmp_path):
    rc, fig, _ = run("fast_change_post.py", tmp_path, env_dir=False)
    assert rc != 0 and not fig


def test_garbled_record_fails():
    rc, fig, err = run("fast_change_post.py", os.path.join(CASES, "fast_change_garbled"))
    assert rc != 0 and not fig and "not a number" in err


def test_missing_column_fails(tmp_path):
    cols, _ = make_cases.fast_change_record()
    del cols["rst"]
    make_cases.write_wrdata(str(tmp_path / "fast_change.dat"), cols)
    rc, fig, err = run("fast_change_post.py", tmp_path)
    assert rc != 0 and not fig and "rst" in err


def test_unsettled_record_fails(tmp_path):
    # a 3 ms time constant in a 6 ms fast segment: no final value to judge by
    write(tmp_path, tau=(None, 3e-3))
    rc, fig, err = run("fast_change_post.py", tmp_path)
    assert rc != 0 and not fig and "settles" in err


def test_short_record_fails(tmp_path):
    # three windows after the edge: too few to show a final value
    write(tmp_path, t_end=0.4e-3 + 0.85e-3)
    rc, fig, err = run("fast_change_post.py", tmp_path)
    assert rc != 0 and not fig and "windows" in err


def test_no_fast_change_fails(tmp_path):
    write(tmp_path, fast_edge=False)
    rc, fig, err = run("fast_change_post.py", tmp_path)
    assert rc != 0 and not fig and "FAST" in err


def test_falling_ramp_fails(tmp_path):
    cols, _ = make_cases.fast_change_record()
    cols["vint"] = 1.5 - cols["vint"]          # VINT falls between resets
    make_cases.write_wrdata(str(tmp_path / "fast_change.dat"), cols)
    rc, fig, _ = run("fast_change_post.py", tmp_path)
    assert rc != 0 and not fig


def test_unpowered_record_fails(tmp_path):
    cols, _ = make_cases.fast_change_record()
    cols["vsup"] = np.zeros_like(cols["vsup"])
    make_cases.write_wrdata(str(tmp_path / "fast_change.dat"), cols)
    rc, fig, err = run("fast_change_post.py", tmp_path)
    assert rc != 0 and not fig and "supply" in err
