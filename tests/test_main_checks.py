"""The main bench's waveform checks: resolved decisions, the refractory delay
in the modulator, and false under-range flags (recon.measure, main_post)."""

import numpy as np
import pytest

import make_cases
from recon import mode_for
from recon.measure import bad_decisions, group_delay, refractory_delays
from test_posts import run


def _record(tmp_path, **kw):
    cols, truth = make_cases.main_record(**kw)
    make_cases.write_wrdata(str(tmp_path / "main.dat"), cols)
    return cols, truth


def _checks(cols):
    return bad_decisions(cols["time"], cols["clk"], cols["fire"], cols["vint"], cols["vth"], cols["vsup"])


# ---------------------------------------------------------------- decisions


def test_clean_record_has_no_bad_decision():
    cols, _ = make_cases.main_record()
    bad, judged = _checks(cols)
    assert bad == 0
    assert judged == 999   # 1,000 edges; the first has no sample 5 ns before it


def _edge_sample_rows(cols, k, T):
    # the rows that set VINT 5 ns before edge k: the last two of cycle k - 1
    t = cols["time"]
    return np.flatnonzero((t > (k - 1) * T + T / 4) & (t <= k * T))


@pytest.mark.parametrize("fired", [True, False], ids=["fire_below", "hold_above"])
def test_contradicted_decision_is_counted(fired):
    cols, truth = make_cases.main_record()
    T = truth["mode"].T
    k_spike = set(truth["k"].tolist())
    k = next(n for n in range(20, 900) if (n in k_spike) == fired)
    rows = _edge_sample_rows(cols, k, T)
    # the input's sign flipped: 2 mV on the wrong side
    cols["vint"][rows] = make_cases.VTH + (-2e-3 if fired else 2e-3)
    assert _checks(cols) == (1, 999)


def test_decision_within_tolerance_is_no_error():
    cols, truth = make_cases.main_record()
    k = int(truth["k"][3])
    cols["vint"][_edge_sample_rows(cols, k, truth["mode"].T)] = make_cases.VTH - 0.5e-3
    assert _checks(cols)[0] == 0


def test_decisions_need_an_edge():
    t = np.linspace(0, 1e-3, 50)
    with pytest.raises(ValueError, match="no clock edge"):
        bad_decisions(t, np.zeros_like(t), t * 0, t * 0 + 0.9, t * 0 + 0.9, 1.8)


# ---------------------------------------------------------------- refractory delay


def _pulses(fire_falls, rst_falls, t_end=1e-3, width=1e-4):
    """FIRE high for `width` before each fall; RST high from the FIRE rise
    until its own fall.  Times on a 10 ns grid."""
    t = np.arange(0, t_end, 1e-8)
    fire = np.zeros_like(t)
    rst = np.zeros_like(t)
    for f, r in zip(fire_falls, rst_falls):
        fire[(t >= f - width) & (t < f)] = 1.8
        rst[(t >= f - width + 5e-7) & (t < r)] = 1.8
    return t, fire, rst


def test_refractory_delay_known_answer():
    t, fire, rst = _pulses([2e-4, 5e-4, 8e-4], [2.1e-4, 5.1e-4, 8.1e-4])
    assert refractory_delays(t, fire, rst, 1.8) == pytest.approx([1e-5] * 3, abs=2e-8)


@pytest.mark.parametrize("long_first", [True, False])
def test_refractory_delay_keeps_each_spike(long_first):
    d = [2e-5, 5e-6] if long_first else [5e-6, 2e-5]
    t, fire, rst = _pulses([2e-4, 6e-4], [2e-4 + d[0], 6e-4 + d[1]])
    got = refractory_delays(t, fire, rst, 1.8)
    assert got == pytest.approx(d, abs=2e-8)
    assert got.min() == pytest.approx(5e-6, abs=2e-8) and got.max() == pytest.approx(2e-5, abs=2e-8)


def test_refractory_delay_from_fire_falling_not_rising():
    # FIRE is 100 us wide: measured from its rise the delay would read 110 us
    t, fire, rst = _pulses([3e-4, 7e-4], [3.1e-4, 7.1e-4])
    assert refractory_delays(t, fire, rst, 1.8) == pytest.approx([1e-5, 1e-5], abs=2e-8)


def test_reset_that_never_falls_fails():
    t, fire, rst = _pulses([2e-4, 6e-4], [7e-4, 7e-4])   # RST still high at the second spike
    rst[(t >= 1e-4) & (t < 7e-4)] = 1.8
    with pytest.raises(ValueError, match="did not fall"):
        refractory_delays(t, fire, rst, 1.8)


def test_no_spike_has_no_refractory_delay():
    t = np.linspace(0, 1e-3, 100)
    with pytest.raises(ValueError, match="no spike"):
        refractory_delays(t, t * 0, t * 0, 1.8)


# ---------------------------------------------------------------- group delay


def _delay(cols, T):
    return group_delay(cols["time"], cols["vint"], cols["rst"], cols["fire"], cols["sig"], cols["vsup"], T)


@pytest.mark.parametrize("fast", [False, True], ids=["slow", "fast"])
@pytest.mark.parametrize("share", [1.0, 0.5, -0.5, 0.0], ids=["nominal", "half", "lead", "none"])
def test_group_delay_known_answer(fast, share):
    # 71 us slow / 13 us fast, half of it, the same as a lead, and none:
    # within one step of the fine search (T / 50) and a little
    mode = mode_for(fast)
    cols, _ = make_cases.main_record(fast=fast, tau_g=share * mode.tau_g)
    assert _delay(cols, mode.T) == pytest.approx(share * mode.tau_g, abs=0.03 * mode.T)


@pytest.mark.parametrize("fast", [False, True], ids=["slow", "fast"])
@pytest.mark.parametrize("share", [1.0, 0.5, -0.5, 0.0], ids=["nominal", "half", "lead", "none"])
def test_group_delay_between_packets_known_answer(fast, share):
    # SUB mode: no reset, the windows run from FIRE falling (the sink stops)
    mode = mode_for(fast)
    cols, _ = make_cases.main_record(fast=fast, tau_g=share * mode.tau_g, sub=True)
    got = group_delay(cols["time"], cols["vint"], cols["fire"], cols["fire"], cols["sig"], cols["vsup"], mode.T)
    assert got == pytest.approx(share * mode.tau_g, abs=0.03 * mode.T)


def test_group_delay_needs_windows():
    mode = mode_for(False)
    cols, _ = make_cases.main_record()
    keep = cols["time"] < 0.012          # about six windows, less the lag grid's margin
    with pytest.raises(ValueError, match="windows"):
        _delay({n: v[keep] for n, v in cols.items()}, mode.T)


def test_group_delay_beyond_the_grid_fails():
    mode = mode_for(False)
    cols, _ = make_cases.main_record(tau_g=40 * mode.T)   # past the grid's +30 T
    with pytest.raises(ValueError, match="edge of the grid"):
        _delay(cols, mode.T)


# ---------------------------------------------------------------- main_post end to end


@pytest.mark.parametrize("fast", [False, True], ids=["slow", "fast"])
def test_main_post_prints_the_checks(tmp_path, fast):
    _, truth = _record(tmp_path, fast=fast)
    rc, fig, err = run("main_post.py", tmp_path)
    assert rc == 0, err
    assert fig["bad_decisions"] == 0
    assert fig["decisions_judged"] == 999
    tau = truth["tau_r_us"]          # 9.4 us slow, 1.14 us fast
    for name in ("tau_r_us", "tau_r_min_us", "tau_r_max_us"):
        assert fig[name] == pytest.approx(tau, rel=1e-3)
    mode = truth["mode"]             # tau_g 71 us slow, 13 us fast
    assert fig["tau_g_us"] == pytest.approx(mode.tau_g * 1e6, abs=0.03 * mode.T * 1e6)
    assert fig["false_under"] == 0


def test_main_post_tau_r_follows_the_record(tmp_path):
    _record(tmp_path, tau_r=5e-6)     # half the design value
    rc, fig, err = run("main_post.py", tmp_path)
    assert rc == 0, err
    assert fig["tau_r_us"] == pytest.approx(5.0, rel=1e-3)


def test_main_post_counts_under_after_the_first_spike(tmp_path):
    _, truth = make_cases.main_record()
    k0 = int(truth["k"][0])
    _, truth = _record(tmp_path, under_edges=(k0 - 1, k0 + 5, k0 + 40))
    rc, fig, err = run("main_post.py", tmp_path)
    assert rc == 0, err
    assert fig["false_under"] == 2 == truth["false_under"]


def test_main_post_bad_decision_is_printed(tmp_path):
    cols, truth = make_cases.main_record()
    k = int(truth["k"][5])
    cols["vint"][_edge_sample_rows(cols, k, truth["mode"].T)] = make_cases.VTH - 3e-3
    make_cases.write_wrdata(str(tmp_path / "main.dat"), cols)
    rc, fig, err = run("main_post.py", tmp_path)
    assert rc == 0, err
    assert fig["bad_decisions"] == 1


@pytest.mark.parametrize("column", ["rst", "vint", "under", "sub"])
def test_main_post_missing_check_column_fails(tmp_path, column):
    cols, _ = make_cases.main_record()
    del cols[column]
    make_cases.write_wrdata(str(tmp_path / "main.dat"), cols)
    rc, fig, err = run("main_post.py", tmp_path)
    assert rc != 0 and not fig and column in err
