# make corners, 2026-12-24

Closed loops of the acquire deck from a cold start, with the drawn cells extracted and the rest from the schematic, at the deck's 50 ps maximum step, so the settled error carries about 0.1 degree rms of numerical scatter (note on numerics).

| Case | Corner | Settings | initial_error_deg | lock_time_us | settled_error_deg | settled_rms_deg | Outcome |
|---|---|---|---|---|---|---|---|
| tt_plus8 | tt | lo_err=8.0 tstop=4.5u | -4.778 | 2.112 | -0.122 | 0.051 | locked |
| tt_minus8 | tt | lo_err=-8.0 tstop=4.5u | -26.132 | 1.115 | -0.085 | 0.111 | locked |
| slow_cold_plus8 | slow_cold | lo_err=8.0 tstop=4.5u | -1.501 | 2.300 | -0.548 | 0.098 | locked |
| slow_cold_minus8 | slow_cold | lo_err=-8.0 tstop=4.5u | -21.063 | 2.603 | -0.260 | 0.114 | locked |
| fast_hot_plus8 | fast_hot | lo_err=8.0 tstop=4.5u | 0.142 | 2.320 | -0.001 | 0.050 | locked |
| fast_hot_minus8 | fast_hot | lo_err=-8.0 tstop=4.5u | -20.294 | 1.822 | -0.103 | 0.120 | locked |
| tt_weak_tone | tt | lo_err=8.0 rf_amp=0.15 tstop=4.5u | -4.730 | 2.112 | -0.176 | 0.124 | locked |

Closed loops of the loop bench, started near lock at its 5 ps maximum step; the residual is the settled value of the fitted tail:

| Case | Corner | Settings | phase_error_deg | prediction_error_deg | remaining_deg | fit_rms_deg | Outcome |
|---|---|---|---|---|---|---|---|
| slow_cold_minus8_loop | slow_cold | cal_cycles=32.0 lo_err=-8.0 | -0.101 | -0.011 | 0.005 | 0.002 | settled |
| fast_hot_minus8_loop | fast_hot | cal_cycles=32.0 lo_err=-8.0 | -0.092 | 0.021 | 0.010 | 0.001 | settled |

Sweeps (each run's folder under build/corners, tables beside this file):

- headroom_slow_cold (slow_cold): vref_v = 1.0022, buffer_error_max_mv = 9.043, inverting_error_max_mv = 1.159, ratio_change_max_pct = 0.091
- track_switch_tt (tt): switch_max_kohm = 0.79468
- track_switch_slow_cold (slow_cold): switch_max_kohm = 0.80569
- track_switch_fast_hot (fast_hot): switch_max_kohm = 0.84279
