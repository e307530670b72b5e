"""Runs the measurement tests (tests/test_*.py, stdlib unittest) and closes with 'unit: N passed, N failed'."""
import os
import sys
import unittest

here = os.path.dirname(os.path.abspath(__file__))
suite = unittest.defaultTestLoader.discover(here, pattern="test_*.py", top_level_dir=here)
result = unittest.TextTestRunner(verbosity=1).run(suite)
failed = len(result.failures) + len(result.errors)
if result.testsRun == 0:
    print("unit: no test ran")
    sys.exit(1)
print(f"unit: {result.testsRun - failed} passed, {failed} failed")
sys.exit(0 if result.wasSuccessful() else 1)
