import contextlib
import io
import os
import re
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

    def test_moved_to_new_ends(self):
        levels = [0.643 + 0.0238 * code for code in range(16)]
        moved = trim.moved_to(levels, (0.653, levels[15] - 0.005))
        self.assertAlmostEqual(moved[0], 0.653, delta=1e-12)
        self.assertAlmostEqual(moved[15], levels[15] - 0.005, delta=1e-12)
        self.assertAlmostEqual(moved[6] - levels[6], 0.010 - 0.015 * 6 / 15, delta=1e-12)
        self.assertEqual(trim.moved_to(levels, (levels[0], levels[15])), levels)
        with self.assertRaises(ValueError):
            trim.moved_to([0.7], (0.7, 0.7))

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


def instances(text):
    """Instance lines in deck order, with bringup.spice written out where the deck includes it."""
    with open(trim.BRINGUP) as handle:
        text = text.replace(".include $ROOT/benches/bringup.spice", handle.read())
    return [line.split()[0] + " " + line.split()[-1] for line in text.splitlines() if line[:1].lower() == "x"]


class SameDie(unittest.TestCase):
    def test_trial_and_ladder_hold_the_search_instances_in_order(self):
        search = instances(trim.search_body(1.2))
        self.assertEqual(search[:3], ["xrst sg13g2_buf_2", "xclk sg13g2_buf_8", "xcclk c=20f"])
        self.assertIn("xdut lunwl_selftrim", search)
        self.assertEqual(instances(trim.write_body(0.8)), search)
        self.assertEqual(instances(trim.ladder_body(1.0)), search)

    def test_bringup_replaces_only_named_sources(self):
        with open(trim.BRINGUP) as handle:
            original = handle.read().splitlines()
        changed = trim.bringup({"vdd": "vdd 0 1.0", "vclk": "clk_source 0 0"}).splitlines()
        self.assertEqual(len(changed), len(original))
        differ = [(a, b) for a, b in zip(original, changed) if a != b]
        self.assertEqual([b for _, b in differ], ["vdd vdd 0 1.0", "vclk clk_source 0 0"])
        with self.assertRaises(spicerun.SpiceError):
            trim.bringup({"vnone": "a 0 1"})

    def test_trial_sources(self):
        sources = trim.trial_sources(0.812345678, "0")
        self.assertEqual(sources["vref"], "vref_source 0 pwl(0 0 20n 0.812346)")
        self.assertEqual(sources["vdd"], "vdd 0 pwl(0 0 20n {vdd})")
        self.assertEqual(sources["vrst"], "rst_source 0 0")


TOP = """.subckt lunwl_selftrim clk code0 vss
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model lunwl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lunwl_ctrl.vvp"] delay=10p
actrl [g_clk]
+ [g_m_we g_code0] lunwl_logic
xb_code0 code0 l_code0 vdd vss sg13g2_buf_1
.ends
"""


class Logic(unittest.TestCase):
    def test_known_answer(self):
        text = trim.logic_replaced(TOP, {"code0": "{vdd}", "m_we": "pwl(0 0 1n 1)"})
        self.assertEqual(text.splitlines()[2:7], ["vdrive_m_we drive_m_we vss pwl(0 0 1n 1)", "vdrive_code0 drive_code0 vss {vdd}",
                                                  "adrive [drive_m_we drive_code0]", "+ [g_m_we g_code0] to_logic",
                                                  "xb_code0 code0 l_code0 vdd vss sg13g2_buf_1"])
        self.assertNotIn("d_cosim", text)
        self.assertIn(".model to_logic adc_bridge", text)

    def test_drives_must_match_the_outputs(self):
        with self.assertRaises(spicerun.SpiceError):
            trim.logic_replaced(TOP, {"code0": "0"})
        with self.assertRaises(spicerun.SpiceError):
            trim.logic_replaced(TOP, {"code0": "0", "m_we": "0", "m_en": "0"})
        with self.assertRaises(spicerun.SpiceError):
            trim.logic_replaced(TOP.replace("g_code0] lunwl_logic", "code0] lunwl_logic"), {"code0": "0", "m_we": "0"})
        with self.assertRaises(spicerun.SpiceError):
            trim.logic_replaced(TOP.replace("actrl", "alogic"), {"code0": "0", "m_we": "0"})

    def test_top_level_keeps_its_devices(self):
        with open(os.path.join(spicerun.ROOT, "spice", "top.spice")) as handle:
            top = handle.read()
        for drives in (trim.write_drives(), trim.ladder_drives()):
            text = trim.logic_replaced(top, drives)
            self.assertEqual([line for line in text.splitlines() if line[:1] == "x"], [line for line in top.splitlines() if line[:1] == "x"])
            self.assertEqual(text.count("vdrive_"), 31)
            self.assertNotIn("lunwl_logic", text)

    def test_write_drives(self):
        drives = trim.write_drives()
        self.assertTrue(drives["m_din1"].startswith("pwl(0 {vdd} 635n {vdd} 635.1n 0"))
        self.assertTrue(drives["m_din0"].startswith("pwl(0 0 635n 0 635.1n {vdd}"))
        self.assertEqual({drives[f"code{bit}"] for bit in range(4)} | {drives[f"m_addr{bit}"] for bit in range(4)}, {"{vdd}"})
        self.assertEqual(drives["m_rst_n"], "pwl(0 0 612n 0 612.1n {vdd})")

    def test_ladder_drives(self):
        drives = trim.ladder_drives()
        self.assertEqual(drives["code3"], "pwl(0 0 600n 0 600.1n {vdd})")
        self.assertEqual(drives["m_rst_n"], "0")
        self.assertEqual(drives["m_en"], "0")

    def test_die_edit(self):
        edit = trim.die_edit(MonitorSlice.cell, trim.write_drives())
        self.assertIn("array_access_row0", edit("spice/array.spice", MonitorSlice.array))
        self.assertEqual(edit("spice/macro.spice", TOP), TOP)
        with self.assertRaises(spicerun.SpiceError):
            edit("spice/top.spice", TOP)
        self.assertEqual(trim.die_edit(MonitorSlice.cell)("spice/top.spice", TOP), TOP)


SHOW = """Circuit: search

 PSP103VA: A simulator independent device loaded with OSDI
     device n.xdut.xmacro.xregula n.xdut.xmacro.xregula n.xdut.xmacro.xregula
      model xdut.xmacro.xregulato xdut.xmacro.xregulato xdut.xmacro.xregulato
     delvto           -0.00163816           7.07633e-05           0.000688541
   nsmm_rsh             ?????????             ?????????             ?????????

 r3_cmc: A simulator independent device loaded with OSDI
     device n.xdut.xmacro.xregula n.xdut.xmacro.xregula
      model xdut.xmacro.xregulato xdut.xmacro.xregulato
     delvto             ?????????             ?????????
   nsmm_rsh             -0.704586              0.663502
"""


class Drawn(unittest.TestCase):
    def test_known_values_in_order(self):
        values = trim.drawn(SHOW)
        self.assertEqual(len(values), 10)
        self.assertEqual(values[:3], [("delvto", "-0.00163816"), ("delvto", "7.07633e-05"), ("delvto", "0.000688541")])
        self.assertEqual(values[-2:], [("nsmm_rsh", "-0.704586"), ("nsmm_rsh", "0.663502")])
        self.assertEqual(trim.same_die(values, trim.drawn(SHOW)), 5)

    def test_other_die_fails(self):
        with self.assertRaises(spicerun.SpiceError):
            trim.same_die(trim.drawn(SHOW), trim.drawn(SHOW.replace("0.663502", "0.663503")))
        with self.assertRaises(spicerun.SpiceError):
            trim.same_die(trim.drawn(SHOW), trim.drawn(SHOW.replace("  -0.704586", "")))
        swapped = SHOW.replace("-0.704586              0.663502", "0.663502              -0.704586")
        with self.assertRaises(spicerun.SpiceError):
            trim.same_die(trim.drawn(SHOW), trim.drawn(swapped))

    def test_garbled_or_missing_show_fails(self):
        with self.assertRaises(spicerun.SpiceError):
            trim.drawn(SHOW.replace("7.07633e-05", "7.07633e-0x"))
        with self.assertRaises(spicerun.SpiceError):
            trim.drawn("Circuit: search\nError: no circuit loaded\n")

    def test_drawn_body_runs_no_analysis(self):
        body = trim.drawn_body(trim.write_body(0.8))
        control = body[body.index(".control"):]
        self.assertEqual(control.splitlines(), [".control", trim.DRAWN_SHOW, "quit", ".endc"])
        self.assertIn("xdut clk rst_n", body)
        with self.assertRaises(spicerun.SpiceError):
            trim.drawn_body("v1 a 0 1\n")


class TrialRetry(unittest.TestCase):
    def runs(self, failures):
        names = []

        def run(name, text, folder=None):
            names.append((name, text))
            if failures:
                raise spicerun.SpiceError(failures.pop(0))
            return "vwl_settled = 0.8\n"
        for name, stand_in in (("run", run), ("deck", lambda title, body, edit=None: body)):
            self.addCleanup(setattr, spicerun, name, getattr(spicerun, name))
            setattr(spicerun, name, stand_in)
        return names

    def body(self, reltol):
        return trim.write_body(0.8, reltol)

    def test_passing_trial_runs_once(self):
        names, tight = self.runs([]), []
        self.assertEqual(trim.run_retried("write1", "trim write", self.body, None, tight), "vwl_settled = 0.8\n")
        self.assertEqual([name for name, _ in names], ["write1"])
        self.assertIn("option method=gear\n", names[0][1])
        self.assertEqual(tight, [])

    def test_time_step_failure_runs_again_with_reltol(self):
        names, tight = self.runs(["write2: doAnalyses: TRAN:  Timestep too small; time = 6.5e-07: trouble with node \"vref\""]), []
        trim.run_retried("write2", "trim write", self.body, None, tight)
        self.assertEqual([name for name, _ in names], ["write2", "write2_tight"])
        self.assertIn("option method=gear reltol=0.0001\n", names[1][1])
        self.assertEqual(tight, ["write2"])

    def test_other_failure_and_second_stop_raise(self):
        self.runs(["write1: singular matrix"])
        with self.assertRaises(spicerun.SpiceError):
            trim.run_retried("write1", "trim write", self.body, None)
        names = self.runs(["write1: Timestep too small", "write1_tight: Timestep too small"])
        with self.assertRaises(spicerun.SpiceError):
            trim.run_retried("write1", "trim write", self.body, None, [])
        self.assertEqual(len(names), 2)


class TrimMain(unittest.TestCase):
    """main() of the trim bench on canned logs, with mismatch: which decks it runs and what it prints."""

    threshold = 0.7705

    def log(self, name, text):
        if name == "levels":
            return "".join(f"level{code} = {0.645 + 0.0238 * code}\n" for code in range(16))
        if name.startswith("drawn_"):
            return SHOW
        if name == "ladder":
            return "ladder_low = 0.6492\nladder_high = 1.0071\nladder_high_early = 1.00705\n"
        if name == "search":
            return ("t_ready = 1.07e-06\nvwl_end = 0.8392\nbit0_end = 0\nbit1_end = 0\nbit2_end = 0\nbit3_end = 1.2\n"
                    "cal_fail_end = 0\ncal_clip_end = 0\ncal_floor_end = 0\n")
        level = float(re.search(r"vref vref_source 0 pwl\(0 0 20n (\S+)\)", text)[1])
        lines = [f"vwl_settled = {level + 0.002}", f"vwl_early = {level + 0.002}"]
        for cycle, word in enumerate((0xAAAA, 0x5555, 0xAAAA)):
            lines += [f"c{cycle}b{bit} = {1.2 if level >= self.threshold and word >> bit & 1 else 0.0}" for bit in range(16)]
        return "\n".join(lines) + "\n"

    def run_main(self, failures=()):
        names, failures = [], list(failures)

        def run(name, text, folder=None):
            names.append(name)
            if name in failures:
                failures.remove(name)
                raise spicerun.SpiceError(f"{name}: doAnalyses: TRAN:  Timestep too small; time = 6.5e-07")
            return self.log(name.replace("_tight", ""), text)
        for name, stand_in in (("run", run), ("deck", lambda title, body, levels=True, edit=None: body)):
            self.addCleanup(setattr, spicerun, name, getattr(spicerun, name))
            setattr(spicerun, name, stand_in)
        netlist = tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False)
        netlist.write(CELL)
        netlist.close()
        self.addCleanup(os.unlink, netlist.name)
        saved = {name: os.environ.get(name) for name in ("SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_SEED", "SIGNOFF_NETLIST")}
        os.environ.update({"SIGNOFF_VDD": "1.2", "SIGNOFF_VREF": "1.0", "SIGNOFF_SEED": "1", "SIGNOFF_NETLIST": netlist.name})
        try:
            printed = io.StringIO()
            with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(io.StringIO()):
                trim.main()
        finally:
            for name, value in saved.items():
                if value is None:
                    os.environ.pop(name, None)
                else:
                    os.environ[name] = value
        return names, spicerun.values(printed.getvalue())

    def test_one_die_under_mismatch(self):
        names, found = self.run_main()
        self.assertEqual(names[:6], ["levels", "drawn_search", "drawn_write", "drawn_ladder", "ladder", "search"])
        self.assertTrue(all(name.startswith("write") for name in names[6:]))
        self.assertEqual(found["die_values"], 5)
        self.assertEqual(found["code"], 8)
        self.assertAlmostEqual(found["margin_mv"], 839.2 - found["w_mv"], delta=1e-6)
        self.assertAlmostEqual(found["span_low_mv"], found["w_mv"] - 649.2, delta=1e-6)
        self.assertAlmostEqual(found["span_high_mv"], 1007.1 - found["w_mv"], delta=1e-6)
        self.assertAlmostEqual(found["ladder_drift_mv"], 0.05, delta=1e-9)
        self.assertLess(abs(found["w_mv"] - 1e3 * (self.threshold + 0.002)), 4.1)
        self.assertEqual(found["tight_runs"], 0)

    def test_stopped_trial_is_run_again(self):
        names, found = self.run_main(failures=["write2"])
        self.assertIn("write2_tight", names)
        self.assertEqual(names[names.index("write2") + 1], "write2_tight")
        self.assertEqual(found["tight_runs"], 1)
        self.assertIn("margin_mv", found)


if __name__ == "__main__":
    unittest.main()
