#!/usr/bin/env bash
# Runs the unit tests and judges them from gtest's XML report against signoff/pending
# usage: scripts/unit.sh [BINARY [NAME]], writing build/ci/NAME.log and build/ci/NAME.xml
set -u
binary=${1:-build/cmake/zoset_tests}
name=${2:-unit}
log=build/ci/$name.log
report=build/ci/$name.xml
pending=signoff/pending
mkdir -p build/ci
rm -f "$report"

for file in "$binary" "$pending"; do
    if [ ! -f "$file" ]; then
        echo "unit.sh: $file is missing" >&2
        exit 1
    fi
done
if ! command -v python3 > /dev/null; then
    echo "unit.sh: python3 is not on PATH, so the XML report cannot be read" >&2
    exit 1
fi

"$binary" --gtest_output="xml:$report" 2>&1 | tee "$log"
status=${PIPESTATUS[0]}

bad=0

# A sanitizer that only prints its report leaves gtest's verdict untouched. The report goes to
# stderr unbuffered, so it can start in the middle of a buffered stdout line.
if grep -qE '==[0-9]+==ERROR: [A-Za-z]+Sanitizer|SUMMARY: [A-Za-z]+Sanitizer|: runtime error: ' "$log"; then
    echo "unit.sh: a sanitizer reported an error, see $log" >&2
    bad=1
fi

# A failing test passes only when signoff/pending lists it as zoset:test:SUITE.NAME and every
# failure in it is an assertion whose message starts with "listed miss:". A listed test that
# passes fails the step as well, so its row gets removed.
python3 - "$report" "$pending" "$status" << 'PY' || bad=1
import sys
import xml.etree.ElementTree as tree

report, pending, status = sys.argv[1], sys.argv[2], int(sys.argv[3])
tag = "listed miss:"


def note(text):
    print("unit.sh: " + text)


def complain(text):
    print("unit.sh: " + text, file=sys.stderr)


listed = set()
with open(pending) as rows:
    for row in rows:
        fields = row.split()
        if fields and fields[0].startswith("zoset:test:"):
            listed.add(fields[0][len("zoset:test:"):])

try:
    root = tree.parse(report).getroot()
except FileNotFoundError:
    complain(f"no XML report at {report}, so the test binary did not finish (status {status})")
    sys.exit(1)
except tree.ParseError as error:
    complain(f"garbled XML report {report}: {error}")
    sys.exit(1)
if root.tag != "testsuites" or any(suite.tag != "testsuite" for suite in root):
    complain(f"garbled XML report {report}: not a gtest report")
    sys.exit(1)

ran = set()
failures = {}
for case in root.iter("testcase"):
    if "status" not in case.attrib or "name" not in case.attrib or "classname" not in case.attrib:
        complain(f"garbled XML report {report}: a testcase without its name or status")
        sys.exit(1)
    # gtest files failures of a suite's set-up under a testcase with no name
    test = case.get("classname") + "." + case.get("name") if case.get("name") else "(outside any test)"
    if case.get("status") == "run" and case.get("result", "completed") == "completed":
        ran.add(test)
    messages = [failure.get("message", failure.text or "") for failure in case if failure.tag in ("failure", "error")]
    if messages:
        failures.setdefault(test, []).extend(messages)

bad = False
if not ran:
    complain("no test ran")
    bad = True

for test, messages in sorted(failures.items()):
    if test not in listed:
        complain(f"{test} failed and is not listed in signoff/pending")
        bad = True
        continue
    untagged = [message for message in messages if not any(line.startswith(tag) for line in message.splitlines())]
    if untagged:
        for message in untagged:
            complain(f"{test} is listed, but this failure is not a listed miss: " + " | ".join(message.splitlines()))
        bad = True
    else:
        note(f"{test} failed as listed in signoff/pending, listed misses: {len(messages)}")

for test in sorted(listed):
    if test not in ran:
        complain(f"{test} is listed in signoff/pending but did not run")
        bad = True
    elif test not in failures:
        complain(f"{test} passes; remove its row from signoff/pending")
        bad = True

# gtest exits with 1 after a failed test and 0 otherwise
if failures and status != 1:
    complain(f"the test binary exited with status {status} after failed tests")
    bad = True
if not failures and status != 0:
    complain(f"the test binary failed with status {status} and no failed test named")
    bad = True

sys.exit(1 if bad else 0)
PY
exit $bad
