"""Model bench: fit the channel model to its blocks, then compare it on one pulse."""

import pathlib
import re
import sys

import numpy as np

from sahel import command, model_fit
from sahel.measure import NOMINAL_SLOPE, first_logic_edge, kick_window, ramp_slope, true_peak
from sahel.waves import edges, need, read_wrdata, value_at

ROOT = pathlib.Path(__file__).resolve().parents[2]

# Rising stretches of the drive deck: IN at three levels of H, then H under IN
DRIVE_WINDOWS = ((1.2e-6, 9e-6), (11.2e-6, 19e-6), (21.2e-6, 29e-6), (31.2e-6, 39e-6))

# Ramp capacitor and the bench's load on TACOUT
RAMP_CAPACITANCE = 2.2e-12

# Replica currents and scales of the op-amp's transconductance tried in the
# model, against the transistors' trip times and charge after the peak
REPLICA_CURRENTS = np.geomspace(5e-9, 1e-6, 9)
SCALES = np.array([0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.15, 1.3, 1.5])

# The fit pulses start earlier than the peak deck's, to save time in reset
FIT_START = 0.7e-6
FIT_AMPLITUDES = (0.3, 0.7)
CHECK_AMPLITUDE = 0.5

SETTLE = 4e-7
CONTROLS = ("rst", "samp", "arm", "wr", "hold", "rd")

class Bench:
    """One run of the model bench in its own folder, at one corner."""

    def __init__(self, run_dir, header, netlist, vdd):
        self.run_dir = pathlib.Path(run_dir)
        self.header = pathlib.Path(header)
        self.netlist = pathlib.Path(netlist)
        self.vdd = vdd
        self.cpu = 0.0

    # deck text

    def deck(self, bench_file, edit=None):
        lines = (ROOT / "benches" / bench_file).read_text().split("\n")
        body = "\n".join(command.expand(lines[1:], self.run_dir))
        if edit:
            body = edit(body)
        return f'{lines[0]}\n.include "{self.header}"\n.include "{self.netlist}"\n{body}'

    # runs

    def simulate(self, name, text):
        print(f"simulating {name}", flush=True)
        output = command.run_ngspice(text, self.run_dir, name)
        self.cpu += float(re.search(r"[0-9.]+", command.ngspice_cpu(output))[0])
        return output

    def records(self, name):
        return read_wrdata(self.run_dir / f"{name}.dat")


# Transistor decks

def drive_fit(bench):
    """M1, charging path and op-amp parameters from the drive sweep, and the hold capacitance."""
    output = bench.simulate("model_drive", bench.deck("model_drive.sp"))
    vectors = bench.records("model_drive")
    time, pin, hold, outa, current = need(vectors, "time", "v(in)", "h", "v(outa)", "m1")
    keep = np.zeros(time.shape, dtype=bool)
    for start, stop in DRIVE_WINDOWS:
        keep |= (time > start) & (time < stop)
    if np.count_nonzero(keep) < 50:
        raise ValueError("the drive record does not cover its sweep windows")
    pin, hold, outa, current = pin[keep], hold[keep], outa[keep], current[keep]
    parameters = model_fit.fit_charging(bench.vdd - outa, bench.vdd - hold, current)

    # the op-amp sinks MD's current, which follows M1's whatever the path passes
    values = list(parameters.values())
    device = model_fit.m1_current(bench.vdd - outa, *values[:4])
    free = model_fit.path_limit(bench.vdd - hold, *values[4:]) > 3 * device
    parameters |= model_fit.fit_opamp(pin[free] - hold[free], device[free], outa[free], bench.vdd)
    parameters["c_hold"] = printed(output, "ch")
    if not 1e-12 < parameters["c_hold"] < 4e-12:
        raise ValueError(f"hold capacitance of {parameters['c_hold']:.3g} F is not near 2 pF")
    return parameters


def hold_fit(bench):
    """Net current drawn from H in hold, at the top of the input range."""
    output = bench.simulate("model_hold", bench.deck("model_hold.sp"))
    # the source supplies what H loses, so the leakage out of H is its negative
    return {"hold_leak": -printed(output, "leak")}


def ramp_fit(bench):
    bench.simulate("model_ramp", bench.deck("model_ramp.sp"))
    time, tacout, run = need(bench.records("model_ramp"), "time", "v(tacout)", "v(run)")
    starts = edges(time, run, bench.vdd / 2, "rise")
    stops = edges(time, run, bench.vdd / 2, "fall")
    if starts.size != 3 or stops.size != 3:
        raise ValueError(f"the ramp record has {starts.size} ramps, not 3")
    slopes = {name: ramp_slope(time, tacout, start, stop)
              for name, start, stop in zip(("code31", "code0", "half"), starts, stops)}
    return model_fit.fit_ramp(slopes, RAMP_CAPACITANCE)


def pulse_deck(bench, amplitude, model=None, start=None):
    """The peak deck at one amplitude, on transistors or with the model in place."""
    probes = ["v(in)", "v(pdout)", "v(pk)", "v(rreq)", "v(wr)", *(f"v({name})" for name in CONTROLS)]
    probes += ["v(npd#h)"] if model else ["v(outa)", "v(xpd.h)"]

    def edit(body):
        body, count = re.subn(r"(?m)^\.param amp=\S+", f".param amp={amplitude}", body)
        if start is not None:
            body, more = re.subn(r"(?m)^\.param t0=\S+", f".param t0={start}", body)
            count += more
        if model:
            body, more = re.subn(r"(?m)^Xpd in vth ib_pd rst samp arm wr hold rd outa outa pdout vdd 0 pd_core$",
                                 f"Npd in vth rst samp arm wr hold rd pdout pk vdd 0 peak_fitted\n{model}", body)
            count += more
            body = re.sub(r"(?m)^(Xpk|Xbias|XMload_\w+) .*\n", "", body)
        body, saves = re.subn(r"(?m)^\.save .*", ".save " + " ".join(probes), body)
        body, writes = re.subn(r"(?m)^wrdata \S+ .*", "wrdata pulse.dat " + " ".join(probes), body)
        expected = 1 + (start is not None) + bool(model)
        if count != expected or saves != 1 or writes != 1:
            raise ValueError("the peak deck no longer has the lines that the model bench edits")
        return body

    return bench.deck("peak.sp", edit)


def pulse(bench, name, amplitude, model=None, start=None):
    bench.simulate(name, pulse_deck(bench, amplitude, model, start).replace("pulse.dat", f"{name}.dat"))
    vectors = bench.records(name)
    if model:
        vectors["v(xpd.h)"] = vectors.pop("v(npd#h)")
    return vectors


# Measurements on one pulse record

def pulse_figures(vectors, vdd, pk="v(pk)", pdout="v(pdout)", open_ended=False):
    """Peak error, PK trip time minus the true peak, and the true peak.

    With open_ended, a PK that never falls counts as a trip long before the
    peak and one that never rises again as a trip at the end of the record.
    """
    time, pin, read, write = need(vectors, "time", "v(in)", "v(rreq)", "v(wr)")
    level_pk, level_pdout = need(vectors, pk, pdout)
    read_start = first_logic_edge(time, read, vdd, "rise")
    kick = kick_window(time, write, vdd)
    peak_time, peak_value = true_peak(time, pin, stop=read_start, exclude=kick)
    try:
        pk_fall = first_logic_edge(time, level_pk, vdd, "fall", after=peak_time - 3e-7)
    except ValueError:
        if not open_ended:
            raise
        trip = peak_time - 1e-6
    else:
        try:
            trip = first_logic_edge(time, level_pk, vdd, "rise", after=pk_fall)
        except ValueError:
            if not open_ended:
                raise
            trip = float(time[-1])
    held = value_at(time, level_pdout, read_start + SETTLE)
    return {"error": held - peak_value, "trip": trip - peak_time, "peak": peak_value, "trip_time": trip}


def pwl(time, level, step=1e-4):
    """A PWL source that follows a recorded logic signal, with its flat stretches dropped."""
    change = np.abs(np.diff(level)) > step
    keep = np.zeros(level.shape, dtype=bool)
    keep[[0, -1]] = True
    keep[:-1] |= change
    keep[1:] |= change
    return " ".join(f"{t:.6e} {v:.5f}" for t, v in zip(time[keep], level[keep]))


def replay_deck(vectors, amplitude, parameters, start, vdd):
    """The model alone on the fit pulse, with the transistors' switch controls replayed.

    Every instance has its own replica current and scale of the op-amp's
    transconductance, so one run gives the trip time and the charge after
    the peak against both. The shift is left at zero, so that the error left
    at each amplitude is the shift to fit. The controls
    change only once PK has tripped, so each instance's trip is the one it
    would make in the loop.
    """
    time = vectors["time"]
    lines = [
        "Model replay: fitted model on the fit pulse, switch controls from the transistors",
        f'.include "{ROOT / "benches" / "crrc2_pulse.inc"}"',
        f".param vdd={vdd} amp={amplitude} tpk=200n t0={start}",
        "Vdd vdd 0 {vdd}",
        "Vth vth_src 0 0.25", "Rth vth_src vth 1k", "Cth vth 0 1p",
        "Vbase base 0 0.2", "Xpulse src base crrc2_pulse height={amp-0.2} tpk={tpk} t0={t0}", "Rsrc src in 1k",
        f"Vrreq rreq 0 pwl({pwl(time, vectors['v(rreq)'])})",
        f"Vwrite wr 0 pwl({pwl(time, vectors['v(wr)'])})",
    ]
    lines += [f"V{name} {name} 0 pwl({pwl(time, vectors[f'v({name})'])})" for name in CONTROLS if name != "wr"]
    probes = ["v(in)", "v(rreq)", "v(wr)"]
    for row, scale in enumerate(SCALES):
        for column, current in enumerate(REPLICA_CURRENTS):
            tag = f"{row}_{column}"
            lines.append(f"Nm{tag} in vth rst samp arm wr hold rd pdout{tag} pk{tag} vdd 0 replica{tag}")
            lines.append(model_fit.model_card(f"replica{tag}", "sahel_peak_model", parameters | {
                "oa_gm": scale * parameters["oa_gm"], "pk_irep": current, "shift_0": 0.0, "shift_1": 0.0}))
            lines.append(f"Cpdout{tag} pdout{tag} 0 2p")
            lines.append(f"Cpk{tag} pk{tag} 0 10f")
            probes += [f"v(pk{tag})"]
        probes += [f"v(pdout{row}_0)", f"v(nm{row}_0#h)"]
    stop = float(time[-1])
    lines += [
        f".tran 0.5n {stop:.6e} 0 1n",
        ".save " + " ".join(probe[2:-1] if "#" in probe else probe for probe in probes),
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        "wrdata replay.dat " + " ".join(probes),
        f"shell python3 {ROOT / 'tools' / 'ngspice_cpu.py'}",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def rise_after_peak(vectors, hold, vdd, peak):
    """Rise of H from the true peak to 1 ns before SAMP falls."""
    time = vectors["time"]
    opening = first_logic_edge(time, vectors["v(samp)"], vdd, "fall", after=peak[0] - 3e-7)
    return value_at(time, hold, opening - 1e-9) - value_at(time, hold, peak[0])


def printed(output, name):
    """A value that the deck printed as 'name = value'."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", output)
    if len(found) != 1:
        raise ValueError(f"the deck printed {name} {len(found)} times")
    return float(found[0])


# The whole bench

def fit(bench):
    """Every parameter of the model at this corner."""
    print("fitting the charging conductance and the op-amp", flush=True)
    peak = drive_fit(bench)
    print("fitting the hold leakage", flush=True)
    peak |= hold_fit(bench)
    print("fitting the ramp", flush=True)
    ramp = ramp_fit(bench)

    # transconductance, trip time and phase shift from the fit pulses
    records = []
    for amplitude in FIT_AMPLITUDES:
        name = f"model_fit_{round(amplitude * 10):02d}"
        print(f"replaying the {amplitude} V fit pulse in the model", flush=True)
        vectors = pulse(bench, name, amplitude, start=FIT_START)
        transistors = pulse_figures(vectors, bench.vdd)
        replay_name = f"{name}_replay"
        bench.simulate(replay_name, replay_deck(vectors, amplitude, peak, FIT_START, bench.vdd)
                       .replace("replay.dat", f"{replay_name}.dat"))
        replay = bench.records(replay_name)
        for key in CONTROLS:
            replay[f"v({key})"] = np.interp(replay["time"], vectors["time"], vectors[f"v({key})"])
        peak_at = (transistors["trip_time"] - transistors["trip"], transistors["peak"])
        records.append((amplitude, vectors, transistors, replay, peak_at))

    print("fitting the transconductance, the replica current and the shift", flush=True)
    model_rise = [[rise_after_peak(replay, replay[f"v(nm{row}_0#h)"], bench.vdd, peak_at)
                   for row in range(len(SCALES))] for _, _, _, replay, peak_at in records]
    transistor_rise = [rise_after_peak(vectors, vectors["v(xpd.h)"], bench.vdd, peak_at)
                       for _, vectors, _, _, peak_at in records]
    scale, _ = model_fit.fit_scale(SCALES, model_rise, transistor_rise)
    peak["oa_gm"] *= scale
    row = int(np.argmin(np.abs(SCALES - scale)))

    trips = {current: [] for current in REPLICA_CURRENTS}
    levels, residuals = [], []
    for _, _, transistors, replay, _ in records:
        for column, current in enumerate(REPLICA_CURRENTS):
            figures = pulse_figures(replay, bench.vdd, pk=f"v(pk{row}_{column})", pdout=f"v(pdout{row}_0)",
                                    open_ended=True)
            trips[current].append(figures["trip_time"] - transistors["trip_time"])
        errors = [pulse_figures(replay, bench.vdd, pk=f"v(pk{index}_0)", pdout=f"v(pdout{index}_0)",
                                open_ended=True)["error"] for index in range(len(SCALES))]
        levels.append(transistors["peak"])
        residuals.append(transistors["error"] - float(np.interp(scale, SCALES, errors)))
    peak["pk_irep"] = model_fit.fit_trip(trips, REPLICA_CURRENTS)
    peak |= model_fit.fit_shift(levels, residuals)
    return peak, ramp


def compare(bench, peak):
    """Model and transistors on the peak deck's 0.5 V pulse."""
    print(f"comparing model and transistors at {CHECK_AMPLITUDE} V", flush=True)
    card = model_fit.model_card("peak_fitted", "sahel_peak_model", peak)
    transistors = pulse_figures(pulse(bench, "model_check_transistors", CHECK_AMPLITUDE), bench.vdd)
    model = pulse_figures(pulse(bench, "model_check_model", CHECK_AMPLITUDE, model=card), bench.vdd)
    return transistors, model


def main():
    env = command.environment()
    bench = Bench(env["dir"], env["header"], env["netlist"], env["vdd"])
    peak, ramp = fit(bench)
    transistors, model = compare(bench, peak)

    for name, value in (peak | ramp).items():
        print(f"{name} = {value:.6g}")
    print(f"hold_leak_pa = {1e12 * peak['hold_leak']:.6g}")
    print(f"ramp_lsb_pct = {100 * ramp['ramp_lsb'] / RAMP_CAPACITANCE / NOMINAL_SLOPE:.6g}")
    print(f"transistor_error_mv = {1e3 * transistors['error']:.6g}")
    print(f"model_error_mv = {1e3 * model['error']:.6g}")
    print(f"trip_delta_ns = {1e9 * (model['trip'] - transistors['trip']):.6g}")
    print(f"peak_delta_mv = {1e3 * (model['error'] - transistors['error']):.6g}")
    print(f"ngspice_cpu_s = {bench.cpu:.1f}")
    print(f"command CPU time: {command.children_cpu():.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
