# Shared test settings
import os

import pytest


@pytest.fixture(scope="session")
def jobs():
    """ngspice runs a test may start at once: the cores shared among the pytest-xdist workers."""
    workers = int(os.environ.get("PYTEST_XDIST_WORKER_COUNT", "1"))
    return max(1, (os.cpu_count() or 1) // workers)


@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(items):
    """Keep a test file's tests on one pytest-xdist worker (--dist loadgroup), so that the runs a file
    shares are made once, unless a test names a group of its own."""
    for item in items:
        if item.get_closest_marker("xdist_group") is None:
            item.add_marker(pytest.mark.xdist_group(item.path.stem))
