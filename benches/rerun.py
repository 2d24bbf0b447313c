"""Runs again, with reltol 1e-4, the deck of every run of a bench in a signoff sim folder that stopped
on too small a time step, then the bench's post script on what the deck wrote.
Usage: python3 benches/rerun.py RUN_FOLDER BENCH POST_COMMAND...
Up to $JOBS runs (default 1) go side by side, one thread each. The deck runs as signoff ran it, in
its own folder with signoff's ngspice start-up file; the post command runs from the project's root
with SIGNOFF_DIR set to the run's folder, and nothing else."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import spicerun  # noqa: E402

TIGHT = ".option reltol=1e-4"
STOPPED = re.compile(r"timestep too small", re.IGNORECASE)


def stopped(log):
    return bool(STOPPED.search(log))


def tight_deck(text):
    """The deck with reltol 1e-4 set just before its .end, where it overrides any earlier option."""
    lines = text.split("\n")
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise spicerun.SpiceError("the deck has no .end line")
    return "\n".join(lines[:ends[-1]] + [TIGHT] + lines[ends[-1]:])


def stopped_runs(folder, bench):
    """Folders under folder/spec/bench whose run.log stopped on too small a time step."""
    top = os.path.join(folder, "spec", bench)
    if not os.path.isdir(top):
        raise spicerun.SpiceError(f"{top} is missing")
    found = []
    for path, _, files in sorted(os.walk(top)):
        if "run.log" in files and "run.sp" in files:
            with open(os.path.join(path, "run.log"), errors="replace") as handle:
                if stopped(handle.read()):
                    found.append(path)
    return found


def rerun(path, startup, post):
    """Run path/run.sp again as run_tight.sp, then post; returns the reason it failed, or None."""
    with open(os.path.join(path, "run.sp")) as handle:
        deck = tight_deck(handle.read())
    with open(os.path.join(path, "run_tight.sp"), "w") as handle:
        handle.write(deck)
    environment = os.environ | {"SPICE_USERINIT_DIR": startup}
    done = subprocess.run(["ngspice", "-b", "run_tight.sp"], cwd=path, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(path, "run_tight.log"), "w") as handle:
        handle.write(log)
    problems = spicerun.problems(log)
    if problems or done.returncode != 0:
        return problems[0] if problems else f"ngspice exit code {done.returncode}"
    done = subprocess.run(post, cwd=spicerun.ROOT, env=os.environ | {"SIGNOFF_DIR": os.path.abspath(path)},
                          capture_output=True, text=True)
    with open(os.path.join(path, "post.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    return f"post exit code {done.returncode}" if done.returncode != 0 else None


def jobs():
    text = os.environ.get("JOBS", "1")
    if not text.isdigit() or int(text) < 1:
        raise spicerun.SpiceError(f"JOBS is {text!r}, not a count of runs")
    return int(text)


def main(arguments):
    if len(arguments) < 3:
        sys.exit(__doc__)
    folder, bench, post = arguments[0], arguments[1], arguments[2:]
    startup = os.path.abspath(os.path.join(folder, "spice"))
    if not os.path.exists(os.path.join(startup, ".spiceinit")):
        sys.exit(f"rerun: {startup} holds no .spiceinit from signoff")
    failed = 0
    paths = stopped_runs(folder, bench)
    with ThreadPoolExecutor(jobs()) as pool:
        reasons = list(pool.map(lambda path: rerun(path, startup, post), paths))
    for path, reason in zip(paths, reasons):
        name = os.path.relpath(path, folder)
        print(f"{name}: stopped on too small a time step, run again with reltol 1e-4: "
              + (f"failed again ({reason})" if reason else "ran through"))
        failed += reason is not None
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except spicerun.SpiceError as error:
        sys.exit(f"rerun: {error}")
