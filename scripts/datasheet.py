"""Writes docs/datasheet.md and its curves from a finished signoff run.

Generator of docs/datasheet.md (`make datasheet`). It fills the hand-written
template docs/datasheet.in.md from the folder of `signoff run
signoff/appifm.toml` (report.json, spec/values.csv and each run's folder
spec/BENCH/WHERE/), the configuration with its locked limits, signoff/pending
and README.md, and draws docs/ota-gm.png, docs/main-waveforms.png and
docs/ser-corners.png from the runs' records. It judges nothing itself: each
status is signoff's. A missing or garbled input stops it with a message and
exit 1; no figure is ever defaulted.

Usage, from the project root:
    python scripts/datasheet.py --run build/signoff/appifm
        [--out docs/datasheet.md] [--png-dir docs] [--no-plots]
--no-plots writes the text alone, and the text says that the curves were
not drawn.

Template placeholders: {{intro}}, {{block_diagram}}, {{pins}} (README.md);
{{conditions}}, {{run}}, {{characteristics}}, {{netlists}}, {{model}},
{{encoder}}, {{layout}}, {{pending}}, {{generated}} (a marker line);
{{figure:NAME}} (a figure of report.json, or 'not measured in this run');
{{png:FILE}} (a curve drawn into --png-dir).
"""

import argparse
import csv
import datetime
import fnmatch
import hashlib
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

GENERATOR = "scripts/datasheet.py"
TEMPLATE = os.path.join(ROOT, "docs", "datasheet.in.md")
MODEL_BENCHES = ("model", "model_long", "encoder")   # figures of the model and the logic bench
FLOW_BENCHES = ("encoder_flow",)                     # the encoder's gates through OpenROAD
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")
NOT_MEASURED = "not measured in this run"
NOT_RUN = "not run in this folder"
DASH = "-"
# figure name endings and their units, for figures that no row gives a unit
SUFFIX_UNITS = {"uv": "uV", "mv": "mV", "db": "dB", "dbc": "dBc", "ns": "ns", "us": "us",
                "ms": "ms", "nw": "nW", "pct": "%", "fj": "fJ", "na": "nA", "um2": "um2", "ff": "fF"}
MODE_NAMES = {"0": "slow", "1": "fast"}
RESET_NAMES = {"0": "basic reset", "1": "SUB"}
PNG_MAX_PX = 800
PNG_COLOURS = 128     # a palette keeps each curve to a few tens of kB


class DatasheetError(Exception):
    """An input that can't give the datasheet; the message says which and why."""


# ---------------------------------------------------------------- configuration


@dataclass
class Row:
    name: str
    figure: str
    origin: str           # the file that defines the row
    about: str = ""
    unit: str = ""
    min: float = None
    max: float = None
    at: dict = field(default_factory=dict)
    corners: list = None
    samples: int = 0
    statistic: str = ""
    stretch: bool = False
    reason: str = ""

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2]


@dataclass
class Config:
    name: str
    path: str
    limits_path: str
    corners: list           # [{name, process, vdd, temp, res, cap, params}]
    rows: list              # Row, the specification's first
    goals: list             # [{figure, value, min, max}]
    benches: list           # bench names in the configuration's order
    cells: dict             # cell name -> {layout, schematic}

    @property
    def typical(self):
        for corner in self.corners:
            if corner.get("process") == "tt":
                return corner["name"]
        raise DatasheetError(f"{self.limits_path}: no [[corner]] with process = \"tt\"")


def _load_toml(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{rel(path)}: no such file")
    try:
        with open(path, "rb") as fh:
            return tomllib.load(fh)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
        raise DatasheetError(f"{rel(path)}: not TOML ({exc})") from None


def _rows(doc, origin):
    rows = []
    for entry in doc.get("spec", []):
        if "name" not in entry or "figure" not in entry or "." not in entry["figure"]:
            raise DatasheetError(f"{origin}: a [[spec]] without name or BENCH.NAME figure: {entry}")
        rows.append(Row(
            name=entry["name"], figure=entry["figure"], origin=origin, about=entry.get("about", ""),
            unit=entry.get("unit", ""), min=entry.get("min"), max=entry.get("max"),
            at=entry.get("at", {}), corners=entry.get("corners"), samples=entry.get("samples", 0),
            statistic=entry.get("statistic", ""), stretch=entry.get("stretch", False),
            reason=entry.get("reason", "")))
    return rows


def load_config(path):
    doc = _load_toml(path)
    include = doc.get("include")
    if not include:
        raise DatasheetError(f"{rel(path)}: no include of the locked limits")
    limits_path = os.path.join(ROOT, include)
    limits = _load_toml(limits_path)
    corners = limits.get("corner", []) + doc.get("corner", [])
    if not corners:
        raise DatasheetError(f"{include}: no [[corner]]")
    rows = _rows(limits, include) + _rows(doc, rel(path))
    seen = set()
    for row in rows:
        if row.name in seen:
            raise DatasheetError(f"row {row.name} is defined twice")
        seen.add(row.name)
    cells = {c["name"]: c for c in limits.get("cell", []) + doc.get("cell", [])}
    benches = [b["name"] for b in limits.get("bench", []) + doc.get("bench", [])]
    name = doc.get("name") or os.path.splitext(os.path.basename(path))[0]
    return Config(name, path, limits_path, corners, rows,
                  limits.get("goal", []) + doc.get("goal", []), benches, cells)


# ---------------------------------------------------------------- the run's files


@dataclass
class Value:
    row: str
    where: str
    corner: str
    params: tuple          # (("fast", "0"),)
    sample: int            # 0: no mismatch
    statistic: str         # "3sigma of 30 samples", or ""
    value: float
    unit: str
    netlist: str           # signoff's word: schematic, layout or configured

    @property
    def folder(self):
        point = " ".join([self.corner, *(f"{k}={v}" for k, v in self.params),
                          *([f"sample {self.sample}"] if self.sample else [])])
        return re.sub(r"[^\w.+-]", "_", point)


WHERE = re.compile(r"(?P<corner>\w+)(?P<params>(?: [\w.]+=[\w.+-]+)*)(?: sample (?P<sample>\d+))?"
                   r"(?:, (?P<stat>.+))?")


def _plain(text):
    """'0.0' as '0': `signoff sim --at` prints floats where `signoff run` prints the configuration's ints."""
    try:
        number = float(text)
    except ValueError:
        return text
    return str(int(number)) if number.is_integer() else text


def parse_where(text, origin):
    m = WHERE.fullmatch(text)
    if not m:
        raise DatasheetError(f"{origin}: where {text!r} is not CORNER [NAME=VALUE ...] [sample N][, STATISTIC]")
    params = tuple((k, _plain(v)) for k, v in (p.split("=", 1) for p in m.group("params").split()))
    return m.group("corner"), params, int(m.group("sample") or 0), m.group("stat") or ""


def _number(text, origin):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{origin}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{origin}: {text!r} is not a finite number")
    return value


def read_values(run):
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise DatasheetError(f"{rel(path)}: no such file (is the folder a finished `signoff run`?)")
    with open(path, newline="") as fh:
        lines = list(csv.reader(fh))
    header = ["row", "where", "value", "unit", "netlist"]
    if not lines or lines[0] != header:
        raise DatasheetError(f"{rel(path)}: header is {lines[0] if lines else 'missing'}, expected {header}")
    values = []
    for n, fields in enumerate(lines[1:], start=2):
        origin = f"{rel(path)}:{n}"
        if not any(f.strip() for f in fields):
            continue
        if len(fields) != len(header):
            raise DatasheetError(f"{origin}: {len(fields)} fields, expected {len(header)}")
        row, where, text, unit, netlist = fields
        if not row or not where:
            raise DatasheetError(f"{origin}: row or where is empty")
        if not text.strip():
            raise DatasheetError(f"{origin}: row {row} at {where} has no value")
        if netlist not in ("schematic", "layout", "configured"):
            raise DatasheetError(f"{origin}: netlist {netlist!r} is not schematic, layout or configured")
        corner, params, sample, stat = parse_where(where, origin)
        values.append(Value(row, where, corner, params, sample, stat, _number(text, origin), unit, netlist))
    return values


def read_report(run):
    path = os.path.join(run, "report.json")
    if not os.path.isfile(path):
        raise DatasheetError(f"{rel(path)}: no such file (is the folder a finished `signoff run`?)")
    try:
        with open(path) as fh:
            report = json.load(fh)
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise DatasheetError(f"{rel(path)}: not JSON ({exc})") from None
    for key, kind in (("name", str), ("verdict", str), ("figures", dict), ("checks", dict)):
        if not isinstance(report.get(key), kind):
            raise DatasheetError(f"{rel(path)}: no {key} of type {kind.__name__}")
    if report["verdict"] not in VERDICTS:
        raise DatasheetError(f"{rel(path)}: verdict {report['verdict']!r} is none of {', '.join(VERDICTS)}")
    for name, value in report["figures"].items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DatasheetError(f"{rel(path)}: figure {name} is {value!r}, not a finite number")
    for name, check in report["checks"].items():
        if not isinstance(check, dict) or "status" not in check or not isinstance(check.get("items", []), list):
            raise DatasheetError(f"{rel(path)}: check {name} has no status or items")
    report["_mtime"] = os.path.getmtime(path)
    return report


def verdict_line(report):
    """The verdict line as signoff prints it, rebuilt from report.json."""
    checks = report["checks"]

    def named(*states):
        return [name for name, check in checks.items() if check["status"] in states]

    parts = [f"{len(named('pass'))} passed"] + [f"{words}: {', '.join(names)}" for words, names in (
        ("failed", named("fail", "error")), ("open", named("open")), ("not applicable", named("n/a")),
        ("not run", report.get("not_run") or [])) if names]
    tail = "" if report["verdict"] == "PASS" else " (not signed off)"
    return f"SIGNOFF {report['verdict']} {report['name']}{tail}: {'; '.join(parts)}"


def read_pending(path):
    """[(key, reason)] of signoff/pending: a key, spaces, the reason."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{rel(path)}: no such file")
    entries = []
    with open(path) as fh:
        for n, line in enumerate(fh, start=1):
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            parts = line.strip().split(None, 1)
            if len(parts) != 2:
                raise DatasheetError(f"{rel(path)}:{n}: a key with no reason")
            entries.append((parts[0], parts[1]))
    return entries


def pending_reason(pending, name, check, item):
    for key, reason in pending:
        if key.count(":") == 2 and fnmatch.fnmatchcase(f"{name}:{check}:{item}", key):
            return reason
        if key.count(":") == 1 and fnmatch.fnmatchcase(f"{name}:{check}", key):
            return reason
    return ""


def read_cells(folder):
    """{cell: 'extracted' | 'schematic' | 'kit'} from a run's cells.spice, or
    None without one. signoff heads each cell '* NAME' or '* NAME, extracted by ...'."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        return None
    with open(path, errors="replace") as fh:
        lines = fh.read().splitlines()
    cells = {}
    for head, nxt in zip(lines, lines[1:]):
        m = re.fullmatch(r"\* (\S+?)(, extracted\b.*)?", head.strip())
        sub = nxt.split()
        if m and len(sub) > 1 and sub[0].lower() == ".subckt" and sub[1] == m.group(1):
            name = m.group(1)
            cells[name] = "extracted" if m.group(2) else "kit" if name.startswith("sky130_") else "schematic"
    if not cells and any(ln.split()[:1] == [".subckt"] for ln in lines):
        raise DatasheetError(f"{rel(path)}: no cell headed '* NAME' above its .subckt")
    return cells   # empty for a command that simulates no cell (the encoder's flow)


def read_readme():
    """(first paragraph, block diagram, pin table) of README.md, as written there."""
    path = os.path.join(ROOT, "README.md")
    if not os.path.isfile(path):
        raise DatasheetError("README.md: no such file")
    with open(path) as fh:
        text = fh.read()
    m = re.match(r"# [^\n]+\n\n(.+?)\n\n```\n(.+?)\n```\n", text, re.S)
    if not m:
        raise DatasheetError("README.md: no title, first paragraph and block diagram (```) at the top")
    pins = re.search(r"\n## Pins\n\n(\|.+?)\n(?:\n|$)", text, re.S)
    if not pins:
        raise DatasheetError("README.md: no table under '## Pins'")
    return m.group(1).strip(), m.group(2), pins.group(1).strip()


# ---------------------------------------------------------------- formatting


def rel(path):
    path = os.path.abspath(path)
    return os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path


def shorten(text, n=200):
    """signoff's item text, cut at a clause when long."""
    if len(text) <= n:
        return text
    head = text.split("; ")[0]
    return head + " (...)" if len(head) <= n else text[:n].rsplit(" ", 1)[0] + " (...)"


def run_label(folder):
    """A run folder as the project names it: build/signoff/NAME, or its path."""
    shown = rel(folder)
    parts = os.path.abspath(folder).split(os.sep)
    if os.path.isabs(shown) and len(parts) >= 3 and parts[-3:-1] == ["build", "signoff"]:
        shown = "/".join(parts[-3:])
    return shown


def fmt(value):
    """Four significant figures; whole numbers up to 1e9 in full."""
    if value == 0:
        return "0"
    if 1e4 <= abs(value) < 1e9:
        return f"{value:.0f}"
    return f"{value:.4g}"


def limit_text(row_or_goal):
    lo, hi = row_or_goal.get("min") if isinstance(row_or_goal, dict) else row_or_goal.min, \
        row_or_goal.get("max") if isinstance(row_or_goal, dict) else row_or_goal.max
    if lo is not None and hi is not None:
        return f"{fmt(lo)} to {fmt(hi)}"
    if lo is not None:
        return f">= {fmt(lo)}"
    if hi is not None:
        return f"<= {fmt(hi)}"
    return "none"


def mode_label(params):
    if not params:
        return DASH
    words = []
    for k, v in params:
        if k == "fast" and v in MODE_NAMES:
            words.append(MODE_NAMES[v])
        elif k == "sub" and v in RESET_NAMES:
            words.append(RESET_NAMES[v])
        else:
            words.append(f"{k}={v}")
    return ", ".join(words)


def at_modes(row):
    """The parameter combinations of a row's 'at', as values.csv spells them."""
    combos = [()]
    for k, v in row.at.items():
        options = v if isinstance(v, list) else [v]
        combos = [c + ((k, str(o)),) for c in combos for o in options]
    return combos


def unit_of(name):
    return SUFFIX_UNITS.get(name.rpartition("_")[2].lower(), "")


def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(cell(x) for x in line) + " |" for line in lines]
    return "\n".join(out)


# ---------------------------------------------------------------- the datasheet's parts


class Sheet:
    """Everything the template's placeholders draw from."""

    def __init__(self, run, config_path=None, png_dir=None, out=None, plots=True, layout_run=None,
                 pending_path=None):
        self.run = os.path.abspath(run)
        if not os.path.isdir(self.run):
            raise DatasheetError(f"{run}: no such folder")
        self.report = read_report(self.run)
        self.values = read_values(self.run)
        name = self.report["name"]
        self.config = load_config(config_path or os.path.join(ROOT, "signoff", f"{name}.toml"))
        if self.config.name != name:
            raise DatasheetError(f"report.json is of configuration {name}, {rel(self.config.path)} of {self.config.name}")
        self.pending = read_pending(pending_path or os.path.join(ROOT, "signoff", "pending"))
        self.out = os.path.abspath(out or os.path.join(ROOT, "docs", "datasheet.md"))
        self.png_dir = os.path.abspath(png_dir or os.path.dirname(self.out))
        self.plots = plots
        self.layout_run = layout_run or os.path.join(os.path.dirname(self.run), "ifm_ota")
        self.notes = []             # footnotes of the characteristics
        self.by_row = {}
        rows = {r.name: r for r in self.config.rows}
        for v in self.values:
            row = rows.get(v.row)
            if row is None:
                raise DatasheetError(f"values.csv: row {v.row} is not in {rel(self.config.path)} "
                                     "or its limits: the run is of another configuration")
            if v.unit != row.unit:
                raise DatasheetError(f"values.csv: row {v.row} in {v.unit!r}, the configuration says {row.unit!r}")
            self.by_row.setdefault(v.row, []).append(v)
        self.items = {it["name"]: it for it in self.report["checks"].get("spec", {}).get("items", [])}
        self.goal_items = {it["name"]: it for it in self.report["checks"].get("goals", {}).get("items", [])}
        for row in self.config.rows:
            self._check_worst(row)
        self._cells = {}

    # ---- consistency of report.json and values.csv
    def _check_worst(self, row):
        values = [v.value for v in self.by_row.get(row.name, [])]
        key = f"spec.{row.name}"
        if values and key not in self.report["figures"]:
            raise DatasheetError(f"report.json has no figure {key}, values.csv has {len(values)} of row {row.name}")
        if key in self.report["figures"]:
            worst = self.report["figures"][key]
            if not values:
                raise DatasheetError(f"report.json has {key} = {worst}, values.csv has no value of row {row.name}")
            if not any(math.isclose(worst, v, rel_tol=1e-9, abs_tol=1e-12) for v in values):
                raise DatasheetError(f"report.json's {key} = {worst} is none of values.csv's values of the row")

    @property
    def marker(self):
        return (f"_Generated by {GENERATOR} from the run {self.run_label} "
                f"({self.when}, SIGNOFF {self.report['verdict']})._")

    @property
    def run_label(self):
        return run_label(self.run)

    @property
    def when(self):
        t = datetime.datetime.fromtimestamp(self.report["_mtime"], tz=datetime.timezone.utc)
        return t.strftime("%Y-%m-%d %H:%M UTC")

    def bench_ran(self, bench):
        return os.path.isdir(os.path.join(self.run, "spec", bench))

    def cells_of(self, bench, folder):
        key = (bench, folder)
        if key not in self._cells:
            self._cells[key] = read_cells(os.path.join(self.run, "spec", bench, folder))
        return self._cells[key]

    def folders(self, v):
        """Run folders behind one value: its own, or its samples' for a statistic."""
        if not v.statistic:
            return [v.folder]
        m = re.search(r"of (\d+) samples", v.statistic)
        if not m:
            raise DatasheetError(f"values.csv: statistic {v.statistic!r} of row {v.row} does not say 'of N samples'")
        base = v.folder
        return [f"{base}_sample_{i}" for i in range(1, int(m.group(1)) + 1)]

    def source(self, row, values):
        """Where a figure comes from: the model, the flow, or the netlists its runs simulated."""
        if row.bench in MODEL_BENCHES:
            return "model"
        if row.bench in FLOW_BENCHES:
            return "encoder flow"
        kinds = {}
        labels = set()
        for v in values:
            labels.add(v.netlist)
            for folder in self.folders(v):
                cells = self.cells_of(row.bench, folder)
                if cells is None:
                    continue
                for name, kind in cells.items():
                    kinds.setdefault(kind, set()).add(name)
        if not kinds:
            word = {"schematic": "schematic", "layout": "extracted layout", "configured": "configured netlist"}
            return " + ".join(word[x] for x in sorted(labels)) + " (signoff's word; no cells.spice)"
        extracted = sorted(kinds.get("extracted", ()))
        schematic = kinds.get("schematic")
        if extracted and schematic:
            return f"extracted {', '.join(extracted)} + schematic"
        if extracted:
            return f"extracted {', '.join(extracted)}"
        return "schematic"

    def netlist_words(self, bench, folder):
        cells = self.cells_of(bench, folder)
        if cells is None:
            return "netlists not recorded"
        extracted = sorted(n for n, k in cells.items() if k == "extracted")
        schematic = any(k == "schematic" for k in cells.values())
        if extracted:
            return f"extracted {', '.join(extracted)}" + " + schematic" * schematic
        return "schematic"

    # ---- {{conditions}}
    def conditions(self):
        lines = []
        for c in self.config.corners:
            rc = "/".join(x for x in (c.get("res"), c.get("cap")) if x)
            params = ", ".join(f"{k} {v} V" for k, v in c.get("params", {}).items())
            lines.append([c["name"], c.get("process", DASH), f"{c['vdd']:g} V", f"{c['temp']:g} C",
                          f"res {c.get('res')}, cap {c.get('cap')}" if rc else "typical", params or DASH])
        vdd = [c["vdd"] for c in self.config.corners]
        temp = [c["temp"] for c in self.config.corners]
        head = (f"The rows are run at the corners of {rel(self.config.limits_path)}: supply "
                f"{min(vdd):g} to {max(vdd):g} V, {min(temp):g} to {max(temp):g} C.")
        return head + "\n\n" + table(["corner", "process", "VDD", "temperature", "resistors, capacitors",
                                      "bench levels (vcm, vrst, vth)"], lines)

    # ---- {{run}}
    def run_section(self):
        r = self.report
        lines = [
            f"- Folder: {self.run_label}; configuration {r['name']} ({rel(self.config.path)}, "
            f"which includes {rel(self.config.limits_path)}); signoff {r.get('version', '?')}.",
            f"- report.json written {self.when} (the file's time).",
            f"- Verdict, as signoff prints it (rebuilt from report.json): `{verdict_line(r)}`. "
            "Only SIGNOFF PASS is signed off.",
        ]
        changed = []
        for path, digest in sorted(r.get("inputs", {}).items()):
            if path.startswith("build/"):
                continue   # built products (the GDS holds its build time)
            full = os.path.join(ROOT, path)
            if not os.path.isfile(full):
                changed.append(f"{path} (gone)")
                continue
            with open(full, "rb") as fh:
                if hashlib.sha256(fh.read()).hexdigest() != digest:
                    changed.append(path)
        if changed:
            lines.append(f"- Changed in this tree since the run: {', '.join(changed)}; "
                         "the figures below are those of the run.")
            print(f"datasheet: sources changed since the run: {', '.join(changed)}", file=sys.stderr)
        elif r.get("inputs"):
            lines.append("- The run's sources (report.json's inputs, build/ aside) equal this tree's.")
        checks = [[name, c["status"], f"{sum(i.get('status') == 'pass' for i in c.get('items', []))} of "
                   f"{len(c.get('items', []))}"] for name, c in r["checks"].items()]
        return "\n".join(lines) + "\n\n" + table(["check", "status", "items passed"], checks)

    # ---- {{characteristics}}
    def status(self, row, values):
        """(status words, footnote or '') of a row, from report.json and signoff/pending."""
        ran = self.bench_ran(row.bench)
        if row.stretch:
            words = "stretch, measured" if values else f"stretch, {NOT_RUN if not ran else 'no value'}"
            return words, ""
        item = self.items.get(row.name)
        if item is None:
            if values:
                raise DatasheetError(f"report.json's spec check has no item {row.name}, values.csv has its values")
            return NOT_RUN + " (no item in report.json)", ""
        if item.get("status") == "pass":
            if not values:
                raise DatasheetError(f"report.json passes {row.name}, values.csv has no value of it")
            return "met", ""
        reason = pending_reason(self.pending, self.report["name"], "spec", row.name) or item.get("pending", "")
        words = "**unmet**" + ("" if values else f", {NOT_RUN}" if not ran else ", no value")
        note = f"signoff: {shorten(item.get('text', ''))}."
        note += f" Pending: \"{reason}\"" if reason else " Not in signoff/pending."
        return words, note

    def footnote(self, name, note):
        """A note's number; rows with the same note share it."""
        if not note:
            return ""
        texts = [text for _, text in self.notes]
        if note not in texts:
            self.notes.append(([], note))
            texts.append(note)
        i = texts.index(note)
        if name not in self.notes[i][0]:
            self.notes[i][0].append(name)
        return f" [{i + 1}]"

    def row_lines(self, row):
        values = self.by_row.get(row.name, [])
        status, note = self.status(row, values)
        status += self.footnote(row.name, note)
        typical = self.config.typical
        order = [c["name"] for c in self.config.corners]
        if not values:
            modes = ", ".join(mode_label(m) for m in at_modes(row))
            corners = ", ".join(row.corners or order)
            run = f"{row.bench}: {corners}" + (f", {row.samples} seeds" if row.samples else "")
            src = "model" if row.bench in MODEL_BENCHES else "encoder flow" if row.bench in FLOW_BENCHES else DASH
            return [[row.about or row.name, modes, limit_text(row), DASH, DASH, DASH, row.unit, run, src, status]]
        lines = []
        groups = {}
        for v in values:
            groups.setdefault(v.params, []).append(v)
        for params in sorted(groups, key=lambda p: [x[1] for x in p]):
            vs = groups[params]
            numbers = [v.value for v in vs]
            corners = sorted({v.corner for v in vs}, key=lambda c: order.index(c) if c in order else len(order))
            run = f"{row.bench}: {', '.join(corners)}"
            stat = {v.statistic for v in vs if v.statistic}
            seeds = {v.sample for v in vs if v.sample}
            if stat:
                run += f", {'; '.join(sorted(stat))} (mean - 3 sigma, mean + 3 sigma)" if any(
                    "3sigma" in s for s in stat) else f", {'; '.join(sorted(stat))}"
                lo, typ, hi = fmt(min(numbers)), DASH, fmt(max(numbers))
            elif seeds:
                run += f", {len(seeds)} seeds"
                lo, typ, hi = fmt(min(numbers)), DASH, fmt(max(numbers))
            else:
                at_typ = [v.value for v in vs if v.corner == typical]
                typ = fmt(at_typ[0]) if len(at_typ) == 1 else DASH
                if len(vs) == 1 and vs[0].corner == typical:
                    lo = hi = DASH
                else:
                    lo, hi = fmt(min(numbers)), fmt(max(numbers))
            lines.append([row.about or row.name, mode_label(params), limit_text(row), lo, typ, hi,
                          row.unit, run, self.source(row, vs), status])
        return lines

    def goal_lines(self):
        lines = []
        for goal in self.config.goals:
            name = goal.get("figure", "")
            item = self.goal_items.get(name)
            value = self.report["figures"].get(name)
            if item is None:
                status = NOT_RUN + " (no item in report.json)"
            elif item.get("status") == "pass":
                status = "met"
            else:
                reason = pending_reason(self.pending, self.report["name"], "goals", name) or item.get("pending", "")
                note = f"signoff: {shorten(item.get('text', ''))}."
                note += f" Pending: \"{reason}\"" if reason else " Not in signoff/pending."
                status = "**unmet**" + ("" if value is not None else f", {NOT_MEASURED}") + self.footnote(name, note)
            lines.append([f"goal {name} = {goal.get('value', name)}", DASH, limit_text(goal), DASH,
                          fmt(value) if value is not None else DASH, DASH, unit_of(name),
                          "formula of the rows named", "model and transistors", status])
        return lines

    def characteristics(self):
        self.notes = []
        header = ["parameter", "mode", "limit", "min", "typ", "max", "unit", "runs", "from", "status"]
        spec_rows = [r for r in self.config.rows if r.origin == rel(self.config.limits_path)]
        own_rows = [r for r in self.config.rows if r.origin != rel(self.config.limits_path)]
        out = [f"Specification rows ({rel(self.config.limits_path)}) and its goals:", "",
               table(header, [ln for r in spec_rows for ln in self.row_lines(r)] + self.goal_lines()), "",
               f"Project rows ({rel(self.config.path)}):", "",
               table(header, [ln for r in own_rows for ln in self.row_lines(r)])]
        if self.notes:
            out += ["", "Notes on the status column:", ""]
            out += [f"{i}. {', '.join(names)}: {note}" for i, (names, note) in enumerate(self.notes, start=1)]
        return "\n".join(out)

    # ---- {{netlists}}
    def netlists(self):
        lines = []
        for bench in self.config.benches:
            folder = os.path.join(self.run, "spec", bench)
            labels = sorted({v.netlist for r in self.config.rows if r.bench == bench
                             for v in self.by_row.get(r.name, [])})
            if not os.path.isdir(folder):
                lines.append([bench, NOT_RUN, DASH, DASH, DASH])
                continue
            runs = sorted(os.listdir(folder))
            cells = next((c for c in (self.cells_of(bench, r) for r in runs) if c is not None), None)
            if cells is None:
                lines.append([bench, "no cells.spice in its runs", DASH, DASH, ", ".join(labels) or DASH])
                continue

            def names(kind):
                return ", ".join(sorted(n for n, k in cells.items() if k == kind)) or DASH
            lines.append([bench, names("extracted"), names("schematic"), names("kit"), ", ".join(labels) or DASH])
        return table(["bench", "extracted (Magic)", "schematic", "kit cells (the kit's SPICE)",
                      "values.csv's netlist"], lines)

    # ---- {{figure:NAME}}
    def figure(self, name):
        figures = self.report["figures"]
        if name in figures:
            return f"{fmt(figures[name])} {unit_of(name)}".strip()
        rows = [r for r in self.config.rows if r.figure == name]
        found = []
        for row in rows:
            for v in self.by_row.get(row.name, []):
                found.append((v.value, row.unit, v.where))
        if not found:
            return NOT_MEASURED
        found = sorted(set(found), key=lambda x: x[2])
        return "; ".join(f"{fmt(v)} {u} ({w})".replace("  ", " ") for v, u, w in found)

    # ---- {{model}}, {{encoder}}
    def row_table(self, benches):
        lines = []
        for row in self.config.rows:
            if row.bench not in benches:
                continue
            values = self.by_row.get(row.name, [])
            status, note = self.status(row, values)
            if note:
                status += f": {note.split('Pending: ', 1)[-1]}" if "Pending: " in note else f": {note}"
            shown = "; ".join(f"{fmt(v.value)} ({v.where})" for v in values) or NOT_MEASURED
            lines.append([row.figure, row.about, limit_text(row), shown, row.unit, status])
        return lines

    def model(self):
        lines = self.row_table(("model", "model_long"))
        for goal in self.config.goals:
            name = goal.get("figure", "")
            value = self.report["figures"].get(name)
            item = self.goal_items.get(name, {})
            reason = pending_reason(self.pending, self.report["name"], "goals", name) or item.get("pending", "")
            status = "met" if item.get("status") == "pass" else "**unmet**" + (f": \"{reason}\"" if reason else "")
            lines.append([name, goal.get("value", ""), limit_text(goal),
                          fmt(value) if value is not None else NOT_MEASURED, unit_of(name), status])
        out = table(["figure", "what", "limit", "value (where)", "unit", "status"], lines)
        printed = self.printed("model")
        if printed:
            runs = sorted(printed)
            names = list(dict.fromkeys(n for r in runs for n in printed[r]))
            out += ("\n\nThe model's parameters and figures, as bench model printed them in each run "
                    "(spec/model/RUN/command.log):\n\n" + table(
                        ["figure", *runs], [[n, *(fmt(printed[r][n]) if n in printed[r] else DASH for r in runs)]
                                            for n in names]))
        else:
            out += f"\n\nThe model's parameters: {NOT_MEASURED} (bench model {NOT_RUN})."
        return out

    def by_figure(self, figure):
        """{(corner, fast, sub, sample): value} of every row that reads the figure (sample 0: no mismatch)."""
        found = {}
        for row in self.config.rows:
            if row.figure != figure:
                continue
            for v in self.by_row.get(row.name, []):
                params = dict(v.params)
                key = (v.corner, params.get("fast", "0"), params.get("sub", "0"), v.sample)
                if key in found and found[key] != v.value:
                    raise DatasheetError(f"values.csv: {figure} at {v.where} is both {found[key]} and {v.value}")
                found[key] = v.value
        return found

    def corner_mode_table(self, columns):
        """Corner and speed down, each (label, figure, sub) across; mismatch samples left out."""
        order = [c["name"] for c in self.config.corners]
        figures = {(fig, sub): self.by_figure(fig) for _, fig, sub in columns}
        lines = []
        for corner in order:
            for fast in ("0", "1"):
                cells = []
                for _, fig, sub in columns:
                    value = figures[(fig, sub)].get((corner, fast, sub, 0))
                    cells.append(fmt(value) if value is not None else DASH)
                if any(c != DASH for c in cells):
                    lines.append([corner, MODE_NAMES[fast], *cells])
        if not lines:
            return f"{', '.join(sorted({f for _, f, _ in columns}))}: {NOT_MEASURED}."
        return table(["corner", "speed", *(label for label, _, _ in columns)], lines)

    # ---- {{modes}}: the two reset modes side by side, main bench
    def modes(self):
        return self.corner_mode_table([
            ("SER basic (dB)", "main.ser_db", "0"), ("SER SUB (dB)", "main.ser_db", "1"),
            ("spikes a period, SUB", "main.spikes_per_period", "1"),
            ("power basic (nW)", "main.power_nw", "0"), ("power SUB (nW)", "main.power_nw", "1"),
            ("bad decisions basic", "main.bad_decisions", "0"), ("bad decisions SUB", "main.bad_decisions", "1")])

    # ---- {{multitone}}: the model's three-tone record in both reset modes
    def multitone(self):
        return self.corner_mode_table([
            ("SER basic (dB)", "model.multitone_ser_db", "0"), ("SER SUB (dB)", "model.multitone_ser_sub_db", "0"),
            ("SUB over basic (dB)", "model.multitone_gain_db", "0")])

    def printed(self, bench):
        """{run folder: {name: value}} of the 'name = number' lines in a bench's run.log and post.log (a deck) or command.log (a command)."""
        folder = os.path.join(self.run, "spec", bench)
        if not os.path.isdir(folder):
            return {}
        runs = {}
        for sub in sorted(os.listdir(folder)):
            found = {}
            for log in ("run.log", "post.log", "command.log"):
                path = os.path.join(folder, sub, log)
                if not os.path.isfile(path):
                    continue
                with open(path, errors="replace") as fh:
                    for n, line in enumerate(fh, start=1):
                        m = re.fullmatch(r"\s*([A-Za-z_]\w*) = (\S+)\s*", line)
                        if m:
                            found[m.group(1)] = _number(m.group(2), f"{rel(path)}:{n}")
            if found:
                runs[sub] = found
        return runs

    def encoder(self):
        return table(["figure", "what", "limit", "value (where)", "unit", "status"],
                     self.row_table(("encoder", "encoder_flow")))

    # ---- {{layout}}
    def layout(self):
        path = os.path.join(self.layout_run, "report.json")
        if not os.path.isfile(path):
            return (f"The drawn OTA's own configuration (signoff/ifm_ota.toml) was not run beside this "
                    f"folder ({run_label(self.layout_run)}): DRC, LVS and extraction are {NOT_MEASURED}.")
        rep = read_report(self.layout_run)
        lines = []
        for check in ("drc", "lvs", "pex", "spec", "faults"):
            c = rep["checks"].get(check)
            if c is None:
                lines.append([check, NOT_MEASURED, DASH])
                continue
            texts = "; ".join(f"{i['name']}: {shorten(i.get('text', ''))}" for i in c.get("items", [])) or DASH
            lines.append([check, c["status"], texts])
        figs = "; ".join(f"{k} = {fmt(v)}" for k, v in sorted(rep["figures"].items()))
        when = datetime.datetime.fromtimestamp(rep["_mtime"], tz=datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        return (f"From {run_label(self.layout_run)}/report.json ({when}): `{verdict_line(rep)}`. Figures: {figs}.\n\n"
                + table(["check", "status", "what signoff found"], lines))

    # ---- {{pending}}
    def pending_section(self):
        return "\n".join(f"- `{key}`: {reason}" for key, reason in self.pending) or "- none"

    # ---- {{png:FILE}}
    def png(self, name):
        if not self.plots:
            return f"*({name} not drawn: {GENERATOR} ran with --no-plots)*"
        path = os.path.join(self.png_dir, name)
        return f"![{name}]({os.path.relpath(path, os.path.dirname(self.out))})"


# ---------------------------------------------------------------- curves


def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    return plt


def _save(fig, path):
    """A small PNG: 100 dpi, at most PNG_MAX_PX wide, PNG_COLOURS colours."""
    import io

    from PIL import Image

    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=100)
    image = Image.open(buf)
    if max(image.size) > PNG_MAX_PX:
        raise DatasheetError(f"{rel(path)}: {image.size[0]} x {image.size[1]} px, above {PNG_MAX_PX}")
    image.convert("RGB").quantize(colors=PNG_COLOURS).save(path, optimize=True)
    return path


def ota_gm_curves(sheet):
    """{(corner, fast): (vid V, gm nS)} from each ota_dc run; every corner and mode must be there."""
    from recon.measure import gm_at, read_wrdata

    curves = {}
    for corner in (c["name"] for c in sheet.config.corners):
        for fast in ("0", "1"):
            path = os.path.join(sheet.run, "spec", "ota_dc", f"{corner}_fast_{fast}", "ota_dc.dat")
            if not os.path.isfile(path):
                raise DatasheetError(f"ota-gm.png needs {rel(path)}: no such file ({NOT_RUN}?)")
            try:
                d = read_wrdata(path, ["vid", "iout"])
                curves[(corner, fast)] = (d["vid"], gm_at(d["vid"], d["iout"], d["vid"]) * 1e9)
            except ValueError as exc:
                raise DatasheetError(f"ota-gm.png: {exc}") from None
    return curves


def plot_ota_gm(sheet, path):
    curves = ota_gm_curves(sheet)
    plt = _pyplot()
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.6))
    for ax, fast in zip(axes, ("0", "1")):
        for i, corner in enumerate(c["name"] for c in sheet.config.corners):
            vid, gm = curves[(corner, fast)]
            ax.plot(vid * 1e3, gm, color=f"C{i}", lw=1.2, label=corner)
        for x in (-150, 150):
            ax.axvline(x, color="0.5", lw=0.7, ls=":")
        ax.set_title(f"{MODE_NAMES[fast]} mode (FAST = {fast}): gm = d iout / d vid")
        ax.set_xlabel("differential input vid (mV)")
        ax.set_ylabel("gm (nS)")
        ax.set_ylim(bottom=0)
        ax.grid(alpha=0.3)
        ax.legend(loc="lower center")
    netlist = sheet.netlist_words("ota_dc", f"{sheet.config.typical}_fast_0")
    fig.suptitle(f"OTA DC transfer, ota_dc bench ({netlist}), run of {sheet.when}; dotted: +-150 mV", fontsize=8)
    fig.tight_layout()
    _save(fig, path)
    plt.close(fig)


MAIN_COLUMNS = ["time", "clk", "spike", "fast", "isup", "sig", "vsup", "under", "vint", "vth", "fire", "rst"]


def main_traces(sheet, corner, fast="0"):
    """The main bench's record at one corner and mode, its spikes, and the
    reconstruction as main_post scores it; the SER must equal values.csv's."""
    import numpy as np

    from recon import central_grid, mode_for, reconstruct, score_edges, windows_from_edges
    from recon.measure import read_wrdata, spike_indices
    from recon.score import ser_fit_db

    where = f"{corner} fast={fast}"
    path = os.path.join(sheet.run, "spec", "main", f"{corner}_fast_{fast}", "main.dat")
    if not os.path.isfile(path):
        raise DatasheetError(f"main-waveforms.png needs {rel(path)}: no such file ({NOT_RUN}?)")
    printed = {v.value for r in sheet.config.rows if r.figure == "main.ser_db"
               for v in sheet.by_row.get(r.name, []) if v.where == where}
    if len(printed) != 1:
        raise DatasheetError(f"values.csv holds {len(printed)} values of main.ser_db at {where}, not one")
    try:
        d = read_wrdata(path, MAIN_COLUMNS)
        mode = mode_for(fast == "1")
        t = d["time"]
        k = spike_indices(t, d["clk"], d["spike"], d["vsup"], mode.T)
        grid = central_grid(mode.f_sig)
        ref = np.interp(grid, t, d["sig"])
        ser = score_edges(k, mode, grid, ref)
        start, end = windows_from_edges(k, mode.T, mode.tau_r, mode.tau_g)
        x_hat = reconstruct(start, end, 1.0, mode.band)
    except ValueError as exc:
        raise DatasheetError(f"main-waveforms.png: {rel(path)}: {exc}") from None
    (value,) = printed
    if abs(ser - value) > 1e-3 * max(1.0, abs(value)):
        raise DatasheetError(f"main-waveforms.png: SER {ser:.6g} dB from {rel(path)}, values.csv says {value:.6g}: "
                             "recon/ no longer scores as in the run")
    # the gain and offset fit of the score, over the central period
    est = x_hat(grid)
    a = np.column_stack([est, np.ones_like(est)])
    coef, *_ = np.linalg.lstsq(a, ref, rcond=None)
    if abs(ser_fit_db(ref, est) - ser) > 1e-9:
        raise DatasheetError("main-waveforms.png: the fit does not reproduce score_edges")
    dense = np.linspace(t[0], t[-1], 4001)
    fitted = coef[0] * x_hat(dense) + coef[1]
    return {"d": d, "mode": mode, "k": k, "ser": ser, "dense": dense, "fitted": fitted, "grid": grid}


def plot_main(sheet, path):
    import numpy as np

    corner = sheet.config.typical
    tr = main_traces(sheet, corner, "0")
    d, mode = tr["d"], tr["mode"]
    t = d["time"] * 1e3
    step = max(1, t.size // 8000)
    plt = _pyplot()
    fig, (ax, sx, rx) = plt.subplots(3, 1, figsize=(8, 5), sharex=True,
                                    gridspec_kw={"height_ratios": [2.2, 0.6, 2.2]})
    ax.plot(t[::step], d["vint"][::step], lw=0.6, color="C0", label="VINT")
    ax.axhline(np.median(d["vth"]), color="C3", lw=0.8, ls="--", label="VTH")
    vrst = dict(next(c for c in sheet.config.corners if c["name"] == corner).get("params", {})).get("vrst")
    if vrst is None:
        raise DatasheetError(f"main-waveforms.png: corner {corner} has no parameter vrst")
    ax.axhline(vrst, color="C2", lw=0.8, ls=":", label=f"VRST ({vrst:g} V)")
    ax.set_ylabel("V")
    ax.set_ylim(0.5, np.median(d["vth"]) + 0.1)
    ax.legend(loc="upper right", ncol=3)
    netlist = sheet.netlist_words("main", f"{corner}_fast_0")
    ax.set_title(f"main bench, {corner}, {mode.name} mode (T = {mode.T * 1e6:g} us), {netlist}, run of {sheet.when}")
    sx.vlines(tr["k"] * mode.T * 1e3, 0, 1, color="C3", lw=0.9)
    sx.set_yticks([0.5], ["SPIKE"])
    sx.set_ylim(0, 1)
    t0, t1 = 0.5 / mode.f_sig * 1e3, 1.5 / mode.f_sig * 1e3
    rx.axvspan(t0, t1, color="0.92", label="scored period")
    rx.plot(t[::step], d["sig"][::step] * 1e3, color="0.2", lw=1.0, label="input INP - INN")
    rx.plot(tr["dense"] * 1e3, tr["fitted"] * 1e3, color="C1", lw=1.0, ls="--",
            label=f"reconstruction from spikes (gain, offset fitted): SER {tr['ser']:.1f} dB")
    scored = (tr["dense"] >= t0 / 1e3) & (tr["dense"] <= t1 / 1e3)
    err = tr["fitted"] - np.interp(tr["dense"], d["time"], d["sig"])
    rx.plot(tr["dense"][scored] * 1e3, 10 * err[scored] * 1e3, color="C3", lw=0.7,
            label="error x 10, scored period")
    rx.set_ylabel("mV")
    rx.set_xlabel("time (ms)")
    rx.legend(loc="lower left")
    fig.tight_layout()
    _save(fig, path)
    plt.close(fig)
    return tr["ser"]


# the model prints its SUB-mode SER under a figure of its own
SER_QUANTITIES = {"ser_db": None, "ser_sub_db": "1"}


def ser_points(sheet):
    """{(source, kind, corner, fast, sub): [SER dB]}: main rows, and model rows when present."""
    points = {}
    seen = {}
    for row in sheet.config.rows:
        if row.quantity not in SER_QUANTITIES:
            continue
        source = "transistors" if row.bench == "main" else row.bench
        for v in sheet.by_row.get(row.name, []):
            params = dict(v.params)
            fast = params.get("fast", "0")
            sub = SER_QUANTITIES[row.quantity] or params.get("sub", "0")
            key = (source, row.quantity, v.where)
            if key in seen:
                if seen[key] != v.value:
                    raise DatasheetError(f"values.csv: {row.figure} at {v.where} is both {seen[key]} and {v.value}")
                continue
            seen[key] = v.value
            kind = "seeds" if v.sample else "corner"
            points.setdefault((source, kind, v.corner, fast, sub), []).append(v.value)
    if not any(k[0] == "transistors" and k[1] == "corner" for k in points):
        raise DatasheetError(f"ser-corners.png: values.csv holds no main.ser_db at a corner ({NOT_RUN}?)")
    return points


def plot_ser(sheet, path):
    import numpy as np

    points = ser_points(sheet)
    corners = [c["name"] for c in sheet.config.corners]
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=(8, 4.5))
    # four bars a corner: slow basic, slow SUB, fast basic, fast SUB
    width = 0.2
    x = np.arange(len(corners))
    slots = [(f, r) for f in ("0", "1") for r in ("0", "1")]

    def place(i, fast, sub):
        return x[i] + (slots.index((fast, sub)) - 1.5) * width

    for j, (fast, sub) in enumerate(slots):
        xs, ys = [], []
        for i, corner in enumerate(corners):
            v = points.get(("transistors", "corner", corner, fast, sub))
            if v:
                xs.append(place(i, fast, sub))
                ys.append(v[0])
        if not xs:
            continue
        bars = ax.bar(xs, ys, width, color=f"C{j}", alpha=0.8,
                      label=f"transistors, {MODE_NAMES[fast]}, {RESET_NAMES[sub]}")
        ax.bar_label(bars, fmt="%.1f", fontsize=6)
        seeds = [(i, v) for i, corner in enumerate(corners)
                 for v in points.get(("transistors", "seeds", corner, fast, sub), [])]
        if seeds:
            ax.plot([place(i, fast, sub) for i, _ in seeds], [v for _, v in seeds], "k.", ms=5,
                    label=f"transistors, {MODE_NAMES[fast]}, {RESET_NAMES[sub]}, {len(seeds)} mismatch seeds")
    marks = {"model": "D", "model_long": "^"}
    model_found = False
    labelled = set()
    for (source, kind, corner, fast, sub), vals in sorted(points.items()):
        if source == "transistors":
            continue
        model_found = True
        label = f"{source}, {MODE_NAMES[fast]}, {RESET_NAMES[sub]}"
        ax.plot([place(corners.index(corner), fast, sub)] * len(vals), vals, marks.get(source, "s"),
                color="C5" if source == "model" else "C6", ms=5, mfc="none" if sub == "1" else None,
                label=None if label in labelled else label)
        labelled.add(label)
    limits = {}
    for r in sheet.config.rows:
        if r.figure == "main.ser_db" and r.min is not None:
            limits.setdefault(r.min, []).append(r.name)
    for i, (lim, names) in enumerate(sorted(limits.items(), reverse=True)):
        ax.axhline(lim, color="C3", lw=0.9, ls=("--", ":", "-.")[i % 3], label=f">= {lim:g} dB: {', '.join(names)}")
    ax.set_xticks(x, corners)
    ax.set_xlim(-0.6, len(corners) - 0.4)
    ax.set_ylabel("SER (dB), central period, gain and offset fitted")
    top = max(v for vals in points.values() for v in vals)
    ax.set_ylim(0, top + 12)
    note = "" if model_found else "; model: not run in this folder"
    ax.set_title(f"SER against corner and mode (main bench), run of {sheet.when}{note}")
    ax.legend(loc="upper left", ncol=3, fontsize=6)
    ax.grid(axis="y", alpha=0.3)
    fig.tight_layout()
    _save(fig, path)
    plt.close(fig)


PLOTS = {"ota-gm.png": plot_ota_gm, "main-waveforms.png": plot_main, "ser-corners.png": plot_ser}


# ---------------------------------------------------------------- template


def render(sheet, template):
    intro, diagram, pins = read_readme()
    parts = {
        "generated": lambda: sheet.marker,
        "intro": lambda: f"{intro}\n\n_From README.md, copied by {GENERATOR}._",
        "block_diagram": lambda: f"```\n{diagram}\n```",
        "pins": lambda: f"{pins}\n\n_From README.md's pin table, copied by {GENERATOR}._",
        "conditions": sheet.conditions,
        "run": sheet.run_section,
        "characteristics": sheet.characteristics,
        "netlists": sheet.netlists,
        "model": sheet.model,
        "encoder": sheet.encoder,
        "modes": sheet.modes,
        "multitone": sheet.multitone,
        "layout": sheet.layout,
        "pending": sheet.pending_section,
    }
    # the template's own leading comment is for its readers, not the datasheet's
    template = re.sub(r"\A<!--.*?-->\n+", "", template, flags=re.S)

    def fill(m):
        key = m.group(1)
        if key.startswith("figure:"):
            return sheet.figure(key[len("figure:"):])
        if key.startswith("png:"):
            name = key[len("png:"):]
            if name not in PLOTS and not os.path.isfile(os.path.join(ROOT, "docs", name)):
                raise DatasheetError(f"template: {{{{png:{name}}}}} is no curve of {GENERATOR} and no file in docs/")
            if name not in PLOTS:
                return f"![{name}]({os.path.relpath(os.path.join(ROOT, 'docs', name), os.path.dirname(sheet.out))})"
            return sheet.png(name)
        if key not in parts:
            raise DatasheetError(f"template: unknown placeholder {{{{{key}}}}}")
        return parts[key]()

    text = re.sub(r"\{\{([\w:.-]+)\}\}", fill, template)
    if "{{" in text or "}}" in text:
        raise DatasheetError("template: a placeholder is left that does not read {{name}}")
    header = (f"<!-- Generated by {GENERATOR} from docs/datasheet.in.md and {sheet.run_label}; "
              "edit the template, not this file. -->\n")
    return header + text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--run", required=True, help="folder of a finished `signoff run` (build/signoff/appifm)")
    parser.add_argument("--out", default=os.path.join(ROOT, "docs", "datasheet.md"))
    parser.add_argument("--png-dir", default=None, help="where the curves go (default: --out's folder)")
    parser.add_argument("--template", default=TEMPLATE)
    parser.add_argument("--config", default=None, help="default: signoff/NAME.toml of report.json's name")
    parser.add_argument("--layout-run", default=None, help="the drawn OTA's run (default: RUN/../ifm_ota)")
    parser.add_argument("--no-plots", action="store_true", help="write the text alone; it says so")
    args = parser.parse_args(argv)
    try:
        sheet = Sheet(args.run, args.config, args.png_dir, args.out, not args.no_plots, args.layout_run)
        if not os.path.isfile(args.template):
            raise DatasheetError(f"{rel(args.template)}: no such file")
        with open(args.template) as fh:
            text = render(sheet, fh.read())
        drawn = []
        if sheet.plots:
            os.makedirs(sheet.png_dir, exist_ok=True)
            for name, draw in PLOTS.items():
                path = os.path.join(sheet.png_dir, name)
                draw(sheet, path)
                drawn.append(f"{rel(path)} ({os.path.getsize(path) // 1000} kB)")
        os.makedirs(os.path.dirname(sheet.out), exist_ok=True)
        with open(sheet.out, "w") as fh:
            fh.write(text)
    except DatasheetError as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {rel(sheet.out)} from {sheet.run_label} ({sheet.when}, "
          f"SIGNOFF {sheet.report['verdict']})" + (f"; {', '.join(drawn)}" if drawn else "; no curves (--no-plots)"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
