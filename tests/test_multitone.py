"""The multi-tone record: its tones, the scoring against their sum on the
ideal modulators of known answer in both reset modes, the transistor bench's
deck, and the `make multitone` script's reading of signoff's output."""

import importlib.util
import math
import os
import re

import numpy as np
import pytest

import make_cases
from recon import FAST, SLOW, reconstruct, ser_db, windows_from_times, if_unclocked
from recon.multitone import PEAK, TONES, MultiTone, check_tones, score_tones, tones_for

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


# ---------------------------------------------------------------- the tones


def test_tones_as_stated():
    t = tones_for(SLOW)
    assert [a for a, _ in t] == [0.050, 0.030, 0.020]
    assert [f for _, f in t] == pytest.approx([20.0, 14.142136, 8.284271])
    assert [f for _, f in tones_for(FAST)] == pytest.approx([200.0, 141.42136, 82.84271])
    assert sum(a for a, _ in TONES) == pytest.approx(PEAK)


def test_multitone_primitive_and_minimum():
    x = MultiTone(0.2, ((0.05, 20.0), (0.03, 14.0)))
    t = np.linspace(0.0, 0.1, 2001)
    h = 1e-7
    assert (x.primitive(t + h) - x.primitive(t - h)) / (2 * h) == pytest.approx(x(t), abs=1e-6)
    assert x.minimum == pytest.approx(0.12)
    assert x(0.0125) == pytest.approx(0.2 + 0.05 + 0.03 * math.sin(2 * math.pi * 14.0 * 0.0125))


@pytest.mark.parametrize("tones", [
    [(0.05, 20.0), (0.03, 21.5)],              # above the band of 21 Hz
    [(0.06, 20.0), (0.05, 14.0)],              # peaks sum above 100 mV
    [(0.05, 20.0), (0.0, 14.0)],               # no amplitude
    [(0.05, 20.0), (0.03, -14.0)],             # negative frequency
    [(0.03, 14.0), (0.05, 20.0)],              # fundamental not first
    [(0.05, 20.0), (0.03, 20.0)],              # two at one frequency
    [(0.05, "x")],                             # garbled
    [(0.05,)],                                 # no frequency
    [],                                        # none
    [(0.05, float("nan"))],
])
def test_bad_tones_fail(tones):
    with pytest.raises(ValueError):
        check_tones(tones, SLOW.band)


def test_deck_drives_the_same_tones():
    # each side carries half of each tone, the N side with the opposite sign
    with open(os.path.join(ROOT, "benches", "multitone.sp")) as f:
        deck = f.read()
    found = {}
    for side, amp, ratio in re.findall(r"^Vs([pn])\d \S+ \S+ SIN\(\S+ (-?[\d.]+) \{fsig(?:\*([\d.]+))?\}\)$",
                                       deck, flags=re.MULTILINE):
        found.setdefault(float(ratio or 1.0), {})[side] = float(amp)
    assert sorted(found) == pytest.approx(sorted(r for _, r in TONES), abs=1e-8)
    for a, r in TONES:
        key = min(found, key=lambda x: abs(x - r))
        assert found[key]["p"] - found[key]["n"] == pytest.approx(a)


# ---------------------------------------------------------------- known answers


def test_unclocked_modulator_rebuilds_the_tones():
    # exact spike times and theta: the sinc basis holds the three tones
    mode = SLOW
    x = MultiTone(0.22, tones_for(mode))
    theta = 15e-12 * 0.3 / 10e-9
    t = if_unclocked(x, theta, 0.0, 4 / mode.f_sig)
    start, end = windows_from_times(t, 0.0)
    est = reconstruct(start, end, x.window_integrals(start, end), mode.band)
    grid = np.linspace(1 / mode.f_sig, 3 / mode.f_sig, 4001)
    assert ser_db(x(grid), est(grid)) > 50


@pytest.mark.parametrize("fast", [False, True], ids=["slow", "fast"])
def test_sub_gain_on_the_tones(fast):
    # ideal clocked modulators, 16 periods scored on the central 14:
    # basic 32.7 / 33.6 dB, SUB 46.8 dB (slow / fast), worked out once
    kb, mode = make_cases.multitone_edges(fast, sub=False)
    ks, _ = make_cases.multitone_edges(fast, sub=True)
    tones = tones_for(mode)
    basic = score_tones(kb, mode, tones, 16, 14, "basic")
    sub = score_tones(ks, mode, tones, 16, 14, "sub")
    assert 29 < basic < 37
    assert 42 < sub < 51
    assert sub - basic > 8


def test_windows_of_the_other_mode_score_worse():
    # SUB spikes scored with the basic windows lose the packet's balance
    ks, mode = make_cases.multitone_edges(sub=True)
    tones = tones_for(mode)
    assert score_tones(ks, mode, tones, 16, 14, "basic") < score_tones(ks, mode, tones, 16, 14, "sub") - 10


@pytest.mark.parametrize("change", ["swap", "sign", "shift"])
def test_score_sees_the_wrong_reference(change):
    # the fit takes gain and offset only: swapped amplitudes, one tone's sign
    # or a shift by a quarter of the fundamental must score badly
    ks, mode = make_cases.multitone_edges(sub=True)
    tones = list(tones_for(mode))
    right = score_tones(ks, mode, tones, 16, 14, "sub")
    if change == "swap":
        tones = [(tones[2][0], tones[0][1]), tones[1], (tones[0][0], tones[2][1])]
        wrong = score_tones(ks, mode, tones, 16, 14, "sub")
    elif change == "sign":
        from recon import score_edges, scored_grid
        grid = scored_grid(mode.f_sig, 16, 14)
        ref = MultiTone(0.0, tuple(tones[:2]))(grid) - MultiTone(0.0, (tones[2],))(grid)
        wrong = score_edges(ks, mode, grid, ref, reset="sub")
    else:
        wrong = score_tones(ks + int(round(0.25 / mode.f_sig / mode.T)), mode, tones, 16, 14, "sub")
    assert right > 40
    assert wrong < right - 12


@pytest.mark.parametrize("bad", ["empty", "garbled", "unknown_mode", "few"])
def test_score_refuses_bad_input(bad):
    ks, mode = make_cases.multitone_edges(sub=True)
    tones = tones_for(mode)
    with pytest.raises(ValueError):
        if bad == "empty":
            score_tones([], mode, tones, 16, 14, "sub")
        elif bad == "garbled":
            score_tones(["x", 3, 5], mode, tones, 16, 14, "sub")
        elif bad == "unknown_mode":
            score_tones(ks, mode, tones, 16, 14, "reset")
        else:
            score_tones(ks, mode, tones, 16, 17, "sub")


# ---------------------------------------------------------------- make multitone


def load_script():
    path = os.path.join(ROOT, "scripts", "multitone.py")
    spec = importlib.util.spec_from_file_location("multitone_script", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


mt = load_script()
OUT = ("row ser_typical_slow ...\n"
       "multitone tt fast=0.0 sub=1.0: spikes_per_period=31, power_nw=32.1, bad_decisions=0, ser_db=43.5\n")


def test_script_reads_the_bench_line():
    f = mt.bench_figures(OUT)
    assert f["ser_db"] == 43.5 and f["spikes_per_period"] == 31 and f["bad_decisions"] == 0


@pytest.mark.parametrize("bad", [
    "",                                                          # nothing printed
    OUT + OUT.splitlines()[1] + "\n",                            # twice
    OUT.replace("ser_db=43.5", "ser_db=4x.5"),                   # garbled
    OUT.replace(", ser_db=43.5", ""),                            # no SER
    OUT.replace("ser_db=43.5", "ser_db=nan"),
])
def test_script_refuses_bad_output(bad):
    with pytest.raises(ValueError):
        mt.bench_figures(bad)


# ---------------------------------------------------------------- packets of a SUB record


@pytest.mark.parametrize("fast", [False, True], ids=["slow", "fast"])
def test_packets_known_answer(fast):
    # the ideal SUB record's sink removes exactly SWING (0.3 V) in each
    # FIRE cycle while the input keeps integrating
    cols, truth = make_cases.main_record(fast=fast, sub=True)
    got = mt.packets(cols["time"], cols["fire"], cols["vint"], 1.8, truth["mode"].T)
    assert got.size >= 30
    assert got == pytest.approx(make_cases.SWING, rel=0.01)


def test_packets_follow_the_swing():
    # VINT's excursions doubled: packets of twice the size, not the same
    cols, truth = make_cases.main_record(sub=True)
    vint = make_cases.VRST + 2 * (cols["vint"] - make_cases.VRST)
    got = mt.packets(cols["time"], cols["fire"], vint, 1.8, truth["mode"].T)
    assert got == pytest.approx(2 * make_cases.SWING, rel=0.01)


def test_packets_leave_out_a_burst():
    # FIRE held over three cycles is a burst, not a packet
    cols, truth = make_cases.main_record(sub=True)
    T, t = truth["mode"].T, cols["time"]
    fire = cols["fire"].copy()
    k0 = truth["k"][3]
    fire[(t > k0 * T) & (t < (k0 + 3) * T)] = 1.8
    plain = mt.packets(t, cols["fire"], cols["vint"], 1.8, T)
    assert mt.packets(t, fire, cols["vint"], 1.8, T).size == plain.size - 1


@pytest.mark.parametrize("bad", ["no_fire", "short", "garbled"])
def test_packets_refuse_bad_records(bad):
    cols, truth = make_cases.main_record(sub=True)
    t, fire, vint = cols["time"], cols["fire"], cols["vint"]
    with pytest.raises(ValueError):
        if bad == "no_fire":
            mt.packets(t, np.zeros_like(fire), vint, 1.8, truth["mode"].T)
        elif bad == "short":
            mt.packets(t, fire, vint[:-5], 1.8, truth["mode"].T)
        else:
            mt.packets(t, fire, np.where(t > 0.01, np.nan, vint), 1.8, truth["mode"].T)


def test_packets_read_from_a_run_folder(tmp_path):
    cols, _ = make_cases.main_record(sub=True)
    make_cases.write_wrdata(str(tmp_path / "spec" / "multitone" / "tt_fast_0.0_sub_1.0" / "main.dat"), cols)
    assert mt.record_packets(str(tmp_path)) == pytest.approx(make_cases.SWING, rel=0.01)
    with pytest.raises(ValueError):
        mt.record_packets(str(tmp_path / "none"))
