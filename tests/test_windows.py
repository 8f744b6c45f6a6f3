"""Windows from spikes, and the rejection of spike lists that are not."""

import numpy as np
import pytest

from recon import sub_windows_from_edges, windows_from_edges, windows_from_times

T, TAU_R = 100e-6, 10e-6


def test_edge_windows_by_hand():
    # k = 3, 7, 12: starts (k + 1) T + tau_r - tau_g, ends k' T - T/2 - tau_g
    start, end = windows_from_edges([3, 7, 12], T, TAU_R, tau_g=20e-6)
    np.testing.assert_allclose(start, [390e-6, 790e-6], rtol=0, atol=1e-15)
    np.testing.assert_allclose(end, [630e-6, 1130e-6], rtol=0, atol=1e-15)


def test_edge_windows_without_group_delay():
    start, end = windows_from_edges(np.array([10, 30, 45]), T, TAU_R)
    np.testing.assert_allclose(start, [1110e-6, 3110e-6], rtol=0, atol=1e-15)
    np.testing.assert_allclose(end, [2950e-6, 4450e-6], rtol=0, atol=1e-15)


def test_sub_windows_by_hand():
    # k = 3, 7, 12: k T - T/2 - tau_g to k' T - T/2 - tau_g, end to end
    start, end = sub_windows_from_edges([3, 7, 12], T, tau_g=20e-6)
    np.testing.assert_allclose(start, [230e-6, 630e-6], rtol=0, atol=1e-15)
    np.testing.assert_allclose(end, [630e-6, 1130e-6], rtol=0, atol=1e-15)


def test_sub_windows_without_group_delay():
    start, end = sub_windows_from_edges(np.array([10, 11, 45]), T)
    np.testing.assert_allclose(start, [950e-6, 1050e-6], rtol=0, atol=1e-15)
    np.testing.assert_allclose(end, [1050e-6, 4450e-6], rtol=0, atol=1e-15)


def test_sub_windows_from_the_first_crossing():
    # a start on consecutive edges (VINT far above VTH) is no crossing
    burst = sub_windows_from_edges([0, 1, 2, 3, 9, 14, 20], T)
    settled = sub_windows_from_edges([9, 14, 20], T)
    np.testing.assert_array_equal(burst, settled)
    np.testing.assert_allclose(sub_windows_from_edges([0, 6, 9, 14], T)[0], [550e-6, 850e-6], rtol=0, atol=1e-15)
    # edge 2 follows two quiet edges: a crossing, and so are the spikes after it
    np.testing.assert_allclose(sub_windows_from_edges([2, 3, 9], T)[0], [150e-6, 250e-6], rtol=0, atol=1e-15)


def test_sub_windows_need_a_crossing():
    with pytest.raises(ValueError, match="crossing"):
        sub_windows_from_edges([0, 1, 2, 3], T)
    with pytest.raises(ValueError, match="at least"):
        sub_windows_from_edges([0, 1, 2, 3, 9, 14], T)


def test_time_windows_by_hand():
    start, end = windows_from_times([1e-3, 2.5e-3, 3e-3], TAU_R)
    np.testing.assert_allclose(start, [1.01e-3, 2.51e-3], rtol=1e-12)
    np.testing.assert_allclose(end, [2.5e-3, 3e-3], rtol=1e-12)


GARBLED = [
    pytest.param([], id="empty"),
    pytest.param([1e-3], id="one"),
    pytest.param([1e-3, 2e-3], id="two"),
    pytest.param([1e-3, np.nan, 3e-3, 4e-3], id="nan"),
    pytest.param([1e-3, 2e-3, np.inf], id="inf"),
    pytest.param([1e-3, 3e-3, 2e-3, 4e-3], id="decreasing"),
    pytest.param([1e-3, 2e-3, 2e-3, 4e-3], id="repeated"),
    pytest.param(["a", "b", "c"], id="text"),
    pytest.param([[1e-3, 2e-3], [3e-3, 4e-3]], id="nested"),
    pytest.param(None, id="none"),
]


@pytest.mark.parametrize("times", GARBLED)
def test_garbled_times_rejected(times):
    with pytest.raises(ValueError):
        windows_from_times(times, TAU_R)


@pytest.mark.parametrize("edges", GARBLED + [
    pytest.param([1.5, 3.0, 6.0], id="not-integer"),
    pytest.param([3, 4, 9], id="negative-window"),  # (k+1) T + tau_r > k' T - T/2
])
def test_garbled_edges_rejected(edges):
    with pytest.raises(ValueError):
        windows_from_edges(edges, T, TAU_R)


@pytest.mark.parametrize("edges", GARBLED + [pytest.param([1.5, 3.0, 6.0], id="not-integer")])
def test_garbled_edges_rejected_in_sub_mode(edges):
    with pytest.raises(ValueError):
        sub_windows_from_edges(edges, T)


def test_window_shorter_than_zero_rejected():
    # tau_r longer than the gap between two spikes
    with pytest.raises(ValueError, match="window 1"):
        windows_from_times([1e-3, 2e-3, 2.005e-3], TAU_R)


def test_bad_constants_rejected():
    with pytest.raises(ValueError):
        windows_from_edges([3, 7, 12], 0.0, TAU_R)
    with pytest.raises(ValueError):
        windows_from_edges([3, 7, 12], T, -1e-6)
    with pytest.raises(ValueError):
        windows_from_times([1e-3, 2e-3, 3e-3], np.nan)
    with pytest.raises(ValueError):
        sub_windows_from_edges([3, 7, 12], -T)
    with pytest.raises(ValueError):
        sub_windows_from_edges([3, 7, 12], T, np.inf)
