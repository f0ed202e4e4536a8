# The lock point with C_F free

With the drawn cells the whole macro settled 0.2 degree below the lock point that the loop
bench's block runs predicted (prediction_error_deg -0.205 at tt, -0.044 on the schematic).
The LO path agreed with the macro, so the difference was in the detector and pump.

## Where the difference sits

The detector bench used to hold vcp at vref with an ideal source and integrate the current
into it. In the macro C_F is free: it rises by about 42 mV during the UP pulse and falls
back during the DN pulse, and the replica buffer has to follow it. Detector runs at tt, all
with the four drawn cells extracted:

| Detector run at tt | Lock point (deg) |
|---|---|
| vcp held at vref (1.05 V) by an ideal source, the former bench | +0.023 |
| vcp held at 0.938 V | -0.041 |
| C_F free from 0.938 V | -0.178 |
| C_F free from 1.035 V (vref) | -0.406 |
| C_F free from 1.15 V | -0.494 |
| the LO path driving the detector, C_F free from 0.938 V | -0.205 |
| the whole macro, closed loop (clean-clone CI run of commit 2ec3b30) | -0.182 |

The free runs are copies of the detector bench with the hold source removed and an .ic on
vcp; the driven run is benches/lo_detector.sp. 0.938 V is where C_F sits between pulse pairs
at lock at tt with 8 degrees of LO error. So about 0.14 degree comes from holding vcp, about
0.06 from the level it was held at, and under 0.03 from the sines that stand in for the
mixers.

Run with one cell drawn at a time (detector bench with C_F free from vref at tt, the other
cells from their schematics), the drawn pump carries the difference:

| Drawn | Lock point (deg) |
|---|---|
| none | -0.188 |
| limiter | -0.150 |
| detector_gates | -0.185 |
| charge_pump | -0.447 |
| buffer_amp | -0.188 |
| all four | -0.418 |

With C_F free the lock point also moves with C_F's level, by about -0.3 degree from 0.94 to
1.15 V with the drawn pump. The likely path is charge sharing on the pump's steering nodes nu
and nd, which switch between C_F and the replica node while the replica buffer lags C_F's
ramp; the drawn pump carries about three times the schematic's capacitance there (43 and
36 fF of wiring, and the cascodes are drawn as four 20 um and 10 um fingers whose drains are
not shared). This is the suspect, not a shown cause.

## What the benches do now

The detector bench precharges C_F to vref through the macro's own follower, releases it
before the pump starts and reads C_F's step per baseband cycle between pulse pairs. The loop
bench runs the same deck with the precharge off, C_F started at its level between pulse
pairs at lock and the limiters driven at the LO path's amplitudes at that corner. At tt this
gave -0.192 degree against -0.205 from the LO path driving the detector (drive bench), so the
driven runs, which cost about 7 CPU minutes each, stay a record and out of CI.

With C_F free the mismatch run at slow_cold widened on the negative side: mean -0.12 and
sigma 0.58 degree, -1.85 / +1.61 against +-1.5 (30 samples, drawn cells of commit 6bdb708
with the redrawn buffer, C_F released 50 ns after its precharge). The held bench had read
-1.66 / +1.78 with the same cells.
