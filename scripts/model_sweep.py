"""The model's SER against input amplitude and frequency, typical corner.

Generator of docs/model-sweep.md and docs/model-sweep.png (`make sweep`):

  1. `signoff sim` runs the model bench at tt in both modes into
     build/sweep/model-tt, so that each mode's parameter file comes from
     the blocks' runs on the day (the extracted OTA, the other blocks as
     schematics);
  2. with those files, Icarus runs model/ifm_model.sv in
     model/ifm_model_tb.sv over the grid below, 16 periods of the input's
     frequency a point, without noise;
  3. recon scores each record as the tag would: the mode's nominal
     constants (recon/design.py), its band B = 1.05 f_sig, the reference
     sine at the input's own frequency, on the central 14 periods.

Any failed run, missing parameter file or unparsable figure exits non-zero
and writes no document.
"""

import datetime
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

# one BLAS thread a point; two points at a time (WORKERS)
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)


from model.model_bench import run_model, score, spikes_per_period  # noqa: E402
from recon import FAST, SLOW  # noqa: E402
from recon.design import BAND_OVER_SIGNAL  # noqa: E402

CONFIG = "signoff/appifm.toml"
CORNER = "tt"
OUT = os.path.join("build", "sweep")
SIGNOFF_OUT = os.path.join(OUT, "model-tt")
MD = os.path.join("docs", "model-sweep.md")
PNG = os.path.join("docs", "model-sweep.png")
MODES = [(0, SLOW), (1, FAST)]
WORKERS = 2

AMPLITUDES_MV = [10, 20, 50, 100, 150]    # peak, differential, at f_sig; 150 mV = 300 mVpp, the linear range
FREQ_AMP_MV = 100                         # the main bench's amplitude
# f_in / f_sig up to the band edge B = 1.05 f_sig: a tone above B is outside
# the sinc basis, so its SER would measure the band, not the modulator
FREQ_RATIOS = [0.25, 0.5, 0.75, 1.0, 1.05]
PERIODS, SCORED = 16, 14                  # periods of f_in a record, the central ones scored

BENCH_LINE = re.compile(r"^model tt fast=([01])\.0: (.*)$")


@dataclass(frozen=True)
class Point:
    amp_mv: float
    ratio: float          # f_in / f_sig

    def tag(self, mode):
        return f"{mode.name}_{self.amp_mv:g}mv_{self.ratio:g}fsig"


@dataclass(frozen=True)
class Result:
    spikes_per_period: float   # spikes a period of f_in, central periods
    under: int                 # UNDER decisions in the record
    ser_db: float


def grid():
    """The sweep's points, each once: the amplitudes at f_sig, then the
    frequencies at FREQ_AMP_MV (their shared point is not repeated)."""
    points = [Point(a, 1.0) for a in AMPLITUDES_MV]
    points += [Point(FREQ_AMP_MV, r) for r in FREQ_RATIOS if Point(FREQ_AMP_MV, r) not in points]
    return points


def check_params(path, mode):
    """The parameter file exists and is the mode's (its clock period)."""
    if not os.path.isfile(path):
        raise ValueError(f"parameter file {path} missing")
    t_clk = None
    with open(path) as f:
        for line in f:
            fields = line.split()
            if len(fields) == 2 and fields[0] == "t_clk":
                t_clk = float(fields[1])
    if t_clk is None or not math.isclose(t_clk, mode.T, rel_tol=1e-6):
        raise ValueError(f"{path}: t_clk {t_clk!r} is not the {mode.name} mode's {mode.T!r} s")


def run_point(run_dir, params_path, mode, point, periods=PERIODS, scored=SCORED):
    """One point: the model on a sine of point.amp_mv at point.ratio f_sig,
    scored in the mode's band on the central periods."""
    check_params(params_path, mode)
    run_dir, params_path = os.path.abspath(run_dir), os.path.abspath(params_path)  # vvp runs in run_dir
    amp, f_in = point.amp_mv / 1000, point.ratio * mode.f_sig
    k = run_model(run_dir, params_path, mode, periods, False, point.tag(mode), amp=amp, f_in=f_in)
    with open(os.path.join(run_dir, f"spikes_{point.tag(mode)}.log")) as f:
        under = sum(1 for line in f if line.startswith("under "))
    ser = float(score(k, mode, periods, scored, amp=amp, f_in=f_in))
    if not math.isfinite(ser):
        raise ValueError(f"{point.tag(mode)}: SER {ser!r} is not a figure")
    return Result(float(spikes_per_period(k, mode, periods, scored, f_in)), under, ser)


def signoff_params(out_dir, returncode, stdout):
    """After `signoff sim`: each mode's parameter file and the bench's own
    figures (its 2-period SER); any gap is an error."""
    if returncode != 0:
        raise ValueError(f"signoff sim exited {returncode}")
    printed = {}
    for line in stdout.splitlines():
        m = BENCH_LINE.match(line.strip())
        if not m:
            continue
        figures = {}
        for item in m.group(2).split(", "):
            name, _, value = item.partition("=")
            try:
                figures[name] = float(value)
            except ValueError:
                raise ValueError(f"signoff sim: unparsed figure {item!r}") from None
        printed[int(m.group(1))] = figures
    out = {}
    for fast, mode in MODES:
        path = os.path.join(out_dir, "spec", "model", f"{CORNER}_fast_{fast}.0", "ifm_model.params")
        check_params(path, mode)
        if fast not in printed or not math.isfinite(printed[fast].get("ser_db", math.nan)):
            raise ValueError(f"signoff sim printed no ser_db for fast={fast}")
        out[fast] = (path, printed[fast])
    return out


def read_params(path):
    """name -> value of the parameter file's scalar lines."""
    params = {}
    with open(path) as f:
        for line in f:
            fields = line.split()
            if len(fields) == 2 and not line.startswith("#"):
                params[fields[0]] = float(fields[1])
    return params


def run_signoff():
    cmd = ["signoff", "sim", CONFIG, "model", "--corner", CORNER, "--at", "fast=0,1",
           "--samples", "0", "-j", str(WORKERS), "--out", SIGNOFF_OUT]
    shutil.rmtree(os.path.join(ROOT, SIGNOFF_OUT), ignore_errors=True)
    # the bench's `python3` is this interpreter (the project's venv: scipy)
    env = dict(os.environ, PATH=os.path.dirname(sys.executable) + os.pathsep + os.environ.get("PATH", ""))
    proc = subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True)
    with open(os.path.join(ROOT, OUT, "signoff.log"), "w") as f:
        f.write(proc.stdout + proc.stderr)
    try:
        return cmd, signoff_params(os.path.join(ROOT, SIGNOFF_OUT), proc.returncode, proc.stdout)
    except ValueError:
        sys.stderr.write(proc.stdout + proc.stderr)
        raise


def sweep(params):
    """Every point of both modes, two at a time; {fast: [(Point, Result)]}."""
    jobs = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for fast, mode in MODES:
            run_dir = os.path.join(ROOT, OUT, mode.name)
            shutil.rmtree(run_dir, ignore_errors=True)
            os.makedirs(run_dir)
            # built here once, so the threads don't race to build it
            subprocess.run(["iverilog", "-g2012", "-o", os.path.join(run_dir, "ifm_model.vvp"),
                            os.path.join(ROOT, "model", "ifm_model.sv"),
                            os.path.join(ROOT, "model", "ifm_model_tb.sv")],
                           check=True, capture_output=True, text=True)
            for p in grid():
                jobs[(fast, p)] = pool.submit(run_point, run_dir, params[fast][0], mode, p)
        results = {fast: [(p, jobs[(fast, p)].result()) for p in grid()] for fast, _ in MODES}
    return results


def table(mode, rows):
    lines = [
        "| sweep | amplitude (mV peak) | f_in (Hz) | f_in / f_sig | spikes a period of f_in | UNDER | SER (dB) |",
        "|---|---:|---:|---:|---:|---:|---:|",
    ]
    for p, r in rows:
        kind = ", ".join(name for name, inside in (("amplitude", p.ratio == 1.0),
                                                   ("frequency", p.amp_mv == FREQ_AMP_MV)) if inside)
        lines.append(f"| {kind} | {p.amp_mv:g} | {p.ratio * mode.f_sig:g} | {p.ratio:g} | "
                     f"{r.spikes_per_period:.1f} | {r.under} | {r.ser_db:.1f} |")
    return lines


def write_md(cmd, params, results):
    lines = [
        "# Model SER against input amplitude and frequency, typical corner",
        "",
        "Generated by scripts/model_sweep.py (`make sweep`); do not edit by hand.",
        f"Run on {datetime.date.today().isoformat()}. The figures come from the real-number model",
        "(model/ifm_model.sv), not from transistors, with parameters from the blocks' runs at tt",
        "(the extracted OTA, the other blocks as schematics), as the model bench fits them:",
        f"`{' '.join(cmd)}`, run folder {SIGNOFF_OUT}/.",
        "",
        f"Each point is one Icarus run of model/ifm_model_tb.sv: a sine of the amplitude (peak,",
        f"differential) at f_in from phase 0, {PERIODS} periods of f_in, no noise. recon scores",
        f"the spike edges as the tag would (the mode's nominal T, tau_r and tau_g, mid-bin",
        f"crossings, gain and offset fit) on the central {SCORED} periods, against the sine at",
        f"f_in, in the mode's band B = {BAND_OVER_SIGNAL:g} f_sig. Frequencies stop at the band edge:",
        "a tone above B lies outside the sinc basis, so its SER would measure the band, not the",
        "modulator. UNDER counts the under-range decisions in the record. Not run here: other",
        "corners, mismatch, the model's noise (+noise), other start phases of the sine.",
        "",
    ]
    lines += ["From 10 to 100 mV the SER would rise by 20 dB if the error did not depend on the input.", ""]
    for fast, mode in MODES:
        ser = {(p.amp_mv, p.ratio): r.ser_db for p, r in results[fast]}
        freq = [ser[(FREQ_AMP_MV, r)] for r in FREQ_RATIOS]
        lines.append(
            f"- {mode.name.capitalize()} mode: {ser[(100, 1.0)] - ser[(10, 1.0)]:.1f} dB from 10 to 100 mV; "
            f"{min(freq):.1f}-{max(freq):.1f} dB at {FREQ_AMP_MV} mV from "
            f"{FREQ_RATIOS[0]:g} to {FREQ_RATIOS[-1]:g} f_sig.")
    lines += [
        "",
        "The model bench's own SER below scores a record of two periods on the central one; this",
        "sweep scores 14 of 16, so the two differ at the same point.",
        "",
    ]
    for fast, mode in MODES:
        path, bench = params[fast]
        p = read_params(path)
        lines += [
            f"## {mode.name.capitalize()} mode (FAST = {fast}): T = {mode.T * 1e6:g} us, "
            f"f_sig = {mode.f_sig:g} Hz, B = {mode.band:g} Hz",
            "",
            f"Parameters: C_int {p['c_int'] * 1e12:.2f} pF, I_ped {p['i_ped'] * 1e9:.3f} nA, "
            f"tau_g {p['tau_g'] * 1e6:.2f} us, tau_r {p['tau_r'] * 1e6:.3f} us, "
            f"comparator offset {p['v_os_cmp'] * 1e3:.3f} mV. The model bench's own SER "
            f"(100 mV at f_sig, central period of two): {bench['ser_db']:.1f} dB.",
            "",
            *table(mode, results[fast]),
            "",
        ]
    lines += ["![SER against amplitude and frequency](model-sweep.png)", ""]
    with open(os.path.join(ROOT, MD), "w") as f:
        f.write("\n".join(lines))


def write_png(results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (ax_a, ax_f) = plt.subplots(1, 2, figsize=(7.0, 3.0), dpi=90, sharey=True)
    for (fast, mode), colour in zip(MODES, ("tab:blue", "tab:red")):
        rows = results[fast]
        amp = [(p.amp_mv, r.ser_db) for p, r in rows if p.ratio == 1.0]
        freq = [(p.ratio, r.ser_db) for p, r in rows if p.amp_mv == FREQ_AMP_MV]
        label = f"{mode.name}, f_sig {mode.f_sig:g} Hz"
        ax_a.plot(*zip(*sorted(amp)), "o-", color=colour, ms=4, label=label)
        ax_f.plot(*zip(*sorted(freq)), "o-", color=colour, ms=4, label=label)
    ax_a.set_xscale("log")
    ax_a.set_xticks(AMPLITUDES_MV)
    ax_a.set_xticklabels([f"{a:g}" for a in AMPLITUDES_MV])
    ax_a.set_xlabel("amplitude at f_sig (mV peak, differential)")
    ax_a.set_ylabel("SER with fit (dB)")
    ax_f.axvline(BAND_OVER_SIGNAL, color="0.5", lw=0.8, ls=":")
    ax_f.text(BAND_OVER_SIGNAL, ax_f.get_ylim()[0], " B", fontsize=7, color="0.4", va="bottom")
    ax_f.set_xlabel(f"f_in / f_sig at {FREQ_AMP_MV} mV")
    for ax in (ax_a, ax_f):
        ax.grid(alpha=0.3)
    ax_a.legend(fontsize=7, loc="lower right")
    fig.suptitle("Model SER at tt, parameters from the blocks' runs", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, PNG), dpi=90)
    plt.close(fig)


def main():
    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
    cmd, params = run_signoff()
    results = sweep(params)
    write_md(cmd, params, results)
    write_png(results)
    for fast, mode in MODES:
        for p, r in results[fast]:
            print(f"{mode.name} {p.amp_mv:g} mV {p.ratio:g} f_sig: {r.spikes_per_period:.1f} spikes a period, "
                  f"UNDER {r.under}, SER {r.ser_db:.2f} dB")
    print(f"model_sweep: wrote {MD} and {PNG}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, subprocess.CalledProcessError, subprocess.TimeoutExpired) as exc:
        print(f"model_sweep: {exc}", file=sys.stderr)
        sys.exit(1)
