"""The trim arithmetic, the netlist it draws, and the figure reductions of the sign-off, on
inputs the project writes itself (tests/cases) and synthetic curves. No simulation."""
import math
from pathlib import Path

import numpy as np
import pytest

from guardref import GuardrefError
from guardref.vref.design import load_design, subckt, with_t1_widened
from guardref.vref.signoff import startup_time, trim_figures

CASES = Path(__file__).parent / "cases"


class FakeKit:
    """Only what subckt() asks of a kit: one instance line."""
    name = "fake"

    def instance(self, name, kind, d, g, s, b, w, l, m):
        return f"X{name} {d} {g} {s} {b} {kind} W={w:g} L={l:g} m={m}"


def test_trim_steps_are_binary_in_ln_k():
    dz = load_design(CASES / "design_good.yaml")
    lnk = np.array([dz.ln_k(c) for c in range(16)])
    steps = -np.diff(lnk)
    assert np.all(steps > 0), "VREF must fall monotonically with the code (ln K falls)"
    # each bit multiplies K by its own factor: the ln K of a code is the sum of its bits' steps
    per_bit = [lnk[0] - lnk[1 << b] for b in range(4)]
    for c in range(16):
        assert lnk[0] - lnk[c] == pytest.approx(sum(per_bit[b] for b in range(4) if c >> b & 1))
    assert per_bit[0] == pytest.approx(math.log(4 / 3))          # T8 3 -> 4 units long


def test_netlist_has_every_trim_switch_and_pin():
    dz = load_design(CASES / "design_good.yaml")
    text = subckt(FakeKit(), dz)
    assert ".subckt vref VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3" in text
    for b in range(4):
        assert f" TRIM{b} " in text, f"TRIM{b} drives no switch"
    # switches are kit transistors: NMOS beside T7, PMOS beside T8; nothing ideal
    assert not any(line.split()[0][0] in "RCLEGBS" and not line.startswith("XS") for line in text.splitlines()
                   if line and not line.startswith(("*", ".")))


def test_planted_fault_widens_t1_only():
    dz = load_design(CASES / "design_good.yaml")
    bad = with_t1_widened(dz)
    assert bad.sizes["T1"].wl == pytest.approx(2 * dz.sizes["T1"].wl)
    assert all(bad.sizes[k] == dz.sizes[k] for k in dz.sizes if k != "T1")


@pytest.mark.parametrize("case, words", [("design_two_bits_one_element.yaml", "add, not multiply"),
                                         ("design_missing_t5.yaml", "missing or malformed")])
def test_bad_design_is_refused_with_a_message(case, words):
    with pytest.raises(GuardrefError, match=words):
        load_design(CASES / case)


def test_trim_figures_on_a_known_sweep():
    v = np.linspace(1.0, 0.8, 16)                # 16 codes, falling evenly
    v[5] = v[4] + 0.001                         # one step against the direction
    f = trim_figures(v, 7, 0.9)
    assert f["nonmonotonic"] == 1
    assert f["range_pct"] == pytest.approx((v.max() - v.min()) / v[7] * 100)
    assert f["best_code"] == int(np.argmin(abs(v - 0.9)))


def test_startup_time_reads_the_settling_point():
    t = np.linspace(0, 1e-3, 1001)
    vdd = np.minimum(t / 1e-4, 1.0) * 1.8          # 100 us ramp
    vref = 0.85 * (1 - np.exp(-np.maximum(t - 1e-4, 0) / 2e-5))
    ts = startup_time(t, vdd, vref, 1.8, 0.01)
    # VDD at 90 % at 90 us; 1 % of final after ln(100) time constants past 100 us
    assert ts == pytest.approx(1e-4 + 2e-5 * math.log(100) - 0.9e-4, rel=0.02)
    assert startup_time(t, vdd, 0.85 + 0.1 * np.sin(t * 3e4), 1.8, 0.01) is None   # never settles
