"""The specification's reconstruction tests (scored with no fit), the
closed-form integral matrix, the group-delay shift, and the scores."""

import dataclasses

import numpy as np
import pytest
from scipy.integrate import quad

from recon import (FAST, SLOW, Tone, central_grid, if_clocked, if_clocked_sub, if_unclocked,
                   integral_matrix, reconstruct, score_edges, ser_db, ser_fit_db,
                   windows_from_edges, windows_from_times)

PEDESTAL, AMP = 0.22, 0.1
GM = {"slow": 10e-9, "fast": 100e-9}
C_INT = 15e-12


def setup(mode, phase=0.0):
    x = Tone(PEDESTAL, AMP, mode.f_sig, phase)
    theta = C_INT * 0.3 / GM[mode.name]
    return x, theta, central_grid(mode.f_sig)


def rebuild(t, theta, mode):
    start, end = windows_from_times(t, mode.tau_r)
    return reconstruct(start, end, theta, mode.band)


@pytest.mark.parametrize("mode", [SLOW, FAST], ids=["slow", "fast"])
@pytest.mark.parametrize("phase", [0.0, 1.1, 2.9])
def test_ideal_if_reaches_40_db(mode, phase):
    x, theta, grid = setup(mode, phase)
    t = if_unclocked(x, theta, mode.tau_r, 2 / mode.f_sig)
    assert ser_db(x(grid), rebuild(t, theta, mode)(grid)) >= 40


def swap_extremes(t, f_sig):
    """Swap the shortest and the longest interval of the central period."""
    d = np.diff(t)
    inside = np.flatnonzero((t[:-1] >= 0.5 / f_sig) & (t[1:] <= 1.5 / f_sig))
    i, j = inside[np.argmin(d[inside])], inside[np.argmax(d[inside])]
    assert d[j] > 2 * d[i]  # the swap moves real information
    d[[i, j]] = d[[j, i]]
    return np.concatenate([[t[0]], t[0] + np.cumsum(d)])


@pytest.mark.parametrize("mode", [SLOW, FAST], ids=["slow", "fast"])
def test_swapped_interval_drops_below_20_db(mode):
    x, theta, grid = setup(mode)
    t = swap_extremes(if_unclocked(x, theta, mode.tau_r, 2 / mode.f_sig), mode.f_sig)
    assert ser_db(x(grid), rebuild(t, theta, mode)(grid)) < 20


@pytest.mark.parametrize("mode", [SLOW, FAST], ids=["slow", "fast"])
def test_halved_threshold_drops_below_20_db(mode):
    # the modulator fires at theta / 2, the reconstruction assumes theta
    x, theta, grid = setup(mode)
    t = if_unclocked(x, theta / 2, mode.tau_r, 2 / mode.f_sig)
    assert ser_db(x(grid), rebuild(t, theta, mode)(grid)) < 20


def test_halved_threshold_in_reconstruction_drops_below_20_db():
    x, theta, grid = setup(SLOW)
    t = if_unclocked(x, theta, SLOW.tau_r, 2 / SLOW.f_sig)
    assert ser_db(x(grid), rebuild(t, theta / 2, SLOW)(grid)) < 20


@pytest.mark.parametrize("spikes", [[], [1e-3, 2e-3], [1e-3, np.nan, 3e-3], [3e-3, 2e-3, 4e-3], "abc"])
def test_empty_or_garbled_spike_list_rejected(spikes):
    with pytest.raises(ValueError):
        rebuild(spikes, 1e-4, SLOW)


def test_reconstruct_rejects_bad_windows():
    with pytest.raises(ValueError):
        reconstruct([0.0, 1.0], [0.5, 0.9], 1.0, 25.0)       # end before start
    with pytest.raises(ValueError):
        reconstruct([0.0], [0.5], 1.0, 25.0)                 # one window
    with pytest.raises(ValueError):
        reconstruct([0.0, 1.0], [0.5, 1.5], 1.0, 0.0)        # no band
    with pytest.raises(ValueError):
        reconstruct([0.0, 1.0], [0.5, 1.5], [1.0, np.nan], 25.0)


def test_integral_matrix_matches_quadrature():
    band = 21.0
    start, end = np.array([0.010, 0.013, 0.031]), np.array([0.012, 0.020, 0.034])
    centres = np.array([0.011, 0.0165, 0.05])
    c = integral_matrix(start, end, centres, band)

    def h(u):
        return 2 * band * np.sinc(2 * band * u)

    for i in range(3):
        for j in range(3):
            ref = quad(lambda t: h(t - centres[j]), start[i], end[i], epsabs=0, epsrel=1e-12)[0]
            assert c[i, j] == pytest.approx(ref, rel=1e-9, abs=1e-15)


def test_constant_comes_back():
    # x = 0.3: every window's integral is 0.3 x its length
    start = np.linspace(0.0, 0.1, 41)[:-1] + 1e-4
    end = start + 2e-3
    r = reconstruct(start, end, 0.3 * (end - start), SLOW.band)
    grid = central_grid(SLOW.f_sig)
    np.testing.assert_allclose(r(grid), 0.3, rtol=1e-3)


@pytest.mark.parametrize("phase", [0.0, 2.0])
def test_group_delay_shift_has_the_right_sign(phase):
    # the OTA lags by tau_g: the integrator sees x(t - tau_g)
    tau_g = 500e-6
    lagged = Tone(PEDESTAL, AMP, SLOW.f_sig, phase - 2 * np.pi * SLOW.f_sig * tau_g)
    x, theta, grid = setup(SLOW, phase)
    k = if_clocked(lagged, theta, SLOW.T, SLOW.tau_r, 2 / SLOW.f_sig)
    ser = {g: score_edges(k, dataclasses.replace(SLOW, tau_g=g), grid, x(grid))
           for g in (tau_g, 0.0, -tau_g)}
    assert ser[tau_g] > ser[0.0] + 5 > ser[-tau_g] + 10


def test_clocked_if_scores_as_the_budget_says():
    # clock quantization alone, mid-bin: 30-45 dB with fit (R8)
    x, theta, grid = setup(SLOW)
    k = if_clocked(x, theta, SLOW.T, SLOW.tau_r, 2 / SLOW.f_sig)
    assert 30 < score_edges(k, SLOW, grid, x(grid)) < 45


# ---------------------------------------------------------------- charge-subtracting mode

PHASES = 2 * np.pi * np.arange(6) / 6


def sub_edges(mode, phase):
    """Edges of the ideal clocked SUB modulator behind an OTA that lags by
    the mode's tau_g; about 24 spikes a period."""
    lagged = Tone(PEDESTAL, AMP, mode.f_sig, phase - 2 * np.pi * mode.f_sig * mode.tau_g)
    x, theta, grid = setup(mode, phase)
    return if_clocked_sub(lagged, theta, mode.T, 2 / mode.f_sig), x(grid), grid


def mean_ser(sers):
    """SER of the mean error power over the phases."""
    return -10 * np.log10(np.mean(10 ** (-np.asarray(sers) / 10)))


@pytest.mark.parametrize("mode", [SLOW, FAST], ids=["slow", "fast"])
def test_sub_mode_reaches_40_db(mode):
    # 43.1-54.1 dB slow, 44.5-58.3 dB fast
    for phase in PHASES:
        k, ref, grid = sub_edges(mode, phase)
        assert score_edges(k, mode, grid, ref, reset="sub") >= 40


@pytest.mark.parametrize("mode", [SLOW, FAST], ids=["slow", "fast"])
def test_sub_windows_half_a_cycle_late_score_lower(mode):
    # Windows on the edges delay the reconstruction by T/2, which caps it near
    # 44 dB. They score lower at every phase, and their mean is 6.4 dB (slow)
    # and 5.2 dB (fast) lower.
    late = dataclasses.replace(mode, tau_g=mode.tau_g - mode.T / 2)
    ser, ser_late = [], []
    for phase in PHASES:
        k, ref, grid = sub_edges(mode, phase)
        ser.append(score_edges(k, mode, grid, ref, reset="sub"))
        ser_late.append(score_edges(k, late, grid, ref, reset="sub"))
    assert np.all(np.array(ser_late) < np.array(ser))
    assert mean_ser(ser_late) < 44.5
    assert mean_ser(ser_late) < mean_ser(ser) - 4


def swap_extreme_edges(k, mode):
    """Swap the shortest and the longest interval of the central period."""
    d = np.diff(k)
    inside = np.flatnonzero((k[:-1] * mode.T >= 0.5 / mode.f_sig) & (k[1:] * mode.T <= 1.5 / mode.f_sig))
    i, j = inside[np.argmin(d[inside])], inside[np.argmax(d[inside])]
    assert d[j] > 2 * d[i]  # 37 and 14 cycles
    d[[i, j]] = d[[j, i]]
    return np.concatenate([[k[0]], k[0] + np.cumsum(d)])


@pytest.mark.parametrize("mode", [SLOW, FAST], ids=["slow", "fast"])
@pytest.mark.parametrize("phase", [0.0, 2.1])
def test_sub_mode_swapped_interval_drops_below_20_db(mode, phase):
    k, ref, grid = sub_edges(mode, phase)
    assert score_edges(swap_extreme_edges(k, mode), mode, grid, ref, reset="sub") < 20


@pytest.mark.parametrize("edges", [[], [3, 9], [3, 9, 9, 20], [3, 20, 9], [3, np.nan, 20], [3.5, 9, 20], "abc"])
def test_sub_mode_garbled_edges_rejected(edges):
    grid = central_grid(SLOW.f_sig)
    with pytest.raises(ValueError):
        score_edges(edges, SLOW, grid, np.sin(grid), reset="sub")


def sub_edges_after_excess(mode, phase, excess):
    """Edges of the ideal clocked SUB modulator that starts `excess` packets
    above VTH: a packet at each edge whose integral holds one more."""
    lagged = Tone(PEDESTAL, AMP, mode.f_sig, phase - 2 * np.pi * mode.f_sig * mode.tau_g)
    x, theta, grid = setup(mode, phase)
    edges, taken = [], 0
    for k in range(int(round(2 / (mode.f_sig * mode.T))) + 1):
        if lagged.primitive(k * mode.T) - lagged.primitive(0.0) + excess * theta >= (taken + 1) * theta:
            edges.append(k)
            taken += 1
    return np.array(edges), x(grid), grid


@pytest.mark.parametrize("mode", [SLOW, FAST], ids=["slow", "fast"])
def test_sub_mode_start_burst_is_dropped(mode):
    k, ref, grid = sub_edges_after_excess(mode, 0.0, 4.5)
    assert list(k[:4]) == [0, 1, 2, 3]
    k0, _, _ = sub_edges_after_excess(mode, 0.0, 0.0)
    assert list(k0) == list(if_clocked_sub(
        Tone(PEDESTAL, AMP, mode.f_sig, -2 * np.pi * mode.f_sig * mode.tau_g),
        setup(mode)[1], mode.T, 2 / mode.f_sig))
    # 47.3 / 44.0 dB; with the burst's windows kept, 23.2 / 22.5 dB
    assert score_edges(k, mode, grid, ref, reset="sub") >= 40


def test_unknown_reset_mode_rejected():
    k, ref, grid = sub_edges(SLOW, 0.0)
    with pytest.raises(ValueError, match="reset mode"):
        score_edges(k, SLOW, grid, ref, reset="SUB")


def test_modes_scale_by_ten():
    assert FAST.T == pytest.approx(SLOW.T / 10)
    # tau_r is each mode's measured delay: within 0.05 T to 0.15 T (R1)
    for m in (SLOW, FAST):
        assert 0.05 * m.T <= m.tau_r <= 0.15 * m.T
    assert FAST.f_sig == pytest.approx(10 * SLOW.f_sig) and FAST.band == pytest.approx(10 * SLOW.band)
    for m in (SLOW, FAST):
        assert m.f_sig < m.band < 1.25 * m.f_sig
        assert m.cycles_per_period == pytest.approx(500)


# ---------------------------------------------------------------- scores

def test_ser_db_known_value():
    t = np.linspace(0, 1, 1001)
    ref = 0.3 + np.sin(2 * np.pi * t)
    assert ser_db(ref, 0.3 + 0.9 * np.sin(2 * np.pi * t)) == pytest.approx(20.0, abs=1e-9)
    # an offset of the mean counts as error without a fit
    assert ser_db(ref, ref + 0.1) == pytest.approx(10 * np.log10(0.5 / 0.01), abs=0.01)


def test_ser_fit_db_known_value():
    t = np.linspace(0, 1, 100001)[:-1]
    ref = np.sin(2 * np.pi * t)
    est = 5 * (np.sin(2 * np.pi * t) + 0.1 * np.cos(2 * np.pi * t)) - 2
    # residual of the best fit: 1 - rho^2 with rho^2 = 1 / 1.01, SER = 10 log10 101
    assert ser_fit_db(ref, est) == pytest.approx(10 * np.log10(101), abs=1e-6)
    assert ser_fit_db(ref, 3 * ref + 1) > 200


def test_scores_reject_bad_input():
    with pytest.raises(ValueError):
        ser_db(np.ones(10), np.ones(10))          # no signal
    with pytest.raises(ValueError):
        ser_db(np.arange(10.0), np.arange(9.0))   # unequal
    with pytest.raises(ValueError):
        ser_fit_db(np.arange(10.0), np.full(10, np.nan))


def test_central_grid():
    g = central_grid(20.0)
    assert g[0] == pytest.approx(0.025) and g[-1] == pytest.approx(0.075)
    assert np.allclose(np.diff(g), np.diff(g)[0])
