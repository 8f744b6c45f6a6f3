import os

import pytest

from scripts.run_times import main, run_spans, summary


def make_run(base, bench, where, start, end):
    run = base / "spec" / bench / where
    run.mkdir(parents=True)
    for name, stamp in (("run.sp", start), ("run.log", end)):
        path = run / name
        path.write_text("x")
        os.utime(path, (stamp, stamp))


def test_known_spans(tmp_path):
    make_run(tmp_path, "main", "tt_fast_0", 1000, 1000 + 600)
    make_run(tmp_path, "main", "ss_cold_fast_1", 1060, 1060 + 1200)
    make_run(tmp_path, "comp", "tt_fast_0", 1010, 1040)
    spans = {(b, w): e - s for b, w, s, e in run_spans(tmp_path)}
    assert spans[("main", "tt_fast_0")] == 600
    assert spans[("main", "ss_cold_fast_1")] == 1200
    lines = summary(tmp_path)
    assert "3 runs, 30.5 core-minutes" in lines[0]
    assert "21.0 minutes from the first run's start" in lines[0]
    # longest bench first; main runs in order of their start
    assert lines[1].startswith("  main: 2 runs, 30.0 core-minutes, longest 20.0")
    assert lines[2].startswith("  comp: 1 runs, 0.5")
    assert lines[3] == "    main tt_fast_0: 0.0 to 10.0 min"
    assert lines[4] == "    main ss_cold_fast_1: 1.0 to 21.0 min"


def test_missing_and_empty_fail(tmp_path, capsys):
    assert main([str(tmp_path / "nothing")]) == 1
    (tmp_path / "spec" / "main" / "tt_fast_0").mkdir(parents=True)
    assert main([str(tmp_path)]) == 1
    assert "empty run folder" in capsys.readouterr().err
    with pytest.raises(ValueError):
        run_spans(tmp_path)
