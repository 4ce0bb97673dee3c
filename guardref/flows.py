"""The steps `make` runs: extract, size, confirm. Each reads its inputs, shows progress, and
writes its outputs under build/<kit>/ (and the sized netlist under designs/)."""
from __future__ import annotations

import json
import sys
from dataclasses import asdict
from pathlib import Path

from . import BUILD, ROOT, GuardrefError, extract
from .kits import load_kit
from .spec import load_spec
from .vref import benches, model, sizing, topology

DESIGNS = ROOT / "designs" / "vref"
REPORTS = ROOT / "docs" / "reports"


def say(msg: str):
    print(msg, file=sys.stderr, flush=True)


def device_params(kit, refresh: bool = False):
    params = None if refresh else extract.load(kit.name)
    if params is None or set(params) != set(kit.process_corners):
        say(f"[{kit.name}] extracting device parameters ({len(kit.process_corners)} corners)")
        params = extract.extract(kit)
        extract.save(kit, params)
    return params


def extract_flow(kit_name: str):
    kit = load_kit(kit_name)
    params = device_params(kit, refresh=True)
    print(f"{'corner':8} {'VTN':>6} {'|VTP|':>6} {'dVTN/dT':>9} {'dVTP/dT':>9} {'kpn':>6} {'kpp':>6} "
          f"{'gamma':>6} {'nn':>5} {'np':>5}   (27 C; V, mV/K, uA/V^2, V^0.5)")
    for c, d in params.items():
        a = d.at(27.0)
        print(f"{c:8} {a['vtn']:6.3f} {a['vtp']:6.3f} {d.slope('vtn') * 1e3:9.3f} {d.slope('vtp') * 1e3:9.3f} "
              f"{a['kpn'] * 1e6:6.1f} {a['kpp'] * 1e6:6.1f} {d.gamma:6.3f} {a['nn']:5.2f} {a['np']:5.2f}")


def target_for(kit, spec) -> sizing.Target:
    c = spec.conditions
    return sizing.Target(vdd=kit.vdd_nominal, supply_rel=tuple(c["supply_rel"]),
                         temps=(c["temp_min"], 30.0, c["temp_max"]), i_branch=c["sizing"]["i_branch"],
                         line_max=c["sizing"]["line_model_max"], w_unit=c["sizing"]["w_unit"],
                         l_unit=c["sizing"]["l_unit"])


def design_path(kit_name: str) -> Path:
    return DESIGNS / kit_name / "vref.spice"


def size_flow(kit_name: str):
    kit = load_kit(kit_name)
    spec = load_spec("vref", kit.name)
    params = device_params(kit)
    target = target_for(kit, spec)
    start = sizing.hand_start(params[kit.typical], target)
    say(f"[{kit.name}] square-law start: kappa={start.kappa:.3f} (strong-inversion zero TC needs "
        f"{start.kappa_min:.2f} < kappa < {start.kappa_max:.2f}: "
        f"{'feasible' if start.zero_tc_feasible else 'infeasible'}), a1={start.ratios.a1:.2f} "
        f"r={start.ratios.r:.3f} rho={start.ratios.rho:.2f}")
    say(f"[{kit.name}] refining the ratios on the region-aware model over {len(params)} corners")
    best, figures = sizing.refine(start.ratios, params, target)
    sizes = sizing.absolute_sizes(best, params[kit.typical], target)
    header = (f"ratios a1={best.a1:.4g} r={best.r:.4g} s={best.s:.4g} rho={best.rho:.4g}; "
              f"model worst TC {figures['tc_ppm']:.0f} ppm/C, line {figures['line_pct']:.2f} %/V")
    folder = BUILD / kit.name / "vref" / "sizing"
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "vref.spice"
    out.write_text(topology.subckt(kit, sizes, header=header))
    (folder / "sizing.json").write_text(json.dumps(dict(
        start=asdict(start), refined=asdict(best), model_figures=figures,
        sizes={k: asdict(v) for k, v in sizes.items()}), indent=1, default=float))
    say(f"[{kit.name}] wrote {out.relative_to(ROOT)} ({header})")
    return sizes


def read_sizes(kit, path: Path) -> dict[str, topology.Size]:
    """Sizes back from the comment lines of a netlist written by topology.subckt."""
    sizes = {}
    for line in path.read_text().splitlines():
        parts = line.split()
        if len(parts) >= 5 and parts[0] == "*" and parts[1] in topology.BY_NAME and parts[3].startswith("W="):
            sizes[parts[1]] = topology.Size(float(parts[3][2:]), float(parts[4][2:]))
    if set(sizes) != set(topology.BY_NAME):
        raise GuardrefError(f"{path}: cannot read the sizes of T1..T8 from its header")
    return sizes


# ------------------------------------------------------------------------------- confirmation
def region_check(kit, sizes, op: dict, vdd: float, temp: float) -> dict[str, dict]:
    """Region of each device in simulation, judged from its terminal voltages and the kit model's
    own vth (and vdsat for a single device). A stack is judged as one long device from the vth of
    its source-end segment, with Vdsat taken as the full overdrive (conservative for saturation)."""
    ut = model.K_OVER_Q * (temp + 273.15)
    nodes = dict(v2=op["v2"], v3=op["v3"], v4=op["v4"], vref=op["vref"])
    out = {}
    for name, (vgs, vds, vsb) in model.terminal_voltages(nodes, vdd).items():
        dev = op["devices"][name]
        vov = vgs - dev["vth"]
        vdsat = dev["vdsat"] if sizes[name].segments(kit) == 1 else max(vov, 0.0)
        vdsat = max(vdsat, 4 * ut)
        region = "saturation" if vds > vdsat else "triode"
        inv = "weak" if vov < -0.05 else ("moderate" if vov < 0.1 else "strong")
        out[name] = dict(vgs=vgs, vds=vds, vov=vov, vdsat=vdsat, region=region, inversion=inv,
                         margin=(vdsat - vds) if name == "T1" else (vds - vdsat), id=dev["id"])
    return out


def confirm_flow(kit_name: str, netlist: str | None = None) -> bool:
    """Operating point at the typical corner, 27 C, nominal supply, against the hand analysis."""
    kit = load_kit(kit_name)
    spec = load_spec("vref", kit.name)
    params = device_params(kit)
    dut = Path(netlist).resolve() if netlist else design_path(kit.name)
    if not dut.exists():
        raise GuardrefError(f"{dut} is missing: run `make size KIT={kit.name}` (and `make accept`) first")
    sizes = read_sizes(kit, dut)
    vdd, temp = kit.vdd_nominal, 27.0
    say(f"[{kit.name}] operating point at {kit.typical}, {temp:g} C, VDD = {vdd} V")
    from .ngspice import run_many
    res = run_many(kit, [benches.op_deck(kit, dut, sizes, kit.typical, temp, vdd)])[0]
    op = benches.read_op(res)
    regions = region_check(kit, sizes, op, vdd, temp)
    p = sizing.params_at(params[kit.typical], temp)
    wl = {k: s.wl for k, s in sizes.items()}
    hand = model.solve_chain(p, wl, vdd)
    hand_regions = model.regions(p, hand, vdd)
    tol = spec.conditions["hand_vs_sim"]
    rows, ok = [], True
    for key, label in (("v2", "V2"), ("v3", "V3"), ("v4", "V4"), ("vref", "VREF")):
        d = op[key] - hand[key]
        lim = tol["vref_abs"] if key == "vref" else tol["node_abs"]
        good = abs(d) <= lim
        ok &= good
        rows.append((label, f"{hand[key]:.4f} V", f"{op[key]:.4f} V", f"{d * 1e3:+.1f} mV", f"±{lim * 1e3:.0f} mV",
                     "pass" if good else "FAIL"))
    i_hand, i_sim = hand["i_total"], op["i_vdd"]
    good = abs(i_sim - i_hand) <= tol["current_rel"] * i_hand
    ok &= good
    rows.append(("I(VDD)", f"{i_hand * 1e6:.3f} uA", f"{i_sim * 1e6:.3f} uA",
                 f"{(i_sim / i_hand - 1) * 100:+.1f} %", f"±{tol['current_rel'] * 100:.0f} %", "pass" if good else "FAIL"))
    dev_rows = []
    for name in topology.BY_NAME:
        r, h = regions[name], hand_regions[name]
        want = "triode" if name == "T1" else "saturation"
        good = r["region"] == want and r["margin"] > 0
        ok &= good
        dev_rows.append((name, want, f"{h['region']} ({h['inversion']})", f"{r['region']} ({r['inversion']})",
                         f"{r['vgs']:.3f}", f"{r['vds']:.3f}", f"{r['vov'] * 1e3:+.0f}", f"{r['vdsat']:.3f}",
                         f"{r['margin'] * 1e3:+.0f}", f"{r['id'] * 1e9:.1f}", "pass" if good else "FAIL"))
    folder = BUILD / kit.name / "vref" / "sch"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "confirm_tt.json").write_text(json.dumps(dict(sim=op, hand=hand, regions=regions, ok=ok),
                                                       indent=1, default=float))
    write_confirm_report(kit, dut, sizes, rows, dev_rows, ok, tol)
    for r in rows:
        say("  " + "  ".join(f"{x:>12}" for x in r))
    for r in dev_rows:
        say("  " + "  ".join(f"{x:>10}" for x in (r[0], r[1], r[3], r[-3], r[-1])))
    say(f"[{kit.name}] confirmation {'passed' if ok else 'FAILED'}; report docs/reports/{kit.name}_vref_hand_vs_sim.md")
    return ok


def _md_table(head, rows) -> str:
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(str(x) for x in r) + " |" for r in rows]
    return "\n".join(out)


def write_confirm_report(kit, dut, sizes, rows, dev_rows, ok, tol):
    REPORTS.mkdir(parents=True, exist_ok=True)
    text = [f"# VREF hand analysis against simulation: {kit.name}",
            "",
            f"Generated by `make confirm KIT={kit.name}`. Typical corner ({kit.typical}), 27 °C, "
            f"VDD = {kit.vdd_nominal} V, netlist `{dut.relative_to(ROOT) if dut.is_relative_to(ROOT) else dut}`. Hand: the region-aware "
            "square-law model of `guardref/vref/model.py` with the parameters extracted from the kit "
            "(`make extract`). Sim: ngspice operating point.",
            "",
            "## Node voltages and current",
            "",
            _md_table(("quantity", "hand", "sim", "sim − hand", "agreement limit", "result"), rows),
            "",
            "## Device regions",
            "",
            "Region in simulation from the terminal voltages and the kit model's vth (and vdsat for a "
            "single device; a stack is judged as one device with Vdsat = overdrive). Margin: Vds − Vdsat "
            "(T1: Vdsat − Vds, it must stay in triode).",
            "",
            _md_table(("device", "wanted", "hand", "sim", "Vgs (V)", "Vds (V)", "Vov (mV)", "Vdsat (V)",
                       "margin (mV)", "Id (nA)", "result"), dev_rows),
            "",
            "## Sizes",
            "",
            _md_table(("device", "W (µm)", "L (µm)", "segments"),
                      [(k, f"{s.w:g}", f"{s.l:g}", s.segments(kit)) for k, s in sizes.items()]),
            "",
            f"Overall: **{'pass' if ok else 'FAIL'}**.",
            ""]
    (REPORTS / f"{kit.name}_vref_hand_vs_sim.md").write_text("\n".join(text))
