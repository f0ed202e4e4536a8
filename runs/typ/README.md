# Typical-corner records

These files are the output of the two runs that `make typ` makes, taken on 2026-12-22 from
the schematic at tt. Each was run as `signoff sim signoff/pigment_lock.toml BENCH --corner tt
--samples 0` with its own `--out` folder, the loop with PIGMENT_LOOP_MAX_CYCLES=32 as the
Makefile sets it, and then copied here.

| File | What it holds |
|---|---|
| acquire.txt | the acquire bench's figures and row verdict (lock in 2.17 us) |
| acquire_phase.txt | baseband phase error of every cycle of that run, written by benches/acquire_post.py |
| loop.txt | the loop bench's figures for a 29-cycle closed loop; the residual is withheld |
| loop_phase.txt | baseband phase error of every cycle of that run, written by benches/loop.py |

The loop run was made with benches/loop.py as of the commit that introduced the preset of
C_F below the average (before the bench stopped running closed loops it cannot settle and
moved its prints), so its printed names are those of that version. The acquire run was made
with the bench as committed.
