"""Measurements against signals with known answers, and garbled inputs."""

import numpy as np
import pytest

from make_cases import write_wrdata
from recon.measure import (gm0, gm_at, gm_dev_pct, hd3_dbc, offset_mv, power_nw, read_wrdata,
                           spike_indices)

# ---------------------------------------------------------------- wrdata


def test_read_wrdata(tmp_path):
    path = tmp_path / "a.dat"
    write_wrdata(str(path), {"time": [0.0, 1e-6, 3e-6], "clk": [0.0, 1.8, 0.9], "v(b)": [1, 2, 3]})
    d = read_wrdata(str(path), ["clk", "time"])   # the scale is the first column
    assert list(d) == ["clk", "time"]
    np.testing.assert_array_equal(d["clk"], [0.0, 1.8, 0.9])
    np.testing.assert_array_equal(d["time"], [0.0, 1e-6, 3e-6])


GOOD_HEAD = " time            clk             "
BAD_FILES = {
    "empty": [],
    "header-only": [GOOD_HEAD],
    "one-row": [GOOD_HEAD, " 0.0 1.0"],
    "no-header": [" 0.0 1.0", " 1.0 1.0", " 2.0 1.0"],
    "missing-column": [" time clk2", " 0.0 1.0", " 1.0 1.0"],
    "not-a-number": [GOOD_HEAD, " 0.0 1.0", " 1.0 x1.0", " 2.0 1.0"],
    "nan": [GOOD_HEAD, " 0.0 1.0", " 1.0 nan", " 2.0 1.0"],
    "short-row": [GOOD_HEAD, " 0.0 1.0", " 1.0", " 2.0 1.0"],
    "long-row": [GOOD_HEAD, " 0.0 1.0", " 1.0 1.0 5.0", " 2.0 1.0"],
    "time-repeats": [GOOD_HEAD, " 0.0 1.0", " 1.0 1.0", " 1.0 1.0"],
    "time-falls": [GOOD_HEAD, " 0.0 1.0", " 2.0 1.0", " 1.0 1.0"],
    "repeated-name": [" time clk clk", " 0.0 1.0 1.0", " 1.0 1.0 1.0"],
}


@pytest.mark.parametrize("lines", BAD_FILES.values(), ids=BAD_FILES.keys())
def test_read_wrdata_rejects(tmp_path, lines):
    path = tmp_path / "bad.dat"
    path.write_text("".join(line + "\n" for line in lines))
    with pytest.raises(ValueError):
        read_wrdata(str(path), ["time", "clk"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_wrdata(str(tmp_path / "none.dat"), ["time"])


# ---------------------------------------------------------------- spikes

def clock_record(T, n_cyc, spikes, vsup=1.8, high=None, shift=0.0, rise=2e-9, delay=50e-9):
    """Clock rising at k T + shift, falling half a cycle later; SPIKE high
    from delay after edge k to delay after edge k + 1 for each k in spikes."""
    high = vsup if high is None else high
    t, clk, spk = [], [], []
    on = set(spikes)
    for n in range(n_cyc):
        e = n * T + shift
        was, now = (n - 1) in on, n in on
        for tt, c, s in [(e, 0, was), (e + rise, vsup, was), (e + delay, vsup, was),
                         (e + delay + rise, vsup, now), (e + T / 2, vsup, now),
                         (e + T / 2 + rise, 0, now)]:
            t.append(tt)
            clk.append(c)
            spk.append(high if s else 0.0)
    return np.array(t), np.array(clk), np.array(spk)


@pytest.mark.parametrize("T", [100e-6, 10e-6])
def test_spike_indices_exact(T):
    spikes = [3, 4, 17, 40, 41, 58]
    t, clk, spk = clock_record(T, 60, spikes)
    assert spike_indices(t, clk, spk, 1.8, T).tolist() == spikes


def test_spike_indices_thresholds_at_half_supply_per_sample():
    T = 100e-6
    t, clk, spk = clock_record(T, 20, [5, 9], vsup=1.62, high=0.9)
    vsup = np.full(t.shape, 1.62)
    assert spike_indices(t, clk, spk, vsup, T).tolist() == [5, 9]    # 0.9 V > 0.81 V
    t, clk, spk = clock_record(T, 20, [5, 9], vsup=1.98, high=0.95)
    assert spike_indices(t, clk, spk, 1.98, T).tolist() == []        # 0.95 V < 0.99 V


def test_spike_indices_rejects_wrong_clock():
    T = 100e-6
    t, clk, spk = clock_record(T, 20, [5])
    with pytest.raises(ValueError, match="period"):
        spike_indices(t, clk, spk, 1.8, 1.02 * T)                    # 2% off
    with pytest.raises(ValueError, match="no falling"):
        spike_indices(t, np.zeros_like(t), spk, 1.8, T)
    t2, clk2, spk2 = clock_record(T, 20, [5], shift=T / 2)          # rises at k T + T/2
    with pytest.raises(ValueError, match="mid-cycle"):
        spike_indices(t2, clk2, spk2, 1.8, T)


@pytest.mark.parametrize("where", ["first", "last"])
def test_spike_indices_rejects_one_bad_period(where):
    T = 100e-6
    t, clk, spk = clock_record(T, 20, [5])
    # move one falling edge by 2% of T, at the start or at the end
    fall = np.flatnonzero(np.diff(clk) < 0)
    i = fall[0] if where == "first" else fall[-1]
    t = t.copy()
    t[i:i + 2] += 0.02 * T * (1 if where == "first" else -1)
    with pytest.raises(ValueError, match="period"):
        spike_indices(t, clk, spk, 1.8, T)


def test_spike_indices_rejects_garbled():
    with pytest.raises(ValueError):
        spike_indices([0.0], [0.0], [0.0], 1.8, 1e-4)
    with pytest.raises(ValueError):
        spike_indices([0.0, 2e-4, 1e-4], [1.8, 0.0, 1.8], [0, 0, 0], 1.8, 1e-4)
    with pytest.raises(ValueError):
        spike_indices([0.0, 1e-4, 2e-4], [1.8, np.nan, 1.8], [0, 0, 0], 1.8, 1e-4)


# ---------------------------------------------------------------- power

def test_power_constant():
    t = np.linspace(0, 1e-3, 11)
    assert power_nw(t, np.full(11, -10e-9), 1.8, 0.0, 1e-3) == pytest.approx(18.0, rel=1e-12)


def test_power_time_weighted_on_uneven_grid():
    # isup ramps from -10 nA to -30 nA over 1 s on a grid dense at the end;
    # mean over [0.25, 0.75] is -20 nA (a mean of samples would give about -26 nA)
    t = np.sqrt(np.linspace(0, 1, 2001))
    isup = -10e-9 - 20e-9 * t
    vsup = np.full(t.shape, 1.5)
    assert power_nw(t, isup, vsup, 0.25, 0.75) == pytest.approx(30.0, rel=1e-9)


def test_power_window_edges_interpolated():
    # 0 nA until 0.5 s, 100 nA after; window [0.4, 0.9] holds 0.4 s of it
    t = np.array([0.0, 0.5, 0.5 + 1e-9, 1.0])
    isup = np.array([0.0, 0.0, -100e-9, -100e-9])
    assert power_nw(t, isup, 1.0, 0.4, 0.9) == pytest.approx(80.0, rel=1e-6)


def test_power_rejects():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError, match="not covered"):
        power_nw(t, np.full(11, -1e-9), 1.8, 0.5, 1.5)
    with pytest.raises(ValueError, match="not covered"):
        power_nw(t, np.full(11, -1e-9), 1.8, 0.5, 0.5)
    with pytest.raises(ValueError, match="not positive"):
        power_nw(t, np.full(11, +1e-9), 1.8, 0.0, 1.0)      # sign: source sinks
    with pytest.raises(ValueError):
        power_nw(t[::-1], np.full(11, -1e-9), 1.8, 0.0, 1.0)


# ---------------------------------------------------------------- OTA

G = 10e-9
V = np.linspace(-0.2, 0.2, 401)


def cubic(a=0.8, c=0.0, vos=0.0, g=G):
    u = V - vos
    return g * (u + c * u ** 2 - a * u ** 3)


def test_gm_of_a_cubic():
    # gm = g (1 - 3 a v^2)
    i = cubic(a=0.8)
    assert gm0(V, i) == pytest.approx(G, rel=1e-9)
    np.testing.assert_allclose(gm_at(V, i, [-0.15, 0.1]), G * (1 - 2.4 * np.array([0.0225, 0.01])),
                               rtol=1e-9)
    assert gm_dev_pct(V, i, 0.15) == pytest.approx(100 * 2.4 * 0.0225, rel=1e-7)   # 5.4%
    assert gm_dev_pct(V, i, 0.165) == pytest.approx(100 * 2.4 * 0.165 ** 2, rel=1e-7)


@pytest.mark.parametrize("c", [0.4, -0.4], ids=["worst-at-minus", "worst-at-plus"])
def test_gm_dev_picks_the_worst_side(c):
    # gm / g - 1 = 2 c v - 3 a v^2: worst at v = -0.15 sign(c), where it is
    # -(0.3 |c| + 3 a 0.0225); the other side gives 0.3 |c| - 3 a 0.0225
    a = 0.5
    i = cubic(a=a, c=c)
    worst = 100 * (0.3 * abs(c) + 3 * a * 0.0225)
    assert gm_dev_pct(V, i, 0.15) == pytest.approx(worst, rel=1e-7)
    assert gm_dev_pct(V, i, 0.15) > 1.5 * 100 * abs(0.3 * abs(c) - 3 * a * 0.0225)


def test_hd3_of_a_cubic():
    # v = A sin: v^3 = A^3 (3 sin - sin 3) / 4
    a, amp = 0.8, 0.1
    expected = 20 * np.log10((a * amp ** 3 / 4) / (amp - 3 * a * amp ** 3 / 4))
    assert hd3_dbc(V, cubic(a=a), amp) == pytest.approx(expected, abs=1e-6)       # -52 dBc
    doubled = 20 * np.log10((2 * a * amp ** 3 / 4) / (amp - 6 * a * amp ** 3 / 4))
    assert hd3_dbc(V, cubic(a=2 * a), amp) == pytest.approx(doubled, abs=1e-6)     # 6.07 dB up
    assert hd3_dbc(V, cubic(a=a), 0.05) == pytest.approx(
        20 * np.log10((a * 0.05 ** 2 / 4) / (1 - 3 * a * 0.05 ** 2 / 4)), abs=1e-6)


def test_hd3_ignores_even_order():
    a, amp = 0.8, 0.1
    expected = 20 * np.log10((a * amp ** 3 / 4) / (amp - 3 * a * amp ** 3 / 4))
    assert hd3_dbc(V, cubic(a=a, c=0.5), amp) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("vos", [3e-3, -4.5e-3])
def test_offset_signed(vos):
    assert offset_mv(V, cubic(a=0.8, vos=vos)) == pytest.approx(1e3 * vos, abs=1e-6)


@pytest.mark.parametrize("vos", [4e-3, -4e-3])
def test_offset_takes_the_crossing_nearest_zero(vos):
    # a = 30 adds crossings at vos +- 183 mV, inside the sweep
    assert offset_mv(V, cubic(a=30.0, vos=vos)) == pytest.approx(1e3 * vos, abs=1e-6)


def test_ota_rejects():
    i = cubic()
    with pytest.raises(ValueError, match="cover"):
        gm_dev_pct(V[60:], i[60:], 0.15)               # starts at -0.14 V
    with pytest.raises(ValueError, match="cover"):
        hd3_dbc(V[:-120], i[:-120], 0.1)               # ends at 0.08 V
    with pytest.raises(ValueError, match="sign"):
        gm0(V, -i)
    with pytest.raises(ValueError, match="cross"):
        offset_mv(V, i + 5e-9)
    with pytest.raises(ValueError):
        gm0(V[::-1], i[::-1])
    with pytest.raises(ValueError):
        gm0(V[::10], i[::10])                           # 10 mV steps
    with pytest.raises(ValueError):
        hd3_dbc(V, np.where(V > 0.1, np.nan, i), 0.1)
