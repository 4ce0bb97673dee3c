"""Hand analysis of the chain: square-law closed forms, and a region-aware numeric solution.

Closed forms (docs/vref_hand_analysis.md, section 3), square law with the linearised body
effect VT(Vsb) = VT0 + (nb - 1) Vsb:

    branch 1   V2 = m (VDD - VTN),   (2m - m^2) = a1 (1 - nb m)^2,        a1 = (W/L)2/(W/L)1
    branch 2   V3 = (VDD - VTN)(1 - r m)/nb + r VTN/nb,  r = sqrt((W/L)3/(W/L)4)
               supply independence: r m = 1  ->  V3 = kappa VTN, kappa = r/nb = 1/(nb m)
    branch 3   VDD - V4 = (1 - s)(VDD - VTP) + s V3,  s = sqrt((W/L)5/(W/L)6); s = 1 -> VDD-V4 = V3
    branch 4   VREF = VTP + rho (VDD - V4 - VTP),  rho = sqrt((W/L)8/(W/L)7)
               = k1 VTN - k2 VTP,  k1 = rho kappa,  k2 = rho - 1
    zero TC    k1 alpha_n = k2 alpha_p   (alpha = -dVT/dT, both positive)

The numeric solution uses, for every device, the EKV interpolation with the square law's VT and
kp (so it is the square law in strong inversion), the subthreshold slope n in weak inversion,
the full sqrt body effect and the triode region; each branch is solved for its middle node.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

K_OVER_Q = 8.617333e-5


# ----------------------------------------------------------------- square-law closed forms
def body_slope(gamma: float, phi: float, vsb: float) -> float:
    """nb = dVT/dVsb + 1 at a source-bulk voltage: the linearised body-effect factor."""
    return 1.0 + gamma / (2.0 * math.sqrt(phi + vsb))


def branch1_m(a1: float, nb: float) -> float:
    """V2/(VDD - VTN) for T1 (triode, gate at VDD) under T2 (diode, body factor nb).

    (2m - m^2) = a1 (1 - nb m)^2  ->  m = [(a1 nb + 1) - sqrt(1 + a1 (2 nb - 1))] / (1 + a1 nb^2)
    """
    return ((a1 * nb + 1.0) - math.sqrt(1.0 + a1 * (2.0 * nb - 1.0))) / (1.0 + a1 * nb * nb)


def branch1_a1(m: float, nb: float) -> float:
    """Inverse of branch1_m: the T2/T1 aspect ratio that gives V2 = m (VDD - VTN)."""
    return (2.0 * m - m * m) / (1.0 - nb * m) ** 2


def v2(vdd, vtn, m):
    return m * (vdd - vtn)


def v3(vdd, vtn, m, r, nb):
    return ((vdd - vtn) * (1.0 - r * m) + r * vtn) / nb


def vdd_minus_v4(vdd, vtp, v3_, s=1.0):
    return (1.0 - s) * (vdd - vtp) + s * v3_


def vref_strong(vsg8, vtp, rho):
    return vtp + rho * (vsg8 - vtp)


def k1_k2(rho: float, kappa: float) -> tuple[float, float]:
    return rho * kappa, rho - 1.0


def zero_tc_rho(kappa: float, alpha_n: float, alpha_p: float) -> float:
    """rho for k1 alpha_n = k2 alpha_p; inf/negative when no solution (kappa alpha_n >= alpha_p)."""
    d = alpha_p - kappa * alpha_n
    return alpha_p / d if d > 0 else math.inf


def tc_strong(rho, kappa, alpha_n, alpha_p):
    """dVREF/dT in V/K (square law, strong inversion in T7/T8)."""
    return -rho * kappa * alpha_n + (rho - 1.0) * alpha_p


# ----------------------------------------------------------------- region-aware numeric model
@dataclass
class Params:
    """Device parameters at one corner and temperature (from guardref.extract)."""
    vtn: float
    vtp: float
    kpn: float
    kpp: float
    nn: float
    np: float
    gamma: float
    phi: float
    temp: float

    @property
    def ut(self) -> float:
        return K_OVER_Q * (self.temp + 273.15)


def _f(x: float) -> float:
    """ln^2(1 + e^x), safe at both ends (scalar math: the solver calls it thousands of times)."""
    if x < -30.0:
        return math.exp(2.0 * max(x, -300.0))
    if x > 30.0:
        return x * x
    return math.log1p(math.exp(x)) ** 2


def drain_current(vgs, vds, vsb, wl, vt0, kp, n, gamma, phi, ut):
    """EKV interpolation: square law (triode and saturation) in strong, exponential in weak."""
    vsb = max(vsb, 0.0)
    vt = vt0 + gamma * (math.sqrt(phi + vsb) - math.sqrt(phi))
    nb = 1.0 + gamma / (2.0 * math.sqrt(phi + vsb))
    xf = (vgs - vt) / (2.0 * n * ut)
    xr = (vgs - vt - nb * vds) / (2.0 * n * ut)
    return 2.0 * n * n * kp * ut * ut * wl * (_f(xf) - _f(xr))


def nmos(p: Params, vgs, vds, vsb, wl):
    return drain_current(vgs, vds, vsb, wl, p.vtn, p.kpn, p.nn, p.gamma, p.phi, p.ut)


def pmos(p: Params, vsg, vsd, wl):
    # own well tied to source: no body effect
    return drain_current(vsg, vsd, 0.0, wl, p.vtp, p.kpp, p.np, 0.0, 1.0, p.ut)


def solve_chain(p: Params, wl: dict[str, float], vdd: float) -> dict:
    """Node voltages and branch currents. wl: W/L of T1..T8."""
    eps = 1e-9

    def root(f):
        return brentq(f, eps, vdd - eps, xtol=1e-10)
    v2_ = root(lambda v: nmos(p, vdd, v, 0.0, wl["T1"]) - nmos(p, vdd - v, vdd - v, v, wl["T2"]))
    v3_ = root(lambda v: nmos(p, v2_, v, 0.0, wl["T3"]) - nmos(p, vdd - v, vdd - v, v, wl["T4"]))
    v4_ = root(lambda v: pmos(p, vdd - v3_, vdd - v, wl["T5"]) - pmos(p, v, v, wl["T6"]))
    vr = root(lambda v: pmos(p, vdd - v4_, vdd - v, wl["T8"]) - pmos(p, v, v, wl["T7"]))
    i = [float(nmos(p, vdd, v2_, 0.0, wl["T1"])), float(nmos(p, v2_, v3_, 0.0, wl["T3"])),
         float(pmos(p, vdd - v3_, vdd - v4_, wl["T5"])), float(pmos(p, vr, vr, wl["T7"]))]
    return dict(v2=v2_, v3=v3_, v4=v4_, vref=vr, i_branch=i, i_total=sum(i))


def terminal_voltages(nodes: dict, vdd: float) -> dict[str, tuple[float, float, float]]:
    """(Vgs, Vds, Vsb) magnitudes of each device from node voltages (v2 v3 v4 vref)."""
    v2_, v3_, v4_, vr = nodes["v2"], nodes["v3"], nodes["v4"], nodes["vref"]
    return {
        "T1": (vdd, v2_, 0.0), "T2": (vdd - v2_, vdd - v2_, v2_),
        "T3": (v2_, v3_, 0.0), "T4": (vdd - v3_, vdd - v3_, v3_),
        "T5": (vdd - v3_, vdd - v4_, 0.0), "T6": (v4_, v4_, 0.0),
        "T7": (vr, vr, 0.0), "T8": (vdd - v4_, vdd - vr, 0.0),
    }


def regions(p: Params, nodes: dict, vdd: float) -> dict[str, dict]:
    """Region of each device by the hand-analysis criteria.

    Overdrive Vov = Vgs - VT(Vsb). Weak inversion when Vov < -2 n Ut... (reported as 'weak'),
    moderate when |Vov| < 2 n Ut, strong otherwise. Saturated when Vds > max(Vov/nb, 4 Ut);
    otherwise triode.
    """
    out = {}
    for name, (vgs, vds, vsb) in terminal_voltages(nodes, vdd).items():
        is_n = name in ("T1", "T2", "T3", "T4")
        vt0 = p.vtn if is_n else p.vtp
        g = p.gamma if is_n else 0.0
        n = p.nn if is_n else p.np
        vt = vt0 + g * (math.sqrt(p.phi + vsb) - math.sqrt(p.phi))
        nb = 1.0 + g / (2.0 * math.sqrt(p.phi + vsb))
        vov = vgs - vt
        vdsat = max(vov / nb, 4.0 * p.ut)
        inv = "weak" if vov < -2 * n * p.ut else ("moderate" if vov < 2 * n * p.ut else "strong")
        out[name] = dict(vov=vov, vds=vds, vdsat=vdsat, inversion=inv,
                         region="saturation" if vds > vdsat else "triode")
    return out
