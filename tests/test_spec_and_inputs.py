"""The specification file and the handling of bad input. No simulation."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from guardref import GuardrefError
from guardref.kits import load_kit
from guardref.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BRIEF_ROWS = {"tc": 150, "line_reg": 2, "psrr_dc": 40, "iq": 5, "trim_bits": 4, "area": 0.01}


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_spec_holds_every_brief_row(kit):
    spec = load_spec("vref", kit)
    ids = {r.id: r for r in spec.rows}
    for rid, figure in BRIEF_ROWS.items():
        assert rid in ids, f"brief row {rid} missing for {kit}"
        row = ids[rid]
        assert row.brief == figure
        if row.limit != row.brief:
            assert row.reason and len(row.reason) > 80, f"{rid} revised without a written reason"
            assert row.revised == "milestone 1"
            # a revision never tightens into nonsense nor loosens silently: it moves away from the
            # brief only in the direction that makes the row easier, and says so
            easier = row.limit > row.brief if row.kind == "max" else row.limit < row.brief
            assert easier


@pytest.mark.parametrize("case,words", [
    ("spec_missing_limit.yaml", "no limit for kit sg13g2"),
    ("spec_revised_without_reason.yaml", "without a reason"),
    ("spec_bad_kind.yaml", "does not fit kind"),
])
def test_bad_spec_is_refused_with_a_message(case, words):
    with pytest.raises(GuardrefError, match=words):
        load_spec("vref", "sg13g2" if "missing" in case else "sky130", CASES / case)


def test_unknown_kit_message():
    with pytest.raises(GuardrefError, match="unknown kit 'gf180'.*sg13g2.*sky130"):
        load_kit("gf180")


def test_missing_pdk_root_message(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(GuardrefError, match=r"\$PDK_ROOT is not set"):
        load_kit("sky130")


def test_cli_reports_errors_without_traceback():
    env = dict(os.environ)
    env.pop("PDK_ROOT", None)
    for args in (["kitinfo", "--kit", "gf180"], ["kitinfo", "--kit", "sky130"]):
        p = subprocess.run([sys.executable, "-m", "guardref", *args], cwd=ROOT, env=env,
                           capture_output=True, text=True)
        assert p.returncode == 2
        assert p.stderr.startswith("error: ")
        assert "Traceback" not in p.stderr
