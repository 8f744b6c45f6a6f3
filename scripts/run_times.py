#!/usr/bin/env python3
import argparse
import os
import sys
from collections import defaultdict


# a run lasts from its folder's first file to its last
def run_spans(folder):
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise ValueError(f"{folder}: no spec/ folder")
    spans = []
    for bench in sorted(os.listdir(spec)):
        bench_dir = os.path.join(spec, bench)
        if not os.path.isdir(bench_dir):
            continue
        for where in sorted(os.listdir(bench_dir)):
            run_dir = os.path.join(bench_dir, where)
            if not os.path.isdir(run_dir):
                continue
            times = []
            for root, _, files in os.walk(run_dir):
                times += [os.stat(os.path.join(root, f)).st_mtime for f in files]
            if not times:
                raise ValueError(f"{run_dir}: an empty run folder")
            spans.append((bench, where, min(times), max(times)))
    if not spans:
        raise ValueError(f"{folder}: no run folders")
    return spans


def summary(folder):
    spans = run_spans(folder)
    first = min(s[2] for s in spans)
    last = max(s[3] for s in spans)
    benches = defaultdict(list)
    for bench, where, start, end in spans:
        benches[bench].append((where, start, end))
    lines = [f"{os.path.basename(os.path.normpath(folder))}: {len(spans)} runs, "
             f"{sum(e - s for _, _, s, e in spans) / 60:.1f} core-minutes, "
             f"{(last - first) / 60:.1f} minutes from the first run's start to the last run's end"]
    order = sorted(benches, key=lambda b: -sum(e - s for _, s, e in benches[b]))
    for bench in order:
        runs = benches[bench]
        cost = sum(e - s for _, s, e in runs) / 60
        longest = max(e - s for _, s, e in runs) / 60
        lines.append(f"  {bench}: {len(runs)} runs, {cost:.1f} core-minutes, longest {longest:.1f}")
    for where, start, end in sorted(benches.get("main", []), key=lambda r: r[1]):
        lines.append(f"    main {where}: {(start - first) / 60:.1f} to {(end - first) / 60:.1f} min")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+")
    args = parser.parse_args(argv)
    try:
        for folder in args.folders:
            print("\n".join(summary(folder)))
    except (OSError, ValueError) as err:
        print(f"run_times: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
