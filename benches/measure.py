"""Waveform measurements of the transistor benches."""

import math
import os


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path} repeats a column name")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path} line {number} has {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns[names[0]]) < 2:
        raise MeasureError(f"{path} holds fewer than two time points")
    return columns


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"the waveforms have no {name}") from None


def crossings(time, value, level, edge):
    """Times at which value crosses level going up (edge 'rise') or down ('fall'), interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(edge)
    found = []
    for n in range(1, len(time)):
        before, after = value[n - 1] - level, value[n] - level
        rising = before < 0 <= after
        falling = before > 0 >= after
        if (edge == "rise" and rising) or (edge == "fall" and falling):
            found.append(time[n - 1] + (time[n] - time[n - 1]) * before / (before - after))
    return found


def value_at(time, value, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:g} s lies outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = 0.0 if span == 0 else (moment - time[low]) / span
    return value[low] + share * (value[high] - value[low])


def first_rise(time, value, level, after=0.0):
    for moment in crossings(time, value, level, "rise"):
        if moment > after:
            return moment
    return None


def elapsed_cycles(clock_rises, start, end):
    """Clock periods from start to end, a part period counted whole."""
    inside = [edge for edge in clock_rises if start - 20e-9 <= edge <= end + 20e-9]
    if len(inside) < 2 or not end > start:
        raise MeasureError("no running clock between the two events")
    periods = sorted(b - a for a, b in zip(inside, inside[1:]))
    period = periods[len(periods) // 2]
    return math.ceil((end - start) / period - 1e-6)


def average(time, value, start, end):
    """Mean of value over [start, end] by the trapezoid rule."""
    if not end > start:
        raise MeasureError("an empty averaging window")
    points = [(start, value_at(time, value, start))]
    points += [(t, v) for t, v in zip(time, value) if start < t < end]
    points.append((end, value_at(time, value, end)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - start)


def check_reads(time, clock, strobe, expected, outputs, supply):
    """Bits read correctly and the worst clock-to-data time.

    strobe rises in each checked access cycle and expected holds the word that
    the bench wrote; a bit is read correctly when its output holds the expected
    level at the end of the cycle. The access time of a bit that changes is from
    the clock's rise at 50 % to the output's 50 % crossing.
    """
    if len(expected) != len(outputs):
        raise MeasureError("expected and read words differ in width")
    half = supply / 2
    edges = crossings(time, clock, half, "rise")
    strobes = crossings(time, strobe, half, "rise")
    ok, access, reads = 0, None, 0
    for moment in strobes:
        start = max((edge for edge in edges if edge <= moment + 1e-12), default=None)
        later = [edge for edge in edges if edge > moment]
        if start is None or not later:
            raise MeasureError(f"the check at {moment:g} s has no whole clock cycle around it")
        end = later[0]
        reads += 1
        for want, got in zip(expected, outputs):
            wanted = value_at(time, want, (moment + end) / 2) > half
            held = value_at(time, got, end - 0.1 * (end - start)) > half
            ok += wanted == held
            was = value_at(time, got, start) > half
            if held != was and wanted == held:
                edge = "rise" if held else "fall"
                passing = [t for t in crossings(time, got, half, edge) if start < t < end]
                if passing:
                    delay = passing[-1] - start
                    access = delay if access is None else max(access, delay)
    return ok, access, reads


def grid(low, high, steps):
    """steps + 1 evenly spaced points from low to high, both ends exact.

    low + (high - low) * steps / steps can land one rounding step above high,
    which is outside the curve that ends at high.
    """
    return [low + (high - low) * n / steps for n in range(steps)] + [high]


def largest_square(sweep, first, second):
    """Static noise margin of a butterfly, the side of the largest square in the smaller lobe.

    first is q = f(sweep) with qb = sweep, second is qb = g(sweep) with q = sweep.
    Both curves are rotated by 45 degrees; at equal u the distance between them
    along v is the diagonal of a square that touches both.
    """
    if not (len(sweep) == len(first) == len(second)) or len(sweep) < 3:
        raise MeasureError("butterfly curves of unequal or too short length")
    root = math.sqrt(2)
    curve_a = sorted(((q - qb) / root, (q + qb) / root) for q, qb in zip(first, sweep))
    curve_b = sorted(((q - qb) / root, (q + qb) / root) for q, qb in zip(sweep, second))

    def along(curve, u):
        us = [point[0] for point in curve]
        vs = [point[1] for point in curve]
        return value_at(us, vs, u)

    low = max(curve_a[0][0], curve_b[0][0])
    high = min(curve_a[-1][0], curve_b[-1][0])
    if not high > low:
        raise MeasureError("the butterfly curves do not overlap")
    lobe_up = lobe_down = 0.0
    for u in grid(low, high, 4 * len(sweep)):
        gap = along(curve_a, u) - along(curve_b, u)
        lobe_up = max(lobe_up, gap)
        lobe_down = max(lobe_down, -gap)
    return min(lobe_up, lobe_down) / root


def figures_text(values):
    """The figures as signoff reads them, one "name = number" a line."""
    return "\n".join(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"
                     for name, value in values.items())

