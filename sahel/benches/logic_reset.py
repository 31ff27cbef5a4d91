"""Reset test of the channel logic in Icarus: outputs left unknown after reset."""

import pathlib
import resource
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]
SOURCES = ["benches/logic_reset_tb.sv", "rtl/sahel_logic.sv", "rtl/sahel_cal.sv", "rtl/sahel_ctrl.sv"]
COUNTS = ("unknown_outputs", "wrong_outputs", "checks")


def parse(text):
    """The counts that the testbench prints at its end, each exactly once."""
    found = {}
    for name in COUNTS:
        values = re.findall(rf"(?m)^{name} (\d+)\s*$", text)
        if len(values) != 1:
            raise ValueError(f"the testbench printed {name} {len(values)} times, not once")
        found[name] = int(values[0])
    if found["checks"] == 0:
        raise ValueError("the testbench ran no check")
    # Known but wrong values with nothing unknown would read as a pass
    if found["wrong_outputs"] and not found["unknown_outputs"]:
        raise ValueError(f"{found['wrong_outputs']} outputs took a wrong value after reset")
    return found


def run(command, log):
    """Run a tool, keep its output in the log, and fail on a non-zero exit."""
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise RuntimeError(f"{command[0]} exited with {done.returncode}, see {log}")
    return done.stdout


def figures(run_dir, options):
    run_dir = pathlib.Path(run_dir).resolve()
    image = run_dir / "logic_reset.vvp"

    # Compile the testbench with the logic from rtl/
    print("compiling the reset test", flush=True)
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", str(image), *SOURCES], run_dir / "compile.log")

    # Simulate, then read the counts
    print("simulating the reset test", flush=True)
    text = run(["vvp", "-n", str(image)], run_dir / "logic_reset.log")
    for line in text.splitlines():
        if line.startswith(("unknown:", "wrong:")):
            print(line)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"command CPU time: {usage.ru_utime + usage.ru_stime:.1f} s")
    return parse(text)
