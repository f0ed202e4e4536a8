# Charge pump start-up and the C_F precharge

## Cause

The pump's wide-swing cascode sources have long-channel bottom devices (40/16 and 80/12 um)
sized for UP/DN matching. Their gates are large: about 12 pF on the sink gate gn, 16 pF on the
PMOS reference gate pb and 5 pF on the cascode bias pc. Without help, each is charged by the
10 uA reference alone, and in sequence: pb only starts once gn has formed, because its current
comes from a copy of the DN sink, and pc only once pb has formed. At slow_cold this took 0.74 us
for gn, 1.31 us for pb and 1.44 us for pc after en, against the 16 clocks (0.5 us) of WARMUP.
CAL then started with the UP and DN currents a few percent apart.

Once a line is close, it settles with the time constant of its reference diode, C/gm, which is
80 to 115 ns. Each gate must be within 0.1 % of its final voltage (about 1 % of current), which
is 0.3 mV on pb at slow_cold, so a line that is 10 mV out needs about 0.35 us more.

The precharge had a second problem. The preset switches tied the empty 6 pF C_F straight to
vref, whose own capacitor is about 1 pF, so vref fell to 0.18 V and slewed back, and vcp was
still 40 to 60 mV short of vref when the precharge ended at slow_cold.

## Precharge

C_F is precharged from its own follower of vref (a copy of buffer_amp, biased by the 10 uA bias
output ibn_pre, so it is on only while en is high). The preset switches connect vcp to the
follower output (vpre), and vref only drives gates. A 5 kOhm res_high_po between the follower
and the switches isolates it from C_F: without it the follower had 40 degrees of phase margin
at tt, with it 69 degrees.

## Start-up assist of the pump

Each gate line has a kick whose strength is the shortfall of a current comparison, so it fades
as the line nears its target instead of being switched off by a comparator. A sense device with
its gate on the line is compared against a 2 uA copy of ibn_start (4 uA from the bias block,
off while en is low). The shortfall flows in a diode and is mirrored up into the kick device.

| Line | Sense | Kick, at most |
|---|---|---|
| gn | MGS, NMOS 4.6/8 um against MPS | MGK pulls gn up, about 40 uA |
| pb | MBS, PMOS 3.1/3 um against MSB | MBK pulls pb down, about 80 uA |
| pc | MCS, PMOS 1.12/3 um against MSC | MCK pulls pc down, about 40 uA |

A 1 uA bleed on each kick gate (MGB, MBB, MCB) holds the kick off until the shortfall exceeds
0.2 uA, so each kick stops at about 90 % of the final current and the line's own reference diode
does the rest. In the settled state the kick gates sit at their rails (kg within 0.2 mV of VDDA,
kb and kc below 1 mV, at every corner), and MGC, MBC and MCC clamp them while en is low. The
references come from ibn_start and not from a copy of the sink current, so pb and pc no longer
wait for gn. Nothing of the assist connects to vcp. The comparisons draw about 12 uA while en
is high.

The sense widths come from DC runs at the final gate voltages. At L = 3 um the PMOS senses keep
their ratio to MPRA and to the pc diode stack within 1 % from slow_cold to fast_hot, and the
NMOS sense at L = 8 um keeps its ratio to MNRA within 4 %.

## Hazards found on the way

Three things made the kicks overshoot or stop early, and each is worth knowing before resizing
the assist.

- A sense at the full L of the line (12 um) takes its share of the channel charge from the
  comparison node while its gate slews. At 5 mV/ns that current was larger than the 2 uA
  reference, so the comparison read the wrong way and the kick ran pb 250 mV past its final
  value. The short-channel senses carry the same current with a sixteenth of the gate charge.
- The long-channel devices push their cascode source nodes (xnr, xnc, xpr, xk) several volts
  beyond the rails when their gates slew faster than about 5 mV/ns, because the drain takes its
  share of the channel charge. The cascodes are then off for 30 to 50 ns and the line overshoots.
  This is what limits the kick strength. A MIM capacitor of 0.5 to 1 pF on each of these nodes
  made settling slower at every corner, and is not used.
- Diodes of 0.5/0.5 um in the kick mirrors gave a gain of 3 instead of 10, which tripled the
  bleed's dead zone. The mirrors now use 2 um wide diodes.

## Results

All figures come from the schematic, with `signoff sim signoff/pigment_lock.toml startup --corner
CORNER --samples 0`. The startup bench drives en, preset and track as the sequencer does on a
first calibration (preset and track rise four clocks after en, preset falls 16 clocks after en),
with C_F, the lowpass and the hold nodes starting at 0 V.

| Figure (us after en) | tt | slow_cold | fast_hot |
|---|---|---|---|
| bias currents, latest | 0.18 | 0.22 | 0.14 |
| vref | 0.07 | 0.08 | 0.07 |
| vcp, vq, vi, latest | 0.32 | 0.47 | 0.28 |
| pump gn | 0.21 | 0.30 | 0.44 |
| pump pb | 0.43 | 0.40 | 0.59 |
| pump pc | 0.55 | 0.50 | 0.71 |
| startup.settle_us (limit 0.5) | 0.553 | 0.496 | 0.710 |

With the precharge alone (no assist) the same bench gives 1.26 us at tt (gn 0.75, pb 1.15, pc
1.26 us), and with the first, comparator-cut kicks it gave 1.04, 1.16 and 0.99 us. The standby
bench at fast_hot (`signoff sim signoff/pigment_lock.toml standby --corner fast_hot --samples 0`)
reads 1049 nA, as before. The stability bench at tt gives the precharge follower 69 degrees of
phase margin (least of all amplifiers 59.8 degrees).

The start-up row is still missed at tt and fast_hot. At fast_hot gn runs 13 mV past its final
value at 0.2 us, most likely through the cascode-node effect above, and pb and pc follow it
because their currents come from gn. At tt pc lands at 0.30 us and still needs its diode's tail.
What is left is the time before the bias currents form (0.1 to 0.15 us) and the tails of the
reference diodes.

## Detector spread under mismatch

The detector bench at slow_cold with its default 30 samples (`signoff sim
signoff/pigment_lock.toml detector --corner slow_cold`) gives the lock point as mean and 3 sigma:

| Design | Lock point (deg) | Sigma (deg) |
|---|---|---|
| before the precharge follower | -1.39 to +1.06 | 0.41 |
| precharge follower alone | -1.67 to +1.27 | 0.49 |
| follower and comparator-cut kicks | -1.81 to +1.41 | 0.54 |
| the same with the kick drains opened | -1.65 to +1.29 | 0.49 |
| follower and tapered kicks, MGS 4.4/8 um | -1.65 to +1.29 | 0.49 |
| the same with the kick drains opened | -1.65 to +1.29 | 0.49 |
| follower and tapered kicks as built, MGS 4.6/8 um | -1.65 to +1.29 | 0.49 |

Opening the kick drains keeps every device and so every mismatch draw. Of the 30 samples, 24
moved by less than 0.05 degree, and six (10, 11, 16, 17, 23 and 25) moved by 0.13 to 0.61 degree:
in those draws a 1 uA comparator did not trip at the final gate voltage and its kick stayed
partly on in CAL. The rest of the change, from sigma 0.41 to 0.49, is a different set of draws,
because the bias block and the follower add devices ahead of the detector in the netlist. The
precharge follower alone shows it too, and it adds nothing to the pump.

With the tapered kicks, opening their drains moved none of the 30 samples by more than 0.01
degree, so the assist now leaks nothing that the detector can see. The row (1.5 degrees) is
still missed, because the draws that the added devices bring have a wider spread than the old
ones. A lock point whose mean and 3 sigma moves by 0.25 degree with the order of the draws is
not known to better than that, and 30 samples leave sigma uncertain by about 13 %, so the
margin of this row has to come from the design (design review, item 22).

## What the remaining tail costs the loop

The loop bench runs of 2026-12-22 with the assist (schematic, `signoff sim
signoff/pigment_lock.toml loop --corner C --samples 0`, started 0.35 degree off the predicted
lock point) show the tail directly. At slow_cold the phase rose from +0.33 to +0.84 degree in
the first five CAL cycles and came back to -0.01 degree by the end of the 2.16 us run; at
fast_hot it rose from +0.41 to +1.10 degree and was still at +0.29 degree after 2.76 us. Both
moves are the lock point following the pump's currents as pb and pc finish settling, not the
loop's own transient, so the bench's tail fit finds no single decay and withholds the
residual. A run before the assist (tt, same bench) swung to -12.4 degrees. The residual row
therefore waits on this row.

## Third attempt: the cascode bias following pb

### Cause

Probes of the startup deck with the assist as built show that the last line, pc, is not held
back by its own diode. Its current comes from MPX, whose gate is on pb, and MPX at L = 3 um has
about twice the gm/I of the pc diode stack, so any error left on pb shows on pc 2.3 to 2.7
times larger at tt and about twice as large at fast_hot. The pc band of 0.1 % (0.39 mV at tt)
is therefore reached only when pb is within about 0.17 mV, far inside pb's own band, and pc
ends 0.12 us after pb at tt and 0.10 us after it at slow_cold.

At fast_hot the row is set by the gn overshoot, and its cause lies outside the assist. While
the pump is held, the DN sink drains into vrep, and until the replica buffer forms (0.16 us at
fast_hot) the sink holds vrep, and with it nd and xnd, near 0 V, so that MNDA runs in triode.
Between 0.16 and 0.18 us vrep rises to 0.88 V, xnd to 0.29 V, and MNDA goes into saturation and
gives up part of its gate charge, which lifts gn by about 60 mV while the gn kick is ending.
The kick's end point is in effect balanced against this step. gn then decays on its diode with
about 85 ns. A diagnostic copy of the startup deck, with an ideal switch holding nd at 1 V
until 0.2 us, removed the overshoot but left gn 30 mV short at 0.18 us, on the same tail from
below. A small PMOS clamp that held xnc, the drain of MNCA, near 1.6 V instead of the 6.3 V it
reaches made the overshoot larger (25 mV).

### Change

MPX is degenerated, so that its current depends less on pb.

| Device | Before | After | Reason |
|---|---|---|---|
| MPX | 20/3 um, source on VDDA | 100/3 um, source on sx | wide enough to carry about 10 uA over RX |
| RX | | res_high_po 1/24 um, about 8 kOhm, VDDA to sx | degeneration, pc follows pb at 1.4 times its error instead of 2.3 |

The main UP and DN sources, their references, the assist and the pins are unchanged. The
gate area of MPX on pb grows from 60 to 300 um2, about 12 % of the line, and pb still settles
sooner because its cascode gate pc does. The cascode bias current now moves a little with the
resistor, and pc settles at 0.372, 0.183 and 0.558 V at tt, slow_cold and fast_hot (0.394,
0.189 and 0.602 V before). At slow_cold this gives MPRA and MPUA 7 mV more Vsd and takes about
the same from the UP cascode's 0.1 V at vcp 1.25 V.

### Results

The figures of the design as built come from `signoff sim signoff/pigment_lock.toml startup
--corner CORNER --samples 0` on the schematic.

| Figure (us after en) | tt | slow_cold | fast_hot |
|---|---|---|---|
| pump gn | 0.213 | 0.297 | 0.440 |
| pump pb | 0.392 | 0.389 | 0.600 |
| pump pc | 0.483 | 0.484 | 0.686 |
| vcp, vq, vi, latest | 0.31 | 0.47 | 0.34 |
| startup.settle_us (limit 0.5) | 0.483 | 0.484 | 0.686 |
| the same before this change | 0.554 | 0.498 | 0.710 |

The row is now met at tt and slow_cold and still missed at fast_hot, by 0.19 us, through the
gn overshoot described above.

The ratio of the pump's UP and DN currents was read from the drain currents of MPUB and MNDB
in a copy of the startup deck that the command above generates, with the probes added and
nothing else changed (`ngspice -b` on the copy). Its final value is taken at 3 us.

| I_UP/I_DN within its final value (us after en) | tt | slow_cold | fast_hot |
|---|---|---|---|
| 1 %, before | 0.338 | 0.346 | 0.505 |
| 1 %, after | 0.269 | 0.297 | 0.524 |
| 0.1 %, before | 0.604 | 0.496 | 0.790 |
| 0.1 %, after | 0.582 | 0.486 | 0.811 |

So at CAL start (0.5 us) the currents are still 0.2 % apart beyond their final ratio at tt
and 1.2 % at fast_hot, which is about 0.1 and 0.5 degree of lock point.

After the change the detector bench at slow_cold with its 30 samples (`signoff sim
signoff/pigment_lock.toml detector --corner slow_cold`) gives the lock point's mean and 3 sigma
as -1.136 and +1.312 degree (sigma 0.408), against -1.143 and +1.320 before. The nominal lock
point (`... detector --corner tt --samples 0`) is -0.023 degree, the stability bench at tt
(`... stability --corner tt`) gives 59.8 degrees as the least phase margin of the amplifiers,
as before, and the standby bench at fast_hot (`... standby --corner fast_hot --samples 0`)
reads 1049.6 nA, as before.

### Variants that did not help

Each variant below was run in the same copy of the generated startup deck, with the pump's
subcircuit replaced by the variant's netlist. The figure is the latest of gn, pb and pc
within 0.1 %, which is what the row reads.

| Variant | tt | slow_cold | fast_hot |
|---|---|---|---|
| PMOS clamps, 2/0.5 um with gate on gn, on xnc and xnr | | | 0.760 |
| the same plus NMOS clamps on xpr, xpu and xk | | | 0.743 |
| bleeds of the pb and pc kicks halved (0.5 uA) | 0.606 | 0.772 | 0.738 |
| gn kick MGK 12 um instead of 16 | 0.839 | | 0.676 |
| gn sense MGS 5 um instead of 4.6 | 0.664 | | 0.648 |
| pc current from gn, NMOS 20/8 um in place of MPX, MNX and MNK | 0.682 | 0.767 | 0.440 |
| the same at 10/8 um with the pc stack halved | 0.616 | 0.664 | 0.537 |
| pc current from gn, NMOS 5/2 um | 0.513 | 0.578 | 0.572 |
| pc current from ibs, NMOS 20/4 um | 0.710 | 0.807 | 0.650 |
| MPX 100/3 um over 10 kOhm | 0.475 | 0.502 | 0.670 |

Halving the bleeds lets the pb and pc kicks overshoot. Feeding pc from gn or ibs settles pc
early but loads gn or the ibs line, so that the gn kick stops 6 to 20 mV short at tt and
slow_cold and gn finishes on its diode. The 5/2 um device also left pc about 65 mV high at tt
and 60 mV high at slow_cold, too little Vsd for MPRA and MPUA. The one variant that removed the
fast_hot miss, pc from gn through 20/8 um, is the most promising change for the next attempt, if the gn kick
can be retuned for the extra 1.4 pF on gn.
