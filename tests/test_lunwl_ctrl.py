import pathlib
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["rtl/lunwl_ctrl.sv", "rtl/lunwl_ctrl_cosim.sv", "tests/lunwl_ctrl_tb.sv"]
CASES = ROOT / "tests/cases/ctrl_cases.txt"
PERIOD_NS = 10.0
SEARCH_LIMIT_CYCLES = 64

CASE_LINE = re.compile(
    r"case (\S+): code=(\d+) fail=([01]) clip=([01]) floor=([01]) cycles=(\d+) "
    r"ready_after_ns=([0-9.]+) late_reads=(\d+)$")
COUNT_LINE = re.compile(r"(cases|unknown_outputs|failures) = (\d+)$")
FINISH_LINE = re.compile(r"\S+:\d+: \$finish called at \d+ \(\S+\)$")


def read_cases(path):
    cases = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 12:
            raise ValueError("garbled case line: %r" % line)
        cases.append({
            "name": fields[0],
            "slow_below": int(fields[4]),
            "expect": tuple(int(value) for value in fields[7:12]),
        })
    return cases


class LunwlCtrlBench(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise RuntimeError("%s is not installed, so the logic bench cannot run" % tool)
        cls.build = tempfile.TemporaryDirectory()
        cls.vvp = pathlib.Path(cls.build.name) / "lunwl_ctrl_tb.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(cls.vvp), "-s", "lunwl_ctrl_tb"] + SOURCES,
                       cwd=ROOT, check=True)

    @classmethod
    def tearDownClass(cls):
        cls.build.cleanup()

    def run_bench(self, cases_path):
        return subprocess.run(["vvp", "-n", str(self.vvp), "+cases=%s" % cases_path],
                              cwd=ROOT, capture_output=True, text=True)

    def parse(self, output):
        results, counts, failures, unparsed = {}, {}, [], []
        for line in output.splitlines():
            case = CASE_LINE.match(line)
            count = COUNT_LINE.match(line)
            if case:
                results[case.group(1)] = {
                    "values": tuple(int(case.group(i)) for i in range(2, 7)),
                    "ready_after_ns": float(case.group(7)),
                    "late_reads": int(case.group(8)),
                }
            elif count:
                counts[count.group(1)] = int(count.group(2))
            elif line.startswith("FAIL"):
                failures.append(line)
            elif line == "PASS" or FINISH_LINE.match(line):
                continue
            else:
                unparsed.append(line)
        return results, counts, failures, unparsed

    def test_search_cases(self):
        cases = read_cases(CASES)
        run = self.run_bench(CASES)
        results, counts, failures, unparsed = self.parse(run.stdout + run.stderr)

        self.assertEqual(unparsed, [])
        self.assertEqual(failures, [])
        self.assertEqual(run.returncode, 0)
        self.assertEqual(counts.get("failures"), 0)
        self.assertEqual(counts.get("unknown_outputs"), 0)
        self.assertEqual(counts.get("cases"), len(cases))
        self.assertIn("PASS", run.stdout.splitlines())

        for case in cases:
            with self.subTest(case=case["name"]):
                self.assertIn(case["name"], results)
                result = results[case["name"]]
                self.assertEqual(result["values"], case["expect"])
                self.assertLessEqual(result["ready_after_ns"], SEARCH_LIMIT_CYCLES * PERIOD_NS)
                if case["slow_below"] > 0:
                    self.assertGreater(result["late_reads"], 0)

    def test_missing_case_file_fails(self):
        run = self.run_bench(ROOT / "tests/cases/no_such_file.txt")
        self.assertNotEqual(run.returncode, 0)
        self.assertTrue(any(line.startswith("FAIL") for line in run.stdout.splitlines()))

    def test_garbled_case_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            garbled = pathlib.Path(folder) / "garbled.txt"
            garbled.write_text("threshold_5 5 keep random 0 2.0 0 7 0 0\n")
            run = self.run_bench(garbled)
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("garbled case line", run.stdout)

    def test_empty_case_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            empty = pathlib.Path(folder) / "empty.txt"
            empty.write_text("# no cases\n")
            run = self.run_bench(empty)
        self.assertNotEqual(run.returncode, 0)

    def test_wrong_expectation_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            wrong = pathlib.Path(folder) / "wrong.txt"
            wrong.write_text("threshold_5 5 keep random 0 2.0 0 8 0 0 0 47\n")
            run = self.run_bench(wrong)
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("code 7, expected 8", run.stdout)


if __name__ == "__main__":
    unittest.main()
