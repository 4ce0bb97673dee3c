"""Shared test set-up. Tests that need a process kit are marked `kit`; they are skipped with a
clear reason when $PDK_ROOT or ngspice is missing, never silently."""
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

KITS = ("sky130", "sg13g2")


def pytest_configure(config):
    config.addinivalue_line("markers", "kit: needs $PDK_ROOT and ngspice (simulates)")


def kit_available() -> str | None:
    if not os.environ.get("PDK_ROOT"):
        return "$PDK_ROOT is not set"
    if not shutil.which("ngspice"):
        return "ngspice is not on PATH"
    return None


@pytest.fixture(scope="session")
def need_kit():
    why = kit_available()
    if why:
        pytest.fail(f"kit tests cannot run: {why}")   # CI must not pass by skipping the benches
