import pathlib
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["rtl/lunwl_ctrl.sv", "rtl/lunwl_ctrl_cosim.sv", "tests/lunwl_ctrl_tb.sv"]
CASES = ROOT / "tests/cases/ctrl_cases.txt"
RERUN_CASES = ROOT / "tests/cases/ctrl_rerun_cases.txt"
PERIOD_NS = 10.0
SEARCH_LIMIT_CYCLES = 64
# the reset cases pulse rst_n at every half cycle of the first 70 cycles of a re-run
RESET_PHASES = 140

CASE_LINE = re.compile(
    r"case (\S+): code=(\d+) fail=([01]) clip=([01]) floor=([01]) cycles=(\d+) "
    r"ready_after_ns=([0-9.]+) late_reads=(\d+)$")
RERUN_LINE = re.compile(
    r"rerun (\S+): code=(\d+) fail=([01]) clip=([01]) floor=([01]) reruns=(\d+) resets=(\d+) "
    r"rescues=(\d+) lost_rows=(\d+)$")
COUNT_LINE = re.compile(r"(cases|rerun_cases|unknown_outputs|failures) = (\d+)$")
FINISH_LINE = re.compile(r"\S+:\d+: \$finish called at \d+ \(\S+\)$")
SHORT_RERUN = "short track keep 5555555555555555 5555555555555555 1 0 7 0 0 0\n"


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


def read_rerun_cases(path):
    cases = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 11:
            raise ValueError("garbled case line: %r" % line)
        cases.append({
            "name": fields[0],
            "kind": fields[1],
            "reruns": int(fields[5]),
            "expect": tuple(int(value) for value in fields[7:11]),
        })
    return cases


class LunwlCtrlBench(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise RuntimeError("%s is not installed, so the logic bench cannot run" % tool)
        cls.build = tempfile.TemporaryDirectory()
        cls.folder = pathlib.Path(cls.build.name)
        cls.vvp = cls.folder / "lunwl_ctrl_tb.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(cls.vvp), "-s", "lunwl_ctrl_tb"] + SOURCES,
                       cwd=ROOT, check=True)
        cls.short = cls.folder / "short_rerun.txt"
        cls.short.write_text(SHORT_RERUN)
        cls.full = cls.run_bench(CASES, RERUN_CASES)

    @classmethod
    def tearDownClass(cls):
        cls.build.cleanup()

    @classmethod
    def run_bench(cls, cases_path, reruns_path, *options):
        return subprocess.run(["vvp", "-n", str(cls.vvp), "+cases=%s" % cases_path, "+reruns=%s" % reruns_path]
                              + list(options), cwd=ROOT, capture_output=True, text=True)

    def parse(self, output):
        results, reruns, counts, failures, unparsed = {}, {}, {}, [], []
        for line in output.splitlines():
            case = CASE_LINE.match(line)
            rerun = RERUN_LINE.match(line)
            count = COUNT_LINE.match(line)
            if case:
                results[case.group(1)] = {
                    "values": tuple(int(case.group(i)) for i in range(2, 7)),
                    "ready_after_ns": float(case.group(7)),
                    "late_reads": int(case.group(8)),
                }
            elif rerun:
                reruns[rerun.group(1)] = {
                    "values": tuple(int(rerun.group(i)) for i in range(2, 6)),
                    "reruns": int(rerun.group(6)),
                    "resets": int(rerun.group(7)),
                    "rescues": int(rerun.group(8)),
                    "lost_rows": int(rerun.group(9)),
                }
            elif count:
                counts[count.group(1)] = int(count.group(2))
            elif line.startswith("FAIL"):
                failures.append(line)
            elif line == "PASS" or FINISH_LINE.match(line):
                continue
            else:
                unparsed.append(line)
        return results, reruns, counts, failures, unparsed

    def test_bench_passes(self):
        results, reruns, counts, failures, unparsed = self.parse(self.full.stdout + self.full.stderr)
        self.assertEqual(unparsed, [])
        self.assertEqual(failures, [])
        self.assertEqual(self.full.returncode, 0)
        self.assertEqual(counts.get("failures"), 0)
        self.assertEqual(counts.get("unknown_outputs"), 0)
        self.assertEqual(counts.get("cases"), len(read_cases(CASES)))
        self.assertEqual(counts.get("rerun_cases"), len(read_rerun_cases(RERUN_CASES)))
        self.assertIn("PASS", self.full.stdout.splitlines())

    def test_search_cases(self):
        results = self.parse(self.full.stdout)[0]
        for case in read_cases(CASES):
            with self.subTest(case=case["name"]):
                self.assertIn(case["name"], results)
                result = results[case["name"]]
                self.assertEqual(result["values"], case["expect"])
                self.assertLessEqual(result["ready_after_ns"], SEARCH_LIMIT_CYCLES * PERIOD_NS)
                if case["slow_below"] > 0:
                    self.assertGreater(result["late_reads"], 0)

    def test_rerun_cases(self):
        reruns = self.parse(self.full.stdout)[1]
        for case in read_rerun_cases(RERUN_CASES):
            with self.subTest(case=case["name"]):
                self.assertIn(case["name"], reruns)
                result = reruns[case["name"]]
                self.assertEqual(result["values"], case["expect"])
                self.assertEqual(result["lost_rows"], 0)
                if case["kind"] == "reset":
                    self.assertEqual(result["resets"], RESET_PHASES)
                    self.assertEqual(result["reruns"], RESET_PHASES * case["reruns"])
                    self.assertGreater(result["rescues"], 0)
                else:
                    self.assertEqual(result["resets"], 0)
                    self.assertEqual(result["reruns"], case["reruns"])

    def test_unknown_output_at_power_up_counts(self):
        run = self.run_bench(CASES, self.short, "+recal_unknown")
        counts, failures = self.parse(run.stdout)[2:4]
        self.assertNotEqual(run.returncode, 0)
        self.assertGreater(counts.get("unknown_outputs", 0), 0)
        self.assertTrue(any("first clock after power-up" in line for line in failures))

    def test_missing_case_file_fails(self):
        run = self.run_bench(ROOT / "tests/cases/no_such_file.txt", self.short)
        self.assertNotEqual(run.returncode, 0)
        self.assertTrue(any(line.startswith("FAIL") for line in run.stdout.splitlines()))

    def test_missing_rerun_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            one = pathlib.Path(folder) / "one.txt"
            one.write_text("threshold_5 5 keep random 0 2.0 0 7 0 0 0 47\n")
            run = self.run_bench(one, ROOT / "tests/cases/no_such_file.txt")
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("cannot open re-run case file", run.stdout)

    def test_garbled_case_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            garbled = pathlib.Path(folder) / "garbled.txt"
            garbled.write_text("threshold_5 5 keep random 0 2.0 0 7 0 0\n")
            run = self.run_bench(garbled, self.short)
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("garbled case line", run.stdout)

    def test_garbled_rerun_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            garbled = pathlib.Path(folder) / "garbled.txt"
            garbled.write_text("short track keep 555555555555555 5555555555555555 1 0 7 0 0 0\n")
            run = self.run_bench(CASES, garbled)
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("garbled case line", run.stdout)

    def test_empty_case_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            empty = pathlib.Path(folder) / "empty.txt"
            empty.write_text("# no cases\n")
            run = self.run_bench(empty, self.short)
        self.assertNotEqual(run.returncode, 0)

    def test_wrong_expectation_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            wrong = pathlib.Path(folder) / "wrong.txt"
            wrong.write_text("threshold_5 5 keep random 0 2.0 0 8 0 0 0 47\n")
            run = self.run_bench(wrong, self.short)
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("code 7, expected 8", run.stdout)

    def test_wrong_rerun_expectation_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            one = pathlib.Path(folder) / "one.txt"
            one.write_text("threshold_5 5 keep random 0 2.0 0 7 0 0 0 47\n")
            wrong = pathlib.Path(folder) / "wrong.txt"
            wrong.write_text("short track keep 5555555555555555 5555555555555555 1 0 8 0 0 0\n")
            run = self.run_bench(one, wrong)
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("code 7 flags 000 at the end, expected 8 000", run.stdout)


if __name__ == "__main__":
    unittest.main()
