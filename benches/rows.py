"""Row-address bench: lunwl_macro alone writes a distinct word into each of its 16 rows and reads them all back."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import measure, spicerun  # noqa: E402

ROWS = range(16)
BITS = range(16)

# Code 12 (930 mV at tt) lies about 160 mV above the minimum writing level
# that the trim bench finds at tt and 270 mV under vdd, so every row that is
# reached writes with margin and a missed bit points at the addressing.
CODE = 12

RAMP_NS = 20
# the regulator is within 2 mV of the code 12 level 400 ns after the ramp at tt
START_NS = 400
PERIOD_NS = 10
EDGE_NS = 0.1


def word(row):
    """The row's address and its complement, twice over, so that any two rows differ in four bits."""
    nibble = row | (row ^ 0xF) << 4
    return nibble | nibble << 8


def first_rise_ns(cycle):
    return START_NS + 20 + PERIOD_NS * cycle


def schedule():
    """(we, address, data) of each cycle: a write of every row, then a read of every row."""
    cycles = [(1, row, word(row)) for row in ROWS]
    cycles += [(0, row, word(ROWS[-1])) for row in ROWS]
    return cycles


def pwl(levels):
    """A source that holds levels[0] from time zero and moves to levels[n] at the falling edge before cycle n."""
    points = ["0 {vdd}" if levels[0] else "0 0"]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            moment = first_rise_ns(cycle) - PERIOD_NS / 2
            before, after = ("{vdd}", 0) if levels[cycle - 1] else (0, "{vdd}")
            points.append(f"{moment:g}n {before} {moment + EDGE_NS:g}n {after}")
    return f"pwl({' '.join(points)})"


def read_moments():
    """(row, time in ns) of the end of each read cycle, where q is taken."""
    return [(address, first_rise_ns(cycle) + PERIOD_NS - 1)
            for cycle, (we, address, _) in enumerate(schedule()) if not we]


def body(loose=True):
    cycles = schedule()
    ramp = f"pwl(0 0 {RAMP_NS}n {{vdd}})"
    lines = [
        ".include $ROOT/build/benches/powerup_macro.ic",
        f"vdd vdd 0 {ramp}",
        f"vdda vdda 0 {ramp}",
        f"vbench vbench 0 {ramp}",
        f"vref vref_source 0 pwl(0 0 {RAMP_NS}n {{vref}})",
        "rref vref_source vref 100",
        f"vrst rst_source 0 pwl(0 0 {START_NS + 12}n 0 {START_NS + 12 + EDGE_NS:g}n {{vdd}})",
        "xrst rst_n rst_source vbench 0 sg13g2_buf_2",
        f"vclk clk_source 0 pulse(0 {{vdd}} {first_rise_ns(0)}n {EDGE_NS:g}n {EDGE_NS:g}n 4.9n {PERIOD_NS}n)",
        "xclk clk clk_source vbench 0 sg13g2_buf_8",
        "xhigh high vbench 0 sg13g2_tiehi",
        "xlow low vbench 0 sg13g2_tielo",
    ]

    # user port through kit buffers
    ports = {"we": [we for we, _, _ in cycles]}
    ports.update({f"a{bit}": [address >> bit & 1 for _, address, _ in cycles] for bit in range(4)})
    ports.update({f"d{bit}": [data >> bit & 1 for _, _, data in cycles] for bit in BITS})
    for name, levels in ports.items():
        lines.append(f"v{name} {name}_source 0 {pwl(levels)}")
        lines.append(f"xb{name} {name} {name}_source vbench 0 sg13g2_buf_1")

    code = " ".join("high" if CODE >> bit & 1 else "low" for bit in range(4))
    data = " ".join(f"d{bit}" for bit in BITS)
    q = " ".join(f"q{bit}" for bit in BITS)
    lines.append(f"xdut clk rst_n high we a0 a1 a2 a3 {data} {q} {code} vref vwl vdd vdda 0 lunwl_macro")
    lines += [f"xl{bit} q{bit} 0 cparasitic c=3f" for bit in BITS]

    # Only logic levels at the ends of the cycles are judged, so the second run uses gear with reltol
    # loosened to 5e-3. At tt every q came out within 0.1 mV of a trapezoidal run at the default reltol.
    stop = first_rise_ns(len(cycles))
    lines += [".control", "set num_threads=1", "option klu"]
    if loose:
        lines.append("option method=gear reltol=5e-3")
    lines += [f"save v(vwl) {q}", f"tran 0.5n {stop}n 0 2n",
              f"meas tran vwl_first find v(vwl) at={first_rise_ns(0) - 1}n"]
    for row, moment in read_moments():
        lines += [f"meas tran r{row}b{bit} find v(q{bit}) at={moment}n" for bit in BITS]
    lines.append(".endc")
    return "\n".join(lines)


def score(found, supply):
    """(bits read correctly, rows read whole) from the q levels that body measures."""
    ok_bits = ok_rows = 0
    for row in ROWS:
        levels = spicerun.need(found, *(f"r{row}b{bit}" for bit in BITS))
        right = sum((level > supply / 2) == bool(word(row) >> bit & 1) for bit, level in zip(BITS, levels))
        ok_bits += right
        ok_rows += right == len(BITS)
    return ok_bits, ok_rows


def run_rows():
    """Log of the rows deck, run once more with gear at reltol 5e-3 when it stops on too small a time
    step. In the sign-off of 2026-12-24 started 06:22 UTC gear at 5e-3 stopped in a read (on vref at
    tt, on the reset buffer with the dead address), where trapezoidal integration at the default
    reltol ran through both."""
    try:
        return spicerun.run("rows", spicerun.deck("rows", body(loose=False)))
    except spicerun.SpiceError as error:
        if "timestep too small" not in str(error).lower():
            raise
    return spicerun.run("rows_gear", spicerun.deck("rows", body()))


def main():
    supply = float(spicerun.environment("SIGNOFF_VDD"))
    found = spicerun.values(run_rows())
    bits_ok, rows_ok = score(found, supply)
    print(measure.figures_text({"bits_ok": bits_ok, "rows_ok": rows_ok, "code": CODE,
                                "vwl_mv": 1e3 * spicerun.need(found, "vwl_first")[0]}))


if __name__ == "__main__":
    try:
        main()
    except spicerun.SpiceError as error:
        sys.exit(f"rows: {error}")
