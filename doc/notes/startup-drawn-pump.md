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
capacitance on pb and pc leaves a longer tail.

The redrawn pump (small cascodes beside their steering switches, commit ab065c4) carries 122 fF
of wiring on pb and 52 fF on pc, about half of the first drawing's 226 and 125 fF. Its
startup bench still settles at 0.801 us at tt, 0.854 at slow_cold and 0.555 at fast_hot (pc
last at tt and slow_cold, gn at fast_hot; signoff sim at commit bde8501), so the gate lines are
not what holds the tail. The schematic, with every device's nf now equal to its drawn units
and the small cascodes, misses the row as well: 0.647 us at tt, 0.723 at slow_cold and 0.704
at fast_hot, pc last at each (signoff sim --schematic at commit bde8501). Not fixed yet: the
assist's strength and fade point must be sized again.
