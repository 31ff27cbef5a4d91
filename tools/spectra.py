#!/usr/bin/env python3
"""Amplitude spectra of Poisson-timed pulses on the channel's Verilog-A model (make spectra).

Writes doc/spectra.md and doc/img/spectrum.png. Runs outside CI.
"""

import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sahel import spectra  # noqa: E402
from sahel.command import ERROR, expand  # noqa: E402
from sahel.waves import read_raw  # noqa: E402

SEED = 7
PEAKING = 200e-9
LINES = [(0.35, 0.25), (0.50, 0.15), (0.65, 0.25)]
CONTINUUM = (0.3, 0.7, 0.35)
RATES = [(5e4, 1000), (1.5e5, 2000), (4e5, 2000)]
FIRST = 12e-6
SETTLE = 0.4e-6
PILE_TOLERANCE = 1e-3
PILE_AFTER = 60e-9
MATCH_WINDOW = 0.2e-6

RTL = ["sahel_logic.sv", "sahel_cal.sv", "sahel_ctrl.sv"]

# .noise estimate at PDOUT (read buffer and hold capacitor), tt, extracted pd_core
NOISE_RMS = 167e-6

DECK = """Spectra record: the channel's model on a Poisson train of pulses
.param vdd=1.8
.temp 27
.option reltol=1e-4 method=gear
.include $ROOT/benches/logic_bench_channel.inc
.param scale=1
.include stimulus.inc

* supply, threshold, reference and clock
Vdd vdd 0 {{vdd}}
Vth vth_src 0 0.25
Rth vth_src vth 1k
Cth vth 0 1p
Vref vref_src 0 0.8
Rref vref_src vref 1k
Vclk clk_src 0 pulse(0 {{vdd}} 0 1n 1n 49n 100n)
Rclk clk_src clk 100
Vrst rst_src 0 pwl(0 0 1u 0 1.001u {{vdd}})
Rrst rst_src rst_n 100

* pulse train through 1 kOhm from a 0.2 V baseline
Vbase base 0 0.2
Rsrc src in 1k

* channel model
Xch in vth vref clk rst_n rreq pdout tacout found cmp pk read armed cal cal_run cal_rst done
+ trim0 trim1 trim2 trim3 trim4 vdd 0 sahel_channel_model

* logic and reader in one Icarus image, trim MSB first
ainputs [clk rst_n cmp pk read found] [clk_d rst_n_d cmp_d pk_d read_d found_d] logic_in
.model logic_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=50p fall_delay=50p
alogic [clk_d rst_n_d cmp_d pk_d read_d found_d]
+ [trim4_d trim3_d trim2_d trim1_d trim0_d cal_d cal_run_d cal_rst_d done_d armed_d rreq_d] logic_rtl
.model logic_rtl d_cosim simulation="ivlng" delay=50p sim_args=["{image}"]
aoutputs [trim0_d trim1_d trim2_d trim3_d trim4_d cal_d cal_run_d cal_rst_d done_d armed_d rreq_d]
+ [trim0 trim1 trim2 trim3 trim4 cal cal_run cal_rst done armed rreq_a] logic_out
.model logic_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=1n t_fall=1n
Rrreq rreq_a rreq 100

* read loads
Cpdout pdout 0 2p
Ctacout tacout 0 0.2p

.tran 20n {{tstop}} 0 50n
.save v(pdout) v(rreq) v(found)

.control
set filetype=binary
run
write spectra.raw v(pdout) v(rreq) v(found)
shell python3 $ROOT/tools/ngspice_cpu.py
.endc
.end
"""


def stimulus(starts, heights):
    """The train as a file source and the stop time, and the table that the source reads.

    A PWL source of 200,000 points costs ngspice minutes, because every
    evaluation searches its points from the start, while XSPICE's file
    source reads its table in order.
    """
    time, value = spectra.train_pwl(starts, heights, PEAKING)
    table = "\n".join(f"{t:.12e} {v:.6e}" for t, v in zip(time, value)) + "\n"
    lines = [
        "* Poisson train (written by tools/spectra.py)",
        "atrain %vd([src base]) train",
        ".model train filesource (file=\"train.txt\" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1",
        "+ timerelative=false amplstep=false)",
        f".param tstop={starts[-1] + 3e-6:.6e}",
    ]
    return "\n".join(lines) + "\n", table


def run_rate(folder, rate, count, seed):
    folder.mkdir(parents=True, exist_ok=True)
    starts, heights, kind = spectra.poisson_train(rate, count, LINES, CONTINUUM, seed, start=FIRST)
    deck_lines, table = stimulus(starts, heights)
    (folder / "stimulus.inc").write_text(deck_lines)
    (folder / "train.txt").write_text(table)
    image = folder / "spectra_top.vvp"
    sources = [ROOT / "benches/spectra_reader.sv"] + [ROOT / "rtl" / name for name in RTL]
    subprocess.run(["iverilog", "-g2012", "-s", "spectra_top", "-o", str(image), *map(str, sources)], check=True)
    deck = DECK.format(image=image)
    (folder / "spectra.sp").write_text("\n".join(expand(deck.splitlines())) + "\n")
    init = ["set num_threads=1", "set ng_nomodcheck", f"osdi '{ROOT / 'build/model/sahel_channel.osdi'}'"]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    print(f"rate {rate:.0f}/s: {count} pulses, {starts[-1] * 1e3:.2f} ms", flush=True)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / "spectra.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "spectra.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env)
    text = (folder / "spectra.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or errors or not (folder / "spectra.raw").exists():
        raise RuntimeError(f"ngspice failed in {folder}: {errors[:1] or done.returncode}")
    return starts, heights, kind, read_raw(folder / "spectra.raw")


def rerun(folder, rate, count, seed):
    starts, heights, kind = spectra.poisson_train(rate, count, LINES, CONTINUUM, seed, start=FIRST)
    return starts, heights, kind, read_raw(folder / "spectra.raw")


def events(vectors, vdd=1.8):
    time = vectors["time"]
    reads = time[1:][(vectors["v(rreq)"][1:] > vdd / 2) & (vectors["v(rreq)"][:-1] <= vdd / 2)]
    found = time[1:][(vectors["v(found)"][1:] > vdd / 2) & (vectors["v(found)"][:-1] <= vdd / 2)]
    held = np.interp(reads + SETTLE, time, vectors["v(pdout)"])
    return reads, found, held


def analyse(rate, starts, heights, kind, vectors, generator):
    reads, found, held = events(vectors)
    matched = spectra.match_reads(reads, found, starts, PEAKING, MATCH_WINDOW)
    piled = spectra.classify(starts, heights, PEAKING, PILE_TOLERANCE, after=PILE_AFTER)
    noisy = held + generator.normal(0.0, NOISE_RMS, held.size)
    kept = matched >= 0
    read_pulses = set(matched[kept])
    result = {
        "rate": rate,
        "sent": len(starts),
        "reads": len(reads),
        "unmatched": int(np.sum(~kept)),
        "lost": len(starts) - len(read_pulses),
        "piled": int(np.sum(piled[matched[kept]])),
        "held": noisy,
        "lines": [],
    }
    for index, (peak, _) in enumerate(LINES):
        chosen = kept.copy()
        chosen[kept] = (kind[matched[kept]] == index) & ~piled[matched[kept]]
        error = noisy[chosen] - peak
        width = spectra.fwhm(error) if chosen.sum() > 1 else float("nan")
        result["lines"].append((peak, int(chosen.sum()), 1e3 * np.mean(error), 1e3 * width))
    return result


def ngspice_cpu(log):
    found = re.findall(r"ngspice CPU time: ([0-9.]+) s", pathlib.Path(log).read_text(errors="replace"))
    if not found:
        raise RuntimeError(f"{log} gives no CPU time")
    return float(found[-1])


def plot(results, target):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 4))
    bins = np.arange(0.29, 0.72, 0.001)
    for result in results:
        axis.hist(result["held"], bins=bins, histtype="step", label=f"{result['rate'] / 1e3:.0f} kcps")
    axis.set_xlabel("held amplitude (V)")
    axis.set_ylabel("events per mV")
    axis.set_yscale("log")
    axis.set_title("Channel model: spectra of Poisson-timed pulses (lines at 0.35, 0.50, 0.65 V)")
    axis.legend()
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


def record(results, cpu, target):
    lines = [
        "# Spectra on the channel model",
        "",
        "This record was written by `make spectra` (tools/spectra.py). The channel is its Verilog-A model "
        "(model/sahel_channel.va, compiled by OpenVAF, with its default parameters, fitted at tt on the schematic) "
        "driven by the calibration and phase-control logic through d_cosim. A reader requests each read ten clock "
        "periods after FOUND and holds the request for five. The pulses are CR-RC2 with 200 ns peaking on a 0.2 V "
        f"baseline, Poisson-timed with seed {SEED}, drawn from lines at 0.35, 0.50 and 0.65 V (shares 25, 15 and 25 %) "
        "and a flat continuum from 0.3 to 0.7 V (35 %). The model is noiseless, so each held value gets a seeded "
        f"Gaussian of {1e6 * NOISE_RMS:.0f} uV rms, the .noise estimate at PDOUT of the read buffer and the hold "
        "capacitor (noise bench at tt, extracted pd_core).",
        "",
        "A pulse is lost when no read holds it, and a read is piled up when its neighbours add more than "
        f"{1e3 * PILE_TOLERANCE:.0f} mV to its pulse at the peak or {1e9 * PILE_AFTER:.0f} ns after it, before FOUND "
        "has opened the hold switch. The resolution of a line is the FWHM of the held values of its "
        "events that are not piled up, as 2.355 sigma.",
        "",
        "| Rate | Pulses | Reads | Reads of no pulse | Lost | Piled-up reads |",
        "|---|---|---|---|---|---|",
    ]
    for result in results:
        lines.append(f"| {result['rate'] / 1e3:.0f} kcps | {result['sent']} | {result['reads']} | "
                     f"{result['unmatched']} | {100 * result['lost'] / result['sent']:.1f} % | "
                     f"{100 * result['piled'] / max(result['reads'], 1):.1f} % |")
    lines += ["", "| Rate | Line | Events | Mean error | FWHM | FWHM of the height |", "|---|---|---|---|---|---|"]
    for result in results:
        for peak, count, mean, width in result["lines"]:
            lines.append(f"| {result['rate'] / 1e3:.0f} kcps | {peak:.2f} V | {count} | {mean:+.2f} mV | "
                         f"{width:.2f} mV | {100 * width / 1e3 / (peak - spectra.BASELINE):.2f} % |")
    lines += ["", f"The three runs took {cpu / 60:.1f} CPU minutes in all, side by side on three cores.", "",
              "![Spectra on the channel model](img/spectrum.png)", ""]
    target.write_text("\n".join(lines))


def main():
    build = ROOT / "build" / "spectra"
    build.mkdir(parents=True, exist_ok=True)
    # run the rates side by side, one ngspice thread each
    # With --analyse the runs already in build/spectra are read again instead.
    if "--analyse" in sys.argv[1:]:
        outputs = [rerun(build / f"rate_{rate:.0f}", rate, count, SEED + index)
                   for index, (rate, count) in enumerate(RATES)]
    else:
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(RATES)) as pool:
            runs = [pool.submit(run_rate, build / f"rate_{rate:.0f}", rate, count, SEED + index)
                    for index, (rate, count) in enumerate(RATES)]
            outputs = [run.result() for run in runs]

    generator = np.random.default_rng(SEED)
    results = []
    for (rate, _), (starts, heights, kind, vectors) in zip(RATES, outputs):
        result = analyse(rate, starts, heights, kind, vectors, generator)
        print(f"rate {rate:.0f}/s: {result['reads']} reads, {result['lost']} lost, {result['piled']} piled up",
              flush=True)
        results.append(result)
    cpu = sum(ngspice_cpu(build / f"rate_{rate:.0f}" / "spectra.log") for rate, _ in RATES)
    plot(results, ROOT / "doc/img/spectrum.png")
    record(results, cpu, ROOT / "doc/spectra.md")
    print(f"wrote doc/spectra.md and doc/img/spectrum.png, {cpu / 60:.1f} CPU minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
