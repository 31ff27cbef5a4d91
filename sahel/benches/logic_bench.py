"""Logic bench: sahel_logic through d_cosim on the channel model.

Run by signoff as a command bench: python3 -m sahel.benches.logic_bench
"""

import dataclasses
import pathlib
import re
import sys

import numpy as np

from sahel import command
from sahel.measure import match_events, true_peak
from sahel.waves import edges, need, read_wrdata, value_at

PERIOD = 100e-9
TRIAL_PERIODS = 16
TRIM_BITS = 5
CAL_CYCLES = 95
VREF = 0.8
TACOUT_LOAD = 0.2e-12
BASELINE = 0.2
PEAKING = 200e-9
RELEASE = 0.325e-6

# Held amplitude of an event against the true peak at the pin. The model
# stands for pd_core, so every event must hold within the specification's
# peak error.
HELD_LIMIT_MV = 4.0

MODEL = command.ROOT / "model" / "sahel_channel.va"
TEMPLATE = command.ROOT / "benches" / "logic_bench.sp"
RECORD = "logic_bench.dat"
VECTORS = ["time", "v(clk)", "v(rst_n)", "v(in)", "v(pdout)", "v(found)", "v(read)", "v(rreq)",
           "v(armed)", "v(cal)", "v(cal_run)", "v(cal_rst)", "v(done)", "v(tacout)"] + \
          [f"v(trim{bit})" for bit in range(TRIM_BITS)]


# Model parameters and the expected search

def model_parameters(path, module, required=()):
    """Default values of the real parameters of one module of a Verilog-A file."""
    text = pathlib.Path(path).read_text()
    match = re.search(rf"^module\s+{module}\b(.*?)^endmodule", text, re.M | re.S)
    if not match:
        raise ValueError(f"module {module} not found in {path}")
    found = re.findall(r"parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)", match.group(1))
    values = {name: float(value) for name, value in found}
    missing = [name for name in required if name not in values]
    if missing:
        raise ValueError(f"module {module} has no parameter {', '.join(missing)}")
    return values


def ramp_at(code, scale, parameters):
    """TACOUT at the end of a trial, from the ramp model's equation, half-LSB cell off."""
    current = scale * (parameters["ramp_fixed"] + parameters["ramp_lsb"] * code)
    return current * TRIAL_PERIODS * PERIOD / (parameters["c_ramp"] + TACOUT_LOAD)


def trip_level(parameters):
    """Ramp level at which the model's comparator turns CMP high."""
    return VREF + parameters.get("cmp_offset", 0.0)


def expected_code(scale, parameters):
    """Largest code whose ramp stays below VREF, or 0 if none does."""
    below = [code for code in range(2 ** TRIM_BITS)
             if ramp_at(code, scale, parameters) < trip_level(parameters)]
    return max(below) if below else 0


def scale_for(code, parameters):
    """Scale that puts VREF half an LSB above the ramp of a code."""
    return VREF / ramp_at(code + 0.5, 1.0, parameters)


# Stimulus of a deck

@dataclasses.dataclass
class Stimulus:
    name: str
    stop: float
    scale: float = 1.0
    pulses: list = dataclasses.field(default_factory=list)
    requests: list = dataclasses.field(default_factory=list)
    resets: list = dataclasses.field(default_factory=list)

    def text(self):
        """Sources of RST_N, the pulses and RREQ, as deck lines."""
        lines = [f"* stimulus of {self.name}"]

        # reset released at RELEASE, then low over each (fall, rise)
        points = ["0 0", f"{RELEASE:.4e} 0", f"{RELEASE + 1e-9:.4e} {{vdd}}"]
        for fall, rise in self.resets:
            points += [f"{fall:.4e} {{vdd}}", f"{fall + 1e-9:.4e} 0", f"{rise:.4e} 0", f"{rise + 1e-9:.4e} {{vdd}}"]
        lines.append("Vrst rst_src 0 pwl(" + " ".join(points) + ")")

        # chain of shaped pulses from the baseline
        if not self.pulses:
            lines.append("Vpulse src base 0")
        previous = "base"
        for index, (start, amplitude) in enumerate(self.pulses):
            node = "src" if index == len(self.pulses) - 1 else f"pulse{index}"
            lines.append(f"Xpulse{index} {node} {previous} crrc2_pulse height={amplitude - BASELINE:.4f} "
                         f"tpk={PEAKING:.3g} t0={start:.4e}")
            previous = node

        # read requests
        points = ["0 0"]
        for rise, fall in self.requests:
            points.append(f"{rise:.4e} 0 {rise + 1e-9:.4e} {{vdd}} {fall:.4e} {{vdd}} {fall + 1e-9:.4e} 0")
        lines.append("Vrreq rreq_src 0 pwl(" + "\n+ ".join(points) + ")")
        return "\n".join(lines) + "\n"


# Reading a record

class Record:
    """Vectors of one deck run, with logic levels read at half supply."""

    def __init__(self, vectors, vdd):
        need(vectors, *VECTORS)
        self.vectors = vectors
        self.vdd = vdd
        self.time = vectors["time"]

    @classmethod
    def read(cls, folder, vdd):
        return cls(read_wrdata(pathlib.Path(folder) / RECORD), vdd)

    def edges(self, name, edge="rise", start=None, stop=None):
        times = edges(self.time, self.vectors[f"v({name})"], self.vdd / 2, edge)
        if start is not None:
            times = times[times > start]
        if stop is not None:
            times = times[times < stop]
        return times

    def level(self, name, when):
        """Logic level of a node at a time, failing on a level between the rails."""
        value = value_at(self.time, self.vectors[f"v({name})"], when)
        if 0.2 * self.vdd < value < 0.8 * self.vdd:
            raise ValueError(f"{name} is at {value:.3f} V at {when * 1e6:.4f} us, not a logic level")
        return int(value > self.vdd / 2)

    def value(self, name, when):
        return value_at(self.time, self.vectors[f"v({name})"], when)

    def code(self, when):
        return sum(self.level(f"trim{bit}", when) << bit for bit in range(TRIM_BITS))

    def stays(self, name, level, start, stop):
        """True when a logic node holds one level over a window, sampled every step."""
        inside = (self.time >= start) & (self.time <= stop)
        values = self.vectors[f"v({name})"][inside]
        if values.size == 0:
            raise ValueError(f"no samples of {name} from {start} to {stop}")
        return bool(np.all(values > self.vdd / 2) if level else np.all(values < self.vdd / 2))


# Checks

def calibration(record, start, stop=None):
    """The search that follows a reset release: trials, DONE and the final code.

    start is a time before the release, stop the end of the window. Every
    trial is one CAL_RUN pulse, its code read in its middle and its ramp
    half a period after CAL_RUN falls.
    """
    releases = record.edges("rst_n", "rise", start, stop)
    if releases.size == 0:
        raise ValueError(f"no reset release after {start * 1e6:.3f} us")
    release = releases[0]
    stop = record.time[-1] if stop is None else stop
    done = record.edges("done", "rise", release, stop)
    result = {"release": release, "done": None, "trials": [], "code": None, "problems": []}
    if done.size == 0:
        result["problems"].append("DONE never rose")
        finish = stop
    else:
        finish = done[0]
        result["done"] = finish
        result["cycles"] = int(np.count_nonzero((record.edges("clk", "rise", release, finish + 1e-9))))
        result["code"] = record.code(min(finish + PERIOD / 2, stop))

    rises = record.edges("cal_run", "rise", release, finish)
    falls = record.edges("cal_run", "fall", release, finish + PERIOD)
    for rise in rises:
        fall = falls[falls > rise]
        if fall.size == 0:
            result["problems"].append(f"CAL_RUN rose at {rise * 1e6:.3f} us and never fell")
            continue
        result["trials"].append({
            "width": fall[0] - rise,
            "code": record.code(0.5 * (rise + fall[0])),
            "ramp": record.value("tacout", fall[0] + PERIOD / 2),
        })
    return result


def check_calibration(result, scale, parameters):
    """Problems of one search against the ramp model and the search rules."""
    problems = list(result["problems"])
    trials = result["trials"]
    if len(trials) != TRIM_BITS:
        problems.append(f"{len(trials)} trials instead of {TRIM_BITS}")
    for index, trial in enumerate(trials):
        if abs(trial["width"] - TRIAL_PERIODS * PERIOD) > 5e-9:
            problems.append(f"trial {index + 1} ran for {trial['width'] * 1e9:.1f} ns")

    # each trial keeps its bit exactly when the ramp that it saw stayed below VREF
    probe = 2 ** (TRIM_BITS - 1)
    code = probe
    for index, trial in enumerate(trials[:TRIM_BITS]):
        if trial["code"] != code:
            problems.append(f"trial {index + 1} ran code {trial['code']}, the search called for {code}")
            break
        if trial["ramp"] >= trip_level(parameters):
            code &= ~probe
        probe >>= 1
        code |= probe
    if result["code"] is not None and not problems and result["code"] != code:
        problems.append(f"final code {result['code']} does not follow the trials ({code})")

    # final code against the model's equation
    expected = expected_code(scale, parameters)
    if result["code"] is not None and result["code"] != expected:
        problems.append(f"code {result['code']}, the model's equation gives {expected}")
    if result["done"] is not None:
        if result["cycles"] > CAL_CYCLES:
            problems.append(f"DONE after {result['cycles']} cycles")
    return problems, expected


def ramp_deviation_mv(result, scale, parameters):
    """Worst difference of the trial ramps from the model's equation."""
    if not result["trials"]:
        return float("nan")
    deviations = [trial["ramp"] - ramp_at(trial["code"], scale, parameters) for trial in result["trials"]]
    return 1e3 * max(deviations, key=abs)


def after_calibration(record, result, stop):
    """Problems of the logic's outputs from DONE to the end of the window."""
    if result["done"] is None:
        return []
    start = result["done"] + 5e-9
    problems = []
    for name, level in (("done", 1), ("cal", 0), ("cal_run", 0), ("cal_rst", 0)):
        if not record.stays(name, level, start, stop):
            problems.append(f"{name.upper()} left {'high' if level else 'low'} after DONE")
    if result["code"] is not None and record.code(stop) != result["code"]:
        problems.append("the trim code moved after DONE")
    return problems


def events(record, pulses, after):
    """Every pulse of a record, whether FOUND caught it and what was read.

    An event belongs to a pulse when FOUND rises from 60 ns before to 150 ns
    after its true peak at the pin. It is read when READ rises while its
    FOUND is high, and the held value is taken 150 ns later, or 5 ns before
    READ falls if the read is shorter. Rises of FOUND before after are left
    out.
    """
    peaks = []
    for start, _ in pulses:
        peaks.append(true_peak(record.time, record.vectors["v(in)"], start=start, stop=start + 0.5e-6))
    found_rises = record.edges("found", "rise", after)
    found_falls = record.edges("found", "fall", after)
    read_rises = record.edges("read", "rise", after)
    read_falls = record.edges("read", "fall", after)
    pairs, _, _ = match_events(found_rises, [peak for peak, _ in peaks])
    matched = {index: rise for index, rise in pairs}
    false_events = [rise for rise in found_rises if rise not in matched.values()]

    results = []
    for index, (peak_time, peak) in enumerate(peaks):
        event = {"peak_time": peak_time, "peak": peak, "found": matched.get(index), "read": None, "error_mv": None}
        if event["found"] is not None:
            clear = found_falls[found_falls > event["found"]]
            clear = clear[0] if clear.size else record.time[-1]
            reads = read_rises[(read_rises > event["found"]) & (read_rises < clear)]
            if reads.size:
                ends = read_falls[read_falls > reads[0]]
                taken = reads[0] + 150e-9
                if ends.size and ends[0] - 5e-9 < taken:
                    taken = ends[0] - 5e-9
                event["read"] = reads[0]
                event["error_mv"] = 1e3 * (record.value("pdout", taken) - peak)
        results.append(event)
    return results, false_events


def event_problems(found_events, indices, label="pulse"):
    """Problems of the events that must be found, read and held."""
    problems = []
    for index in indices:
        event = found_events[index]
        name = f"{label} {index} (peak {event['peak_time'] * 1e6:.3f} us)"
        if event["found"] is None:
            problems.append(f"{name} lost")
        elif event["read"] is None:
            problems.append(f"{name} left unread")
        elif abs(event["error_mv"]) > HELD_LIMIT_MV:
            problems.append(f"{name} held {event['error_mv']:+.2f} mV off")
    return problems


def false_in(false_events, start, stop):
    return [rise for rise in false_events if start <= rise < stop]


def describe_false(times):
    """A problem line for false events, or none."""
    if not times:
        return []
    return ["false FOUND at " + ", ".join(f"{rise * 1e6:.4f} us" for rise in times)]


@dataclasses.dataclass
class Outcome:
    name: str
    problems: list
    detail: str

    @property
    def passed(self):
        return not self.problems

    def line(self):
        verdict = "pass" if self.passed else "FAIL"
        text = f"case {self.name}: {verdict}, {self.detail}"
        if self.problems:
            text += "; " + "; ".join(self.problems)
        return text


# Calibration at untrimmed slopes across the trim range and outside it

def calibration_cases(parameters):
    """Decks of the search alone. Codes 21 and 10 set every bit both ways."""
    cases = [
        ("cal_below_range", 0.95 * VREF / ramp_at(31, 1.0, parameters)),
        ("cal_code_21", scale_for(21, parameters)),
        ("cal_code_10", scale_for(10, parameters)),
        ("cal_above_range", 1.05 * VREF / ramp_at(0, 1.0, parameters)),
    ]
    return [Stimulus(name, stop=10.2e-6, scale=scale) for name, scale in cases]


def judge_search(name, record, result, scale, parameters, stop):
    problems, expected = check_calibration(result, scale, parameters)
    problems += after_calibration(record, result, stop)
    deviation = ramp_deviation_mv(result, scale, parameters)
    step = 1e3 * (ramp_at(1, scale, parameters) - ramp_at(0, scale, parameters))
    detail = (f"scale {scale:.4f}, code {result['code']} (equation {expected}), "
              f"DONE after {result.get('cycles')} cycles, trial ramps {deviation:+.2f} mV "
              f"({deviation / step:+.2f} LSB) from the equation")
    return Outcome(name, problems, detail)


def judge_calibration(stimulus, record, parameters):
    result = calibration(record, 0.0)
    return judge_search(stimulus.name, record, result, stimulus.scale, parameters, record.time[-1])


# Channel sequence at the nominal slope
# A pulse arrives during calibration. Pulse A gets a request 50 ns before
# its peak and is read later, B gets a 60 ns request with no rising clock
# edge inside it, and C shows that the channel came back. RST_N falls while
# C is read, the search runs again, D is read after it, and a last request
# comes with no pulse.
IN_CAL = 4.0e-6
PULSE_A = 10.0e-6
PULSE_B = 12.0e-6
PULSE_C = 13.4e-6
RESET_FALL = 14.125e-6
RESET_RISE = 14.525e-6
PULSE_D = 24.3e-6
NO_PULSE_READ = 26.125e-6


def sequence_stimulus():
    peak = PEAKING
    return Stimulus(
        "sequence", stop=NO_PULSE_READ + 2.5e-6,
        pulses=[(IN_CAL, 0.7), (PULSE_A, 0.7), (PULSE_B, 0.5), (PULSE_C, 0.3), (PULSE_D, 0.7)],
        requests=[(PULSE_A + peak - 50e-9, PULSE_A + peak + 250e-9),
                  (PULSE_A + 825e-9, PULSE_A + 1225e-9),
                  (PULSE_B + 525e-9, PULSE_B + 585e-9),
                  (PULSE_C + 525e-9, RESET_FALL + 200e-9),
                  (PULSE_D + 525e-9, PULSE_D + 925e-9),
                  (NO_PULSE_READ, NO_PULSE_READ + 400e-9)],
        resets=[(RESET_FALL, RESET_RISE)])


def judge_sequence(record, parameters):
    found_events, false_events = events(record, sequence_stimulus().pulses, RELEASE)
    first = calibration(record, 0.0, RESET_FALL)
    second = calibration(record, RESET_FALL)
    end = record.time[-1]
    outcomes = []

    # pulse during calibration, against the search after the reset
    problems = list(first["problems"])
    done = first["done"] if first["done"] is not None else PULSE_A
    if first["done"] is not None and first["cycles"] > CAL_CYCLES:
        problems.append(f"DONE after {first['cycles']} cycles")
    if found_events[0]["found"] is not None:
        problems.append("the pulse during calibration was taken as an event")
    if record.edges("armed", "rise", 0.0, done).size:
        problems.append("ARMED rose during calibration")
    codes = [trial["code"] for trial in first["trials"]]
    again = [trial["code"] for trial in second["trials"]]
    if codes != again or first["code"] != second["code"]:
        problems.append(f"search {codes} to {first['code']}, without the pulse {again} to {second['code']}")
    problems += event_problems(found_events, [1])
    problems += describe_false(false_in(false_events, RELEASE, PULSE_A))
    outcomes.append(Outcome("cal_during_pulse", problems,
                            f"code {first['code']}, next pulse held {format_error(found_events[1])}"))

    # request 50 ns before a 0.7 V peak
    problems = event_problems(found_events, [1])
    early = record.edges("read", "rise", PULSE_A, PULSE_A + PEAKING + 300e-9)
    if early.size:
        problems.append(f"READ took the request made before the peak at {early[0] * 1e6:.4f} us")
    problems += describe_false(false_in(false_events, PULSE_A, PULSE_B))
    outcomes.append(Outcome("early_read", problems, f"held {format_error(found_events[1])}"))

    # request shorter than a clock period, then a pulse after it
    problems = event_problems(found_events, [2, 3])
    if not record.edges("armed", "fall", PULSE_B + 585e-9, PULSE_C).size:
        problems.append("the channel did not leave hold after the short read")
    problems += describe_false(false_in(false_events, PULSE_B, RESET_FALL))
    outcomes.append(Outcome("short_read", problems,
                            f"held {format_error(found_events[2])}, next pulse {format_error(found_events[3])}"))

    # RST_N falling during a read
    problems = []
    if not record.level("read", RESET_FALL - 5e-9):
        problems.append("READ was not high when RST_N fell")
    for name, level in (("armed", 0), ("found", 0), ("read", 0), ("cal", 1), ("done", 0)):
        if not record.stays(name, level, RESET_FALL + 10e-9, RESET_RISE):
            problems.append(f"{name.upper()} not {'high' if level else 'low'} in reset")
    problems += second["problems"]
    if second["done"] is not None and second["cycles"] > CAL_CYCLES:
        problems.append(f"second DONE after {second['cycles']} cycles")
    if len(second["trials"]) != TRIM_BITS:
        problems.append(f"{len(second['trials'])} trials in the second search")
    problems += event_problems(found_events, [4])
    problems += describe_false(false_in(false_events, RESET_FALL, NO_PULSE_READ))
    outcomes.append(Outcome("reset_in_read", problems,
                            f"second DONE after {second.get('cycles')} cycles, "
                            f"next pulse held {format_error(found_events[4])}"))

    # search at the nominal slope, from the second calibration
    outcomes.append(judge_search("cal_nominal", record, second, 1.0, parameters, PULSE_D))

    # read with no pulse
    problems = []
    rearm = PULSE_D + 1.5e-6
    if not record.stays("found", 0, rearm, end):
        problems.append("FOUND rose with no pulse")
    if not record.stays("read", 0, rearm, end):
        problems.append("READ rose with no pulse")
    if not record.stays("armed", 1, rearm + 0.1e-6, end):
        problems.append("the channel left arm")
    problems += describe_false(false_in(false_events, NO_PULSE_READ, end + 1))
    outcomes.append(Outcome("read_no_pulse", problems,
                            f"FOUND low for {1e6 * (end - NO_PULSE_READ):.2f} us from the request"))
    return outcomes


def format_error(event):
    return "lost" if event["error_mv"] is None else f"{event['error_mv']:+.2f} mV"


# Re-arming: a primer read out, then a test pulse at one of ten offsets
# from the end of that read, 10 ns apart, so that the pulses meet every
# phase of the clock round the edge that re-arms the channel.
REARM_FIRST = 10.0e-6
REARM_CYCLE = 2.8e-6
REARM_OFFSETS = [475e-9 + 10e-9 * step for step in range(10)]


def rearm_stimulus():
    pulses, requests = [], []
    for cycle, offset in enumerate(REARM_OFFSETS):
        start = REARM_FIRST + cycle * REARM_CYCLE
        read_end = start + 725e-9
        pulses += [(start, 0.3), (read_end + offset, 0.7)]
        requests += [(start + 325e-9, read_end), (start + 1625e-9, start + 2025e-9)]
    stop = REARM_FIRST + len(REARM_OFFSETS) * REARM_CYCLE - 0.3e-6
    return Stimulus("rearm", stop=stop, pulses=pulses, requests=requests)


def judge_rearm(record):
    found_events, false_events = events(record, rearm_stimulus().pulses, RELEASE)
    problems = event_problems(found_events, range(0, len(found_events), 2), "primer")
    kept = []
    for index in range(1, len(found_events), 2):
        event = found_events[index]
        if event["found"] is None:
            continue
        if event["read"] is None:
            problems.append(f"test pulse {index // 2} found but left unread")
            continue
        kept.append(event["error_mv"])
        if abs(event["error_mv"]) > HELD_LIMIT_MV:
            problems.append(f"test pulse {index // 2} held {event['error_mv']:+.2f} mV off")
    problems += describe_false(false_events)
    primers = [event["error_mv"] for event in found_events[::2] if event["error_mv"] is not None]
    worst = max(kept, key=abs) if kept else float("nan")
    detail = (f"{len(kept)} of {len(REARM_OFFSETS)} test pulses kept, worst {worst:+.2f} mV, "
              f"primers {min(primers, default=float('nan')):+.2f} to "
              f"{max(primers, default=float('nan')):+.2f} mV, {len(false_events)} false")
    return [Outcome("rearm", problems, detail)]


# Runs

def run_deck(env, includes, stimulus):
    folder = env["dir"] / stimulus.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.inc").write_text(stimulus.text())
    params = {"scale": f"{stimulus.scale:.6f}", "tstop": f"{stimulus.stop:.4e}"}
    log = command.run_ngspice(command.deck(TEMPLATE, params, includes, folder), folder)
    return Record.read(folder, env["vdd"]), command.ngspice_cpu(log)


def main():
    env = command.environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    kit = env["dir"] / "kit_cells.spice"
    kit.write_text(command.kit_cells(command.cells_used([command.ROOT / "benches" / "logic.inc"])))
    includes = [env["header"], env["netlist"], kit]
    parameters = model_parameters(MODEL, "sahel_ramp_model", ("ramp_fixed", "ramp_lsb", "c_ramp"))
    outcomes = []

    def report(new, cpu):
        for outcome in new:
            print(f"{outcome.line()} ({cpu})", flush=True)
        outcomes.extend(new)

    # search alone at each untrimmed slope
    for stimulus in calibration_cases(parameters):
        record, cpu = run_deck(env, includes, stimulus)
        report([judge_calibration(stimulus, record, parameters)], cpu)

    # channel sequences at the nominal slope
    record, cpu = run_deck(env, includes, sequence_stimulus())
    report(judge_sequence(record, parameters), cpu)
    record, cpu = run_deck(env, includes, rearm_stimulus())
    report(judge_rearm(record), cpu)

    print(f"failures = {sum(not outcome.passed for outcome in outcomes)}")
    print(f"cases = {len(outcomes)}")
    print(f"command CPU time: {command.children_cpu():.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as error:
        print(f"logic bench stopped: {error}", file=sys.stderr)
        sys.exit(1)
