# LO duty cycle at the mixer gates

Each LO driver now has two delay taps. The input stage (MP0, R0, MN0) drives `dl` as before, and a second stage of the same kind at half size (MP1, two copies of R0 in series, MN1) drives its complement `dlb`, which then goes through two inverters to the switch gates. Each delay line is built from identical units of an nfet_01v8 in triode (12/0.3 um) and a 53 fF MIM, all gated by the same control voltage (vci or vcq). Two units hang on `dl` and one on `dlb`, so both taps see the same charge per unit of pull-up current. The unit on `dl` slows the LO's falling edge at the mixer gates and the unit on `dlb` slows its rising edge, so the whole LO moves and its high time stays near 50 %.

## Cause

The nfet of a delay line conducts only while its tap is low, so it slows only the rising edge of that tap. With the single tap of the first design, the control voltage moved only the falling edge of the LO at the mixer gates. The high time went from 52.5 % with the lines off to 60.5 % at vref (tt), so the two phases of each mixer overlapped and shorted the baseband. Conversion gain fell by 2.4 dB at mid-window, and a trim of 0.1 V split the I and Q amplitudes by up to 0.8 dB at tt and 1.2 dB at slow_cold.

## Fix

The second tap takes the other edge. Its stage is half the size of the input stage with twice the resistance, and it carries half the delay capacitance, so its charge rate is that of `dl` at every corner and K keeps its spread. With the capacitance split between the two taps, K is 5 to 6 % below that of the single-tap design at every corner.

Two sizes matter beyond that scaling:

- MN1 is as wide as MN0, so `dlb` falls while `dl` is still low in its rise. At half width (7 um) the unit on `dl` counted more than the one on `dlb` at slow_cold, and the high time moved by 4 % across the window there.
- The inverter after `dlb` (MP2 15 um, MN2 9 um) switches above half supply. It trims the fixed offset left by the unequal loads on the two taps (the second stage's gates on `dl`) from about 56 % to 49 to 50 %.

The test load still sits on `dl` of the two Q phases, and its MIM grew from 13 to 24 fF to keep about +5 degrees at tt, because `dl` is now sensed lower and carries more fixed load. It slows only one edge, so with TEST high the Q high time rises to 51.9 % at tt and 54.9 % at slow_cold at the top of the window. This touches the test mode only.

## Results

Schematic figures from the LO phase bench (benches/lo_phase.sp) with 8 degrees of LO error, vref = 1.05 V, vci = 2 vref - vcp and vcq = vcp, at reltol 2e-3 and trtol 3. Each row is one corner of the sign-off set (tt, slow_cold and fast_hot, with their supply, temperature and res/cap settings). "Before" is the single-tap design and "after" is the design described above.

| Corner | Design | High time, all four phases, vcp 0.85 to 1.25 V (%) | High time, lines off (%) | I / Q amplitude at vref (V peak) | Gain at vref against lines off, I / Q (dB) | Worst I/Q imbalance at vref ± 0.1 V (dB) | K (deg/V) | Range below / above vref, TEST low (deg) | Range, TEST high (deg) | Test load at vref (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | before | 55.9 to 64.7 | 52.5 | 0.226 / 0.226 | -2.39 / -2.41 | 0.83 | 129 | 26.8 / 25.6 | 26.6 / 25.0 | +5.0 |
| tt | after | 49.5 to 49.9 | 49.4 | 0.318 / 0.320 | -0.07 / -0.06 | 0.08 | 121 | 24.5 / 23.9 | 24.8 / 23.6 | +4.9 |
| slow_cold | before | 56.6 to 69.0 | 52.7 | 0.250 / 0.250 | -2.83 / -2.87 | 1.20 | 178 | 36.1 / 33.9 | 35.1 / 30.7 | +7.2 |
| slow_cold | after | 49.1 to 50.7 | 48.7 | 0.367 / 0.368 | -0.19 / -0.19 | 0.02 | 169 | 33.6 / 31.0 | 33.8 / 29.7 | +6.7 |
| fast_hot | before | 53.9 to 60.4 | 51.0 | 0.237 / 0.238 | -1.80 / -1.82 | 0.63 | 91 | 19.2 / 17.7 | 19.0 / 17.4 | +3.4 |
| fast_hot | after | 49.1 to 49.3 | 49.1 | 0.306 / 0.306 | +0.02 / -0.01 | 0.05 | 86 | 17.4 / 16.3 | 17.2 / 16.1 | +3.3 |

K is the change of the baseband phase from vcp = 0.95 to 1.15 V, divided by 0.2 V. The range is the phase change between vref and each end of the 0.85 to 1.25 V window. "Lines off" means both control voltages at 0 V. The baseband amplitude at vref is now 0.4 to 0.6 dB above that of the single-tap design with its lines off, because the phases no longer overlap.

The figures after the fix were checked once at reltol 1e-4 and trtol 1, with the same bench at vcp = 0.95 and 1.15 V:

| Corner | High time, four phases (%) | Worst I/Q imbalance (dB) | K (deg/V) |
|---|---|---|---|
| tt | 49.7 to 50.0 | 0.05 | 122 |
| slow_cold | 49.5 to 50.3 | 0.02 | 168 |
| fast_hot | 49.2 to 49.4 | 0.05 | 85 |

The high time reads about 0.2 % lower at reltol 2e-3 and trtol 3, and K within 1.5 %.

## Gate load on the control voltages

vci and vcq now each drive six units (21.6 um² of gate at L = 0.3 um) against 28.8 um² before. The loop-core testbenches that hang delay lines on vci and vcq as a gate load still instantiate two units per control voltage, a third of the real load, so their loading should be brought up to six units.
