# Crossings of the specification's ranges

The CI corners pair slow process with cold and a low supply, and fast process with hot and a high supply. The crossings below pair them the other way, and set the kit's resistor and capacitor corners against the transistors. Each block's shortest bench is run once at each crossing, with no mismatch, on the extracted layout of pd_core and the schematics of the other blocks (transistors with junction areas and estimated wire loads). signoff's verdicts read "on the schematic" because the other blocks are not drawn. The crossings are not part of CI.

You rebuild this page with `make crossings`, which runs `crossings/sahel_peak_crossings.toml` through `signoff sim` with two simulations at a time and leaves each call's log in `build/crossings/CROSSING/`. The figures below come from the run of commit 67d9ad5 on 2026-12-21, which took 36 CPU minutes and 27 minutes of wall time. The peak bench runs at 0.3 and 0.7 V with 200 ns peaking, so the 50 ns stretch row is not run. The startup bench holds the bias generator with the reference and the ramp mirror as its loads. The cal bench runs with no mismatch and so has no row of its own.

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
| read_pm | at least 55 | 71.0472 | 71.0797 | 69.9653 | 70.7452 | 70.3994 |
| write_pm | at least 45 | 49.5725 | 54.6394 | 54.5112 | 45.9351 | 57.1344 |
| bias_startup | at most 5 | 0 | 0 | 0 | 0 | 0 |
| iref_stability | at most 20 | 0.371124 | 0.296242 | 0.465703 | 0.235118 | 0.218069 |
| early_read_false | at most 0 | 0 | 0 | 0 | 0 | 0 |
| early_read_lost | at most 0 | 0 | 0 | 0 | 0 | 0 |
| peak_error | at least -4, at most 4 | 3.64229 (amp=0.7 tpk=2e-07) | 1.71233 (amp=0.7 tpk=2e-07) | 0.823618 (amp=0.7 tpk=2e-07) | 3.30429 (amp=0.7 tpk=2e-07) | -0.790989 (amp=0.7 tpk=2e-07) |

## Figures

Every figure that a bench printed, in the unit of its name. A run that failed, printed no value or is missing from the log is marked in bold.


### read_pm

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| outa_hold_v | 0.30017 | 0.30026 | 0.30014 | 0.30011 | 0.30015 |
| outa_read_v | 0.30017 | 0.30026 | 0.30014 | 0.30011 | 0.30015 |
| pm_deg | 71.047 | 71.08 | 69.965 | 70.745 | 70.399 |
| pm_hold_deg | 92.046 | 88.138 | 82.509 | 88.499 | 86.018 |
| pm_read_deg | 71.047 | 71.08 | 69.965 | 70.745 | 70.399 |
| gain_db | 48.112 | 51.029 | 61.568 | 54.002 | 58.809 |

### write_pm

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| g_100n_v | 0.93712 | 1.0136 | 1.0089 | 0.92885 | 1.0035 |
| g_1u_v | 0.79376 | 0.86954 | 0.88028 | 0.79544 | 0.86607 |
| g_10u_v | 0.52937 | 0.60101 | 0.65003 | 0.56193 | 0.60388 |
| pm_deg | 49.572 | 54.639 | 54.511 | 45.935 | 57.134 |
| pm_100n_deg | 49.572 | 54.639 | 54.511 | 45.935 | 57.134 |
| pm_1u_deg | 56.427 | 61.575 | 64.398 | 53.644 | 66.995 |
| pm_10u_deg | 66.18 | 71.311 | 74.009 | 64.133 | 75.981 |

### startup

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| ib_pd_ua | 2.3507 | 2.1491 | 1.7017 | 2.544 | 1.6321 |
| ib_pk_ua | 1.1867 | 1.0865 | 0.863 | 1.2839 | 0.82727 |
| ib_tac_ua | 1.1867 | 1.0865 | 0.863 | 1.2839 | 0.82727 |
| ib_ref_ua | 1.1867 | 1.0865 | 0.863 | 1.2839 | 0.82727 |
| idd_ua | 39.643 | 41.484 | 41.374 | 43.59 | 37.958 |
| settle_us | 0 | 0 | 0 | 0 | 0 |
| iref_settle_us | 1.7005 | 1.8005 | 1.5011 | 1.4005 | 2.0006 |
| ramp_ua | 1.0344 | 1.0452 | 0.97777 | 0.91609 | 1.153 |
| fast_settle_us | 0.30051 | 0.30051 | 0.30051 | 0.30052 | 0.30051 |
| fast_iref_settle_us | 2.2005 | 1.9005 | 2.2005 | 1.7005 | 2.3005 |

### iref_step

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| overshoot_pct | 0.37112 | 0.29624 | 0.4657 | 0.23512 | 0.21807 |
| initial_ua | 0.78738 | 0.79544 | 0.74424 | 0.69748 | 0.87783 |
| final_ua | 1.2658 | 1.2787 | 1.1965 | 1.1215 | 1.4111 |
| iref_dev_pct | 0.38133 | 0.42717 | 0.56932 | 0.45942 | 0.28513 |

### early_read

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| read_error_mv | 0.80047..3.6242 | 0.59692..1.753 | 0.14236..0.83787 | 0.50992..3.3133 | -0.78327..0.070444 |
| pulses | 3 | 3 | 3 | 3 | 3 |
| found_edges | 3 | 3 | 3 | 3 | 3 |
| reads | 3 | 3 | 3 | 3 | 3 |
| false_events | 0 | 0 | 0 | 0 | 0 |
| lost_events | 0 | 0 | 0 | 0 | 0 |

### peak (amp=0.3 tpk=2e-07)

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| error_mv | 0.80041 | 0.61709 | 0.15373 | 0.53301 | 0.079195 |
| trip_ns | 22.75 | 21.7 | 21.318 | 12.779 | 32.11 |
| peak_v | 0.30003 | 0.30003 | 0.30003 | 0.30003 | 0.30003 |

### peak (amp=0.7 tpk=2e-07)

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| error_mv | 3.6423 | 1.7123 | 0.82362 | 3.3043 | -0.79099 |
| trip_ns | 27.517 | 29.054 | 28.475 | 20.35 | 35.816 |
| peak_v | 0.70008 | 0.70009 | 0.70008 | 0.70006 | 0.7001 |

### cal

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| slope_err_pct | 0.54586 | -0.058316 | 0.39996 | -0.49923 | -0.42557 |
| code | 22 | 21 | 26 | 21 | 22 |
| cycles | 92 | 92 | 92 | 92 | 92 |
| precal_err_pct | -7.9532 | -7.0354 | -12.784 | -7.6454 | -8.8209 |
| last_trial_err_pct | 1.5378 | -0.23244 | 1.363 | -0.81055 | 0.57911 |
| last_trial_code | 23 | 21 | 27 | 21 | 23 |

## Failures

Nothing failed.
