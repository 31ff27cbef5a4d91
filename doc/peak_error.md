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

## Present design

The op-amp runs at twice the current for twice the gm, MD is twice the size of M1 so that the loop gain at 1 and 10 uA stays as it was, M1 is shorter and narrower for less capacitance on G, and the replica in pk_comp runs at 100 nA instead of 200 nA.

| Corner | Peak | Lag at the peak | After the peak | S_h and keeper | Hold to read | Read buffer | Error | Trip |
|---|---|---|---|---|---|---|---|---|
| tt | 0.3 V | -0.76 | +1.59 | -0.41 | -0.01 | +0.08 | +0.49 mV | +23.6 ns |
| tt | 0.7 V | -3.78 | +5.03 | -0.34 | +0.50 | -0.10 | +1.30 mV | +26.9 ns |
| ss_cold | 0.3 V | -3.81 | +2.61 | -0.38 | +0.16 | +0.04 | -1.38 mV | +38.9 ns |
| ss_cold | 0.7 V | -7.73 | +8.09 | -0.28 | +0.59 | -0.19 | +0.46 mV | +33.8 ns |
| ff_hot | 0.3 V | +0.19 | +0.87 | -0.68 | +0.21 | +0.41 | +1.00 mV | +11.2 ns |
| ff_hot | 0.7 V | -0.94 | +3.43 | -0.50 | +0.61 | +0.06 | +2.67 mV | +20.8 ns |

The peak bench itself (`signoff sim signoff/sahel_peak.toml peak --corner C --at amp=A`) gives the following errors and trip times.

| Corner | 0.3 V | 0.5 V | 0.7 V |
|---|---|---|---|
| tt | +0.49 mV, +23.6 ns | +1.12 mV, +26.8 ns | +1.30 mV, +26.9 ns |
| ss_cold | -1.38 mV, +38.9 ns | -1.43 mV, +35.9 ns | +0.46 mV, +33.8 ns |
| ff_hot | +1.00 mV, +11.2 ns | +2.20 mV, +19.5 ns | +2.67 mV, +20.8 ns |

The error stays within -1.43 to +2.67 mV, inside the ±3 mV margin that leaves room for mismatch and the extracted core. The trip time lies 15.5 ns before to 12.1 ns after its value at tt and 0.5 V (26.8 ns), against a design target of ±12 ns. The early end is ff_hot at 0.3 V and the late end ss_cold at 0.3 V, where the bias currents, and with them the replica current and the speed of the write loop, differ by a factor of 1.7.

## Extracted core

The peak bench run with the drawn core (a copy of the channel's configuration that gives pd_core its `layout`, with `parasitics = "c"`) gives the errors and trip times below, at 200 ns peaking.

| Corner | 0.3 V | 0.5 V | 0.7 V |
|---|---|---|---|
| tt | +0.37 mV, +20.8 ns | +1.25 mV, +26.2 ns | +1.74 mV, +27.0 ns |
| ss_cold | -1.14 mV, +34.0 ns | -0.72 mV, +34.1 ns | +4.70 mV, +31.9 ns |
| ff_hot | +0.39 mV, +9.4 ns | +1.82 mV, +19.5 ns | +2.52 mV, +21.2 ns |

The 17 to 24 fF of wiring on G, D, OUTA and FB slow the lift of G after the peak, and at ss_cold and 0.7 V the charge added after the peak rises by about 4 mV over the schematic with its first estimates. The schematic with the extracted wire loads gives +3.22 mV there, so ground loads account for most of the shift and the coupling between nets for the rest. This corner misses the ±4 mV row on the extracted core (the re-arming bench agrees, at +4.5 to +4.9 mV for every event) and is still open. One peak run on the extracted core takes 19 s of CPU at tt.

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

The column of G gives the present design. The open-loop gain at OUTA = 0.3 V (read_pm) is 57.9 dB at tt, 61.7 dB at ss_cold and 47.0 dB at ff_hot, against the 66 dB target, and the term misses its 0.5 mV budget at ff_hot and 0.3 V. The op-amp's doubled current lowered the gain at both ends of the swing. The two weak diodes that bias the cascodes (XNB2, XPB3) now carry twice their first-cut current, and restoring their current density is the first thing to try.

## Mismatch and stretch figures

Over 30 mismatch seeds at tt and 0.5 V (`signoff sim signoff/sahel_peak.toml peak --corner tt --at amp=0.5 --samples 30`, schematic), the peak error has a mean of +1.17 mV and a standard deviation of 0.29 mV (from +0.27 to +1.66 mV), against the specification's 1.5 mV. The trip time has a standard deviation of 2.5 ns.

With 50 ns peaking, the same run gives -11.66 mV at tt and 0.5 V, against the stretch row's ±6 mV. The loop still lags a pulse this fast. The 50 ns figures at 0.7 V and at the other corners, and the 30-seed statistics at 0.3 and 0.7 V, have not been run for the present design.
