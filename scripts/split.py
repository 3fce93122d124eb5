#!/usr/bin/env python3
"""CPU seconds and evaluations of one job by purpose, from its result files and playback reports.

usage: split.py RESULTS_DIR CELL PLAYBACK_DIR
"""
import glob
import json
import os
import re
import sys


def fail(message):
    sys.exit(f"split.py: {message}")


def main():
    if len(sys.argv) != 4:
        fail("usage: split.py RESULTS_DIR CELL PLAYBACK_DIR")
    results, cell, playback = sys.argv[1:]
    totals = {}

    def add(purpose, evaluations, seconds):
        if not isinstance(evaluations, int) or not isinstance(seconds, (int, float)) or seconds < 0 or evaluations < 0:
            fail(f"garbled figures for {purpose}: {evaluations!r}, {seconds!r}")
        entry = totals.setdefault(purpose, [0, 0.0])
        entry[0] += evaluations
        entry[1] += seconds

    constraint_files = sorted(glob.glob(os.path.join(results, f"{cell}.constraints-*.json")))
    if not constraint_files:
        fail(f"no {cell}.constraints-*.json in {results}")
    contours = 0
    for path in constraint_files:
        try:
            data = json.load(open(path))
            split = data["split"]
            contours += len(data["points"])
        except (OSError, ValueError, KeyError, TypeError) as error:
            fail(f"{path}: {error!r}")
        if not isinstance(split, dict) or not split:
            fail(f"{path}: empty or garbled split")
        for purpose, figures in split.items():
            try:
                add(purpose, figures["evaluations"], figures["cpu_seconds"])
            except (KeyError, TypeError) as error:
                fail(f"{path}: {purpose}: {error!r}")

    delays = os.path.join(results, f"{cell}.delays.json")
    try:
        add("delay tables", 0, json.load(open(delays))["cpu_seconds"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        fail(f"{delays}: {error!r}")

    reports = sorted(glob.glob(os.path.join(playback, f"{cell}.*-*.txt")))
    if not reports:
        fail(f"no {cell}.I-J.txt playback report in {playback}")
    for path in reports:
        lines = open(path).read().splitlines()
        match = re.fullmatch(r"# cpu_seconds ([0-9]+(?:\.[0-9]+)?), model load included", lines[-1] if lines else "")
        if not match:
            fail(f"{path}: last line is not '# cpu_seconds X, model load included'")
        add("playback", 0, float(match.group(1)))

    for purpose, (evaluations, seconds) in sorted(totals.items()):
        print(f"{purpose}\t{evaluations}\t{seconds:.1f}")
    print(f"contours\t{contours}")


if __name__ == "__main__":
    main()
