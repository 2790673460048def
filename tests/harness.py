import sys
import unittest


# Runs a test module, one line a case, then "N passed, N failed"; a failure
# of a case named in known_misses is listed and does not fail the run.
def run(module, known_misses):
    suite = unittest.defaultTestLoader.loadTestsFromModule(module)
    result = unittest.TextTestRunner(stream=sys.stdout, verbosity=2).run(suite)
    failed = sorted({getattr(test, "test_case", test)._testMethodName for test, _ in result.failures + result.errors})
    missed = [name for name in failed if name in known_misses]
    unexpected = [name for name in failed if name not in known_misses]
    if missed:
        print(f"known misses: {', '.join(missed)}")
    print(f"{result.testsRun - len(failed)} passed, {len(failed)} failed")
    return 1 if unexpected else 0
