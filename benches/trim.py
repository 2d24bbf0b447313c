"""Trim bench: the search, the level of every code, and the monitor row's minimum writing level."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import measure, monitor, spicerun  # noqa: E402

BITS = range(16)
MONITOR_ROW = 15
BOARD = 0xAAAA  # checkerboard of the odd monitor row
FLAGS = ("cal_fail", "cal_clip", "cal_floor")
OUTPUTS = [f"q{bit}" for bit in BITS] + ["ready", *FLAGS] + [f"code{bit}" for bit in range(4)]
BRINGUP = os.path.join(spicerun.ROOT, "benches", "bringup.spice")
TIGHT_RELTOL = 1e-4


# A mismatch sample is drawn device by device in the order of the deck, so
# every deck of one sample holds exactly these instances after the bring-up,
# in this order. The trials and the ladder replace lunwl_ctrl's co-simulation
# by sources, which draw nothing.
def die_lines():
    """The IP with its user port held idle, and the loads on its outputs."""
    q = " ".join(f"q{bit}" for bit in BITS)
    idle = " ".join("idle" for _ in BITS)
    return ["xidle idle vbench 0 sg13g2_tielo",
            f"xdut clk rst_n idle idle idle idle idle idle {idle} idle {q} ready cal_fail cal_clip cal_floor "
            "code0 code1 code2 code3 vref vwl vdd vdda 0 lunwl_selftrim",
            *(f"xl{net} {net} 0 cparasitic c=3f" for net in OUTPUTS)]


def bringup(sources):
    """benches/bringup.spice with the named sources given other values; every other line stays as it is."""
    with open(BRINGUP) as handle:
        lines = handle.read().splitlines()
    found = set()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() in sources:
            found.add(words[0].lower())
            lines[index] = f"{words[0]} {sources[words[0].lower()]}"
    if found != set(sources):
        raise spicerun.SpiceError(f"bringup.spice has no source {', '.join(sorted(set(sources) - found))}")
    return "\n".join(lines)


LOGIC_MODEL = re.compile(r"(?im)^\.model\s+lunwl_logic\s+d_cosim\b.*\n")
LOGIC_INSTANCE = re.compile(r"(?im)^actrl\s+\[([^\]]*)\]\s*\n\+\s*\[([^\]]*)\]\s*lunwl_logic[ \t]*$")


def logic_replaced(top, drives):
    """top.spice with the co-simulated lunwl_ctrl taken out and each of its outputs (g_NAME) driven from
    a source of its own through the to_logic bridge. drives maps every NAME to the source's value."""
    instance = LOGIC_INSTANCE.search(top)
    if not instance or not LOGIC_MODEL.search(top):
        raise spicerun.SpiceError("top.spice has no d_cosim instance actrl of lunwl_logic")
    outputs = instance[2].split()
    if not all(net.lower().startswith("g_") for net in outputs):
        raise spicerun.SpiceError(f"actrl has outputs without the g_ prefix: {' '.join(outputs)}")
    names = [net[2:].lower() for net in outputs]
    missing, extra = set(names) - set(drives), set(drives) - set(names)
    if missing or extra:
        raise spicerun.SpiceError(f"logic outputs without a drive: {sorted(missing)}, drives without an output: {sorted(extra)}")
    lines = [f"vdrive_{name} drive_{name} vss {drives[name]}" for name in names]
    lines += [f"adrive [{' '.join(f'drive_{name}' for name in names)}]", f"+ [{' '.join(outputs)}] to_logic"]
    text = top[:instance.start()] + "\n".join(lines) + top[instance.end():]
    return LOGIC_MODEL.sub("", text)


def die_edit(netlist, drives=None):
    """Level edits of every deck of one sample: the monitor slice, and the logic replaced where drives are given."""
    def edit(path, text):
        if path.endswith("array.spice"):
            return monitor.monitor_slice(netlist, text)
        if path.endswith("top.spice") and drives is not None:
            return logic_replaced(text, drives)
        return text
    return edit


MONITOR_CELLS = [f"v(xdut.xmacro.xarray.xrow{MONITOR_ROW}.x{bit}.q)" for bit in BITS]
SEARCH_WAVES = ["v(clk)", "v(vwl)", "v(xdut.xmacro.vdac)", "v(xdut.m_en)", "v(xdut.m_we)",
                f"v(xdut.xmacro.wl{MONITOR_ROW})", *(f"v(code{bit})" for bit in range(4)), *MONITOR_CELLS]


def search_body(supply, stop_ns=1260, reltol=None):
    """The IP from power-up through the search, with the user port held idle."""
    half = supply / 2
    return f"""
.include $ROOT/build/benches/powerup_top.ic
.include $ROOT/benches/bringup.spice
{chr(10).join(die_lines())}
.control
set num_threads=1
set xtrtol=7
option method=gear{f" reltol={reltol}" if reltol else ""}
option klu
save v(rst_n) v(ready) v(cal_fail) v(cal_clip) v(cal_floor) {' '.join(SEARCH_WAVES)}
tran 0.5n {stop_ns}n 0 2n
meas tran t_release when v(rst_n)={half} rise=1
meas tran t_ready when v(ready)={half} rise=1
meas tran vwl_end find v(vwl) at={stop_ns - 5}n
{chr(10).join(f'meas tran bit{bit}_end find v(code{bit}) at={stop_ns - 5}n' for bit in range(4))}
{chr(10).join(f'meas tran {flag}_end find v({flag}) at={stop_ns - 5}n' for flag in FLAGS)}
set wr_singlescale
set wr_vecnames
wrdata search.txt {' '.join(SEARCH_WAVES)}
.endc
"""


def search_result(found, supply):
    """(code, settled vwl, flags) after the search, or None when ready never rose."""
    if "t_ready" not in found:
        return None
    code = sum((value > supply / 2) << bit for bit, value in enumerate(spicerun.need(found, *(f"bit{bit}_end" for bit in range(4)))))
    flags = {flag: int(found[f"{flag}_end"] > supply / 2) for flag in FLAGS if f"{flag}_end" in found}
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


def trial_sources(reference, clock):
    """Bring-up sources of a trial: supplies and vref ramped from zero, the IP's rst_n held low."""
    ramp = f"pwl(0 0 {RAMP_NS}n {{vdd}})"
    return {"vdd": f"vdd 0 {ramp}", "vdda": f"vdda 0 {ramp}", "vbench": f"vbench 0 {ramp}",
            "vref": f"vref_source 0 pwl(0 0 {RAMP_NS}n {reference:.6f})", "vrst": "rst_source 0 0",
            "vclk": f"clk_source 0 {clock}"}


def control_lines(reltol):
    # the bridges in place of the logic would cut trtol to 1, as in the search
    return [".control", "set num_threads=1", "set xtrtol=7",
            "option method=gear" + (f" reltol={reltol}" if reltol else ""), "option klu"]


def write_drives():
    """lunwl_ctrl's outputs in a trial: the monitor row at code 15, written with the checkerboard, its
    inverse and the checkerboard again, each write followed by a read of the row, as the search does.

    Rising clock edges fall at START_NS + 20 (write), 30 (read), 40 (write),
    50 (read), 60 (write) and 70 (read); the inputs change at the falling
    edges before them.
    """
    t = START_NS
    high = "{vdd}"
    d_odd = f"pwl(0 {{vdd}} {t + 35}n {{vdd}} {t + 35.1}n 0 {t + 55}n 0 {t + 55.1}n {{vdd}})"
    d_even = f"pwl(0 0 {t + 35}n 0 {t + 35.1}n {{vdd}} {t + 55}n {{vdd}} {t + 55.1}n 0)"
    we = (f"pwl(0 {{vdd}} {t + 25}n {{vdd}} {t + 25.1}n 0 {t + 35}n 0 {t + 35.1}n {{vdd}} {t + 45}n {{vdd}} "
          f"{t + 45.1}n 0 {t + 55}n 0 {t + 55.1}n {{vdd}} {t + 65}n {{vdd}} {t + 65.1}n 0)")
    drives = {"m_rst_n": f"pwl(0 0 {t + 12}n 0 {t + 12.1}n {{vdd}})", "m_en": high, "m_we": we, "ready": "0"}
    drives.update({flag: "0" for flag in FLAGS})
    drives.update({f"m_addr{bit}": high for bit in range(4)})
    drives.update({f"code{bit}": high for bit in range(4)})
    drives.update({f"m_din{bit}": d_odd if BOARD >> bit & 1 else d_even for bit in BITS})
    return drives


def write_body(trial, reltol=None):
    """The IP of the search deck with vref at the trial level and lunwl_ctrl replaced by write_drives;
    every monitor cell's q is taken at the end of each read cycle.

    A write near the threshold flips its cell only partly while the word line
    is high and the cell finishes the flip in the next nanoseconds (design
    notes, slow flip near the minimum writing level); the read of the next
    cycle then either completes it or flips the cell back, as it does in the
    search. Judged at the end of the write cycle, such a write was counted as
    failed though the search reads it back.
    """
    t = START_NS
    clock = f"pulse(0 {{vdd}} {t + 20}n 100p 100p 4.9n 10n)"
    lines = [".include $ROOT/build/benches/powerup_top.ic", bringup(trial_sources(trial, clock)), *die_lines()]
    # no 2 ns step limit here, as the search has: with it a trial at fs_hot stopped on too small a time step in the ramp
    lines += control_lines(reltol)
    lines += [f"save v(vwl) {' '.join(MONITOR_CELLS)}", f"tran 0.5n {t + 80}n",
              f"meas tran vwl_settled find v(vwl) at={t + 19}n", f"meas tran vwl_early find v(vwl) at={t - 41}n"]
    for cycle, moment in enumerate((39, 59, 79)):
        for bit in BITS:
            lines.append(f"meas tran c{cycle}b{bit} find {MONITOR_CELLS[bit]} at={t + moment}n")
    lines.append(".endc")
    return "\n".join(lines)


def writes(found, supply):
    """Whether all three writes of write_body landed in every cell."""
    words = (BOARD, ~BOARD & 0xFFFF, BOARD)
    names = [(f"c{cycle}b{bit}", bool(word >> bit & 1)) for cycle, word in enumerate(words) for bit in BITS]
    levels = spicerun.need(found, *(name for name, _ in names))
    return all((level > supply / 2) == wanted for level, (_, wanted) in zip(levels, names))


# The ladder holds code 0 from the ramp to LADDER_NS[0], then code 15 to
# LADDER_NS[1]. ladder_drift_mv, the move of vwl over the last 60 ns, shows
# whether the upward step of 15 codes had settled.
LADDER_NS = (600, 900)


def ladder_drives():
    """lunwl_ctrl's outputs in the ladder run: the macro held in reset, code 0 then code 15."""
    code = f"pwl(0 0 {LADDER_NS[0]}n 0 {LADDER_NS[0] + 0.1}n {{vdd}})"
    drives = {name: "0" for name in ("m_rst_n", "m_en", "m_we", "ready", *FLAGS)}
    drives.update({f"m_addr{bit}": "0" for bit in range(4)})
    drives.update({f"m_din{bit}": "0" for bit in BITS})
    drives.update({f"code{bit}": code for bit in range(4)})
    return drives


def ladder_body(reference, reltol=None):
    """The IP of the search deck idle, with vref at the corner's value, for the ends of its own ladder."""
    low, high = LADDER_NS
    lines = [".include $ROOT/build/benches/powerup_top.ic", bringup(trial_sources(reference, "0")), *die_lines()]
    lines += control_lines(reltol)
    lines += ["save v(vwl)", f"tran 0.5n {high}n", f"meas tran ladder_low find v(vwl) at={low - 5}n",
              f"meas tran ladder_high find v(vwl) at={high - 5}n", f"meas tran ladder_high_early find v(vwl) at={high - 65}n",
              ".endc"]
    return "\n".join(lines)


DRAWN_SHOW = "show n : delvto nsmm_rsh"


def drawn_body(body):
    """A deck body cut to its devices, printing what the sample drew for each MOS and each resistor."""
    if ".control" not in body:
        raise spicerun.SpiceError("the deck has no .control block")
    return body[:body.index(".control")] + f".control\n{DRAWN_SHOW}\nquit\n.endc\n"


def drawn(log):
    """The values of every 'delvto' and 'nsmm_rsh' row of an ngspice show table, in the order printed."""
    values = []
    for line in log.splitlines():
        words = line.split()
        if words and words[0] in ("delvto", "nsmm_rsh"):
            values += [(words[0], word) for word in words[1:]]
    numbers = [word for _, word in values if not word.startswith("?")]
    if not numbers:
        raise spicerun.SpiceError("the log shows no drawn device parameter")
    for word in numbers:
        try:
            float(word)
        except ValueError:
            raise spicerun.SpiceError(f"drawn value {word} is not a number") from None
    return values


def same_die(first, second):
    """Number of drawn values compared; raises when the two lists are not the same die."""
    if len(first) != len(second):
        raise spicerun.SpiceError(f"the decks show {len(first)} and {len(second)} drawn values")
    differ = sum(a != b for a, b in zip(first, second))
    if differ:
        raise spicerun.SpiceError(f"{differ} of {len(first)} drawn values differ between the decks, so they are two dies")
    return sum(not word.startswith("?") for _, word in first)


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


def moved_to(levels, ends):
    """levels moved so that their ends become ends, by a shift that runs linearly over the codes."""
    if len(levels) < 2:
        raise ValueError("fewer than two levels")
    low, high = ends[0] - levels[0], ends[1] - levels[-1]
    return [level + low + (high - low) * code / (len(levels) - 1) for code, level in enumerate(levels)]


def largest_drift(trials):
    """Largest |settled - early| over (settled, early) vwl pairs of the write trials."""
    if not trials:
        raise ValueError("no write trial")
    return max(abs(settled - early) for settled, early in trials)


def largest_step(levels):
    if len(levels) < 2:
        raise ValueError("fewer than two levels")
    return max(abs(b - a) for a, b in zip(levels, levels[1:]))


def run_retried(name, title, body, edit, tight=None):
    """Log of the deck that body(reltol) makes. A run that stops on too small a time step, which the
    kit's MOS models do at some corners, is run once more as NAME_tight with reltol 1e-4; tight, a
    list, then gets the name."""
    try:
        return spicerun.run(name, spicerun.deck(title, body(None), edit=edit))
    except spicerun.SpiceError as error:
        if "timestep too small" not in str(error).lower():
            raise
    log = spicerun.run(f"{name}_tight", spicerun.deck(title, body(TIGHT_RELTOL), edit=edit))
    if tight is not None:
        tight.append(name)
    return log


def run_search(title, supply, edit, tight=None):
    return run_retried("search", title, lambda reltol: search_body(supply, reltol=reltol), edit, tight)


def main():
    supply = float(spicerun.environment("SIGNOFF_VDD"))
    reference = float(spicerun.environment("SIGNOFF_VREF"))
    mismatch = bool(os.environ.get("SIGNOFF_SEED"))
    with open(spicerun.environment("SIGNOFF_NETLIST")) as handle:
        netlist = handle.read()
    out = {}
    tight = []

    found = spicerun.values(spicerun.run("levels", spicerun.deck("trim levels", levels_body(), levels=False)))
    levels = spicerun.need(found, *(f"level{code}" for code in range(16)))
    out["level0_mv"] = 1e3 * levels[0]
    out["level15_mv"] = 1e3 * levels[15]
    out["step_max_mv"] = 1e3 * largest_step(levels)
    out["headroom_mv"] = 1e3 * (supply - levels[15])

    # the search and the trials select the monitor row alone
    search_edit = die_edit(netlist)
    write_edit = die_edit(netlist, write_drives())

    # Under mismatch the levels deck is another die, so the ends of the ladder
    # that the spans need are taken from the search's die as well.
    ends = (levels[0], levels[15])
    if mismatch:
        ladder_edit = die_edit(netlist, ladder_drives())
        shown = [drawn(spicerun.run(name, spicerun.deck(name, drawn_body(body), edit=edit)))
                 for name, body, edit in (("drawn_search", search_body(supply), search_edit),
                                          ("drawn_write", write_body(reference), write_edit),
                                          ("drawn_ladder", ladder_body(reference), ladder_edit))]
        out["die_values"] = min(same_die(shown[0], other) for other in shown[1:])
        found = spicerun.values(run_retried("ladder", "trim ladder", lambda reltol: ladder_body(reference, reltol), ladder_edit, tight))
        ends = spicerun.need(found, "ladder_low", "ladder_high")
        out["ladder_level0_mv"] = 1e3 * ends[0]
        out["ladder_level15_mv"] = 1e3 * ends[1]
        out["ladder_drift_mv"] = 1e3 * abs(found["ladder_high"] - spicerun.need(found, "ladder_high_early")[0])

    found = spicerun.values(run_search("trim search", supply, search_edit, tight))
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
        log = run_retried(f"write{count[0]}", "trim write", lambda reltol: write_body(level, reltol), write_edit, tight)
        found = spicerun.values(log)
        settled, early = spicerun.need(found, "vwl_settled", "vwl_early")
        pairs.append((settled, early))
        return writes(found, supply), settled

    # start next to the searched code and fall back to the whole range when the
    # threshold lies outside, so that a wrong search can't bias the bisection;
    # under mismatch the window follows the search's die, whose ladder can sit
    # as far from the levels deck's as the window's 10 mV
    lowest = None
    if result is not None:
        low, high = search_window(moved_to(levels, ends), result[0], supply)
        lowest = minimum_writing_level(trial, low, high, 0.004)
    if lowest is None:
        lowest = minimum_writing_level(trial, 0.45, supply - 0.08, 0.004)
    out["write_trials"] = count[0]
    out["tight_runs"] = len(tight)
    if pairs:
        # how far vwl still moved over the 60 ns before the first write, worst trial
        out["trial_drift_mv"] = 1e3 * largest_drift(pairs)
    if lowest is not None:
        out["w_mv"] = 1e3 * lowest
        out["span_low_mv"] = 1e3 * (lowest - ends[0])
        out["span_high_mv"] = 1e3 * (ends[1] - lowest)
        if result is not None:
            # the level that the search left on its own die, not the levels deck's
            out["margin_mv"] = 1e3 * (result[1] - lowest)

    print(measure.figures_text(out))
    if tight:
        print(f"runs repeated with reltol {TIGHT_RELTOL:g}: {' '.join(tight)}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except spicerun.SpiceError as error:
        sys.exit(f"trim: {error}")
