import os
import subprocess
import tempfile
import unittest
import unittest.mock

from benches import rerun, spicerun

DECK = "* run at fs_hot sample 8\n.option seed=8\nv1 a 0 1\n.control\ntran 1n 10n\n.endc\n.end\n"


class TightDeck(unittest.TestCase):
    def test_option_goes_before_the_end(self):
        lines = rerun.tight_deck(DECK).split("\n")
        self.assertEqual(lines[-3:], [rerun.TIGHT, ".end", ""])
        self.assertEqual(lines[:-3], DECK.split("\n")[:-2])
        self.assertEqual(rerun.TIGHT, ".option reltol=1e-4")

    def test_last_end_is_used(self):
        text = rerun.tight_deck(".subckt a\n.ends\n.END\n")
        self.assertEqual(text, ".subckt a\n.ends\n.option reltol=1e-4\n.END\n")

    def test_deck_without_end_fails(self):
        with self.assertRaises(spicerun.SpiceError):
            rerun.tight_deck("* title\nv1 a 0 1\n")

    def test_stopped(self):
        self.assertTrue(rerun.stopped("doAnalyses: TRAN:  Timestep too small; time = 1.40167e-06"))
        self.assertFalse(rerun.stopped("bits_ok = 512\n"))


class Runs(unittest.TestCase):
    def folder(self, logs):
        top = tempfile.TemporaryDirectory()
        self.addCleanup(top.cleanup)
        os.makedirs(os.path.join(top.name, "spice"))
        open(os.path.join(top.name, "spice", ".spiceinit"), "w").close()
        for point, log in logs.items():
            path = os.path.join(top.name, "spec", "pattern", point)
            os.makedirs(path)
            for name, text in (("run.sp", DECK), ("run.log", log)):
                with open(os.path.join(path, name), "w") as handle:
                    handle.write(text)
        return top.name

    def fake(self, ngspice_logs):
        calls = []

        def run(argv, cwd=None, env=None, capture_output=True, text=True):
            calls.append((argv, cwd, env))
            if argv[0] == "ngspice":
                return subprocess.CompletedProcess(argv, 0, ngspice_logs.pop(0), "")
            return subprocess.CompletedProcess(argv, 0, "bits_ok = 512\n", "")
        self.addCleanup(setattr, rerun.subprocess, "run", rerun.subprocess.run)
        rerun.subprocess.run = run
        return calls

    def test_only_stopped_runs_are_found(self):
        folder = self.folder({"fs_hot_sample_8": "Timestep too small\n", "fs_hot_sample_9": "vwl = 0.77\n"})
        self.assertEqual([os.path.basename(path) for path in rerun.stopped_runs(folder, "pattern")], ["fs_hot_sample_8"])
        with self.assertRaises(spicerun.SpiceError):
            rerun.stopped_runs(folder, "trim")

    def test_stopped_run_runs_again_with_reltol_then_post(self):
        folder = self.folder({"fs_hot_sample_8": "Timestep too small\n", "fs_hot_sample_9": "vwl = 0.77\n"})
        calls = self.fake(["vwl = 0.78\n"])
        self.assertEqual(rerun.main([folder, "pattern", "python3", "benches/pattern.py"]), 0)
        self.assertEqual([argv for argv, _, _ in calls], [["ngspice", "-b", "run_tight.sp"], ["python3", "benches/pattern.py"]])
        path = os.path.join(folder, "spec", "pattern", "fs_hot_sample_8")
        self.assertEqual(calls[0][1], path)
        self.assertEqual(calls[0][2]["SPICE_USERINIT_DIR"], os.path.join(os.path.abspath(folder), "spice"))
        self.assertEqual(calls[1][2]["SIGNOFF_DIR"], os.path.abspath(path))
        with open(os.path.join(path, "run_tight.sp")) as handle:
            self.assertIn(".option reltol=1e-4\n.end", handle.read())
        with open(os.path.join(path, "post.log")) as handle:
            self.assertEqual(handle.read(), "bits_ok = 512\n")
        self.assertFalse(os.path.exists(os.path.join(folder, "spec", "pattern", "fs_hot_sample_9", "run_tight.sp")))

    def test_second_stop_fails_without_post(self):
        folder = self.folder({"fs_hot_sample_8": "Timestep too small\n"})
        calls = self.fake(["doAnalyses: TRAN:  Timestep too small; time = 1.8e-06\n"])
        self.assertEqual(rerun.main([folder, "pattern", "python3", "benches/pattern.py"]), 1)
        self.assertEqual(len(calls), 1)

    def test_stopped_runs_go_side_by_side(self):
        folder = self.folder({"fs_hot_sample_8": "Timestep too small\n", "sf_cold_sample_2": "Timestep too small\n",
                              "fs_hot_sample_9": "vwl = 0.77\n"})
        calls = self.fake(["vwl = 0.78\n", "vwl = 0.78\n"])
        with unittest.mock.patch.dict(os.environ, {"JOBS": "2"}):
            self.assertEqual(rerun.main([folder, "pattern", "python3", "benches/pattern.py"]), 0)
        reruns = sorted(os.path.basename(cwd) for argv, cwd, _ in calls if argv[0] == "ngspice")
        self.assertEqual(reruns, ["fs_hot_sample_8", "sf_cold_sample_2"])
        self.assertEqual(sum(argv[0] == "python3" for argv, _, _ in calls), 2)

    def test_garbled_job_count_fails(self):
        folder = self.folder({"fs_hot_sample_8": "Timestep too small\n"})
        calls = self.fake(["vwl = 0.78\n"])
        for text in ("two", "0", ""):
            with unittest.mock.patch.dict(os.environ, {"JOBS": text}):
                with self.assertRaises(spicerun.SpiceError):
                    rerun.main([folder, "pattern", "python3", "benches/pattern.py"])
        self.assertEqual(calls, [])

    def test_nothing_stopped_runs_nothing(self):
        calls = self.fake([])
        self.assertEqual(rerun.main([self.folder({"tt": "vwl = 0.8\n"}), "pattern", "python3", "benches/pattern.py"]), 0)
        self.assertEqual(calls, [])
