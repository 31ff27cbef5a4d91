# Crossings of the specification's ranges

The CI corners pair slow process with cold and a low supply, and fast process with hot and a high supply. The crossings below pair them the other way, and set the kit's resistor and capacitor corners against the transistors. Each block's shortest bench is run once at each crossing, with no mismatch, on the extracted layout of pd_core and the schematics of the other blocks (transistors with junction areas and estimated wire loads). signoff's verdicts read "on the schematic" because the other blocks are not drawn. The crossings are not part of CI.

You rebuild this page with `make crossings`, which runs `crossings/sahel_peak_crossings.toml` through `signoff sim` with two simulations at a time and leaves each call's log in `build/crossings/CROSSING/`. The figures below come from the run of commit a5dd9d5-dirty on 2026-12-21, which took 32 CPU minutes and 23 minutes of wall time. The peak bench runs at 0.3 and 0.7 V with 200 ns peaking, so the 50 ns stretch row is not run. The startup bench holds the bias generator with the reference and the ramp mirror as its loads. The cal bench runs with no mismatch and so has no row of its own.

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
| read_pm | at least 55 | 71.0356 | 71.0788 | 69.9657 | 70.7356 | 70.3984 |
| write_pm | at least 45 | 45.4864 | 51.1487 | 50.9832 | **missed** 41.6634 | 53.9147 |
| bias_startup | at most 5 | 0 | 0 | 0 | 0 | 0 |
| iref_stability | at most 20 | 0.177084 | 0.283174 | 0.0732693 | 0.198212 | 0.0540545 |
| early_read_false | at most 0 | 0 | 0 | 0 | 0 | 0 |
| early_read_lost | at most 0 | 0 | 0 | 0 | 0 | 0 |
| peak_error | at least -4, at most 4 | 3.83435 (amp=0.7 tpk=2e-07) | 1.77371 (amp=0.7 tpk=2e-07) | 0.768061 (amp=0.7 tpk=2e-07) | 3.09906 (amp=0.7 tpk=2e-07) | -0.612676 (amp=0.7 tpk=2e-07) |

## Figures

Every figure that a bench printed, in the unit of its name. A run that failed, printed no value or is missing from the log is marked in bold.


### read_pm

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| outa_hold_v | 0.30017 | 0.30026 | 0.30014 | 0.30011 | 0.30015 |
| outa_read_v | 0.30017 | 0.30026 | 0.30014 | 0.30011 | 0.30015 |
| pm_deg | 71.036 | 71.079 | 69.966 | 70.736 | 70.398 |
| pm_hold_deg | 92.009 | 88.099 | 82.479 | 88.46 | 85.986 |
| pm_read_deg | 71.036 | 71.079 | 69.966 | 70.736 | 70.398 |
| gain_db | 48.112 | 51.009 | 61.567 | 54.002 | 58.8 |

### write_pm

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| g_100n_v | 0.93621 | 1.0126 | 1.008 | 0.9281 | 1.0024 |
| g_1u_v | 0.78477 | 0.85994 | 0.87124 | 0.78805 | 0.85552 |
| g_10u_v | 0.44103 | 0.50678 | 0.56184 | 0.48936 | 0.50091 |
| pm_deg | 45.486 | 51.149 | 50.983 | 41.663 | 53.915 |
| pm_100n_deg | 45.486 | 51.149 | 50.983 | 41.663 | 53.915 |
| pm_1u_deg | 54.815 | 60.223 | 63.164 | 51.764 | 65.892 |
| pm_10u_deg | 63.917 | 70.137 | 73.224 | 62.426 | 75.227 |

### startup

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| ib_pd_ua | 2.3507 | 2.1488 | 1.7018 | 2.5436 | 1.6318 |
| ib_pk_ua | 1.1867 | 1.0864 | 0.86308 | 1.2837 | 0.82713 |
| ib_tac_ua | 1.1867 | 1.0864 | 0.86308 | 1.2837 | 0.82713 |
| ib_ref_ua | 1.1867 | 1.0864 | 0.86308 | 1.2837 | 0.82713 |
| idd_ua | 31.484 | 32.635 | 34.123 | 33.902 | 32.286 |
| settle_us | 0 | 0 | 0 | 0 | 0 |
| iref_settle_us | 5.2005 | 5.8005 | 4.7006 | 4.7005 | 4.9005 |
| ramp_ua | 1.0317 | 1.0353 | 1.0338 | 0.90098 | 1.1746 |
| fast_settle_us | 0.30053 | 0.30053 | 0.30051 | 0.30051 | 0.30054 |
| fast_iref_settle_us | 6.8005 | 6.2005 | 9.3005 | 7.2005 | 7.4005 |

### iref_step

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| overshoot_pct | 0.17708 | 0.28317 | 0.073269 | 0.19821 | 0.054054 |
| initial_ua | 0.78576 | 0.78822 | 0.78535 | 0.68602 | 0.89494 |
| final_ua | 1.2622 | 1.2676 | 1.2661 | 1.1024 | 1.4387 |
| iref_dev_pct | 0.022159 | 0.030092 | 0.02786 | 0.020984 | 0.03126 |

### early_read

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| read_error_mv | 0.72126..3.7907 | 0.56008..1.7659 | 0.079045..0.77731 | 0.34784..3.073 | -0.60334..0.11284 |
| pulses | 3 | 3 | 3 | 3 | 3 |
| found_edges | 3 | 3 | 3 | 3 | 3 |
| reads | 3 | 3 | 3 | 3 | 3 |
| false_events | 0 | 0 | 0 | 0 | 0 |
| lost_events | 0 | 0 | 0 | 0 | 0 |

### peak (amp=0.3 tpk=2e-07)

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| error_mv | 0.73196 | 0.56522 | 0.12702 | 0.37115 | 0.17632 |
| trip_ns | 21.795 | 20.458 | 20.327 | 12.302 | 30.878 |
| peak_v | 0.30003 | 0.30003 | 0.30003 | 0.30003 | 0.30003 |

### peak (amp=0.7 tpk=2e-07)

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| error_mv | 3.8344 | 1.7737 | 0.76806 | 3.0991 | -0.61268 |
| trip_ns | 26.637 | 28.499 | 28.004 | 19.833 | 35.351 |
| peak_v | 0.70008 | 0.7001 | 0.70008 | 0.70007 | 0.70011 |

### cal

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| slope_err_pct | 0.17333 | 0.35863 | -0.66719 | 0.50585 | 0.13526 |
| code | 22 | 22 | 21 | 23 | 21 |
| cycles | 92 | 92 | 92 | 92 | 92 |
| precal_err_pct | -8.1985 | -7.7788 | -15.659 | -9.1604 | -7.0674 |
| last_trial_err_pct | 1.229 | 1.5865 | -1.0524 | 0.13876 | -0.22902 |
| last_trial_code | 23 | 23 | 21 | 23 | 21 |

## Failures

- At ss_rc_low, row write_pm is missed on the schematic: 41.6634 deg (at least 45) at ss_rc_low
