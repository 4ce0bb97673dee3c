"""Device parameters for the hand analysis, extracted by simulation from the kit's own models.

For a long diode-connected device (W=2 um, L=10 um: short-channel effects out of the way) the
drain current is swept from weak to strong inversion at each temperature, and the EKV-style
interpolation

    I = 2 n^2 kp Ut^2 (W/L) ln^2(1 + exp((Vgs - VT) / (2 n Ut)))

is used with it: in strong inversion it reduces to the square law I = (kp/2)(W/L)(Vgs - VT)^2
of the hand analysis, in weak inversion to I ~ exp((Vgs - VT)/(n Ut)). VT and kp come from a
square-law fit in strong inversion, n from the weak-inversion slope (see fit_ekv).
The NMOS is also swept at several source-bulk voltages for the body effect
VT(Vsb) = VT0 + gamma (sqrt(phi + Vsb) - sqrt(phi)). PMOS sit in their own wells (bulk tied to
source), as in the reference, so only Vsb = 0 matters for them.
"""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass

import numpy as np
from scipy.optimize import least_squares

from . import BUILD
from .kits import Kit
from .ngspice import Deck, run_many

K_OVER_Q = 8.617333e-5  # V/K
W_EXT, L_EXT = 2.0, 10.0  # um
VSB_POINTS = (0.0, 0.2, 0.4, 0.6, 0.8)
TEMPS = (-20.0, 0.0, 27.0, 50.0, 80.0)


def ut(temp_c: float) -> float:
    return K_OVER_Q * (temp_c + 273.15)


def ekv_current(vgs, vt, n, kp, temp_c, w_over_l):
    """Saturated drain current; strong inversion: (kp/2)(W/L)(Vgs-VT)^2, weak: ~exp((Vgs-VT)/(n Ut))."""
    u = ut(temp_c)
    x = (np.asarray(vgs) - vt) / (2 * n * u)
    return 2 * n * n * kp * u * u * w_over_l * np.logaddexp(0.0, x) ** 2


def fit_ekv(vgs: np.ndarray, ids: np.ndarray, temp_c: float, w_over_l: float,
            window=(0.1, 0.35), i_weak: float = 1e-9):
    """VT, n, kp of a diode-connected sweep.

    VT and kp: straight-line fit of sqrt(2 I/(W/L)) against Vgs over a strong-inversion window
    (window = overdrive range above a first estimate of VT from the steepest sqrt(I) point):
    the square law the hand analysis uses. n: subthreshold slope at a current density of
    i_weak A per square, deep enough in weak inversion. Returns (VT, n, kp, rms of the sqrt fit
    relative to its range).
    """
    ids = np.abs(ids)
    u = ut(temp_c)
    sq = np.sqrt(2 * ids / w_over_l)
    g = np.gradient(sq, vgs)
    j = int(np.argmax(g))
    vt0 = vgs[j] - sq[j] / g[j]
    sel = (vgs >= vt0 + window[0]) & (vgs <= vt0 + window[1])
    a, b = np.polyfit(vgs[sel], sq[sel], 1)
    vt, kp = -b / a, a * a
    rms = float(np.sqrt(np.mean((a * vgs[sel] + b - sq[sel]) ** 2)) / (np.ptp(sq[sel]) or 1))
    dens = ids / w_over_l
    ok = (vgs > 5 * u) & (dens > 0)
    lv = np.log(dens[ok])
    slope = np.gradient(lv, vgs[ok])
    k = int(np.argmin(np.abs(lv - np.log(i_weak))))
    n = float(1.0 / (u * slope[k]))
    return float(vt), n, float(kp), rms


def _deck(kit: Kit, corner: str) -> Deck:
    vmax = kit.vdd_nominal * 1.1
    lines = [f"* device extraction, {kit.name} {corner}", kit.lib_line(corner),
             "VGSN dn sn 0", "VSB sn 0 0",
             kit.instance("N1", "nmos", "dn", "dn", "sn", "0", W_EXT, L_EXT),
             "VSGP 0 dp 0",
             kit.instance("P1", "pmos", "dp", "dp", "0", "0", W_EXT, L_EXT),
             ".control", "set wr_singlescale", "set wr_vecnames", "set noaskquit"]
    outputs = []
    for t in TEMPS:
        lines.append(f"option temp={t}")
        for k, vsb in enumerate(VSB_POINTS):
            name = f"n_t{TEMPS.index(t)}_b{k}.txt"
            lines += [f"alter VSB dc={vsb}", f"dc VGSN 0 {vmax:.3f} 0.005",
                      "let idn = abs(i(VGSN))", f"wrdata {name} idn", "destroy all"]
            outputs.append(name)
        name = f"p_t{TEMPS.index(t)}.txt"
        lines += ["alter VSB dc=0", f"dc VSGP 0 {vmax:.3f} 0.005", "let idp = abs(i(VSGP))",
                  f"wrdata {name} idp", "destroy all"]
        outputs.append(name)
    lines += [".endc", ".end"]
    return Deck(f"extract_{corner}", "\n".join(lines) + "\n", tuple(outputs))


@dataclass
class DeviceParams:
    corner: str
    temps: list            # degC
    vtn: list              # V, at Vsb = 0
    vtp: list              # V, magnitude
    kpn: list              # A/V^2, square-law
    kpp: list
    nn: list               # subthreshold slope factors
    np_: list
    gamma: float           # V^0.5, at 27 C
    phi: float             # V (2 phi_F), at 27 C
    vtn_vsb: list          # VT(Vsb) at 27 C for VSB_POINTS
    fit_rms: float         # worst rms log error of the fits

    def at(self, temp_c: float) -> dict:
        """Parameters interpolated (linearly) at a temperature."""
        f = lambda ys: float(np.interp(temp_c, self.temps, ys))
        return dict(vtn=f(self.vtn), vtp=f(self.vtp), kpn=f(self.kpn), kpp=f(self.kpp),
                    nn=f(self.nn), np=f(self.np_), gamma=self.gamma, phi=self.phi)

    def slope(self, key: str) -> float:
        """Linear-fit temperature slope (V/K or 1/K-relative for kp) over the extraction range."""
        ys = getattr(self, key)
        return float(np.polyfit(self.temps, ys, 1)[0])


def _fit_body(vsb, vt):
    vsb, vt = np.asarray(vsb), np.asarray(vt)

    def resid(p):
        g, phi = p
        return vt[0] + g * (np.sqrt(phi + vsb) - np.sqrt(phi)) - vt
    r = least_squares(resid, [0.4, 0.8], bounds=([0.0, 0.4], [2.0, 1.2]))
    return float(r.x[0]), float(r.x[1])


def extract(kit: Kit, corners: list[str] | None = None) -> dict[str, DeviceParams]:
    corners = corners or kit.process_corners
    results = run_many(kit, [_deck(kit, c) for c in corners])
    wl = W_EXT / L_EXT
    out = {}
    for corner, res in zip(corners, results):
        vtn, vtp, kpn, kpp, nn, np_, rms = [], [], [], [], [], [], []
        vt_body = []
        for i, t in enumerate(TEMPS):
            tab = res.table(f"n_t{i}_b0.txt")
            vt, n, kp, e = fit_ekv(tab["v-sweep"], tab["idn"], t, wl)
            vtn.append(vt); nn.append(n); kpn.append(kp); rms.append(e)
            tab = res.table(f"p_t{i}.txt")
            vt, n, kp, e = fit_ekv(tab["v-sweep"], tab["idp"], t, wl)
            vtp.append(vt); np_.append(n); kpp.append(kp); rms.append(e)
            if t == 27.0:
                for k, vsb in enumerate(VSB_POINTS):
                    tab = res.table(f"n_t{i}_b{k}.txt")
                    vt_body.append(fit_ekv(tab["v-sweep"], tab["idn"], t, wl)[0])
        gamma, phi = _fit_body(VSB_POINTS, vt_body)
        out[corner] = DeviceParams(corner, list(TEMPS), vtn, vtp, kpn, kpp, nn, np_, gamma, phi,
                                   vt_body, float(max(rms)))
    return out


def save(kit: Kit, params: dict[str, DeviceParams]):
    folder = BUILD / kit.name / "devices"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "params.json"
    path.write_text(json.dumps({c: asdict(p) for c, p in params.items()}, indent=1))
    return path


def load(kit_name: str) -> dict[str, DeviceParams] | None:
    path = BUILD / kit_name / "devices" / "params.json"
    if not path.exists():
        return None
    return {c: DeviceParams(**d) for c, d in json.loads(path.read_text()).items()}
