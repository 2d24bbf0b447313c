import math
import os
import shutil
import tempfile
import unittest

from benches import measure, model

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
SUPPLY = 1.2


def steps(start, stop, step):
    count = int(round((stop - start) / step))
    return [start + step * n for n in range(count + 1)]


def ramp(t, begin, end, low, high):
    """low before begin, high after end, straight between."""
    if t <= begin:
        return low
    if t >= end:
        return high
    return low + (high - low) * (t - begin) / (end - begin)


class Offsets(unittest.TestCase):
    def test_level_less_ideal_tap(self):
        levels = [1.010 * (27 + code) / 42 + 0.002 * (1 if code % 2 else -1) for code in range(16)]
        found = model.offsets(levels, 1.010)
        self.assertAlmostEqual(found[0], -0.002, places=9)
        self.assertAlmostEqual(found[15], 0.002, places=9)

    def test_needs_sixteen(self):
        with self.assertRaises(model.ModelError):
            model.offsets([0.7] * 15, 1.0)


class Currents(unittest.TestCase):
    def sweep(self, scale, held=0.01, grid=None):
        grid = grid or [0.0, 0.4, 0.8, 1.2]
        return {"v(wl)": list(grid), "cell": [scale * 1e-5 * v for v in grid],
                "replica": [scale * 2e-5 * v for v in grid], "held": [held] * len(grid)}

    def test_tables_from_both_sweeps(self):
        found = model.read_currents(self.sweep(1.0), self.sweep(0.8), SUPPLY)
        self.assertEqual(found["current_level"], [0.0, 0.4, 0.8, 1.2])
        self.assertAlmostEqual(found["cell_high"][2], 8e-6)
        self.assertAlmostEqual(found["cell_mid"][2], 6.4e-6)
        self.assertAlmostEqual(found["replica_high"][3], 2.4e-5)
        self.assertEqual(found["bl_high"], [SUPPLY])
        self.assertEqual(found["bl_mid"], [SUPPLY / 2])

    def test_lost_cell_fails(self):
        with self.assertRaises(model.ModelError):
            model.read_currents(self.sweep(1.0), self.sweep(0.8, held=0.9), SUPPLY)

    def test_grids_must_match(self):
        with self.assertRaises(model.ModelError):
            model.read_currents(self.sweep(1.0), self.sweep(0.8, grid=[0.0, 0.5, 0.8, 1.2]), SUPPLY)

    def test_missing_column_fails(self):
        sweep = self.sweep(1.0)
        del sweep["replica"]
        with self.assertRaises(measure.MeasureError):
            model.read_currents(sweep, self.sweep(0.8), SUPPLY)


class Interpolate(unittest.TestCase):
    def test_between_points(self):
        self.assertAlmostEqual(model.interpolate(0.7, [0.4, 0.8, 1.2], [1e-6, 9e-6, 25e-6]), 7e-6)
        self.assertAlmostEqual(model.interpolate(1.2, [0.4, 0.8, 1.2], [1e-6, 9e-6, 25e-6]), 25e-6)

    def test_outside_fails(self):
        with self.assertRaises(model.ModelError):
            model.interpolate(1.3, [0.4, 0.8, 1.2], [1e-6, 9e-6, 25e-6])


class Capacitance(unittest.TestCase):
    def test_known_discharge(self):
        # 10 uA into 24 fF falls 0.4167 V/ns after the release at 1 ns
        time = steps(0, 4e-9, 1e-12)
        value = [SUPPLY - (t > 1e-9) * 10e-6 * (t - 1e-9) / 24e-15 for t in time]
        found = model.discharge_capacitance(time, value, 10e-6, 0.95 * SUPPLY, 0.5 * SUPPLY)
        self.assertAlmostEqual(found, 24e-15, delta=0.05e-15)

    def test_no_fall_fails(self):
        time = steps(0, 4e-9, 1e-12)
        with self.assertRaises(model.ModelError):
            model.discharge_capacitance(time, [SUPPLY] * len(time), 10e-6, 1.1, 0.6)


class Front(unittest.TestCase):
    def table(self, wl_begin=1.8e-9, dip=0.03):
        # clock at half supply at 1.1 ns; wl from 0 to the drooped level between 1.8 and 2.1 ns
        top = 0.8 - dip
        time = steps(0, 4e-9, 5e-12)
        return {
            "time": time,
            "v(clk)": [ramp(t, 1.05e-9, 1.15e-9, 0, SUPPLY) for t in time],
            "v(vwl)": [ramp(t, 1.7e-9, 2.1e-9, 0.8, top) for t in time],
            "v(wl_en)": [ramp(t, 1.6e-9, 1.7e-9, 0, SUPPLY) for t in time],
            "v(wl)": [ramp(t, wl_begin, wl_begin + 0.3e-9, 0, top) for t in time],
            "v(rwl)": [ramp(t, 1.75e-9, 1.95e-9, 0, top) for t in time],
        }

    def test_known_ramps_and_droop(self):
        found = model.front_figures(self.table(), SUPPLY)
        self.assertAlmostEqual(found["level"], 0.8, places=6)
        self.assertAlmostEqual(found["droop"], 0.03, places=6)
        self.assertAlmostEqual(found["wl_start"], 0.7e-9, delta=2e-12)
        self.assertAlmostEqual(found["wl_rise"], 0.3e-9, delta=2e-12)
        self.assertAlmostEqual(found["rwl_start"], 0.65e-9, delta=2e-12)
        self.assertAlmostEqual(found["rwl_rise"], 0.2e-9, delta=2e-12)

    def test_droop_is_the_deepest_dip(self):
        table = self.table(dip=0.02)
        time = table["time"]
        table["v(vwl)"] = [value - 0.01 * (2.5e-9 < t < 2.6e-9) for t, value in zip(time, table["v(vwl)"])]
        self.assertAlmostEqual(model.front_figures(table, SUPPLY)["droop"], 0.03, places=6)

    def test_word_line_that_never_rises_fails(self):
        table = self.table()
        table["v(wl)"] = [0.0] * len(table["time"])
        with self.assertRaises(model.ModelError):
            model.front_figures(table, SUPPLY)


class Sense(unittest.TestCase):
    def table(self, stuck=None, enable=0.5e-9):
        # three reads at 1, 11 and 21 ns; wl_en up 0.5 ns after each edge, rbl at half
        # supply 0.9 ns after it, sae 0.2 ns
        # (0.3 ns for the slow third ramp) later; dout 0.4 ns after sae at the small split and
        # 0.3 ns at the large one, 20 ps less when it falls
        time = steps(0, 30e-9, 5e-12)
        edges = [1e-9, 11e-9, 21e-9]
        trips = [edge + 0.9e-9 for edge in edges]
        fires = [trips[0] + 0.2e-9, trips[1] + 0.2e-9, trips[2] + 0.3e-9]
        table = {"time": time}
        table["v(clk)"] = [SUPPLY * any(edge <= t < edge + 5e-9 for edge in edges) for t in time]
        table["v(wl_en)"] = [SUPPLY * any(edge + enable <= t < edge + 5e-9 for edge in edges) for t in time]
        table["v(rbl)"] = [SUPPLY * (1 - any(trip <= t < trip + 4e-9 for trip in trips)) for t in time]
        table["v(sae)"] = [SUPPLY * any(fire <= t < fire + 3e-9 for fire in fires) for t in time]
        for bit in model.BITS:
            delay = {0.1: 0.4e-9, 0.3: 0.3e-9}[model.SPLITS[bit // 8]]
            changes = []
            for cycle, word in enumerate(model.SENSE_WORDS):
                one = word >> bit & 1
                moment = fires[cycle] + (delay if one else delay - 20e-12)
                changes.append((moment, one))
            if bit == stuck:
                changes = changes[:1]

            def level(t, changes=changes):
                held = 0
                for moment, one in changes:
                    if t >= moment:
                        held = one
                return SUPPLY * held
            table[f"v(q{bit})"] = [level(t) for t in time]
        return table

    def test_known_delays(self):
        found = model.sense_figures(self.table(), SUPPLY)
        self.assertEqual(found["sae_transition"], list(model.TRANSITIONS))
        self.assertAlmostEqual(found["sae_delay"][0], 0.2e-9, delta=6e-12)
        self.assertAlmostEqual(found["sae_delay"][1], 0.3e-9, delta=6e-12)
        self.assertAlmostEqual(found["sense_rise"][0], 0.4e-9, delta=6e-12)
        self.assertAlmostEqual(found["sense_rise"][1], 0.3e-9, delta=6e-12)
        self.assertAlmostEqual(found["sense_fall"][0], 0.38e-9, delta=6e-12)
        self.assertAlmostEqual(found["sense_fall"][1], 0.28e-9, delta=6e-12)

    def test_bit_that_does_not_follow_fails(self):
        with self.assertRaises(model.ModelError):
            model.sense_figures(self.table(stuck=5), SUPPLY)

    def test_late_wl_en_fails(self):
        # wl_en rising after rbl would make the trip delay that of wl_en
        with self.assertRaisesRegex(model.ModelError, "wl_en"):
            model.sense_figures(self.table(enable=0.95e-9), SUPPLY)


class Bisection(unittest.TestCase):
    def trial_with(self, threshold):
        calls = []

        def trial(level):
            calls.append(level)
            return level >= threshold
        return trial, calls

    def test_finds_threshold_without_the_ends(self):
        trial, calls = self.trial_with(0.7731)
        found = model.minimum_writing_level(trial, 0.35, 1.2, 0.004)
        self.assertGreaterEqual(found, 0.7731)
        self.assertLess(found, 0.7731 + 0.004)
        self.assertNotIn(0.35, calls)
        self.assertNotIn(1.2, calls)
        self.assertEqual(len(calls), 8)

    def test_threshold_outside_fails(self):
        for threshold in (1.3, 0.2):
            trial, _ = self.trial_with(threshold)
            with self.assertRaises(model.ModelError):
                model.minimum_writing_level(trial, 0.35, 1.2, 0.004)


class ParameterText(unittest.TestCase):
    def test_lines(self):
        text = model.parameter_text({"c_bl": 2.4e-14, "sense_split": [0.1, 0.3]})
        self.assertEqual(text, "c_bl 0 2.4e-14\nsense_split 0 0.1\nsense_split 1 0.3\n")

    def test_not_finite_fails(self):
        with self.assertRaises(model.ModelError):
            model.parameter_text({"w": float("nan")})


class ReadAccess(unittest.TestCase):
    def table(self, late_bit, late=1.5e-9, early=1.2e-9, before=0x0000, after=0x0021):
        # clock rises through half supply at 10 ns; every bit that changes crosses half
        # supply at 10 ns + early, save late_bit at 10 ns + late
        time = steps(0, 25e-9, 10e-12)
        table = {"time": time, "v(clk)": [ramp(t, 9.95e-9, 10.05e-9, 0, SUPPLY) if t < 15e-9 else
                                           ramp(t, 19.95e-9, 20.05e-9, 0, SUPPLY) for t in time]}
        table["v(clk)"] = [0.0 if 15e-9 <= t < 19.95e-9 else value for t, value in zip(time, table["v(clk)"])]
        for bit in model.BITS:
            old, new = before >> bit & 1, after >> bit & 1
            moment = 10e-9 + (late if bit == late_bit else early)
            table[f"v(q{bit})"] = [SUPPLY * ramp(t, moment - 20e-12, moment + 20e-12, old, new) for t in time]
        return table

    def test_worst_bit_either_way(self):
        for late_bit in (0, 5):
            word, access = model.read_access(self.table(late_bit), 10e-9, SUPPLY)
            self.assertEqual(word, 0x0021)
            self.assertAlmostEqual(access, 1.5e-9, delta=1e-12)

    def test_falling_bits_count(self):
        word, access = model.read_access(self.table(3, before=0x000F, after=0x0000), 10e-9, SUPPLY)
        self.assertEqual(word, 0x0000)
        self.assertAlmostEqual(access, 1.5e-9, delta=1e-12)

    def test_from_the_rising_edge(self):
        # the clock falls at 15 ns; an edge taken from the wrong side would read 5 ns less
        word, access = model.read_access(self.table(None, early=1.0e-9), 10e-9, SUPPLY)
        self.assertAlmostEqual(access, 1.0e-9, delta=1e-12)

    def test_no_change_gives_none(self):
        self.assertEqual(model.read_access(self.table(0, before=0x0021), 10e-9, SUPPLY), (0x0021, None))

    def test_no_clock_near_the_edge_fails(self):
        with self.assertRaises(model.ModelError):
            model.read_access(self.table(0), 13e-9, SUPPLY)

    def test_missing_output_fails(self):
        table = self.table(0)
        del table["v(q7)"]
        with self.assertRaises(measure.MeasureError):
            model.read_access(table, 10e-9, SUPPLY)


class Figures(unittest.TestCase):
    def test_parses_every_name(self):
        found = model.model_figures("code = 10\nsplit_v = 0.262\n", ["code", "split_v"])
        self.assertEqual(found, {"code": 10.0, "split_v": 0.262})

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(model.ModelError):
            model.model_figures("code = 10\nsplit_v = 0.2.6\n", ["code", "split_v"])
        with self.assertRaises(model.ModelError):
            model.model_figures("code = 10\nFATAL: lunwl_macro: no w in the parameter file\n", ["code"])

    def test_error_either_side(self):
        self.assertAlmostEqual(model.error_pct(1.1e-9, 1.0e-9), 10.0)
        self.assertAlmostEqual(model.error_pct(0.9e-9, 1.0e-9), 10.0)
        self.assertAlmostEqual(model.error_pct(1.0e-9, 0.5e-9), 100.0)
        with self.assertRaises(model.ModelError):
            model.error_pct(1.0e-9, 0.0)


def known_parameters():
    """A macro whose read can be worked by hand: currents that do not depend on the levels once
    the word line is up, a word line that rises in 1 ps at 0.5 ns, and no regulator offset."""
    grid = [0.0, 0.001, 2.0]
    return {
        "offset": [0.0] * 16,
        "current_level": grid,
        "cell_high": [0.0, 20e-6, 20e-6],
        "cell_mid": [0.0, 20e-6, 20e-6],
        "replica_high": [0.0, 60e-6, 60e-6],
        "replica_mid": [0.0, 60e-6, 60e-6],
        "bl_high": SUPPLY,
        "bl_mid": SUPPLY / 2,
        "c_bl": 20e-15,
        "c_rbl": 24e-15,
        "front_level": [0.6, 1.0],
        "droop": [0.03, 0.03],
        "wl_start": [0.5e-9, 0.5e-9],
        "wl_rise": [1e-12, 1e-12],
        "rwl_start": [0.5e-9, 0.5e-9],
        "rwl_rise": [1e-12, 1e-12],
        "sae_transition": [0.1e-9, 1e-9],
        "sae_delay": [0.2e-9, 0.3e-9],
        "sense_split": [0.1, 0.3],
        "sense_rise": [0.4e-9, 0.3e-9],
        "sense_fall": [0.38e-9, 0.28e-9],
        "w": 0.8,
    }


class Model(unittest.TestCase):
    """The model and lunwl_ctrl in Icarus, as the model bench runs them."""

    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_known_read_and_search(self):
        found = model.run_model(self.folder, known_parameters(), SUPPLY, 1.0)
        # lowest code with (27 + k) / 42 - 0.03 V at or above 0.8 V is 8, plus two guard steps
        self.assertEqual(found["code"], 10)
        self.assertEqual(found["cal_fail"], 0)
        # rbl: 4 x 60 uA into 24 fF, 0.6 V in 60 ps after 0.5 ns; a 120 ps transition gives
        # sae 202.2 ps later, and 20 uA into 20 fF leaves a split of 262.2 mV
        self.assertAlmostEqual(found["trip_ns"], 0.561, delta=0.003)
        self.assertAlmostEqual(found["sae_ns"], 0.7632, delta=0.003)
        self.assertAlmostEqual(found["split_v"], 0.2632, delta=0.003)
        table = measure.read_table(os.path.join(self.folder, "model_trace.txt"))
        first, _ = model.read_access(table, 1e-9 * found["first_read_ns"], SUPPLY)
        word, access = model.read_access(table, 1e-9 * found["check_read_ns"], SUPPLY)
        self.assertEqual(first, model.WORD)
        self.assertEqual(word, ~model.WORD & 0xFFFF)
        # the rising bits are the last: 0.4 - 0.1 ln(2.632) / ln(3) ns after sae
        rise = 0.4e-9 - 0.1e-9 * math.log(0.2632 / 0.1) / math.log(3)
        self.assertAlmostEqual(access, 0.7632e-9 + rise, delta=3e-12)

    def test_write_below_the_minimum_level_does_not_land(self):
        parameters = known_parameters()
        parameters["w"] = 1.2
        found = model.run_model(self.folder, parameters, SUPPLY, 1.0)
        self.assertEqual(found["cal_fail"], 1)

    def test_bad_parameter_files_fail(self):
        for name, reason in (("garbled", "is not 'name index value'"), ("missing", "lacks w 0"),
                             ("unknown", "unknown parameter c_wl"), ("repeated", "repeats droop 1")):
            with self.subTest(name=name):
                with self.assertRaisesRegex(model.ModelError, reason):
                    model.simulate_model(self.folder, os.path.join(CASES, f"model_parameters_{name}.txt"), SUPPLY, 1.0)

    def test_good_parameter_file_runs(self):
        found = model.simulate_model(self.folder, os.path.join(CASES, "model_parameters.txt"), SUPPLY, 1.0)
        self.assertEqual(found["code"], 10)


if __name__ == "__main__":
    unittest.main()
