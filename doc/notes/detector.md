# Detector notes

## Limiter delay spread
The first limiter put the PMOS pair on a mirror load and drove a large second-stage gate, so the high-impedance node slewed from the rail for about 4.5 ns after each zero crossing. Under mismatch the delay itself varied by 0.1 to 0.15 ns per edge, and because the I limiter's rise and fall both enter the UP minus DN width, the lock point spread was 0.5 degree sigma at slow_cold. A symmetric OTA with a PMOS output mirror was no better, because the PMOS mirror small enough to be fast had 3 mV of offset. The fix keeps the mirror load with 18 um2 NMOS devices, drives a small second stage, and gives the tail mirror 22 um2 devices so the tail current (and with it the delay) tracks the reference.

## Second stage stuck at fast_hot
A short-channel PMOS load on the second stage, mirrored from the long reference diode, gave about 50 uA at fast_hot, more than the small NMOS gain device could sink with its gate at the tail voltage, so the I limiter never toggled. The load was cut to one W=2 L=0.3 device and the NMOS widened to W=4 L=0.8, and the output now toggles at every corner.

## Retiming flop power-up
The first retiming flop had no reset, so it could power up with pump asserted. Its later
replacement clears while pump is low; see the note on the retiming flop.

## Overlap suppression and the switch drives
Because a limiter rises faster than it falls, Qn rises before Qp falls and UP and DN overlap at the gates at tt and slow_cold. The first overlap gate added a stage to both edges there and left a runt on db, and the pass-gate and inverter drives reached the UP and DN vcp switches the other way round. Together they put the lock point at -0.27 degree at tt. The kill now comes from pass-gate copies of the NAND3 outputs and DN is made active high before its splitter. This brings the lock point within 0.03 degree at every corner, as the note on the detector lock point offset shows.
