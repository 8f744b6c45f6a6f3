"""Figures of the encoder's flow run (flow/flow_figures.py), on self-made
report snippets in tests/cases/encoder_flow_*; no flow runs here.

  pass     a clean run as the flow leaves it: empty DRC and antenna reports
  failing  reads cleanly but misses its limits: hold -0.0412 ns at the fast
           corner, 1 routed DRC violation, 2 antenna nets, 1 marker of the
           GDS DRC
  missing  the fast corner's report has lost its worst hold slack
  garbled  the last DRC count of detailed_route is not a number
"""

import os
import shutil
import subprocess
import sys

import pytest

from flow import flow_figures

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
CASES = os.path.join(HERE, "cases")
FILES = {
    "route_log": "5_2_route.log",
    "route_drc_report": "5_route_drc.rpt",
    "antennas": "drt_antennas.log",
    "gds_drc": "6_drc.lyrdb",
    "sta_slow": "sta_slow.rpt",
    "sta_fast": "sta_fast.rpt",
    "synth_stat": "synth_stat.txt",
}


def paths(folder):
    return {key: os.path.join(folder, name) for key, name in FILES.items()}


def case(name):
    return os.path.join(CASES, f"encoder_flow_{name}")


def cli(folder):
    """flow_figures.py as the flow script calls it: (exit code, {name: text})."""
    p = paths(folder)
    args = ["--route-log", p["route_log"], "--route-drc", p["route_drc_report"],
            "--antennas", p["antennas"], "--gds-drc", p["gds_drc"], "--sta-slow", p["sta_slow"], "--sta-fast", p["sta_fast"],
            "--synth-stat", p["synth_stat"]]
    run = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "flow_figures.py"), *args],
                         capture_output=True, text=True, timeout=60)
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    return run.returncode, printed, run.stderr


@pytest.fixture
def copy_of_pass(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(case("pass"), folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ---------------------------------------------------------------- the cases


def test_pass_prints_every_figure():
    code, printed, err = cli(case("pass"))
    assert code == 0, err
    assert printed == {
        "synth_cells": "410",
        "setup_slack_slow_ns": "10.0243",
        "hold_slack_slow_ns": "0.3281",
        "setup_slack_fast_ns": "9.9729",
        "hold_slack_fast_ns": "0.1245",
        "violations": "0",
    }


def test_failing_keeps_the_sign_and_sums_the_violations():
    code, printed, err = cli(case("failing"))
    assert code == 0, err                      # read cleanly; the limits judge it
    assert float(printed["hold_slack_fast_ns"]) == pytest.approx(-0.0412)
    assert float(printed["hold_slack_slow_ns"]) == pytest.approx(0.3281)
    assert printed["violations"] == "4"        # 1 routed DRC + 2 antenna nets + 1 GDS DRC


def test_missing_section_fails_and_prints_no_figure_for_it():
    code, printed, err = cli(case("missing"))
    assert code == 1
    assert "no worst min slack" in err
    assert "hold_slack_fast_ns" not in printed and "setup_slack_fast_ns" not in printed
    assert printed["hold_slack_slow_ns"] == "0.3281"


def test_garbled_line_fails_and_prints_no_figure_for_it():
    code, printed, err = cli(case("garbled"))
    assert code == 1
    assert "can't read line" in err and "Number of violations = O." in err
    assert "violations" not in printed


# ---------------------------------------------------------------- each part


def test_last_drc_count_is_the_routed_one():
    log = "[INFO DRT-0199]   Number of violations = 27.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow_figures.route_drc(log, "") == 0


def test_drc_count_must_agree_with_its_report():
    log = "[INFO DRT-0199]   Number of violations = 2.\n"
    entry = "violation type: Metal Spacing\n\tsrcs: net:_316_\n"
    assert flow_figures.route_drc(log, entry * 2) == 2
    with pytest.raises(flow_figures.FlowReportError, match="the report lists 1"):
        flow_figures.route_drc(log, entry)


def test_antenna_count_after_the_last_routing_pass():
    # a check before the last pass found 1 net; the one after it found none
    log = ("[INFO ANT-0002] Found 1 net violations.\n"
           "[INFO DRT-0199]   Number of violations = 0.\n"
           "[INFO ANT-0002] Found 0 net violations.\n")
    assert flow_figures.antenna_nets(log, "") == 0
    with pytest.raises(flow_figures.FlowReportError, match="no antenna check after routing"):
        flow_figures.antenna_nets(log.rsplit("[INFO ANT", 1)[0], "")
    with pytest.raises(flow_figures.FlowReportError, match="names 1 nets"):
        flow_figures.antenna_nets(log, "Net: _102_\n")


def test_antenna_count_of_older_versions():
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 1 net violations in 2 nets.\n"
    assert flow_figures.antenna_nets(log, "Net: net51\n") == 1


def test_sta_report_of_the_other_corner_is_refused():
    text = open(paths(case("pass"))["sta_slow"]).read()
    with pytest.raises(flow_figures.FlowReportError, match="not a report of the fast corner"):
        flow_figures.sta_slacks(text, "fast")


@pytest.mark.parametrize("old, new, reason", [
    ("encoder_sta end\n", "", "ends early"),
    ("check_setup begin\n", "", "no section 'check_setup begin'"),
    ("check_setup end\n", "Warning: There are 13 output ports missing set_output_delay.\ncheck_setup end\n",
     "check_setup is not clean"),
    ("electrical end\n", "max slew violation count 1\nelectrical end\n", "slew, capacitance or fanout"),
    ("worst slack max 10.0243\n", "worst slack max 10.0243\nworst slack max 9.0\n", "two worst max slacks"),
    ("worst slack max 10.0243", "worst slack max INF", "can't read line"),
], ids=["truncated", "no-check-section", "unconstrained", "electrical", "twice", "infinite"])
def test_sta_report_faults(copy_of_pass, old, new, reason):
    edit(copy_of_pass / "sta_slow.rpt", old, new)
    with pytest.raises(flow_figures.FlowReportError, match=reason):
        flow_figures.sta_slacks((copy_of_pass / "sta_slow.rpt").read_text(), "slow")


def test_gds_drc_counts_items():
    text = open(os.path.join(case("failing"), "6_drc.lyrdb")).read()
    assert flow_figures.gds_drc(text) == 1
    with pytest.raises(flow_figures.FlowReportError, match="can't be read"):
        flow_figures.gds_drc("DRC not supported on this platform\n")
    with pytest.raises(flow_figures.FlowReportError, match="with its items"):
        flow_figures.gds_drc(text.split(" <items>")[0] + "</report-database>\n")


@pytest.mark.parametrize("name", sorted(FILES.values()))
def test_each_missing_file_fails(copy_of_pass, name):
    os.remove(copy_of_pass / name)
    code, printed, err = cli(copy_of_pass)
    assert code == 1
    assert "can't be read" in err
    assert len(printed) < 6 and code == 1


def test_synth_count_unreadable(copy_of_pass):
    edit(copy_of_pass / "synth_stat.txt", "410 3.97E+03 cells", "4l0 3.97E+03 cells")
    code, printed, err = cli(copy_of_pass)
    assert code == 1 and "synth_cells" not in printed


def test_flow_script_fails_without_the_flow(tmp_path):
    # no ORFS at FLOW_HOME: make stops at once; the script fails and prints no figure
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"), SIGNOFF_DIR=str(tmp_path / "work"),
               NUM_CORES="1")
    run = subprocess.run(["bash", os.path.join(ROOT, "flow", "encoder_flow.sh")], env=env,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert run.stdout.strip() == ""
