"""Milestone-1 benches on both kits: the committed sized netlists at tt, 27 C, nominal supply,
held against the hand analysis (node voltages, current) and the regions the paper names
(T1 triode, T2..T8 saturated). Needs $PDK_ROOT and ngspice."""
import json

import pytest

from guardref import BUILD
from guardref.flows import confirm_flow, design_path, read_sizes, size_flow
from guardref.kits import load_kit
from guardref.ngspice import Deck, SimulationError, run_one

pytestmark = pytest.mark.kit
KITS = ["sky130", "sg13g2"]


@pytest.mark.parametrize("kit", KITS)
def test_confirmation_bench(kit, need_kit):
    ok = confirm_flow(kit)
    data = json.loads((BUILD / kit / "vref" / "sch" / "confirm_tt.json").read_text())
    regions = {k: v["region"] for k, v in data["regions"].items()}
    assert regions["T1"] == "triode", regions
    assert all(regions[f"T{i}"] == "saturation" for i in range(2, 9)), regions
    assert ok, f"hand analysis and simulation disagree beyond the stated limits: docs/reports/{kit}_vref_hand_vs_sim.md"


@pytest.mark.parametrize("kit", KITS)
def test_sizing_reproduces_the_committed_design(kit, need_kit):
    """The committed netlist is what the sizing code gives from the kit (no hand edits)."""
    k = load_kit(kit)
    fresh = size_flow(kit)
    committed = read_sizes(k, design_path(kit))
    assert fresh == committed


def test_failed_simulation_says_so(need_kit):
    kit = load_kit("sky130")
    deck = Deck("broken", "* a deck with an unknown device\nX1 a 0 no_such_model\nV1 a 0 1\n"
                ".control\nop\nwrdata out.txt v(a)\n.endc\n.end\n", ("out.txt",))
    with pytest.raises(SimulationError, match="broken on sky130: simulation failed"):
        run_one(kit, deck)
