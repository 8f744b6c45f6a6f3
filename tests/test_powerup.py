"""powerup post script on self-made records: the basic mode's settling from
a supply ramp, the SUB mode's first good word from VINT at 0 V or at VDD,
and failures."""

import os

import numpy as np
import pytest

import make_cases
from test_posts import run

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def write(tmp_path, cols):
    make_cases.write_wrdata(str(tmp_path / "powerup.dat"), cols)


def window_ms(fast):
    """One window at zero input plus its reset, in ms."""
    T = make_cases.MC_T[bool(fast)]
    i = make_cases.MC_I_FIN[bool(fast)]
    return (make_cases.MC_C_INT * (make_cases.MC_VTH - make_cases.MC_VRST) / i + 2.2 * T) * 1e3


# ---------------------------------------------------------------- basic mode

@pytest.mark.parametrize("fast", [False, True], ids=["slow", "fast"])
def test_basic_known_settling(tmp_path, fast):
    cols, truth = make_cases.powerup_record(fast=fast)
    write(tmp_path, cols)
    rc, fig, err = run("powerup_post.py", tmp_path)
    assert rc == 0, err
    # 1% at 4.5 ms (slow, tau 2 ms) or 0.68 ms (fast, 0.3 ms): counted to the
    # spike that closes the first settled window
    t_up = truth["t_settle"][0] * 1e3
    assert t_up <= fig["powerup_ms"] <= t_up + 2 * window_ms(fast)
    assert fig["i_final_na"] == pytest.approx(truth["i_final"][0] * 1e9, rel=2e-3)
    assert "valid_word_ms" not in fig


def test_basic_twice_the_time_constant_shows(tmp_path):
    write(tmp_path, make_cases.powerup_record(fast=True, tau=0.3e-3)[0])
    rc, fig1, err = run("powerup_post.py", tmp_path)
    assert rc == 0, err
    write(tmp_path, make_cases.powerup_record(fast=True, tau=0.6e-3)[0])
    rc, fig2, err = run("powerup_post.py", tmp_path)
    assert rc == 0, err
    # 1% at 1.35 ms and 2.70 ms
    assert fig2["powerup_ms"] > fig1["powerup_ms"] + 1.0


def test_basic_unsettled_record_fails(tmp_path):
    write(tmp_path, make_cases.powerup_record(fast=True, tau=3e-3)[0])
    rc, fig, err = run("powerup_post.py", tmp_path)
    assert rc != 0 and not fig and "settles" in err


def test_basic_short_record_fails(tmp_path):
    write(tmp_path, make_cases.powerup_record(fast=True, t_end=1.5e-3)[0])
    rc, fig, err = run("powerup_post.py", tmp_path)
    assert rc != 0 and not fig and "windows" in err


def test_basic_unpowered_record_fails(tmp_path):
    cols, _ = make_cases.powerup_record()
    cols["vsup"] = np.zeros_like(cols["vsup"])
    write(tmp_path, cols)
    rc, fig, err = run("powerup_post.py", tmp_path)
    assert rc != 0 and not fig and "supply" in err


def test_fast_pin_changing_fails(tmp_path):
    cols, _ = make_cases.powerup_record(fast=True)
    cols["fast"][cols["time"] > 2e-3] = 0.0
    write(tmp_path, cols)
    rc, fig, err = run("powerup_post.py", tmp_path)
    assert rc != 0 and not fig and "FAST" in err


def test_missing_file_fails(tmp_path):
    rc, fig, err = run("powerup_post.py", tmp_path)
    assert rc != 0 and not fig and "no such file" in err


def test_no_run_dir_fails(tmp_path):
    rc, fig, _ = run("powerup_post.py", tmp_path, env_dir=False)
    assert rc != 0 and not fig


def test_garbled_record_fails():
    rc, fig, err = run("powerup_post.py", os.path.join(CASES, "powerup_garbled"))
    assert rc != 0 and not fig and "not a number" in err


def test_missing_column_fails(tmp_path):
    cols, _ = make_cases.powerup_record()
    del cols["under"]
    write(tmp_path, cols)
    rc, fig, err = run("powerup_post.py", tmp_path)
    assert rc != 0 and not fig and "under" in err


# ---------------------------------------------------------------- SUB mode

def first_word_ms(k, T):
    """The closing edge of the window that starts at the first spike after a
    quiet cycle (the first spike at edge 0 counts as none)."""
    quiet = np.concatenate([[k[0] >= 1], np.diff(k) >= 2])
    i = int(np.argmax(quiet))
    return k[i + 1] * T * 1e3, i


@pytest.mark.parametrize("fast", [False, True], ids=["slow", "fast"])
def test_sub_from_zero(tmp_path, fast):
    cols, truth = make_cases.sub_word_record(fast=fast)
    write(tmp_path, cols)
    rc, fig, err = run("powerup_post.py", tmp_path)
    assert rc == 0, err
    T = truth["T"]
    # VINT reaches VTH 0.9 V / (I / C) after the 0.1 ms ramp, and the first
    # window closes one packet (0.2 V) later: 10.1 ms slow, 1.1 ms fast,
    # within a cycle or two of the clock
    expected = (0.1e-3 + make_cases.MC_C_INT * 1.1 / make_cases.MC_I_FIN[fast]) * 1e3
    assert expected * (1 - 1e-9) <= fig["valid_word_ms"] <= expected + 2 * T * 1e3
    assert fig["valid_word_ms"] == pytest.approx(first_word_ms(truth["k"], T)[0])
    assert fig["burst_spikes"] == 0
    assert fig["unmarked_wrong_windows"] == 0 and fig["marked_windows"] == 0
    assert 17.8 < fig["ref_cycles"] < 18.6
    assert "powerup_ms" not in fig


def test_sub_from_vdd_burst(tmp_path):
    # from 1.8 V the edges 0 to 4 fire (1.8 V down to 1.0 V), 0.8 V is left
    cols, truth = make_cases.sub_word_record(v0=1.8, ramp=False, n_cyc=100)
    write(tmp_path, cols)
    rc, fig, err = run("powerup_post.py", tmp_path)
    assert rc == 0, err
    assert list(truth["k"][:5]) == [0, 1, 2, 3, 4]
    # edge 0 lies at t = 0, no later than the start; edges 1 to 4 are the burst
    assert fig["burst_spikes"] == 4
    # 0.1 V more to VTH: 9.1 cycles, then one packet
    expected, i = first_word_ms(truth["k"], truth["T"])
    assert i == 5
    assert fig["valid_word_ms"] == pytest.approx(expected)
    assert 2.7 <= fig["valid_word_ms"] <= 2.9
    assert fig["unmarked_wrong_windows"] == 0


def test_sub_wrong_first_window_counts_and_delays(tmp_path):
    # the current 30% low over the first window: it is 5.5 cycles long,
    # unmarked and wrong; the first good word closes one window later
    clean, truth = make_cases.sub_word_record()
    t0 = truth["k"][0] * truth["T"]
    cols, truth2 = make_cases.sub_word_record(bumps=((t0 + 1e-4, t0 + 1.7e-3, -0.3),), n_cyc=200)
    write(tmp_path, cols)
    rc, fig, err = run("powerup_post.py", tmp_path)
    assert rc == 0, err
    assert fig["unmarked_wrong_windows"] == 1 and fig["marked_windows"] == 0
    assert fig["valid_word_ms"] == pytest.approx(truth2["k"][2] * truth2["T"] * 1e3)


def test_sub_marked_window_is_not_wrong(tmp_path):
    _, truth = make_cases.sub_word_record()
    t0 = truth["k"][0] * truth["T"]
    k_mark = int(truth["k"][0]) + 3
    cols, truth2 = make_cases.sub_word_record(bumps=((t0 + 1e-4, t0 + 1.7e-3, -0.3),), under_forced=(k_mark,),
                                              n_cyc=200)
    write(tmp_path, cols)
    rc, fig, err = run("powerup_post.py", tmp_path)
    assert rc == 0, err
    assert fig["unmarked_wrong_windows"] == 0 and fig["marked_windows"] == 1
    assert fig["valid_word_ms"] == pytest.approx(truth2["k"][2] * truth2["T"] * 1e3)


def test_sub_short_record_fails(tmp_path):
    # four windows after the first crossing, the first one wrong: the first
    # good word is a reference window
    _, truth = make_cases.sub_word_record()
    t0 = truth["k"][0] * truth["T"]
    write(tmp_path, make_cases.sub_word_record(bumps=((t0 + 1e-4, t0 + 1.7e-3, -0.3),), n_cyc=175)[0])
    rc, fig, err = run("powerup_post.py", tmp_path)
    assert rc != 0 and not fig and "too soon" in err


def test_sub_too_few_windows_fails(tmp_path):
    write(tmp_path, make_cases.sub_word_record(n_cyc=110)[0])
    rc, fig, err = run("powerup_post.py", tmp_path)
    assert rc != 0 and not fig and "windows" in err


def test_sub_input_not_zero_fails(tmp_path):
    write(tmp_path, make_cases.sub_word_record(sig=0.01)[0])
    rc, fig, err = run("powerup_post.py", tmp_path)
    assert rc != 0 and not fig and "not zero" in err


def test_sub_pin_changing_fails(tmp_path):
    cols, _ = make_cases.sub_word_record(ramp=False, sub_edges=(0.0, 10e-3))
    write(tmp_path, cols)
    rc, fig, err = run("powerup_post.py", tmp_path)
    assert rc != 0 and not fig and "SUB" in err
