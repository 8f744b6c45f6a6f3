"""docs/ideal-clocked-ser.md matches what its generator computes today."""

import importlib.util
import os
import re

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def load_script():
    path = os.path.join(ROOT, "scripts", "ideal_clocked_ser.py")
    spec = importlib.util.spec_from_file_location("ideal_clocked_ser", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def table(md):
    rows = {}
    for line in md.splitlines():
        m = re.fullmatch(r"\| ([\d.]+) \| (\d+) \| ([\d.]+) \(\d+-\d+\) \| ([\d.]+) \| ([\d.]+) \|", line)
        if m:
            rows[float(m.group(1))] = list(m.group(2, 3, 4, 5))
    return rows


def test_curve_document_is_current(monkeypatch):
    script = load_script()
    with open(script.MD) as fh:
        md = fh.read()
    rows = table(md)
    assert sorted(rows) == sorted(float(c) for c in script.C_INT_PF)
    pick = float(re.search(r"points to C_int = ([\d.]+) pF", md).group(1))
    assert script.CHOICE_RANGE[0] <= pick <= script.CHOICE_RANGE[1]
    monkeypatch.setattr(script, "C_INT_PF", [pick])
    (row,) = script.sweep()
    assert rows[pick] == [f"{row['theta'] * 1e6:.0f}", f"{row['spikes']:.1f}",
                          f"{row['ser_mean']:.1f}", f"{row['ser_worst']:.1f}"]


def test_curve_png_is_small():
    size = os.path.getsize(os.path.join(ROOT, "docs", "ideal-clocked-ser.png"))
    assert 0 < size < 60_000
