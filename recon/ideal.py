"""Ideal integrate-and-fire modulators, integrated exactly.

The input is given by its primitive F (F' = x) and a positive lower bound
x_min, so that each crossing, integral_s^t x = F(t) - F(s) = theta, is
bracketed in [s, s + 1.01 theta / x_min] and found by root search to rounding.
"""

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Tone:
    """x(t) = pedestal + amp sin(2 pi f t + phase)."""

    pedestal: float
    amp: float
    f: float
    phase: float = 0.0

    def __call__(self, t):
        return self.pedestal + self.amp * np.sin(2 * np.pi * self.f * np.asarray(t) + self.phase)

    def primitive(self, t):
        # F(t) = pedestal t - amp / (2 pi f) cos(2 pi f t + phase)
        w = 2 * np.pi * self.f
        return self.pedestal * np.asarray(t) - self.amp / w * np.cos(w * np.asarray(t) + self.phase)

    @property
    def minimum(self):
        return self.pedestal - abs(self.amp)

    def window_integrals(self, start, end):
        """integral of x over each window [start_i, end_i]."""
        return self.primitive(np.asarray(end)) - self.primitive(np.asarray(start))


def _check(signal, theta, t_end, T=None):
    if not signal.minimum > 0:
        raise ValueError("the input must stay above zero (add a pedestal)")
    if not (theta > 0 and np.isfinite(theta)):
        raise ValueError(f"theta {theta!r} is not positive")
    if not np.isfinite(t_end):
        raise ValueError("t_end not finite")
    if T is not None and not T > 0:
        raise ValueError(f"clock period {T!r} is not positive")


def _crossing(signal, theta, s):
    """First t > s with F(t) - F(s) = theta."""
    from scipy.optimize import brentq  # here: the post scripts need none of it

    f0 = signal.primitive(s)
    hi = s + 1.01 * theta / signal.minimum  # past the root, also for a constant x
    return brentq(lambda t: signal.primitive(t) - f0 - theta, s, hi, xtol=1e-15, rtol=1e-15, maxiter=200)


def if_unclocked(signal, theta, tau_r, t_end, t_start=0.0):
    """Spike times of an unclocked IF: integrate from t_start, fire at the
    crossing, start again tau_r after it; spikes up to t_end."""
    _check(signal, theta, t_end)
    times = []
    s = t_start
    while True:
        t = _crossing(signal, theta, s)
        if t > t_end:
            return np.array(times)
        times.append(t)
        s = t + tau_r


def if_clocked(signal, theta, T, tau_r, t_end, t_start=0.0):
    """Edge indices k of a clocked IF with this architecture's dead time.

    The crossing at t_c is seen at the next rising edge k = ceil(t_c / T);
    the integrator is held from t_c (later charge is lost) until
    (k + 1) T + tau_r, where integration starts again.  Spikes whose edge
    lies up to t_end.
    """
    _check(signal, theta, t_end, T)
    edges = []
    s = t_start
    while True:
        k = int(np.ceil(_crossing(signal, theta, s) / T))
        if k * T > t_end:
            return np.array(edges, dtype=int)
        edges.append(k)
        s = (k + 1) * T + tau_r


def if_clocked_sub(signal, theta, T, t_end, t_start=0.0):
    """Edge indices k of a clocked IF that subtracts a packet of theta after
    each firing edge instead of resetting (SUB pin high).

    Integration never stops, so the m-th crossing of the integral from
    t_start is at m theta, and edge k fires when the integral up to k T
    holds a packet more than those already taken.  A packet is taken at most
    once a cycle: a crossing already passed fires at the next edge.  The
    packet is taken whole at its edge, not at the sink's constant rate over
    the cycle, because the comparator only looks at edges and by the next
    one the sink has removed all of it, so the edges are the same.
    Spikes whose edge lies up to t_end.
    """
    _check(signal, theta, t_end, T)
    edges = []
    crossing = t_start
    while True:
        crossing = _crossing(signal, theta, crossing)
        k = int(np.ceil(crossing / T))
        if edges:
            k = max(k, edges[-1] + 1)
        if k * T > t_end:
            return np.array(edges, dtype=int)
        edges.append(k)
