#!/usr/bin/env python3
"""Writes the made-up constraint results of the assembly tests, one file per grid point and data edge."""
import json
import pathlib

folder = pathlib.Path(__file__).parent
slews = [0.01, 0.5, 1.5]

for edge in ("rise", "fall"):
    for i, clock in enumerate(slews):
        for j, data in enumerate(slews):
            k = 2 * i + j if i < 2 and j < 2 else 10 + 3 * i + j
            if edge == "rise":
                setup, hold, ends = 6 + 10 * k, -14 - 2 * k, (13, -7, -12)
            else:
                setup, hold, ends = 48 + 10 * k, -26 - 2 * k, (1, -19, -24)
            contour = [
                [setup + 5.0, ends[0] - 2.0 * k, 0.1, "traced"],
                [setup + 5.0, ends[1] - 2.0 * k, -0.02, "traced"],
                [setup + 25.0, ends[2] - 2.0 * k, 0.05, "traced"],
            ]
            point = {
                "pin": "D", "edge": edge, "clock_slew_ns": clock, "data_slew_ns": data,
                "held_ps": 2000.0, "tq_nominal_ps": 300.0, "target_ps": 330.0,
                "setup_ps": float(setup), "hold_ps": float(hold),
                "setup_value_ps": -0.1, "hold_value_ps": -0.05,
                "traced": True, "evaluations": 100, "status": "complete", "reason": "",
                "worst_disturbance": 0.01, "contour": contour, "picked": contour[1][:2],
                "pair": {"value_ps": -0.02, "window_excess_ps": 2.5 + k, "corner_ps": [setup, hold],
                         "crossing_ps": contour[1][:2], "evaluations": 2},
            }
            results = {
                "generator": "tests/cases/job_results/make_results.py, made up for tests",
                "reading_code": "made up for tests",
                "library": "sky130_fd_sc_hdll", "corner": "tt_025C_1v60", "cell": "dfrtp_2",
                "rule": "stable-window", "grid_point": [i, j], "points": [point],
            }
            path = folder / f"dfrtp_2.constraints-{edge}.{i}-{j}.json"
            path.write_text(json.dumps(results, indent=1) + "\n")
