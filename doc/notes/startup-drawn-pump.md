# Start-up with the drawn pump

With the four drawn cells simulated from their extracted netlists, the startup bench settles
later at tt and slow_cold than on the schematic. The last nodes to settle within 1 % are the
pump's PMOS reference gate pb and its cascode bias pc.

| Corner | Schematic (us) | Drawn cells extracted (us) | Last node, extracted |
|---|---|---|---|
| tt | 0.483 | 0.801 | pc (pb at 0.714) |
| slow_cold | 0.484 | 0.812 | pc (pb at 0.717) |
| fast_hot | 0.686 | 0.556 | pc (pb at 0.456) |

The extracted figures are from the startup bench in the clean-clone CI run of commit 8fa6fe9,
the schematic ones from the runs in the note on the pump start-up. The drawn pump carries
2.8 pF of wiring, and its common-centroid arrays put long gate lines on pb and pc, which the
start-up assist was not sized for. Its kicks fade as each gate line nears its target, so more
capacitance on pb and pc leaves a longer tail. Not fixed yet: the assist's strength and fade
point must be sized again on the extracted pump, or the gate lines shortened.
