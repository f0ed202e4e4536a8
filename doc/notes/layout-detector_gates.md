# detector_gates layout and pulse skew

## Layout

The cell is two rows of kit-generated single-finger devices sharing one VSS rail. The upper
row holds the UP path left of the axis (x = 0) and the DN path right of it, column for column
as mirror images: Q buffer and its dummies, NAND3, inverter, kill pass gate, NAND2 and the
inverter and pass-gate splitter. DN's extra inverter (dh) sits in the column next to the axis,
whose UP twin is left empty. Mirrored nets run on the same channel track with equal extents,
including the outputs, which rise on met3 to the top edge (up and dnb, upb and dn). The lower
row holds the Ip buffer with ipx on the axis, the clock inverters and retiming flop to its left
and the tone buffer to its right, so ipx and pr rise on met3 at the axis and spread equally to
both NAND3s. The cross-coupled kill nets nut and ndt have equal lengths on adjacent tracks.

## Pulse skew on the schematic

The pulse_skew row (UP width minus DN width at zero phase error, limit +-30 ps) is missed on
the schematic at slow_cold and met on the extracted cell at every corner.

| Corner | Schematic (ps) | Extracted (ps) |
|---|---|---|
| tt | 14.9 | 17.2 |
| slow_cold | 34.3 | 27.5 |
| fast_hot | 11.5 | 15.1 |

From `signoff sim signoff/detector_gates.toml gates --corner CORNER --schematic` and
`signoff run signoff/detector_gates.toml`. A 1 ps maximum step moved both slow_cold figures by
0.1 ps.

Measuring the pulse at each stage at slow_cold shows where the skew comes from. The NAND3s add
1 to 6 ps. The NAND2 kill gates add +18.9 ps on the schematic and -8.3 ps extracted, because
whether d or the pass-gate copy of nu ends DN first is a race of a few picoseconds that the
wiring decides. The output stages add +15.4 ps on the schematic and +35.8 ps extracted: UP
passes one inverter to up, while DN passes the dh inverter and then the pass gate to dn, and
each stage narrows a high pulse at this corner. The skew is the schematic's, so mirroring
cannot remove it; matching the two output paths in stage count would.
