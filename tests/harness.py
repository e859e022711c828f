import sys

CASES = []


def case(function):
    CASES.append(function)
    return function


def main():
    passed = failed = 0
    for test in CASES:
        try:
            test()
            passed += 1
        except (Exception, SystemExit) as error:
            failed += 1
            print(f"FAIL {test.__name__}: {error!r}")
    print(f"{passed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
