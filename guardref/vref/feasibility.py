"""Evidence for the milestone-1 specification (docs/vref_hand_analysis.md, section 7).

* corner_figures(): TC, line regulation, DC PSRR (local slope), peak current and VREF of a netlist
  at every process corner, from the dc-sweep bench.
* pareto(): on the hand model (the kit's device curves), the best worst-corner TC when line
  regulation is held under a cap, for a few caps: how far the two rows trade against each other.
* one_width_design(): the geometry of the search that preceded the unit-built sizing
  (long devices 1 um wide in stacks at the kit's l_max, wide devices 2 um long).
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

from ..kits import Kit
from ..ngspice import run_many
from . import benches, model, sizing
from .topology import Size

def corner_figures(kit: Kit, netlist: Path, temps, supply_rel) -> dict[str, dict]:
    """temps: (coldest, reference, hottest); supply_rel: (low, high) relative to nominal."""
    v = kit.vdd_nominal
    lo, hi = supply_rel
    decks = [benches.dc_deck(kit, netlist, c, temps, v, lo * v, hi * v, (hi - lo) * v / 4)
             for c in kit.process_corners]
    out = {}
    for c, res in zip(kit.process_corners, run_many(kit, decks)):
        d = benches.read_dc(res, temps)
        vr, j = d["vref"], len(d["vdd"]) // 2
        mid = vr[len(temps) // 2, j]
        span = max(temps) - min(temps)
        tc = max((vr[:, i].max() - vr[:, i].min()) / mid / span * 1e6 for i in range(vr.shape[1]))
        line = max(abs(row[-1] - row[0]) / (d["vdd"][-1] - d["vdd"][0]) / mid * 100 for row in vr)
        slope = max(abs(row[j + 1] - row[j - 1]) / (d["vdd"][j + 1] - d["vdd"][j - 1]) for row in vr)
        out[c] = dict(vref=float(mid), tc_ppm=float(tc), line_pct=float(line),
                      psrr_db=float(-20 * math.log10(slope)), i_max=float(d["i_vdd"].max()))
    return out


class _ParetoCost:
    def __init__(self, corners, target, cap):
        self.corners, self.target, self.cap = corners, target, cap

    def __call__(self, x):
        a1, r, rho = np.exp(x)
        try:
            m = sizing.evaluate(sizing.Ratios(a1, r, 1.0, rho), self.corners, self.target)
        except (ValueError, ZeroDivisionError, OverflowError):
            return 1e7
        return (m["tc_ppm"] + 1e4 * max(0.0, m["line_pct"] - self.cap)
                + 1e4 * max(0.0, -m["sat_margin"]) + 1e4 * max(0.0, -m["triode_margin"]))


def pareto(corners: dict, target: sizing.Target, caps, seed: int = 1) -> list[dict]:
    from ..ngspice import workers
    bounds = [(math.log(0.5), math.log(100)), (math.log(0.2), math.log(6)), (math.log(0.1), math.log(30))]
    out = []
    for cap in caps:
        res = differential_evolution(_ParetoCost(corners, target, cap), bounds, seed=seed, maxiter=50,
                                     popsize=12, polish=False, workers=workers(), updating="deferred")
        a1, r, rho = np.exp(res.x)
        m = sizing.evaluate(sizing.Ratios(a1, r, 1.0, rho), corners, target)
        out.append(dict(cap=cap, a1=a1, r=r, rho=rho, tc_ppm=m["tc_ppm"], line_pct=m["line_pct"]))
    return out


def one_width_design(kit: Kit, dev_tt, ratios: sizing.Ratios, i_branch: float) -> dict[str, Size]:
    wl = ratios.wl()
    nodes = model.solve_chain(model.TableDevices(dev_tt, 27.0), wl, kit.vdd_nominal)
    for b, (x, y) in enumerate(sizing.BRANCHES):
        f = i_branch / nodes["i_branch"][b]
        f = min(f, 100.0 / max(wl[x], wl[y]))
        f = max(f, (1 / 400.0) / min(wl[x], wl[y]))
        wl[x] *= f
        wl[y] *= f
    sizes = {}
    for k, q in wl.items():
        if q >= 1:
            sizes[k] = Size(round(q * 2.0, 2), 2.0, 1, 1)
        else:
            length = 1.0 / q
            ns = math.ceil(length / kit.limits["l_max"] - 1e-9)
            sizes[k] = Size(1.0, round(length / ns, 2), ns, 1)
    return sizes
