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

The numeric solution takes each device's current from the kit's own curves, extracted by
simulation (TableDevices: weak, moderate and strong inversion, the real body effect, T1's
triode curves), and solves each branch for its middle node. SquareLawDevices puts the square
law in the same solver, so the closed forms can be checked against it.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from ..extract import K_OVER_Q  # one Boltzmann constant for the project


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
    """Square-law parameters at one corner and temperature (from guardref.extract)."""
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


class SquareLawDevices:
    """Device currents from the square law with the sqrt body effect (strong inversion only).

    Used to check the numeric solver against the closed forms; the design uses TableDevices.
    """

    def __init__(self, p: Params):
        self.p = p

    def _vt(self, vsb):
        p = self.p
        return p.vtn + p.gamma * (math.sqrt(p.phi + max(vsb, 0.0)) - math.sqrt(p.phi))

    def nmos_sat(self, vgs, vsb, wl):
        vov = max(vgs - self._vt(vsb), 0.0)
        return 0.5 * self.p.kpn * wl * vov * vov

    def pmos_sat(self, vsg, wl, name: str | None = None):   # one table: name unused
        vov = max(vsg - self.p.vtp, 0.0)
        return 0.5 * self.p.kpp * wl * vov * vov

    def nmos_triode(self, vgs, vds, wl):
        vov = max(vgs - self.p.vtn, 0.0)
        vds = min(vds, vov)
        return self.p.kpn * wl * (vov * vds - 0.5 * vds * vds)


class TableDevices:
    """Device currents interpolated from the extraction tables at one temperature (the gm/ID way).

    Saturation: J(Vgs, Vsb) of diode-connected devices, log-interpolated; triode (T1): the NMOS
    drain sweeps with the gate at VDD. Temperatures between extraction points are interpolated.
    """

    def __init__(self, dev, temp: float, own_pmos: dict | None = None):
        """own_pmos: {device: (vsg grid, J per square)} for devices of another unit (extract.pmos_tables)."""
        from ..extract import VSB_POINTS
        self.own_pmos = {k: (np.asarray(g), np.log(np.maximum(np.asarray(j), 1e-30))) for k, (g, j) in
                         (own_pmos or {}).items()}
        temps = np.array(dev.temps)
        i = int(np.clip(np.searchsorted(temps, temp) - 1, 0, len(temps) - 2))
        w = (temp - temps[i]) / (temps[i + 1] - temps[i])
        ln = np.log(np.maximum(np.array(dev.jn), 1e-30))
        lp = np.log(np.maximum(np.array(dev.jp), 1e-30))
        tri = np.array(dev.tri)
        self.vgs = np.array(dev.vgs)
        self.ljn = (1 - w) * ln[i] + w * ln[i + 1]          # [vsb][vgs]
        self.ljp = (1 - w) * lp[i] + w * lp[i + 1]          # [vgs]
        self.tri = (1 - w) * tri[i] + w * tri[i + 1]         # [gate][vds]
        self.vsb = np.array(VSB_POINTS)
        self.gates = np.array(dev.tri_gate)

    @staticmethod
    def _between(grid, x):
        k = int(np.clip(np.searchsorted(grid, x) - 1, 0, len(grid) - 2))
        return k, float(np.clip((x - grid[k]) / (grid[k + 1] - grid[k]), 0.0, 1.0))

    def nmos_sat(self, vgs, vsb, wl):
        k, f = self._between(self.vsb, vsb)
        a = np.interp(vgs, self.vgs, self.ljn[k])
        b = np.interp(vgs, self.vgs, self.ljn[k + 1])
        return wl * math.exp((1 - f) * a + f * b)

    def pmos_sat(self, vsg, wl, name: str | None = None):
        """name: a device with its own unit table (own_pmos), else the kit unit's."""
        if name in self.own_pmos:
            grid, lj = self.own_pmos[name]
            return wl * math.exp(np.interp(vsg, grid, lj))
        return wl * math.exp(np.interp(vsg, self.vgs, self.ljp))

    def nmos_triode(self, vgs, vds, wl):
        k, f = self._between(self.gates, vgs)
        a = np.interp(vds, self.vgs, self.tri[k])
        b = np.interp(vds, self.vgs, self.tri[k + 1])
        return wl * ((1 - f) * a + f * b)


def solve_chain(devs, wl: dict[str, float], vdd: float) -> dict:
    """Node voltages and branch currents; devs: SquareLawDevices or TableDevices.

    Each branch is solved alone for its middle node (the branches meet only at gates). T1 is in
    triode with its gate at VDD; the other devices are taken as saturated, which regions() checks.
    """
    eps = 1e-6

    def root(f):
        return brentq(f, eps, vdd - eps, xtol=1e-9)
    v2_ = root(lambda v: devs.nmos_triode(vdd, v, wl["T1"]) - devs.nmos_sat(vdd - v, v, wl["T2"]))
    v3_ = root(lambda v: devs.nmos_sat(v2_, 0.0, wl["T3"]) - devs.nmos_sat(vdd - v, v, wl["T4"]))
    v4_ = root(lambda v: devs.pmos_sat(vdd - v3_, wl["T5"], "T5") - devs.pmos_sat(v, wl["T6"], "T6"))
    vr = root(lambda v: devs.pmos_sat(vdd - v4_, wl["T8"], "T8") - devs.pmos_sat(v, wl["T7"], "T7"))
    i = [devs.nmos_triode(vdd, v2_, wl["T1"]), devs.nmos_sat(v2_, 0.0, wl["T3"]),
         devs.pmos_sat(vdd - v3_, wl["T5"], "T5"), devs.pmos_sat(vr, wl["T7"], "T7")]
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
    """Region of each device by the hand-analysis criteria (square-law VT with body effect).

    Overdrive Vov = Vgs - VT(Vsb): weak inversion below -2 n Ut, moderate within +-2 n Ut,
    strong above. Saturated when Vds > max(Vov/nb, 4 Ut), else triode.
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
