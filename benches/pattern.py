"""Figures of the pattern bench, from the waveforms that its deck wrote."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import measure  # noqa: E402


def figures(table):
    time = measure.column(table, "time")
    supply = measure.column(table, "v(vdd)")[-1]
    half = supply / 2
    clock = measure.column(table, "v(clk)")
    rises = measure.crossings(time, clock, half, "rise")
    out = {}

    release = measure.first_rise(time, measure.column(table, "v(rst_n)"), half)
    if release is None:
        raise measure.MeasureError("rst_n never rises")
    ready = measure.first_rise(time, measure.column(table, "v(ready)"), half, after=release)

    bits = range(16)
    outputs = [measure.column(table, f"v(q{bit})") for bit in bits]
    expected = [measure.column(table, f"v(expect{bit})") for bit in bits]
    ok, access, reads = measure.check_reads(time, clock, measure.column(table, "v(check)"), expected, outputs, supply)
    out["bits_ok"] = ok
    out["reads_checked"] = reads
    if access is not None:
        out["t_access_ns"] = access * 1e9

    vwl = measure.column(table, "v(vwl)")
    vref = measure.column(table, "v(vref)")
    out["vwl_release_mv"] = 1e3 * measure.value_at(time, vwl, release)
    out["vwl_release_gap_mv"] = 1e3 * (measure.value_at(time, vref, release) - measure.value_at(time, vwl, release))
    out["dout_release_ones"] = sum(measure.value_at(time, wave, release) > half for wave in outputs)

    if ready is not None:
        out["search_cycles"] = measure.elapsed_cycles(rises, release, ready)
        code = sum((measure.value_at(time, measure.column(table, f"v(code{bit})"), time[-1]) > half) << bit for bit in range(4))
        out["code"] = code
        for flag in ("cal_fail", "cal_clip", "cal_floor"):
            out[flag] = int(measure.value_at(time, measure.column(table, f"v({flag})"), time[-1]) > half)
        settled = measure.value_at(time, vwl, ready)
        after = [level for moment, level in zip(time, vwl) if moment > ready]
        out["vwl_ready_mv"] = 1e3 * settled
        out["droop_mv"] = 1e3 * (settled - min(after))

    alternate = measure.column(table, "v(alternate)")
    starts = measure.crossings(time, alternate, half, "rise")
    ends = measure.crossings(time, alternate, half, "fall")
    if starts and ends:
        edges = [edge for edge in rises if starts[0] - 1e-9 <= edge <= ends[-1] + 1e-9]
        if len(edges) >= 2:
            current = [-(a + b) for a, b in zip(measure.column(table, "i(vdd)"), measure.column(table, "i(vdda)"))]
            out["idd_ua"] = 1e6 * measure.average(time, current, edges[0], edges[-1])
            out["idd_cycles"] = len(edges) - 1
    return out


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    values = figures(measure.read_table(os.path.join(folder, "pattern.txt")))
    print(measure.figures_text(values))


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"pattern: {error}")
