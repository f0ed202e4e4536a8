# make corners, 2026-12-23

Closed loops of the acquire deck from a cold start, with the drawn cells extracted and the rest from the schematic, at the deck's 50 ps maximum step, so the settled error carries about 0.1 degree rms of numerical scatter (note on numerics).

| Case | Corner | Settings | initial_error_deg | lock_time_us | settled_error_deg | settled_rms_deg | Outcome |
|---|---|---|---|---|---|---|---|
| tt_plus8 | tt | lo_err=8.0 tstop=4.5u | -4.582 | 2.072 | -0.173 | 0.087 | locked |
| tt_minus8 | tt | lo_err=-8.0 tstop=4.5u | -26.005 | 1.075 | -0.351 | 0.132 | locked |
| slow_cold_plus8 | slow_cold | lo_err=8.0 tstop=4.5u | -4.799 | 2.360 | -0.488 | 0.130 | locked |
| slow_cold_minus8 | slow_cold | lo_err=-8.0 tstop=4.5u | -24.358 | 2.462 | -0.269 | 0.050 | locked |
| fast_hot_plus8 | fast_hot | lo_err=8.0 tstop=4.5u | 2.862 | 2.180 | 0.077 | 0.114 | locked |
| fast_hot_minus8 | fast_hot | lo_err=-8.0 tstop=4.5u | -17.911 | 1.882 | -0.388 | 0.145 | locked |
| tt_weak_tone | tt | lo_err=8.0 rf_amp=0.15 tstop=4.5u | -4.536 | 2.072 | -0.129 | 0.084 | locked |

Sweeps (each run's folder under build/corners, tables beside this file):

- headroom_slow_cold (slow_cold): vref_v = 1.0022, buffer_error_max_mv = 7.763, inverting_error_max_mv = 1.158, ratio_change_max_pct = 0.028
- track_switch_tt (tt): switch_max_kohm = 0.79468
- track_switch_slow_cold (slow_cold): switch_max_kohm = 0.80569
- track_switch_fast_hot (fast_hot): switch_max_kohm = 0.84279
