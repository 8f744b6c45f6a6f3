"""Figures of an ifm_encoder flow run, read from the flow's reports.

    python3 flow/flow_figures.py --route-log 5_2_route.log --route-drc 5_route_drc.rpt \
        --antennas drt_antennas.log --gds-drc 6_drc.lyrdb --sta-slow sta_slow.rpt \
        --sta-fast sta_fast.rpt --synth-stat synth_stat.txt

Prints `name = value` lines: synth_cells, setup_slack_slow_ns, hold_slack_slow_ns,
setup_slack_fast_ns, hold_slack_fast_ns, violations (routed DRC, antenna nets,
and the flow's KLayout DRC of the final GDS).
A missing file or section, or a line that can't be read, prints no figure for
what it feeds, a reason on stderr, and exits 1.
"""

import argparse
import re
import sys
import xml.etree.ElementTree as ElementTree

NUMBER = r"-?\d+(?:\.\d+)?"

# detailed_route's count after each pass; the last one is the routed result
DRC_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
# check_antennas after routing (older versions add "in N nets")
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations(?: in \d+ nets)?\.$")
# one entry of detailed_route's -output_drc report
DRC_ENTRY = re.compile(r"^violation type: \S.*$")
# report_worst_slack -max / -min
WORST_SLACK = re.compile(rf"^worst slack (max|min) ({NUMBER})$")
# Yosys's stat: "   410 3.97E+03 cells"
SYNTH_CELLS = re.compile(r"^\s*(\d+)(?:\s+\S+)?\s+cells$")


class FlowReportError(Exception):
    """A report is missing, lacks a section, or has a line that can't be read."""


def read(path):
    try:
        with open(path) as fh:
            return fh.read()
    except OSError as err:
        raise FlowReportError(f"{path}: can't be read ({err.strerror})") from None


def marked(lines, marker, pattern, where):
    """Each line that starts with marker must match pattern: their matches."""
    found = []
    for line in lines:
        line = line.rstrip("\n")
        if line.strip().startswith(marker):
            match = pattern.match(line.strip())
            if not match:
                raise FlowReportError(f"{where}: can't read line {line.strip()!r}")
            found.append((line, match))
    return found


def route_drc(log_text, report_text, where="route"):
    """Routed DRC violations: the last count of detailed_route in its log, which
    its -output_drc report must agree with (one entry a violation)."""
    counts = marked(log_text.splitlines(), "[INFO DRT-0199]", DRC_COUNT, f"{where} log")
    if not counts:
        raise FlowReportError(f"{where} log: no detailed_route violation count (DRT-0199)")
    count = int(counts[-1][1].group(1))
    entries = marked(report_text.splitlines(), "violation type:", DRC_ENTRY, f"{where} DRC report")
    if len(entries) != count:
        raise FlowReportError(f"{where}: the log counts {count} DRC violations, the report lists {len(entries)}")
    return count


def antenna_nets(log_text, report_text, where="route"):
    """Antenna violations: nets that the check after routing found (its last
    count, after the last routing pass); the report must name none when it is 0."""
    lines = log_text.splitlines()
    last_pass = max((i for i, line in enumerate(lines) if line.startswith("[INFO DRT-0199]")), default=-1)
    if last_pass < 0:
        raise FlowReportError(f"{where} log: no detailed_route violation count (DRT-0199)")
    counts = marked(lines[last_pass:], "[INFO ANT-0002]", ANTENNA_NETS, f"{where} log")
    if not counts:
        raise FlowReportError(f"{where} log: no antenna check after routing (ANT-0002)")
    count = int(counts[-1][1].group(1))
    named = [line for line in report_text.splitlines() if line.strip().startswith("Net")]
    if count == 0 and named:
        raise FlowReportError(f"{where}: the log counts no antenna violation, the report names {len(named)} nets")
    return count


def gds_drc(text, where="GDS DRC report"):
    """Markers of the flow's KLayout DRC (make drc) on the final GDS."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as err:
        raise FlowReportError(f"{where}: can't be read ({err})") from None
    items = root.find("items")
    if root.tag != "report-database" or root.findtext("top-cell") != "ifm_encoder" or items is None:
        raise FlowReportError(f"{where}: not a KLayout report of ifm_encoder with its items")
    return len(items.findall("item"))


def section(lines, begin, end, where):
    """Lines strictly between the begin and end markers, which must both be there."""
    try:
        first = lines.index(begin)
        last = lines.index(end, first + 1)
    except ValueError:
        raise FlowReportError(f"{where}: no section '{begin}' ... '{end}'") from None
    return [line for line in lines[first + 1:last] if line.strip()]


def sta_slacks(text, corner, where=None):
    """Worst setup and hold slack (ns) of flow/encoder_sta.tcl's report at one
    corner; its constraint and electrical checks must be clean."""
    where = where or f"{corner} timing report"
    lines = [line.rstrip("\n") for line in text.splitlines()]
    if not lines or lines[0] != f"encoder_sta corner {corner}":
        raise FlowReportError(f"{where}: not a report of the {corner} corner")
    if "encoder_sta end" not in lines:
        raise FlowReportError(f"{where}: ends early (no 'encoder_sta end')")
    unconstrained = section(lines, "check_setup begin", "check_setup end", where)
    if unconstrained:
        raise FlowReportError(f"{where}: check_setup is not clean: {unconstrained[0].strip()}")
    electrical = section(lines, "electrical begin", "electrical end", where)
    if electrical:
        raise FlowReportError(f"{where}: slew, capacitance or fanout violated: {electrical[0].strip()}")
    slacks = {}
    for _, match in marked(lines, "worst slack", WORST_SLACK, where):
        if match.group(1) in slacks:
            raise FlowReportError(f"{where}: two worst {match.group(1)} slacks")
        slacks[match.group(1)] = float(match.group(2))
    for side in ("max", "min"):
        if side not in slacks:
            raise FlowReportError(f"{where}: no worst {side} slack")
    return slacks["max"], slacks["min"]


def synth_cells(text, where="synthesis statistics"):
    """Cells after synthesis (Yosys stat of the top module)."""
    # every line that ends in "cells" must read as a count
    found = [SYNTH_CELLS.match(line) for line in text.splitlines() if line.rstrip().endswith(" cells")]
    if not found:
        raise FlowReportError(f"{where}: no cell count")
    if any(match is None for match in found):
        raise FlowReportError(f"{where}: can't read its cell count")
    return int(found[-1].group(1))


def figures(route_log, route_drc_report, antennas, gds_drc_report, sta_slow, sta_fast, synth_stat):
    """(figures, errors): every figure that could be read, in order, and a
    reason for each that could not."""
    found, errors = {}, []

    def attempt(names, compute):
        try:
            values = compute()
        except FlowReportError as err:
            errors.append(str(err))
            return
        found.update(zip(names, values))

    attempt(["synth_cells"], lambda: [synth_cells(read(synth_stat))])
    attempt(["setup_slack_slow_ns", "hold_slack_slow_ns"], lambda: sta_slacks(read(sta_slow), "slow"))
    attempt(["setup_slack_fast_ns", "hold_slack_fast_ns"], lambda: sta_slacks(read(sta_fast), "fast"))

    def violations():
        log = read(route_log)
        parts = (route_drc(log, read(route_drc_report)), antenna_nets(log, read(antennas)),
                 gds_drc(read(gds_drc_report)))
        print("flow_figures: violations: {} routed DRC, {} antenna nets, {} in the GDS DRC".format(*parts),
              file=sys.stderr)
        return [sum(parts)]

    attempt(["violations"], violations)
    return found, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    for name in ("route-log", "route-drc", "antennas", "gds-drc", "sta-slow", "sta-fast", "synth-stat"):
        parser.add_argument(f"--{name}", required=True)
    args = parser.parse_args(argv)
    found, errors = figures(args.route_log, args.route_drc, args.antennas, args.gds_drc,
                            args.sta_slow, args.sta_fast, args.synth_stat)
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for reason in errors:
        print(f"flow_figures: {reason}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
