"""Table of the figures that every run of a signoff sim folder printed, for the design notes.
Usage: python3 benches/record.py RUN_FOLDER
       python3 benches/record.py --minutes RUN_FOLDER   (minutes of each bench's one-thread runs)"""

import os
import re
import sys

FIGURE = re.compile(r"^\s*([a-z_][\w]*)\s*=\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)\s*$", re.IGNORECASE)


# a deck's run writes run.log and its post script post.log, a command bench's run command.log;
# benches/rerun.py leaves run_tight.log beside the run.log of a deck it ran again
RUN_LOGS = ("run.log", "command.log")
LOGS = ("run.log", "run_tight.log", "post.log", "command.log")
TIGHT_LOG = "run_tight.log"


class RecordError(Exception):
    pass


def figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def runs(folder):
    """{(bench, point): figures} of every run log under folder/spec."""
    top = os.path.join(folder, "spec")
    if not os.path.isdir(top):
        raise RecordError(f"{top} is missing")
    found = {}
    for bench in sorted(os.listdir(top)):
        if not os.path.isdir(os.path.join(top, bench)):
            continue
        for path, _, files in sorted(os.walk(os.path.join(top, bench))):
            logs = [name for name in LOGS if name in files]
            if logs:
                values = {}
                for log in logs:
                    with open(os.path.join(path, log), errors="replace") as handle:
                        values.update(figures(handle.read()))
                found[(bench, os.path.relpath(path, os.path.join(top, bench)))] = values
    if not found:
        raise RecordError(f"no run.log or command.log under {top}")
    return found


def run_folders(folder):
    """{(bench, point): path} of every folder under folder/spec that holds a run log."""
    top = os.path.join(folder, "spec")
    if not os.path.isdir(top):
        raise RecordError(f"{top} is missing")
    found = {}
    for bench in sorted(os.listdir(top)):
        for path, _, files in os.walk(os.path.join(top, bench)):
            if any(name in files for name in RUN_LOGS):
                found[(bench, os.path.relpath(path, os.path.join(top, bench)))] = path
    if not found:
        raise RecordError(f"no run.log or command.log under {top}")
    return found


def run_minutes(path):
    """Minutes from the first file written in a run folder to the last. Each run is one
    ngspice thread, so this is its CPU time as long as the machine was not oversubscribed."""
    times = [os.path.getmtime(os.path.join(path, name)) for name in os.listdir(path)
             if os.path.isfile(os.path.join(path, name)) and not os.path.islink(os.path.join(path, name))]
    if len(times) < 2:
        raise RecordError(f"{path} holds too few files to time")
    return (max(times) - min(times)) / 60


def bench_minutes(folder):
    """{bench: (runs, minutes)} summed over every run of each bench, largest first."""
    totals = {}
    for (bench, _), path in run_folders(folder).items():
        count, minutes = totals.get(bench, (0, 0.0))
        totals[bench] = (count + 1, minutes + run_minutes(path))
    return dict(sorted(totals.items(), key=lambda item: -item[1][1]))


def minutes_table(totals):
    lines = [f"{bench:12s} {count:3d} runs {minutes:7.1f} min" for bench, (count, minutes) in totals.items()]
    lines.append(f"{'total':12s} {sum(c for c, _ in totals.values()):3d} runs {sum(m for _, m in totals.values()):7.1f} min")
    return "\n".join(lines)


def rerun_runs(folder):
    """(bench, point) of every run whose deck benches/rerun.py ran again with the tighter tolerance."""
    return {key for key, path in run_folders(folder).items() if os.path.exists(os.path.join(path, TIGHT_LOG))}


def table(found, again=()):
    lines = []
    for (bench, point), values in sorted(found.items()):
        shown = " ".join(f"{name}={value:.4g}" for name, value in values.items()) or "(no figures: the run failed)"
        marks = " (run again with reltol 1e-4)" if (bench, point) in again else ""
        lines.append(f"{bench:12s} {point:24s} {shown}{marks}")
    return "\n".join(lines)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if arguments[:1] == ["--minutes"] and len(arguments) == 2:
        show = lambda folder: minutes_table(bench_minutes(folder))  # noqa: E731
        arguments = arguments[1:]
    elif len(arguments) == 1:
        show = lambda folder: table(runs(folder), rerun_runs(folder))  # noqa: E731
    else:
        sys.exit(__doc__)
    try:
        print(show(arguments[0]))
    except RecordError as error:
        sys.exit(f"record: {error}")
