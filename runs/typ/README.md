# Typical-corner records

These files are the output of the two benches that `make typ` runs, taken on 2026-12-22
from the schematic at tt, each with `signoff sim signoff/pigment_lock.toml BENCH --corner tt
--samples 0` and its own `--out` folder, and then copied here.

| File | What it holds |
|---|---|
| acquire.txt | the acquire bench's figures and row verdict (lock in 2.17 us) |
| acquire_phase.txt | baseband phase error of every cycle of that run, written by benches/acquire_post.py |
| loop.txt | the loop bench's figures for a 24-cycle closed loop at a 5 ps step: residual -0.071 degree |
| loop_phase.txt | baseband phase error of every cycle of that run, written by benches/loop.py |

The loop run was made with benches/loop.py as committed with these records. The acquire run
was made with the acquire bench as committed, which this change does not touch, before the
Makefile's typ target ran both benches side by side; that target has not been run since.
