"""Monitor slice of the array for the searches of the trim and rsnm benches."""

import re

from benches import spicerun

MONITOR_ROW = 15
IDLE_ROWS = ([row for row in range(0, 15, 2)], [row for row in range(1, 15, 2)])
ROW_LINE = re.compile(r"^(xrow(\d+)\s+wl\d+\s.*\s)array_row\s*$", re.IGNORECASE | re.MULTILINE)
ROW_CELL = re.compile(r"(?ims)^\.subckt\s+array_row\s[^\n]*\n(.*?)^\.ends")
WIRE_LINE = re.compile(r"^x\S+\s+wl\s+vss\s+cparasitic\s.*$", re.IGNORECASE | re.MULTILINE)


def access_cells(netlist, wires):
    """The idle rows as bit-line load: the access devices of every even row (holding 0) merged into
    row 0 and those of every odd row (holding 1) into row 1, and the word-line wire of every row."""
    match = re.search(r"(?ims)^\.subckt\s+bitcell\s+[^\n]*\n(.*?)^\.ends", netlist)
    if not match:
        raise spicerun.SpiceError("the netlist has no .subckt bitcell")
    access = [line.split() for line in match[1].replace("\n+", " ").splitlines()
              if len(line.split()) > 4 and line.split()[2] == "wl"]
    if len(access) != 2:
        raise spicerun.SpiceError(f"bitcell has {len(access)} devices on wl, not 2")
    cells = []
    for held, (low, high) in enumerate((("vss", "vdda"), ("vdda", "vss"))):
        rows = len(IDLE_ROWS[held])
        body = [" ".join(multiplied(words, rows)).replace(" qb ", f" {high} ").replace(" q ", f" {low} ") for words in access]
        cells += [f".subckt bitcell_access{held} bl blb wl vdda vss", *body, f".ends bitcell_access{held}"]
    ports = " ".join(f"bl{bit} blb{bit}" for bit in range(16))
    for held in (0, 1):
        cells.append(f".subckt array_access_row{held} wl {ports} vdda vss")
        cells += [f"x{bit} bl{bit} blb{bit} wl vdda vss bitcell_access{held}" for bit in range(16)]
        cells += [*wires, f".ends array_access_row{held}"]
    cells += [f".subckt array_wire_row wl {ports} vdda vss", *wires, ".ends array_wire_row"]
    return "\n".join(cells)


def multiplied(words, count):
    """A device line with its multiplier m set to count times its own."""
    factor = [index for index, word in enumerate(words) if word.lower().startswith("m=")]
    if len(factor) > 1:
        raise spicerun.SpiceError(f"two multipliers in {' '.join(words)}")
    if not factor:
        return [*words, f"m={count}"]
    try:
        own = float(words[factor[0]][2:])
    except ValueError:
        raise spicerun.SpiceError(f"multiplier {words[factor[0]]} is not a number") from None
    return [*words[:factor[0]], f"m={own * count:g}", *words[factor[0] + 1:]]


def monitor_slice(netlist, array):
    """The array with the monitor row whole and every other row reduced to bit-line and word-line load.

    The search only ever selects the monitor row, so the other rows matter as
    bit-line load and their word lines stay low. Their storage nodes can be tied
    (even rows hold 0, odd rows 1), and the access devices of all even rows act
    as one device of eight times the width, as do the seven odd rows. Every row
    keeps the word-line wire of array_row. This takes about two fifths of the
    devices out of a search.
    """
    rows = {int(match[2]) for match in ROW_LINE.finditer(array)}
    if rows != set(range(16)):
        raise spicerun.SpiceError(f"the array has rows {sorted(rows)}, not 0 to 15")
    row_cell = ROW_CELL.search(array)
    if not row_cell:
        raise spicerun.SpiceError("the array has no .subckt array_row")
    wires = WIRE_LINE.findall(row_cell[1])
    if not wires:
        raise spicerun.SpiceError("array_row has no word-line wire")

    def reduce(match):
        row = int(match[2])
        if row == MONITOR_ROW:
            return match[0]
        return f"{match[1]}array_access_row{row}" if row in (0, 1) else f"{match[1]}array_wire_row"
    return access_cells(netlist, wires) + "\n" + ROW_LINE.sub(reduce, array)
