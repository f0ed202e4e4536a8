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
operating levels when START rises, and must stay on until DONE or NO_TONE rises. The tone
must lie above the LO (2.41 GHz for a 2.4 GHz LO, 0.3 V peak per side from 50 ohm at a DC level
of 0.3 V), because a tone below the LO reverses the loop. The trim is taken under the tone's
source impedance and level. Every whole-macro bench starts the LO and the tone at START's
edge, the latest moment that this allows.

In WARMUP the sequencer counts the edges of Ip, both rising and falling, and calibrates only
if it sees three; otherwise it returns to IDLE with NO_TONE high. At slow_cold the I limiter
starts 205 ns after en, and the check sees four edges, also with the tone 6 dB weaker
(note on the tone check at slow_cold).

## Results

The figures below come from transistors with the four drawn cells (limiter, detector_gates,
charge_pump, buffer_amp) extracted and every other block from its schematic, in a clean-clone
run of `.ci/run` of commit 4b4199b on 2026-12-23 on 8 CPUs (runs/ci/2026-12-23.txt), unless the
row says otherwise. The limits are the specification's, and open items with their reasons are
in `signoff/pending`.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Residual phase error, loop started near lock (deg) | +-1.0 | -0.186 | -0.0004 | -0.064 | loop bench, closed loop at every corner |
| Residual, typical, extracted core (deg) | +-0.5 | -0.186 | | | loop bench |
| Closed loop against its block runs, prediction_error_deg | | 0.006 | 0.026 | 0.065 | loop bench |
| Mean +- 3 sigma of the lock point under mismatch, 30 samples (deg) | +-1.5 | | -1.87 / +1.61, missed | | detector bench, C_F free |
| Correctable initial error, TEST low and high (deg) | >= 8 | 36.5 | 41.4 | 28.2 | range bench |
| Lock to within 1 deg from 8 deg of LO error (us) | <= 5 | 2.07 | | | acquire deck run by make corners (4.5 us, commit 50a705e), whole macro and sequencer from a cold start |
| Lock time, model (us) | <= 5 | not built | | | needs the model |
| Hold drift over 100 us at 85 C (deg) | +-0.3 | 0.0030 | 0.0031 | -0.0171 | hold bench, LO running through the hold |
| Loop-block current in CAL (mA) | <= 2.0 | 0.706 | | | loop bench, VDDA in CAL |
| Least phase margin of the feedback amplifiers (deg) | >= 45 | 54.9 | 59.1 | 50.7 | stability bench |
| Settling after en (us) | <= 0.5 | 0.798 | 0.879 | 0.558 | startup bench (missed) |
| Power-down current at 70 C (nA), stretch | <= 20 | 86 | 7.1 | 1050 | standby bench (stretch row missed) |
| Sequencer testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | Icarus |

The detector bench now leaves C_F free after a precharge through the macro's own follower, as
C_F is in the macro. Holding vcp with an ideal source had read the lock point about 0.2 degree
high at tt, which was the macro's 0.2 degree offset from its block runs; the loop bench runs
the detector with C_F at its lock level and the LO path's amplitudes, and prediction_error_deg
now stays within 0.07 degree at every corner (note on the lock point with C_F free). The
earlier text below predates that change and the every-corner closed loop.

The loop bench starts the whole macro and its sequencer a quarter of a degree from the lock
point that its block runs predict, with C_F preset at the level between pump pulses, and
fits the per-cycle phase of 24 CAL cycles, from the fourth on, with the loop's second-order
recurrence (measure/tailfit.py). Every CAL starts with a dip of up to 0.75 degree, because in
WARMUP the pump is idle and the lowpass relaxes to C_F's level between pulses (the note on
the step at the start of CAL). At tt the fit settles at -0.182 degree with a loop gain of
0.126 per cycle against 0.116 from the block runs, 0.014 degree of transient left and
0.0013 degree rms; the schematic gave -0.071. The block runs put the LO at the mixer gates at
49.6 % high time with 0.005 dB of I/Q gain imbalance at lock. CI runs the closed loop at tt
alone. A clean-clone CI run of commit 2ec3b30, which ran it at all three corners, gave
-0.066 degree at fast_hot, and at slow_cold the sequencer raised NO_TONE instead of starting
CAL: the drawn limiter starts toggling 0.2 us after en there, and WARMUP then holds only two
whole Ip edges against the three that the tone check needs (note on the tone check at
slow_cold). That is a real margin problem of the tone check, not of the bench, and it is on
the pending list with the residual at slow_cold.

The acquire run starts from a cold start at tt (C_F, lowpass and hold nodes at 0 V, 8 degrees
of LO error). The precharge brings C_F to vref in WARMUP, the lowpass and hold nodes follow it
early in CAL, and the loop then takes the error into the 1 degree band, where it stays to the
end of the 3.5 us run.

The start-up row is missed at every corner with the drawn pump: its PMOS reference gate pb
and cascode bias pc settle last, at 0.80 us at tt, where the schematic settled in 0.48 us
(note on the start-up with the drawn pump). The power-down current at fast_hot is the
leakage of the loop blocks at 70 C in the fast process; it is a stretch row and gates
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

Simulated in the macro, the drawn cells cost three rows that the schematic met. The drawn
limiter widens the lock point's spread under mismatch at slow_cold from sigma 0.38 to 0.56
degree, so residual_mismatch is missed (note on the limiter in the detector under mismatch).
The drawn pump's gate wiring slows the start-up to 0.80 us at tt (note on the start-up with
the drawn pump). The drawn limiter's slower start leaves the tone check without margin at
slow_cold (note on the tone check at slow_cold). All three are on the pending list.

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

The kit (sky130A under `$PDK_ROOT`), ngspice 45, xschem, Magic, Icarus Verilog and the
sign-off command `signoff` must be installed; `.ci/run` installs the rest. Then:

    make typ     # acquire and loop at the typical corner side by side, results in runs/typ (about 50 minutes)
    make test    # pytest of the measurement scripts, then signoff run on every configuration (about 1 hour on 8 cores)
    make corners # cold-start closed loops at +-8 degrees at every corner and the sweeps, in runs/corners (about 70 minutes on 8 cores)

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
| loop | detector, three loop-core and three LO-path block runs; at tt the whole macro to 3.16 us (24 CAL cycles) at a 5 ps step | about 65 minutes at tt with the drawn cells, 4 elsewhere |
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
