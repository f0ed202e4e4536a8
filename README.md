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
 LOIP/LOIN/LOQP/LOQN ──> lo_driver ──┬── ──> mixer gates            (lo_path)
                                     dl ── delay_line (vci or vcq), test_load on Q (test_en)
 RFP/RFN ──> mixer I, mixer Q ──> BBIP/BBIN, BBQP/BBQN ──> next stage
                    │
   limiter x3 + limiter_dummy ──> detector_gates ──> up, dn        (phase_detector)
   charge_pump + replica buffer_amp ──> vcp on C_F (6 pF)
   buffer_amp vq = vcp, inverting_amp vi = 2 vref - vq             (loop_core)
   lowpass x2 ──> hold_pair (bootstrapped track switches) ──> vci, vcq
   readout_amp ──> ATEST        bias (currents, vref)      level_detect (C_F below window)
   sequencer (SystemVerilog, d_cosim in ngspice) ──> en, preset, pump, track, test_en, DONE
```

## Results

All figures below come from the schematic (no layout is drawn yet), simulated by `signoff run`
in CI (the run of 2026-12-21 in this repository) unless the row says otherwise. The limits are
the specification's. Open items, with their reasons, are in `signoff/pending`.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Residual phase error, loop started near lock (deg) | +-1.0 | not measured | not measured | withheld | loop bench, schematic (see below) |
| Residual, typical, extracted core (deg) | +-0.5 | not built | | | needs the layout |
| Mean +- 3 sigma of the lock point under mismatch, 30 samples (deg) | +-1.5 | | -1.39 / +1.06 | | detector bench, schematic |
| Correctable initial error, TEST low and high (deg) | >= 8 | 40.2 | 45.4 | 31.5 | range bench, schematic |
| Lock to within 1 deg from about 8 deg (us) | <= 5 | not locked | | | acquire bench, whole macro and sequencer, schematic (see below) |
| Lock time, model (us) | <= 5 | not built | | | needs the model |
| Hold drift over 100 us at 85 C (deg) | +-0.3 | 0.003 | -0.004 | -0.008 | hold bench, schematic |
| Loop-block current in CAL (mA) | <= 2.0 | not measured | | | loop bench, schematic (see below) |
| Least phase margin of the feedback amplifiers (deg) | >= 45 | 59.8 | 62.6 | 57.4 | stability bench, schematic |
| Settling after en (us) | <= 0.5 | 1.25 | 1.44 | 1.17 | startup bench, schematic (missed, see below) |
| Power-down current at 70 C (nA), stretch | <= 20 | 85.8 | 6.7 | 1049 | standby bench, schematic (stretch row missed) |
| Sequencer testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | Icarus |

The recorded CI run used a closed loop of 2.96 us, which did not finish within the loop
bench's 110 minutes at any corner, so it gave no residual and no supply current. Its sequencer
was also not loaded in that bench (see the note on the loop bench's d_cosim path). The
committed bench runs 2.36 us at most, with the sequencer. In the same run the acquire bench (8 degrees of LO error, 11.1
degrees at baseband) moved the error from +11.1 to -5.4 degrees and back to -4.6 degrees at
2.43 us, so it did not lock in the run; the cause is in the note on the first-calibration
overshoot. A 1.06 us run of the committed closed-loop deck at tt outside CI drew 0.59 mA from VDDA in
CAL. The sum of the loop-block currents in CAL is about 0.6 mA (bias 115 uA,
limiters and dummy 270 uA, two buffers 120 uA, inverting amplifier 70 uA, pump 40 uA, gates and
level detector 10 uA, from the cells' own runs at tt, not from a CI bench).

The start-up row is missed because the charge pump's long-channel sources settle in about
1.2 us after en, while the bias currents and amplifiers settle in 0.35 us. The power-down
current at fast_hot is the leakage of the loop blocks at 70 C in the fast process; it is a
stretch row and gates nothing.


## Set-up

The kit (sky130A under `$PDK_ROOT`), ngspice 45, xschem, Icarus Verilog and the sign-off
command `signoff` must be installed; `.ci/run` installs the rest. Then:

    make typ     # acquisition and closed loop at the typical corner, results in runs/typ
    make test    # pytest of the measurement scripts, then signoff run on every configuration

`signoff` is the project's sign-off tool and is required. Only its last line `SIGNOFF PASS`
is a sign-off; `SIGNOFF OPEN` means that everything that failed is on the list of open items
in `signoff/pending`, which CI prints. While designing, `make sim BENCH=detector CORNER=tt`
runs one bench at one corner.

## Run times

The whole macro is about 400 MOSFETs of the kit plus 28 in the standard-cell output buffers.
The plan budgeted 9 to 10 CPU minutes per simulated microsecond for 220 MOSFETs. We measured
about 40 CPU minutes per simulated microsecond for the whole macro with its sequencer at first, and 18.5 after the changes below:

- the loop and range benches take the loop-node voltages from a short DC-like run of the loop
  core with vcp forced (about 40 s) and the baseband phase from a run of the LO path alone
  (about 25 s), instead of a transient of the whole control path (about 7 CPU minutes per
  point);
- the bridges of the sequencer read its input pins directly, and the output buffers are
  sky130_fd_sc_hd__buf_1 and buf_2 instead of buf_2 and buf_4;
- the two whole-macro decks use the KLU solver and device bypass (22 % faster on a 40 ns probe
  of the macro), and the LO starts 0.2 us into the run, during WARMUP;
- acquire and loop are allowed 110 minutes each instead of 45 and 20.

| Bench | What runs | Wall time in the recorded CI run |
|---|---|---|
| loop | detector, 3 loop-core and 3 LO-path block runs, then the whole macro | timed out at 110 minutes with 2.96 us |
| acquire | whole macro and sequencer, 2.5 us (now 2.3 us) | 101 minutes |
| range | detector, pump sweep, 5 loop-core and 5 LO-path runs | about 8 minutes a corner |
| hold | 6 LO-path runs and a 104 us hold run | about 4 minutes a corner |
| detector | 30 mismatch samples at slow_cold | about 35 s a sample |
| standby, startup, stability | short decks | under 1 minute each |
| sequencer | Icarus testbench | seconds |

The recorded CI run (.ci/run on a clean clone, 2026-12-21) took about 115 minutes, most of it
the loop bench's time-out. The committed benches are sized to finish the loop within about
90 minutes. The rate and what we changed are in the note on the simulation rate.

## Files

| Folder | Holds |
|---|---|
| xschem/ | leaf cells with their symbols (symbols come from `make symbols`) |
| spice/ | lo_path, phase_detector, loop_core, sequencer_io and the macro core pigment_lock |
| benches/ | ngspice decks and the command benches (loop, range, hold) with their block runs |
| rtl/, tb/ | the sequencer and its self-checking Icarus testbench |
| measure/ | measurement scripts; their tests are in tests/ |
| signoff/ | the sign-off configuration, the locked limits copy, the open items |
| tests/faults/ | deliberate test bugs that the sign-off plants in a copy |
| doc/ | design review and notes on design failures |
