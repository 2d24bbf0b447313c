import os
import shutil
import tempfile
import unittest

from benches import flow

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Slack(unittest.TestCase):
    def test_known_report(self):
        worst = flow.worst_slacks(case("flow_report.log"))
        self.assertEqual(worst, {"slow": 0.3326, "fast": 0.1037})

    def test_worst_in_setup_and_groups_swapped(self):
        worst = flow.worst_slacks(case("flow_report_setup_worst.log"))
        self.assertEqual(worst, {"slow": -0.042, "fast": 0.05})

    def test_garbled_table_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.worst_slacks(case("flow_report_garbled.log"))

    def test_missing_section_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.worst_slacks(case("flow_report_cut.log"))

    def test_unconstrained_paths_fail(self):
        text = case("flow_report.log").replace(
            "check_setup\n", "check_setup\nWarning: There are 3 unconstrained endpoints.\n")
        with self.assertRaises(flow.FlowError):
            flow.worst_slacks(text)

    def test_warning_while_reading_fails(self):
        text = case("flow_report.log").replace(
            "check_setup\n", "[WARNING STA-0366] port 'm_dout*' not found.\ncheck_setup\n")
        with self.assertRaises(flow.FlowError):
            flow.worst_slacks(text)


class Electrical(unittest.TestCase):
    def test_counts_summed(self):
        self.assertEqual(flow.electrical_violations(case("flow_report.log")), 3)
        self.assertEqual(flow.electrical_violations(case("flow_report_setup_worst.log")), 0)

    def test_missing_count_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.electrical_violations(case("flow_report_garbled.log"))


class Power(unittest.TestCase):
    def test_total_in_milliwatts(self):
        self.assertAlmostEqual(flow.power_mw(case("flow_report.log")), 1.403885, places=6)
        self.assertAlmostEqual(flow.power_mw(case("flow_report_setup_worst.log")), 0.12003, places=6)

    def test_garbled_total_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.power_mw(case("flow_report_garbled.log"))

    def test_missing_section_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.power_mw(case("flow_report_cut.log"))


class Layout(unittest.TestCase):
    def test_route_counts(self):
        counts = flow.route_violations(case("flow_route.json"))
        self.assertEqual(counts["detailedroute__route__drc_errors"], 3)
        self.assertEqual(counts["detailedroute__antenna__violating__nets"], 1)
        self.assertEqual(counts["detailedroute__antenna__violating__pins"], 2)

    def test_route_count_missing_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.route_violations(case("flow_route.json").replace('"detailedroute__route__drc_errors": 3,', ""))
        with self.assertRaises(flow.FlowError):
            flow.route_violations(case("flow_route.json")[:60])

    def test_drc_items_by_multiplicity(self):
        self.assertEqual(flow.drc_items(case("flow_drc.lyrdb")), 4)

    def test_drc_without_rules_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.drc_items(case("flow_drc_empty.lyrdb"))
        with self.assertRaises(flow.FlowError):
            flow.drc_items(case("flow_drc.lyrdb")[:300])


class Figures(unittest.TestCase):
    def setUp(self):
        self.work = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.work)
        logs = os.path.join(self.work, "logs", flow.DESIGN)
        reports = os.path.join(self.work, "reports", flow.DESIGN)
        os.makedirs(logs)
        os.makedirs(reports)
        shutil.copy(os.path.join(CASES, "flow_route.json"), os.path.join(logs, "5_2_route.json"))
        shutil.copy(os.path.join(CASES, "flow_drc.lyrdb"), os.path.join(reports, "6_drc_local.lyrdb"))
        shutil.copy(os.path.join(CASES, "flow_drc.lyrdb"), os.path.join(reports, "6_drc.lyrdb"))
        shutil.copy(os.path.join(CASES, "flow_report.log"), os.path.join(self.work, "report.log"))

    def test_sum_of_every_count(self):
        out = flow.figures(self.work)
        self.assertEqual(out["violations"], 3 + 1 + 2 + 4 + 3)
        self.assertEqual(out["density_violations"], 0)
        self.assertEqual(out["slack_slow_ns"], 0.3326)
        self.assertEqual(out["slack_fast_ns"], 0.1037)

    def test_missing_report_fails(self):
        os.remove(os.path.join(self.work, "reports", flow.DESIGN, "6_drc_local.lyrdb"))
        with self.assertRaises(flow.FlowError):
            flow.figures(self.work)


if __name__ == "__main__":
    unittest.main()
