#!/usr/bin/env python3
"""Datasheet plots from a signoff run: the channel at typical, the ramp and the peak error."""

import csv
import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from sahel.waves import read_wrdata  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]


def channel_plot(spec, target):
    vectors = read_wrdata(spec / "channel" / "tt" / "channel.dat")
    time = vectors["time"] * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    axes[0].plot(time, vectors["v(in)"], label="IN")
    axes[0].plot(time, vectors["v(pdout)"], label="PDOUT")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper left")
    axes[1].plot(time, vectors["v(tacout)"], label="TACOUT")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="upper left")
    for offset, name in enumerate(["v(rst_n)", "v(done)", "v(found)", "v(rreq)"]):
        axes[2].plot(time, vectors[name] / vectors[name].max() * 0.8 + offset, label=name[2:-1].upper())
    axes[2].set_yticks([])
    axes[2].legend(loc="upper left", ncol=4, fontsize=8)
    axes[2].set_xlabel("time (us)")
    figure.suptitle("Whole channel at tt (extracted pd_core): power-up, calibration, one 0.5 V pulse")
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


def peak_plot(spec, target):
    rows = {}
    with open(spec / "values.csv") as handle:
        for row in csv.DictReader(handle):
            if row["row"] != "peak_error":
                continue
            corner, amplitude = row["where"].split()
            rows.setdefault(corner, []).append((float(amplitude.split("=")[1]), float(row["value"])))
    if not rows:
        raise ValueError("values.csv holds no peak_error rows")
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner, points in sorted(rows.items()):
        points.sort()
        axis.plot([p[0] for p in points], [p[1] for p in points], "o-", label=corner)
    axis.axhspan(-4, 4, color="0.9", zorder=0)
    axis.set_xlabel("peak (V)")
    axis.set_ylabel("peak error (mV)")
    axis.set_title("Peak error, 200 ns peaking, read into 2 pF (extracted pd_core)")
    axis.legend()
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


def rising(time, value, level, after=0.0):
    """Times where value rises through level, after a given time."""
    above = value > level
    index = np.where(above[1:] & ~above[:-1] & (time[1:] > after))[0] + 1
    return time[index]


def ramp_plot(spec, target):
    vectors = read_wrdata(spec / "channel" / "tt" / "channel.dat")
    time, tacout = vectors["time"], vectors["v(tacout)"]
    vdd = vectors["v(rst_n)"].max()
    trials = rising(time, vectors["v(cal_run)"], vdd / 2)
    found = rising(time, vectors["v(found)"], vdd / 2)
    if len(trials) == 0 or len(found) == 0:
        raise ValueError("channel.dat holds no calibration trial or no FOUND edge")
    figure, axis = plt.subplots(figsize=(6, 4))
    for start, stop, label in ((trials[0], trials[0] + 1.6e-6, "first trial, mid code 16 (before calibration)"),
                               (found[0], found[0] + 1.2e-6, "after calibration, half-LSB cell on")):
        window = (time >= start) & (time <= stop)
        axis.plot(1e6 * (time[window] - start), tacout[window], label=label)
    ideal = np.linspace(0, 1.6, 2)
    axis.plot(ideal, 0.5 * ideal, "k--", linewidth=0.8, label="0.5 V/us")
    axis.set_xlabel("time from ramp start (us)")
    axis.set_ylabel("TACOUT (V)")
    axis.set_title("TAC ramp at tt before and after calibration (whole channel)")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


def main():
    spec = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/sahel_peak/spec"
    channel_plot(spec, ROOT / "doc/img/channel_tt.png")
    print("wrote doc/img/channel_tt.png")
    peak_plot(spec, ROOT / "doc/img/peak_error.png")
    print("wrote doc/img/peak_error.png")
    ramp_plot(spec, ROOT / "doc/img/ramp_tt.png")
    print("wrote doc/img/ramp_tt.png")


if __name__ == "__main__":
    main()
