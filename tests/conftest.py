import fcntl
import os
import sys
from pathlib import Path

import pytest
import z3

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jigsaw import route  # noqa: E402


def pytest_configure(config):
    config.addinivalue_line("markers", "long: the test runs for minutes, so its module goes out first")
    config.addinivalue_line("markers", "alone: the test needs cores that no other test takes, so it waits until "
                                       "no other test of the run is running, and its module goes out last")


def pytest_collection_modifyitems(items):
    # the modules of long tests first, so that the workers share the rest while they run, and the modules of
    # tests that run alone last, so that such a test keeps no other test waiting
    marks = {}
    for item in items:
        marks.setdefault(item.module, set()).update(mark.name for mark in item.iter_markers())

    def place(item):
        found = marks[item.module]
        return 2 if "alone" in found else 0 if "long" in found else 1

    items.sort(key=place)


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    # Under pytest-xdist every test holds the run's cores lock shared, from the setup of its fixtures to their
    # teardown, and a test marked alone holds it alone; the lock lies in the run's folder, beside the workers'.
    if "PYTEST_XDIST_WORKER" not in os.environ:
        yield
        return
    alone = item.get_closest_marker("alone") is not None
    with open(Path(item.config.option.basetemp).parent / "cores.lock", "a") as cores:
        fcntl.flock(cores, fcntl.LOCK_EX if alone else fcntl.LOCK_SH)
        yield


@pytest.fixture(autouse=True)
def fresh_router():
    # z3 answers depend on the terms its context has made before, and the router keeps every region it has
    # solved, so each test routes in a fresh context with no region solved, as a fresh process would,
    # whichever tests ran before it in its worker
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(z3.z3, "_main_ctx", None)
        patch.setattr(route, "SOLVED", {})
        yield
