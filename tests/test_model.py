"""The real-number model and its benches: scoring of N periods, the
parameter file from block figures, the spike log, and the model in Icarus
against intervals worked out by hand."""

import os
import shutil
import subprocess

import numpy as np
import pytest

from model.fit_params import check_table, params_from_runs, printed, write_params
from model.model_bench import deck_body, read_spike_log, score
from recon import SLOW, Tone, if_clocked, scored_grid

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)


# ---------------------------------------------------------------- scoring


def test_scored_grid_spans_the_central_periods():
    g = scored_grid(20.0, 16, 14)
    assert g[0] == pytest.approx(1 / 20.0) and g[-1] == pytest.approx(15 / 20.0)
    assert g.size == 2000 * 14 + 1
    g2 = scored_grid(20.0, 2, 1)
    assert g2[0] == pytest.approx(0.5 / 20.0) and g2[-1] == pytest.approx(1.5 / 20.0)


@pytest.mark.parametrize("periods, scored", [(2, 3), (16, 0), (16, 14.5), (2.5, 1)])
def test_scored_grid_rejects_bad_counts(periods, scored):
    with pytest.raises(ValueError):
        scored_grid(20.0, periods, scored)


def _ideal_edges(periods, phase=0.0):
    # the ideal clocked IF on the main bench's input with a pedestal: about
    # 18 spikes a period in slow mode, as the modulator at typical
    x = Tone(2.42e-9, 1.06e-9 / 0.1 * 0.1, 20.0, phase)
    theta = 20.5e-12 * 0.3
    return if_clocked(x, theta, SLOW.T, SLOW.tau_r, t_end=periods / 20.0)


def test_long_record_scores_like_the_short_one():
    k16 = _ideal_edges(16)
    s16 = score(k16, SLOW, 16, 14)
    assert 30 < s16 < 60
    assert 17 <= k16.size / 16 <= 19


def test_long_record_score_sees_a_shifted_input():
    # the score's reference is the input on the grid: spikes of an input a
    # quarter period later must score badly
    k = _ideal_edges(16, phase=np.pi / 2)
    assert score(k, SLOW, 16, 14) < 3


# ---------------------------------------------------------------- parameters

FIGS = {
    "ota_dc": {"iped_na": 2.42},
    "ota_ac": {"tau_g_us": 71.2},
    "integ": {"cint_pf": 20.5},
    "comp": {"offset_mv": 0.16, "delay_ns": 3.6},
    "delay": {"tau_r_us": 9.8, "rst_delay_us": 0.71},
    "under": {"skew_mv": -27.2, "delay_ns": 18.5},
    "ota_noise": {"vn_density_nv": 250.0},
    "comp_noise": {"vn_in_uv": 120.0},
}


def _figs(**change):
    out = {b: dict(v) for b, v in FIGS.items()}
    for key, value in change.items():
        bench, name = key.split("__")
        if value is None:
            del out[bench][name]
        else:
            out[bench][name] = value
    return out


def test_parameters_in_si_units():
    p = params_from_runs(_figs(), 100e-6, 0.9, 0.6, 1.8)
    assert p["c_int"] == pytest.approx(20.5e-12)
    assert p["i_ped"] == pytest.approx(2.42e-9)
    assert p["tau_g"] == pytest.approx(71.2e-6)
    assert p["tau_r"] == pytest.approx(9.8e-6)
    assert p["t_rst_on"] == pytest.approx(0.71e-6)
    assert p["v_os_cmp"] == pytest.approx(0.16e-3)
    assert p["v_under"] == pytest.approx(-27.2e-3)
    assert p["t_spike"] == pytest.approx(3.6e-9)
    assert p["vn_ota"] == pytest.approx(250e-9)
    assert p["vn_cmp"] == pytest.approx(120e-6)
    assert p["t_noise"] == pytest.approx(2e-6)
    assert dict(printed(p))["c_int_pf"] == pytest.approx(20.5)


@pytest.mark.parametrize("change", [
    {"integ__cint_pf": None},           # missing
    {"comp__delay_ns": 0.5},            # SPIKE earlier than 1 ns
    {"under__delay_ns": 150.0},         # UNDER later than 100 ns
    {"under__skew_mv": 5.0},            # trip point above VRST
    {"integ__cint_pf": -20.5},
    {"ota_ac__tau_g_us": float("nan")},
])
def test_parameters_refuse_bad_figures(change):
    with pytest.raises(ValueError):
        params_from_runs(_figs(**change), 100e-6, 0.9, 0.6, 1.8)


def test_table_checks():
    with pytest.raises(ValueError):
        check_table([0.1, 0.2, 0.3], [1, 2, 3])           # no zero input
    with pytest.raises(ValueError):
        check_table([-0.1, 0.1, 0.0], [1, 2, 3])          # not increasing
    with pytest.raises(ValueError):
        check_table([-0.1, 0.0, 0.1], [1, float("nan"), 3])


def test_spike_log(tmp_path):
    p = tmp_path / "s.log"
    p.write_text("spike 3\nunder 7\nspike 12\n")
    assert read_spike_log(str(p)).tolist() == [3, 12]
    p.write_text("spike 3\nspike x\n")
    with pytest.raises(ValueError):
        read_spike_log(str(p))
    with pytest.raises(OSError):
        read_spike_log(str(tmp_path / "none.log"))


def test_deck_body_drops_title_and_mode_line():
    title, body = deck_body(os.path.join(ROOT, "benches", "integ.sp"))
    assert title.startswith("integ:")
    assert not any(line.startswith(".param fast") for line in body)
    assert any("ifm_integ" in line for line in body)


# ---------------------------------------------------------------- the model in Icarus

def test_icarus_is_here():
    # the model's tests below need Icarus; a missing tool fails, never skips
    assert shutil.which("iverilog") and shutil.which("vvp")


def _params(tmp_path, **change):
    p = params_from_runs(_figs(), 100e-6, 0.9, 0.6, 1.8)
    p.update(i_ped=1e-9, c_int=20e-12, tau_r=10e-6, t_rst_on=0.5e-6, v_os_cmp=0.0,
             vn_ota=0.0, vn_cmp=0.0)
    p.update(change)
    v = np.linspace(-0.3, 0.3, 61)
    path = tmp_path / "m.params"
    write_params(str(path), p, v, 10e-9 * v, ["test parameters"])
    return str(path)


def _run_model(tmp_path, params, periods=2, amp=0.0, extra=()):
    vvp = str(tmp_path / "m.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(ROOT, "model", "ifm_model.sv"),
                    os.path.join(ROOT, "model", "ifm_model_tb.sv")], check=True)
    log = tmp_path / "spikes.log"
    proc = subprocess.run(["vvp", "-n", vvp, f"+params={params}", f"+spike_log={log}",
                           "+t_clk_ns=100000", "+fsig=20", f"+amp={amp}", f"+periods={periods}", *extra],
                          capture_output=True, text=True)
    return proc, (read_spike_log(str(log)) if log.exists() and proc.returncode == 0 else None)


def test_model_intervals_at_zero_input(tmp_path):
    # 1 nA into 20 pF: 0.3 V in 6 ms = 60 cycles. A window starts at
    # (k + 1) T + tau_r and crosses VTH 60 T later, seen at edge k + 62
    _, k = _run_model(tmp_path, _params(tmp_path))
    assert k[0] == 60                      # from VRST at t = 0: crossing at 60 T, seen at edge 60
    assert set(np.diff(k).tolist()) == {62}


def test_model_intervals_follow_capacitance(tmp_path):
    _, k = _run_model(tmp_path, _params(tmp_path, c_int=40e-12))
    assert set(np.diff(k).tolist()) == {122}


def test_model_comparator_offset_moves_the_threshold(tmp_path):
    # +30 mV of offset: 0.33 V at 50 V/s = 66 cycles, seen at k + 68
    _, k = _run_model(tmp_path, _params(tmp_path, v_os_cmp=0.03))
    assert set(np.diff(k).tolist()) == {68}


def test_model_input_sign(tmp_path):
    # a positive input adds current: shorter windows while the sine is up
    # (edges 0-249), longer while it is down (250-499)
    p = _params(tmp_path)
    _, up = _run_model(tmp_path, p, amp=0.05)
    _, flat = _run_model(tmp_path, p, amp=0.0)
    rising = np.diff(up[up < 250])
    falling = np.diff(up[(up >= 250) & (up < 500)])
    assert up[0] < flat[0]
    assert rising.max() < 62 < falling.min()


@pytest.mark.parametrize("bad", ["missing", "garbled", "late_spike"])
def test_model_refuses_bad_parameter_files(tmp_path, bad):
    path = _params(tmp_path)
    text = open(path).read()
    if bad == "missing":
        text = "\n".join(ln for ln in text.splitlines() if not ln.startswith("tau_g "))
    elif bad == "garbled":
        text = text.replace("tau_g ", "tau_g x", 1)
    else:
        text = "\n".join(("t_spike 2e-07" if ln.startswith("t_spike ") else ln) for ln in text.splitlines())
    with open(path, "w") as f:
        f.write(text + "\n")
    proc, k = _run_model(tmp_path, path)
    assert k is None or proc.returncode != 0 or "FATAL" in proc.stdout
    assert "FATAL" in proc.stdout or proc.returncode != 0


# ---------------------------------------------------------------- SUB mode and the multi-tone input

from model.fit_params import SINK  # noqa: E402
from model.model_bench import packet_figures, run_model  # noqa: E402


def _sub_figures(**change):
    figures = {"isink_na": 42.5, "dvp_mv": 176.0, "dvp_idle11_mv": 184.5}
    figures.update(change)
    return {k: v for k, v in figures.items() if v is not None}


def test_sink_parameter_from_the_sub_bench():
    # the packet over one period: 184.5 mV on 20.5 pF in 100 us is 37.82 nA,
    # and in 10 us ten times that
    figs = _figs()
    figs["sub"] = _sub_figures()
    p = params_from_runs(figs, 100e-6, 0.9, 0.6, 1.8, sink=True)
    assert p["i_sink"] == pytest.approx(37.8225e-9, rel=1e-5)
    assert dict(printed(p))["i_sink_na"] == pytest.approx(37.8225, rel=1e-5)
    assert params_from_runs(figs, 10e-6, 0.9, 0.6, 1.8, sink=True)["i_sink"] == pytest.approx(378.225e-9, rel=1e-5)
    # beside it the settled current's packet: 42.5 nA for 100 us on 20.5 pF
    assert dict(packet_figures(p, figs)) == {"packet_mv": pytest.approx(184.5), "packet_first_mv": 176.0,
                                             "isink_settled_na": 42.5,
                                             "packet_settled_mv": pytest.approx(207.317, rel=1e-5)}
    basic = params_from_runs(figs, 100e-6, 0.9, 0.6, 1.8)
    assert "i_sink" not in basic and "i_sink_na" not in dict(printed(basic))


@pytest.mark.parametrize("packet", [None, -184.5, 0.0, float("inf")])
def test_sink_parameter_refuses_bad_figures(packet):
    figs = _figs()
    figs["sub"] = _sub_figures(**{SINK[2]: packet})
    with pytest.raises(ValueError):
        params_from_runs(figs, 100e-6, 0.9, 0.6, 1.8, sink=True)


def test_packet_needs_the_sub_bench_figure():
    figs = _figs()
    for sub in (_sub_figures(isink_na=None), _sub_figures(dvp_mv=None)):
        figs["sub"] = sub
        p = params_from_runs(figs, 100e-6, 0.9, 0.6, 1.8, sink=True)
        with pytest.raises(ValueError):
            packet_figures(p, figs)


def test_model_sub_intervals_at_zero_input(tmp_path):
    # 1 nA into 20 pF: 5 mV a cycle. From VRST the first crossing is seen at
    # edge 60 as in the basic mode; then each packet of 43.3 nA for a cycle,
    # 216.5 mV, takes 43.3 cycles to replace: intervals of 43 and 44, 43.3 on average
    p = _params(tmp_path, i_sink=43.3e-9)
    _, k = _run_model(tmp_path, p, extra=["+sub=1"])
    assert k[0] == 60
    assert set(np.diff(k).tolist()) == {43, 44}
    assert (k[-1] - k[0]) / (k.size - 1) == pytest.approx(43.3, abs=0.05)
    # the same file with SUB low: the basic reset, as before
    _, kb = _run_model(tmp_path, p, extra=["+sub=0"])
    assert set(np.diff(kb).tolist()) == {62}


def test_model_sub_interval_follows_the_sink(tmp_path):
    # twice the sink current: twice the packet, 86.6 cycles a spike
    _, k = _run_model(tmp_path, _params(tmp_path, i_sink=86.6e-9), extra=["+sub=1"])
    assert (k[-1] - k[0]) / (k.size - 1) == pytest.approx(86.6, abs=0.2)


@pytest.mark.parametrize("bad", ["no_sink", "negative", "garbled"])
def test_model_sub_refuses_bad_sink(tmp_path, bad):
    path = _params(tmp_path, i_sink=43.3e-9)
    text = open(path).read()
    if bad == "no_sink":
        text = "\n".join(ln for ln in text.splitlines() if not ln.startswith("i_sink "))
    elif bad == "negative":
        text = text.replace("i_sink ", "i_sink -", 1)
    else:
        text = text.replace("i_sink ", "i_sink x", 1)
    with open(path, "w") as f:
        f.write(text + "\n")
    proc, k = _run_model(tmp_path, path, extra=["+sub=1"])
    assert "FATAL" in proc.stdout or proc.returncode != 0


def test_model_sums_the_tones(tmp_path):
    # SUB mode keeps all charge: spikes = (charge to the first crossing and
    # after it) / packet, within one. 0.1 s of 1 nA is 100 pC; the two
    # extra tones through 10 nS add 6.27 and 2.03 pC; 6 pC reach VTH, and
    # each packet is 4.33 pC
    p = _params(tmp_path, i_sink=43.3e-9)
    tones = ["+amp=0.05", "+amp2=0.03", f"+fsig2={20 / np.sqrt(2):.9g}",
             "+amp3=0.02", f"+fsig3={20 * (np.sqrt(2) - 1):.9g}"]
    proc, k = _run_model(tmp_path, p, amp=0.05, extra=["+sub=1"] + tones[1:])
    extra = 3e-10 / (2 * np.pi * 20 / np.sqrt(2)) * (1 - np.cos(2 * np.pi * 20 / np.sqrt(2) * 0.1))
    extra += 2e-10 / (2 * np.pi * 20 * (np.sqrt(2) - 1)) * (1 - np.cos(2 * np.pi * 20 * (np.sqrt(2) - 1) * 0.1))
    assert extra == pytest.approx(8.30e-12, rel=0.01)
    expected = 1 + (100e-12 + extra - 6e-12) / 4.33e-12
    assert abs(k.size - expected) <= 1
    _, single = _run_model(tmp_path, p, amp=0.05, extra=["+sub=1"])
    assert k.size - single.size >= 1


@pytest.mark.parametrize("args", [["+amp2=0.03"], ["+fsig3=8"], ["+sub=2"]])
def test_model_bench_refuses_half_a_tone(tmp_path, args):
    proc, k = _run_model(tmp_path, _params(tmp_path, i_sink=43.3e-9), extra=args)
    assert "FATAL" in proc.stdout or proc.returncode != 0


def test_run_model_takes_at_most_three_tones(tmp_path):
    with pytest.raises(ValueError):
        run_model(str(tmp_path), "none", SLOW, 2, False, "x", tones=[(0.02, 20.0)] * 4)


# ---------------------------------------------------------------- block runs and the encoder bench's counts

from model.encoder_bench import bench_figures  # noqa: E402
from model.model_bench import figures_from_log  # noqa: E402


def test_block_figures_read_from_echo_lines():
    out = "tau_r_s             =  9.8e-06 targ= 1 trig= 0\ntau_r_us = 9.79767\nrunt_ok = 1\n"
    assert figures_from_log("delay", out, out) == {"tau_r_us": pytest.approx(9.79767), "runt_ok": 1.0}


def test_block_errors_void_the_run_but_expected_measures():
    log = "Error: measure  tf1  when(WHEN) : out of interval\nskew_mv = -27.2\n"
    assert figures_from_log("under", log, log)["skew_mv"] == pytest.approx(-27.2)
    with pytest.raises(ValueError):
        figures_from_log("comp", log, log)           # tf1 may fail in under only
    log2 = "Error: measure  tf2  when(WHEN) : out of interval\n"
    with pytest.raises(ValueError):
        figures_from_log("under", log2, log2)
    with pytest.raises(ValueError):
        figures_from_log("integ", "error: no such vector\n", "")


def test_block_figure_garbled_fails():
    with pytest.raises(ValueError):
        figures_from_log("integ", "cint_pf = 20.5pF\n", "cint_pf = 20.5pF\n")


GOOD = "words = 134\nmarkers = 1\nsaturated_words = 1\nfailures = 0\nreset_unknowns = 0\n"


def test_encoder_counts():
    f = bench_figures("tb: word 23 at edge 72, expected 22\n" + GOOD.replace("failures = 0", "failures = 3"))
    assert f["failures"] == 3 and f["reset_unknowns"] == 0 and f["words"] == 134


@pytest.mark.parametrize("bad", [
    GOOD.replace("reset_unknowns = 0\n", ""),            # missing
    GOOD.replace("failures = 0", "failures = x"),         # garbled
    GOOD + "failures = 0\n",                               # twice
])
def test_encoder_counts_refuse_bad_output(bad):
    with pytest.raises(ValueError):
        bench_figures(bad)
