# detector_gates pulse skew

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

## Pulse skew

The cell's own row (UP width minus DN width at half supply, zero phase error, limit +-30 ps,
the architecture's budget for pulse skew) is met on the extracted cell at every corner and
missed on the schematic at slow_cold.

| Corner | Schematic (ps) | Extracted (ps) |
|---|---|---|
| tt | 14.9 | 17.2 |
| slow_cold | 34.3 | 27.5 |
| fast_hot | 11.5 | 15.1 |

From `signoff sim signoff/detector_gates.toml gates --corner CORNER --schematic` and
`signoff run signoff/detector_gates.toml` (commit 5aafd86). A 1 ps maximum step moved both
slow_cold figures by 0.1 ps.

Measured stage by stage at slow_cold, the NAND3s add 1 to 6 ps and the NAND2 kill gates add
+18.9 ps on the schematic and -8.3 ps extracted, because whether d or the pass-gate copy of nu
ends DN first is a race of a few picoseconds that the wiring decides. The output stages add
+15.4 ps on the schematic and +35.8 ps extracted: UP passes one inverter to up and one pass
gate to upb, while DN passes the dh inverter and then its splitter.

## Mirrored output paths, tried and not kept

We gave UP an inverter uh, the twin of dh, and built up and upb from it as dn and dnb are built
from dh, with uh in the empty column of the layout. The row was then met everywhere (8.1, 13.9
and 5.5 ps on the schematic, 12.4, -2.1 and 11.7 extracted), but the detector bench's lock
point moved from -0.03 to +0.19 degree at tt and from -0.03 to +0.32 at slow_cold (schematic,
`signoff sim signoff/pigment_lock.toml detector --corner CORNER --samples 0 -j 1 --schematic`).
Under mismatch at slow_cold the 30-sample row fell to 1.44 degree against 1.5.

In the mirrored circuit the two vcp switches get unlike drives, upb from an inverter and dn from
a pass gate, where the first circuit drives both through pass gates. Swapping the drives in the
mirrored paths moved the lock point the other way (-0.25 at tt, -0.42 at slow_cold, runs of the
same decks with the netlist edited), and resizing the pass gates, the splitter inverters or uh
and dh left the shift between 0.14 and 0.23 degree at tt. A pass gate in place of uh, so that
both vcp switches are pass-driven with equal stage counts, missed the row by 59 ps at slow_cold.
The extra DN inverter of the first circuit only delays the whole DN pulse, which the pump does
not see, so we kept the first circuit. Its pulse widths at half supply are a poor measure of the
charge that the pump delivers, and the lock point, which the detector and loop benches judge,
is the figure that counts. The schematic miss at slow_cold stays on the pending list.
