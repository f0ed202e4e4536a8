# pigment-lock

pigment-lock is a SKY130 hard macro that trims the I/Q phase error of a 2.4 GHz
direct-conversion receiver to within 1 degree. At power-up a 2.41 GHz calibration tone is
mixed down to a 10 MHz baseband pair, a quadrature phase detector compares baseband I and Q,
and a charge pump steers a variable delay line on each LO path until the two are exactly
90 degrees apart. The two control voltages are then held on a matched capacitor pair and the
loop powers down, while the LO path keeps running with the stored trim. A test mode plants a
known error on the Q path and shows the held control difference on ATEST for the production
tester. The loop is the delay-locked calibration of "Automatic IQ Phase Calibration Design in
a 2.4 GHz Direct Conversion Receiver" (sections 3.3 to 3.5), with a glitch-suppressed charge
pump whose idle current is steered to a replica node held at the loop voltage.

```
 LOIP/LOIN/LOQP/LOQN ──> lo_driver (taps dl, dlb) ──> mixer gates      (lo_path)
                           delay_line x3 per phase (vci or vcq), test_load on Q (test_en)
 RFP/RFN ──> mixer I, mixer Q ──> BBIP/BBIN, BBQP/BBQN ──> next stage
                    │
   limiter x3 + limiter_dummy ──> detector_gates ──> up, dn        (phase_detector)
   charge_pump + replica buffer_amp ──> vcp on C_F (6 pF)
   precharge buffer_amp (vref) ──> vpre, switched onto C_F in WARMUP
   buffer_amp vq = vcp, inverting_amp vi = 2 vref - vq             (loop_core)
   lowpass x2 (three sections) ──> hold_pair (bootstrapped track switches) ──> vci, vcq
   readout_amp ──> ATEST        bias (currents, vref)      level_detect (C_F below window)
   sequencer (SystemVerilog, d_cosim in ngspice) ──> en, preset, pump, track, test_en, DONE
```

## Using the macro

The LO on LOIP to LOQN and the calibration tone on RFP and RFN must be running at their
operating levels when START rises, and must stay on until DONE or NO_TONE rises. LOIP to LOQN
take square waves from 0 to VDDD through 50 ohm, and the Q phases must lag the I phases by
90 degrees. With Q leading I the detector's sense reverses, as it does for a tone below the
LO, and the loop runs to the end of its range instead of calibrating. The tone must lie above
the LO (2.41 GHz for a 2.4 GHz LO, 0.3 V peak per side from 50 ohm at a DC level of 0.3 V),
because a tone below the LO reverses the loop. The trim is taken under the tone's source
impedance and level and with a 2 pF MIM next stage on each of BBIP, BBIN, BBQP and BBQN, and
the figures in this README hold under those conditions. Every whole-macro bench starts the
LO and the tone at START's edge, the latest moment that this allows.

CLK must be 32 MHz. The sequencer counts WARMUP and CAL in clocks, so a faster clock shortens
WARMUP, and at slow_cold the tone check would then see too few Ip edges and raise NO_TONE.
The held trim is valid only at the supply at which it was taken. The delay lines' phase per
volt of control scales with the LO drivers' strength on VDDD while the held controls are
absolute voltages, so a calibration must be run again after VDDD changes.

In WARMUP the sequencer counts the edges of Ip, both rising and falling, and calibrates only
if it sees three; otherwise it returns to IDLE with NO_TONE high. At slow_cold the I limiter
starts 205 ns after en, and the check sees four edges, also with the tone 6 dB weaker
(note on the tone check at slow_cold).

## Results

The figures below come from transistors with the four drawn cells (limiter, detector_gates,
charge_pump, buffer_amp) extracted and every other block from its schematic, with the LO, the
tone and the 2 pF next-stage loads described above, from `signoff sim` runs of commit bde8501
on 2026-12-24, unless the row says otherwise. The limits are the specification's, and open
items with their reasons are in `signoff/pending`.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Residual phase error from +8 degrees of LO error, loop started near lock (deg) | +-1.0 | -0.104 | -0.119 | -0.059 | loop bench, in CI |
| Residual phase error from -8 degrees (deg) | +-1.0 | -0.141 | -0.101 | -0.092 | loop bench, in CI at tt; make corners with 32 CAL cycles elsewhere |
| Residual, typical, extracted core, worse of +-8 degrees (deg) | +-0.5 | -0.141 | | | loop bench |
| Closed loop against its block runs, prediction_error_deg, worse case | | -0.031 | -0.003 | 0.036 | loop bench, in CI |
| Mean +- 3 sigma of the lock point under mismatch, 30 samples (deg) | +-1.5 | | -1.96 / +1.58, missed | | detector bench, C_F free |
| Correctable initial error, TEST low and high (deg) | >= 8 | 36.7 | 40.9 | 28.3 | range bench |
| Lock to within 1 deg from 8 deg of LO error (us) | <= 5 | 2.11 | | | acquire deck run by make corners (4.5 us, commit 042b4b8), whole macro and sequencer from a cold start |
| Lock time, model (us) | <= 5 | not built | | | needs the model |
| Hold drift over 100 us at 85 C (deg) | +-0.3 | 0.0030 | 0.0031 | -0.0171 | hold bench, LO running through the hold |
| Loop-block current in CAL (mA) | <= 2.0 | 0.707 | | | loop bench, VDDA in CAL, the larger of +-8 degrees |
| Least phase margin of the feedback amplifiers (deg) | >= 45 | 56.9 | 59.7 | 54.4 | stability bench |
| Settling after en (us) | <= 0.5 | 0.801 | 0.854 | 0.555 | startup bench (missed) |
| Power-down current at 70 C (nA), stretch | <= 20 | 86 | 7.1 | 1050 | standby bench (stretch row missed) |
| Sequencer testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | Icarus |

The loop bench starts the whole macro and its sequencer a quarter of a degree from the lock
point that its block runs predict, with C_F preset at its level between pump pulses, and fits
the per-cycle phase of 24 CAL cycles, from the fourth on, with the loop's second-order
recurrence (measure/tailfit.py). Every CAL starts with a dip of up to 0.75 degree, because in
WARMUP the pump is idle and the lowpass relaxes to C_F's level between pulses (the note on the
step at the start of CAL). The bench runs from both ends of the correctable range, since +8
and -8 degrees of LO error put C_F at the two ends of its window (0.94 and 1.11 V at tt), and
the residual rows read the worse of the two. CI runs both at tt and +8 degrees at slow_cold
and fast_hot, because six whole-macro closed loops do not fit its 120 minutes. make corners
runs -8 degrees at slow_cold and fast_hot with 32 CAL cycles, since 24 left 0.085 degree of
transient at slow_cold.

The first drawn pump moved the lock point with C_F's level, and from -8 degrees the loop
settled at -0.462 degree at tt (-0.186 from +8). Its steering nodes follow C_F's ramp during
each pulse and hand that charge to the replica node, by an amount that depends on the level.
The pump now has small cascodes and steering switches, drawn beside each other, and its
detector lock point stays within 0.04 degree over the window at every corner (note on the
lock point with C_F free).

The acquire run starts from a cold start at tt (C_F, lowpass and hold nodes at 0 V, 8 degrees
of LO error). The precharge brings C_F to vref in WARMUP, the lowpass and hold nodes follow it
early in CAL, and the loop then takes the error into the 1 degree band, where it stays to the
end of the 3.5 us run.

The start-up row is missed at every corner: the pump's cascode bias pc settles last, at
0.80 us at tt (note on the start-up with the drawn pump). The power-down current at fast_hot
is the leakage of the loop blocks at 70 C in the fast process; it is a stretch row and gates
nothing.

## Layout

The phase detector and the charge pump are drawn: limiter, detector_gates, charge_pump and
buffer_amp, one Magic script a cell in layout/, placed by hand from the kit's device
generators (`make layout` writes build/layout/CELL.gds). Each cell has a configuration of its
own, signoff/CELL.toml, whose `signoff run` checks drc (the kit's KLayout deck and Magic's full
rules), lvs (Magic and netgen), the extracted capacitance, and one row on the cell alone at the
three corners on the extracted netlist. The main configuration simulates the four cells from
their extracted netlists in every bench, and the estimated wire loads on the nets between
them are gone. The level above the cells (phase_detector) is not drawn, so the routes between
the cells are not in the simulation.

| Cell | Area (um²) | Wiring (fF) | Matching | Row on the cell alone | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| limiter | 3419 | 269 | input pair ABBA over BAAB with dummies, loads as a quad, guard rings | offset sigma <= 1.5 mV, 30 samples at tt | 1.480 | (1.507) | (1.449) |
| detector_gates | 1472 | 234 | UP and DN paths mirrored about one axis, Ip on the axis | UP minus DN pulse width, +-30 ps | 17.2 | 27.5 | 15.1 |
| charge_pump | 23495 | 2344 | UP source and reference, DN sink, reference and copy common-centroid with dummies; each cascode beside its steering pair, the pairs mirrored; guard rings | I_UP/I_DN mismatch at vref, +-0.5 % | -0.073 | -0.268 | -0.053 |
| buffer_amp | 2569 | 171 | input pair and mirror ABBA with dummies, guard rings | phase margin as the loop buffer, >= 45 deg | 68.2 | 68.4 | 68.9 |

The figures are from `signoff run signoff/CELL.toml` of each cell on 2026-12-23, extracted,
and for the charge pump on 2026-12-24 at commit ab065c4;
the limiter's sigma at slow_cold and fast_hot, in parentheses, comes from `signoff sim` runs of
30 samples, since the sign-off draws mismatch at tt only. Two figures sit close to their
limits. The limiter's offset read 1.56 mV in a 100-sample run at tt (note on the limiter
layout). The detector gates miss their pulse-skew budget on the schematic at slow_cold
(34.3 ps) and meet it drawn; a mirrored variant that met it everywhere moved the detector's
lock point by +0.19 degree at tt and was not kept (note on the detector gates). The layout
plots are in doc/layout/ (`doc/layout_png.py`, through KLayout's Python module).

Simulated in the macro, the drawn cells cost rows that the first schematic met. The drawn
limiter widens the lock point's spread under mismatch at slow_cold from sigma 0.38 to 0.56
degree, so residual_mismatch is missed (note on the limiter in the detector under mismatch).
The extracted pump starts up in 0.80 us at tt, and the schematic with the drawn finger counts
now misses that row too (note on the start-up with the drawn pump). The drawn limiter's slower
start leaves the tone check one edge of margin at slow_cold (note on the tone check at
slow_cold). The charge pump was redrawn with its steering nodes nu and nd as 2.7 um tracks
(4.5 and 3.3 fF of wiring, 43 and 36 fF before), because their charge moved the lock point
with C_F's level (note on the lock point with C_F free).

## Corners

`make corners` runs the longer records in parallel, one thread a run, and writes them under
runs/corners with a summary (summary.md, from benches/corners_summary.py). The runs of
2026-12-24 (commit 042b4b8, drawn cells extracted, the rest from the schematic) took about
140 minutes on this 8-core machine.

| Run | tt | slow_cold | fast_hot |
|---|---|---|---|
| Lock time from a cold start, +8 degrees of LO error (us) | 2.11 | 2.30 | 2.32 |
| Lock time from a cold start, -8 degrees (us) | 1.11 | 2.60 | 1.82 |
| Settled error after lock, 50 ps step, +8 / -8 degrees (deg) | -0.12 / -0.09 | -0.55 / -0.26 | -0.00 / -0.10 |
| Lock time with the tone 6 dB weaker, +8 degrees (us) | 2.11 | | |
| Residual from -8 degrees, loop bench, 32 CAL cycles (deg) | | -0.101 | -0.092 |
| Track-switch resistance, most across 0.85 to 1.25 V (kOhm) | 0.79 | 0.81 | 0.84 |

The cold-start closed loops are the acquire deck at its 50 ps maximum step, where the
per-cycle phase scatters by about 0.1 degree rms and reads about 0.14 degree low at tt (note
on numerics), so their settled errors are the mean of the last eight cycles with that scatter
on them; the loop bench's 5 ps runs give the residual. Every run locked within 2.7 us of the
start of CAL, against the 5 us of the lock-time limit. The headroom sweep at slow_cold (vcp
from 0.76 to 1.24 V) keeps the loop buffer within 9.0 mV of vcp, the inverting amplifier
within 1.2 mV, and I_UP/I_DN within 0.09 % of its value at vref. The recalibration run and
make mc are not built yet (pending).

## Set-up

The kit (sky130A under `$PDK_ROOT`), ngspice 45, xschem, Magic, Icarus Verilog and the
sign-off command `signoff` must be installed; `.ci/run` installs the rest. Then:

    make typ     # acquire and loop at the typical corner side by side, results in runs/typ (about 75 minutes)
    make test    # pytest of the measurement scripts, then signoff run on every configuration (about 1 hour on 8 cores)
    make corners # cold-start closed loops at +-8 degrees at every corner, the loop bench from -8 degrees and the sweeps, in runs/corners (about 140 minutes on 8 cores)

Both install the Python packages of requirements.txt first. `signoff` is the project's
sign-off tool and is required. Only its last line `SIGNOFF PASS` is a sign-off; `SIGNOFF OPEN`
means that everything that failed is on the list of open items in `signoff/pending`, which CI
prints. While designing, `make sim BENCH=detector CORNER=tt` runs one bench at one corner.

## Numerics and run times

Every deck that carries the LO path includes benches/numerics.sp (reltol 2e-3, trtol 3,
xtrtol 3), and no deck sets device bypass. The LO-path block runs take a 2.5 ps maximum step,
which read within 0.02 degree of a run at reltol 1e-4 and trtol 1 at every corner (numerics
bench, run with `signoff sim`; no row reads it, so CI does not repeat it). The loop bench's
closed loop takes a 5 ps step: at 50 ps the per-cycle phase scattered by 0.1 degree rms, at
5 ps by 0.003, within 0.004 degree of 2.5 ps, for 23 % more CPU. The acquire deck keeps 50 ps
(pending). The note on numerics has the tables. The LO in every bench comes from
benches/lo_source.sp, whose tanh-shaped edges have no breakpoints.

The whole macro runs at about 9 CPU minutes per simulated microsecond with the LO running,
on an idle core of this 8-core machine (plan: 9 to 10), and at 11 to 12 with the other cores
busy. The note on the simulation rate has the profile.

| Bench | What runs in CI | CPU time a corner, in-session |
|---|---|---|
| acquire | whole macro and sequencer from a cold start, 3.5 us, tt only | about 40 minutes |
| loop | for each LO error, a detector, three loop-core and three LO-path block runs and the whole macro to 3.16 us (24 CAL cycles) at a 5 ps step; +8 and -8 degrees side by side at tt, +8 at slow_cold and fast_hot | about 70 minutes a closed loop with the other cores busy |
| range | detector, pump sweep, five loop-core and four LO-path runs | about 5.5 minutes |
| hold | six LO-path runs, a 170 ns LO-running hold run and a 104 us hold run | about 6.6 minutes |
| detector | 30 mismatch samples at slow_cold | about 21 s a sample |
| standby, startup, stability | short decks | under 2 minutes each |
| sequencer | Icarus testbench | seconds |
| margin, drive, numerics | block runs for the records above; no row reads them, so CI does not run them | 5 to 10 minutes |

CI must finish within 120 minutes, and the plan aims at 30 on 8 cores. A clean-clone
`.ci/run` laid out as CI lays it (../shared beside the clone, empty HOME, a folder name with
capitals) gave these wall times on this 8-core machine:

| Commit | What differed | Wall time | CPU time | Outcome |
|---|---|---|---|---|
| 5927626 | schematic, closed loop at tt | 52 minutes | 142 minutes | SIGNOFF OPEN, exit 0 |
| 2ec3b30 | drawn cells extracted, closed loop at every corner | stopped by hand after 78 minutes, before the faults | | the slow_cold closed loop never reached CAL, so the residual row failed |
| 8fa6fe9 | drawn cells extracted, closed loop at tt | not finished at 74 minutes, when this was written | | rows seen so far in its logs are in the table above |

The extracted cells make the whole macro slower (about 65 CPU minutes for the 3.16 us closed
loop at tt with other runs beside it, against about 45 on the schematic), and the sign-off
starts the acquire run after the loop, detector, range and hold benches. On a 2-core machine
the schematic design took 102 minutes (commit d3a4ccb, held to two CPUs with `taskset`), so
the extracted design would not fit there; that stays on the pending list.

## Files

| Folder | Holds |
|---|---|
| xschem/ | leaf cells with their symbols (symbols come from `make symbols`) |
| spice/ | lo_path, phase_detector, loop_core, sequencer_io and the macro core pigment_lock |
| benches/ | ngspice decks and the command benches (loop, range, hold) with their block runs |
| layout/ | Magic scripts of the drawn cells |
| rtl/, tb/ | the sequencer and its self-checking Icarus testbench |
| measure/ | measurement scripts; their tests are in tests/ |
| signoff/ | the sign-off configurations (the macro's and one a drawn cell), the locked limits copy, the open items |
| tests/faults/ | deliberate test bugs that the sign-off plants in a copy |
| doc/ | design review and notes on design failures |
