# Crossings of the specification's ranges

The CI corners pair slow process with cold and a low supply, and fast process with hot and a high supply. The crossings below pair them the other way, and set the kit's resistor and capacitor corners against the transistors. Each block's shortest bench is run once at each crossing, on the schematic (transistors with junction areas and estimated wire loads), with no mismatch. The crossings are not part of CI.

You rebuild this page with `make crossings`, which runs `crossings/sahel_peak_crossings.toml` through `signoff sim` with two simulations at a time and leaves each call's log in `build/crossings/CROSSING/`. The figures below come from the run of commit e88dba0 on 2026-12-21, which took 12 CPU minutes and 7 minutes of wall time. The peak bench runs at 0.3 and 0.7 V with 200 ns peaking, so the 50 ns stretch row is not run. The startup bench holds the bias generator alone. The reference's start-up is shown only by the channel bench, which is not run here. The cal bench runs with no mismatch and so has no row of its own.

## Crossings

| Crossing | Process | VDD (V) | Temperature (C) | res and cap |
|---|---|---|---|---|
| ss_hot_low | ss | 1.7 | 85 | nominal |
| ff_hot_low | ff | 1.7 | 85 | nominal |
| ff_cold_high | ff | 1.9 | -20 | nominal |
| ss_rc_low | ss | 1.8 | 27 | low |
| ff_rc_high | ff | 1.8 | 27 | high |

## Rows

Each cell is the worst value that signoff printed for the row at that crossing, with the condition where it is not the crossing alone. A row that is not met is marked in bold.

| Row | Limit | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| read_pm | at least 55 | 71.0326 | 70.8021 | 72.6741 | 71.5247 | 72.0584 |
| write_pm | at least 45 | 45.8541 | 51.4959 | 56.0773 | **missed** 43.6859 | 57.4008 |
| bias_startup | at most 5 | 0 | 0 | 0 | 0 | 0 |
| iref_stability | at most 20 | 0.137447 | 0.104176 | 0.155372 | 0.300489 | 0.0904025 |
| early_read_false | at most 0 | 0 | 0 | **missed** 1 | 0 | 0 |
| early_read_lost | at most 0 | 0 | 0 | 0 | 0 | 0 |
| peak_error | at least -4, at most 4 | **missed** 5.13035 (amp=0.7 tpk=2e-07) | 3.91144 (amp=0.7 tpk=2e-07) | 2.88878 (amp=0.7 tpk=2e-07) | **missed** 4.73462 (amp=0.7 tpk=2e-07) | 1.62533 (amp=0.7 tpk=2e-07) |

## Figures

Every figure that a bench printed, in the unit of its name. A run that failed, printed no value or is missing from the log is marked in bold.


### read_pm

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| outa_hold_v | 0.30016 | 0.30043 | 0.30027 | 0.30013 | 0.30028 |
| outa_read_v | 0.30016 | 0.30043 | 0.30027 | 0.30013 | 0.30028 |
| pm_deg | 71.033 | 70.802 | 72.674 | 71.525 | 72.058 |
| pm_hold_deg | 86.87 | 81.121 | 78.921 | 83.162 | 81.006 |
| pm_read_deg | 71.033 | 70.802 | 72.674 | 71.525 | 72.058 |
| gain_db | 57.008 | 54.123 | 59.326 | 60.217 | 57.938 |

### write_pm

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| g_100n_v | 0.90624 | 0.96552 | 0.96547 | 0.89777 | 0.95623 |
| g_1u_v | 0.76241 | 0.82065 | 0.83876 | 0.76717 | 0.82039 |
| g_10u_v | 0.43794 | 0.48671 | 0.53926 | 0.48417 | 0.48065 |
| pm_deg | 45.854 | 51.496 | 56.077 | 43.686 | 57.401 |
| pm_100n_deg | 49.026 | 53.118 | 56.077 | 47.446 | 57.401 |
| pm_1u_deg | 45.854 | 51.496 | 57.688 | 43.686 | 59.63 |
| pm_10u_deg | 57.08 | 63.508 | 74.899 | 55.368 | 75.2 |

### startup

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| ib_pd_ua | 2.3511 | 2.1494 | 1.7019 | 2.5444 | 1.6324 |
| ib_pk_ua | 1.1868 | 1.0866 | 0.86307 | 1.284 | 0.82738 |
| ib_tac_ua | 1.1868 | 1.0866 | 0.86307 | 1.284 | 0.82738 |
| ib_ref_ua | 1.1868 | 1.0866 | 0.86307 | 1.284 | 0.82738 |
| idd_ua | 9.5753 | 8.8129 | 7.0605 | 10.369 | 6.7505 |
| settle_us | 0 | 0 | 0 | 0 | 0 |

### iref_step

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| overshoot_pct | 0.13745 | 0.10418 | 0.15537 | 0.30049 | 0.090402 |
| initial_ua | 0.78562 | 0.78821 | 0.78631 | 0.68521 | 0.89502 |
| final_ua | 1.2621 | 1.2673 | 1.2679 | 1.1024 | 1.439 |
| iref_dev_pct | 0.031689 | 0.018556 | 0.032975 | 0.031381 | 0.026323 |

### early_read

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| read_error_mv | -0.97677..5.125 | -0.026215..3.8933 | -12.698..2.7854 | -2.7166..4.716 | -10.724..1.6444 |
| pulses | 3 | 3 | 3 | 3 | 3 |
| found_edges | 3 | 3 | 4 | 3 | 3 |
| reads | 3 | 3 | 3 | 3 | 3 |
| false_events | 0 | 0 | 1 | 0 | 0 |
| lost_events | 0 | 0 | 0 | 0 | 0 |

### peak (amp=0.3 tpk=2e-07)

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| error_mv | -0.75187 | -0.07811 | 0.072026 | -2.2073 | 0.017981 |
| trip_ns | 1.7058 | 8.9079 | 20.46 | -8.4235 | 30.62 |
| peak_v | 0.30001 | 0.30002 | 0.30002 | 0.29998 | 0.30002 |

### peak (amp=0.7 tpk=2e-07)

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| error_mv | 5.1303 | 3.9114 | 2.8888 | 4.7346 | 1.6253 |
| trip_ns | 24.089 | 27.535 | 31.032 | 17.984 | 37.453 |
| peak_v | 0.70006 | 0.70007 | 0.70006 | 0.70004 | 0.70009 |

### cal

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| (none) | **failed** | **failed** | **failed** | **failed** | **failed** |

## Failures

- At ss_hot_low, row peak_error is missed on the schematic: 5.13035 mV (at least -4, at most 4) at ss_hot_low amp=0.7 tpk=2e-07; 2 values from -0.75187 to 5.1303, 1 outside
- At ss_hot_low, the cal call failed: signoff sim did not finish: SIGNOFF ERROR: .include in benches/cal.sp: there is no file benches/cal_logic.inc
- At ff_hot_low, the cal call failed: signoff sim did not finish: SIGNOFF ERROR: .include in benches/cal.sp: there is no file benches/cal_logic.inc
- At ff_cold_high, row early_read_false is missed on the schematic: 1 events (at most 0) at ff_cold_high
- At ff_cold_high, the cal call failed: signoff sim did not finish: SIGNOFF ERROR: .include in benches/cal.sp: there is no file benches/cal_logic.inc
- At ss_rc_low, row write_pm is missed on the schematic: 43.6859 deg (at least 45) at ss_rc_low
- At ss_rc_low, row peak_error is missed on the schematic: 4.73462 mV (at least -4, at most 4) at ss_rc_low amp=0.7 tpk=2e-07; 2 values from -2.2073 to 4.7346, 1 outside
- At ss_rc_low, the cal call failed: signoff sim did not finish: SIGNOFF ERROR: .include in benches/cal.sp: there is no file benches/cal_logic.inc
- At ff_rc_high, the cal call failed: signoff sim did not finish: SIGNOFF ERROR: .include in benches/cal.sp: there is no file benches/cal_logic.inc
