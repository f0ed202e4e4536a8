# Charge pump start-up and the C_F precharge

## Cause

The pump's wide-swing cascode sources have long-channel bottom devices (40/16 and 80/12 um)
sized for UP/DN matching. Their gates are large: about 12 pF on the sink gate gn, 16 pF on the
PMOS reference gate pb and 5 pF on the cascode bias pc. Without help, each is charged by the
10 uA reference alone, and in sequence: pb only starts once gn has formed, because its current
comes from a copy of the DN sink, and pc only once pb has formed. At slow_cold this took 0.74 us
for gn, 1.31 us for pb and 1.44 us for pc after en, against the 16 clocks (0.5 us) of WARMUP.
CAL then started with the UP and DN currents a few percent apart.

Once a line is close, it settles with the time constant of its reference diode, C/gm, about
80 ns at slow_cold. Each gate must be within 0.1 % of its final voltage (about 1 % of current),
which is 0.3 mV on pb at slow_cold, so a line has to be within roughly 10 mV of its final value
by 0.15 us to settle by 0.4 us. Starting the lines from their final voltages is no help on its
own: they droop again until the bias current has formed (about 0.2 us).

The precharge had a second problem. The preset switches tied the empty 6 pF C_F straight to
vref, whose own capacitor is about 1 pF, so vref fell to 0.18 V and slewed back, and vcp was
still 40 to 60 mV short of vref when the precharge ended at slow_cold.

## Fix as built

C_F is now precharged from its own follower of vref (a copy of buffer_amp, biased by the new
10 uA bias output ibn_pre, so it is on only while en is high). The preset switches connect vcp
to the follower output (vpre), and vref only drives gates. A 5 kOhm res_high_po between the
follower and the switches isolates it from C_F: without it the follower had 40 degrees of phase
margin at tt, with it 69 degrees. vref now settles in 0.08 us and vcp, vq and vi by 0.47 us
at slow_cold.

For the pump, each gate line has a kick that is cut off by a current comparator:

| Line | Kick | Comparator |
|---|---|---|
| gn | PMOS MGK pulls gn up | MGS (4/8 um, gate gn) against ibn_start, a 1 uA output of the bias block |
| pb | NMOS MBK pulls pb down | MBS (10/12 um, an eighth of MPRA, gate pb) against MBR (3.5/16 um, gate gn) |
| pc | NMOS MCK pulls pc down | MCS (4/12 um, gate pc) against MCR (3.5/16 um, gate gn) |

Each comparator node is held in the off state while en is low, and once its line has reached
about 75 to 80 % of the final current the kick device's gate sits at its rail, so nothing of
the assist touches vcp and the kick devices only leak. The pb and pc comparators compare against
a copy of the sink current, so they wait for gn, and the lines still form in sequence.

The sense devices have to be sized from simulation, not from their W/L ratio: at L = 8 um a
2.5 um wide NMOS carried only 0.82 of its share of a 20 um device, and with that sizing the gn
comparator never let go (the kick and the comparator settled into a relaxation oscillation
around gn 0.78 V, 50 mV above its final value).

## Results

All figures come from the schematic, with `signoff sim signoff/pigment_lock.toml BENCH --corner
CORNER --samples 0` unless stated. The startup bench now drives en, preset and track as the
sequencer does on a first calibration (preset and track rise four clocks after en, preset falls
16 clocks after en), with C_F, the lowpass and the hold nodes starting at 0 V.

| Figure (us after en) | tt | slow_cold | fast_hot |
|---|---|---|---|
| bias currents, latest | 0.19 | 0.22 | 0.18 |
| vref | 0.07 | 0.08 | 0.07 |
| vcp, vq, vi, latest | 0.32 | 0.47 | 0.28 |
| pump gn | 0.58 | 0.63 | 0.58 |
| pump pb | 0.90 | 1.01 | 0.86 |
| pump pc | 1.04 | 1.16 | 0.99 |
| startup.settle_us (limit 0.5) | 1.04 | 1.16 | 0.99 |

Before these changes the same bench (then holding preset for 10 us) gave 1.44 us at slow_cold,
with vref at 0.56 us and vcp at 0.60 us. The stability bench gives the precharge follower 69,
68 and 69 degrees of phase margin at tt, slow_cold and fast_hot (least of all amplifiers 59.8,
62.6 and 57.4 degrees). The standby bench at fast_hot reads 1049 nA, as before.

The detector bench (`signoff sim signoff/pigment_lock.toml detector --corner slow_cold`, its
default 30 mismatch samples) gave a lock point of
-1.81 to +1.41 degrees (mean and 3 sigma; sigma 0.54 degree), against -1.39 to +1.06 degrees
(sigma 0.41) from the same bench on the design without these changes, run the same day. The
added devices also reorder the mismatch draws, so part of this may be sampling, but the row
(1.5 degrees) is now missed and the cause has not been found yet.

The start-up row is still missed. The kicks now form the lines early, but the comparators are
slow (about 1 uA into their nodes), so each kick runs past its trip point: gn overshoots by
about 30 mV, and pb and pc are pulled 90 to 100 mV below their final values, from where the
reference diodes take 0.5 to 0.8 us to recover. Faster comparators, kicks that taper as the
line nears its trip point, and letting pb and pc compare against a current that does not wait
for gn are the next steps.
