import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, f"flow_{name}")) as handle:
        return handle.read()


def sta_logs(order=("slow", "fast"), rename=None):
    rename = rename or {}
    logs = {}
    for corner in order:
        for mhz in (200, 250):
            logs[rename.get(corner, corner), mhz] = case(f"sta_{corner}_{mhz}.txt")
    return logs


def figures(route=None, final=None, drc=None, logs=None):
    return flow.figures(case("route.txt") if route is None else route,
                        case("final.txt") if final is None else final,
                        case("drc.txt") if drc is None else drc,
                        sta_logs() if logs is None else logs)


class KnownAnswer(unittest.TestCase):
    def test_figures(self):
        values = figures()
        self.assertEqual(values["violations"], 7)
        self.assertEqual(values["parts"], {"route": 2, "antenna": 1, "klayout": 3, "electrical": 1})
        self.assertAlmostEqual(values["setup_slack_ns"], 0.412)
        self.assertAlmostEqual(values["hold_slack_ns"], 0.087)
        self.assertAlmostEqual(values["setup_slack_250_ns"], -0.021)
        self.assertEqual(values["cells"], 573)
        self.assertAlmostEqual(values["area_um2"], 8402.48, places=2)

    def test_one_corner(self):
        timed = flow.read_sta(case("sta_fast_200.txt"))
        self.assertEqual(timed, {"setup": 0.905, "hold": 0.087, "electrical": 1})

    def test_last_counts(self):
        self.assertEqual(flow.route_violations(case("route.txt")), 2)
        self.assertEqual(flow.antenna_violations(case("route.txt")), 1)
        self.assertEqual(flow.klayout_violations(case("drc.txt")), 3)


class WorstCorner(unittest.TestCase):
    def test_both_orders(self):
        first = figures(logs=sta_logs(("slow", "fast")))
        second = figures(logs=sta_logs(("fast", "slow")))
        swapped = figures(logs=sta_logs(rename={"slow": "fast", "fast": "slow"}))
        for values in (first, second, swapped):
            self.assertAlmostEqual(values["setup_slack_ns"], 0.412)
            self.assertAlmostEqual(values["hold_slack_ns"], 0.087)
            self.assertAlmostEqual(values["setup_slack_250_ns"], -0.021)


class BadReports(unittest.TestCase):
    def assertFails(self, **reports):
        with self.assertRaises(flow.ReportError):
            figures(**reports)

    def sta_with(self, old, new):
        logs = sta_logs()
        logs["slow", 200] = logs["slow", 200].replace(old, new)
        return logs

    def test_missing_file(self):
        with self.assertRaises(flow.ReportError):
            flow.read_text(os.path.join(CASES, "flow_absent.txt"))

    def test_missing_corner(self):
        logs = sta_logs()
        del logs["fast", 250]
        self.assertFails(logs=logs)
        self.assertFails(logs={})

    def test_garbled_slack(self):
        self.assertFails(logs=self.sta_with("worst slack max 0.412", "worst slack max INF"))
        self.assertFails(logs=self.sta_with("worst slack max 0.412", "worst slack max 0.4.12"))
        self.assertFails(logs=self.sta_with("worst slack min 0.153\n", ""))
        self.assertFails(logs=self.sta_with("worst slack min 0.153", "worst slack min 0.153\nworst slack min 0.2"))
        self.assertFails(logs=self.sta_with("max fanout violations 0", "max fanout violations"))

    def test_unconstrained(self):
        self.assertFails(logs=self.sta_with("worst slack max", "Warning: There are 10 unconstrained endpoints.\n"
                                            "  code[0]\nworst slack max"))

    def test_route_log_cut_short(self):
        route = case("route.txt")
        self.assertFails(route=route[:route.index("[INFO DRT-0199]")])
        self.assertFails(route=route.replace("[INFO ANT-0002]", "[INFO ANT-0099]"))

    def test_drc_log_without_total(self):
        self.assertFails(drc=case("drc.txt").replace("Number of DRC errors: 3\n", ""))
        self.assertFails(drc="")

    def test_cell_report_garbled(self):
        final = case("final.txt")
        self.assertFails(final=final.replace("  Total ", "  Sum "))
        self.assertFails(final=final.replace("Cell type report:", "Cell report:"))


if __name__ == "__main__":
    unittest.main()
