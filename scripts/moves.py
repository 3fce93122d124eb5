#!/usr/bin/env python3
"""How far each job's independent endpoints and contours moved between two runs.

usage: moves.py OLD_RESULTS NEW_RESULTS
"""
import glob
import json
import math
import os
import sys


def fail(message):
    sys.exit(f"moves.py: {message}")


def segment_distance(p, a, b):
    ax, ay = a
    bx, by = b
    px, py = p
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / length))
    return math.hypot(px - (ax + t * dx), py - (ay + t * dy))


def turn(a, b, c):
    """Angle in radians between the chords a-b and b-c"""
    first = math.atan2(b[1] - a[1], b[0] - a[0])
    second = math.atan2(c[1] - b[1], c[0] - b[0])
    return abs(math.remainder(second - first, 2 * math.pi))


def sagitta(polyline, k):
    """How far the curve may lie off the chord k of a polyline traced on it: (L / 2) tan(theta / 2),
    with theta the turn across the chord, taken as the larger turn at its ends (the one end of an
    end chord). That is the distance when the whole turn gathers at the chord's middle; a circle
    lies (L / 2) tan(theta / 4) off its chord."""
    a, b = polyline[k], polyline[k + 1]
    turns = []
    if k > 0:
        turns.append(turn(polyline[k - 1], a, b))
    if k + 2 < len(polyline):
        turns.append(turn(a, b, polyline[k + 2]))
    theta = max(turns) if turns else 0.0
    return math.hypot(b[0] - a[0], b[1] - a[1]) / 2 * math.tan(theta / 2)


def one_sided(points, polyline):
    """Largest distance from a point to the polyline, and the sagitta of the chord nearest that point"""
    if len(polyline) == 1:
        return max((math.hypot(p[0] - polyline[0][0], p[1] - polyline[0][1]), 0.0) for p in points)
    worst = (0.0, 0.0)
    for p in points:
        distance, k = min((segment_distance(p, polyline[k], polyline[k + 1]), k) for k in range(len(polyline) - 1))
        worst = max(worst, (distance, sagitta(polyline, k)))
    return worst


def inside(points, other):
    """The points within the other polyline's setup and hold ranges. A trace ends at its first
    point within 1 ps of the hold asymptote, so two traces end at different places along the
    flat tail, and that difference in extent is not a distance between the curves."""
    low_s, high_s = min(p[0] for p in other), max(p[0] for p in other)
    low_t, high_t = min(p[1] for p in other), max(p[1] for p in other)
    return [p for p in points if low_s <= p[0] <= high_s and low_t <= p[1] <= high_t]


def polyline_distance(first, second):
    if not first or not second:
        fail("a contour without points")
    sides = [one_sided(points, other) for points, other in ((inside(first, second), second),
                                                            (inside(second, first), first)) if points]
    if not sides:
        fail("two contours without a common extent")
    return max(sides)  # (distance, sagitta of the chord it is measured to)


def load(path):
    try:
        data = json.load(open(path))
        points = data["points"]
        # The delivered rule was called min-window before the stable-window pair replaced it;
        # both trace the same contour
        rule = {"min-window": "stable-window"}.get(data["rule"], data["rule"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        fail(f"{path}: {error!r}")
    if not points:
        fail(f"{path}: no points")
    return data, rule, points


def main():
    if len(sys.argv) != 3:
        fail("usage: moves.py OLD_RESULTS NEW_RESULTS")
    old_root, new_root = sys.argv[1:]
    jobs = {}
    paths = sorted(glob.glob(os.path.join(new_root, "*", "*", "*.constraints-*.*-*.json")))
    if not paths:
        fail(f"no results in {new_root}")
    for path in paths:
        relative = os.path.relpath(path, new_root)
        library, corner, name = relative.split(os.sep)
        cell = name.split(".")[0]
        old_path = os.path.join(old_root, relative)
        if not os.path.exists(old_path):
            fail(f"{old_path} is missing")
        _, rule, new_points = load(path)
        _, old_rule, old_points = load(old_path)
        if rule != old_rule or len(new_points) != len(old_points):
            fail(f"{relative}: the two runs differ in rule or points")
        job = jobs.setdefault((library, corner, cell), {"rule": rule, "endpoint": None, "contour": None})
        for new, old in zip(new_points, old_points):
            where = f"{new['edge']} {new['clock_slew_ns']:g}/{new['data_slew_ns']:g} ns"
            steps = f"{old['max_step_ps']:g}\t{new['max_step_ps']:g}"
            for key in ("setup_ps", "hold_ps"):
                move = abs(new[key] - old[key])
                if job["endpoint"] is None or move > job["endpoint"][0]:
                    job["endpoint"] = (move, f"{key[:-3]} {where}", steps)
            if rule == "stable-window":
                distance, sag = polyline_distance([(p[0], p[1]) for p in old.get("contour", [])],
                                                  [(p[0], p[1]) for p in new.get("contour", [])])
                if job["contour"] is None or distance > job["contour"][0]:
                    job["contour"] = (distance, where, steps, sag)
    for (library, corner, cell), job in sorted(jobs.items()):
        line = [library.removeprefix("sky130_fd_sc_"), corner, cell, job["rule"], f"{job['endpoint'][0]:.3f}",
                job["endpoint"][1], job["endpoint"][2]]
        if job["contour"]:
            line += [f"{job['contour'][0]:.3f}", job["contour"][1], job["contour"][2], f"{job['contour'][3]:.3f}"]
        print("\t".join(line))


if __name__ == "__main__":
    main()
