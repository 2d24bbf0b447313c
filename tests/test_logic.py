import pathlib
import shutil
import subprocess
import tempfile
import unittest

from benches import logic

ROOT = pathlib.Path(__file__).resolve().parent.parent
# hand-made model parameters with a known read: constant currents and droop, step-like word lines
FLAT_PARAMETERS = ROOT / "tests/cases/model_parameters.txt"

PASSING = """case threshold_5: code=7 fail=0 clip=0 floor=0 cycles=47 ready_after_ns=474.0 late_reads=0
case slow_low_codes: behavioural array only
rerun short: code=7 fail=0 clip=0 floor=0 reruns=1 resets=0 rescues=0 lost_rows=0
cases = 1
behavioural_only = 1
rerun_cases = 1
unknown_outputs = 0
failures = 0
PASS
/work/main/tests/lunwl_ctrl_tb.sv:816: $finish called at 1665000000 (1fs)
"""

FAILING = """FAIL threshold_5: code 6, expected 7
FAIL threshold_5: user write left row 3 at 1234, expected 4321
case threshold_5: code=6 fail=0 clip=0 floor=0 cycles=47 ready_after_ns=474.0 late_reads=0
case slow_low_codes: behavioural array only
rerun short: code=6 fail=0 clip=0 floor=0 reruns=1 resets=0 rescues=0 lost_rows=0
FAIL power-up: unknown model output at the first clock after power-up at 5000: dout=xxxx vwl=0.0
cases = 1
behavioural_only = 1
rerun_cases = 1
unknown_outputs = 1
failures = 3
FATAL: /work/main/tests/lunwl_ctrl_tb.sv:814: FAIL
       Time: 1665000  Scope: lunwl_ctrl_tb.$unm_blk_75
"""


class Figures(unittest.TestCase):
    def test_passing_run(self):
        found = logic.figures(PASSING, 0, 2, 1)
        self.assertEqual(found, {"cases": 1, "behavioural_only": 1, "rerun_cases": 1, "unknown_outputs": 0,
                                 "failures": 0})

    def test_failing_run_counts(self):
        found = logic.figures(FAILING, 1, 2, 1)
        self.assertEqual(found["failures"], 3)
        self.assertEqual(found["unknown_outputs"], 1)

    def test_missing_count_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.figures(PASSING.replace("unknown_outputs = 0\n", ""), 0, 2, 1)

    def test_garbled_line_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.figures(PASSING.replace("failures = 0", "failures = none"), 0, 2, 1)
        with self.assertRaises(logic.LogicError):
            logic.figures(PASSING + "Segmentation fault\n", 0, 2, 1)

    def test_empty_output_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.figures("", 0, 2, 1)

    def test_case_left_out_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.figures(PASSING, 0, 3, 1)
        with self.assertRaises(logic.LogicError):
            logic.figures(PASSING, 0, 2, 2)

    def test_fail_lines_must_match_count(self):
        with self.assertRaises(logic.LogicError):
            logic.figures(FAILING.replace("failures = 3", "failures = 2"), 1, 2, 1)

    def test_exit_code_must_agree(self):
        with self.assertRaises(logic.LogicError):
            logic.figures(PASSING, 1, 2, 1)
        with self.assertRaises(logic.LogicError):
            logic.figures(FAILING, 0, 2, 1)

    def test_case_lines(self):
        self.assertEqual(logic.case_lines("# header\n\none 1\ntwo 2\n   \n# more\n"), 2)


class ModelTestbench(unittest.TestCase):
    """The testbench compiled around the model, on a short case with a flat parameter set."""

    @classmethod
    def setUpClass(cls):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise RuntimeError("%s is not installed, so the logic bench cannot run" % tool)
        cls.build = tempfile.TemporaryDirectory()
        cls.folder = pathlib.Path(cls.build.name)
        cls.vvp = cls.folder / "logic.vvp"
        subprocess.run(["iverilog", "-g2012", "-DMACRO_MODEL", "-o", str(cls.vvp), "-s", "lunwl_ctrl_tb"]
                       + logic.SOURCES, cwd=ROOT, check=True)
        cls.cases = cls.folder / "cases.txt"
        cls.cases.write_text("threshold_5 5 keep random 0 2.0 0 7 0 0 0 47\n"
                             "slow_low_codes 6 keep random 8 9.0 0 8 0 0 0 47\n")
        cls.reruns = cls.folder / "reruns.txt"
        cls.reruns.write_text("short track keep 5555555555555555 5555555555555555 1 0 7 0 0 0\n")

    @classmethod
    def tearDownClass(cls):
        cls.build.cleanup()

    def run_bench(self, *options, cases=None):
        done = subprocess.run(["vvp", "-n", str(self.vvp), "+cases=%s" % (cases or self.cases),
                               "+reruns=%s" % self.reruns, "+model_params=%s" % FLAT_PARAMETERS,
                               "+vdd=1.2", "+vref=1.0"] + list(options),
                              cwd=ROOT, capture_output=True, text=True)
        return done.stdout + done.stderr, done.returncode

    def test_short_case_passes(self):
        found = logic.figures(*self.run_bench(), 2, 1)
        self.assertEqual(found["failures"], 0)
        self.assertEqual(found["behavioural_only"], 1)

    def test_unknown_input_counted(self):
        found = logic.figures(*self.run_bench("+recal_unknown"), 2, 1)
        self.assertGreater(found["unknown_outputs"], 0)
        self.assertGreater(found["failures"], 0)

    def test_wrong_expectation_fails(self):
        wrong = self.folder / "wrong.txt"
        wrong.write_text("threshold_5 5 keep random 0 2.0 0 8 0 0 0 47\n")
        found = logic.figures(*self.run_bench(cases=wrong), 1, 1)
        self.assertEqual(found["failures"], 1)

    def test_missing_parameters_fail(self):
        done = subprocess.run(["vvp", "-n", str(self.vvp), "+cases=%s" % self.cases, "+reruns=%s" % self.reruns,
                               "+model_params=%s" % (self.folder / "no_such_file.txt"), "+vdd=1.2", "+vref=1.0"],
                              cwd=ROOT, capture_output=True, text=True)
        with self.assertRaises(logic.LogicError):
            logic.figures(done.stdout + done.stderr, done.returncode, 2, 1)


if __name__ == "__main__":
    unittest.main()
