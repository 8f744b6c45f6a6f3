"""Overload measurement (recon/overrange.py) and the overrange post script,
on ideal clocked IF records with and without planted faults."""

import os

import numpy as np
import pytest

import make_cases
from recon import mode_for
from recon.overrange import (fit_pedestal_theta, misses, overload_span, overrange_figures,
                             sampled_at_edges, under_figures, window_integrals, window_marks)
from test_posts import CASES, run


def figures(cols, truth, sub=False):
    return overrange_figures(cols["time"], cols["clk"], cols["spike"], cols["under"], cols["sig"],
                             cols["vint"], cols["vrst"], cols["vsup"], truth["mode"], sub)


# ---------------------------------------------------------------- pieces


def test_window_marks_half_open():
    # windows (0, 10], (10, 25], (25, 40]: an UNDER edge at 10 marks the first only
    np.testing.assert_array_equal(window_marks([0, 10, 25, 40], [10]), [True, False, False])
    np.testing.assert_array_equal(window_marks([0, 10, 25, 40], [0, 26]), [False, False, True])


def test_window_integrals_exact_on_a_line():
    t = np.linspace(0.0, 1.0, 11)
    sig = 2.0 * t + 1.0                      # integral over [a, b] = b^2 - a^2 + b - a
    got = window_integrals(t, sig, [0.05, 0.5], [0.33, 0.97])
    np.testing.assert_allclose(got, [0.33**2 - 0.05**2 + 0.28, 0.97**2 - 0.25 + 0.47], rtol=1e-12)
    with pytest.raises(ValueError):
        window_integrals(t, sig, [0.5], [1.2])


def test_fit_known_answer():
    p, theta = 0.2, 6e-4
    length = np.array([20e-4, 25e-4, 35e-4, 30e-4])
    integral = theta - p * length             # every window exactly on threshold
    got = fit_pedestal_theta(length, integral)
    assert got == pytest.approx((p, theta), rel=1e-9)


@pytest.mark.parametrize("length", [[2e-3, 2e-3, 2e-3], [2e-3, 3e-3]], ids=["one-length", "two-windows"])
def test_fit_rejects_what_cannot_fit(length):
    with pytest.raises(ValueError):
        fit_pedestal_theta(length, np.zeros(len(length)))


def test_fit_rejects_negative_pedestal():
    length = np.array([2e-3, 3e-3, 4e-3])
    with pytest.raises(ValueError, match="positive"):
        fit_pedestal_theta(length, 6e-4 + 0.2 * length)   # sign of sig swapped


def test_misses_threshold_is_one_cycle_of_input_at_the_end():
    p, theta, T = 0.2, 6e-4, 1e-4
    length = np.full(4, 3e-3)
    base = theta - p * length
    sig_end = np.array([0.1, -0.05, 0.0, 0.08])       # net input 0.3, 0.15, 0.2, 0.28 V
    rate = p + sig_end
    # errors of 0.5, 0.9, 1.1 and 1.5 cycles' worth of each window's own input, both signs
    cyc = np.array([0.5, -0.9, 1.1, -1.5])
    np.testing.assert_array_equal(misses(length, base + cyc * rate * T, sig_end, p, theta, T),
                                  [False, False, True, True])
    # in the other order too
    np.testing.assert_array_equal(misses(length, base + cyc[::-1] * rate * T, sig_end, p, theta, T),
                                  [True, True, False, False])
    # 1.1 cycles of the pedestal alone is 0.73 cycles of a 0.3 V input: not a miss
    assert not misses(length[:1], base[:1] + 1.1 * p * T, [0.1], p, theta, T)[0]


def test_misses_when_the_input_cannot_end_a_window():
    assert misses([3e-3], [6e-4 - 0.2 * 3e-3], [-0.25], 0.2, 6e-4, 1e-4)[0]


def test_overload_span():
    t = np.linspace(0, 10, 101)
    sig = np.where((t > 3) & (t < 6), -0.4, 0.05)
    a, b = overload_span(t, sig)                    # -0.25 V crossed a third of a step in
    assert a == pytest.approx(3.0 + 0.1 / 1.5) and b == pytest.approx(5.9 + 0.1 / 3)
    with pytest.raises(ValueError, match="no overload"):
        overload_span(t, np.zeros_like(t))
    with pytest.raises(ValueError, match="2 overloads"):
        overload_span(t, np.where(((t > 3) & (t < 4)) | ((t > 6) & (t < 7)), -0.4, 0.0))
    with pytest.raises(ValueError, match="end"):
        overload_span(t, np.where(t > 8, -0.4, 0.0))


def test_vint_taken_at_the_rising_edge():
    # a signal at 1 just before each rising edge and 0 elsewhere: the sample must read 1
    T = 1e-4
    cols, truth = make_cases.overrange_record()
    t = cols["time"]
    phase = np.mod(t / T + 1e-9, 1.0) - 1e-9
    probe = np.where(phase < 1e-9, 1.0, 0.0)
    k, (v,) = sampled_at_edges(t, cols["clk"], cols["vsup"], T, probe)
    assert k[0] == 1 and np.all(np.diff(k) == 1)
    assert np.all(v > 0.99)


# ---------------------------------------------------------------- whole records


@pytest.mark.parametrize("fast", [False, True], ids=["slow", "fast"])
@pytest.mark.parametrize("sub", [False, True], ids=["basic", "sub"])
def test_ideal_record(fast, sub):
    cols, truth = make_cases.overrange_record(fast=fast, sub=sub)
    fig = figures(cols, truth, sub)
    assert fig["under_missed"] == 0
    assert fig["under_false"] == 0
    assert fig["unmarked_wrong_windows"] == 0
    assert fig["marked_windows"] == 1                 # the one spanning the overload
    assert fig["must_mark_windows"] == 1 and fig["wrong_windows"] == 1
    assert fig["worst_miss_ratio"] < 1
    assert fig["fit_windows"] >= (6 if sub else 4)
    assert fig["recovery_cycles"] == truth["recovery_cycles"]   # 61 basic, 50 SUB
    assert 40 < fig["recovery_cycles"] < 70


def test_sub_windows_start_at_the_first_crossing():
    # SUB record from a burst: the spikes on consecutive edges at the start
    # are no crossings, and the windows from the first crossing fit as before
    cols, truth = make_cases.overrange_record(sub=True)
    k = truth["k"]
    burst = cols["spike"].copy()
    T = truth["mode"].T
    t = cols["time"]
    early = (t >= T * 0.001) & (t < 2 * T)        # edges 0 and 1 fire too
    burst[early] = cols["vsup"][early]
    cols["spike"] = burst
    fig = figures(cols, truth, sub=True)
    assert k[0] == 2
    assert fig["unmarked_wrong_windows"] == 0
    # edge 2 follows a spike now: the window that it began is dropped
    assert fig["fit_windows"] == figures(make_cases.overrange_record(sub=True)[0], truth, sub=True)["fit_windows"] - 1


def test_sub_tolerance_is_a_cycle_at_each_end():
    p, theta, T = 0.2, 4e-4, 1e-4
    length = np.full(4, 2e-3)
    base = theta - p * length
    sig_start = np.array([0.1, 0.0, -0.05, 0.08])    # net input 0.3, 0.2, 0.15, 0.28 V
    sig_end = np.array([-0.05, 0.1, 0.0, 0.02])      # net input 0.15, 0.3, 0.2, 0.22 V
    tol = (2 * p + sig_start + sig_end) * T
    cyc = np.array([0.5, -0.95, 1.05, -1.5])
    np.testing.assert_array_equal(misses(length, base + cyc * tol, sig_end, p, theta, T, sig_start),
                                  [False, False, True, True])
    np.testing.assert_array_equal(misses(length, base + cyc[::-1] * tol, sig_end, p, theta, T, sig_start),
                                  [True, True, False, False])
    # 1.2 cycles at the end alone is within a cycle at each end in SUB mode, not in the basic mode
    err = 1.2 * (p + sig_end[0]) * T
    assert not misses(length[:1], base[:1] + err, sig_end[:1], p, theta, T, sig_start[:1])[0]
    assert misses(length[:1], base[:1] + err, sig_end[:1], p, theta, T)[0]
    # a crossing can't start a window with no net input
    assert misses(length[:1], base[:1], sig_end[:1], p, theta, T, [-0.25])[0]


def test_no_under_flag():
    cols, truth = make_cases.overrange_record(under_flag=False)
    fig = figures(cols, truth)
    assert fig["under_missed"] == truth["edges_below_50mv"] > 50
    assert fig["marked_windows"] == 0
    assert fig["must_mark_windows"] == 1 and fig["wrong_windows"] == 1
    assert fig["unmarked_wrong_windows"] == 1         # the overload's window, unmarked
    assert fig["recovery_cycles"] == truth["recovery_cycles"]


def test_under_read_at_the_falling_edge():
    # UNDER high only around the rising edges: the tag never sees it
    cols, truth = make_cases.overrange_record(under_phase="rise")
    fig = figures(cols, truth)
    assert fig["under_missed"] == truth["edges_below_50mv"]
    assert fig["marked_windows"] == 0


def test_skew_past_50mv_is_missed():
    # UNDER only below VRST - 120 mV: the edges between -50 and -120 mV are missed
    cols, truth = make_cases.overrange_record(skew=0.12)
    fig = figures(cols, truth)
    assert fig["under_missed"] == truth["edges_below_skew_not_50mv"] > 0
    assert fig["unmarked_wrong_windows"] == 0


def test_under_at_reset_is_false():
    cols, truth = make_cases.overrange_record(under_at_reset=True)
    fig = under_figures(cols["time"], cols["clk"], cols["under"], cols["vint"], cols["vrst"],
                        cols["vsup"], truth["mode"].T)
    # the edge after each spike, VINT reset to VRST: every spike whose next edge is in the record
    assert fig["under_false"] == np.count_nonzero(truth["k"] + 1 < 305) > 5
    assert fig["under_missed"] == 0
    # and every window is marked, so no clean window is left for the fit
    with pytest.raises(ValueError, match="clean windows"):
        figures(cols, truth)


@pytest.mark.parametrize("dk", [2, -2])
def test_moved_spike_after_the_overload(dk):
    # the spike that closes the first good window moved by 2 cycles: that window
    # and the next miss by about 2 cycles' worth; recovery moves to the window after
    cols, truth = make_cases.overrange_record(cycles=(200, 300, 480))
    i = int(np.flatnonzero(truth["k"] == truth["post_spikes"][1])[0])
    cols, truth = make_cases.overrange_record(cycles=(200, 300, 480), shift_spike=(i, dk))
    fig = figures(cols, truth)
    assert fig["unmarked_wrong_windows"] == 2
    assert fig["recovery_cycles"] == truth["post_spikes"][3] - truth["k_off"]


def test_too_few_clean_windows_fail():
    cols, truth = make_cases.overrange_record(cycles=(40, 140, 240))
    with pytest.raises(ValueError, match="clean windows"):
        figures(cols, truth)


def test_two_overloads_fail():
    cols, truth = make_cases.overrange_record(overloads=2, cycles=(200, 300, 480))
    with pytest.raises(ValueError, match="overloads"):
        figures(cols, truth)


# ---------------------------------------------------------------- post script


def write(tmp_path, cols):
    make_cases.write_wrdata(str(tmp_path / "overrange.dat"), cols)


@pytest.mark.parametrize("fast", [False, True], ids=["slow", "fast"])
def test_post_figures(tmp_path, fast):
    cols, truth = make_cases.overrange_record(fast=fast)
    write(tmp_path, cols)
    rc, fig, err = run("overrange_post.py", tmp_path)
    assert rc == 0, err
    assert fig["under_missed"] == 0 and fig["unmarked_wrong_windows"] == 0
    assert fig["recovery_cycles"] == truth["recovery_cycles"]
    assert fig["bad_decisions"] == 0 and fig["decisions_judged"] == 304   # edges 1..304
    assert fig["low_edges"] == truth["edges_below_50mv"] > 50
    assert fig["must_mark_windows"] == 1


@pytest.mark.parametrize("fast", [False, True], ids=["slow", "fast"])
def test_post_sub_mode(tmp_path, fast):
    cols, truth = make_cases.overrange_record(fast=fast, sub=True)
    write(tmp_path, cols)
    rc, fig, err = run("overrange_post.py", tmp_path)
    assert rc == 0, err
    assert fig["unmarked_wrong_windows"] == 0 and fig["fit_windows"] == 6
    assert fig["recovery_cycles"] == truth["recovery_cycles"]


def test_post_sub_pin_changing_fails(tmp_path):
    cols, _ = make_cases.overrange_record(sub=True)
    cols["sub"][: cols["sub"].size // 2] = 0.0
    write(tmp_path, cols)
    rc, fig, err = run("overrange_post.py", tmp_path)
    assert rc != 0 and "SUB" in err and "unmarked_wrong_windows" not in fig


def test_post_shallow_overload_fails(tmp_path):
    # 10 cycles of overload leave VINT above VRST - 50 mV: no UNDER is tested
    cols, truth = make_cases.overrange_record(cycles=(100, 110, 200))
    assert truth["edges_below_50mv"] == 0
    write(tmp_path, cols)
    rc, fig, err = run("overrange_post.py", tmp_path)
    assert rc != 0 and fig["low_edges"] == 0 and "no edge" in err
    assert "unmarked_wrong_windows" not in fig


def test_post_moved_spike_is_two_bad_decisions(tmp_path):
    # spike 3 read 2 cycles late: no spike with VINT above VTH, then one at VRST
    cols, truth = make_cases.overrange_record(shift_spike=(3, 2))
    write(tmp_path, cols)
    rc, fig, err = run("overrange_post.py", tmp_path)
    assert fig["bad_decisions"] == 2


def test_post_no_recovery_fails(tmp_path):
    # the record ends before a good window follows the overload
    cols, truth = make_cases.overrange_record(cycles=(100, 200, 250))
    write(tmp_path, cols)
    rc, fig, err = run("overrange_post.py", tmp_path)
    assert rc != 0 and "recovery_cycles" not in fig and "no unmarked window" in err
    assert fig["unmarked_wrong_windows"] == 0


def test_post_wrong_mode_fails(tmp_path):
    cols, _ = make_cases.overrange_record(fast=True)
    cols["fast"] = np.zeros_like(cols["fast"])
    write(tmp_path, cols)
    rc, fig, _ = run("overrange_post.py", tmp_path)
    assert rc != 0 and not fig


def test_post_missing_column_fails(tmp_path):
    cols, _ = make_cases.overrange_record()
    del cols["under"]
    write(tmp_path, cols)
    rc, fig, err = run("overrange_post.py", tmp_path)
    assert rc != 0 and not fig and "under" in err


def test_post_missing_file_fails(tmp_path):
    rc, fig, err = run("overrange_post.py", tmp_path)
    assert rc != 0 and not fig and "no such file" in err


def test_post_garbled_file_fails():
    rc, fig, err = run("overrange_post.py", os.path.join(CASES, "overrange_garbled"))
    assert rc != 0 and not fig and "not a number" in err


def test_post_without_run_dir_fails():
    rc, fig, _ = run("overrange_post.py", None, env_dir=False)
    assert rc != 0 and not fig


def test_cases_follow_the_bench():
    # the generator's overload and record, in cycles, are the deck's
    import re

    from test_posts import ROOT
    with open(os.path.join(ROOT, "benches", "overrange.sp")) as fh:
        deck = fh.read()
    got = [int(re.search(r"^\.param %s=\{(\d+)\*tclk\}" % n, deck, re.M).group(1))
           for n in ("t_on", "t_off", "tstop")]
    assert tuple(got) == make_cases.OVR_CYCLES
    sine = int(re.search(r"^\.param fsig=\{1/\((\d+)\*tclk\)\}", deck, re.M).group(1))
    assert sine == make_cases.OVR_SINE
    assert re.search(r"^\.param tclk=\{100u - 90u\*fast\}", deck, re.M)
    assert mode_for(False).T == pytest.approx(100e-6) and mode_for(True).T == pytest.approx(10e-6)
