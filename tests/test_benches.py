import os
import tempfile
import unittest

from benches import monitor, rsnm, spicerun, trim


class Bisection(unittest.TestCase):
    def trial_with(self, threshold, droop=0.004):
        calls = []

        def trial(level):
            calls.append(level)
            return level >= threshold, level - droop
        return trial, calls

    def test_finds_threshold(self):
        trial, calls = self.trial_with(0.7731)
        found = trim.minimum_writing_level(trial, 0.45, 1.24, 0.001)
        self.assertAlmostEqual(found, 0.7731 - 0.004, delta=0.0011)
        self.assertLessEqual(len(calls), 12)

    def test_inside_costs_no_end_trials(self):
        trial, calls = self.trial_with(0.80)
        trim.minimum_writing_level(trial, 0.77, 0.81, 0.004)
        self.assertEqual(len(calls), 4)
        self.assertTrue(all(0.77 < level < 0.81 for level in calls))

    def test_threshold_next_to_either_end(self):
        trial, calls = self.trial_with(0.8095)
        self.assertAlmostEqual(trim.minimum_writing_level(trial, 0.77, 0.81, 0.004), 0.806, delta=1e-9)
        self.assertEqual(calls[-1], 0.81)
        trial, calls = self.trial_with(0.7705)
        found = trim.minimum_writing_level(trial, 0.77, 0.81, 0.004)
        self.assertAlmostEqual(found, 0.7725 - 0.004, delta=1e-9)
        self.assertEqual(calls[-1], 0.77)

    def test_reports_settled_level_not_trial(self):
        trial, _ = self.trial_with(0.9, droop=0.02)
        self.assertAlmostEqual(trim.minimum_writing_level(trial, 0.45, 1.24, 0.001), 0.88, delta=0.0011)

    def test_out_of_range_gives_none(self):
        trial, _ = self.trial_with(1.3)
        self.assertIsNone(trim.minimum_writing_level(trial, 0.45, 1.24, 0.001))
        trial, _ = self.trial_with(0.3)
        self.assertIsNone(trim.minimum_writing_level(trial, 0.45, 1.24, 0.001))


class Window(unittest.TestCase):
    levels = [0.643 + 0.0238 * code for code in range(16)]

    def test_spans_the_codes_below_the_choice(self):
        low, high = trim.search_window(self.levels, 10, 1.2)
        self.assertAlmostEqual(low, self.levels[7] - 0.01, delta=1e-9)
        self.assertAlmostEqual(high, self.levels[8] + 0.01, delta=1e-9)
        self.assertLess(low, high)

    def test_clamped_at_both_ends(self):
        low, high = trim.search_window(self.levels, 2, 1.2)
        self.assertAlmostEqual(low, self.levels[0] - 0.01, delta=1e-9)
        self.assertAlmostEqual(high, self.levels[0] + 0.01, delta=1e-9)
        _, high = trim.search_window(self.levels, 15, 1.02)
        self.assertAlmostEqual(high, 0.94, delta=1e-9)


class Levels(unittest.TestCase):
    def test_largest_step_either_order(self):
        levels = [0.643 + 0.0238 * code for code in range(16)]
        levels[9] += 0.004
        self.assertAlmostEqual(trim.largest_step(levels), 0.0278, delta=1e-6)
        self.assertAlmostEqual(trim.largest_step(list(reversed(levels))), 0.0278, delta=1e-6)

    def test_largest_drift_either_order_and_sign(self):
        trials = [(0.6827, 0.6555), (0.8723, 0.8771)]
        self.assertAlmostEqual(trim.largest_drift(trials), 0.0272, delta=1e-9)
        self.assertAlmostEqual(trim.largest_drift(list(reversed(trials))), 0.0272, delta=1e-9)
        self.assertAlmostEqual(trim.largest_drift([(0.8723, 0.8771)]), 0.0048, delta=1e-9)

    def test_largest_drift_without_trials_fails(self):
        with self.assertRaises(ValueError):
            trim.largest_drift([])

    def test_writes_checks_every_bit(self):
        found = {}
        for cycle, word in enumerate((0xAAAA, 0x5555, 0xAAAA)):
            for bit in range(16):
                found[f"c{cycle}b{bit}"] = 1.2 if word >> bit & 1 else 0.0
        self.assertTrue(trim.writes(found, 1.2))
        found["c1b2"] = 0.0
        self.assertFalse(trim.writes(found, 1.2))
        del found["c2b15"]
        with self.assertRaises(spicerun.SpiceError):
            trim.writes(found, 1.2)

    def test_search_result(self):
        found = {"t_ready": 1.07e-6, "bit0_end": 1.2, "bit1_end": 0.0, "bit2_end": 1.2, "bit3_end": 0.0,
                 "vwl_end": 0.81, "cal_fail_end": 0.0, "cal_clip_end": 0.0, "cal_floor_end": 1.2}
        code, level, flags = trim.search_result(found, 1.2)
        self.assertEqual(code, 5)
        self.assertEqual(level, 0.81)
        self.assertEqual(flags["cal_floor"], 1)
        del found["t_ready"]
        self.assertIsNone(trim.search_result(found, 1.2))


class Log(unittest.TestCase):
    def test_values_and_problems(self):
        log = "level0 = 6.43e-01\nlevel1=0.667\nnoise = text\nvwl_end                =  8.1e-01\n"
        self.assertEqual(spicerun.values(log), {"level0": 0.643, "level1": 0.667, "vwl_end": 0.81})
        self.assertEqual(spicerun.problems(log), [])
        self.assertTrue(spicerun.problems("doAnalyses: TRAN:  Timestep too small; time = 1e-9"))
        self.assertTrue(spicerun.problems("Error: no such vector v(vwl)"))
        shim = "Error: time reversal (9.05171e-07->9.051687459e-07) in Icarus Shim VPI!"
        self.assertEqual(spicerun.problems(shim), [])
        self.assertTrue(spicerun.problems(shim + "\nError: no such vector v(vwl)"))

    def test_need_fails_on_missing(self):
        with self.assertRaises(spicerun.SpiceError):
            spicerun.need({"a": 1.0}, "a", "b")

    def test_run_fails_on_bad_deck(self):
        folder = tempfile.mkdtemp()
        with self.assertRaises(spicerun.SpiceError):
            spicerun.run("bad", "bad deck\nx1 a b nosuchmodel\n.control\nop\n.endc\n.end\n", folder)

    def test_deck_needs_signoff(self):
        saved = os.environ.pop("SIGNOFF_HEADER", None)
        try:
            with self.assertRaises(spicerun.SpiceError):
                spicerun.deck("t", "")
        finally:
            if saved is not None:
                os.environ["SIGNOFF_HEADER"] = saved


CELL = """* bitcell
.subckt bitcell bl blb wl vdda vss
XM1 q qb vdda vdda sg13_lv_pmos w=0.15u l=0.2u ng=1 m=1
XM2 qb q vdda vdda sg13_lv_pmos w=0.15u l=0.2u ng=1 m=1
XM3 q qb vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XM4 qb q vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XM5 bl wl q vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM6 blb wl qb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
"""


class Butterfly(unittest.TestCase):
    def test_cuts_four_gates(self):
        cell = rsnm.butterfly_cell(CELL)
        lines = cell.splitlines()
        self.assertEqual(lines[0], ".subckt bitcell_butterfly bl blb wl vdda vss sweep q qb")
        self.assertIn("XM1 q sweep vdda vdda", cell)
        self.assertIn("XM4 qb sweep vss vss", cell)
        self.assertIn("XM5 bl wl q vss", cell)
        self.assertEqual(cell.count("sweep"), 5)

    def test_refuses_other_cells(self):
        with self.assertRaises(spicerun.SpiceError):
            rsnm.butterfly_cell(CELL.replace("bitcell bl blb", "bitcell blb bl"))
        with self.assertRaises(spicerun.SpiceError):
            rsnm.butterfly_cell(CELL.replace("XM2 qb q", "XM2 qb n1"))
        with self.assertRaises(spicerun.SpiceError):
            rsnm.butterfly_cell("* empty\n")


if __name__ == "__main__":
    unittest.main()


class MonitorSlice(unittest.TestCase):
    cell = "\n".join([
        ".subckt bitcell bl blb wl vdda vss",
        "XM1 q qb vdda vdda sg13_lv_pmos w=1.5u l=3u",
        "XM2 q qb vss vss sg13_lv_nmos w=0.45u l=0.13u",
        "XM5 bl wl q vss sg13_lv_nmos w=0.3u l=0.18u",
        "XM6 blb wl qb vss sg13_lv_nmos w=0.3u l=0.18u",
        ".ends",
    ])
    array = "\n".join([".subckt array_row wl vdda vss", "x0 bl0 blb0 wl vdda vss bitcell",
                       "xcwa wl vss cparasitic c=7f", ".ends"]) + "\n" + "\n".join(f"xrow{row} wl{row} " + " ".join(f"bl{bit} blb{bit}" for bit in range(16)) + " vdda vss array_row"
                      for row in range(16))

    def test_only_the_monitor_row_stays_whole(self):
        rows = [line for line in monitor.monitor_slice(self.cell, self.array).splitlines() if line.startswith("xrow")]
        self.assertEqual(len(rows), 16)
        self.assertTrue(rows[15].endswith(" array_row"))
        self.assertTrue(rows[0].endswith(" array_access_row0"))
        self.assertTrue(rows[1].endswith(" array_access_row1"))
        self.assertTrue(rows[2].endswith(" array_wire_row"))
        self.assertTrue(rows[14].endswith(" array_wire_row"))

    def test_idle_rows_merge_by_parity(self):
        text = monitor.monitor_slice(self.cell, self.array)
        self.assertIn("XM5 bl wl vss vss sg13_lv_nmos w=0.3u l=0.18u m=8", text)
        self.assertIn("XM5 bl wl vdda vss sg13_lv_nmos w=0.3u l=0.18u m=7", text)
        self.assertEqual(text.count(" vss bitcell_access0\n"), 16)

    def test_own_multiplier_is_scaled(self):
        text = monitor.monitor_slice(self.cell.replace("w=0.3u l=0.18u", "w=0.3u m=2 l=0.18u"), self.array)
        self.assertIn("XM6 blb wl vdda vss sg13_lv_nmos w=0.3u m=16 l=0.18u", text)
        self.assertIn("XM6 blb wl vss vss sg13_lv_nmos w=0.3u m=14 l=0.18u", text)
        with self.assertRaises(spicerun.SpiceError):
            monitor.monitor_slice(self.cell.replace("w=0.3u l=0.18u", "w=0.3u m=two l=0.18u"), self.array)

    def test_access_devices_hold_opposite_levels(self):
        text = monitor.monitor_slice(self.cell, self.array)
        self.assertIn("XM5 bl wl vss vss", text)
        self.assertIn("XM6 blb wl vdda vss", text)
        self.assertIn("XM5 bl wl vdda vss", text)
        self.assertIn("XM6 blb wl vss vss", text)
        self.assertNotIn("XM1", text)

    def test_missing_rows_or_cell_fail(self):
        with self.assertRaises(spicerun.SpiceError):
            monitor.monitor_slice(self.cell, self.array.replace("xrow15", "xrowx"))
        with self.assertRaises(spicerun.SpiceError):
            monitor.monitor_slice(self.cell.replace("XM6 blb wl", "XM6 blb q"), self.array)
        with self.assertRaises(spicerun.SpiceError):
            monitor.monitor_slice("", self.array)

    def test_reduced_rows_keep_the_word_line_wire(self):
        text = monitor.monitor_slice(self.cell, self.array)
        self.assertEqual(text.count("xcwa wl vss cparasitic c=7f"), 4)

    def test_array_row_without_wire_fails(self):
        with self.assertRaises(spicerun.SpiceError):
            monitor.monitor_slice(self.cell, self.array.replace("xcwa wl vss cparasitic c=7f", ""))


class SearchRetry(unittest.TestCase):
    def runs(self, failures):
        decks = []

        def run(name, text, folder=None):
            decks.append((name, text))
            if failures:
                raise spicerun.SpiceError(failures.pop(0))
            return "code = 5\n"
        for name, stand_in in (("run", run), ("deck", lambda title, body, edit=None: body)):
            self.addCleanup(setattr, spicerun, name, getattr(spicerun, name))
            setattr(spicerun, name, stand_in)
        return decks

    def test_no_retry_when_the_search_runs(self):
        decks = self.runs([])
        self.assertEqual(trim.run_search("trim search", 1.2, None), "code = 5\n")
        self.assertEqual([name for name, _ in decks], ["search"])
        self.assertNotIn("reltol", decks[0][1])

    def test_time_step_failure_runs_again_with_reltol(self):
        decks = self.runs(["search: doAnalyses: TRAN:  Timestep too small; time = 6.7e-07"])
        self.assertEqual(trim.run_search("trim search", 1.2, None), "code = 5\n")
        self.assertEqual([name for name, _ in decks], ["search", "search_tight"])
        self.assertIn("option method=gear reltol=0.0001", decks[1][1])

    def test_other_failures_are_not_retried(self):
        decks = self.runs(["search: singular matrix"])
        with self.assertRaises(spicerun.SpiceError):
            trim.run_search("trim search", 1.2, None)
        self.assertEqual(len(decks), 1)

    def test_second_time_step_failure_raises(self):
        self.runs(["search: Timestep too small", "search_tight: Timestep too small"])
        with self.assertRaises(spicerun.SpiceError):
            trim.run_search("trim search", 1.2, None)
