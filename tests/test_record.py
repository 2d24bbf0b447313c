import os
import tempfile
import unittest

from benches import record


class Record(unittest.TestCase):
    def folder(self, logs):
        top = tempfile.TemporaryDirectory()
        self.addCleanup(top.cleanup)
        for (bench, point), text in logs.items():
            path = os.path.join(top.name, "spec", bench, point)
            os.makedirs(path)
            with open(os.path.join(path, "run.log"), "w") as handle:
                handle.write(text)
        return top.name

    def test_reads_every_run(self):
        found = record.runs(self.folder({("loop", "tt"): "pm_deg = 63.2\nnoise\n",
                                         ("loop", "ss_cold"): "pm_deg = -1.5e1\n"}))
        self.assertEqual(found[("loop", "tt")], {"pm_deg": 63.2})
        self.assertEqual(found[("loop", "ss_cold")], {"pm_deg": -15.0})

    def test_command_log_is_read(self):
        top = tempfile.TemporaryDirectory()
        self.addCleanup(top.cleanup)
        path = os.path.join(top.name, "spec", "trim", "sf_cold")
        os.makedirs(path)
        with open(os.path.join(path, "command.log"), "w") as handle:
            handle.write("w_mv = 860.58\n")
        self.assertEqual(record.runs(top.name)[("trim", "sf_cold")], {"w_mv": 860.58})

    def test_post_log_adds_to_run_log(self):
        top = tempfile.TemporaryDirectory()
        self.addCleanup(top.cleanup)
        path = os.path.join(top.name, "spec", "pattern", "sf_cold_sample_1")
        os.makedirs(path)
        for name, text in (("run.log", "vwl = 0.9\n"), ("post.log", "bits_ok = 511\ncode = 14\n")):
            with open(os.path.join(path, name), "w") as handle:
                handle.write(text)
        self.assertEqual(record.runs(top.name)[("pattern", "sf_cold_sample_1")], {"vwl": 0.9, "bits_ok": 511.0, "code": 14.0})

    def test_failed_run_is_shown(self):
        text = record.table(record.runs(self.folder({("trim", "sf_cold"): "Error: timestep too small\n"})))
        self.assertIn("no figures", text)

    def test_missing_folder_fails(self):
        with self.assertRaises(record.RecordError):
            record.runs("/nonexistent/run")
        empty = self.folder({})
        os.makedirs(os.path.join(empty, "spec", "loop"))
        with self.assertRaises(record.RecordError):
            record.runs(empty)


class Minutes(unittest.TestCase):
    def folder(self, runs):
        top = tempfile.TemporaryDirectory()
        self.addCleanup(top.cleanup)
        for (bench, point), seconds in runs.items():
            path = os.path.join(top.name, "spec", bench, point)
            os.makedirs(path)
            for name, moment in (("run.sp", 1000.0), ("run.log", 1000.0 + seconds)):
                with open(os.path.join(path, name), "w") as handle:
                    handle.write("x\n")
                os.utime(os.path.join(path, name), (moment, moment))
        return top.name

    def test_known_minutes(self):
        totals = record.bench_minutes(self.folder({("trim", "tt"): 120, ("trim", "ss_cold"): 60, ("loop", "tt"): 30}))
        self.assertEqual(totals["trim"], (2, 3.0))
        self.assertEqual(totals["loop"], (1, 0.5))

    def test_largest_first_in_both_orders(self):
        first = record.bench_minutes(self.folder({("aa", "tt"): 60, ("bb", "tt"): 600}))
        second = record.bench_minutes(self.folder({("aa", "tt"): 600, ("bb", "tt"): 60}))
        self.assertEqual(list(first), ["bb", "aa"])
        self.assertEqual(list(second), ["aa", "bb"])

    def test_total_line(self):
        text = record.minutes_table(record.bench_minutes(self.folder({("a", "tt"): 60, ("b", "tt"): 180})))
        self.assertIn("total", text.splitlines()[-1])
        self.assertIn("4.0 min", text.splitlines()[-1])

    def test_missing_folder_fails(self):
        with self.assertRaises(record.RecordError):
            record.bench_minutes("/nonexistent/run")

    def test_run_with_one_file_fails(self):
        top = tempfile.TemporaryDirectory()
        self.addCleanup(top.cleanup)
        path = os.path.join(top.name, "spec", "loop", "tt")
        os.makedirs(path)
        open(os.path.join(path, "run.log"), "w").close()
        with self.assertRaises(record.RecordError):
            record.bench_minutes(top.name)


class Rerun(unittest.TestCase):
    def folder(self):
        top = tempfile.TemporaryDirectory()
        self.addCleanup(top.cleanup)
        logs = {"fs_hot_sample_8": {"run.log": "Timestep too small; time = 1.4e-06\n",
                                    "run_tight.log": "vwl = 0.78\n", "post.log": "bits_ok = 512\ncode = 6\n"},
                "fs_hot_sample_9": {"run.log": "vwl = 0.77\n", "post.log": "bits_ok = 512\ncode = 5\n"}}
        for point, files in logs.items():
            path = os.path.join(top.name, "spec", "pattern", point)
            os.makedirs(path)
            for name, text in files.items():
                with open(os.path.join(path, name), "w") as handle:
                    handle.write(text)
        return top.name

    def test_tight_run_gives_the_figures(self):
        found = record.runs(self.folder())
        self.assertEqual(found[("pattern", "fs_hot_sample_8")], {"vwl": 0.78, "bits_ok": 512.0, "code": 6.0})
        self.assertEqual(found[("pattern", "fs_hot_sample_9")], {"vwl": 0.77, "bits_ok": 512.0, "code": 5.0})

    def test_only_the_run_again_is_marked(self):
        folder = self.folder()
        self.assertEqual(record.rerun_runs(folder), {("pattern", "fs_hot_sample_8")})
        lines = record.table(record.runs(folder), record.rerun_runs(folder)).splitlines()
        self.assertTrue(lines[0].startswith("pattern") and lines[0].endswith("(run again with reltol 1e-4)"))
        self.assertNotIn("reltol", lines[1])
