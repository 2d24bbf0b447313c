"""Word-line level at each monitor-row access of a search, from the waveforms that the trim and rsnm
searches write (search.txt).
Usage: python3 benches/probes.py RUN_FOLDER   (one run's folder, holding search.txt and header.spice)"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import measure  # noqa: E402

MONITOR_ROW = 15
CYCLE = 10e-9


def window(time, value, start, end):
    found = [level for moment, level in zip(time, value) if start <= moment < end]
    if not found:
        raise measure.MeasureError(f"no time point from {start:g} to {end:g} s")
    return found


def accesses(table, supply):
    """Every cycle that raised the monitor row's word line, in order, as a dict: time of the clock edge,
    code, kind ('write' or 'read'), tap (vdac) and vwl at the edge, and the lowest vwl in the cycle."""
    half = supply / 2
    time = measure.column(table, "time")
    clock = measure.column(table, "v(clk)")
    vwl = measure.column(table, "v(vwl)")
    tap = measure.column(table, "v(xdut.xmacro.vdac)")
    enable = measure.column(table, "v(xdut.m_en)")
    write = measure.column(table, "v(xdut.m_we)")
    line = measure.column(table, f"v(xdut.xmacro.wl{MONITOR_ROW})")
    bits = [measure.column(table, f"v(code{bit})") for bit in range(4)]
    found = []
    for edge in measure.crossings(time, clock, half, "rise"):
        end = min(edge + CYCLE, time[-1])
        if end <= edge or measure.value_at(time, enable, edge) < half:
            continue
        before = measure.value_at(time, vwl, edge)
        if max(window(time, line, edge, end)) < before / 2:
            continue
        found.append({"time": edge, "code": sum((measure.value_at(time, bit, edge) > half) << n for n, bit in enumerate(bits)),
                      "kind": "write" if measure.value_at(time, write, edge) > half else "read",
                      "tap": measure.value_at(time, tap, edge), "before": before, "lowest": min(window(time, vwl, edge, end))})
    return found


def probes(found):
    """The accesses grouped into runs at one code, in order."""
    groups = []
    for access in found:
        if groups and groups[-1][0] == access["code"] and access["time"] - groups[-1][1][-1]["time"] < 2.5 * CYCLE:
            groups[-1][1].append(access)
        else:
            groups.append((access["code"], [access]))
    return groups


def supply_of(header):
    match = re.search(r"(?im)^\.param\s+vdd\s*=\s*([-+\d.eE]+)\s*$", header)
    if not match:
        raise measure.MeasureError("the header sets no .param vdd")
    return float(match[1])


def report(groups):
    lines = []
    for number, (code, group) in enumerate(groups, start=1):
        shown = "  ".join(f"{access['kind'][0].upper()} {1e3 * (access['before'] - access['tap']):+.1f}/{1e3 * (access['lowest'] - access['tap']):+.1f}"
                          for access in group)
        lines.append(f"probe {number:2d} code {code:2d} at {1e9 * group[0]['time']:7.1f} ns, tap {1e3 * group[0]['tap']:.1f} mV: {shown}")
    return "\n".join(lines)


def main(folder):
    with open(os.path.join(folder, "header.spice")) as handle:
        supply = supply_of(handle.read())
    groups = probes(accesses(measure.read_table(os.path.join(folder, "search.txt")), supply))
    print("each access: R or W, then vwl at the clock edge and its lowest in the cycle, in mV from the tap")
    print(report(groups))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    try:
        main(sys.argv[1])
    except measure.MeasureError as error:
        sys.exit(f"probes: {error}")
