"""Tuning test fixtures"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "tuning.py")
sys.path.insert(0, os.path.join(ROOT, "tests", "cases", "tuning"))

from tuning_cases import linear, write_band, write_set  # noqa: E402,F401


def run_tuning(*arguments, env=None):
    """Run the script and return its exit code, figures, stdout and stderr."""
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    environment.pop("SIGNOFF_VDD", None)
    environment.update(env or {})
    environment.setdefault("OMP_NUM_THREADS", "1")
    environment.setdefault("OPENBLAS_NUM_THREADS", "1")
    result = subprocess.run([sys.executable, SCRIPT, *arguments], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        if "=" in line:
            name, value = line.split("=", 1)
            figures[name.strip()] = float(value)
    return result.returncode, figures, result.stdout, result.stderr


@pytest.fixture(scope="session")
def traces(tmp_path_factory):
    """Return a writer of trace sets under a session folder."""
    base = tmp_path_factory.mktemp("tuning")
    return lambda name, *arguments, **options: write_set(str(base / name), *arguments, **options)
