"""The sink's packets on the runt bench's edges (recon/runt.py) and the runt
post script, on self-made edge tables."""

import os

import numpy as np
import pytest

import make_cases
from recon.runt import PACKET_CHARGE, packet_figures, sink_packets
from test_posts import CASES, run


def figures(cols):
    return packet_figures(cols["spike"], cols["charge"], cols["charge_full"], cols["supply"])


def holds(cols):
    return np.flatnonzero(cols["spike"] < 0.5 * cols["supply"])


# ---------------------------------------------------------------- packet figures


def test_clean_bisection():
    cols = make_cases.runt_edges()
    fig = figures(cols)
    assert fig["edges"] == make_cases.RUNT_EDGES
    assert fig["packets_without_spike"] == 0 and fig["spikes_without_packet"] == 0
    assert fig["q_packet_pc"] == pytest.approx(4.4)
    assert fig["partial_packet_pct"] == pytest.approx(100 * make_cases.RUNT_LEAK / make_cases.RUNT_Q_P)


def test_packet_threshold_is_one_percent_of_the_nominal_packet():
    assert PACKET_CHARGE == pytest.approx(44e-15)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["larger-last", "larger-first"])
def test_partial_packet_is_the_largest_against_q_p(order):
    # two holds draw 22 fC and 88 fC (0.5% and 2% of 4.4 pC), in both orders
    cols = make_cases.runt_edges()
    i, j = holds(cols)[:2]
    charges = (22e-15, 88e-15)
    cols = make_cases.runt_edges(partial={i: charges[order[0]], j: charges[order[1]]})
    fig = figures(cols)
    assert fig["partial_packet_pct"] == pytest.approx(2.0)
    assert fig["packets_without_spike"] == 1          # 88 fC only: 22 fC is below the threshold


def test_q_p_is_the_largest_whole_packet():
    # a packet of half the charge on one spike: Q_p stays 4.4 pC, and 44 fC is 1%
    cols = make_cases.runt_edges()
    spikes = np.flatnonzero(cols["spike"] > 0.9)
    cols["charge_full"][spikes[0]] = 2.2e-12
    cols["charge"][holds(cols)[0]] = 44.1e-15
    fig = figures(cols)
    assert fig["q_packet_pc"] == pytest.approx(4.4)
    assert fig["partial_packet_pct"] == pytest.approx(1.0023, rel=1e-3)


def test_spike_without_packet():
    cols = make_cases.runt_edges()
    spikes = np.flatnonzero(cols["spike"] > 0.9)
    cols = make_cases.runt_edges(partial={spikes[1]: 1e-16})
    fig = figures(cols)
    assert fig["spikes_without_packet"] == 1 and fig["packets_without_spike"] == 0


def test_sink_that_never_runs_fails():
    cols = make_cases.runt_edges(spike_charge=0.0)
    with pytest.raises(ValueError, match="not a packet"):
        figures(cols)


def test_reversed_ammeter_fails():
    cols = make_cases.runt_edges()
    for name in ("charge", "charge_full"):
        cols[name] = -cols[name]
    with pytest.raises(ValueError, match="not a packet"):
        figures(cols)


def test_needs_a_spike_and_a_hold():
    cols = make_cases.runt_edges(trip=-5e-3)           # every edge fires
    with pytest.raises(ValueError, match="without a spike"):
        figures(cols)
    cols = make_cases.runt_edges(trip=5e-3)            # none fires
    with pytest.raises(ValueError, match="no captured spike"):
        figures(cols)


def test_sink_packets_in_the_basic_mode():
    cols = make_cases.runt_edges(sub=False)
    assert sink_packets(cols["charge"]) == 0
    cols = make_cases.runt_edges(sub=False, partial={3: 1e-13, 9: 5e-14, 12: 4e-14})
    assert sink_packets(cols["charge"]) == 2
    with pytest.raises(ValueError):
        sink_packets([])


# ---------------------------------------------------------------- post script


def write(tmp_path, cols):
    make_cases.write_wrdata(str(tmp_path / "runt_edges.dat"), cols)


def test_post_sub_mode(tmp_path):
    cols = make_cases.runt_edges()
    cols = make_cases.runt_edges(partial={holds(cols)[-1]: 88e-15})
    write(tmp_path, cols)
    rc, fig, err = run("runt_post.py", tmp_path)
    assert rc == 0, err
    assert fig == {"packets_without_spike": 1, "spikes_without_packet": 0,
                   "partial_packet_pct": 2.0, "q_packet_pc": 4.4}


def test_post_basic_mode(tmp_path):
    write(tmp_path, make_cases.runt_edges(sub=False))
    rc, fig, err = run("runt_post.py", tmp_path)
    assert rc == 0, err
    assert fig == {"sink_packets": 0}


def test_post_sub_level_changing_fails(tmp_path):
    cols = make_cases.runt_edges()
    cols["sub_level"][5] = 0.0
    write(tmp_path, cols)
    rc, fig, err = run("runt_post.py", tmp_path)
    assert rc != 0 and not fig and "SUB" in err


def test_post_missing_column_fails(tmp_path):
    cols = make_cases.runt_edges()
    del cols["charge_full"]
    write(tmp_path, cols)
    rc, fig, err = run("runt_post.py", tmp_path)
    assert rc != 0 and not fig and "charge_full" in err


def test_post_missing_file_fails(tmp_path):
    rc, fig, err = run("runt_post.py", tmp_path)
    assert rc != 0 and not fig and "no such file" in err


def test_post_garbled_file_fails():
    rc, fig, err = run("runt_post.py", os.path.join(CASES, "runt_garbled"))
    assert rc != 0 and not fig and "not a number" in err


def test_post_without_run_dir_fails():
    rc, fig, _ = run("runt_post.py", None, env_dir=False)
    assert rc != 0 and not fig


def test_cases_follow_the_bench():
    import re

    from test_posts import ROOT
    with open(os.path.join(ROOT, "benches", "runt.sp")) as fh:
        deck = fh.read()
    assert int(re.search(r"^let nedge = (\d+)$", deck, re.M).group(1)) == make_cases.RUNT_EDGES
    header = re.search(r"^  wrdata runt_edges.dat (.+)$", deck, re.M).group(1).split()
    assert ["edge"] + header == list(make_cases.runt_edges())
