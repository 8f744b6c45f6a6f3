"""Benches model and model_long: the real-number model against the main
bench's input, with parameters from the blocks' own runs at the corner.

Run by signoff as a command bench, from the project's root, once a corner
and mode (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_FAST,
SIGNOFF_VDD, SIGNOFF_VTH, SIGNOFF_VRST set):

  1. the blocks' decks (benches/BLOCK.sp) run in ngspice, each in its own
     folder under SIGNOFF_DIR, through the corner's header; SIGNOFF_NETLIST
     holds the drawn OTA as extracted, and the other blocks are the
     project's schematics (cells/), as signoff itself includes them;
  2. model/fit_params.py writes SIGNOFF_DIR/ifm_model.params from their
     figures (the file is never committed or kept elsewhere);
  3. Icarus runs model/ifm_model.sv inside model/ifm_model_tb.sv on the
     main bench's input (100 mV amplitude at f_sig) for --periods periods,
     once with SUB low and once with SUB high;
  4. recon scores the spikes as the main bench does, on the central
     --scored periods, with the windows of each reset mode.

Prints the parameters used, the sink's packet after 11 idle cycles
(packet_mv) beside the sub bench's first packet (packet_first_mv) and the
sink's settled current (isink_settled_na, packet_settled_mv), then
spikes_per_period and ser_db (SUB low) and spikes_per_period_sub and
ser_sub_db (SUB high). With --noise a run with seeded noise of the .noise
estimates, SUB low, prints ser_noise_db. With --multitone, the three tones
of recon/multitone.py over 16 periods of the fundamental, scored on the
central 14, in both reset modes: multitone_ser_db, multitone_ser_sub_db
and multitone_gain_db (SUB less basic). Exits non-zero on any failure,
printing no figure after it.
"""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from model.fit_params import params_from_runs, printed, write_params  # noqa: E402
from recon import mode_for, score_edges, scored_grid  # noqa: E402
from recon.measure import read_wrdata  # noqa: E402
from recon.multitone import score_tones, tones_for  # noqa: E402

BLOCK_DECKS = ["ota_dc", "ota_ac", "integ", "comp", "delay", "under", "ota_noise", "comp_noise"]
SINK_DECK = "sub"
MULTITONE_PERIODS, MULTITONE_SCORED = 16, 14
AMPLITUDE = 0.1            # V, the main bench's input: 200 mVpp differential
NOISE_SEED = 1
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
KIT_NAME = re.compile(r"\bsky130_fd_sc_hd__\w+")
NGSPICE_ERROR = re.compile(r"^\s*(?:error\b|.*\berror:).*$", re.IGNORECASE | re.MULTILINE)
TIMEOUT_S = 900
# measures a deck's search expects to fail (as the bench's may_fail in signoff/appifm.toml)
MAY_FAIL = {"under": {"tf1"}}
MEASURE_ERROR = re.compile(r"error: measure\s+(\w+)", re.IGNORECASE)


def env(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise ValueError(f"{name} not set: run this through signoff")
    return value


def env_float(name):
    try:
        return float(env(name))
    except ValueError as exc:
        raise ValueError(f"{name}: {exc}") from None


def kit_subckts(names):
    """The kit's standard cells named, as text, from the kit's SPICE."""
    if not names:
        return ""
    try:
        text = open(KIT_CELLS).read()
    except OSError as exc:
        raise ValueError(f"kit cells: {exc}") from None
    out = []
    for name in sorted(names):
        m = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
        if not m:
            raise ValueError(f"kit cell {name} not found in {KIT_CELLS}")
        out.append(m.group(0))
    return "\n".join(out) + "\n"


def cell_files(netlist_text):
    """The project's cell files whose blocks the netlist doesn't define."""
    drawn = {n.lower() for n in SUBCKT.findall(netlist_text)}
    if not drawn:
        raise ValueError("SIGNOFF_NETLIST defines no cell")
    files = []
    for name in sorted(os.listdir(os.path.join(ROOT, "cells"))):
        if not name.endswith(".spice") or name == "ifm_top.spice":
            continue
        path = os.path.join(ROOT, "cells", name)
        defined = {n.lower() for n in SUBCKT.findall(open(path).read())}
        if defined & drawn:
            continue
        files.append(path)
    return files


def deck_body(path):
    """A block deck without its title and its own `.param fast=` line."""
    lines = open(path).read().splitlines()
    if not lines:
        raise ValueError(f"{path} is empty")
    return lines[0], [ln for ln in lines[1:] if not re.match(r"^\s*\.param\s+fast\s*=", ln, re.IGNORECASE)]


def run_block(deck, run_dir, header, netlist, cells, fast):
    """Run benches/DECK.sp at the corner and mode; return its printed figures."""
    folder = os.path.join(run_dir, "blocks", deck)
    os.makedirs(folder, exist_ok=True)
    title, body = deck_body(os.path.join(ROOT, "benches", deck + ".sp"))
    netlist_text = open(netlist).read()
    used = set(KIT_NAME.findall("\n".join(body)))
    for path in cells:
        used |= set(KIT_NAME.findall(open(path).read()))
    used -= {n for n in SUBCKT.findall(netlist_text)}
    with open(os.path.join(folder, "kit_cells.spice"), "w") as f:
        f.write(kit_subckts(used))
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    lines = [title, f".include {header}", f".param fast={fast:g}", f".include {netlist}"]
    lines += [f".include {p}" for p in cells]
    lines += [".include kit_cells.spice"] + body
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write("\n".join(lines) + "\n")
    try:
        proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ValueError(f"{deck}: ngspice took over {TIMEOUT_S} s") from None
    log = proc.stdout + proc.stderr
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(log)
    if proc.returncode != 0:
        raise ValueError(f"{deck}: ngspice exited {proc.returncode} ({folder}/run.log)")
    return folder, figures_from_log(deck, log, proc.stdout)


def figures_from_log(deck, log, stdout):
    """The figures a block deck printed ('name = number' echo lines); any
    ngspice error but a measure that the deck's search expects to fail
    (MAY_FAIL) voids the run."""
    for bad in NGSPICE_ERROR.finditer(log):
        m = MEASURE_ERROR.search(bad.group(0))
        if m and m.group(1) in MAY_FAIL.get(deck, ()):
            continue
        raise ValueError(f"{deck}: {bad.group(0).strip()}")
    figures = {}
    for line in stdout.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            try:
                figures[m.group(1)] = float(m.group(2))
            except ValueError:
                raise ValueError(f"{deck}: unparsed figure line {line!r}") from None
    return figures


def run_model(run_dir, params_path, mode, periods, noise, tag, amp=AMPLITUDE, f_in=None,
              sub=False, tones=None):
    """Icarus: the model on a sine of amp (V) at f_in (default: the main
    bench's input, f_sig of the mode), or on up to three tones given as
    (amp, f) pairs, the first the fundamental; SUB high with sub. Returns
    the spikes' edge indices."""
    f_in = mode.f_sig if f_in is None else f_in
    extra = []
    if tones is not None:
        tones = list(tones)
        if not 1 <= len(tones) <= 3:
            raise ValueError(f"{len(tones)} tones: the bench drives one to three")
        (amp, f_in), more = tones[0], tones[1:]
        for n, (a, f) in enumerate(more, 2):
            extra += [f"+amp{n}={a:.9g}", f"+fsig{n}={f:.9g}"]
    vvp = os.path.join(run_dir, "ifm_model.vvp")
    if not os.path.exists(vvp):
        subprocess.run(["iverilog", "-g2012", "-o", vvp,
                        os.path.join(ROOT, "model", "ifm_model.sv"),
                        os.path.join(ROOT, "model", "ifm_model_tb.sv")],
                       check=True, capture_output=True, text=True)
    log_path = os.path.join(run_dir, f"spikes_{tag}.log")
    args = ["vvp", "-n", vvp, f"+params={params_path}", f"+spike_log={log_path}",
            f"+t_clk_ns={mode.T * 1e9:.6f}", f"+fsig={f_in:.9g}", f"+amp={amp}",
            f"+periods={periods}", f"+noise={1 if noise else 0}", f"+seed={NOISE_SEED}",
            f"+sub={1 if sub else 0}"] + extra
    proc = subprocess.run(args, cwd=run_dir, capture_output=True, text=True, timeout=TIMEOUT_S)
    with open(os.path.join(run_dir, f"model_{tag}.log"), "w") as f:
        f.write(proc.stdout + proc.stderr)
    if proc.returncode != 0 or "tb: " not in proc.stdout or "FATAL" in proc.stdout.upper():
        raise ValueError(f"model run {tag} failed ({run_dir}/model_{tag}.log)")
    return read_spike_log(log_path)


def read_spike_log(path):
    """Edge indices of 'spike K' lines; 'under K' lines are read and kept out."""
    spikes = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            fields = line.split()
            if len(fields) != 2 or fields[0] not in ("spike", "under") or not fields[1].isdigit():
                raise ValueError(f"{path}:{n}: unparsed line {line!r}")
            if fields[0] == "spike":
                spikes.append(int(fields[1]))
    return np.array(spikes, dtype=int)


def spikes_per_period(k, mode, periods, scored, f_in=None):
    """Spikes a period of f_in (default f_sig) on the central `scored` periods."""
    f_in = mode.f_sig if f_in is None else f_in
    lead, end = 0.5 * (periods - scored) / f_in, 0.5 * (periods + scored) / f_in
    return np.count_nonzero((k * mode.T >= lead) & (k * mode.T < end)) / scored


def score(k, mode, periods, scored, amp=AMPLITUDE, f_in=None, reset="basic"):
    """SER of the spikes against a sine of amp at f_in (default f_sig), on the
    central `scored` of `periods` periods of f_in, in the mode's band, with
    the windows of the reset mode."""
    f_in = mode.f_sig if f_in is None else f_in
    grid = scored_grid(f_in, periods, scored)
    ref = amp * np.sin(2 * np.pi * f_in * grid)
    return score_edges(k, mode, grid, ref, reset=reset)


def packet_figures(params, figures):
    """The model's packet, i_sink T / c_int, in mV, and beside it the sub
    bench's first packet (sub.dvp_mv, the sink idle since the start), the
    sink's settled current (sub.isink_na) and the packet that it would give."""
    try:
        first = figures[SINK_DECK]["dvp_mv"]
        settled = figures[SINK_DECK]["isink_na"]
    except KeyError as exc:
        raise ValueError(f"{SINK_DECK}.{exc.args[0]} not printed") from None
    return [("packet_mv", 1e3 * params["i_sink"] * params["t_clk"] / params["c_int"]),
            ("packet_first_mv", first),
            ("isink_settled_na", settled),
            ("packet_settled_mv", 1e3 * settled * 1e-9 * params["t_clk"] / params["c_int"])]


def fit_model(run_dir, fast, sink=False):
    """Run the block decks at the corner in mode `fast` (with sink, the sub
    bench's too), write the parameter file and print the parameters; return
    its path and the mode."""
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    mode = mode_for(fast == 1.0)
    cells = cell_files(open(netlist).read())
    figures = {}
    for deck in BLOCK_DECKS + ([SINK_DECK] if sink else []):
        _, figures[deck] = run_block(deck, run_dir, header, netlist, cells, fast)
    d = read_wrdata(os.path.join(run_dir, "blocks", "ota_dc", "ota_dc.dat"), ["vid", "iout"])
    params = params_from_runs(figures, mode.T, env_float("SIGNOFF_VTH"), env_float("SIGNOFF_VRST"),
                              env_float("SIGNOFF_VDD"), sink=sink)
    params_path = os.path.join(run_dir, "ifm_model.params")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    write_params(params_path, params, d["vid"], d["iout"],
                 [f"ifm_model parameters at {corner}, {mode.name} mode, written by model/model_bench.py",
                  "from the blocks' runs in blocks/ (model/fit_params.py); not a committed file"])
    for name, value in printed(params) + (packet_figures(params, figures) if sink else []):
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()
    return params_path, mode


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--periods", type=int, required=True)
    ap.add_argument("--scored", type=int, required=True)
    ap.add_argument("--noise", action="store_true", help="also run with seeded noise: ser_noise_db")
    ap.add_argument("--multitone", action="store_true", help="also the three-tone record in both reset modes")
    a = ap.parse_args(argv)

    run_dir = env("SIGNOFF_DIR")
    fast = env_float("SIGNOFF_FAST")
    if fast not in (0.0, 1.0):
        raise ValueError(f"SIGNOFF_FAST = {fast!r}: 0 or 1")
    params_path, mode = fit_model(run_dir, fast, sink=True)

    for sub, suffix in ((False, ""), (True, "_sub")):
        k = run_model(run_dir, params_path, mode, a.periods, False, "clean" + suffix, sub=sub)
        print(f"spikes_per_period{suffix} = {spikes_per_period(k, mode, a.periods, a.scored):.6g}")
        print(f"ser{suffix}_db = {score(k, mode, a.periods, a.scored, reset='sub' if sub else 'basic'):.6g}")
    if a.noise:
        kn = run_model(run_dir, params_path, mode, a.periods, True, "noise")
        print(f"ser_noise_db = {score(kn, mode, a.periods, a.scored):.6g}")
    if a.multitone:
        tones = tones_for(mode)
        ser = {}
        for sub, suffix in ((False, ""), (True, "_sub")):
            k = run_model(run_dir, params_path, mode, MULTITONE_PERIODS, False, "multitone" + suffix,
                          sub=sub, tones=tones)
            ser[sub] = score_tones(k, mode, tones, MULTITONE_PERIODS, MULTITONE_SCORED,
                                   reset="sub" if sub else "basic")
            print(f"multitone_ser{suffix}_db = {ser[sub]:.6g}")
        print(f"multitone_gain_db = {ser[True] - ser[False]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, subprocess.CalledProcessError, subprocess.TimeoutExpired) as exc:
        print(f"model_bench: {exc}", file=sys.stderr)
        sys.exit(1)
