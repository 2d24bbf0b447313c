"""Trim bench: the search, the level of every code, and the monitor row's minimum writing level."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import measure, monitor, spicerun  # noqa: E402

BITS = range(16)
MONITOR_ROW = 15
BOARD = 0xAAAA  # checkerboard of the odd monitor row


def search_body(supply, stop_ns=1260, reltol=None):
    """The IP from power-up through the search, with the user port held idle."""
    half = supply / 2
    q = " ".join(f"q{bit}" for bit in BITS)
    return f"""
.include $ROOT/build/benches/powerup_top.ic
.include $ROOT/benches/bringup.spice
xidle idle vbench 0 sg13g2_tielo
xdut clk rst_n idle idle idle idle idle idle {' '.join('idle' for _ in BITS)} idle {q} ready cal_fail cal_clip cal_floor code0 code1 code2 code3 vref vwl vdd vdda 0 lunwl_selftrim
{chr(10).join(f'xl{net} {net} 0 cparasitic c=3f' for net in q.split() + ['ready', 'cal_fail', 'cal_clip', 'cal_floor', 'code0', 'code1', 'code2', 'code3'])}
.control
set num_threads=1
set xtrtol=7
option method=gear{f" reltol={reltol}" if reltol else ""}
option klu
save v(rst_n) v(ready) v(vwl) v(code0) v(code1) v(code2) v(code3) v(cal_fail) v(cal_clip) v(cal_floor)
tran 0.5n {stop_ns}n 0 2n
meas tran t_release when v(rst_n)={half} rise=1
meas tran t_ready when v(ready)={half} rise=1
meas tran vwl_end find v(vwl) at={stop_ns - 5}n
{chr(10).join(f'meas tran bit{bit}_end find v(code{bit}) at={stop_ns - 5}n' for bit in range(4))}
{chr(10).join(f'meas tran {flag}_end find v({flag}) at={stop_ns - 5}n' for flag in ('cal_fail', 'cal_clip', 'cal_floor'))}
.endc
"""


def search_result(found, supply):
    """(code, settled vwl, flags) after the search, or None when ready never rose."""
    if "t_ready" not in found:
        return None
    code = sum((value > supply / 2) << bit for bit, value in enumerate(spicerun.need(found, *(f"bit{bit}_end" for bit in range(4)))))
    flags = {flag: int(found[f"{flag}_end"] > supply / 2) for flag in ("cal_fail", "cal_clip", "cal_floor") if f"{flag}_end" in found}
    return code, spicerun.need(found, "vwl_end")[0], flags


def levels_body():
    """wl_dac and wl_regulator with 17 idle row drivers, at every code by operating point."""
    lines = [
        "vdd vdd 0 {vdd}",
        "vref vref_source 0 {vref}",
        "rref vref_source vref 100",
        "xdac vref code0 code1 code2 code3 vdac vdd 0 wl_dac",
        "xregulator vdac vwl vwl vdd 0 wl_regulator",
        "xidle idle vdd 0 sg13g2_tielo",
    ]
    lines += [f"xrd{row} idle idle idle wl{row} vwl vdd 0 row_driver" for row in range(17)]
    lines += [f"xcw{row} wl{row} 0 cparasitic c=10f" for row in range(17)]
    for bit in range(4):
        lines.append(f"vcode{bit} code_source{bit} 0 0")
        lines.append(f"xcode{bit} code{bit} code_source{bit} vdd 0 sg13g2_buf_1")
    lines += [".control", "set num_threads=1"]
    for code in range(16):
        for bit in range(4):
            lines.append(f"alter vcode{bit} dc = {'{vdd}' if code >> bit & 1 else 0}")
        lines += ["op", f"let level{code} = v(vwl)", f"print level{code}"]
    lines.append(".endc")
    return "\n".join(lines)


# Each trial ramps its supplies from zero, so that its operating point is
# trivial. Started with the supplies up, the whole macro needed minutes of gmin
# stepping for every trial. The writes start 580 ns after the ramp: the startup
# row allows 500 ns, and at fs_hot a trial near 0.68 V still sat 27 mV under its
# level 300 ns after the ramp (design notes, write trials before the level
# settled). vwl_settled records the level the trial really ran at.
RAMP_NS = 20
START_NS = 600


def write_body(trial):
    """The macro at code 15 with vref at the trial level: write the checkerboard, its inverse and the
    checkerboard again into the monitor row, each write followed by a read of the row, as the search
    does, and take every cell's q at the end of each read cycle.

    A write near the threshold flips its cell only partly while the word line
    is high and the cell finishes the flip in the next nanoseconds (design
    notes, slow flip near the minimum writing level); the read of the next
    cycle then either completes it or flips the cell back, as it does in the
    search. Judged at the end of the write cycle, such a write was counted as
    failed though the search reads it back.
    """
    t = START_NS
    # rising edges at t+20 (write), t+30 (read), t+40 (write), t+50 (read), t+60 (write), t+70 (read);
    # inputs change at the falling edges before them
    d_odd = f"pwl(0 {{vdd}} {t + 35}n {{vdd}} {t + 35.1}n 0 {t + 55}n 0 {t + 55.1}n {{vdd}})"
    d_even = f"pwl(0 0 {t + 35}n 0 {t + 35.1}n {{vdd}} {t + 55}n {{vdd}} {t + 55.1}n 0)"
    we = (f"pwl(0 {{vdd}} {t + 25}n {{vdd}} {t + 25.1}n 0 {t + 35}n 0 {t + 35.1}n {{vdd}} {t + 45}n {{vdd}} "
          f"{t + 45.1}n 0 {t + 55}n 0 {t + 55.1}n {{vdd}} {t + 65}n {{vdd}} {t + 65.1}n 0)")
    ramp = f"pwl(0 0 {RAMP_NS}n {{vdd}})"
    lines = [
        ".include $ROOT/build/benches/powerup_macro.ic",
        f"vdd vdd 0 {ramp}",
        f"vdda vdda 0 {ramp}",
        f"vbench vbench 0 {ramp}",
        f"vref vref_source 0 pwl(0 0 {RAMP_NS}n {trial:.6f})",
        "rref vref_source vref 100",
        f"vrst rst_source 0 pwl(0 0 {t + 12}n 0 {t + 12.1}n {{vdd}})",
        "xrst rst_n rst_source vbench 0 sg13g2_buf_2",
        f"vclk clk_source 0 pulse(0 {{vdd}} {t + 20}n 100p 100p 4.9n 10n)",
        "xclk clk clk_source vbench 0 sg13g2_buf_8",
        "xhigh high vbench 0 sg13g2_tiehi",
        f"vwe we_source 0 {we}",
        "xwe we we_source vbench 0 sg13g2_buf_2",
        f"vodd odd_source 0 {d_odd}",
        f"veven even_source 0 {d_even}",
        "xodd odd odd_source vbench 0 sg13g2_buf_4",
        "xeven even even_source vbench 0 sg13g2_buf_4",
    ]
    data = " ".join("odd" if BOARD >> bit & 1 else "even" for bit in BITS)
    q = " ".join(f"q{bit}" for bit in BITS)
    lines.append(f"xdut clk rst_n high we high high high high {data} {q} high high high high vref vwl vdd vdda 0 lunwl_macro")
    lines += [f"xl{bit} q{bit} 0 cparasitic c=5f" for bit in BITS]
    # no 2 ns step limit here, as the search has: with it a trial at fs_hot stopped on too small a time step in the ramp
    lines += [".control", "set num_threads=1", f"save v(vwl) {' '.join(f'v(xdut.xarray.xrow{MONITOR_ROW}.x{bit}.q)' for bit in BITS)}",
              "option klu", f"tran 0.5n {t + 80}n", f"meas tran vwl_settled find v(vwl) at={t + 19}n",
              f"meas tran vwl_early find v(vwl) at={t - 41}n"]
    for cycle, moment in enumerate((39, 59, 79)):
        for bit in BITS:
            lines.append(f"meas tran c{cycle}b{bit} find v(xdut.xarray.xrow{MONITOR_ROW}.x{bit}.q) at={t + moment}n")
    lines.append(".endc")
    return "\n".join(lines)


def writes(found, supply):
    """Whether all three writes of write_body landed in every cell."""
    words = (BOARD, ~BOARD & 0xFFFF, BOARD)
    names = [(f"c{cycle}b{bit}", bool(word >> bit & 1)) for cycle, word in enumerate(words) for bit in BITS]
    levels = spicerun.need(found, *(name for name, _ in names))
    return all((level > supply / 2) == wanted for level, (_, wanted) in zip(levels, names))


def minimum_writing_level(trial, low, high, resolution):
    """Bisect the lowest level that writes. trial(level) gives (writes, settled vwl).

    The ends are tried only when the bisection runs into one of them, so a
    threshold inside the range costs no trial at either end. Returns the
    settled vwl of the lowest passing trial, or None when the range does not
    hold the threshold (high fails, or low already writes).
    """
    bottom, top = low, high
    best, failed = None, False
    while high - low > resolution:
        middle = (low + high) / 2
        passed, settled = trial(middle)
        if passed:
            high, best = middle, settled
        else:
            low, failed = middle, True
    if best is None:
        passed, settled = trial(top)
        return settled if passed else None
    if not failed:
        passed, _ = trial(bottom)
        return None if passed else best
    return best


def search_window(levels, code, supply):
    """Bisection range around the minimum writing level that a search ending at code implies.

    The search chose code = c + 2, with c the lowest code that wrote, so the
    threshold lies between the levels of c - 1 and c, less the droop that the
    search saw. Each whole-macro trial costs minutes, so the range is kept to
    these two codes and 10 mV either side.
    """
    low = levels[max(code - 3, 0)] - 0.01
    high = min(levels[max(code - 2, 0)] + 0.01, supply - 0.08)
    return low, high


def largest_drift(trials):
    """Largest |settled - early| over (settled, early) vwl pairs of the write trials."""
    if not trials:
        raise ValueError("no write trial")
    return max(abs(settled - early) for settled, early in trials)


def largest_step(levels):
    if len(levels) < 2:
        raise ValueError("fewer than two levels")
    return max(abs(b - a) for a, b in zip(levels, levels[1:]))


def run_search(title, supply, edit):
    """Log of the search deck. A run that stops on too small a time step, which the
    kit's MOS models do at some corners, is run once more with reltol 1e-4."""
    try:
        return spicerun.run("search", spicerun.deck(title, search_body(supply), edit=edit))
    except spicerun.SpiceError as error:
        if "timestep too small" not in str(error).lower():
            raise
    return spicerun.run("search_tight", spicerun.deck(title, search_body(supply, reltol=1e-4), edit=edit))


def main():
    supply = float(spicerun.environment("SIGNOFF_VDD"))
    with open(spicerun.environment("SIGNOFF_NETLIST")) as handle:
        netlist = handle.read()
    out = {}

    # the search and the trials select the monitor row alone
    def edit(path, text):
        return monitor.monitor_slice(netlist, text) if path.endswith("array.spice") else text

    found = spicerun.values(spicerun.run("levels", spicerun.deck("trim levels", levels_body(), levels=False)))
    levels = spicerun.need(found, *(f"level{code}" for code in range(16)))
    out["level0_mv"] = 1e3 * levels[0]
    out["level15_mv"] = 1e3 * levels[15]
    out["step_max_mv"] = 1e3 * largest_step(levels)
    out["headroom_mv"] = 1e3 * (supply - levels[15])

    found = spicerun.values(run_search("trim search", supply, edit))
    result = search_result(found, supply)
    if result is not None:
        code, settled, flags = result
        out["code"] = code
        out["vwl_search_mv"] = 1e3 * settled
        out.update(flags)

    count = [0]
    pairs = []

    def trial(level):
        count[0] += 1
        found = spicerun.values(spicerun.run(f"write{count[0]}", spicerun.deck("trim write", write_body(level), edit=edit)))
        settled, early = spicerun.need(found, "vwl_settled", "vwl_early")
        pairs.append((settled, early))
        return writes(found, supply), settled

    # start next to the searched code and fall back to the whole range when the
    # threshold lies outside, so that a wrong search can't bias the bisection
    lowest = None
    if result is not None:
        low, high = search_window(levels, result[0], supply)
        lowest = minimum_writing_level(trial, low, high, 0.004)
    if lowest is None:
        lowest = minimum_writing_level(trial, 0.45, supply - 0.08, 0.004)
    out["write_trials"] = count[0]
    if pairs:
        # how far vwl still moved over the 60 ns before the first write, worst trial
        out["trial_drift_mv"] = 1e3 * largest_drift(pairs)
    if lowest is not None:
        out["w_mv"] = 1e3 * lowest
        out["span_low_mv"] = 1e3 * (lowest - levels[0])
        out["span_high_mv"] = 1e3 * (levels[15] - lowest)
        if result is not None:
            out["margin_mv"] = 1e3 * (levels[result[0]] - lowest)

    print(measure.figures_text(out))


if __name__ == "__main__":
    try:
        main()
    except spicerun.SpiceError as error:
        sys.exit(f"trim: {error}")
