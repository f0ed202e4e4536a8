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

## Results

The figures below come from the schematic (no layout is drawn yet), from a clean-clone run of
`.ci/run` on 2026-12-22 held to two CPUs of this machine, unless the row says otherwise. The
limits are the specification's, and open items with their reasons are in `signoff/pending`.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Residual phase error, loop started near lock (deg) | +-1.0 | -0.071 | -0.055, not in CI | -0.026, not in CI | loop bench, see below |
| Residual, typical, extracted core (deg) | +-0.5 | not built (schematic: -0.071) | | | needs the layout |
| Mean +- 3 sigma of the lock point under mismatch, 30 samples (deg) | +-1.5 | | -1.039 / +1.258 | | detector bench |
| Correctable initial error, TEST low and high (deg) | >= 8 | 36.9 | 42.0 | 28.5 | range bench |
| Lock to within 1 deg from 8 deg of LO error (us) | <= 5 | 2.17 | | | acquire bench, whole macro and sequencer from a cold start |
| Lock time, model (us) | <= 5 | not built | | | needs the model |
| Hold drift over 100 us at 85 C (deg) | +-0.3 | 0.0029 | 0.0041 | -0.0157 | hold bench, LO running through the hold |
| Loop-block current in CAL (mA) | <= 2.0 | 0.700 | | | loop bench, VDDA in CAL |
| Least phase margin of the feedback amplifiers (deg) | >= 45 | 59.8 | 62.6 | 57.4 | stability bench |
| Settling after en (us) | <= 0.5 | 0.483 | 0.484 | 0.686 | startup bench (missed at fast_hot) |
| Power-down current at 70 C (nA), stretch | <= 20 | 86 | 7.1 | 1050 | standby bench (stretch row missed) |
| Sequencer testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | Icarus |

The acquire run starts from a cold start at tt (C_F, lowpass and hold nodes at 0 V, 8 degrees
of LO error, 11 degrees at baseband). The precharge brings C_F to vref in WARMUP, the lowpass
and hold nodes follow it for the first 0.7 us of CAL, and the loop then takes the error from
+10 degrees into the 1 degree band 2.17 us after CAL began, where it stays to the end of the
3.5 us run.

The loop bench starts the whole macro and its sequencer a quarter of a degree from the lock
point that its block runs predict, with C_F preset at the level between pump pulses, and
fits the per-cycle phase of 24 CAL cycles, from the fourth on, with the loop's second-order
recurrence (measure/tailfit.py). Every CAL starts with a dip of up to 0.75 degree, because in
WARMUP the pump is idle and the lowpass relaxes to C_F's level between pulses, below its
average in CAL (the note on the step at the start of CAL). At tt the fit settles at
-0.071 degree with a loop gain of 0.120 per cycle against 0.117 from the block runs,
0.012 degree of transient left and 0.0013 degree rms. CI runs the closed loop at tt
alone. Longer closed loops of the same bench at slow_cold and fast_hot outside CI
(schematic, 2026-12-22, run while the bench still used its single-exponential fit, and fitted
afterwards in the same way as at tt; the note on the step at the start of CAL has the table)
settled at -0.055 and -0.026 degree, so the residual stays on the pending list for those two
corners. At the lock point the block runs give the LO at the
mixer gates 49.6 % high time and an I/Q gain imbalance of 0.005 dB at tt (the note on the LO
duty cycle has the sweep).

The start-up row is missed at fast_hot, after three recorded attempts, because the DN sink
holds the replica node low until the replica buffer forms and then lifts the pump's gate line
gn, which settles on its diode's tail. The power-down current at fast_hot is the leakage of
the loop blocks at 70 C in the fast process; it is a stretch row and gates nothing.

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
| charge_pump | 28038 | 2800 | UP source and reference, DN sink, reference and copy common-centroid with dummies; steering pairs mirrored; guard rings | I_UP/I_DN mismatch at vref, +-0.5 % | -0.038 | -0.144 | -0.026 |
| buffer_amp | 2569 | 171 | input pair and mirror ABBA with dummies, guard rings | phase margin as the loop buffer, >= 45 deg | 68.2 | 68.4 | 68.9 |

The figures are from `signoff run signoff/CELL.toml` of each cell on 2026-12-23, extracted;
the limiter's sigma at slow_cold and fast_hot, in parentheses, comes from `signoff sim` runs of
30 samples, since the sign-off draws mismatch at tt only. Two figures sit close to their
limits. The limiter's offset read 1.56 mV in a 100-sample run at tt (note on the limiter
layout). The detector gates miss their pulse-skew budget on the schematic at slow_cold
(34.3 ps) and meet it drawn; a mirrored variant that met it everywhere moved the detector's
lock point by +0.19 degree at tt and was not kept (note on the detector gates). The layout
plots are in doc/layout/ (`doc/layout_png.py`, through KLayout's Python module).

## Corners

`make corners` runs the longer records in parallel, one thread a run, and writes them under
runs/corners with a summary (summary.md, from benches/corners_summary.py). The runs of
2026-12-23 (commit 50a705e, drawn cells extracted, the rest from the schematic) took about 70
minutes on this 8-core machine.

| Run | tt | slow_cold | fast_hot |
|---|---|---|---|
| Lock time from a cold start, +8 degrees of LO error (us) | 2.07 | 2.36 | 2.18 |
| Lock time from a cold start, -8 degrees (us) | 1.07 | 2.46 | 1.88 |
| Settled error after lock, +8 / -8 degrees (deg) | -0.17 / -0.35 | -0.49 / -0.27 | +0.08 / -0.39 |
| Lock time with the tone 6 dB weaker, +8 degrees (us) | 2.07 | | |
| Track-switch resistance, most across 0.85 to 1.25 V (kOhm) | 0.79 | 0.81 | 0.84 |

The closed loops are the acquire deck at its 50 ps maximum step, where the per-cycle phase
scatters by about 0.1 degree rms and reads about 0.14 degree low at tt (note on numerics), so
the settled errors are the mean of the last eight cycles with that scatter on them; the loop
bench's 5 ps runs give the residual. Every run locked within 2.5 us of the start of CAL,
against the 5 us of the lock-time limit.
The headroom sweep at slow_cold (vcp from 0.76 to 1.24 V) keeps the loop buffer within
7.8 mV of vcp, the inverting amplifier within 1.2 mV, and I_UP/I_DN within 0.03 % of its value
at vref. The recalibration run and make mc are not built yet (pending).

## Set-up

The kit (sky130A under `$PDK_ROOT`), ngspice 45, xschem, Icarus Verilog and the sign-off
command `signoff` must be installed; `.ci/run` installs the rest. Then:

    make typ     # acquire and loop at the typical corner side by side, results in runs/typ (about 50 minutes)
    make test    # pytest of the measurement scripts, then signoff run on every configuration (about 1 hour 45 minutes on 2 cores)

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
| loop | detector, three loop-core and three LO-path block runs; at tt the whole macro to 3.16 us (24 CAL cycles) at a 5 ps step | about 45 minutes at tt, 4 elsewhere |
| range | detector, pump sweep, five loop-core and four LO-path runs | about 5.5 minutes |
| hold | six LO-path runs, a 170 ns LO-running hold run and a 104 us hold run | about 6.6 minutes |
| detector | 30 mismatch samples at slow_cold | about 21 s a sample |
| standby, startup, stability | short decks | under 2 minutes each |
| sequencer | Icarus testbench | seconds |
| margin, drive, numerics | block runs for the records above; no row reads them, so CI does not run them | 5 to 10 minutes |

CI has to fit 120 minutes on a 2-core machine, and a CI run of an earlier commit with longer
closed loops at every corner did not. The loop bench therefore runs its closed loop at tt
alone, and the other corners' residuals are pending. A clean-clone `.ci/run` of this
design on 2026-12-22 (commit d3a4ccb), held to two CPUs of this 8-core machine with `taskset`,
took 102 minutes of wall time and 156 CPU minutes: 86 minutes for the sign-off's rows and 16
for the three planted faults, all caught. The 24-cycle closed loop at tt ran beside the
detector, range and hold benches; the sign-off starts the acquire run only after those, so
the acquire run's 38 minutes come last, with the second CPU mostly idle. That leaves 18
minutes of margin under CI's 120 on a 2-core machine, so no bench may grow without another
being cut. No full CI was run on 8 CPUs for this design.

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
