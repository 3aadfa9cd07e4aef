# ----------------------------------------------------------------------------
# conftest.py    Shared paths and runner for the measure tests
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
POST  = os.path.join(ROOT, "measure", "post.py")

if ROOT not in sys.path:
    sys.path.insert(0, ROOT)


def case(name):
    return os.path.join(CASES, name)


class PostResult:
    def __init__(self, completed):
        self.code    = completed.returncode
        self.stdout  = completed.stdout
        self.stderr  = completed.stderr
        self.figures = {}
        for line in completed.stdout.splitlines():
            name, equals, value = line.partition(" = ")
            if not equals:
                raise AssertionError(f"unparsed post.py line: {line!r}")
            if name in self.figures:
                previous = self.figures[name]
                listed = previous if isinstance(previous, list) else [previous]
                self.figures[name] = listed + [float(value)]
            else:
                self.figures[name] = float(value)


@pytest.fixture
def run_post():
    def run(*args, env=None):
        completed = subprocess.run(
            [sys.executable, POST, *args], capture_output=True, text=True,
            cwd=ROOT, env=env, timeout=60)
        return PostResult(completed)
    return run
