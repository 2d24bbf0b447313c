"""Model bench: block runs for the parameters of model/lunwl_macro.sv, the model's own search in
Icarus, and a transistor read of the macro at the code that the model chose."""

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import measure, spicerun  # noqa: E402

BITS = range(16)
FRONT_CODES = (0, 5, 10, 15)
SPLITS = (0.1, 0.3)
TRANSITIONS = (0.1e-9, 1.0e-9)
READ_ROW = 15
WORD = 0xAAAA
# dout load: 10 um of wire and a gate, on both sides of the comparison
LOAD = "cparasitic c=3f"


def control(*lines):
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *lines, ".endc"])


def currents_body(supply):
    """Read current of a bit cell holding 0 and of a replica cell against the word-line level,
    swept by operating point with the bit line at the supply and at half of it."""
    lines = [
        "vdda vdda 0 {vdd}",
        "vwl wl 0 0",
        "vbl bl 0 {vdd}",
        "vblb blb 0 {vdd}",
        "vrbl rbl 0 {vdd}",
        "vrblb rblb 0 {vdd}",
        "xcell bl blb wl vdda 0 bitcell",
        "xreplica rbl rblb wl vdda 0 bitcell_replica",
        ".nodeset v(xcell.q)=0 v(xcell.qb)={vdd}",
    ]
    sweep = f"dc vwl 0 {supply:.4f} {supply / 60:.6f}"
    steps = []
    for name, level in (("high", supply), ("mid", supply / 2)):
        steps += [f"alter vbl dc = {level:.6f}", f"alter vrbl dc = {level:.6f}", sweep,
                  "let cell = -i(vbl)", "let replica = -i(vrbl)", "let held = v(xcell.q)",
                  f"wrdata currents_{name}.txt v(wl) cell replica held", "destroy all"]
    return "\n".join(lines) + "\n" + control(*steps)


def capacitance_body(current):
    """A data bit line and the replica bit line, each discharged by a constant current after the
    precharge lets go: 16 cells with their word lines low, wire, column periphery or replica
    precharge and the timing block's input."""
    lines = [
        "vdd vdd 0 {vdd}",
        "vdda vdda 0 {vdd}",
        "vpch pch_source 0 pwl(0 0 1n 0 1.1n {vdd})",
        "xpch pch_b pch_source vdd 0 sg13g2_buf_2",
        "xlow low vdd 0 sg13g2_tielo",
        "xhigh high vdd 0 sg13g2_tiehi",
        "xcolumn bl blb pch_b low low low high dout vdd vdda 0 column",
        f"xdout dout 0 {LOAD}",
        "xcbl bl 0 cparasitic c=15f",
        "xcblb blb 0 cparasitic c=15f",
        "xprerep pch_b rbl rblb vdda precharge",
        "xcrbl rbl 0 cparasitic c=15f",
        "xcrblb rblb 0 cparasitic c=15f",
        "xtiming low high low rbl pch_timing lat_g wl_en sae wen vdd 0 timing",
        f"ibl bl 0 pwl(0 0 1.2n 0 1.3n {current:g})",
        f"irbl rbl 0 pwl(0 0 1.2n 0 1.3n {current:g})",
    ]
    for row in range(16):
        lines.append(f"xcell{row} bl blb low vdda 0 bitcell")
        lines.append(f"xreplica{row} rbl rblb low vdda 0 bitcell_replica")
        q, qb = ("{vdd}", "0") if row % 2 else ("0", "{vdd}")
        lines.append(f".ic v(xcell{row}.q)={q} v(xcell{row}.qb)={qb}")
    return "\n".join(lines) + "\n" + control(
        "option method=gear", "tran 10p 12n 0 20p", "wrdata capacitance.txt v(bl) v(rbl) v(pch_b)")


def code_lines(code, supply):
    return [f"alter vcode{bit} dc = {supply if code >> bit & 1 else 0}" for bit in range(4)]


def levels_body(supply):
    """wl_dac and wl_regulator with 17 idle row drivers on vwl, at every code by operating point."""
    lines = [
        "vdd vdd 0 {vdd}",
        "vref vref_source 0 {vref}",
        "rref vref_source vref 100",
        "xdac vref code0 code1 code2 code3 vdac vdd 0 wl_dac",
        "xregulator vdac vwl vwl vdd 0 wl_regulator",
        "xcvwl vwl 0 cparasitic c=15f",
        "xlow low vdd 0 sg13g2_tielo",
        *[f"xrow{row} low low low wl{row} vwl vdd 0 row_driver" for row in range(17)],
        *[f"xcw{row} wl{row} 0 cparasitic c=36f" for row in range(17)],
    ]
    for bit in range(4):
        lines.append(f"vcode{bit} code_source{bit} 0 0")
        lines.append(f"xcode{bit} code{bit} code_source{bit} vdd 0 sg13g2_buf_1")
    steps = []
    for code in range(16):
        steps += code_lines(code, supply) + ["op", f"let level{code} = v(vwl)", f"print level{code}"]
    return "\n".join(lines) + "\n" + control(*steps)


def front_body(supply):
    """wl_dac and wl_regulator on the word-line load of one access, clocked through the timing
    block: the rise of the selected and the replica word line and the droop of vwl at a few codes."""
    lines = [
        "vdd vdd 0 {vdd}",
        "vdda vdda 0 {vdd}",
        "vref vref_source 0 {vref}",
        "rref vref_source vref 100",
        "xdac vref code0 code1 code2 code3 vdac vdd 0 wl_dac",
        "xregulator vdac vwl vwl vdd 0 wl_regulator",
        "xcvwl vwl 0 cparasitic c=15f",
        "vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)",
        "xclk clk clk_source vdd 0 sg13g2_buf_8",
        "xcclk clk 0 cparasitic c=16f",
        "xlow low vdd 0 sg13g2_tielo",
        "xhigh high vdd 0 sg13g2_tiehi",
        "xtiming clk high low vdda pch_b lat_g wl_en sae wen vdd 0 timing",
        "xcwlen wl_en 0 cparasitic c=15f",
        "xcpch pch_b 0 cparasitic c=20f",
        "xclatg lat_g 0 cparasitic c=20f",
        "xcsae sae 0 cparasitic c=20f",
        "xcwen wen 0 cparasitic c=20f",
        "xselected high high wl_en wl vwl vdd 0 row_driver",
        f"xrow wl {' '.join('vdda' for _ in range(32))} vdda 0 array_row",
        "xreplica vdd vdd wl_en rwl vwl vdd 0 row_driver",
        "xreplica0 vdda vdda rwl vdda 0 bitcell_replica",
        "xreplica1 vdda vdda rwl vdda 0 bitcell_replica",
        "xreplica2 vdda vdda rwl vdda 0 bitcell_replica",
        "xreplica3 vdda vdda rwl vdda 0 bitcell_replica",
        "xcrwl rwl 0 cparasitic c=23f",
        # deselected rows: the driver holds wl low, so its cells and wire are a fixed load
        *[f"xoff{row} low low wl_en wl_off{row} vwl vdd 0 row_driver" for row in range(15)],
        *[f"xcoff{row} wl_off{row} 0 cparasitic c=36f" for row in range(15)],
        *[f"xprecharge{column} pch_b vdda vdda vdda precharge" for column in range(17)],
    ]
    for bit in range(4):
        lines.append(f"vcode{bit} code_source{bit} 0 0")
        lines.append(f"xcode{bit} code{bit} code_source{bit} vdd 0 sg13g2_buf_1")
    steps = ["option method=gear"]
    for code in FRONT_CODES:
        steps += code_lines(code, supply) + ["tran 10p 4n 0 10p",
                                             f"wrdata front{code}.txt v(clk) v(wl_en) v(wl) v(rwl) v(vwl)", "destroy all"]
    return "\n".join(lines) + "\n" + control(*steps)


SENSE_WORDS = (0x0F0F, 0xF0F0, 0x0F0F)
SENSE_PERIOD = 10e-9
SENSE_EDGE = 1e-9


def pwl(points):
    """A pwl source through (time, level) points, each change taking 100 ps."""
    words = [f"0 {points[0][1]}"]
    for (moment, level), (_, before) in zip(points[1:], points):
        words.append(f"{moment:.4g} {before} {moment + 0.1e-9:.4g} {level}")
    return f"pwl({' '.join(words)})"


def sense_body():
    """The timing block and sixteen column peripheries, clocked three times. rbl falls in a ramp
    of a given transition 2 ns after the clock edge, when wl_en is up at every corner, and the bit lines hold a given split
    (columns 0 to 7 the first of SPLITS, 8 to 15 the second). The reads alternate, so every
    dout both rises and falls; the first two ramps are fast, the third slow."""
    transitions = (TRANSITIONS[0], TRANSITIONS[0], TRANSITIONS[1])
    rbl = ["0 {vdd}"]
    for cycle, transition in enumerate(transitions):
        edge = SENSE_EDGE + cycle * SENSE_PERIOD
        fall = edge + 2e-9
        rbl.append(f"{fall:.4g} {{vdd}} {fall + transition:.4g} 0 {edge + 5.5e-9:.4g} 0 {edge + 5.6e-9:.4g} {{vdd}}")
    lines = [
        "vdd vdd 0 {vdd}",
        "vdda vdda 0 {vdd}",
        f"vclk clk_source 0 pulse(0 {{vdd}} {SENSE_EDGE:g} 100p 100p 4.9n {SENSE_PERIOD:g})",
        "xclk clk clk_source vdd 0 sg13g2_buf_8",
        "xcclk clk 0 cparasitic c=16f",
        "vrst rst_source 0 pwl(0 0 0.5n 0 0.6n {vdd})",
        "xrst rst_n rst_source vdd 0 sg13g2_buf_2",
        "xlow low vdd 0 sg13g2_tielo",
        "xhigh high vdd 0 sg13g2_tiehi",
        f"vrbl rbl 0 pwl({' '.join(rbl)})",
        "xtiming clk high low rbl pch_b lat_g wl_en sae wen vdd 0 timing",
        # wl_en: gates of 17 row drivers and 64 um of wire
        "xcwlen wl_en 0 cparasitic c=63f",
        "xcpch pch_b 0 cparasitic c=20f",
        "xclatg lat_g 0 cparasitic c=20f",
        "xcsae sae 0 cparasitic c=20f",
        "xcwen wen 0 cparasitic c=20f",
        "xprerep pch_b vdda vdda vdda precharge",
    ]
    for bit in BITS:
        low = f"{{vdd - {SPLITS[bit // 8]}}}"
        bl, blb = [], []
        for cycle, word in enumerate(SENSE_WORDS):
            edge = SENSE_EDGE + cycle * SENSE_PERIOD
            one = word >> bit & 1
            if cycle:
                bl.append((edge - 1e-9, "{vdd}" if one else low))
                blb.append((edge - 1e-9, low if one else "{vdd}"))
            else:
                bl.append((0, "{vdd}" if one else low))
                blb.append((0, low if one else "{vdd}"))
            bl.append((edge + 5e-9, "{vdd}"))
            blb.append((edge + 5e-9, "{vdd}"))
        lines += [f"vbl{bit} bl{bit} 0 {pwl(bl)}", f"vblb{bit} blb{bit} 0 {pwl(blb)}",
                  f"xcolumn{bit} bl{bit} blb{bit} pch_b wen low sae rst_n q{bit} vdd vdda 0 column",
                  f"xq{bit} q{bit} 0 {LOAD}"]
    outputs = " ".join(f"v(q{bit})" for bit in BITS)
    return "\n".join(lines) + "\n" + control(
        "option method=gear", f"save v(clk) v(wl_en) v(rbl) v(sae) {outputs}", "tran 10p 30n 0 10p",
        f"wrdata sense.txt v(clk) v(wl_en) v(rbl) v(sae) {outputs}")


def write_body(level):
    """One column at a fixed word-line level: write 0 into a cell holding 1, then read.
    The level stands in for the regulator, so the trial sees no droop; the cell is judged at
    the end of the read, so a flip that finishes late still counts."""
    lines = [
        "vdd vdd 0 {vdd}",
        "vdda vdda 0 {vdd}",
        f"vwl vwl 0 {level:.6f}",
        "vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)",
        "xclk clk clk_source vdd 0 sg13g2_buf_8",
        "xcclk clk 0 cparasitic c=16f",
        "vwe we_source 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)",
        "xwe we_l we_source vdd 0 sg13g2_buf_2",
        "xhigh high vdd 0 sg13g2_tiehi",
        "xlow low vdd 0 sg13g2_tielo",
        "xtiming clk high we_l high pch_b lat_g wl_en sae wen vdd 0 timing",
        "xcwlen wl_en 0 cparasitic c=63f",
        "xdriver high high wl_en wl vwl vdd 0 row_driver",
        f"xrow wl bl blb {' '.join('rest' for _ in range(30))} vdda 0 array_row",
        "vrest rest 0 {vdd}",
        "xcbl bl 0 cparasitic c=15f",
        "xcblb blb 0 cparasitic c=15f",
        "xcolumn bl blb pch_b wen low sae high dout vdd vdda 0 column",
        f"xdout dout 0 {LOAD}",
        ".ic v(xrow.x0.q)={vdd} v(xrow.x0.qb)=0",
    ]
    for row in range(1, 16):
        lines.append(f"xcell{row} bl blb 0 vdda 0 bitcell")
        q, qb = ("{vdd}", "0") if row % 2 else ("0", "{vdd}")
        lines.append(f".ic v(xcell{row}.q)={q} v(xcell{row}.qb)={qb}")
    return "\n".join(lines) + "\n" + control(
        "option method=gear reltol=1e-4", "save v(xrow.x0.q)", "tran 0.1n 25n 0 0.5n",
        "meas tran held find v(xrow.x0.q) at=24.9n")


# The macro ramps its supplies from zero, so that its operating point is trivial (with the
# supplies up it took minutes of gmin stepping), and runs its first access after the
# regulator's start-up, which the startup row allows 500 ns.
RAMP_NS = 20
START_NS = 600
READ_EDGES_NS = (START_NS + 20, START_NS + 30, START_NS + 40, START_NS + 50)


def read_body(code):
    """The macro at a held code: write WORD into READ_ROW, read it, write its inverse, read it."""
    t = START_NS
    ramp = f"pwl(0 0 {RAMP_NS}n {{vdd}})"
    we = f"pwl(0 {{vdd}} {t + 25}n {{vdd}} {t + 25.1}n 0 {t + 35}n 0 {t + 35.1}n {{vdd}} {t + 45}n {{vdd}} {t + 45.1}n 0)"
    one = f"pwl(0 {{vdd}} {t + 35}n {{vdd}} {t + 35.1}n 0)"
    zero = f"pwl(0 0 {t + 35}n 0 {t + 35.1}n {{vdd}})"
    lines = [
        ".include $ROOT/build/benches/powerup_macro.ic",
        f"vdd vdd 0 {ramp}",
        f"vdda vdda 0 {ramp}",
        f"vbench vbench 0 {ramp}",
        f"vref vref_source 0 pwl(0 0 {RAMP_NS}n {{vref}})",
        "rref vref_source vref 100",
        f"vrst rst_source 0 pwl(0 0 {t + 12}n 0 {t + 12.1}n {{vdd}})",
        "xrst rst_n rst_source vbench 0 sg13g2_buf_2",
        f"vclk clk_source 0 pulse(0 {{vdd}} {t + 20}n 100p 100p 4.9n 10n)",
        "xclk clk clk_source vbench 0 sg13g2_buf_8",
        "xhigh high vbench 0 sg13g2_tiehi",
        "xlow low vbench 0 sg13g2_tielo",
        f"vwe we_source 0 {we}",
        "xwe we we_source vbench 0 sg13g2_buf_2",
        f"vone one_source 0 {one}",
        f"vzero zero_source 0 {zero}",
        "xone one one_source vbench 0 sg13g2_buf_4",
        "xzero zero zero_source vbench 0 sg13g2_buf_4",
    ]
    address = " ".join("high" if READ_ROW >> bit & 1 else "low" for bit in range(4))
    data = " ".join("one" if WORD >> bit & 1 else "zero" for bit in BITS)
    code_bits = " ".join("high" if code >> bit & 1 else "low" for bit in range(4))
    q = " ".join(f"q{bit}" for bit in BITS)
    lines.append(f"xdut clk rst_n high we {address} {data} {q} {code_bits} vref vwl vdd vdda 0 lunwl_macro")
    lines += [f"xq{bit} q{bit} 0 {LOAD}" for bit in BITS]

    # ngspice has one step limit for the whole run. The 2 ns that the ramp and the wait need
    # made the checked read 42 ps (3 %) late at tt against a 10 ps limit, so a source with
    # no load puts a corner every 25 ps through the checked read and holds the step there.
    edge = READ_EDGES_NS[3]
    corners = [edge - 0.1 + 0.025 * n for n in range(125)]
    lines.append(f"vgrid grid 0 pwl(0 0 {' '.join(f'{moment:.3f}n {0.001 * (n % 2)}' for n, moment in enumerate(corners))})")
    lines.append("rgrid grid 0 1k")

    outputs = " ".join(f"v(q{bit})" for bit in BITS)
    return "\n".join(lines) + "\n" + control(
        "option method=gear", "option klu", f"save v(clk) v(vwl) {outputs}",
        f"tran 0.5n {t + 60}n 0 2n", f"wrdata read.txt v(clk) v(vwl) {outputs}")


class ModelError(Exception):
    pass


# parameters from the block runs

def offsets(levels, reference):
    """Each code's level less its ideal tap, vref (27 + code) / 42: the regulator's offset."""
    if len(levels) != 16:
        raise ModelError(f"{len(levels)} code levels, not 16")
    return [level - reference * (27 + code) / 42 for code, level in enumerate(levels)]


def read_currents(high, mid, supply):
    """Grid and tables of read current against word-line level from the two sweeps."""
    grid = measure.column(high, "v(wl)")
    if measure.column(mid, "v(wl)") != grid:
        raise ModelError("the two current sweeps have different grids")
    for name, table in (("high", high), ("mid", mid)):
        if max(measure.column(table, "held")) > supply / 2:
            raise ModelError(f"the cell lost its 0 in the {name} sweep")
    out = {"current_level": grid, "bl_high": [supply], "bl_mid": [supply / 2]}
    for cell in ("cell", "replica"):
        for name, table in (("high", high), ("mid", mid)):
            out[f"{cell}_{name}"] = measure.column(table, cell)
    return out


def interpolate(x, xs, ys):
    """ys against rising xs at x, linear between the points; x must lie inside."""
    if not xs[0] <= x <= xs[-1]:
        raise ModelError(f"{x:g} lies outside {xs[0]:g} to {xs[-1]:g}")
    for n in range(1, len(xs)):
        if x <= xs[n]:
            return ys[n - 1] + (ys[n] - ys[n - 1]) * (x - xs[n - 1]) / (xs[n] - xs[n - 1])


def discharge_capacitance(time, value, current, high, low):
    """Capacitance of a node that a constant current pulls from high down to low."""
    start = [moment for moment in measure.crossings(time, value, high, "fall")]
    end = [moment for moment in measure.crossings(time, value, low, "fall")]
    if not start or not end or not end[0] > start[0]:
        raise ModelError(f"the node never fell from {high:g} to {low:g} V")
    return current * (end[0] - start[0]) / (high - low)


def front_figures(table, supply):
    """Level before the access, droop, and the word lines' ramps as (start, rise) from the clock edge.

    Each word line is taken as a straight ramp from 0 to the drooped level, through its
    crossings of 10 and 90 % of that level."""
    time = measure.column(table, "time")
    half = supply / 2
    edges = measure.crossings(time, measure.column(table, "v(clk)"), half, "rise")
    if not edges:
        raise ModelError("the clock never rises")
    edge = edges[0]
    vwl = measure.column(table, "v(vwl)")
    level = measure.value_at(time, vwl, edge - 0.2e-9)
    top = min(value for moment, value in zip(time, vwl) if moment >= edge)
    out = {"level": level, "droop": level - top}
    for name in ("wl", "rwl"):
        wave = measure.column(table, f"v({name})")
        low = [t for t in measure.crossings(time, wave, 0.1 * top, "rise") if t > edge]
        high = [t for t in measure.crossings(time, wave, 0.9 * top, "rise") if t > edge]
        if not low or not high:
            raise ModelError(f"{name} never reaches 90 % of its level")
        rise = (high[0] - low[0]) / 0.8
        out[f"{name}_start"] = low[0] - 0.1 * rise - edge
        out[f"{name}_rise"] = rise
    return out


def sense_figures(table, supply):
    """Delay from rbl at half supply to sae, at each ramp of TRANSITIONS, and from sae to dout at
    each split of SPLITS, rising and falling, averaged over the bits and the last two reads."""
    time = measure.column(table, "time")
    half = supply / 2
    rbl = measure.crossings(time, measure.column(table, "v(rbl)"), half, "fall")
    sae = measure.crossings(time, measure.column(table, "v(sae)"), half, "rise")
    if len(rbl) != len(SENSE_WORDS) or len(sae) != len(SENSE_WORDS):
        raise ModelError(f"rbl fell {len(rbl)} and sae rose {len(sae)} times in {len(SENSE_WORDS)} reads")
    # sae must wait for rbl alone, not for wl_en
    enabled = measure.crossings(time, measure.column(table, "v(wl_en)"), half, "rise")
    for fall in rbl:
        if not any(fall - 2e-9 < moment < fall - 0.2e-9 for moment in enabled):
            raise ModelError(f"wl_en was not up 0.2 ns before rbl fell at {fall:g} s")
    trip = [fire - fall for fall, fire in zip(rbl, sae)]
    if not all(0 < delay < 2e-9 for delay in trip):
        raise ModelError("sae does not follow rbl")
    delays = {(split, edge): [] for split in SPLITS for edge in ("rise", "fall")}
    for cycle in (1, 2):
        for bit in BITS:
            edge = "rise" if SENSE_WORDS[cycle] >> bit & 1 else "fall"
            wave = measure.column(table, f"v(q{bit})")
            after = [t for t in measure.crossings(time, wave, half, edge) if sae[cycle] < t < sae[cycle] + 4e-9]
            if len(after) != 1:
                raise ModelError(f"q{bit} crossed {len(after)} times after sae in read {cycle}, not once")
            delays[(SPLITS[bit // 8], edge)].append(after[0] - sae[cycle])
    return {"sae_transition": list(TRANSITIONS), "sae_delay": [trip[1], trip[2]],
            "sense_split": list(SPLITS),
            "sense_rise": [sum(delays[(split, "rise")]) / len(delays[(split, "rise")]) for split in SPLITS],
            "sense_fall": [sum(delays[(split, "fall")]) / len(delays[(split, "fall")]) for split in SPLITS]}


def minimum_writing_level(trial, low, high, resolution):
    """Lowest level at which trial(level) writes, bisected between low and high.

    The ends are not tried, to save two runs; a bisection that never moves one of them
    found no threshold inside and fails."""
    bottom, top = low, high
    while high - low > resolution:
        middle = (low + high) / 2
        if trial(middle):
            high = middle
        else:
            low = middle
    if high == top:
        raise ModelError(f"the cell does not write below {top:.3f} V")
    if low == bottom:
        raise ModelError(f"the cell writes already at {bottom + resolution:.3f} V")
    return high


def parameter_text(parameters):
    """The model's parameter file: one "name index value" a line."""
    lines = []
    for name, values in parameters.items():
        if not isinstance(values, (list, tuple)):
            values = [values]
        for index, value in enumerate(values):
            if not math.isfinite(value):
                raise ModelError(f"{name} {index} is {value}")
            lines.append(f"{name} {index} {value:.9g}")
    return "\n".join(lines) + "\n"


# the comparison

def read_access(table, edge, supply):
    """Word held after the clock rise near edge, and the worst time from that rise at half supply
    to a changing dout bit's last crossing of half supply; None when no bit changed."""
    time = measure.column(table, "time")
    half = supply / 2
    rises = measure.crossings(time, measure.column(table, "v(clk)"), half, "rise")
    start = [moment for moment in rises if edge - 1e-9 <= moment <= edge + 1e-9]
    if len(start) != 1:
        raise ModelError(f"no single clock rise near {edge:g} s")
    start = start[0]
    later = [moment for moment in rises if moment > start]
    end = later[0] if later else time[-1]
    if end - start < 2e-9:
        raise ModelError(f"the read at {start:g} s has no whole cycle")
    word, access = 0, None
    for bit in BITS:
        wave = measure.column(table, f"v(q{bit})")
        held = measure.value_at(time, wave, end - 0.1 * (end - start)) > half
        word |= held << bit
        if held != (measure.value_at(time, wave, start) > half):
            passing = [t for t in measure.crossings(time, wave, half, "rise" if held else "fall") if start < t < end]
            if not passing:
                raise ModelError(f"q{bit} changed without crossing half supply")
            delay = passing[-1] - start
            access = delay if access is None else max(access, delay)
    return word, access


_FIGURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)\s*$")


def model_figures(log, names):
    """{name: value} from the Icarus bench's output; every name must be there and nothing may fail."""
    found = {}
    for line in log.splitlines():
        if re.search(r"\b(fatal|error|warning)\b", line, re.IGNORECASE):
            raise ModelError(f"Icarus: {line.strip()}")
        match = _FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"the model printed no {', '.join(missing)}")
    return found


def error_pct(model, transistor):
    if not transistor > 0:
        raise ModelError(f"transistor access {transistor!r} is not positive")
    return 100 * abs(model - transistor) / transistor


MODEL_SOURCES = ["model/lunwl_macro.sv", "model/lunwl_macro_tb.sv", "rtl/lunwl_ctrl.sv"]
MODEL_FIGURES = ["code", "cal_fail", "cal_clip", "cal_floor", "search_cycles", "first_read_ns", "check_read_ns",
                 "level_v", "top_v", "split_v", "trip_ns", "sae_ns"]


def run_model(folder, parameters, supply, reference):
    path = os.path.join(folder, "model_parameters.txt")
    with open(path, "w") as handle:
        handle.write(parameter_text(parameters))
    return simulate_model(folder, path, supply, reference)


def simulate_model(folder, path, supply, reference):
    """The model's search and reads in Icarus, from the parameter file at path."""
    program = os.path.join(folder, "model.vvp")
    sources = [os.path.join(spicerun.ROOT, source) for source in MODEL_SOURCES]
    for command in (["iverilog", "-g2012", "-o", program, "-s", "lunwl_macro_tb", *sources],
                    ["vvp", "-n", program, f"+model_params={os.path.abspath(path)}", f"+vdd={supply}", f"+vref={reference}",
                     f"+row={READ_ROW}", f"+word={WORD}", f"+trace={os.path.join(folder, 'model_trace.txt')}"]):
        log, code = icarus(folder, command)
        if code != 0:
            raise ModelError(f"{command[0]} exit code {code}: {log.strip()[-300:]}")
    return model_figures(log, MODEL_FIGURES)


def icarus(folder, command, timeout=600):
    """An iverilog or vvp command run in folder, its output kept beside it; the output and exit code."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelError(f"{command[0]}: {error}") from None
    log = done.stdout + done.stderr
    with open(os.path.join(folder, f"{command[0]}.log"), "w") as handle:
        handle.write(log)
    return log, done.returncode


def block_parameters(folder, supply, reference):
    """The model's parameters from the block runs at the corner, and the count of write trials."""
    parameters = {}

    # levels, word lines and droop
    log = spicerun.run("levels", spicerun.deck("model levels", levels_body(supply), levels=False))
    levels = spicerun.need(spicerun.values(log), *(f"level{code}" for code in range(16)))
    parameters["offset"] = offsets(levels, reference)
    spicerun.run("front", spicerun.deck("model front", front_body(supply)))
    fronts = [front_figures(measure.read_table(os.path.join(folder, f"front{code}.txt")), supply) for code in FRONT_CODES]
    parameters["front_level"] = [front["level"] for front in fronts]
    for name in ("droop", "wl_start", "wl_rise", "rwl_start", "rwl_rise"):
        parameters[name] = [front[name] for front in fronts]

    # cells and bit lines
    spicerun.run("currents", spicerun.deck("model currents", currents_body(supply), levels=False))
    parameters.update(read_currents(measure.read_table(os.path.join(folder, "currents_high.txt")),
                                    measure.read_table(os.path.join(folder, "currents_mid.txt")), supply))
    current = 10e-6
    spicerun.run("capacitance", spicerun.deck("model capacitance", capacitance_body(current)))
    table = measure.read_table(os.path.join(folder, "capacitance.txt"))
    time = measure.column(table, "time")
    parameters["c_bl"] = discharge_capacitance(time, measure.column(table, "v(bl)"), current, 0.95 * supply, 0.7 * supply)
    parameters["c_rbl"] = discharge_capacitance(time, measure.column(table, "v(rbl)"), current, 0.95 * supply, 0.5 * supply)

    # sense path
    spicerun.run("sense", spicerun.deck("model sense", sense_body()))
    parameters.update(sense_figures(measure.read_table(os.path.join(folder, "sense.txt")), supply))

    # minimum writing level
    count = [0]

    def trial(level):
        count[0] += 1
        found = spicerun.values(spicerun.run(f"write{count[0]}", spicerun.deck("model write", write_body(level))))
        return spicerun.need(found, "held")[0] < supply / 2
    parameters["w"] = minimum_writing_level(trial, 0.45, supply - 0.05, 0.007)
    return parameters, count[0]


def main():
    supply = float(spicerun.environment("SIGNOFF_VDD"))
    reference = float(spicerun.environment("SIGNOFF_VREF"))
    folder = spicerun.environment("SIGNOFF_DIR")
    parameters, write_trials = block_parameters(folder, supply, reference)

    # the model's search and read, then the transistor read at its code
    found = run_model(folder, parameters, supply, reference)
    code = int(found["code"])
    model_table = measure.read_table(os.path.join(folder, "model_trace.txt"))
    first, _ = read_access(model_table, 1e-9 * found["first_read_ns"], supply)
    word, model_access = read_access(model_table, 1e-9 * found["check_read_ns"], supply)
    if first != WORD or word != ~WORD & 0xFFFF or model_access is None:
        raise ModelError(f"the model read {first:#06x} and {word:#06x}")

    spicerun.run("read", spicerun.deck("model read", read_body(code)))
    read_table = measure.read_table(os.path.join(folder, "read.txt"))
    first, _ = read_access(read_table, 1e-9 * READ_EDGES_NS[1], supply)
    word, transistor_access = read_access(read_table, 1e-9 * READ_EDGES_NS[3], supply)
    if first != WORD or word != ~WORD & 0xFFFF or transistor_access is None:
        raise ModelError(f"the transistors read {first:#06x} and {word:#06x} at code {code}")
    vwl = measure.value_at(measure.column(read_table, "time"), measure.column(read_table, "v(vwl)"),
                           1e-9 * (READ_EDGES_NS[3] - 0.5))

    level = found["level_v"]
    top = found["top_v"]
    out = {
        "code": code,
        "cal_fail": int(found["cal_fail"]),
        "cal_clip": int(found["cal_clip"]),
        "cal_floor": int(found["cal_floor"]),
        "search_cycles": int(found["search_cycles"]),
        "level_mv": 1e3 * level,
        "transistor_level_mv": 1e3 * vwl,
        "droop_mv": 1e3 * (level - top),
        "w_mv": 1e3 * parameters["w"],
        "write_trials": write_trials,
        "cell_current_ua": 1e6 * interpolate(top, parameters["current_level"], parameters["cell_high"]),
        "replica_current_ua": 1e6 * interpolate(top, parameters["current_level"], parameters["replica_high"]),
        "c_bl_ff": 1e15 * parameters["c_bl"],
        "c_rbl_ff": 1e15 * parameters["c_rbl"],
        "split_mv": 1e3 * found["split_v"],
        "trip_ns": found["trip_ns"],
        "sae_ns": found["sae_ns"],
        "access_ns": 1e9 * model_access,
        "transistor_access_ns": 1e9 * transistor_access,
        "access_err_pct": error_pct(model_access, transistor_access),
    }
    print(measure.figures_text(out))


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SpiceError, measure.MeasureError, ModelError) as error:
        sys.exit(f"model: {error}")
