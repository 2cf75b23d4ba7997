#!/usr/bin/env python3
# ============================================================================
# test_flow.py : report parsing of the flow bench
# ============================================================================
import json
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from flow import FlowError, cell_budget, corner_figures, group_slacks, masters, route_violations  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


class CornerReport(unittest.TestCase):
    def test_known_report(self):
        found = corner_figures(case("report_known.txt"))
        self.assertAlmostEqual(found["setup"], -0.1234, places=6)
        self.assertAlmostEqual(found["hold"], 0.0567, places=6)
        self.assertEqual(found["unconstrained"], 0)
        self.assertEqual(found["warnings"], [])
        self.assertEqual(found["cells"], 300)
        self.assertAlmostEqual(found["area_um2"], 100 * 25.024 + 200 * 3.7536, places=4)
        self.assertAlmostEqual(found["core_area_um2"], 10000.0, places=4)
        self.assertEqual(found["flip_flops"], 100)

    def test_order_does_not_matter(self):
        found = corner_figures(case("report_reordered.txt"))
        self.assertAlmostEqual(found["setup"], -0.1234, places=6)
        self.assertAlmostEqual(found["hold"], 0.0567, places=6)

    def test_unconstrained_endpoints_counted(self):
        found = corner_figures(case("report_unconstrained.txt"))
        self.assertEqual(found["unconstrained"], 2)
        self.assertEqual(len(found["warnings"]), 6)

    def test_broken_reports_fail(self):
        for name in ("report_garbled.txt", "report_truncated.txt", "report_no_slack.txt",
                     "report_disagree.txt", "report_bad_mark.txt"):
            with self.subTest(name=name), self.assertRaises(FlowError):
                corner_figures(case(name))

    def test_empty_report_fails(self):
        with self.assertRaises(FlowError):
            corner_figures("")


class WorstSlack(unittest.TestCase):
    LINES = {
        "setup_clk": ["max_delay/setup group clk",
                      "gearbox.slot[1]$_DFF_PN0_/D (sky130_fd_sc_hd__dfrtp_1)    9.6    9.8   -0.2000 (VIOLATED)"],
        "setup_wclk": ["max_delay/setup group wclk",
                       "read_fifo.memory[3]$_DFFE_NN0P_/D (sky130_fd_sc_hd__dfrtn_1)    7.0    6.7    0.3000 (MET)"],
        "hold_clk": ["min_delay/hold group clk",
                     "regs.mode[0]$_DFFE_PN0P_/D (sky130_fd_sc_hd__dfrtp_1)   -0.05    0.10    0.1500 (MET)"],
        "hold_wclk": ["min_delay/hold group wclk",
                      "read_fifo.first$_DFF_NN1_/D (sky130_fd_sc_hd__dfstp_1)    0.20    0.25    0.0500 (MET)"],
    }

    def test_worst_in_either_order(self):
        forward = self.LINES["setup_clk"] + self.LINES["setup_wclk"] + self.LINES["hold_clk"] + self.LINES["hold_wclk"]
        backward = self.LINES["hold_wclk"] + self.LINES["hold_clk"] + self.LINES["setup_wclk"] + self.LINES["setup_clk"]
        for lines in (forward, backward):
            slack = group_slacks(lines)
            self.assertAlmostEqual(slack["setup"], -0.2, places=6)
            self.assertAlmostEqual(slack["hold"], 0.05, places=6)

    def test_missing_kind_fails(self):
        with self.assertRaises(FlowError):
            group_slacks(self.LINES["setup_clk"])

    def test_slack_outside_group_fails(self):
        with self.assertRaises(FlowError):
            group_slacks(self.LINES["setup_clk"][1:] + self.LINES["hold_clk"])


class Cells(unittest.TestCase):
    def test_fill_and_taps_left_out(self):
        table = masters(["sky130_fd_sc_hd__dfrtp_1 4 25.0", "sky130_fd_sc_hd__fill_2 9 0.92",
                         "sky130_fd_sc_hd__tapvpwrvgnd_1 3 0.46", "sky130_fd_sc_hd__buf_2 2 5.0"])
        cells, area = cell_budget(table)
        self.assertEqual(cells, 6)
        self.assertAlmostEqual(area, 110.0)

    def test_garbled_master_fails(self):
        for lines in (["sky130_fd_sc_hd__dfrtp_1 four 25.0"], ["sky130_fd_sc_hd__dfrtp_1 4"], []):
            with self.subTest(lines=lines), self.assertRaises(FlowError):
                masters(lines)


class Route(unittest.TestCase):
    def test_counts(self):
        self.assertEqual(route_violations(json.loads(case("route_clean.json"))), 0)
        self.assertEqual(route_violations(json.loads(case("route_violations.json"))), 7)

    def test_missing_or_garbled_fails(self):
        for name in ("route_missing.json", "route_garbled.json"):
            with self.subTest(name=name), self.assertRaises(FlowError):
                route_violations(json.loads(case(name)))


if __name__ == "__main__":
    unittest.main()
