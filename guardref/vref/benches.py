"""Benches of the VREF block: ngspice control scripts in benches/vref/, filled from the spec.

Each deck runs in its own temporary folder (guardref.ngspice); many decks run in parallel.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ..kits import Kit
from ..ngspice import Deck, Result, run_many
from .. import ROOT
from .topology import DEVICES, Size

BENCH_DIR = ROOT / "benches" / "vref"


def _template(name: str) -> str:
    return (BENCH_DIR / name).read_text()


def _source_segment(kit: Kit, name: str, sizes: dict[str, Size]) -> str:
    """Instance path of the segment at a device's source end (the device itself if not a stack)."""
    ns = sizes[name].ns
    return f"xv.x{name}" if ns == 1 else f"xv.x{name}_{ns}"


def op_deck(kit: Kit, dut: Path, sizes: dict[str, Size], corner: str, temp: float, vdd: float) -> Deck:
    lets, vecs = [], []
    for dev in DEVICES:
        inst = _source_segment(kit, dev.name, sizes)
        for what in ("id", "vth", "vdsat"):
            v = f"{what}_{dev.name.lower()}"
            lets.append(f"let {v} = {kit.probe(inst, dev.kind, what)}")
            vecs.append(v)
    text = _template("op.sp").format(kit=kit.name, corner=corner, temp=temp, vdd=vdd,
                                     lib=kit.lib_line(corner), dut=dut,
                                     probe_lets="\n".join(lets), probe_vecs=" ".join(vecs))
    return Deck(f"op_{corner}_{temp:g}C_{vdd:g}V", text, ("op.txt",))


def read_op(res: Result) -> dict:
    t = res.table("op.txt")
    row = {k.lower(): float(v[0]) for k, v in t.items()}
    out = dict(vref=row["v(vref)"], v2=row["v(xv.v2)"], v3=row["v(xv.v3)"], v4=row["v(xv.v4)"],
               i_vdd=row["i_vdd"], devices={})
    for dev in DEVICES:
        n = dev.name.lower()
        out["devices"][dev.name] = dict(id=abs(row[f"id_{n}"]), vth=abs(row[f"vth_{n}"]),
                                        vdsat=abs(row[f"vdsat_{n}"]))
    return out


def dc_deck(kit: Kit, dut: Path, corner: str, temps, vdd: float, vdd_lo: float, vdd_hi: float,
            vdd_step: float) -> Deck:
    text = _template("dc_sweep.sp").format(kit=kit.name, corner=corner, lib=kit.lib_line(corner), dut=dut,
                                           vdd=vdd, temps=" ".join(f"{t:g}" for t in temps),
                                           vdd_lo=vdd_lo, vdd_hi=vdd_hi, vdd_step=vdd_step)
    return Deck(f"dc_{corner}", text, tuple(f"dc_t{t:g}.txt" for t in temps))


def read_dc(res: Result, temps) -> dict:
    """{'vdd': array, 'temps': [...], 'vref': 2-D [temp, vdd], 'v2'.., 'i_vdd'}"""
    out = {"temps": list(temps)}
    keys = {"v(vref)": "vref", "v(xv.v2)": "v2", "v(xv.v3)": "v3", "v(xv.v4)": "v4", "i_vdd": "i_vdd"}
    rows = {v: [] for v in keys.values()}
    for t in temps:
        tab = {k.lower(): v for k, v in res.table(f"dc_t{t:g}.txt").items()}
        out["vdd"] = tab["v-sweep"]
        for k, v in keys.items():
            rows[v].append(tab[k])
    out.update({k: np.array(v) for k, v in rows.items()})
    return out
