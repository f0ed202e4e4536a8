# First calibration overshoots

The acquire run starts from a first power-up: C_F, the lowpass and the hold capacitors are all
at 0 V. The level detector flags C_F and WARMUP precharges it to vref, but in the first design
the hold capacitors stayed empty until track closed at the start of CAL. For the next three to
four baseband cycles the delay lines still saw gates near 0 V, so the baseband error stayed at
its full value (+11.1 degrees, 8 degrees of LO error) while the pump integrated it. The error
swung through zero to -5.4 degrees and was still -4.6 degrees at 2.43 us (run of 2026-12-21).

The sequencer now closes track together with the precharge, so the hold capacitors charge to
the loop's voltages in WARMUP. A start from IDLE that finds C_F in the window keeps track open
until CAL, so that the hold capacitors keep the previous trim while the amplifiers settle. A
recalibration from OFF precharges like a first calibration (note on the recalibration).

Two runs of the acquire bench at tt on 2026-12-22 (schematic, `signoff sim
signoff/pigment_lock.toml acquire --corner tt --samples 0`) show what else mattered:

| Design | Phase at CAL start | Largest excursion in CAL | End of run |
|---|---|---|---|
| track with the precharge, pump without start-up assist, two-section lowpass | +9.0 | -4.5 at 1.5 us | -1.56 at 2.83 us, not locked |
| the same with the pump's start-up assist, the follower precharge, the three-section lowpass and the two-tap LO driver | -4.7 | +9.7 at 1.3 us | +0.27 at 2.83 us, in the band from 2.63 us |

In the second run the I and Q lines charge at different rates in WARMUP (vi starts near the
rail and falls while vq rises), so the phase swings through the precharge and lands at -4.7
degrees when CAL begins; the loop then pulls it in at about 0.7 degree a cycle. The lock time,
1.97 us from the start of CAL, is well inside the 5 us limit, but the 2.9 us run ended only
three cycles after the band was reached, fewer than the five the lock-time script asks for.
The deck now runs 3.3 us.
