"""Datasheet plots from the waveform files of a sign-off run (make plots RUN=folder)."""

import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import measure  # noqa: E402

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "img")


def one(pattern):
    # the planted faults' copies hold benches of the same names
    found = sorted(path for path in glob.glob(pattern, recursive=True) if "/faults/" not in path)
    if not found:
        raise SystemExit(f"plots: nothing matches {pattern}")
    return found[0]


def search(run):
    path = one(os.path.join(run, "**", "pattern", "tt", "pattern.txt"))
    table = measure.read_table(path)
    time = [1e9 * t for t in measure.column(table, "time")]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0))
    top.plot(time, measure.column(table, "v(vwl)"), linewidth=0.8)
    top.set_ylabel("vwl (V)")
    top.set_ylim(0.6, 1.1)
    top.grid(alpha=0.3)
    bottom.plot(time, measure.column(table, "v(rst_n)"), label="rst_n", linewidth=0.8)
    bottom.plot(time, measure.column(table, "v(ready)"), label="ready", linewidth=0.8)
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="center right", fontsize=8)
    bottom.grid(alpha=0.3)
    top.set_xlim(550, 1250)
    top.set_title("Search at tt, regulator, DAC and row drivers extracted", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "search_tt.png"), dpi=90)


def butterfly(run):
    path = one(os.path.join(run, "**", "rsnm", "fs_hot*", "butterfly.txt"))
    table = measure.read_table(path)
    sweep = measure.column(table, "v-sweep")
    figure, axes = plt.subplots(figsize=(4.0, 4.0))
    axes.plot(sweep, measure.column(table, "v(q)"), linewidth=0.8)
    axes.plot(measure.column(table, "v(qb)"), sweep, linewidth=0.8)
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.set_title("Read butterfly at the chosen level, fs_hot", fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "butterfly_fs_hot.png"), dpi=90)


def step(run):
    path = one(os.path.join(run, "**", "step", "tt", "step.txt"))
    table = measure.read_table(path)
    time = [1e9 * t for t in measure.column(table, "time")]
    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    axes.plot(time, measure.column(table, "v(vdac)"), label="DAC tap", linewidth=0.8)
    axes.plot(time, measure.column(table, "v(vwl)"), label="vwl", linewidth=0.8)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_xlim(0, 1820)
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(alpha=0.3)
    axes.set_title("Regulator code steps at tt, word line switching from 1710 ns", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "step_tt.png"), dpi=90)


def bode(run):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4))
    for code in (0, 15):
        table = measure.read_table(one(os.path.join(run, "**", "loop", "tt", f"loop_code{code}.txt")))
        frequency = measure.column(table, "frequency")
        top.semilogx(frequency, measure.column(table, "mag"), label=f"code {code}", linewidth=0.8)
        bottom.semilogx(frequency, measure.column(table, "phase"), linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    top.axhline(0, color="grey", linewidth=0.6)
    top.legend(fontsize=8)
    top.grid(alpha=0.3, which="both")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(alpha=0.3, which="both")
    top.set_title("Regulator loop broken at the feedback input, tt, word-line load", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "loop_tt.png"), dpi=90)


CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")


def printed(path):
    """The name = value lines that a command bench printed."""
    figures = {}
    with open(path) as handle:
        for line in handle:
            name, equals, value = line.partition("=")
            if equals:
                try:
                    figures[name.strip()] = float(value)
                except ValueError:
                    continue
    return figures


def access(run):
    model, transistors = [], []
    for corner in CORNERS:
        figures = printed(one(os.path.join(run, "**", "model", corner, "command.log")))
        if "access_ns" not in figures or "transistor_access_ns" not in figures:
            raise SystemExit(f"plots: the model bench at {corner} printed no access")
        model.append(figures["access_ns"])
        transistors.append(figures["transistor_access_ns"])
    figure, axes = plt.subplots(figsize=(6.0, 3.2))
    places = range(len(CORNERS))
    axes.bar([x - 0.2 for x in places], transistors, width=0.4, label="transistors")
    axes.bar([x + 0.2 for x in places], model, width=0.4, label="model")
    axes.axhline(4.0, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xticks(list(places), CORNERS)
    axes.set_ylabel("read access (ns)")
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(alpha=0.3, axis="y")
    axes.set_title("Read access at the model's code, clock to last dout bit", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "access_corners.png"), dpi=90)


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: plots.py RUN_FOLDER")
    os.makedirs(OUT, exist_ok=True)
    search(sys.argv[1])
    butterfly(sys.argv[1])
    step(sys.argv[1])
    bode(sys.argv[1])
    access(sys.argv[1])


if __name__ == "__main__":
    main()
