# Crossings of the specification's ranges

The CI corners pair slow process with cold and a low supply, and fast process with hot and a high supply. The crossings below pair them the other way, and set the kit's resistor and capacitor corners against the transistors. Each block's shortest bench is run once at each crossing, with no mismatch, on the extracted layout of pd_core and the schematics of the other blocks (transistors with junction areas and estimated wire loads). signoff's verdicts read "on the schematic" because the other blocks are not drawn. The crossings are not part of CI.

You rebuild this page with `make crossings`, which runs `crossings/sahel_peak_crossings.toml` through `signoff sim` with two simulations at a time and leaves each call's log in `build/crossings/CROSSING/`. The figures below come from the run of commit 8be096d on 2026-12-21, which took 21 CPU minutes and 16 minutes of wall time. The peak bench runs at 0.3 and 0.7 V with 200 ns peaking, so the 50 ns stretch row is not run. The startup bench holds the bias generator with the reference and the ramp mirror as its loads. The cal bench runs with no mismatch and so has no row of its own.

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
| bias_startup | at most 5 | 0.800534 | 0.80055 | 0.700513 | 0.700515 | 0.70052 |
| iref_stability | at most 20 | 0.622522 | 0.995672 | 6.1951 | 2.06721 | 7.59225 |
| early_read_false | at most 0 | 0 | 0 | 0 | 0 | 0 |
| early_read_lost | at most 0 | 0 | 0 | 0 | 0 | 0 |
| startup_ramps | at most 3 | 1.20053 (tramp=0.001) | 1.20055 (tramp=0.001) | 1.60051 (tramp=0.001) | 1.30056 (tramp=0.001) | 1.40053 (tramp=0.001) |
| iref_settle | at most 1 | 0.5712 | 0.476 | 0.3808 | 0.476 | 0.476 |
| trim_weight | at least -0.3, at most 0.3 | -0.0154891 | 0.0206663 | -0.0840465 | 0.0340892 | 0.0696478 |
| trim_msb_dnl | at least -0.3, at most 0.3 | -0.0162655 | 0.0150699 | -0.0545517 | -0.0703167 | 0.0661443 |
| half_lsb_step | at least 0.45, at most 0.55 | 0.490017 | 0.502025 | 0.499388 | 0.522865 | 0.473058 |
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
| ib_pd_ua | 2.3503 | 2.1484 | 1.7017 | 2.5437 | 1.6322 |
| ib_pk_ua | 1.1865 | 1.0861 | 0.86302 | 1.2837 | 0.82732 |
| ib_tac_ua | 1.1865 | 1.0861 | 0.86302 | 1.2837 | 0.82732 |
| ib_ref_ua | 1.1865 | 1.0861 | 0.86302 | 1.2837 | 0.82732 |
| ramp_ua | 1.0346 | 1.0458 | 0.97774 | 0.91596 | 1.1536 |
| idd_ua | 28.26 | 25.943 | 21.289 | 30.063 | 20.726 |
| settle_us | 0.80053 | 0.80055 | 0.70051 | 0.70051 | 0.70052 |
| ib_design_ua | 1.089 | 0.98773 | 0.75346 | 1.1598 | 0.74331 |
| ramp_design_ua | 0.98877 | 0.98878 | 0.98877 | 0.84725 | 1.1461 |
| bias_error_pct | 8.9533 | 9.9622 | 14.541 | 10.681 | 11.302 |
| ramp_error_pct | 4.6372 | 5.771 | -1.1157 | 8.1095 | 0.66016 |

### iref_step

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| overshoot_pct | 0.62252 | 0.99567 | 6.1951 | 2.0672 | 7.5922 |
| settle_us | 0.5712 | 0.476 | 0.3808 | 0.476 | 0.476 |
| step_pct | 4.9684 | 4.9708 | 4.9417 | 4.8037 | 4.8476 |
| initial_ua | 0.78702 | 0.79522 | 0.74379 | 0.69742 | 0.87795 |
| final_ua | 0.82612 | 0.83475 | 0.78054 | 0.73092 | 0.92051 |
| weight0_lsb | 0.98577 | 0.98694 | 1.0194 | 0.99875 | 0.97872 |
| weight1_lsb | 2.0041 | 1.9833 | 1.9975 | 2.0269 | 2.0229 |
| weight2_lsb | 4.0027 | 4.0101 | 3.9704 | 4.0341 | 4.0293 |
| weight3_lsb | 8.0083 | 8.0207 | 7.9832 | 8.005 | 7.9726 |
| weight4_lsb | 15.985 | 16.016 | 15.916 | 15.994 | 16.07 |
| weight_error_lsb | -0.015489 | 0.020666 | -0.084046 | 0.034089 | 0.069648 |
| msb_dnl_lsb | -0.016265 | 0.01507 | -0.054552 | -0.070317 | 0.066144 |
| half_lsb | 0.49002 | 0.50203 | 0.49939 | 0.52287 | 0.47306 |
| lsb_ua | 0.016182 | 0.01636 | 0.015357 | 0.014353 | 0.017992 |

### early_read

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| read_error_mv | 0.80047..3.6242 | 0.59692..1.753 | 0.14236..0.83787 | 0.50992..3.3133 | -0.78327..0.070444 |
| pulses | 3 | 3 | 3 | 3 | 3 |
| found_edges | 3 | 3 | 3 | 3 | 3 |
| reads | 3 | 3 | 3 | 3 | 3 |
| false_events | 0 | 0 | 0 | 0 | 0 |
| lost_events | 0 | 0 | 0 | 0 | 0 |

### startup (tramp=1e-07)

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| ib_pd_ua | 2.3502 | 2.1483 | 1.7017 | 2.5436 | 1.6321 |
| ib_pk_ua | 1.1865 | 1.0861 | 0.86301 | 1.2837 | 0.82729 |
| ib_tac_ua | 1.1865 | 1.0861 | 0.86301 | 1.2837 | 0.82729 |
| ib_ref_ua | 1.1865 | 1.0861 | 0.86301 | 1.2837 | 0.82729 |
| ramp_ua | 1.0342 | 1.0456 | 0.97763 | 0.91591 | 1.1533 |
| idd_ua | 28.258 | 25.942 | 21.288 | 30.062 | 20.725 |
| settle_us | 1.1005 | 0.90055 | 1.3005 | 0.90055 | 1.2005 |
| ib_design_ua | 1.089 | 0.98773 | 0.75346 | 1.1598 | 0.74331 |
| ramp_design_ua | 0.98876 | 0.98878 | 0.98877 | 0.84725 | 1.1461 |
| bias_error_pct | 8.9483 | 9.9588 | 14.539 | 10.678 | 11.297 |
| ramp_error_pct | 4.5932 | 5.7506 | -1.1271 | 8.1033 | 0.63211 |

### startup (tramp=0.001)

| Figure | ss_hot_low | ff_hot_low | ff_cold_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| ib_pd_ua | 2.3504 | 2.1485 | 1.7017 | 2.5437 | 1.6322 |
| ib_pk_ua | 1.1865 | 1.0862 | 0.86301 | 1.2837 | 0.82734 |
| ib_tac_ua | 1.1865 | 1.0862 | 0.86301 | 1.2837 | 0.82733 |
| ib_ref_ua | 1.1865 | 1.0862 | 0.86301 | 1.2837 | 0.82733 |
| ramp_ua | 1.0345 | 1.046 | 0.97805 | 0.916 | 1.1538 |
| idd_ua | 28.26 | 25.944 | 21.289 | 30.063 | 20.726 |
| settle_us | 1.2005 | 1.2006 | 1.6005 | 1.3006 | 1.4005 |
| ib_design_ua | 1.089 | 0.98773 | 0.75346 | 1.1598 | 0.74331 |
| ramp_design_ua | 0.98877 | 0.98878 | 0.98877 | 0.84725 | 1.1461 |
| bias_error_pct | 8.9548 | 9.9673 | 14.54 | 10.681 | 11.304 |
| ramp_error_pct | 4.6246 | 5.785 | -1.0838 | 8.114 | 0.67843 |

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
| latch_margin_ns | 48.761 | 49.147 | 49.238 | 48.84 | 49.231 |
| latch_after_stop_ns | 50.098 | 49.839 | 49.791 | 50.051 | 49.815 |

## Failures

Nothing failed.
