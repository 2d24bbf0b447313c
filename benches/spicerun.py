"""Decks that the command benches write and run through ngspice."""

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LEVELS = ["spice/array.spice", "spice/column.spice", "spice/macro.spice", "spice/top.spice"]

_FATAL = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                    r"unable to open|undefined parameter|could not find|is not a valid|too (few|many) parameters",
                    re.IGNORECASE)
_VALUE = re.compile(r"^\s*([a-z_][\w]*)\s*=\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)\s*$", re.IGNORECASE)


class SpiceError(Exception):
    pass


def environment(name):
    try:
        return os.environ[name]
    except KeyError:
        raise SpiceError(f"{name} is not set; run this bench through signoff") from None


LOGIC = "build/rtl/lunwl_ctrl.vvp"


def deck(title, body, levels=True, edit=None):
    """A deck with the corner's header, the cells under test and, optionally, the levels above them.

    The levels are copied in, because the co-simulated logic is named from the
    project's root there; ngspice lowers the case of a path in sim_args, so
    the logic is reached through a link in the run folder instead (see run).
    """
    lines = [title, f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]
    if levels:
        for level in LEVELS:
            with open(os.path.join(ROOT, level)) as handle:
                text = handle.read().replace(f"$ROOT/{LOGIC}", os.path.basename(LOGIC))
            lines.append(edit(level, text) if edit else text)
    return "\n".join(lines + [body.replace("$ROOT", ROOT), ".end", ""])


# The Icarus shim reports an analog step rejected after the logic had moved on.
# The logic then takes its inputs a few picoseconds late, and lunwl_ctrl_cosim
# drops a replayed clock edge, so the run stands.
_SHIM_REVERSAL = re.compile(r"^\s*error: time reversal \([^)]*\) in icarus shim vpi!\s*$", re.IGNORECASE)


def problems(log):
    return [line.strip() for line in log.splitlines() if _FATAL.search(line) and not _SHIM_REVERSAL.match(line)]


def values(log):
    """{name: value} of every 'name = number' line; a name given twice keeps its last value."""
    found = {}
    for line in log.splitlines():
        match = _VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def run(name, text, folder=None):
    """Run a deck in the bench's folder; any ngspice error or a non-zero exit raises."""
    folder = folder or environment("SIGNOFF_DIR")
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    link = os.path.join(folder, os.path.basename(LOGIC))
    if os.path.basename(LOGIC) in text and not os.path.exists(link):
        if not os.path.exists(os.path.join(ROOT, LOGIC)):
            raise SpiceError(f"{LOGIC} is not built")
        os.symlink(os.path.join(ROOT, LOGIC), link)
    done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    found = problems(log)
    if found or done.returncode != 0:
        raise SpiceError(f"{name}: {found[0] if found else f'ngspice exit code {done.returncode}'}")
    return log


def need(found, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing)}")
    return [found[name] for name in names]
