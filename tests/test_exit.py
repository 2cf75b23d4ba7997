#!/usr/bin/env python3
# ============================================================================
# test_exit.py : bit reading of rx_exit.sp and code checks of rx_hold.sp
# ============================================================================
# Each case runs the deck through bench/run_deck.py, as signoff does, on
# stand-in cells whose outputs are known waveforms: dq_rx's out and
# dq_deskew's sd are piecewise-linear sources, dq_pad and dq_sampler are
# resistors. The driver, the trace and the deck's own measurements are
# those of the bench.
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN_DECK = ROOT / "bench" / "run_deck.py"
VDD = 1.8

# rx_exit.sp's timing and its twenty checked bits: four static zeros, then
# the burst
T_EN, T_HOLD, T_LAUNCH, UI = 2e-9, 60e-9, 70e-9, 625e-12
T_B = T_EN + T_LAUNCH
BITS = [0, 0, 0, 0] + [0, 0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1]

# rx_hold.sp's timing
H_EN, H_HOLD = 1e-9, 60e-9
H_PULSE = H_EN + H_HOLD + 3e-9

RAMP = 50e-12


def pwl(points):
    """PWL text from (time, level) steps, each a ramp of RAMP from the level before."""
    text, level = ["0 %g" % points[0][1]], points[0][1]
    for when, value in points[1:]:
        if value != level:
            text.append("%.6e %g %.6e %g" % (when, level, when + RAMP, value))
            level = value
    return "PWL(" + " ".join(text) + ")"


def sd_wave(bits, rise_s, fall_s):
    """sd as a path would give it: bit k leaves the driver at T_B + (k - 4) UI
    and reaches sd rise_s or fall_s later; low after the burst."""
    points, level = [(0, 0.0)], 0
    for k, bit in enumerate(bits + [0]):
        if bit != level:
            points.append((T_B + (k - 4) * UI + (rise_s if bit else fall_s), VDD * bit))
            level = bit
    return points


def last_edge(points, rising):
    """Mid-swing time of the last rising or falling step of a PWL."""
    times = [when for (when, value), (_, before) in zip(points[1:], points) if (value > before) == rising]
    return times[-1] + RAMP / 2


def cells(rx_a, rx_b=None, sd=None):
    """Stand-in cells. dq_rx's out is rx_a while tf0 is low and rx_b while it
    is high."""
    rx_b = rx_b or rx_a
    sd = sd or [(0, 0.0)]
    return f""".subckt dq_pad pad vdd vss
R_P pad vss 1e9
.ends dq_pad
.subckt dq_rx pad out en rst half tr0 tr1 tr2 tr3 tr4 tr5 tf0 tf1 tf2 tf3 tf4 tf5 ibias vdd vss
V_A a vss {pwl(rx_a)}
V_B b vss {pwl(rx_b)}
B_OUT out vss V = v(tf0) > {VDD / 2} ? v(b) : v(a)
R_I ibias vss 1e5
.ends dq_rx
.subckt dq_deskew in out d0 d1 d2 d3 d4 vdd vss
V_SD out vss {pwl(sd)}
R_IN in vss 1e9
.ends dq_deskew
.subckt dq_sampler d clk clkb qe qo vdd vss
R_QE qe vss 1e6
R_QO qo vss 1e6
.ends dq_sampler
"""


def run(deck, netlist, *params):
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / "header.spice").write_text(f"* test header\n.param vdd={VDD}\n.temp 27\n")
        (folder / "cells.spice").write_text(netlist)
        env = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
                   SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder),
                   SIGNOFF_CORNER="tt", SIGNOFF_VDD=str(VDD), SIGNOFF_TEMP="27")
        status = subprocess.run([sys.executable, str(RUN_DECK), deck, *params], cwd=ROOT, env=env,
                                capture_output=True, text=True)
        found = {m.group(1): float(m.group(2)) for m in
                 re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", status.stdout, re.M)}
        log = (folder / "deck" / "run.log").read_text(errors="replace") if (folder / "deck" / "run.log").exists() else ""
        for name in ("t_pad_rise", "t_pad_last"):
            match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
            if match:
                found[name] = float(match.group(1))
        return status.returncode, found


class RxExit(unittest.TestCase):
    LOW = [(0, 0.0)]

    def check(self, sd, rx=None, rise_s=0.55e-9, fall_s=0.95e-9):
        status, found = run("rx_exit.sp", cells(rx or self.LOW, sd=sd))
        self.assertEqual(status, 0, found)
        # the path delay is the mean of the last rise and the last fall
        expected = ((last_edge(sd, True) - found["t_pad_rise"]) + (last_edge(sd, False) - found["t_pad_last"])) / 2
        self.assertAlmostEqual(found["path_delay_ps"], expected * 1e12, delta=2)
        return found

    def test_clean_burst_with_duty_cycle_error(self):
        # 0.4 ns between the rising and the falling delay: read at one
        # edge's delay, the lone zeros would read as ones
        found = self.check(sd_wave(BITS, 0.55e-9, 0.95e-9))
        self.assertEqual(found["errors"], 0)
        self.assertEqual(found["first_wrong_bit"], 20)
        self.assertEqual(found["out_high_before_release_ns"], 0)

    def test_state_held_high_through_reset(self):
        # the fault: out high from en to the release, so sd is high until
        # the burst's first one; the four static zeros and two burst zeros
        # read as ones
        bits = [1] * 6 + BITS[6:]
        sd = [(0, VDD)] + sd_wave(bits, 0.55e-9, 0.95e-9)[1:]
        rx = [(0, 0.0), (T_EN, VDD), (T_EN + T_HOLD, 0.0)]
        found = self.check(sd, rx)
        self.assertEqual(found["errors"], 6)
        self.assertEqual(found["first_wrong_bit"], 0)
        self.assertAlmostEqual(found["out_high_before_release_ns"], 60, delta=0.2)

    def test_one_late_error_and_a_short_pulse(self):
        bits = list(BITS)
        bits[17] = 1
        rx = [(0, 0.0), (T_EN + 5e-9, VDD), (T_EN + 15e-9, 0.0)]
        found = self.check(sd_wave(bits, 0.55e-9, 0.95e-9), rx)
        self.assertEqual(found["errors"], 1)
        self.assertEqual(found["first_wrong_bit"], 17)
        self.assertAlmostEqual(found["out_high_before_release_ns"], 10, delta=0.2)

    def test_sd_that_never_moves_fails(self):
        status, found = run("rx_exit.sp", cells(self.LOW, sd=[(0, 0.0)]))
        self.assertNotEqual(status, 0)
        self.assertNotIn("errors", found)


class RxHold(unittest.TestCase):
    # out follows the pad's 2 ns pulse 0.3 ns late
    FOLLOW = [(H_PULSE + 0.3e-9, VDD), (H_PULSE + 2.3e-9, 0.0)]

    def hold(self, rx_a, rx_b):
        status, found = run("rx_hold.sp", cells(rx_a, rx_b), "side=0", "other=25", "code_from=0", "code_to=1")
        self.assertEqual(status, 0, found)
        return found

    def test_clean(self):
        wave = [(0, 0.0)] + self.FOLLOW
        found = self.hold(wave, wave)
        self.assertEqual((found["hold_failures"], found["release_failures"]), (0, 0))
        self.assertEqual(found["out_high_max_ns"], 0)
        self.assertLess(found["out_peak_max_v"], 0.01)

    def test_highest_level_in_both_orders(self):
        low = [(0, 0.0), (20e-9, 0.3), (30e-9, 0.0)] + self.FOLLOW
        high = [(0, 0.0), (20e-9, 0.6), (30e-9, 0.0)] + self.FOLLOW
        for rx_a, rx_b in ((low, high), (high, low)):
            found = self.hold(rx_a, rx_b)
            self.assertAlmostEqual(found["out_peak_max_v"], 0.6, delta=0.01)
            self.assertEqual(found["hold_failures"], 0)

    def test_pulses_while_held_in_both_orders(self):
        short = [(0, 0.0), (20e-9, VDD), (25e-9, 0.0)] + self.FOLLOW
        long = [(0, 0.0), (20e-9, VDD), (30e-9, 0.0)] + self.FOLLOW
        for rx_a, rx_b in ((short, long), (long, short)):
            found = self.hold(rx_a, rx_b)
            self.assertEqual(found["hold_failures"], 2)
            self.assertAlmostEqual(found["out_high_max_ns"], 10, delta=0.2)

    def test_release_failure_is_not_a_hold_failure(self):
        follow = [(0, 0.0)] + self.FOLLOW
        stuck = [(0, 0.0), (H_PULSE + 0.3e-9, VDD)]
        found = self.hold(follow, stuck)
        self.assertEqual((found["hold_failures"], found["release_failures"]), (0, 1))


if __name__ == "__main__":
    unittest.main()
