"""Hand analysis against simulation on both kits: the committed netlists at tt, 27 C, nominal supply
(default trim code),
held against the hand analysis (node voltages, current) and the regions the paper names
(T1 triode, T2..T8 saturated). Needs $PDK_ROOT and ngspice."""
import json

import pytest

from guardref import BUILD
from guardref.flows import confirm_flow, design_path
from guardref.kits import load_kit
from guardref.ngspice import Deck, SimulationError, run_one

pytestmark = pytest.mark.kit
KITS = ["sky130", "sg13g2"]


@pytest.mark.parametrize("kit", KITS)
def test_confirmation_bench(kit, need_kit):
    ok = confirm_flow(kit)
    data = json.loads((BUILD / kit / "vref" / "sch" / "confirm_tt.json").read_text())
    assert data["netlist"] == str(design_path(kit).resolve())
    regions = {k: v["region"] for k, v in data["regions"].items()}
    assert regions["T1"] == "triode", regions
    assert all(regions[f"T{i}"] == "saturation" for i in range(2, 9)), regions
    assert ok, f"hand analysis and simulation disagree beyond the stated limits: docs/reports/{kit}_vref_hand_vs_sim.md"


def test_failed_simulation_says_so(need_kit):
    kit = load_kit("sky130")
    deck = Deck("broken", "* a deck with an unknown device\nX1 a 0 no_such_model\nV1 a 0 1\n"
                ".control\nop\nwrdata out.txt v(a)\n.endc\n.end\n", ("out.txt",))
    with pytest.raises(SimulationError, match="broken on sky130: simulation failed"):
        run_one(kit, deck)


@pytest.mark.parametrize("kit", KITS)
def test_confirmation_catches_a_disagreement(kit, need_kit, tmp_path):
    """The agreement check can fail: a netlist whose header (read by the hand model) says T7 is
    five times wider than the transistors drawn below it (what ngspice simulates)."""
    text = design_path(kit).read_text().splitlines()
    for i, line in enumerate(text):
        if line.startswith("* T7 "):
            parts = line.split()
            m = int(parts[6].split("=")[1])
            parts[6] = f"m={m * 5}"
            text[i] = " ".join(parts)
    planted = tmp_path / "vref_lying_header.spice"
    planted.write_text("\n".join(text) + "\n")
    assert not confirm_flow(kit, str(planted))


def test_region_check_flags_a_device_out_of_saturation():
    """Synthetic operating point: T3's drain below its overdrive must read as triode."""
    from guardref.flows import region_check
    from guardref.vref.topology import Size

    class K:  # the only thing region_check asks of the kit is nothing beyond sizes
        pass
    sizes = {f"T{i}": Size(1.0, 8.0, 1, 1) for i in range(1, 9)}
    dev = {f"T{i}": dict(id=1e-7, vth=0.5, vdsat=0.2) for i in range(1, 9)}
    dev["T3"]["vdsat"] = 0.5
    dev["T1"]["vdsat"] = 1.2                                    # T1: Vgs 1.8, Vds 0.9 < 1.2: triode
    op = dict(v2=0.9, v3=0.3, v4=1.5, vref=0.9, devices=dev)   # T3: Vgs 0.9, Vds 0.3 < Vdsat 0.5
    reg = region_check(K(), sizes, op, vdd=1.8, temp=27.0)
    assert reg["T3"]["region"] == "triode" and reg["T3"]["margin"] < 0
    assert reg["T1"]["region"] == "triode"
