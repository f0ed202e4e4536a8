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
