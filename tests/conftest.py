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


def pytest_terminal_summary(terminalreporter):
    """Every spec row the run measured, with the brief's figure beside the limit in force."""
    import json
    from guardref.datasheet import table_text
    for path in sorted([*(ROOT / "build").glob("*/*/sch/results.json"), *(ROOT / "build").glob("*/*/pex/results.json")]):
        data = json.loads(path.read_text())
        rows = [dict(id=r["id"], kind=r["kind"], brief=r["brief_limit"], limit=r["limit"], measured=r["worst"],
                     unit=r["unit"], corner=r["corner"], **{"pass": r["pass"]}) for r in data["rows"]]
        terminalreporter.write_sep("-", f"{data['kit']} {data['block']} ({data['view']}, {data.get('form', '?')} form): "
                                        f"{path.relative_to(ROOT)}")
        terminalreporter.write_line(table_text(rows))
