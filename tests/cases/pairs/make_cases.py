#!/usr/bin/env python3
"""Writes the made-up result trees of the pairs.py cases. The expected files are not written here."""
import json
import math
import pathlib

folder = pathlib.Path(__file__).parent
generator = "tests/cases/pairs/make_cases.py, made up for tests"
slews = [0.01, 0.5, 1.5]
reason = "stable-window pair: the contour has fewer than two traced points"
flop = ("hd", "tt_025C_1v80", "dfxtp_1")


def point(edge, grid, picked=None, excess=None):
    i, j = (int(index) for index in grid.split("-"))
    entry = {"pin": "D", "edge": edge, "clock_slew_ns": slews[i], "data_slew_ns": slews[j]}
    if picked is None:
        entry["reason"] = reason
        return entry
    entry["picked"] = list(picked)
    if excess is not None:
        entry["pair"] = {"value_ps": -0.02, "window_excess_ps": excess, "corner_ps": [picked[0] - 5.0, picked[1] - 7.0],
                         "crossing_ps": list(picked), "evaluations": 2}
    return entry


def results(rule, library, corner, cell, edge, grid, points):
    return {"generator": generator, "library": f"sky130_fd_sc_{library}", "corner": corner, "cell": cell,
            "rule": rule, "grid_point": [int(index) for index in grid.split("-")], "points": points}


def write(case, run, rule, job, points, named=None, text=None):
    """One result file, named after the edge and grid point of its first point unless named is given"""
    library, corner, cell = job
    if named is None:
        first = points[0]
        named = (first["edge"], f"{slews.index(first['clock_slew_ns'])}-{slews.index(first['data_slew_ns'])}")
    edge, grid = named
    path = folder / case / run / f"sky130_fd_sc_{library}" / corner / f"{cell}.constraints-{edge}.{grid}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text or json.dumps(results(rule, library, corner, cell, edge, grid, points), indent=1) + "\n")


def plain(case, run="run", rule="stable-window"):
    """The two-file job that the broken cases start from"""
    write(case, run, rule, flop, [point("fall", "0-0", (63.0, -21.0), 3.5)])
    write(case, run, rule, flop, [point("fall", "0-1", (70.0, -25.0), 2.0)])


# Good run
for edge, grid, picked, excess in (("rise", "0-0", (58.0, -14.0), 3.5), ("rise", "0-1", (68.0, -16.0), 1.25),
                                   ("fall", "0-0", (63.0, -21.0), 7.0), ("fall", "0-1", (70.0, -25.0), 2.0),
                                   ("fall", "1-1", None, None)):
    write("good", "run", "stable-window", flop, [point(edge, grid, picked, excess)])
for grid, picked, excess in (("0-0", (61.0, -19.0), 4.0), ("1-0", (66.0, -22.0), 0.5), ("2-0", (75.0, -27.0), 2.25)):
    write("good", "run", "stable-window", ("hdll", "tt_025C_1v60", "dfrtp_2"), [point("rise", grid, picked, excess)])
for grid, picked in (("0-0", (41.0, -12.0)), ("0-1", (45.0, -15.0)), ("1-1", (52.0, -18.0))):
    write("good", "run", "independent", ("hd", "tt_025C_1v80", "dfrtp_1"), [point("fall", grid, picked)])

# Old rule name
write("old_rule", "run", "min-window", ("hdll", "tt_025C_1v60", "dfrtp_2"), [point("fall", "0-0")])

# Largest moves
slow = ("hd", "ss_100C_1v60", "dfxtp_1")
for run, first, second in (("run", (63.0, -21.0), (70.0, -25.0)), ("other", (65.5, -21.5), (70.25, -26.75))):
    write("moves", run, "stable-window", slow, [point("fall", "0-0", first, 2.0)])
    write("moves", run, "stable-window", slow, [point("fall", "0-1", second, 3.0)])
    write("moves", run, "stable-window", slow, [point("fall", "1-1")])
slow = ("hdll", "ss_100C_1v60", "dfrtp_2")
for run, first, second in (("run", (120.0, -40.0), (130.0, -45.0)), ("other", (121.75, -40.25), (130.5, -47.5))):
    write("moves", run, "independent", slow, [point("rise", "0-0", first)])
    write("moves", run, "independent", slow, [point("rise", "1-0", second)])
for run, first, second in (("run", (63.0, -21.0), (64.001, -20.0)), ("other", (63.0, -22.0), (63.0, -20.0))):
    write("just_past", run, "stable-window", flop, [point("rise", "0-0", first, 1.5)])
    write("just_past", run, "stable-window", flop, [point("rise", "0-1", second, 2.5)])

# Broken runs
path = folder / "no_results" / "run" / "sky130_fd_sc_hd" / "tt_025C_1v80" / "dfxtp_1.delays.json"
path.parent.mkdir(parents=True, exist_ok=True)
path.write_text(json.dumps({"generator": generator, "cpu_seconds": 12.5}, indent=1) + "\n")

whole = json.dumps(results("stable-window", *flop, "fall", "0-0", [point("fall", "0-0", (63.0, -21.0), 3.5)]), indent=1)
write("garbled", "run", "stable-window", flop, [], ("fall", "0-0"), whole[:len(whole) // 2] + "\n")

broken = point("fall", "0-0", (63.0, -21.0), 3.5)
del broken["data_slew_ns"]
write("missing_key", "run", "stable-window", flop, [broken], ("fall", "0-0"))

write("not_number", "run", "stable-window", flop, [dict(point("fall", "0-0", (63.0, -21.0), 3.5), picked=[63.0, "-21.0"])])

write("not_finite", "run", "stable-window", flop, [point("fall", "0-0", (63.0, -21.0), math.nan)])

broken = point("fall", "0-0", (63.0, -21.0), 3.5)
del broken["pair"]["window_excess_ps"]
write("no_excess", "run", "stable-window", flop, [broken])

write("no_pair_block", "run", "stable-window", flop, [point("fall", "0-0", (63.0, -21.0))])

write("unknown_rule", "run", "max-window", flop, [point("fall", "0-0", (63.0, -21.0), 3.5)])

# Runs that do not match
plain("missing_other")
write("missing_other", "other", "stable-window", flop, [point("fall", "0-0", (63.0, -21.0), 3.5)])

plain("missing_run", "other")
write("missing_run", "run", "stable-window", flop, [point("fall", "0-0", (63.0, -21.0), 3.5)])

plain("rule_differs")
plain("rule_differs", "other", "independent")

plain("points_differ")
write("points_differ", "other", "stable-window", flop, [point("fall", "0-0", (63.0, -21.0), 3.5)])
write("points_differ", "other", "stable-window", flop, [dict(point("fall", "0-1", (70.0, -25.0), 2.0), data_slew_ns=1.5)],
      ("fall", "0-1"))

plain("pair_one_run")
write("pair_one_run", "other", "stable-window", flop, [point("fall", "0-0", (63.0, -21.0), 3.5)])
write("pair_one_run", "other", "stable-window", flop, [point("fall", "0-1")])
