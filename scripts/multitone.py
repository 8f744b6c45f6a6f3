"""The three-tone record on transistors in both reset modes (`make multitone`).

Runs benches/multitone.sp at tt, slow speed, with SUB low and with SUB high,
side by side, each through `signoff sim` into its own folder under
build/multitone/; benches/main_post.py scores both as it scores the main
bench. Then the model bench runs at tt, slow speed, into build/multitone/model,
and Icarus runs the model with its parameter file on the same two periods
of the same tones in both reset modes, scored in the same way. Prints each
run's figures and the SUB mode's gain in SER, on transistors and in the
model, and the packets that the sink took in the SUB run (packet_mv, from
its main.dat); exits non-zero when a run fails or prints no SER. With --model-only
the transistor figures are read from the last run's build/multitone/sub*.out.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from model.model_bench import run_model  # noqa: E402
from recon import mode_for  # noqa: E402
from recon.measure import falling_edges, read_wrdata, rising_edges  # noqa: E402
from recon.multitone import score_tones, tones_for  # noqa: E402

CONFIG = "signoff/appifm.toml"
BENCH = "multitone"
CORNER = "tt"
FAST = 0
OUT = os.path.join("build", "multitone")
FIGURES = ["ser_db", "spikes_per_period", "bad_decisions", "decisions_judged", "false_under",
           "tau_g_us", "power_nw"]
PERIODS, SCORED = 2, 1


def bench_figures(stdout, bench=BENCH):
    """The figures of the one run that `signoff sim` printed for the bench,
    as {name: value}; no such line, a repeated one, a garbled figure or a
    missing ser_db fails."""
    pattern = re.compile(rf"^{bench} {CORNER} (\S.*?): (.*)$")
    lines = [m for m in (pattern.match(ln.strip()) for ln in stdout.splitlines()) if m]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} lines of {bench} figures printed, expected 1")
    figures = {}
    for item in lines[0].group(2).split(", "):
        name, sep, value = item.partition("=")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise ValueError(f"unparsed figure {item!r}") from None
        if not sep:
            raise ValueError(f"unparsed figure {item!r}")
    if not math.isfinite(figures.get("ser_db", math.nan)):
        raise ValueError("no ser_db printed")
    return figures


def packets(t, fire, vint, vsup, T):
    """The packets a SUB record's sink took (V), one for each FIRE pulse of
    one cycle: VINT's drop from FIRE rising to 2% of T after FIRE falls,
    plus the net input over that time, taken as VINT's slope over the
    cycle before (from 0.8 T to 0.2 T before FIRE rises). Pulses of more
    than one cycle (a burst at the start) and those without a whole cycle
    before them are left out; fails with none left."""
    t, fire, vint = (np.asarray(a, dtype=float) for a in (t, fire, vint))
    if not (t.ndim == 1 and t.shape == fire.shape == vint.shape and t.size > 2 and T > 0):
        raise ValueError("packets: need equal flat time, FIRE and VINT records and T > 0")
    if not all(np.all(np.isfinite(x)) for x in (t, fire, vint)):
        raise ValueError("packets: a sample is not finite")
    rise, fall = rising_edges(t, fire, 0.5 * vsup), falling_edges(t, fire, 0.5 * vsup)
    out = []
    for a in rise:
        later = fall[fall > a]
        if later.size == 0 or later[0] - a > 1.5 * T or a - 0.8 * T < t[0] or later[0] + 0.02 * T > t[-1]:
            continue
        b = later[0] + 0.02 * T
        slope = (np.interp(a - 0.2 * T, t, vint) - np.interp(a - 0.8 * T, t, vint)) / (0.6 * T)
        out.append(np.interp(a, t, vint) - np.interp(b, t, vint) + slope * (b - a))
    if not out:
        raise ValueError("packets: no FIRE pulse of one cycle in the record")
    return np.array(out)


def record_packets(sub_dir):
    """packets() of the SUB run's main.dat under sub_dir."""
    found = [os.path.join(r, "main.dat") for r, _, files in os.walk(sub_dir) if "main.dat" in files]
    if len(found) != 1:
        raise ValueError(f"{len(found)} main.dat files under {sub_dir}, expected 1")
    d = read_wrdata(found[0], ["fire", "vint", "vsup"])
    t = read_wrdata(found[0], ["time"])["time"]
    return packets(t, d["fire"], d["vint"], float(np.median(d["vsup"])), mode_for(FAST == 1).T)


def start(bench, name, at):
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", CORNER] + [a for x in at for a in ("--at", x)]
    cmd += ["--samples", "0", "--out", os.path.join(OUT, name)]
    # the post script's `python3` is this interpreter (the project's venv)
    env = dict(os.environ, PATH=os.path.dirname(sys.executable) + os.pathsep + os.environ.get("PATH", ""))
    log = open(os.path.join(ROOT, OUT, f"{name}.log"), "w")
    return cmd, subprocess.Popen(cmd, cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=log, text=True)


def finish(name, cmd, proc, bench):
    stdout, _ = proc.communicate()
    with open(os.path.join(ROOT, OUT, f"{name}.out"), "w") as fh:
        fh.write(stdout)
    print(f"== {' '.join(cmd)} (exit {proc.returncode})")
    print(stdout.rstrip())
    return bench_figures(stdout, bench)


def transistors():
    began = time.time()
    runs = {sub: start(BENCH, f"sub{sub}", [f"fast={FAST}", f"sub={sub}"]) for sub in (0, 1)}
    results, failed = {}, []
    for sub, (cmd, proc) in runs.items():
        try:
            results[sub] = finish(f"sub{sub}", cmd, proc, BENCH)
        except ValueError as exc:
            failed.append(f"sub={sub}: {exc}")
    print(f"multitone: {(time.time() - began) / 60:.1f} minutes for both runs")
    if failed:
        raise SystemExit("multitone: " + "; ".join(failed))
    return results


def model():
    """SER of the model on the record, basic and SUB, from the model bench's
    parameter file at tt, slow speed."""
    cmd, proc = start("model", "model", [f"fast={FAST}"])
    finish("model", cmd, proc, "model")
    run_dir = os.path.join(ROOT, OUT, "model", "spec", "model", f"{CORNER}_fast_{FAST}.0")
    params = os.path.join(run_dir, "ifm_model.params")
    if not os.path.isfile(params):
        raise ValueError(f"no parameter file {params}")
    mode = mode_for(FAST == 1)
    tones = tones_for(mode)
    ser = {}
    for sub in (0, 1):
        k = run_model(run_dir, params, mode, PERIODS, False, f"record_sub{sub}", sub=bool(sub), tones=tones)
        ser[sub] = score_tones(k, mode, tones, PERIODS, SCORED, reset="sub" if sub else "basic")
    return ser


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--model-only", action="store_true",
                    help="read the transistor figures of the last run; run only the model")
    a = ap.parse_args()
    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
    if a.model_only:
        results = {}
        for sub in (0, 1):
            with open(os.path.join(ROOT, OUT, f"sub{sub}.out")) as fh:
                results[sub] = bench_figures(fh.read())
    else:
        results = transistors()
    for name in FIGURES:
        print(f"{name}: basic {results[0].get(name, math.nan):.6g}, sub {results[1].get(name, math.nan):.6g}")
    print(f"sub_gain_db = {results[1]['ser_db'] - results[0]['ser_db']:.6g}")
    taken = record_packets(os.path.join(ROOT, OUT, "sub1")) * 1e3
    print(f"packet_mv = {np.mean(taken):.6g}")
    print(f"packet_min_mv = {np.min(taken):.6g}")
    print(f"packet_max_mv = {np.max(taken):.6g}")
    print(f"packets = {taken.size}")
    ser = model()
    print(f"model_ser_db = {ser[0]:.6g}")
    print(f"model_ser_sub_db = {ser[1]:.6g}")
    print(f"model_sub_gain_db = {ser[1] - ser[0]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, subprocess.CalledProcessError) as exc:
        raise SystemExit(f"multitone: {exc}")
