"""Read SNM bench: the search with this sample's mismatch, then the butterfly of a cell at the settled level."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import measure, spicerun, trim  # noqa: E402

STORAGE = ("q", "qb")


def butterfly_cell(netlist):
    """The bit cell with its feedback cut: every gate on q or qb moves to a new port, sweep.

    Then q is the first inverter's output and qb the second's, both driven by
    the same sweep voltage, and each storage node keeps its access device.
    """
    match = re.search(r"(?ims)^\.subckt\s+bitcell\s+([^\n]*)\n(.*?)^\.ends", netlist)
    if not match:
        raise spicerun.SpiceError("the netlist has no .subckt bitcell")
    ports = match[1].split()
    if ports[:5] != ["bl", "blb", "wl", "vdda", "vss"]:
        raise spicerun.SpiceError(f"bitcell ports are {' '.join(ports)}")
    body, cut = [], 0
    for line in match[2].replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if not words[0].lower().startswith("x") or len(words) < 6:
            raise spicerun.SpiceError(f"unexpected line in bitcell: {line.strip()}")
        if words[2] in STORAGE:
            words[2] = "sweep"
            cut += 1
        body.append(" ".join(words))
    nodes = {word for line in body for word in line.split()[1:5]}
    if cut != 4 or not set(STORAGE) <= nodes:
        raise spicerun.SpiceError(f"bitcell has {cut} gates on q and qb, not 4")
    return "\n".join([".subckt bitcell_butterfly bl blb wl vdda vss sweep q qb", *body, ".ends bitcell_butterfly"])


def butterfly_body(netlist, level, supply, points=241):
    return "\n".join([
        butterfly_cell(netlist),
        "vdda vdda 0 {vdd}",
        f"vwl wl 0 {level:.6f}",
        "vsweep sweep 0 0",
        "xcell vdda vdda wl vdda 0 sweep q qb bitcell_butterfly",
        ".control",
        "set num_threads=1",
        f"dc vsweep 0 {supply:.6f} {supply / (points - 1):.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata butterfly.txt v(q) v(qb)",
        ".endc",
    ])


def snm(table):
    sweep = measure.column(table, "v-sweep")
    return measure.largest_square(sweep, measure.column(table, "v(q)"), measure.column(table, "v(qb)"))


def main():
    supply = float(spicerun.environment("SIGNOFF_VDD"))
    folder = spicerun.environment("SIGNOFF_DIR")
    with open(spicerun.environment("SIGNOFF_NETLIST")) as handle:
        netlist = handle.read()
    found = spicerun.values(trim.run_search("rsnm search", supply, trim.die_edit(netlist)))
    result = trim.search_result(found, supply)
    if result is None:
        raise spicerun.SpiceError("ready never rose, so there is no chosen level")
    code, settled, _ = result

    # The butterfly cell draws its mismatch from the start of the sample's
    # sequence, so it is none of the search deck's cells. It stands for one of
    # the 240 cells outside the monitor row, whose devices play no part in
    # choosing the level, so a cell independent of the search's die is the
    # right draw. A monitor cell, which helped to choose the level, would be a
    # biased one.
    spicerun.run("butterfly", spicerun.deck("rsnm butterfly", butterfly_body(netlist, settled, supply), levels=False))
    margin = snm(measure.read_table(os.path.join(folder, "butterfly.txt")))
    print(f"code = {code}")
    print(f"vwl_mv = {1e3 * settled:.6g}")
    print(f"snm_mv = {1e3 * margin:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SpiceError, measure.MeasureError) as error:
        sys.exit(f"rsnm: {error}")
