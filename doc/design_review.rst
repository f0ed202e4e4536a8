Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases by hand
at the worst corner. The table keeps each finding, its fix and the run that covers it.
A second reading of the plan and the specification added the cases at the end of the
table. Where the covering run is not built yet, the row on the pending list says so.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - At slow_cold no amplifier input works between 0.56 and 0.78 V, where the first
       plan put a +8 degree lock point, so only +5 degrees was correctable.
     - critical
     - vref at 1.05 V, control window 0.85 to 1.25 V, NMOS-input amplifiers, wide-swing
       cascode pump, K of at least 90 deg/V and C_F of 6 pF.
     - range bench through the real amplifiers at every corner; the headroom sweep of
       make corners at slow_cold (runs/corners).
   * - With the baseband common mode at 0.45 V a long PMOS limiter pair has no headroom
       at 1.62 V, so the detector is dead at slow_cold.
     - critical
     - RF DC of 0.3 V, PMOS pairs at L of 0.25 um or less with W L of at least 30 um².
     - detector bench (residual_mismatch at slow_cold) and loop bench at slow_cold.
   * - An inverting amplifier whose input resistor hangs on vcp draws about 1 uA at lock,
       worth 18 degrees of lock error.
     - critical
     - inverting_amp is fed from the loop buffer output, so C_F sees only the pump, the
       gates and the replica buffer input.
     - loop bench residual at every corner; range bench prints the vcp drift with the
       pump idle.
   * - A transmission-gate track switch is nearly off between 0.87 and 1.03 V at
       slow_cold, which moves a lowpass pole onto the loop crossover.
     - serious
     - bootstrapped NMOS track switches.
     - loop bench at slow_cold; hold bench at 85 C; the switch-resistance sweep of make
       corners (0.73 to 0.84 kOhm across the window at every corner).
   * - ATEST is dead after power-down, because bias and vref turned off with en.
     - serious
     - bias and vref on while en or test_en, readout_amp on while test_en, standby
       measured with TEST low.
     - hold bench run with TEST high prints the ATEST error; make tester is pending.
   * - A pump window that ends at a 10 % current error lets correctable_range pass with
       4.5 degrees of lock error at its end.
     - serious
     - the window ends where I_UP/I_DN has moved 1 % from its value at vref.
     - range bench; cold-start closed loops at +-8 degrees at every corner in make
       corners.
   * - With TEST high a part with +8 degrees of its own error needs 13 degrees of trim.
     - serious
     - delay-line range of +-14 degrees at the weakest corner; the tester calibrates
       with TEST low and then high.
     - range bench case with TEST high; make tester is pending.
   * - Pump enable rising at an arbitrary baseband phase lands an unpaired UP or DN
       pulse worth 5 degrees.
     - serious
     - a flop clocked by Ip retimes pump inside detector_gates.
     - loop bench per-cycle phase from the start of CAL.
   * - The loop bench read the phase before the loop had settled.
     - serious
     - the loop starts near the lock point predicted by its own block runs, every cycle's
       phase is logged, the tail is fitted with the loop's second-order recurrence, and no
       residual is given with more than 0.05 degree of transient left, a fit that leaves
       more than 0.05 degree rms, or a fitted loop gain more than a factor of two from the
       block runs'.
     - pytest cases of the tail fit (a known loop from both sides, an overshooting loop, a
       doubled gain, noise, scatter without a decay, bad input); loop bench.
   * - Whole-circuit runs near 9 CPU minutes per simulated microsecond break a 30-minute
       time-out.
     - serious
     - acquire of 2.5 us with 45 minutes allowed, long runs first, faults aimed at short
       benches.
     - measured rates and CI wall time in the README.
   * - Without a tone the pump runs vcp to a rail and DONE still rises.
     - minor
     - the sequencer counts Ip edges in WARMUP and returns to IDLE with NO_TONE high
       below 3.
     - sequencer testbench case without Ip edges.
   * - Track closed during WARMUP shares the hold charge with an empty lowpass
       capacitor.
     - minor
     - track closes at the start of CAL.
     - sequencer testbench; loop bench.
   * - I and Q load the mixers unequally, and the load changes at power-down.
     - minor
     - a dummy limiter input stage on BBIP and BBIN.
     - make tester (pending).
   * - The delay line moves mainly one edge, so the LO phase moves by half of it.
     - minor
     - K is taken only from runs through the whole LO path.
     - range and loop benches (control-path runs); model (pending).
   * - A constant-gm bias spreads the loop gain from 0.04 to 0.31.
     - minor
     - resistor-referenced currents.
     - loop bench prints the loop gain per cycle from the block runs and from the fit.
   * - Squaring the LO at 2.4 GHz gives 104 ps pulses where 1 degree is 1.16 ps.
     - reading
     - the detector works on baseband I and Q from the mixers, so 1 degree is 278 ps.
     - detector bench.
   * - A loop bench preset at the predicted lock point passes a loop that never moves,
       and the model agrees with it.
     - serious
     - the loop starts 0.35 degree from the predicted lock point, and it gives no
       residual unless the fitted loop gain per cycle is within a factor of 2 of the
       block runs'. The offset is 0.35 degree rather than 3 because the run must also
       settle to 0.05 degree within the CPU time that CI allows (about 1.7 us of CAL at
       more than 30 CPU minutes per simulated microsecond).
     - loop bench at every corner.
   * - A first calibration with C_F at 0 V slews too long and can end with DONE high
       and the loop unlocked.
     - serious
     - a level detector flags C_F below the window early in WARMUP, and the sequencer
       then precharges C_F to vref for the rest of WARMUP. A later calibration keeps the
       trim that C_F held.
     - acquire bench starts with C_F at 0 V; sequencer testbench cases with and without
       the flag.
   * - A residual measured with no LO error sees the pump at vref, where its mismatch
       is smallest.
     - serious
     - the loop bench runs with an 8 degree LO error at every corner.
     - loop bench.
   * - A hold bench with both nodes at vref reads no drift at any leakage.
     - serious
     - the hold bench starts the nodes at the trims of +8 and -8 degrees with the
       powered-down amplifiers attached, and runs the LO path at the held voltages from
       the start and the end of the hold, so each node's droop is converted with its own
       delay line's local slope.
     - hold bench.
   * - The LO path's baseband phase reads 0.7 degree apart between the block runs'
       numerics and the whole macro's, more than the loop bench's preset offset.
     - serious
     - one option set for every LO-path deck (reltol 2e-3, trtol 3, xtrtol 3), chosen
       by a convergence check at three corners, with a 2.5 ps maximum step in the block
       runs. The loop bench's closed loop runs at a 5 ps step, where the per-cycle phase
       is converged; the acquire deck keeps 50 ps, which stays on the pending list.
     - numerics bench at every corner (run with signoff sim; no row reads it, so CI does
       not run it); note on numerics; the loop bench prints the
       macro's phase in WARMUP against the block runs and its fitted lock point against
       the predicted one.
   * - An XSPICE element resets trtol to 1 and doubles the time points.
     - reading
     - xtrtol set equal to trtol in the shared option file.
     - note on numerics.
   * - A first calibration from an empty loop overshoots to -5.4 degrees.
     - critical
     - track closes together with the precharge of C_F in WARMUP, and stays open in
       WARMUP on a start from IDLE with C_F in the window.
     - acquire bench from a cold start at tt; sequencer testbench cases of both paths;
       the planted logic fault closes track for all of WARMUP.
   * - The pump's long-channel sources settle after WARMUP, so CAL starts with UP and
       DN apart.
     - critical
     - a start-up assist whose kicks fade as each gate line nears its target, and a
       degenerated cascode-bias source so that pc no longer amplifies the tail of pb:
       0.483 us at tt and 0.484 at slow_cold; fast_hot (0.686 us) is still missed after
       three recorded attempts.
     - startup row at every corner; note on the pump start-up; pending list.
   * - The weakest corner cannot settle within the CAL cycles that CI allowed.
     - serious
     - the loop bench sizes its run from the settling cycles of the control path's
       step response (up to 26 cycles), and a faster lowpass settles fast_hot in 16.
     - loop bench at every corner.
   * - The README's run times are stale.
     - minor
     - rates and CI wall time taken again from a clean-clone CI run held to two CPUs
       (86 minutes); benches cut so that CI fits a 2-core machine.
     - README run-time table.
   * - The typical lock point is -0.27 degree and the mismatch spread leaves 0.11
       degree of margin.
     - serious
     - open (make mc).
     - pending list.
   * - An 8 degree LO error gives 11.1 degrees at baseband, because the mixers share
       the RF node.
     - reading
     - the trim is taken under the tone's level and source impedance, which the
       datasheet must state.
     - make corners run with the tone 6 dB weaker at tt (runs/corners).
   * - A lock time is read from a run that swings through the band at its end.
     - minor
     - the band must hold for the last five cycles and the line through them must stay
       inside it.
     - pytest case of a swing through the band.
   * - The detector bench drives the limiters with equal amplitudes that the macro
       never gives.
     - serious
     - the LO duty-cycle fix keeps I and Q within 0.1 dB across the window, and the
       detector bench drives each corner at the amplitudes that the drive bench reads
       from the LO path at the trims of +8 and -8 degrees.
     - detector bench; drive bench; note on the detector drive.
   * - Only Ip carries the sequencer's input load.
     - serious
     - the sequencer takes a buffered copy of Ip from detector_gates, with dummy
       buffers on Qp and Qn, and the benches load it with the route and the flop.
     - residual_mismatch row; note on the load on ip.
   * - The precharge dumps C_F onto vref.
     - serious
     - C_F is precharged from its own follower of vref, isolated by 5 kOhm, and the
       startup bench drops preset where the sequencer does.
     - startup row; acquire from a cold start (lock in 2.17 us at tt).
   * - The hold bench never bootstraps its track switch.
     - minor
     - the hold bench starts track low, closes it at 300 ns and reads the hold step
       (about 1 to 2 mV, nearly all common mode).
     - hold row; note on the hold with the LO running.
   * - A recalibration does not start from the last trim.
     - serious
     - a START from OFF precharges C_F and closes track in WARMUP, the defined start of a
       first calibration.
     - sequencer testbench (recalibration from OFF with C_F in the window); the
       recalibration run of make corners is not made yet (pending list).
   * - The delay line slows one edge, so the LO duty cycle and the conversion gain
       move with the trim.
     - serious
     - a second, half-size tap (dlb) on the complementary node carries one delay-line
       unit, so both edges move; the mixer gates stay at 49 to 51 % high time.
     - lo_phase prints the duty cycle and amplitudes; the loop bench prints them at the
       lock point at every corner; note on the LO duty cycle.
   * - The trim drifts while track is open and en is high.
     - serious
     - no deck sets device bypass; the hold bench covers HOLD with en high and track
       open, and runs the LO through the hold at numerics whose drift rate converges.
     - hold row; note on the hold with the LO running.
   * - The settled tail is not one clean decay.
     - minor
     - bypass removed. What remained at tt is the mean of the pump ripple on C_F, which
       steps the control voltages by 360/32 degrees per unit of loop gain when CAL
       begins; the loop bench presets C_F below the average by that mean and sizes its
       run for the step. Open at every corner, because the decay outlasts what CI runs.
     - loop bench; note on the step at the start of CAL; pending list.
   * - Device bypass breaks charge on floating nodes.
     - critical
     - no deck sets bypass.
     - note on numerics, which names the options of the LO-path decks.
   * - The hold is measured with the LO stopped.
     - serious
     - a second hold run keeps the LO path running on the held nodes at reltol 1e-5,
       vntol 1 nV and abstol 1 fA, and its converged drift rate is added to the 100 us
       leakage run.
     - hold row; note on the hold with the LO running.
   * - The loop rings slowly once its start-up is out of the way.
     - serious
     - the lowpass is three sections of rising impedance, which lifts the phase margin
       at slow_cold from 45 to 54 degrees with the ripple kept near 0.03 degree.
     - margin bench prints the crossover, phase margin and settling cycles at every
       corner; note on the loop margin.
   * - The limiter is drawn as other devices than its schematic: the 6/3 loads in 1.5 um
       fingers of another model bin, the tail mirror without a centroid, d1 and o1 wired
       unequally.
     - serious
     - fingers no narrower than the schematic's W/nf and the schematic's nf equal to the
       drawn fingers; the tail mirror as a centroid with dummies; d1 and o1 wired alike.
     - residual_mismatch with the drawn limiter; the limiter's own configuration; note on
       the limiter in the detector under mismatch.
   * - The drawn pump's slow start-up was blamed on gate-line wiring that is 1.4 to 2.5 %
       of those lines.
     - serious
     - the start-up with the extracted pump traced by copies of its netlist; see the note
       on the start-up with the drawn pump for the cause found and the fix.
     - startup row at every corner, extracted.
   * - The closed loops cost too much to run at every corner in CI.
     - critical
     - the loop bench runs its closed loop at all three corners in every CI run; the
       drawn cells lose split fingers and dummies; the drawn cells' configurations run
       beside the macro's.
     - the clean-clone CI record under runs/ci and the README's run-time table.
   * - The tone check has no margin at slow_cold, and the benches start the LO after en.
     - serious
     - the product needs the LO and the tone when START rises, and every whole-macro
       bench starts them at START's edge; the check counts both edges of Ip and needs
       three. The limiter's own start, 205 ns after en at slow_cold on the schematic and
       drawn alike, is the rest of the cause.
     - tone_check_edges printed by the loop and acquire benches; the 0.8 us acquire runs
       at slow_cold at the bench's tone and 6 dB weaker; sequencer testbench; note on
       the tone check at slow_cold.
   * - Extraction adds 46 % more devices to every time step.
     - serious
     - wide fingers and no more dummies than matching needs in the drawn cells.
     - device counts in the layout notes; the whole-macro rate in the CI record.
   * - A stray empty file at the project's root.
     - minor
     - removed.
     - none needed.
   * - With the drawn cells the macro locks 0.2 degree below its block runs.
     - serious
     - the detector bench held vcp with an ideal source; C_F is now free, as in the
       macro, and the loop bench runs the detector at C_F's lock level and the LO path's
       amplitudes. The drawn pump carries the difference and makes the lock point move
       with C_F's level.
     - prediction_error_deg at every corner; the drive bench's LO-driven detector; note
       on the lock point with C_F free.
   * - From -8 degrees C_F locks near 1.11 V, where the drawn pump's lock point sat
       0.26 degree lower.
     - serious
     - small cascodes and steering switches, short steering nodes.
     - loop bench from +-8 degrees at tt; make corners at -8 elsewhere.
   * - The README left out the clock rate, the LO's levels and quadrature sense, the
       baseband load and the supply dependence of the held trim.
     - moderate
     - each is stated in the README's conditions of use.
     - none needed, documents only.
