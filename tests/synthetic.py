"""Synthetic channel records with known answers, for the figure modules' tests."""

import numpy as np

from sahel.pulses import crrc2

VDD = 1.8


def square(time, start, stop, edge=1e-9):
    """Logic pulse whose 1 ns edges cross half supply at start and stop."""
    rise = np.clip((time - start) / edge + 0.5, 0, 1)
    fall = np.clip((stop - time) / edge + 0.5, 0, 1)
    return VDD * np.minimum(rise, fall)


def ramp(time, start, stop, slope):
    """Ramp from zero at start, held from stop on."""
    return np.clip(time - start, 0, stop - start) * slope * (time >= start)


def write(path, time, columns):
    names = " ".join(["time"] + list(columns))
    table = np.column_stack([time] + list(columns.values()))
    rows = "\n".join(" ".join(f"{x:.12e}" for x in row) for row in table)
    path.write_text(f" {names}\n{rows}\n")


def channel_record(events, stop=None, precal_slope=0.505e6):
    """A record with calibration from 2.05 us to 11.55 us, then pulses.

    Each event is (pulse start, peak, held amplitude, found delay, read delay,
    ramp slope).
    """
    stop = stop or events[-1][0] + 4e-6
    time = np.arange(0, stop, 1e-9)
    clk = np.where((time % 100e-9) < 50e-9, VDD, 0.0)
    rst_n = square(time, 2.05e-6, 1)
    done = square(time, 11.55e-6, 1)
    cal_run = square(time, 2.35e-6, 3.95e-6)
    tacout = ramp(time, 2.35e-6, 3.95e-6, precal_slope) * (time < 4.05e-6)
    src = 0.2 + 0 * time
    found = 0 * time
    wr = VDD + 0 * time
    rreq = 0 * time
    pdout = 0 * time
    for start, peak, held, found_delay, read_delay, slope in events:
        shape = (peak - 0.2) * crrc2((time - start) / 200e-9)
        src = src + shape
        peak_time = start + 200e-9
        found_at = peak_time + found_delay
        read_at = peak_time + read_delay
        found += square(time, found_at, read_at + 1e-6)
        wr -= square(time, found_at + 5e-9, read_at + 1e-6)
        rreq += square(time, read_at, read_at + 1e-6)
        window = (time >= found_at) & (time < read_at + 1e-6)
        tacout = np.where(window, ramp(time, found_at, read_at, slope), tacout)
        pdout = np.where(window & (time >= read_at), held, pdout)
    current = -100e-6 - 200e-6 * ((time > 12e-6) & (time < 12.5e-6))
    return time, {
        "v(clk)": clk, "v(rst_n)": rst_n, "v(done)": done, "v(cal_run)": cal_run,
        "v(tacout)": tacout, "v(src)": src, "v(in)": src, "v(found)": found,
        "v(rreq)": rreq, "v(pdout)": pdout, "v(xchan.wr)": wr, "i(vdd)": current,
    }
