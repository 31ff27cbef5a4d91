"""Decks and runs of the command benches, which simulate through signoff's netlists."""

import os
import pathlib
import re
import resource
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open"
                   r"|undefined parameter|too (few|many) parameters|no such vector|could not find"
                   r"|doAnalyses: .*failed", re.I | re.M)
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def environment():
    """Header, netlist, run folder and supply that signoff gives a command."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SPICE_USERINIT_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"not run by signoff: {', '.join(missing)} unset")
    header, netlist = pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise RuntimeError(f"{path} is missing")
    return {
        "header": header,
        "netlist": netlist,
        "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
    }


def kit_cells(names, library=None):
    """Subcircuits of the named kit standard cells, as SPICE text."""
    if library is None:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise RuntimeError("PDK_ROOT is unset")
        library = pathlib.Path(pdk) / KIT_CELLS
    text = pathlib.Path(library).read_text()
    blocks = []
    for name in names:
        match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise RuntimeError(f"kit cell {name} not found in {library}")
        blocks.append(match.group(0))
    return "\n".join(blocks) + "\n"


def cells_used(paths):
    """Kit standard cells instantiated in the given SPICE files."""
    found = set()
    for path in paths:
        found.update(re.findall(r"\b(sky130_fd_sc_hd__\w+)", pathlib.Path(path).read_text()))
    return sorted(found)


def expand(lines, folder=None):
    """Lines with the project's own includes copied in and $ROOT set.

    ngspice lowers the case of a path in d_cosim's sim_args, so with a run
    folder each logic image is linked there and named by its link.
    """
    out = []
    for line in lines:
        match = re.match(r"\.include\s+\$ROOT/(\S+)", line, re.I)
        if match:
            out += expand((ROOT / match.group(1)).read_text().splitlines(), folder)
            continue
        line = line.replace("$ROOT", str(ROOT))
        if folder is not None:
            line = re.sub(r'sim_args=\["(/[^"]+)"\]', lambda image: link_image(image[1], folder), line)
        out.append(line)
    return out


def link_image(path, folder):
    image = pathlib.Path(path)
    if not image.is_file():
        raise RuntimeError(f"missing logic image {image}: run make build")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    place = folder / image.name
    place.unlink(missing_ok=True)
    place.symlink_to(image)
    return f'sim_args=["./{image.name}"]'


def deck(template, params, includes, folder=None):
    """A bench deck with its parameters set and signoff's header and cells included.

    The title stays first, the includes follow it, and each .param line of
    the template that names a set parameter takes the new value. Files that
    the template includes from the project are copied in, with $ROOT set,
    as signoff does for its own decks.
    """
    lines = pathlib.Path(template).read_text().splitlines()
    if not lines:
        raise RuntimeError(f"{template} is empty")
    body = []
    for line in expand(lines[1:], folder):
        if line.startswith(".param"):
            for name, value in params.items():
                line = re.sub(rf"\b{name}=[^ ]+", f"{name}={value}", line)
        body.append(line)
    head = [lines[0]] + [f".include {path}" for path in includes]
    return "\n".join(head + body) + "\n"


def run_ngspice(deck_text, folder, name="deck"):
    """Run one deck in its own folder and return its log.

    ngspice takes signoff's start-up file (one thread, the kit's compatibility
    mode) through SPICE_USERINIT_DIR. A non-zero exit or an error line in the
    log fails the run.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit {result.returncode}"
        raise RuntimeError(f"ngspice failed in {folder}: {detail}")
    return log


def children_cpu():
    """CPU seconds used so far by the processes that this one has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ngspice_cpu(log):
    """The CPU line that a deck printed through tools/ngspice_cpu.py."""
    found = re.findall(r"ngspice CPU time: [0-9.]+ s", log)
    if not found:
        raise RuntimeError("the run printed no CPU time")
    return found[-1]
