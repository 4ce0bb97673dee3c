# guardref-tile

```sh
make run      # the main job for the default kit (sky130): set up, extract, size, confirm, sign off (full form), datasheet
make test     # the CI check (pytest): unit tests and both kits' benches; .ci/run calls it
```

Both set themselves up on a fresh machine: a virtual environment `.venv` with the pinned packages
of `requirements.txt`. They need ngspice on `PATH` and the process kits under `$PDK_ROOT`
(`sky130A`, `ihp-sg13g2`); a missing one stops them with a message saying which. `make` alone
lists every target; every target takes `KIT=sky130` (default) or `KIT=sg13g2`.

A small, reusable test tile for characterising voltage references on shuttle runs, on SKY130 and
IHP SG13G2. Its central block is the resistorless, opamp-less eight-transistor threshold-difference
reference (T1..T8, T1 in triode, T7/T8 giving VREF = k1·VTHN − k2·VTHP) of
`shared/reference/000_53600f396720ff3c.txt`; the user's brief is `shared/reference/brief.md`.

## Where things are

| path | what |
|---|---|
| `spec/vref.yaml` | the specification: every row of the brief's table per kit (brief's figure, limit in force, reason for a revision), the rows added at milestone 1, and every bench condition (temperatures, supplies, seed, short/full forms) |
| `docs/vref_hand_analysis.md` | reconstruction of the circuit, derivation, headroom and zero-TC analysis per kit, the reasons for each revision |
| `docs/datasheets/` | generated: `<kit>_vref.md` with the spec table (brief, limit, measured worst, where, pass) and small PNG plots |
| `docs/reports/` | generated: device parameters per kit, hand analysis against simulation, optimiser runs; the milestone-1 feasibility reports (their code retired with the 3-pin designs, reproducible at commit 81f6fed) |
| `kits/<kit>.yaml` | what the project reads from each kit: model library, corners, mismatch switch, devices, unit transistors, limits |
| `guardref/` | Python: kits, batch ngspice, device extraction, spec, flows |
| `guardref/vref/` | the VREF block: topology, hand model and closed forms, sizing, benches |
| `benches/vref/` | ngspice control scripts, one per measured quantity (`vref_tb-tc`, `-line`, `-psrr`, `-iq`, `-trim`, `-startup`, `-mc`, and `-trimgrid` for the optimiser), templates filled from the spec |
| `designs/vref/<kit>/design.yaml` | the committed sized design with its 4-bit trim (`make accept`); `vref.spice` beside it is generated from it (pins `VDD VSS VREF TRIM0..TRIM3`) |
| `designs/vref/search.yaml` | the optimiser's search space and start point per kit |
| `tests/` | pytest: `cases/` holds inputs the project writes, `fixtures/` files taken from elsewhere |
| `build/` | everything generated (git-ignored) |

## Status

Issue 3 (schematic sign-off) is **in progress**. In place and run by CI on both kits: the 4-bit
trim in T7/T8 (pins `VDD VSS VREF TRIM0..TRIM3`, default code 0111), one bench per quantity with a
short and a full form, the spec check at typical and the kit's two extreme corners plus a
fixed-seed Monte Carlo, `build/<kit>/vref/sch/results.json`, the generated datasheets
(`docs/datasheets/<kit>_vref.md`; `make run` writes them from the full form, the committed ones
are from the short form, which is what this session had time for), the Optuna optimiser with its random-search baseline
(`docs/reports/<kit>_vref_optimiser.md`), and the brief's planted fault (T1 twice as wide: VREF
0.962 V on SKY130, 0.512 V on SG13G2 at tt, both outside their windows, caught).

The committed designs do **not yet meet every row** of `spec/vref.yaml`. Short form, worst case:

| row | SKY130 (limit) | SG13G2 (limit) |
|---|---|---|
| TC | 421 ppm/°C at fs (200) | 3066 ppm/°C at mos_ff (3000) |
| line regulation | 8.99 %/V (3.5) | 38.2 %/V (30) |
| DC PSRR | 25.3 dB (28) | 14.8 dB (15) |
| largest trim step | 3.73 % (2.2) | 5.27 % (2.8) |
| trim range | 24.8 % (22) passes | 26.5 % (28) |
| VREF error after trim | 1.60 % (1.5) | 0.47 % passes |
| start-up | not settled after 500 µs at tt, −20 °C, 1 µs ramp (100 µs) | 84 µs passes |
| Monte Carlo 3σ before / after trim | 3.11 % (3) / 2.60 % (1.5) | 0.37 % / 0.37 % pass |

These rows are listed with their reasons in `tests/cases/vref_open_rows.yaml`; CI holds every other
row and fails if a listed row starts to pass (so the list cannot go stale) or any other row fails.
Layout, the pump and the tile follow.

Useful targets: `make optimise KIT=…` (resumable Optuna study in `build/<kit>/vref/optimise/`),
`make accept KIT=…`, `make signoff KIT=… FORM=short|full`, `make confirm KIT=…`.

## Dependencies

Found on the machine (versions this was run with):

| tool | version | used for |
|---|---|---|
| ngspice | 45 | every simulation |
| Python | 3.11.7 | everything else |
| sky130A (open_pdks) | as installed under `$PDK_ROOT` | `libs.tech/combined/sky130.lib.spice`, corners tt ss ff sf fs and their `_mm` twins |
| ihp-sg13g2 | 0.3.0 (as installed under `$PDK_ROOT`) | `libs.tech/ngspice/models/cornerMOSlv.lib` with the PSP103 OSDI of `libs.tech/ngspice/osdi` |
| Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8, xschem 3.4.7 | — | layout, LVS, DRC (later issues) |

Python packages (pinned in `requirements.txt`, installed into `.venv` by `make venv`): numpy 2.4.6,
scipy 1.17.1, optuna 5.1.0, matplotlib 3.11.2, PyYAML 6.0.5, pytest 9.2.0. Every package the
brief names is served by PyPI here; none had to be replaced.
