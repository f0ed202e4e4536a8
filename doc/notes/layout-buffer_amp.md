# Buffer amplifier layout

The buffer amplifier is drawn in three rows of separate nf 1 units inside two guard rings,
with the 15 um Miller capacitor to the right of the PMOS row. Every unit is a finger of the
schematic, and the schematic gives each device the drawn number of fingers, so the schematic
and the extracted cell use the same model bins.

| Row | Units, left to right | Finger (W/L, um) |
|---|---|---|
| NMOS mirror | M6, MB, MT, M6 | 20/1, 10/1, 20/1, 20/1 |
| input pair | dummy, M1, M2, M2, M1, dummy | 5/0.5 |
| PMOS | M5, M3, M4, M4, M3, M5 | 16/0.3, 4/0.3 (mirror) |

The input pair and the PMOS mirror are split in halves and placed ABBA. The pair keeps a
dummy at each end, since its offset is the buffer's own. In the PMOS row the two fingers of
M5 stand at the mirror's ends instead of dummies, because they have the mirror's length and
gate spacing. The NMOS row has no dummies. Its ratios only set the tail and second-stage
currents, and an error of a few percent there moves the input offset by well under a
millivolt, because the first stage's gain divides it.

## Device count

Each of the three copies in the macro (replica buffer, loop buffer and precharge follower) is
evaluated at every time step of the whole-macro runs. The first drawn cell had 26 MOSFETs
(nf 1 units of 10/1, 5/0.5, 4/0.3 and 8/0.3, seven of them dummies), where the schematic has
8 devices. The pair and mirror were drawn as 5 and 4 um halves of devices that the schematic
gave as single 10 and 8 um fingers, so the extracted cell ran in other model bins than the
schematic. The cell now extracts to 16 MOSFETs (two dummies), which takes 30 MOSFETs out of
the macro.

| Figure | Before (26 MOSFETs) | Now (16 MOSFETs) |
|---|---|---|
| Area (um²) | 2569 | 2670 |
| Wiring capacitance (fF) | 171 | 159 |
| Phase margin as the loop buffer, cell alone, tt / slow_cold / fast_hot (deg) | 68.2 / 68.4 / 68.9 | 67.9 / 68.1 / 68.6 |

The cell figures are from `signoff run signoff/buffer_amp.toml` on the extracted cell, before
at commit 6bdb708 and now at commit 98c5082. The wide M5 and M6 fingers make the NMOS and PMOS
sections taller, so the cell grows by 4 %.

## In the macro

The stability bench and the startup bench were run with `signoff sim` at commits 6bdb708 and
98c5082, with the four drawn cells extracted and the other blocks from their schematics.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Least phase margin of the feedback amplifiers, before (deg) | 55.33 | 59.49 | 51.17 |
| Least phase margin of the feedback amplifiers, now (deg) | 54.86 | 59.05 | 50.65 |
| Loop buffer phase margin, before / now (deg) | 68.19 / 67.85 | 69.07 / 68.71 | 67.85 / 67.52 |

The least margin is the replica buffer's at every corner. It lost about 0.5 degree, with a
unity-gain frequency 0.5 MHz higher, and keeps 5.6 degrees over the 45 degree limit at
fast_hot. At tt the startup bench settled at 0.8006 us before and 0.7976 us now. The buffer
nodes settled exactly as before (vcp 0.282 us, vq 0.285 us, vi 0.309 us), and the pump gates
still settle last.

## Planted Miller-capacitor fault

The planted fault small_miller_cap sets the Miller capacitor's side from 15 to 4.62 um
(about 46 fF against 0.46 pF) in the layout script and in the schematic, so lvs still matches
and the extracted cell carries the small capacitor. Applied to a copy of commit 98c5082 and
built with `make netlist layout`, the cell passes drc and lvs, and its own row falls to 37.0,
34.9 and 41.4 degrees at tt, slow_cold and fast_hot. The stability bench then reads these
least phase margins, all from the replica buffer:

| Corner | tt | slow_cold | fast_hot |
|---|---|---|---|
| Least phase margin with the fault (deg) | 11.7 | 14.2 | 6.6 |

The layout plot of the buffer is rendered by doc/layout_png.py from the GDS that
`make layout` writes at commit 98c5082.
