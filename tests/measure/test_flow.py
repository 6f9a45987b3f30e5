"""Tests of the flow's report readers"""
import json
import os
import tempfile
import unittest

from flow import sar_ctrl_flow as flow

DRC_ENTRY = """  violation type: Short
    srcs: net12 net40
    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
"""


class Folder(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.addCleanup(self.tmp.cleanup)

    def write(self, name, text):
        path = os.path.join(self.tmp.name, name)
        with open(path, "w") as f:
            f.write(text)
        return path


class RouteViolations(Folder):
    def reports(self, drc, antenna, listed=None):
        metrics = self.write("5_2_route.json", json.dumps({
            "detailedroute__route__drc_errors": drc,
            "detailedroute__antenna__violating__nets": antenna}))
        rpt = self.write("5_route_drc.rpt", DRC_ENTRY * (drc if listed is None else listed))
        return metrics, rpt

    def test_sum_of_drc_and_antenna(self):
        self.assertEqual(flow.route_violations(*self.reports(3, 2)), 5)
        self.assertEqual(flow.route_violations(*self.reports(2, 3)), 5)
        self.assertEqual(flow.route_violations(*self.reports(0, 0)), 0)

    def test_report_and_metrics_disagree(self):
        with self.assertRaises(flow.FlowError):
            flow.route_violations(*self.reports(0, 0, listed=2))

    def test_missing_or_garbled(self):
        metrics, rpt = self.reports(1, 0)
        with self.assertRaises(flow.FlowError):
            flow.route_violations(metrics + ".gone", rpt)
        with self.assertRaises(flow.FlowError):
            flow.route_violations(metrics, rpt + ".gone")
        garbled = self.write("garbled.json", '{"detailedroute__route__drc_errors": ')
        with self.assertRaises(flow.FlowError):
            flow.route_violations(garbled, rpt)
        no_antenna = self.write("no_antenna.json", '{"detailedroute__route__drc_errors": 1}')
        with self.assertRaises(flow.FlowError):
            flow.route_violations(no_antenna, rpt)
        for bad in (-1, "0", None, 1.5):
            with self.assertRaises(flow.FlowError):
                flow.route_violations(*self.reports(bad, 0, listed=0))


class WorstSlack(unittest.TestCase):
    def test_worse_of_setup_and_hold(self):
        self.assertEqual(flow.worst_slack("slack setup 15.2\nslack hold 0.35\n"), 0.35)
        self.assertEqual(flow.worst_slack("slack hold 0.35\nslack setup -0.2\n"), -0.2)
        self.assertEqual(flow.worst_slack("other\nslack setup 2.5\nslack hold 1.5\n"), 1.5)

    def test_missing_or_garbled(self):
        for text in ("slack setup 15.2\n", "slack hold 0.35\n", "",
                     "slack setup 15.2\nslack hold abc\n",
                     "slack setup nan\nslack hold 0.35\n",
                     "slack setup 1e+30\nslack hold 0.35\n",
                     "slack setup 1\nslack hold 0.3\nslack hold 0.2\n"):
            with self.assertRaises(flow.FlowError, msg=text):
                flow.worst_slack(text)


class Session(Folder):
    SDC = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"

    def test_complete(self):
        flow.check_session("slack setup 1\n", self.write("ok.sdc", self.SDC))

    def test_constraint_hole(self):
        path = self.write("ok.sdc", self.SDC)
        with self.assertRaises(flow.FlowError):
            flow.check_session("Warning: There is 1 unconstrained endpoint.\n", path)

    def test_derate_missing(self):
        for text in ("set_timing_derate -early 0.9500\n", "set_timing_derate -late 1.1000\n"
                     "set_timing_derate -early 0.9500\n", ""):
            with self.assertRaises(flow.FlowError):
                flow.check_session("", self.write("bad.sdc", text))
        with self.assertRaises(flow.FlowError):
            flow.check_session("", os.path.join(self.tmp.name, "gone.sdc"))


if __name__ == "__main__":
    unittest.main()
