"""Test harness of the Python tests"""

import sys

counts = {"passed": 0, "failed": 0}


def report(ok, name, detail):
    if ok:
        counts["passed"] += 1
        print(f"pass: {name}")
    else:
        counts["failed"] += 1
        print(f"FAIL: {name} ({detail})")


def expect_near(name, value, wanted, tolerance):
    report(abs(value - wanted) <= tolerance, name, f"got {value}, want {wanted} within {tolerance}")


def expect_equal(name, value, wanted):
    report(value == wanted, name, f"got {value!r}, want {wanted!r}")


def expect_raises(name, action, errors):
    try:
        result = action()
    except errors:
        report(True, name, "")
    else:
        report(False, name, f"no error, returned {result!r}")


def finish():
    print(f"{counts['passed']} passed, {counts['failed']} failed")
    sys.exit(1 if counts["failed"] else 0)
