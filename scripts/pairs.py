#!/usr/bin/env python3
"""Written pairs and window excess of every job, and with a second run how far its pairs moved.

usage: pairs.py RESULTS [OTHER_RESULTS]
"""
import glob
import json
import math
import os
import statistics
import sys


def fail(message):
    sys.exit(f"pairs.py: {message}")


def field(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        fail(f"{where}: no {key}")
    return mapping[key]


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(f"{where}: {value!r} is not a number")
    return float(value)


def describe(key):
    pin, edge, clock, data = key
    return f"{pin} {edge} {clock:g}/{data:g} ns"


def load(path):
    """The rule of one result file and its points, each None or (setup, hold, window excess)"""
    try:
        with open(path) as stream:
            data = json.load(stream)
    except (OSError, ValueError) as error:
        fail(f"{path}: {error}")

    # Results from before the stable-window pair carry the rule min-window and no pair block,
    # so their first written pair fails below
    rule = field(data, "rule", path)
    rule = {"min-window": "stable-window"}.get(rule, rule)
    if rule not in ("stable-window", "independent"):
        fail(f"{path}: unknown rule {rule!r}")
    listed = field(data, "points", path)
    if not isinstance(listed, list) or not listed:
        fail(f"{path}: no points")

    points = {}
    for index, point in enumerate(listed):
        where = f"{path}: point {index}"
        pin, edge = field(point, "pin", where), field(point, "edge", where)
        if not isinstance(pin, str) or edge not in ("rise", "fall"):
            fail(f"{where}: garbled pin or edge {pin!r}, {edge!r}")
        key = (pin, edge, number(field(point, "clock_slew_ns", where), f"{where} clock_slew_ns"),
               number(field(point, "data_slew_ns", where), f"{where} data_slew_ns"))
        if key in points:
            fail(f"{where}: {describe(key)} appears twice")
        if "picked" not in point:
            points[key] = None
            continue
        picked = point["picked"]
        if not isinstance(picked, list) or len(picked) != 2:
            fail(f"{where}: picked is not a setup and hold pair")
        setup, hold = (number(value, f"{where} picked") for value in picked)
        excess = None
        if rule == "stable-window":
            pair = point.get("pair")
            if not isinstance(pair, dict) or "window_excess_ps" not in pair:
                fail(f"{where}: a stable-window pair without its window_excess_ps")
            excess = number(pair["window_excess_ps"], f"{where} window_excess_ps")
        points[key] = (setup, hold, excess)
    return rule, points


def scan(root):
    """Every result file of a run by its path under the run's folder"""
    if not os.path.isdir(root):
        fail(f"{root} is not a folder")
    paths = sorted(glob.glob(os.path.join(root, "*", "*", "*.constraints-*.*-*.json")))
    if not paths:
        fail(f"no results in {root}")
    return {os.path.relpath(path, root): load(path) for path in paths}


def main():
    if len(sys.argv) not in (2, 3):
        fail("usage: pairs.py RESULTS [OTHER_RESULTS]")
    roots = sys.argv[1:]
    runs = [scan(root) for root in roots]

    # Files of one run only
    if len(runs) == 2:
        for first, second in ((0, 1), (1, 0)):
            for relative in sorted(runs[first].keys() - runs[second].keys()):
                fail(f"{os.path.join(roots[second], relative)} is missing")

    # Jobs and their pairs
    jobs = {}
    for relative, (rule, points) in sorted(runs[0].items()):
        library, corner, name = relative.split(os.sep)
        cell = name.split(".")[0]
        job = jobs.setdefault((library, corner, cell), {"rule": rule, "pairs": 0, "without": 0, "excess": [],
                                                        "move": None})
        if rule != job["rule"]:
            fail(f"{relative}: rule {rule} differs from the rule of its job's other files")
        for pair in points.values():
            if pair is None:
                job["without"] += 1
                continue
            job["pairs"] += 1
            if rule == "stable-window":
                job["excess"].append(pair[2])

        # Moves from the other run
        if len(runs) == 2:
            other_rule, other_points = runs[1][relative]
            if other_rule != rule:
                fail(f"{relative}: rule {rule} in one run and {other_rule} in the other")
            if other_points.keys() != points.keys():
                fail(f"{relative}: the two runs differ in their points")
            for key, pair in points.items():
                other = other_points[key]
                if (pair is None) != (other is None):
                    fail(f"{relative}: {describe(key)} has a pair in one run only")
                if pair is None:
                    continue
                move = max(abs(pair[0] - other[0]), abs(pair[1] - other[1]))
                if job["move"] is None or move > job["move"][0]:
                    job["move"] = (move, f"{key[1]} {key[2]:g}/{key[3]:g} ns")

    # Report table
    header = ["# library", "corner", "cell", "rule", "pairs", "no_pair", "smallest_excess_ps", "median_excess_ps",
              "largest_excess_ps"]
    if len(runs) == 2:
        header += ["largest_move_ps", "move_at"]
    print("\t".join(header))
    for (library, corner, cell), job in sorted(jobs.items()):
        line = [library.removeprefix("sky130_fd_sc_"), corner, cell, job["rule"], str(job["pairs"]),
                str(job["without"])]
        excess = job["excess"]
        if excess:
            line += [f"{value:.3f}" for value in (min(excess), statistics.median(excess), max(excess))]
        else:
            line += ["-"] * 3
        if len(runs) == 2:
            line += [f"{job['move'][0]:.3f}", job["move"][1]] if job["move"] else ["-"] * 2
        print("\t".join(line))


if __name__ == "__main__":
    main()
