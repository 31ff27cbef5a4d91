"""Amplitude linearity: nine peaks from 0.3 to 0.7 V through the peak deck, and a line fit.

Run by signoff as a command bench: python3 -m sahel.benches.linearity
"""

import sys

import numpy as np

from sahel import command
from sahel.benches import peak

AMPLITUDES = np.linspace(0.3, 0.7, 9)


def line_fit(peaks, held):
    """Gain, offset and worst deviation from the least-squares line of held against peak."""
    peaks, held = np.asarray(peaks, dtype=float), np.asarray(held, dtype=float)
    if peaks.shape != held.shape or peaks.size < 3:
        raise ValueError("a line fit needs at least three pairs of equal length")
    if not (np.all(np.isfinite(peaks)) and np.all(np.isfinite(held))):
        raise ValueError("a line fit needs finite values")
    gain, offset = np.polyfit(peaks, held, 1)
    residual = held - (gain * peaks + offset)
    worst = residual[np.argmax(np.abs(residual))]
    return gain, offset, worst


def main():
    env = command.environment()
    includes = [env["header"], env["netlist"]]

    # one run of the peak deck for each amplitude
    peaks, held = [], []
    for amp in AMPLITUDES:
        folder = env["dir"] / f"amp_{amp:.2f}"
        text = command.deck(command.ROOT / "benches" / "peak.sp", {"amp": f"{amp:.4f}"}, includes, folder)
        log = command.run_ngspice(text, folder)
        figures = peak.figures(folder, ["--vdd", str(env["vdd"]), "--after", "1e-6"])
        peaks.append(figures["peak_v"])
        held.append(figures["peak_v"] + 1e-3 * figures["error_mv"])
        print(f"amp {amp:.2f} V: peak {figures['peak_v']:.5f} V, error {figures['error_mv']:+.3f} mV, "
              f"{command.ngspice_cpu(log)}", flush=True)

    gain, offset, worst = line_fit(peaks, held)
    print(f"inl_mv = {1e3 * abs(worst):.4f}")
    print(f"inl_signed_mv = {1e3 * worst:.4f}")
    print(f"gain = {gain:.6f}")
    print(f"offset_mv = {1e3 * offset:.4f}")
    print(f"points = {len(peaks)}")
    print(f"command CPU time: {command.children_cpu():.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
