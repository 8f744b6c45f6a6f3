"""The tag's words after a start or a SUB change (recon/words.py) on edge
lists with known answers, and the sub_change post script on self-made
records."""

import os

import pytest

import make_cases
from recon import SLOW
from recon.words import crossing_index, word_figures
from test_posts import run

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
T = SLOW.T

# ---------------------------------------------------------------- recon.words


def test_crossing_index_counts_the_spike_before():
    assert crossing_index([1, 2, 3, 10]) == 0
    assert crossing_index([0, 1, 2, 10, 28]) == 3
    # a spike right after the one ahead of the span is no crossing
    assert crossing_index([11, 30], k_before=10) == 1
    assert crossing_index([12, 30], k_before=10) == 0
    with pytest.raises(ValueError):
        crossing_index([11, 12, 13], k_before=10)


def test_words_all_right():
    k = [10, 28, 46, 64, 82, 100]
    fig = word_figures(k, [], SLOW, "sub", 0.0)
    assert fig["valid_word_ms"] == pytest.approx(2.8)    # closed by edge 28
    assert fig["unmarked_wrong_windows"] == 0 and fig["marked_windows"] == 0
    assert fig["words"] == 5 and fig["burst_spikes"] == 0
    assert fig["ref_cycles"] == pytest.approx(18.0)


def test_words_long_first_window_is_wrong():
    # 22 cycles against 18: beyond 1 + 1/3 cycle
    k = [10, 32, 50, 68, 86, 104]
    fig = word_figures(k, [], SLOW, "sub", 0.5e-3)
    assert fig["unmarked_wrong_windows"] == 1
    assert fig["valid_word_ms"] == pytest.approx(5.0 - 0.5)
    # one cycle off is right
    fig = word_figures([10, 29, 47, 65, 83, 101], [], SLOW, "sub", 0.0)
    assert fig["unmarked_wrong_windows"] == 0 and fig["valid_word_ms"] == pytest.approx(2.9)


def test_words_under_marks_the_wrong_window():
    k = [10, 32, 50, 68, 86, 104]
    fig = word_figures(k, [20], SLOW, "sub", 0.0)
    assert fig["unmarked_wrong_windows"] == 0 and fig["marked_windows"] == 1
    assert fig["valid_word_ms"] == pytest.approx(5.0)
    # UNDER at the window's opening edge belongs to the window before
    fig = word_figures(k, [10], SLOW, "sub", 0.0)
    assert fig["unmarked_wrong_windows"] == 1 and fig["marked_windows"] == 0


def test_words_burst_is_left_out():
    k = [0, 1, 2, 3, 12, 30, 48, 66, 84]
    fig = word_figures(k, [], SLOW, "sub", 0.0)
    assert fig["burst_spikes"] == 3        # edges 1 to 3; edge 0 is not after t = 0
    assert fig["valid_word_ms"] == pytest.approx(3.0)
    assert fig["words"] == 4


def test_words_basic_mode():
    k = [5, 33, 61, 89, 117]
    fig = word_figures(k, [], SLOW, "basic", 0.0)
    assert fig["valid_word_ms"] == pytest.approx(3.3)
    # the window runs from the cycle after the reset plus tau_r to mid-bin
    assert fig["ref_cycles"] == pytest.approx(28.0 - 1.5 - SLOW.tau_r / T)
    with pytest.raises(ValueError, match="reset mode"):
        word_figures(k, [], SLOW, "subtract", 0.0)


def test_words_failures():
    with pytest.raises(ValueError, match="windows"):
        word_figures([10, 28, 46, 64], [], SLOW, "sub", 0.0)
    with pytest.raises(ValueError, match="too soon"):
        word_figures([10, 40, 58, 76, 94], [], SLOW, "sub", 0.0)
    with pytest.raises(ValueError, match="reference"):
        word_figures([10, 28, 46, 64, 82, 100], [90], SLOW, "sub", 0.0)
    with pytest.raises(ValueError, match="no word"):
        word_figures([10, 28], [], SLOW, "sub", 2e-3)


# ---------------------------------------------------------------- sub_change post

RISE, FALL = (45 + 1 / 3), (200 + 1 / 3)   # cycles, as in the bench


def record(tmp_path, fast=False, n_cyc=350, **kw):
    period = make_cases.MC_T[fast]
    kw.setdefault("sub_edges", (RISE * period, FALL * period))
    cols, truth = make_cases.sub_word_record(fast=fast, ramp=False, v0=make_cases.MC_VTH - 0.05,
                                             n_cyc=n_cyc, **kw)
    make_cases.write_wrdata(str(tmp_path / "sub_change.dat"), cols)
    return cols, truth


@pytest.mark.parametrize("fast", [False, True], ids=["slow", "fast"])
def test_sub_change_clean(tmp_path, fast):
    _, truth = record(tmp_path, fast=fast)
    rc, fig, err = run("sub_change_post.py", tmp_path)
    assert rc == 0, err
    period = truth["T"]
    k = truth["k"]
    # rise: the ramp under way crosses at edge 63, one packet (18.2 cycles)
    # closes the first SUB word; fall: the next crossing resets, one basic
    # window (29 cycles from spike to spike) closes the first basic word
    after_rise = k[k > RISE]
    after_fall = k[k > FALL]
    assert after_rise[0] == 63
    # the edges are found between samples, T/40 apart
    assert fig["rise_word_ms"] == pytest.approx((after_rise[1] - RISE) * period * 1e3, abs=period * 25)
    assert fig["fall_word_ms"] == pytest.approx((after_fall[1] - FALL) * period * 1e3, abs=period * 25)
    assert 17.8 < fig["rise_ref_cycles"] < 18.6 and 26.9 < fig["fall_ref_cycles"] < 27.9
    assert fig["valid_word_ms"] == max(fig["rise_word_ms"], fig["fall_word_ms"])
    assert fig["unmarked_wrong_windows"] == 0


@pytest.mark.parametrize("late", ["rise", "fall"])
def test_sub_change_later_edge_sets_the_time(tmp_path, late):
    # the current 30% low for a window's time from the first spike after one
    # edge: that edge's first word is wrong and its first good word a window
    # later, and the record is 30 cycles longer than the bench's
    _, clean = record(tmp_path, n_cyc=380)
    k = clean["k"]
    start = k[k > (RISE if late == "rise" else FALL)][0] + 1
    bump = (start * T, start * T + 1.7e-3, -0.3)
    record(tmp_path, n_cyc=380, bumps=(bump,))
    rc, fig, err = run("sub_change_post.py", tmp_path)
    assert rc == 0, err
    other = "fall" if late == "rise" else "rise"
    assert fig[f"{late}_wrong_windows"] == 1 and fig[f"{other}_wrong_windows"] == 0
    assert fig[f"{late}_word_ms"] > fig[f"{other}_word_ms"]
    assert fig["valid_word_ms"] == fig[f"{late}_word_ms"]
    assert fig["unmarked_wrong_windows"] == 1


def test_sub_change_no_fall_fails(tmp_path):
    record(tmp_path, sub_edges=(RISE * T, 1.0))
    rc, fig, err = run("sub_change_post.py", tmp_path)
    assert rc != 0 and not fig and "SUB" in err


def test_sub_change_fast_pin_changing_fails(tmp_path):
    cols, _ = record(tmp_path)
    cols["fast"][cols["time"] > 10e-3] = cols["vsup"][cols["time"] > 10e-3]
    make_cases.write_wrdata(str(tmp_path / "sub_change.dat"), cols)
    rc, fig, err = run("sub_change_post.py", tmp_path)
    assert rc != 0 and not fig and "FAST" in err


def test_sub_change_short_record_fails(tmp_path):
    cols, _ = record(tmp_path)
    # three basic windows after SUB falls
    keep = cols["time"] <= 300 * T
    make_cases.write_wrdata(str(tmp_path / "sub_change.dat"), {n: v[keep] for n, v in cols.items()})
    rc, fig, err = run("sub_change_post.py", tmp_path)
    assert rc != 0 and not fig and "window" in err


def test_sub_change_garbled_fails():
    rc, fig, err = run("sub_change_post.py", os.path.join(CASES, "sub_change_garbled"))
    assert rc != 0 and not fig and "not a number" in err


def test_sub_change_missing_file_fails(tmp_path):
    rc, fig, err = run("sub_change_post.py", tmp_path)
    assert rc != 0 and not fig and "no such file" in err


def test_sub_change_no_run_dir_fails(tmp_path):
    rc, fig, _ = run("sub_change_post.py", tmp_path, env_dir=False)
    assert rc != 0 and not fig
