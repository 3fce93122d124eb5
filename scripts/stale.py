#!/usr/bin/env python3
"""Whether every committed library and contour file is current with the checkout."""
import re
import subprocess
import sys
from pathlib import Path

# Files a cell's jobs read, besides its own description cells/CELL.cell. The hdll netlist
# conversion is part of src/; the hd netlists come from magic/.
SHARED = ["src", "CMakeLists.txt", "Makefile", "decks", "cells/plan.txt", "signoff/*.limits.toml"]
EXTRACTED = {"sky130_fd_sc_hd": ["magic"], "sky130_fd_sc_hdll": []}

RUN = re.compile(r"^\s*(?:\*|#)\s*Run: make \w[\w-]* at commit ([0-9a-f]{7,40})( \(cells left out\))?\s*$")
LIBRARY_NAME = re.compile(r"^zoset_(sky130_fd_sc_\w+?)__(\w+)\.lib$")
CONTOUR_NAME = re.compile(r"^zoset_(sky130_fd_sc_\w+?)__(\w+)\.(\w+)\.csv$")
CELL_GROUP = re.compile(r'^\s*cell \("(\w+)"\)')
ROW = "zoset:run:stale:"


class Garbled(Exception):
    pass


def git(*arguments):
    return subprocess.run(["git", *arguments], capture_output=True, text=True)


def run_commit(path, text):
    for line in text.splitlines()[:12]:
        if "Run:" not in line:
            continue
        match = RUN.match(line)
        if not match:
            raise Garbled(f"{path}: run line {line.strip()!r} names no single clean commit")
        return match.group(1)
    raise Garbled(f"{path}: no run line in its header")


def cells_of(path):
    text = path.read_text()
    if path.suffix == ".lib":
        match = LIBRARY_NAME.match(path.name)
        if not match:
            raise Garbled(f"{path}: not named zoset_LIBRARY__CORNER.lib")
        library, corner = match.groups()
        names = [match.group(1) for match in map(CELL_GROUP.match, text.splitlines()) if match]
        cells = [name.removeprefix(library + "__") for name in names]
        if not cells or any(cell.startswith("sky130_") for cell in cells):
            raise Garbled(f"{path}: no cell group of {library}")
    else:
        match = CONTOUR_NAME.match(path.name)
        if not match:
            raise Garbled(f"{path}: not named zoset_LIBRARY__CORNER.CELL.csv")
        library, corner, cell = match.groups()
        cells = [cell]
    if library not in EXTRACTED:
        raise Garbled(f"{path}: {library} is not a library of ours")
    return library, corner, cells, run_commit(path, text)


def changed_since(commit, paths):
    difference = git("diff", "--name-only", commit, "--", *paths)
    if difference.returncode != 0:
        raise Garbled(f"git cannot compare commit {commit} with the checkout: {difference.stderr.strip()}")
    untracked = git("ls-files", "--others", "--exclude-standard", "--", *paths)
    if untracked.returncode != 0:
        raise Garbled(f"git cannot list untracked files: {untracked.stderr.strip()}")
    return sorted(set(difference.stdout.split()) | set(untracked.stdout.split()))


def listed_rows(pending):
    try:
        text = Path(pending).read_text()
    except OSError as error:
        raise Garbled(f"cannot read {pending}: {error.strerror}")
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith(ROW):
            rows[words[0][len(ROW):]] = " ".join(words[1:])
    return rows


def main():
    files = sorted(Path("liberty").rglob("*.lib")) + sorted(Path("contours").rglob("*.csv"))
    if not files:
        raise Garbled("no committed library or contour file under liberty/ or contours/")
    rows = listed_rows("signoff/pending")
    stale_keys = set()
    bad = 0
    for path in files:
        library, corner, cells, commit = cells_of(path)
        for cell in cells:
            key = f"{library}/{corner}/{cell}"
            changed = changed_since(commit, SHARED + EXTRACTED[library] + [f"cells/{cell}.cell"])
            if not changed:
                print(f"current: {key} in {path}, made at commit {commit}")
                continue
            stale_keys.add(key)
            shown = ", ".join(changed[:4]) + (f" and {len(changed) - 4} more" if len(changed) > 4 else "")
            if key in rows and re.search(rf"\b{commit}\b", rows[key]):
                print(f"stale, listed: {key} in {path}, made at commit {commit}; changed since: {shown}")
            elif key in rows:
                print(f"stale: {key} in {path} was made at commit {commit}, which its row {ROW}{key} does not name",
                      file=sys.stderr)
                bad = 1
            else:
                print(f"stale: {key} in {path} was made at commit {commit} and these files changed since: {shown}; "
                      f"run its jobs again or list it as {ROW}{key}", file=sys.stderr)
                bad = 1
    for key in sorted(set(rows) - stale_keys):
        print(f"stale.py: {ROW}{key} is listed, but no committed file of that cell is stale; remove the row",
              file=sys.stderr)
        bad = 1
    return bad


if __name__ == "__main__":
    if len(sys.argv) != 1:
        print("usage: scripts/stale.py (in the project's root)", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main())
    except Garbled as error:
        print(f"stale.py: {error}", file=sys.stderr)
        sys.exit(2)
