"""Test setup"""

import pathlib
import sys

# import the bench helpers as the bench scripts do
BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))


def pytest_configure(config):
    config.addinivalue_line("markers", "slow: runs ngspice for minutes (deselect with -m 'not slow')")
