"""Ideal integrate-and-fire models against answers by hand."""

import numpy as np
import pytest

from recon import Tone, if_clocked, if_clocked_sub, if_unclocked


def test_unclocked_constant_input():
    # x = 2: each crossing theta / 2 = 3 ms after the start; starts tau_r later
    x = Tone(2.0, 0.0, 20.0)
    t = if_unclocked(x, 6e-3, 0.5e-3, t_end=12e-3)
    np.testing.assert_allclose(t, [3e-3, 6.5e-3, 10e-3], rtol=1e-12)


def test_clocked_constant_input():
    # T = 1 ms, tau_r = 0.1 ms, crossing 2.5 ms after each start:
    # start 0 -> cross 2.5 -> edge 3; start 4.1 -> 6.6 -> edge 7; 8.1 -> 10.6 -> 11
    x = Tone(1.0, 0.0, 20.0)
    k = if_clocked(x, 2.5e-3, 1e-3, 0.1e-3, t_end=11e-3)
    assert k.tolist() == [3, 7, 11]
    assert if_clocked(x, 2.5e-3, 1e-3, 0.1e-3, t_end=10.9e-3).tolist() == [3, 7]


def test_unclocked_windows_hold_theta():
    x = Tone(0.22, 0.1, 20.0, 0.7)
    theta, tau_r = 4.5e-4, 10e-6
    t = if_unclocked(x, theta, tau_r, t_end=0.1)
    assert 40 < t.size < 80
    np.testing.assert_allclose(x.window_integrals(t[:-1] + tau_r, t[1:]), theta, rtol=1e-10)
    assert x.window_integrals(0.0, t[0]) == pytest.approx(theta, rel=1e-10)


def test_clocked_crossing_in_cycle_before_edge():
    x = Tone(0.22, 0.1, 20.0, 2.1)
    theta, T, tau_r = 3e-4, 100e-6, 10e-6
    k = if_clocked(x, theta, T, tau_r, t_end=0.1)
    starts = np.concatenate([[0.0], (k[:-1] + 1) * T + tau_r])
    before = x.window_integrals(starts, (k - 1) * T)
    at_edge = x.window_integrals(starts, k * T)
    assert np.all(before < theta) and np.all(at_edge >= theta)


def test_sub_constant_input():
    # T = 1 ms, crossings every 2.4 ms with nothing lost: 2.4, 4.8, 7.2, 9.6 ms
    # -> edges 3, 5, 8, 10 (the basic mode's dead time gives 3, 7, 11)
    x = Tone(1.0, 0.0, 20.0)
    assert if_clocked_sub(x, 2.4e-3, 1e-3, t_end=11e-3).tolist() == [3, 5, 8, 10]


def test_sub_takes_one_packet_a_cycle():
    # crossings every 0.6 ms: one packet a cycle falls behind and fires at every edge
    x = Tone(1.0, 0.0, 20.0)
    assert if_clocked_sub(x, 0.6e-3, 1e-3, t_end=6e-3).tolist() == [1, 2, 3, 4, 5, 6]


def test_sub_crossing_in_cycle_before_edge():
    # the m-th crossing of m theta lies in ((k_m - 1) T, k_m T]
    x = Tone(0.22, 0.1, 20.0, 2.1)
    theta, T = 3e-4, 100e-6
    k = if_clocked_sub(x, theta, T, t_end=0.1)
    assert 60 < k.size < 80
    m = np.arange(1, k.size + 1)
    assert np.all(x.window_integrals(0.0, (k - 1) * T) < m * theta)
    assert np.all(x.window_integrals(0.0, k * T) >= m * theta)


def test_rejects_input_that_reaches_zero():
    with pytest.raises(ValueError):
        if_unclocked(Tone(0.1, 0.1, 20.0), 1e-4, 1e-5, 0.1)
    with pytest.raises(ValueError):
        if_clocked(Tone(0.22, 0.1, 20.0), 0.0, 1e-4, 1e-5, 0.1)
    with pytest.raises(ValueError):
        if_clocked_sub(Tone(0.05, 0.1, 20.0), 1e-4, 1e-4, 0.1)
    with pytest.raises(ValueError):
        if_clocked_sub(Tone(0.22, 0.1, 20.0), 1e-4, 0.0, 0.1)
