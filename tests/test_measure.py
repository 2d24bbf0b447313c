import math
import os
import tempfile
import unittest

from benches import measure


def clock_wave(period, high, cycles, start=0.0, edge=50e-12, step=10e-12):
    """A square clock with linear edges, sampled finely."""
    time, value = [], []
    t = 0.0
    end = start + cycles * period
    while t <= end:
        phase = (t - start) % period if t >= start else None
        if phase is None:
            level = 0.0
        elif phase < edge:
            level = high * phase / edge
        elif phase < period / 2:
            level = high
        elif phase < period / 2 + edge:
            level = high * (1 - (phase - period / 2) / edge)
        else:
            level = 0.0
        time.append(t)
        value.append(level)
        t += step
    return time, value


def step_at(time, moment, high, rising=True, edge=50e-12):
    out = []
    for t in time:
        share = min(max((t - moment) / edge, 0.0), 1.0)
        out.append(high * (share if rising else 1 - share))
    return out


class Crossings(unittest.TestCase):
    def test_ramp_rise_and_fall(self):
        time = [0.0, 1.0, 2.0, 3.0]
        value = [0.0, 1.2, 1.2, 0.0]
        self.assertEqual(measure.crossings(time, value, 0.6, "rise"), [0.5])
        self.assertEqual(measure.crossings(time, value, 0.6, "fall"), [2.5])

    def test_level_matters(self):
        time = [0.0, 1.0]
        value = [0.0, 1.2]
        self.assertAlmostEqual(measure.crossings(time, value, 0.3, "rise")[0], 0.25)

    def test_value_outside_run_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.value_at([0.0, 1.0], [0.0, 1.0], 2.0)


class Cycles(unittest.TestCase):
    def test_search_cycles_known(self):
        time, clock = clock_wave(10e-9, 1.2, 80, start=560e-9, step=50e-12)
        rises = measure.crossings(time, clock, 0.6, "rise")
        release, ready = 602e-9, 1077.1e-9
        self.assertEqual(measure.elapsed_cycles(rises, release, ready), 48)
        self.assertEqual(measure.elapsed_cycles(rises, release, 611e-9), 1)
        with self.assertRaises(measure.MeasureError):
            measure.elapsed_cycles(rises, 2000e-9, 2100e-9)

    def test_average_known(self):
        time = [0.0, 1.0, 2.0, 3.0, 4.0]
        current = [100e-6, 100e-6, 300e-6, 100e-6, 100e-6]
        self.assertAlmostEqual(measure.average(time, current, 0.0, 4.0), 150e-6)
        self.assertAlmostEqual(measure.average(time, current, 0.0, 1.0), 100e-6)
        with self.assertRaises(measure.MeasureError):
            measure.average(time, current, 2.0, 2.0)


class Reads(unittest.TestCase):
    period = 10e-9

    def two_reads(self, delays_first, delays_second, wrong_bit=None):
        time, clock = clock_wave(self.period, 1.2, 4, start=1e-9, step=20e-12)
        edge1, edge2, edge3 = 11e-9, 21e-9, 31e-9
        strobe = [1.2 if (edge1 + 0.1e-9 <= t < edge1 + 9e-9 or edge2 + 0.1e-9 <= t < edge2 + 9e-9) else 0.0 for t in time]
        expected = []
        outputs = []
        for bit in range(4):
            first = bit % 2 == 0
            want = [1.2 if (first if t < edge2 else not first) else 0.0 for t in time]
            expected.append(want)
            change1 = step_at(time, edge1 + delays_first[bit], 1.2, rising=first)
            change2 = step_at(time, edge2 + delays_second[bit], 1.2, rising=not first)
            wave = [one if t < edge2 + delays_second[bit] else two for t, one, two in zip(time, change1, change2)]
            if bit == wrong_bit:
                wave = [1.2 - level for level in wave]
            outputs.append(wave)
        return time, clock, strobe, expected, outputs

    def test_known_access_and_count(self):
        time, clock, strobe, expected, outputs = self.two_reads([1.5e-9] * 4, [2e-9, 2e-9, 3.2e-9, 2e-9])
        ok, access, reads = measure.check_reads(time, clock, strobe, expected, outputs, 1.2)
        self.assertEqual(reads, 2)
        self.assertEqual(ok, 8)
        self.assertAlmostEqual(access, 3.2e-9, delta=5e-12)

    def test_worst_in_either_order(self):
        slow_first = self.two_reads([3.0e-9, 1e-9, 1e-9, 1e-9], [2e-9] * 4)
        slow_second = self.two_reads([1e-9] * 4, [2e-9, 2e-9, 2e-9, 3.0e-9])
        for case in (slow_first, slow_second):
            _, access, _ = measure.check_reads(*case, 1.2)
            self.assertAlmostEqual(access, 3.0e-9, delta=5e-12)

    def test_wrong_bit_counts_two_misses(self):
        case = self.two_reads([1e-9] * 4, [1e-9] * 4, wrong_bit=1)
        ok, _, _ = measure.check_reads(*case, 1.2)
        self.assertEqual(ok, 6)

    def test_width_mismatch_fails(self):
        time, clock, strobe, expected, outputs = self.two_reads([1e-9] * 4, [1e-9] * 4)
        with self.assertRaises(measure.MeasureError):
            measure.check_reads(time, clock, strobe, expected, outputs[:3], 1.2)


class Table(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_columns(self):
        path = self.write("time v(clk) v(q0)\n0 0 1.2\n1e-9 1.2 0\n")
        table = measure.read_table(path)
        self.assertEqual(measure.column(table, "v(CLK)"), [0.0, 1.2])

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_table("/nonexistent/pattern.txt")

    def test_garbled_line_fails(self):
        path = self.write("time v(clk)\n0 0\n1e-9 1.2x\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_table(path)

    def test_short_line_fails(self):
        path = self.write("time v(clk)\n0 0\n1e-9\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_table(path)

    def test_missing_column_fails(self):
        path = self.write("time v(clk)\n0 0\n1e-9 1.2\n")
        with self.assertRaises(measure.MeasureError):
            measure.column(measure.read_table(path), "v(ready)")


def inverter(vm, gain, high, x):
    return min(high, max(0.0, high / 2 - gain * (x - vm)))


def brute_force_square(sweep, first, second, grid=61):
    """Largest axis-aligned square in each lobe, by search over lower-left corners.

    In the (q, qb) plane the first curve is q = a(qb) and the second qb = b(q),
    both falling. The upper-left lobe lies left of a and above b, the lower-right
    lobe right of a and below b.
    """
    high = max(sweep)

    def a(qb):
        return measure.value_at(sweep, first, qb)

    def b(q):
        return measure.value_at(sweep, second, q)

    def fits(lobe, q0, qb0, side):
        if q0 + side > high or qb0 + side > high:
            return False
        if lobe == 0:
            return q0 + side <= a(qb0 + side) and qb0 >= b(q0)
        return q0 >= a(qb0) and qb0 + side <= b(q0 + side)

    best = [0.0, 0.0]
    points = [high * n / (grid - 1) for n in range(grid)]
    for lobe in (0, 1):
        for q0 in points:
            for qb0 in points:
                if not fits(lobe, q0, qb0, 0.0):
                    continue
                low, top = 0.0, high
                while top - low > high / 2000:
                    side = (low + top) / 2
                    if fits(lobe, q0, qb0, side):
                        low = side
                    else:
                        top = side
                best[lobe] = max(best[lobe], low)
    return min(best)


class Butterfly(unittest.TestCase):
    def curves(self, vm_a, vm_b, gain=6.0, high=1.0, points=201):
        sweep = [high * n / (points - 1) for n in range(points)]
        first = [inverter(vm_a, gain, high, x) for x in sweep]
        second = [inverter(vm_b, gain, high, x) for x in sweep]
        return sweep, first, second

    def test_steep_symmetric_is_half_supply(self):
        sweep, first, second = self.curves(0.5, 0.5, gain=1000.0)
        self.assertAlmostEqual(measure.largest_square(sweep, first, second), 0.5, delta=0.01)

    def test_against_brute_force(self):
        sweep, first, second = self.curves(0.42, 0.55, gain=4.0, points=121)
        fast = measure.largest_square(sweep, first, second)
        slow = brute_force_square(sweep, first, second, grid=61)
        self.assertAlmostEqual(fast, slow, delta=0.02)
        self.assertGreater(fast, 0.1)

    def test_smaller_lobe_in_either_order(self):
        sweep, first, second = self.curves(0.40, 0.50)
        one = measure.largest_square(sweep, first, second)
        other = measure.largest_square(sweep, second, first)
        self.assertAlmostEqual(one, other, delta=1e-3)
        symmetric = measure.largest_square(*self.curves(0.5, 0.5))
        self.assertLess(one, symmetric - 0.03)

    def test_single_lobe_is_zero(self):
        sweep = [n / 100 for n in range(101)]
        first = [inverter(0.5, 1000.0, 1.0, x) for x in sweep]
        second = [0.9 - 0.2 * x for x in sweep]
        self.assertLess(measure.largest_square(sweep, first, second), 0.01)

    def test_garbled_curves_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.largest_square([0.0, 0.5, 1.0], [1.0, 0.5], [1.0, 0.5, 0.0])

    def test_grid_ends_exactly(self):
        # the ends of a butterfly at fs_hot, where low + (high - low) * n / n
        # came out one rounding step above high
        low, high = -0.7094491862214996, 0.7021062785049488
        self.assertGreater(low + (high - low) * 964 / 964, high)
        points = measure.grid(low, high, 964)
        self.assertEqual((len(points), points[0], points[-1]), (965, low, high))
        self.assertAlmostEqual(points[482], (low + high) / 2, places=12)


if __name__ == "__main__":
    unittest.main()


class FiguresText(unittest.TestCase):
    def test_numbers_and_counts(self):
        text = measure.figures_text({"t_access_ns": 1.47951234, "bits_ok": 512})
        self.assertEqual(text.splitlines(), ["t_access_ns = 1.47951", "bits_ok = 512"])
