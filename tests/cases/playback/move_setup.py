#!/usr/bin/env python3
# Deliberate test bug: moves the first setup_rising rise_constraint value of a written
# library to a quarter of itself, in the copy named on the command line, so that its
# playback must fail.
import re
import sys

path = sys.argv[1]
text = open(path).read()
timing = text.find("timing_type : setup_rising;")
if timing < 0:
    sys.exit(f"{path}: no setup_rising timing group")
values = re.compile(r'(rise_constraint \([^)]*\) \{\s*index_1 \("[^"]*"\);\s*index_2 \("[^"]*"\);\s*values \(")([-0-9.e]+)')
match = values.search(text, timing)
if not match:
    sys.exit(f"{path}: no rise_constraint values after setup_rising")
old = float(match.group(2))
text = text[: match.start(2)] + repr(old / 4) + text[match.end(2):]
open(path, "w").write(text)
print(f"moved setup_rising rise_constraint [0][0] from {old} to {old / 4} ns")
