#!/usr/bin/env python3
"""Whether a signoff configuration has nothing to judge in a set: no job of it, or every cell of it left out."""
import sys
import tomllib
from pathlib import Path

KITS = {"sky130hd": "sky130_fd_sc_hd", "sky130hdll": "sky130_fd_sc_hdll"}


class Garbled(Exception):
    pass


def rows(path, fields):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise Garbled(f"cannot read {path}: {error.strerror}")
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != fields:
            raise Garbled(f"{path}:{number}: {len(words)} fields, not {fields}")
        found.append(tuple(words))
    return found


# 0: nothing to judge, with the reason printed for the CI log; 1: a cell is not left out, so
# the configuration's set file is missing; 2: an input is missing or garbled
def main(config, set_name):
    limits = f"signoff/{config}.limits.toml"
    try:
        with open(limits, "rb") as file:
            spec = tomllib.load(file)
    except OSError as error:
        raise Garbled(f"cannot read {limits}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise Garbled(f"{limits}: {error}")
    library = KITS.get(spec.get("kit"))
    corners = [corner.get("name") for corner in spec.get("corner", [])]
    if library is None:
        raise Garbled(f"{limits}: kit {spec.get('kit')!r} is not a standard-cell kit of ours")
    if not corners or None in corners:
        raise Garbled(f"{limits}: no named corner")

    jobs = [(lib, corner, cell) for lib, corner, cell, _ in rows(f"sets/{set_name}.jobs", 4)
            if lib == library and corner in corners]
    left_out = set(rows("sets/left-out", 3))
    if not jobs:
        print(f"not run: the {set_name} set has no job of {library} at {', '.join(corners)}, so there is no "
              f"{set_name} library of {config} to judge")
        return 0
    kept = [job for job in jobs if job not in left_out]
    if kept:
        print(f"{config} {set_name}: signoff/sets/{config}-{set_name}.toml is missing, and these cells are "
              f"not left out: {', '.join(' '.join(job) for job in kept)}")
        return 1
    cells = ", ".join(sorted({cell for _, _, cell in jobs}))
    print(f"not run: every cell of {library} at {', '.join(corners)} in the {set_name} set is left out "
          f"(sets/left-out: {cells}), so the library holds no cell to judge; signoff/pending gives each "
          f"cell's error")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: scripts/left_out.py CONFIG SET", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except Garbled as error:
        print(f"left_out.py: {error}", file=sys.stderr)
        sys.exit(2)
