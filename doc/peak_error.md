# Peak error on the schematic

The held value passes through five steps between the true peak at IN and the value that the read phase puts on PDOUT, and each step adds its own term to the peak error. The terms below are differences of H taken at the instants that separate the steps, so for every run they add up exactly to the peak error that the peak bench prints. The figures come from the schematic, in copies of the peak deck that also save H, G, D, SAMP and HOLD, run at tt, ss_cold and ff_hot for peaks of 0.3 and 0.7 V. Each copy gives the same error as the peak bench to within 0.01 mV.

| Term | From | To | Contents |
|---|---|---|---|
| Lag at the peak | true peak of IN | H at the true peak | tracking error of the write loop and the write-phase offset |
| After the peak | H at the true peak | H when PK rises | charge that M1 adds after the peak until PK trips |
| S_h and keeper | H when PK rises | H 3 ns after SAMP falls | charge of S_h and of the keeper switch as they open |
| Hold to read | H 3 ns after SAMP falls | H at the rise of RREQ | phase change seen through the input pair's gate, and droop |
| Read buffer | H at the rise of RREQ | PDOUT 400 ns later | read-phase offset and settling into 2 pF |

When PK trips before the true peak, H stops there, so the lag is taken at the trip and the term after the peak is zero. The trip time is PK's rise minus the true peak.

## First cut

| Corner | Peak | Lag at the peak | After the peak | S_h and keeper | Hold to read | Read buffer | Error | Trip |
|---|---|---|---|---|---|---|---|---|
| tt | 0.3 V | -1.42 | +1.40 | -0.37 | -0.03 | +0.19 | -0.23 mV | +13.9 ns |
| tt | 0.7 V | -3.49 | +6.98 | -0.30 | +0.59 | -0.06 | +3.72 mV | +27.3 ns |
| ss_cold | 0.3 V | -7.48 | +4.56 | -0.33 | +0.09 | +0.10 | -3.06 mV | +41.9 ns |
| ss_cold | 0.7 V | -12.26 | +16.28 | -0.27 | +0.85 | -0.20 | +4.40 mV | +37.8 ns |
| ff_hot | 0.3 V | -2.25 | 0 | -0.61 | 0.00 | +0.59 | -2.26 mV | -13.6 ns |
| ff_hot | 0.7 V | -0.26 | +4.40 | -0.45 | +0.56 | +0.18 | +4.43 mV | +18.7 ns |

The write loop dominates. It lags the input by up to 12 mV on the rising edge and then keeps charging H after the peak, by more than it lagged at 0.7 V, so the error rises with amplitude at every corner. The overshoot comes from the compensation branch (series R and C from G to VDD), which holds G at the gate drive of the rising edge. To lift G by about 0.2 V and stop M1, the op-amp must drive that step through the resistor, and the input error that this takes is the charge added after the peak. The early trip at ff_hot and 0.3 V comes from the replica current, which follows the bias up by a third at ff_hot.

## Faster write loop, on the schematic

The op-amp runs at twice the current for twice the gm, MD is twice the size of M1 so that the loop gain at 1 and 10 uA stays as it was, M1 is shorter and narrower for less capacitance on G, and the replica in pk_comp runs at 100 nA instead of 200 nA.

| Corner | Peak | Lag at the peak | After the peak | S_h and keeper | Hold to read | Read buffer | Error | Trip |
|---|---|---|---|---|---|---|---|---|
| tt | 0.3 V | -0.76 | +1.59 | -0.41 | -0.01 | +0.08 | +0.49 mV | +23.6 ns |
| tt | 0.7 V | -3.78 | +5.03 | -0.34 | +0.50 | -0.10 | +1.30 mV | +26.9 ns |
| ss_cold | 0.3 V | -3.81 | +2.61 | -0.38 | +0.16 | +0.04 | -1.38 mV | +38.9 ns |
| ss_cold | 0.7 V | -7.73 | +8.09 | -0.28 | +0.59 | -0.19 | +0.46 mV | +33.8 ns |
| ff_hot | 0.3 V | +0.19 | +0.87 | -0.68 | +0.21 | +0.41 | +1.00 mV | +11.2 ns |
| ff_hot | 0.7 V | -0.94 | +3.43 | -0.50 | +0.61 | +0.06 | +2.67 mV | +20.8 ns |

The peak bench gave the following errors and trip times on the schematic.

| Corner | 0.3 V | 0.5 V | 0.7 V |
|---|---|---|---|
| tt | +0.49 mV, +23.6 ns | +1.12 mV, +26.8 ns | +1.30 mV, +26.9 ns |
| ss_cold | -1.38 mV, +38.9 ns | -1.43 mV, +35.9 ns | +0.46 mV, +33.8 ns |
| ff_hot | +1.00 mV, +11.2 ns | +2.20 mV, +19.5 ns | +2.67 mV, +20.8 ns |

The error stays within -1.43 to +2.67 mV, inside the ±3 mV margin that leaves room for mismatch and the extracted core. The trip time lies 15.5 ns before to 12.1 ns after its value at tt and 0.5 V (26.8 ns), against a design target of ±12 ns. The early end is ff_hot at 0.3 V and the late end ss_cold at 0.3 V, where the bias currents, and with them the replica current and the speed of the write loop, differ by a factor of 1.7.

## Extracted core, before the hold switch was changed

The peak bench run with the drawn core (pd_core given its `layout`, with `parasitics = "c"`) gave the errors and trip times below, at 200 ns peaking.

| Corner | 0.3 V | 0.5 V | 0.7 V |
|---|---|---|---|
| tt | +0.37 mV, +20.8 ns | +1.25 mV, +26.2 ns | +1.74 mV, +27.0 ns |
| ss_cold | -1.14 mV, +34.0 ns | -0.72 mV, +34.1 ns | +4.70 mV, +31.9 ns |
| ff_hot | +0.39 mV, +9.4 ns | +1.82 mV, +19.5 ns | +2.52 mV, +21.2 ns |

At ss_cold and 0.7 V the charge added after the peak was about 4 mV larger than on the schematic. A copy of the peak deck that also saves D showed why. S_h was a regular NMOS with its gate at VDD, and at 1.7 V and -20 C it passes 0.7 V with almost no overdrive, so while M1 charged H through it, D stood up to 0.42 V above H. After the peak, the charge on D (about 20 fF of wiring and junctions on the extracted core, against a few fF on the schematic) ran into H and raised it by about 3 mV. The re-arming bench showed the same, at +4.5 to +4.9 mV for every event.

## Present design

S_h is now an nfet_01v8_lvt of the same size, placed beside the gate switches so that D's track is short. In hold D follows OUTA, which sits at H, so the lower threshold adds no leakage onto H. D now stands at most about 40 mV above H. M1's degeneration (XRS, with XRD and the replica's XRR) is halved, which gives G about 50 mV more room at ss_cold, where the op-amp output came within 0.25 V of ground on the rising edge of a 0.7 V pulse. The write-loop resistor XRZ is 200 kOhm instead of 250 kOhm for phase margin (see below).

The terms below come from copies of the peak deck that also save H, G, D, SAMP and the op-amp's inner nodes, run on the extracted core at commit e266cdb. Each copy gives the same error as the peak bench.

| Corner | Peak | Lag at the peak | After the peak | S_h and keeper | Hold to read | Read buffer | Error | Trip |
|---|---|---|---|---|---|---|---|---|
| tt | 0.3 V | -0.67 | +1.72 | -0.97 | +0.23 | +0.12 | +0.43 mV | +21.8 ns |
| tt | 0.7 V | -4.01 | +5.76 | -0.82 | +0.88 | -0.05 | +1.76 mV | +27.6 ns |
| ss_cold | 0.3 V | -3.62 | +2.70 | -0.76 | +0.19 | +0.01 | -1.48 mV | +36.0 ns |
| ss_cold | 0.7 V | -7.21 | +8.71 | -0.68 | +0.84 | -0.12 | +1.55 mV | +35.4 ns |
| ff_hot | 0.3 V | +0.25 | +0.94 | -1.19 | +0.15 | +0.36 | +0.51 mV | +10.2 ns |
| ff_hot | 0.7 V | -1.33 | +4.15 | -1.04 | +0.88 | +0.01 | +2.68 mV | +21.7 ns |

The lvt switch carries more channel charge, so the S_h term grew from about -0.3 to between -0.7 and -1.2 mV, and it now offsets part of the charge added after the peak. The peak bench on the extracted core (`signoff sim signoff/sahel_peak.toml peak --corner C --at amp=A`, commit e266cdb) gives the following errors and trip times.

| Corner | 0.3 V | 0.5 V | 0.7 V |
|---|---|---|---|
| tt | +0.43 mV, +21.8 ns | +1.36 mV, +26.8 ns | +1.76 mV, +27.6 ns |
| ss_cold | -1.48 mV, +36.0 ns | -1.05 mV, +35.1 ns | +1.55 mV, +35.4 ns |
| ff_hot | +0.51 mV, +10.2 ns | +2.03 mV, +20.0 ns | +2.68 mV, +21.7 ns |

The error stays within -1.48 to +2.68 mV, inside the ±3 mV that leaves room for mismatch. At ss_cold the error still bends upwards between 0.5 and 0.7 V, because the op-amp output nears its floor on the rising edge and the loop lags more. A wider tail for the input pair and a lower cascode bias were tried in copies of the extracted deck and made the 0.7 V error larger, and a regular-threshold M1 left the bend in place. The trip time lies 16.6 ns before to 9.2 ns after its value at tt and 0.5 V (26.8 ns), against the design target of ±12 ns.

The write-loop margin on the extracted core (write_pm bench, worst of 0.1, 1 and 10 uA, commit e266cdb) is 52.2 deg at tt, 54.8 deg at ss_cold and 53.0 deg at ff_hot, and 45.9 deg at the crossing of ss with low resistors and capacitors, where 250 kOhm gave 41.7 deg. With 210 kOhm the margin was 51.4 deg at tt and 45.1 deg at that crossing, and the error at ff_hot and 0.7 V was 2.99 mV before the degeneration was halved.

## Gain between the phases

The op-amp's output moves from G in write (0.7 to 1.2 V) to the held value in read, so its finite gain leaves a term that the two phases do not cancel. It is part of the lag and read-buffer columns above. The estimate below is the input-referred offset of the unloaded op-amp at G (just before SAMP falls) minus the offset at the read value, from a DC sweep at each corner.

| Corner | Peak | G in write | First cut | Present design |
|---|---|---|---|---|
| tt | 0.3 V | 0.97 V | +0.35 mV | +0.30 mV |
| tt | 0.7 V | 1.00 V | +0.11 mV | +0.11 mV |
| ss_cold | 0.3 V | 0.77 V | +0.29 mV | +0.23 mV |
| ss_cold | 0.7 V | 0.79 V | +0.03 mV | +0.04 mV |
| ff_hot | 0.3 V | 1.20 V | +0.48 mV | +0.65 mV |
| ff_hot | 0.7 V | 1.22 V | +0.20 mV | +0.42 mV |

The column of G gives the faster write loop on the schematic. The open-loop gain at OUTA = 0.3 V (read_pm) is 57.9 dB at tt, 61.7 dB at ss_cold and 47.0 dB at ff_hot, against the 66 dB target, and the term misses its 0.5 mV budget at ff_hot and 0.3 V. The op-amp's doubled current lowered the gain at both ends of the swing. The two weak diodes that bias the cascodes (XNB2, XPB3) now carry twice their first-cut current, and restoring their current density is the first thing to try.

## Mismatch and stretch figures

Over 30 mismatch seeds at tt on the extracted core (`signoff sim signoff/sahel_peak.toml peak --corner tt --at amp=A --samples 30`, commit e266cdb), the peak error has the means and standard deviations below, against the specification's 1.5 mV of sigma.

| Peak | Mean | Sigma | Range | Sigma of the trip time |
|---|---|---|---|---|
| 0.3 V | +0.39 mV | 0.24 mV | -0.29 to +0.81 mV | 4.3 ns |
| 0.5 V | +1.39 mV | 0.31 mV | +0.92 to +2.08 mV | 2.4 ns |
| 0.7 V | +1.89 mV | 0.47 mV | +1.00 to +2.89 mV | 2.0 ns |

With 50 ns peaking, the same runs give -3.74 mV at 0.3 V, -10.68 mV at 0.5 V and -27.02 mV at 0.7 V at tt, against the stretch row's ±6 mV. The write loop still lags a pulse this fast, by more at larger amplitudes.
