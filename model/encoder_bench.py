"""Bench encoder: the interval encoder (rtl/ifm_encoder.sv) fed by the
real-number model, in Icarus, in fast mode (the clock that the encoder's
flow is timed at).

Run by signoff as a command bench at tt, from the project's root. It
  1. lints the encoder: Verilator --lint-only -Wall, and Yosys read_slang
     with a synthesis pass; any warning fails;
  2. fits the model's parameters from the blocks' runs at the corner
     (model/model_bench.py, fast mode);
  3. runs rtl/ifm_encoder_tb.sv, which checks every word against the
     model's own decisions, through an overload that raises UNDER, a gap of
     over 4,095 cycles and a reset mid-record.
Prints the model's parameters, words, markers, saturated_words, failures and
reset_unknowns; exits non-zero if anything could not run.
"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.model_bench import TIMEOUT_S, env, fit_model  # noqa: E402

RTL = os.path.join(ROOT, "rtl", "ifm_encoder.sv")
TB = os.path.join(ROOT, "rtl", "ifm_encoder_tb.sv")
MODEL = os.path.join(ROOT, "model", "ifm_model.sv")
FAST = 1.0
FIGURES = ["words", "markers", "saturated_words", "failures", "reset_unknowns"]
LINE = re.compile(r"^(\w+) = (\d+)$")


def run(args, cwd, what, log):
    try:
        proc = subprocess.run(args, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ValueError(f"{what}: over {TIMEOUT_S} s") from None
    with open(os.path.join(cwd, log), "w") as f:
        f.write(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise ValueError(f"{what}: exit {proc.returncode} ({cwd}/{log})")
    return proc.stdout + proc.stderr


def lint(run_dir):
    out = run(["verilator", "--lint-only", "-Wall", RTL], run_dir, "verilator lint", "lint_verilator.log")
    if re.search(r"%(Warning|Error)", out):
        raise ValueError(f"verilator lint not clean ({run_dir}/lint_verilator.log)")
    out = run(["yosys", "-q", "-p", f"read_slang {RTL}; synth -top ifm_encoder; check -assert"],
              run_dir, "yosys read_slang", "lint_yosys.log")
    if re.search(r"warning", out, re.IGNORECASE):
        raise ValueError(f"yosys reports a warning ({run_dir}/lint_yosys.log)")


def bench_figures(out):
    """The bench's counts, each printed once as 'name = N'; a missing,
    repeated or garbled count fails."""
    found = {}
    for line in out.splitlines():
        name = line.split(" = ")[0].strip()
        if name not in FIGURES:
            continue
        m = LINE.match(line.strip())
        if not m:
            raise ValueError(f"encoder bench: unparsed line {line!r}")
        if name in found:
            raise ValueError(f"encoder bench: {name} printed twice")
        found[name] = int(m.group(2))
    missing = [f for f in FIGURES if f not in found]
    if missing:
        raise ValueError(f"encoder bench printed no {', '.join(missing)}")
    return found


def main():
    run_dir = env("SIGNOFF_DIR")
    lint(run_dir)
    params_path, mode = fit_model(run_dir, FAST)
    vvp = os.path.join(run_dir, "encoder_tb.vvp")
    run(["iverilog", "-g2012", "-o", vvp, MODEL, RTL, TB], run_dir, "iverilog", "iverilog.log")
    out = run(["vvp", "-n", vvp, f"+params={params_path}", f"+t_clk_ns={mode.T * 1e9:.6f}",
               f"+fsig={mode.f_sig:.9g}"], run_dir, "encoder bench", "encoder_tb.log")
    if "FATAL" in out.upper():
        raise ValueError(f"encoder bench stopped ({run_dir}/encoder_tb.log)")
    found = bench_figures(out)
    for line in out.splitlines():
        if line.startswith("tb: "):
            print(line)
    for name in FIGURES:
        print(f"{name} = {found[name]}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as exc:
        print(f"encoder_bench: {exc}", file=sys.stderr)
        sys.exit(1)
