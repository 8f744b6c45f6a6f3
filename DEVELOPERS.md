# Working on appifm

- One block a file in cells/, hand-written SPICE on the kit's 1.8 V devices,
  reasons for sizes beside the devices, junction areas on every MOS,
  estimated wire loads at the end of each cell (until the block is drawn).
  Repeat instances where matching matters; no m= on the project's own
  subcircuits.
- Benches in benches/ are plain ngspice decks that signoff fills with the
  kit, the corner and the cells: `make sim BENCH=ota_dc CORNER=ss_cold FAST=1`
  runs one bench at one corner while designing. `set num_threads=1` in every
  deck; figures are printed as `name = number`.
- Measurements written by the project (recon/) are product code with tests in
  tests/ and self-made cases in tests/cases/ (generator:
  tests/cases/make_cases.py).
- signoff/appifm.limits.toml is a copy of the locked limits and is never
  edited. signoff/pending lists every unmet row and every part not built,
  each with its reason.
- Each design failure gets a short note in notes/ (what failed, cause, fix);
  each attempt at a missed limit goes under notes/attempts/.
- Before a change lands: `make test` on a clean clone, as .ci/run does.
