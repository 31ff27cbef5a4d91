#!/usr/bin/env python3
"""Datasheet plots from a signoff run: the channel at typical and the peak error."""

import csv
import pathlib
import sys

import matplotlib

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


def main():
    spec = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/sahel_peak/spec"
    channel_plot(spec, ROOT / "doc/img/channel_tt.png")
    print("wrote doc/img/channel_tt.png")
    peak_plot(spec, ROOT / "doc/img/peak_error.png")
    print("wrote doc/img/peak_error.png")


if __name__ == "__main__":
    main()
