# Spectra on the channel model

This record was written by `make spectra` (tools/spectra.py). The channel is its Verilog-A model (model/sahel_channel.va, compiled by OpenVAF, with its default parameters, fitted at tt on the schematic) driven by the calibration and phase-control logic through d_cosim. A reader requests each read ten clock periods after FOUND and holds the request for five. The pulses are CR-RC2 with 200 ns peaking on a 0.2 V baseline, Poisson-timed with seed 7, drawn from lines at 0.35, 0.50 and 0.65 V (shares 25, 15 and 25 %) and a flat continuum from 0.3 to 0.7 V (35 %). The model is noiseless, so each held value gets a seeded Gaussian of 167 uV rms, the .noise estimate at PDOUT of the read buffer and the hold capacitor (noise bench at tt, extracted pd_core).

A pulse is lost when no read holds it, and a read is piled up when its neighbours add more than 1 mV to its pulse at the peak or 60 ns after it, before FOUND has opened the hold switch. The resolution of a line is the FWHM of the held values of its events that are not piled up, as 2.355 sigma.

| Rate | Pulses | Reads | Reads of no pulse | Lost | Piled-up reads |
|---|---|---|---|---|---|
| 50 kcps | 1000 | 896 | 0 | 10.4 % | 1.6 % |
| 150 kcps | 2000 | 1527 | 0 | 23.6 % | 3.3 % |
| 400 kcps | 2000 | 1038 | 1 | 48.1 % | 9.7 % |

| Rate | Line | Events | Mean error | FWHM | FWHM of the height |
|---|---|---|---|---|---|
| 50 kcps | 0.35 V | 196 | +0.71 mV | 0.40 mV | 0.27 % |
| 50 kcps | 0.50 V | 152 | +0.96 mV | 0.36 mV | 0.12 % |
| 50 kcps | 0.65 V | 208 | +1.05 mV | 0.35 mV | 0.08 % |
| 150 kcps | 0.35 V | 359 | +0.71 mV | 0.43 mV | 0.29 % |
| 150 kcps | 0.50 V | 233 | +1.00 mV | 0.41 mV | 0.14 % |
| 150 kcps | 0.65 V | 352 | +1.08 mV | 0.39 mV | 0.09 % |
| 400 kcps | 0.35 V | 246 | +0.73 mV | 0.41 mV | 0.27 % |
| 400 kcps | 0.50 V | 136 | +0.99 mV | 0.39 mV | 0.13 % |
| 400 kcps | 0.65 V | 224 | +1.10 mV | 0.41 mV | 0.09 % |

The three runs took 29.8 CPU minutes in all, side by side on three cores.

![Spectra on the channel model](img/spectrum.png)
