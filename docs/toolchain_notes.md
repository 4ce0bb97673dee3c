# Toolchain notes learned on this project

Each line was measured here (ngspice 45, sky130A and ihp-sg13g2 under `$PDK_ROOT`), on top of the
shared recipes in `shared/notes/toolchain.md`.

## ngspice and the kits
- **SKY130 model bins**: `nfet_01v8` / `pfet_01v8` are binned for L = 0.15…20.2 µm and
  W = 0.42…1000 µm (`libs.tech/combined/continuous/models_fet.spice`); an L of 20.3 µm or more
  stops ngspice with "could not find a valid modelname". Longer channels: series stacks.
- **SG13G2 lv models**: valid for L = 0.13…10 µm, W = 0.15…10 µm per finger (model header).
- **A device's own figures after `op`**: SKY130 (BSIM4 inside the kit subcircuit)
  `@m.<inst path>.msky130_fd_pr__nfet_01v8[id|vth|vdsat]`; SG13G2 (PSP103 via OSDI)
  `@n.<inst path>.nsg13_lv_nmos[ids|vth|vdss]` (`show` lists the rest). `kits/<kit>.yaml: probe`.
- **Supply current after `op`**: `vdd#branch`; `i(VDD)` read back 0 in an `op`-only control block.
- **Temperature in `.control`**: `option temp=$t` inside a `foreach`; `wrdata name{$t}.txt`
  names a file per temperature (`dc_t-20.txt`).
- **Failures**: "singular matrix … gmin stepping completed" is a warning that ngspice recovers from;
  a real failure prints "simulation(s) aborted", "iteration limit reached", "Timestep too small",
  "could not find a valid modelname" or leaves `wrdata` files missing. `guardref/ngspice.py` reads
  those, not the exit code.
- **Deck size**: a deck with ~3000 PSP (SG13G2) instances and a 3 × 5-point sweep ran over
  10 minutes; the same with BSIM4 (SKY130) 4–5 minutes. Many small decks in parallel beat one large
  deck, and long series stacks cost simulation time: keep unit counts modest.

## Device behaviour that matters for this block
- **SKY130 PMOS current density depends on geometry far more than the NMOS**: at VSG = 0.8 V
  (weak inversion) W/L = 1/5.3 carries 2.2× the current per square of W/L = 2/10, and W/L = 200/2
  0.46× (narrow-width and short-channel VT shifts in the 1…1.05 V range). A weak-inversion ratio
  built of different widths is off by tens of millivolts; build ratios from identical units.
- **SKY130 PMOS weak-inversion slope**: n ≈ 1.4–1.5 deep in weak inversion, rising to 2.3 at
  20–100 nA per square: a single-n EKV fit fails (rms of ln I above 2); the hand model therefore
  interpolates the extracted curves (`guardref/vref/model.py: TableDevices`).
- **Corner names**: SKY130 `sf` measures fast N / slow P (VTN 0.497 V, VTP 1.006 V at 27 °C for
  the 2/2 µm PMOS and 1/8 µm NMOS units); SG13G2 `mos_sf` is slow N / fast P, as named.
  Threshold slopes vary less than 1 % across corners on both kits.
